# Mostrim: SRAM column read path with a self-trimming sense amplifier

## 1. Description

Mostrim is the read path of one SRAM column pair in SKY130 (nfet_01v8 and pfet_01v8
only), for a supply of 1.62 to 1.98 V and a range of -40 to 125 C. Two columns of sixteen
6T cells share PMOS precharge and equalize, a 2:1 PMOS column mux and a write driver. A
latch-type sense amplifier with pass inputs, a cross-coupled pair, top and bottom enables and
output inverters decides the read. Its input offset is trimmed at power-up by a
sign-magnitude bank of switched NMOS capacitors on its nodes, set by a successive-
approximation search (mostrim_cal) that takes a majority of three decisions a bit. The
array can then fire sense enable when the selected bitline split first reaches 30 mV.

The sense amplifier, its trim and the precharge and mux are drawn (section 5). Unless a
figure says otherwise, it comes from the extracted layout of those three leaves
(capacitance only), with the bit cell and the write driver as xschem schematics (junction
areas, an estimated bitline load) and every kit gate as Magic extracts the kit's layout.
A real-number SystemVerilog model of the column (section 4.6) takes its parameters from
transistor runs at each corner and carries a 10,000-die read-failure record (section 4.7).
Each figure names the run that made it. Rows of the specification that are not met are
listed in signoff/pending.

## 2. Pins

The column (mostrim_column, cells/mostrim_column.spice) has the pins below.

| pin | direction | function |
|---|---|---|
| WL0..WL15 | in | word lines from the array's row decoder; low until cal_done (drive and load in section 3.1) |
| PCH_B | in | precharge and equalize of both columns and of DL/DLB, active low |
| SEL0_B, SEL1_B | in | 2:1 column mux, active low; pair 0 is the calibration pair |
| WE0, WE1 | in | write enable of column 0 and 1 |
| D | in | write data; 1 sets the cell's BL-side node high |
| SAE | in | sense enable; the latch regenerates while it is high (drive in section 3.1) |
| TL4..TL0, TR4..TR0 | in | trim code: TL loads SB (corrects a latch that leans to SB falling), TR loads S |
| HL, HR | in | half legs, on only during the calibration's magnitude search |
| SA_Q, SA_QB | out | output latch; SA_QB = 1 reads a stored 1, both low is an unresolved decision |
| VDD, VSS | supply | |

mostrim_cal (rtl/mostrim_cal.sv) drives SAE, PCH_B, SEL_B, WE and the trim code until
cal_done, and passes the array's ext_sae, ext_pch_b, ext_sel_b and ext_we through after it.

## 3. Operation

### 3.1 Read

PCH_B is low while the bitlines, DL/DLB and the latch's nodes are precharged. SEL_B of the
column falls and PCH_B rises, and the word line rises. The array fires SAE when the selected
bitline split first reaches 30 mV. The row driver is a NOR of the row select and SAE, so the
word line falls as SAE rises. The reads of section 4.3 hold with SAE driven by a kit buf_4,
row drivers of kit nor2_4 that take SAE through one kit buf_1, and 100 fF on each word line
besides the column's own cells (the array's other columns and the wire). With only the
column's own cells on each word line and SAE taken directly by the row drivers, reads failed
at sf_cold and ss_cold in runs of the column bench so changed. While SAE is high the pass
PMOS cut DL/DLB off, the tail and top enables turn on and the latch regenerates. The output
latch is set by a parted Q/QB while SAE is high. It holds the result until the next SAE
rises and is then cleared by a short pulse, before the next decision can part Q and QB.

### 3.2 Write

PCH_B and SEL_B are high, WE of the column is high with D set, and the word line is high
for 3 ns.

### 3.3 Start-up procedure

1. Hold rst_n low with the 100 MHz clock running and the supply settled. Keep every word
   line low.
2. Release rst_n. After two cycles of reset synchroniser, mostrim_cal takes 18 decisions,
   one a cycle. Three at code +0 set the sign against the latch's lean. Bits 4..0 of the
   magnitude are then each decided by a majority of three, with the half leg on the side
   opposite the correction so that the search rounds. During calibration mostrim_cal holds
   PCH_B low (both inputs at the precharge level), SEL_B = 10 (pair 0) and WE = 00, and
   fires SAE in the second half of each cycle. The array's ext_* inputs are ignored.
