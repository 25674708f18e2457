# The model's read split came from a read without SAE

**Seen.** The first model bench took the S-SB transfer of a read as S-SB at the moment the
bitline split first reached 30 mV, with SAE held low through the read. At tt it gave a gain
of 0.628 (18.8 mV at S-SB), and at sf_cold 0.547 (16.4 mV), while the column bench prints
8.7 mV at sf_cold on the nominal die and 7.7 mV on its worst sample (signoff/pending,
ss_budget). The record built on the first gain showed read margins of 10-15 mV at every
corner (`make record` before the fix, `signoff sim signoff/mostrim.toml model --corner
sf_cold`, extracted leaves).

**Cause.** In a read, the array fires SAE so that it crosses VDD/2 at the sense
amplifier's pin when the split reaches 30 mV. SAE's rising edge starts to turn the pass
PMOS off and to cut the word line before it crosses VDD/2, so S and SB stop following DL
and DLB while the bitline goes on. A read without SAE measures a transfer that the array
never gets.

**Fix.** The model bench's transfer deck drives SAE through the same kit buffer and the
row driver's SAE cut-off as the column, and moves the launch until the split at the SAE
crossing lies within 1 mV of 30 mV (the column bench's rule: the error of the first run,
then 1.35 times the error). Gain is S-SB over the split at that crossing.

**Then.** At sf_cold the gain is 0.325 (9.7 mV of S-SB at a split of 29.97 mV, three
runs), close to the column bench's 8.7 mV on the nominal die. The column bench's own launch
still differs: its word line and SAE come through mostrim_cal in d_cosim, after a
calibration and writes.
