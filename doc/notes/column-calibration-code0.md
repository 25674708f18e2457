# The column's own calibration always ended at code 0

**Seen.** In the CI run of commit c59e580 (`.ci/run` in a fresh clone; schematic), the column
bench ended at code 0 on all 40 mismatch samples at tt, and on every sample looked at at
the other corners. On the same samples, the cal bench's search on transistors found codes from
-5 to +7. For example, at tt samples 1-5 the cal bench found codes 2, -3, 3, 1 and -1, and the
column found 0 each time.

The column's decision trace for ss_cold sample 3 was read from its wave.txt at each
sampling edge. The three sign votes gave d = 1. Then every trial, from 16 LSB down to
1 LSB less the half leg, reversed the lean, so each bit was dropped. The reads still pass
at tt, ff_hot, fs_hot and sf_cold, because S-SB at SAE (16-20 mV) exceeds the raw offset
of these samples (sigma 4.3-5.5 mV). At ss_cold S-SB is 9 mV, and 7 of 40 samples read
wrong.

**Suspected cause (not yet shown).** The cal bench takes each decision in a transient that
starts from an operating point. In use, decisions follow each other at 100 MHz. TAIL floats
while SAE is low, and the trim legs' inner nodes and switch channels still hold charge from
the previous decision. The trim's weight is mostly that charge
(trim-leg-length.md), so the trim is likely much stronger in use than the cal bench
measures. Every trial then overshoots.

A first suspect was the DL precharge and equalizer, 1 um wide, leaving S/SB unrestored
after half a cycle. It was tried with 4 um devices on one ss_cold sample. The code was still
0, and S-SB at SAE moved from 9.4 to 11.1 mV.

**Consequence.** The residual rows are met by the cal bench's figures, which do not describe
the column's own calibration. This stands open in signoff/pending (column_calibration).

**Next.**
- Take the cal bench's decisions as in use: several SAE cycles in one transient, as the
  logic fires them.
- Measure the trim's in-use LSB, then size the trim to it, or hold TAIL and the legs' inner
  nodes at a defined level while SAE is low.
- Make the column bench compare its code with the cal bench's on the same sample.

**Resolved.** The cause was the latch's decision memory (design review DR-13): decided in a
100 MHz train, the first-cut latch moved its flip by up to 16 mV after a decision of the
other sign, so every trial of the search reversed the lean. The offset benches now decide
in the same train as the column (doc/notes/decision-engine.md), and the latch and trim have
no floating node (doc/notes/trim-study.md). The column bench prints the code of the column's
own calibration beside the cal bench's search on the same sample (cal_code,
code_error_lsb), and the own row column_code_match holds them within 1 LSB. On the nominal
die both give code 0 at the five corners, and in the whole sign-off run of 435bc0c the
two codes agreed within 1 LSB on all 205 column runs.