3. cal_done rises 21 rising edges after rst_n rises. The code is held until the next
   reset. Only then may the array read or write.
4. Recalibrate (assert rst_n again) after a change of supply or temperature that moves the
   offset by more than the read budget allows (section 4.4 gives the shifts). In the
   model's record a code found at 27 C held without a failed read at both temperature ends
   and both supply ends (section 4.7).

The trim code changes at the rising edge where SAE falls. Each code pin reaches its leg
through a gate that is open only while SAE is low, so the code cannot change the latch's
load while it decides.

## 4. Electrical characteristics

### 4.1 Offset before and after trim

The cal bench decides every offset as in use: a 100 MHz train of the sense core, read from
the output latch at the next rising edge, after a decision before it. The split is set on
the bitlines by a source through 2 kOhm on each line and held there during the decision, so
the figures are the latch's own offset. What reaches S and SB in a read is the S-SB of
section 4.3. Each mismatch sample runs the calibration's search on transistors, bisects the
raw offset at code 0, and takes the residual at the code found as the centre of the flips
after a forced 1 and after a forced 0. The specification figure is |mean| + 6.109 sigma of
the 40 fixed-seed samples. The table gives the whole sign-off run of commit 346b695
(`.ci/run` in a fresh clone, extracted leaves; every figure equals that of the run of
8e94608, whose circuits and seeds it repeats). The exact 1e-9 bound is the solver's
(`tclsh benches/spec_signoff.tcl` on that run's values), which sign-off's |mean| + 6.109
sigma never undercuts.

| corner | tt | ss_cold | ff_hot | fs_hot | sf_cold | limit |
|---|---|---|---|---|---|---|
| raw offset mean (mV) | 1.18 | 0.89 | 1.44 | 1.06 | 1.21 | |
| raw offset sigma (mV) | 4.32 | 4.25 | 4.18 | 4.28 | 4.29 | 32.74 |
| raw offset specification (mV) | 27.6 | 26.9 | 27.0 | 27.2 | 27.4 | inside the trim range |
| residual mean (mV) | 0.02 | 0.23 | 0.04 | -0.18 | 0.14 | +-16 |
| residual sigma (mV) | 0.63 | 0.53 | 0.73 | 0.53 | 0.68 | 2.619 (1.637 stretch) |
| residual specification (mV) | 3.90 | 3.49 | 4.51 | 3.43 | 4.31 | 16 (10 stretch) |
| residual, exact 1e-9 bound (mV) | 3.88 | 3.43 | 4.47 | 3.38 | 4.24 | |
| raw offset, exact 1e-9 bound (mV) | 27.1 | 26.4 | 26.5 | 26.8 | 27.0 | |
| codes found | -4..6 | -6..8 | -4..5 | -5..7 | -4..5 | |
| decision memory, largest (mV) | 0.07 | 0.08 | 0.08 | 0.04 | 0.08 | 0.3 (own row) |
| unresolved band, widest (mV) | 0.08 | 0.62 | 0 | 0.08 | 0.16 | |

Sign-off's goals take the worst mean and the worst sigma over the corners together: a
residual specification of 4.70 mV and a raw one of 27.85 mV, 18.65 mV inside the narrowest
trim range.

On the schematic (run of commit 435bc0c) the raw offset's sigma was 3.3-3.6 mV and its mean
-0.1 mV. The drawn pull-downs and PMOS pair are single fingers of 2.0/0.5 and 1.0/0.5 um,
which the kit's mismatch model still draws a little wider apart than the schematic's one
4.0/0.5 and one 2.0/0.5 device, and the drawn asymmetry that is left adds about +1 mV of
mean. With the first drawing's fingers of 1.0 and 0.5 um the sigma was 5.4-5.6 mV (run of
247ffc4; doc/notes/layout-first-cut.md). Calibration removes both: the residual is as small
as on the schematic.

The figure below shows each sample's offset before trim and after it, from the same run.

![offset before and after trim](plot_offset.png)

### 4.2 Trim

