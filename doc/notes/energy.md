# Energy per read: 891 fJ against 300 fJ (row read_energy, pending)

**Seen.** The energy bench (benches/energy.sp, tt, schematic, second of two reads, pch_b
fall to pch_b fall) gave 914.7 fJ with the first wide mux and pass devices: 585 fJ from the
column's supply and 330 fJ from the kit buffers that drive SAE and PCH_B. With the trim's
local leg drivers (trim-binary.md) it gives 891.4 fJ (562 + 330).

**Cause, by analysis.** A latch-type sense amplifier swings its losing node fully and
dips its winning node: at least C(S) x VDD^2 a read, with C(S) about 90 fF a side here
(pull-down gates 17 fF, cross-coupled PMOS gates 8 fF, the 24 um pass device, five trim
short devices' drains and the other side's gates), against the plan's 35 fF. The
SAE buffer charges two 24 um pass gates, the tail device and the inner inverter: about
75 fF, 240 fJ. The plan's budget of 200 fJ assumed 35 fF on S/SB; its pull-down pair alone
(4/0.5 um, fixed by the mismatch budget) puts half of that on each node.

**Attempts (energy bench, tt, schematic; exploration copies of the leaves, not committed;
the bench's fixed SAE launch leaves the split at SAE between 20 and 51 mV, so these are
indicative):**

1. Pass PMOS 12 um in two fingers instead of 24 in four: 810.9 fJ. Pass 8 um: 763.1 fJ.
   The split that reaches S falls with R (read-transfer.md): S-SB at SAE would drop from
   17-20 mV to 9-14 mV at tt.
2. Pass 12 um and trim short devices all 0.42 um (less drain and gate on S/SB): 663.8 fJ.
   The short devices then limit the big legs: the trim's weights came out about equal
   (2.9, 3.1, 3.0, 2.6, 2.3 mV) instead of binary.
3. As 2, with the SAE and PCH_B buffers buf_2 instead of buf_4 and the word line cut off
   by SAE directly (no buf_1): 612.9 fJ; with an 8 um pass, 576.0 fJ.

**Best figure:** 576 fJ (attempt 3, exploration), not adopted, because it gives up the
read's transfer (S-SB) and the trim's binary weights that other rows need. The committed
design measures 891 fJ. The row stays in signoff/pending. Reaching 300 fJ needs a sense
amplifier whose regenerating nodes are not its input nodes (S/SB of 35 fF or less) and a
lower-charge pass, which is a change of the plan's topology.

**Lean sizes (measured).** With the bit cell's 0.42/2.0 access device, a 16 um mux, 0.42 um
bitline precharge and 1.0 um DL precharge (read-grid.md), a buf_2 on SAE and a buf_1 on PCH_B,
and SAE launched at the first 30 mV split by the bench itself, the energy bench gave 900.1 fJ
with the sense amplifier of commit 75d1cec (`signoff sim signoff/mostrim.toml energy --corner
tt`, schematic): 627.5 fJ of column, 242.6 fJ of SAE driver, 30.0 fJ of PCH_B driver. With a
2.5 um pass PMOS in a private copy of that sense amplifier it gave 734.1 fJ
(benches/study/energy_split.sh, schematic), of which the latch's cycle is 454 fJ and the output
latch 122 fJ. The row stays in signoff/pending.