The trim bench bisects the nominal die's offset at every code from -31 to +31, each probe
following the one before, and the decision memory at codes 0 and +-31. The figures come
from the same run.

| corner | tt | ss_cold | ff_hot | fs_hot | sf_cold | limit |
|---|---|---|---|---|---|---|
| range + (mV) | 62.4 | 46.5 | 69.5 | 51.4 | 68.2 | >= 60 |
| range - (mV) | 62.5 | 46.5 | 69.6 | 51.3 | 68.4 | >= 60 |
| LSB (mV) | 2.01 | 1.50 | 2.24 | 1.66 | 2.20 | |
| largest step (mV) | 2.28 | 1.78 | 2.70 | 2.00 | 2.51 | <= 3 |
| offset at code 0, nominal die (mV) | 1.08 | 0.78 | 1.27 | 0.98 | 1.17 | |
| unresolved band, widest (mV) | 0.08 | 0.63 | 0 | 0.30 | 0.05 | |
| decision memory, largest (mV) | 0.03 | 0.05 | 0.06 | 0.28 | 0.06 | 0.3 (own row) |

The weight of a capacitor leg follows the supply, so the range is short at the two 1.62 V
corners (signoff/pending). The capacitors are 1.7 times as wide as on the schematic, which
makes up for the wiring that the drawn leaves put on S and SB (section 5). The offset at
code 0 of the nominal die is the drawn asymmetry that calibration removes. The trim's
transfer at the five corners is shown below (same run).

![trim transfer](plot_trim.png)

### 4.3 Whole column with its calibration

The column bench runs the whole column (32 cells, sense core, write driver, and the row
drivers and word-line load of section 3.1) on transistors with mostrim_cal in ngspice's
d_cosim. It resets and calibrates under hostile ext_* inputs, writes opposite data to rows 0
and 1 of both columns, and reads all four cells with SAE crossing VDD/2 at the sense
amplifier's pin when the selected bitline split first reaches 30 mV. Two of the reads follow
a write of the opposite value, and one follows a read of the opposite value. Each read is
checked as SAE falls and 1 ns later. The table gives 40 samples and the nominal die at each
corner, from the same run.

| corner | tt | ss_cold | ff_hot | fs_hot | sf_cold | limit |
|---|---|---|---|---|---|---|
| reads right (runs) | 41 of 41 | 41 of 41 | 41 of 41 | 41 of 41 | 41 of 41 | all |
| calibration cycles | 21 | 21 | 21 | 21 | 21 | <= 48 |
| split at SAE (mV) | 29.7-30.4 | 29.7-30.9 | 29.7-30.4 | 29.6-30.2 | 29.4-30.5 | 29-31 |
| S-SB at SAE, least (mV) | 12.3 | 8.8 | 13.0 | 16.8 | 7.7 | budget 12 |
| S-SB at SAE, nominal die (mV) | 13.0 | 10.0 | 13.8 | 17.4 | 8.7 | budget 12 |
| column code minus cal bench code (LSB) | -1..1 | -1..1 | -1..0 | 0..1 | 0..1 | +-1 (own row) |
| latch hold margin, nominal die (ns) | 5.45 | 5.72 | 5.38 | 5.55 | 5.41 | >= 0.2 (own row) |
| latch hold margin, least over samples (ns) | 0.011 | 5.68 | 5.36 | 0.20 | 5.38 | |
| word line above VDD/2 after SAE, nominal die (ps) | 400.6 | 688.9 | 308.9 | 507.5 | 323.8 | <= 400 at tt (own row) |

On two samples (tt sample 9 and one at fs_hot) a calibration decision near its flip
resolved so late that the output latch changed 0.011 and 0.20 ns after the sampling edge.
The own row holds the nominal die only, and the set window that would close before the
sampling edge is not built (review finding RV-6). S and SB carry the drawn wiring, so
the split that reaches them at SAE is lower than on the schematic (section 4.5).

### 4.4 Speed, drift and energy

The figures below come from the same run.

| figure | value | limit | bench |
|---|---|---|---|
| sense delay, 30 mV held at the input through 2 kOhm, ss_cold, -40 C / 125 C | 0.639 / 0.562 ns | <= 1.5 (1.0 stretch) | delay (reads of both signs back to back) |
| offset shift, code found at 27 C held at -40 and 125 C, 40 samples at tt | 1.02 mV largest | <= 6 | drift |
| offset shift, code found at one supply end held at the other, 40 samples at tt | 5.14 mV largest | <= 6 (own row) | drift |
| energy per read, tt | 931 fJ: column 651, SAE driver 217, PCH_B driver 62 | <= 300 | energy |

In a read the latch starts from the smaller S-SB of section 4.3 and decides later than the
sense delay in the table.

### 4.5 Loads

The table gives the wiring capacitance that the extractions put on the latch's nodes and
on the clocked nets (sum of the capacitors on each net in the netlists that the run
simulates). Device capacitance comes on top. The trim study measured the latch and its
devices at 33.5 fF a node on the schematic (doc/notes/trim-study.md), so S and SB now carry
well over the plan's 40 fF a node.

| net | sense amplifier (fF) | trim (fF) | pchmux (fF) |
|---|---|---|---|
| S, SB | 12.0, 12.2 | 9.8, 9.8 | |
| SAE | 8.3 | 15.6 | |
| SAEB (inner, each leaf its own) | 4.1 | 14.1 | |
| TAIL, TOP | 6.3, 5.8 | | |
| DL, DLB | 1.2, 1.2 | | 9.4, 9.4 |
| PCH_B | | | 7.4 |

### 4.6 Real-number model

The model (model/mostrim_model.sv) has the column's pins and decides a read at each rising
SAE from the equations below. The output latch is cleared as SAE rises and set after the
sense delay, only while SAE is still high, so a decision that does not resolve in time
leaves SA_Q and SA_QB both low, as the transistors' output latch does.

| quantity | equation |
|---|---|
| offset of a die | offset = vos + trim(code) k(T) (1 + kv (VDD - V0)) |
| trim | trim(code) = the sum of the weights of the legs that TL, TR, HL and HR turn on |
| decision | e = v_s - offset + n |
| outputs | e > 0 sets SA_QB (read 1), e < 0 sets SA_Q, and e = 0 resolves neither |
| split at SAE | v_s = g x 30 mV for a cell on a raised word line of the selected column (its sign the stored bit), 0 while PCH_B is low |
| sense delay | t = t_ref + tau ln(v_ref / abs(e)) |
| noise | n is drawn from a normal of sigma n_rms at each decision |

The code reaches the model through mostrim_cal's decode ROM, the table that the Tcl search
reads too. k(T) runs piecewise linearly through the weight measured at -40, 27 and 125 C,
relative to the corner's own temperature. vos is taken as independent of temperature and supply.

The model bench (benches/model.tcl) measures the parameters on the nominal die of each
corner, on transistors with the extracted leaves, in the whole run of commit 346b695:

- vos and the twelve weights are flips in the cal bench's 100 MHz decision train, each leg
  alone, bisected to 0.1 mV.
- k(T) and kv come from the flip at code +16 at the other temperatures and at the other
  supply end.
- t_ref and tau come from the delay bench's deck at 30 mV and at 3 mV.
- g is S-SB over the bitline split when SAE crosses VDD/2 at the sense amplifier's pin in
  a read of one cell, with SAE launched so that the split there is 30 mV (within 1 mV).
- n_rms is an estimate from .noise (KLU off). It is the integrated noise of S-SB while the
  latch tracks its inputs (SAE low, precharge off), with the bench's own bitline resistors
  made noiseless. ngspice has no periodic noise analysis, so the noise that the
  regeneration itself adds is not in it.

| parameter | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| vos (mV) | 1.08 | 0.78 | 1.27 | 0.98 | 1.17 |
| TL weights, bit 4..0 (mV) | 32.37, 16.24, 8.79, 4.37, 2.26 | 23.91, 12.07, 6.50, 3.27, 1.74 | 36.09, 17.87, 9.79, 4.82, 2.46 | 26.69, 13.39, 7.28, 3.59, 1.87 | 35.45, 17.70, 9.60, 4.72, 2.41 |
| TR weights, bit 4 and bit 0 (mV) | -32.34, -2.23 | -23.82, -1.70 | -35.98, -2.43 | -26.81, -1.87 | -35.62, -2.52 |
| half legs HL, HR (mV) | 1.14, -1.06 | 0.90, -0.83 | 1.19, -1.07 | 0.89, -0.88 | 1.14, -1.21 |
| k at -40, 27, 125 C | 0.929, 1, 1.015 | 1, 1.072, 1.133 | 0.999, 1.027, 1 | 0.900, 0.963, 1 | 1, 1.068, 1.089 |
| kv (1/V) | 0.75 | 1.17 | 0.60 | 0.97 | 0.76 |
| t_ref at v_ref (ns at mV) | 0.396 at 29.9 | 0.639 at 29.9 | 0.287 at 29.9 | 0.436 at 29.9 | 0.327 at 29.9 |
| tau (ns) | 0.051 | 0.382 | 0.018 | 0.027 | 0.075 |
| g (S-SB per bitline mV) | 0.475 | 0.381 | 0.518 | 0.640 | 0.325 |
| n_rms, estimate from .noise (mV) | 0.30 | 0.26 | 0.34 | 0.34 | 0.26 |
| largest step of the weights added (mV) | 2.26 | 1.74 | 2.58 | 1.87 | 2.52 |

The last line is the model's own row (model_trim_step, at most 3 mV). The transistors'
largest step is 1.8-2.7 mV (section 4.2): the bits do not add exactly.

The sense delay of the model against the S-SB split, with the two transistor runs that set
it, is shown below (same run). At 3 mV the ss_cold latch takes 1.52 ns. The 3 mV run
carries the nominal die's own offset of about 1 mV, so tau is an upper estimate.

![sense delay against split](plot_delay.png)

**Agreement with the transistors.** The cal bench calibrates the model with mostrim_cal
(model/tb_cal.sv in Icarus) on every sample that it runs on transistors. The model takes
that sample's raw offset and the six weights of the side that its search chose, measured on
the same circuit to 0.4 mV (the other side mirrored). The table gives the model's final
code minus the transistors' in the same run.

| corner | tt | ss_cold | ff_hot | fs_hot | sf_cold | limit |
|---|---|---|---|---|---|---|
| nominal die (LSB) | 0 | -1 | 1 | 0 | 0 | +-1 |
| 40 samples (LSB) | -1..1 | -1..1 | -1..1 | 0..1 | -1..1 | +-1 |
| samples one LSB away | 4 | 7 | 2 | 3 | 3 | |

On the 21 dies where they part (19 samples and 2 nominal dies), the transistors' residual
at their own code is 0.56-1.35 mV, 0.62-1.24 times half of bit 0's weight. Their search
decides with the inputs held at the precharge level, while the offsets are bisected from a
split set on the bitlines. On two ss_cold samples the model's trial sums say that the two
flips differ by at least 0.13 and 0.15 mV (doc/notes/model-code.md).

### 4.7 Read-failure record

`make record` runs the model bench on the nominal die and the raw offset (benches/offset.tcl)
on 40 fixed-seed samples at each corner, on transistors with the extracted leaves, and takes
the dies' offset from a normal of those 40 samples' mean and sigma. For each of 10,000 dies
a corner (fixed seeds), mostrim_cal calibrates the model at 27 C and the corner's supply,
with noise in every decision. The code is then held and the die writes and reads a 1 and a
0 at -40 and 125 C, each at the corner's supply and at the other supply end: eight reads a
die, each with its own noise draw. A read fails when SA_QB is not the bit written or SA_Q
is not its complement after SAE has been high for 3 ns. The margin of a read is g x 30 mV
less the offset's pull against the bit, without noise.

The table gives the record of `make record` at commit 346b695 (model, parameters from the
extracted leaves' block runs; doc/read_failure_record.tsv, generated by model/record.tcl).

| corner | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| raw offset of the dies, mean / sigma of 40 samples (mV) | 1.18 / 4.33 | 0.88 / 4.25 | 1.43 / 4.19 | 1.06 / 4.28 | 1.21 / 4.29 |
| residual at 27 C, mean / sigma (mV) | -0.04 / 0.66 | -0.05 / 0.55 | -0.05 / 0.76 | 0.01 / 0.56 | 0.06 / 0.77 |
| residual at 27 C, largest magnitude (mV) | 1.70 | 1.53 | 2.02 | 1.64 | 1.99 |
| read margin of a die, mean / sigma (mV) | 13.25 / 0.52 | 9.46 / 1.39 | 14.42 / 0.66 | 17.62 / 1.10 | 8.39 / 0.83 |
| least read margin of any die (mV) | 10.61 | 2.80 | 11.05 | 12.09 | 4.54 |
| noise estimate, n_rms (mV) | 0.30 | 0.26 | 0.34 | 0.34 | 0.26 |
| reads, failed reads | 80,000, 0 | 80,000, 0 | 80,000, 0 | 80,000, 0 | 80,000, 0 |

The least margins fall at the two cold corners. At ss_cold the held code's weight moves
most between the supply ends (kv 1.17 per volt), and at sf_cold the split at SAE is
smallest (g 0.325). The figure below shows each die's least margin.

![read-failure record](plot_record.png)

No read failed in any of the 400,000 reads. With no failure in 80,000 reads at a corner,
the record bounds the failure rate of a read at that corner below 3.7e-5 (95 % confidence,
3/N). Showing 1e-9 by count alone would need about 3e9 reads without a failure. The least
margin of any die, 2.80 mV at ss_cold, is 10.6 times that corner's noise estimate, where
noise alone would need 6.1 times for 1e-9; that holds only as far as the model's
parameters and its normal offsets hold in the tail, which 10,000 dies do not show.

### 4.8 Calibration logic

mostrim_cal is synthesisable SystemVerilog. Its logic bench (benches/logic.sh, the whole run
of commit 346b695) puts it around the model in Icarus and runs 44 latches, each four times
(quiet, hostile ext_* inputs, reset in mid-calibration and the restarted search). The
latches have ideal and skewed weights and unequal sides, offsets on and beside every
rounding point, both ends of the range, saturation, exact ties and single decisions forced
unresolved, swapped or both high. Each run is checked decision by decision against the Tcl
search (benches/lib/sar.tcl) driven by the model's decision on the same legs, and checked
for ownership of the column, reset values, 21 cycles to cal_done and the hand-over (writes
and reads through the model after cal_done). The reset test (tests/logic/tb_reset.sv)
checks that no output is unknown from the first reset on.

| figure | value | limit |
|---|---|---|
| logic bench, failed checks | 0 of 5,044 | 0 |
| reset test, unknown output bits | 0 | 0 |
| calibration cycles, reset release to cal_done | 21 | <= 48 |

The block goes through the kit's stock OpenROAD flow on sky130hd (flow/run.sh): 100 MHz
clock, Liberty of the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners, each
corner timed alone on the routed netlist and its parasitics with a 5 % derate. The inputs
sa_q and sa_qb are budgeted 7 ns after the clock (the output latch follows the sense
amplifier in the second half of the cycle), and the trim code must settle within 3 ns,
before SAE rises. The flow's own `make lvs` fails as installed (KLayout finds no value for
a device of the kit's CDL) and is not run.

| figure | slow | fast | limit |
|---|---|---|---|
| setup slack (ns) | 0.240 | 1.985 | >= 0 |
| hold slack (ns) | 0.230 | 0.037 | >= 0 |
| routing DRC, antenna and slew/capacitance/fanout violations | 0 | | 0 |
| cells after synthesis, area | 100 cells, 1,062 um2 | | |
| cell area after routing, core | 1,548 um2 in 2,829 um2 (55 %) | | |

The fast corner's hold slack is on SAE, which is the clock gated to the port.

![routed mostrim_cal](flow_mostrim_cal.png)

## 5. Layout

The sense amplifier, its trim and the precharge and mux are drawn in Magic by one short Tcl
script each (layout/), with the kit's device generators, and stack in one column of
abutting leaves: mostrim_pchmux at the top (bitlines enter at its top edge), mostrim_sa in
the middle and mostrim_trim at the bottom. DL/DLB and S/SB cross the leaf edges on metal-2
tracks at +-1.6 um and +-0.8 um of the centre line, and SAE on metal 3 on the centre line.
The bit cell, the write driver and the output latch of kit gates are not drawn. The plan
and its review are in doc/layout-plan.md.

| leaf | size | area | construction |
|---|---|---|---|
| mostrim_sa | 10.6 x 27.7 um | 293.1 um2 | pull-downs and PMOS pair each a common-centroid cross quad (A B over B A) of single-finger units with dummy poly at the row ends, mirror symmetric about the centre line |
| mostrim_trim | 19.2 x 36.6 um | 702.9 um2 | two banks of six legs, mirror images, the bank that loads SB on the SB side |
| mostrim_pchmux | 13.8 x 11.4 um | 157.3 um2 | mirror image about its centre; DL and DLB merge wires swap tracks at the centre |

Each leaf has its own sign-off configuration (signoff/mostrim_sa.toml and the like): no
DRC error in KLayout's and Magic's rules, an LVS match against its xschem netlist, and one
row on the leaf alone, simulated on its extraction (capacitance only). The table gives
those rows from the same run.

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| decision delay of the sense amplifier alone, +-30 mV (ns) | 0.266 | 0.510 | 0.185 | <= 1.0 |
| S minus SB capacitance of the trim at code 0 (fF) | 0.0010 | 0.0010 | 0.0010 | <= 0.1 |
| DL minus DLB 1 ns after PCH_B rises, equal bitlines (mV) | 0.330 | 0.336 | 0.404 | <= 1.0 |

Every row of the column (sections 4.1 to 4.4) simulates these extractions. The drawn
wiring put about 19 fF more on each of S and SB than the estimate it replaced, and about
30 fF on SAE and the trim's inner SAEB. The trim's capacitors were widened 1.7 times to
keep its weight per code (doc/notes/layout-first-cut.md).

![mostrim_sa](layout_mostrim_sa.png) ![mostrim_trim](layout_mostrim_trim.png) ![mostrim_pchmux](layout_mostrim_pchmux.png)

## 6. Limits of what was shown

- The sense amplifier, trim and pchmux are extracted with capacitance only. The bit cell and
  the write driver are schematics, the bitline load is an estimate (8 fF), and the three
  drawn leaves were not checked together as one abutted layout.
- The trim is a bank of capacitors on the latch's nodes, not legs beside each pull-down; no
  leg construction beside the pull-down was found without decision memory
  (doc/notes/trim-study.md).
- The trim range is short of 60 mV at the two 1.62 V corners, because the capacitor legs'
  weight follows the supply.
- The energy per read is over its limit, and the drawn wiring raised it (section 4.5).
- The three leaf rows (section 5) drive their leaf from ideal sources (50 ps SAE edges, DL
  and DLB held by sources, 10 fF on S and SB where the drawn trim puts about 20 fF of
  wiring and devices). They judge the drawn leaf alone; the column benches carry the kit
  drivers, the source resistances and the real loads.
- The drawn sense amplifier raised the raw offset's sigma from 3.5 to 4.3 mV (5.6 mV with the
  first drawing's narrow fingers); calibration removes it.
- A near-tie calibration decision can set the output latch after the sampling edge (seen on
  two samples, section 4.3).
- On the schematic, the cal and column benches were also run over 5 processes x 2 supplies x 2 temperatures
  (doc/notes/crossings.md); the delay and trim benches were not, and none was run there on the extracted leaves.
- The model has one offset for the calibration's decisions (inputs held at the precharge
  level) and for reads. On 19 of 200 samples and 2 of 5 nominal dies its code is one LSB
  from the transistors' (section 4.6). It takes the raw offset as independent of temperature and supply, and
  carries the held code's shift through the weights alone.
- The model's noise is an estimate from .noise of the tracking phase only; the noise that
  the latch adds while it regenerates is not in it. Its tau comes from two runs, the
  smaller of which carries the nominal die's own offset.
- The read-failure record shows no failure in 80,000 reads a corner, which bounds a read's
  failure rate below 3.7e-5 at each corner, not at 1e-9 (section 4.7). The 1e-9 figures of
  section 4.1 rest on the normal fitted to 40 samples.
- The calibration logic's flow stops at the routed GDS: the flow's own LVS fails as
  installed and is not run.
