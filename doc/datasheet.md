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

All figures in this datasheet are from the schematic (xschem leaves with junction areas,
estimated wire loads, kit gates extracted from the kit's layout in the benches' own decks).
Nothing is drawn or extracted yet, and the real-number model is not built. Each figure
names the run that made it. Rows of the specification that are not met are listed in
signoff/pending.

## 2. Pins

The column (mostrim_column, cells/mostrim_column.spice) has the pins below.

| pin | direction | function |
|---|---|---|
| WL0..WL15 | in | word lines from the array's row decoder; low until cal_done |
| PCH_B | in | precharge and equalize of both columns and of DL/DLB, active low |
| SEL0_B, SEL1_B | in | 2:1 column mux, active low; pair 0 is the calibration pair |
| WE0, WE1 | in | write enable of column 0 and 1 |
| D | in | write data; 1 sets the cell's BL-side node high |
| SAE | in | sense enable; the latch regenerates while it is high |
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
word line falls as SAE rises. While SAE is high the pass PMOS cut DL/DLB off, the tail and
top enables turn on and the latch regenerates. The output latch is set by a parted Q/QB while
SAE is high. It holds the result until the next SAE rises and is then cleared by a short
pulse, before the next decision can part Q and QB.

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
   offset by more than the read budget allows (section 4.4 gives the shifts).

The trim code changes at the rising edge where SAE falls. Each code pin reaches its leg
through a gate that is open only while SAE is low, so the code cannot change the latch's
load while it decides.

## 4. Electrical characteristics

### 4.1 Offset before and after trim

The cal bench decides every offset as in use: a 100 MHz train of the sense core, read from
the output latch at the next rising edge, after a decision before it. Each mismatch sample
runs the calibration's search on transistors, bisects the raw offset at code 0, and takes
the residual at the code found as the centre of the flips after a forced 1 and after a
forced 0. The
specification figure is |mean| + 6.109 sigma of the 40 fixed-seed samples. The table gives
the whole sign-off run of commit 435bc0c (`.ci/run` in a fresh clone, schematic). The exact
1e-9 bound is the solver's (`tclsh benches/spec_signoff.tcl` on that run's values), which
sign-off's |mean| + 6.109 sigma never undercuts. The offsets before trim sit well inside the
narrowest trim range (28.2 mV of margin at the worst corner, goal raw_offset_inside_trim_mv).

| corner | tt | ss_cold | ff_hot | fs_hot | sf_cold | limit |
|---|---|---|---|---|---|---|
| raw offset mean (mV) | -0.13 | -0.11 | -0.12 | -0.14 | -0.11 | |
| raw offset sigma (mV) | 3.55 | 3.31 | 3.64 | 3.57 | 3.38 | |
| raw offset specification (mV) | 21.8 | 20.3 | 22.4 | 22.0 | 20.8 | inside the trim range |
| residual mean (mV) | -0.08 | 0.12 | -0.25 | -0.05 | -0.11 | +-16 |
| residual sigma (mV) | 0.77 | 0.43 | 0.79 | 0.65 | 0.74 | 2.619 (1.637 stretch) |
| residual specification (mV) | 4.80 | 2.72 | 5.05 | 4.04 | 4.65 | 16 (10 stretch) |
| residual, exact 1e-9 bound (mV) | 4.75 | 2.68 | 4.97 | 4.00 | 4.59 | |
| raw offset, exact 1e-9 bound (mV) | 21.7 | 20.2 | 22.2 | 21.8 | 20.7 | |
| codes found | -3..3 | -3..4 | -3..3 | -3..3 | -2..3 | |
| decision memory, largest (mV) | 0.11 | 0.08 | 0.08 | 0.08 | 0.08 | 0.3 (own row) |
| unresolved band, widest (mV) | 0 | 0.72 | 0 | 0.07 | 0 | |

### 4.2 Trim

The trim bench bisects the nominal die's offset at every code from -31 to +31, each probe
following the one before, and the decision memory at codes 0 and +-31. The figures come
from the same run.

| corner | tt | ss_cold | ff_hot | fs_hot | sf_cold | limit |
|---|---|---|---|---|---|---|
| range + (mV) | 68.9 | 50.6 | 76.4 | 57.6 | 75.1 | >= 60 |
| LSB (mV) | 2.22 | 1.63 | 2.47 | 1.86 | 2.43 | |
| largest step (mV) | 2.49 | 1.93 | 2.82 | 2.10 | 2.81 | <= 3 |
| unresolved band, widest (mV) | 0 | 0.75 | 0 | 0 | 0 | |
| decision memory, largest (mV) | 0.19 | 0.06 | 0.25 | 0.07 | 0.07 | 0.3 (own row) |

The negative range equals the positive one within 0.1 mV at every corner. The weight of a
capacitor leg follows the supply, so the range is short at the two 1.62 V corners
(signoff/pending).

### 4.3 Whole column with its calibration

The column bench runs the whole column (32 cells, sense core, write driver, row drivers) on
transistors with mostrim_cal in ngspice's d_cosim. It resets and calibrates under hostile
ext_* inputs, writes opposite data to rows 0 and 1 of both columns, and reads all four cells
with SAE crossing VDD/2 at the sense amplifier's pin when the selected bitline split first
reaches 30 mV. Two of the reads follow a write of the opposite value, and one follows a read
of the opposite value. Each read is checked as SAE falls and 1 ns later. The table gives 40
samples and the nominal die at each corner, from the same run.

| corner | tt | ss_cold | ff_hot | fs_hot | sf_cold | limit |
|---|---|---|---|---|---|---|
| reads right (runs) | 41 of 41 | 41 of 41 | 41 of 41 | 41 of 41 | 41 of 41 | all |
| calibration cycles | 21 | 21 | 21 | 21 | 21 | <= 48 |
| split at SAE (mV) | 29.7-30.5 | 29.9-30.4 | 29.9-30.4 | 29.9-30.2 | 29.5-30.6 | 29-31 |
| S-SB at SAE, least (mV) | 15.8 | 13.9 | 14.8 | 19.8 | 11.0 | budget 12 |
| S-SB at SAE, nominal die (mV) | 16.8 | 15.2 | 15.6 | 20.4 | 12.4 | budget 12 |
| column code minus cal bench code (LSB) | -1..0 | 0 | 0..1 | 0 | -1..0 | +-1 (own row) |
| latch hold margin, least (ns) | 5.37 | 5.55 | 5.31 | 5.46 | 5.32 | >= 0.2 (own row) |
| word line above VDD/2 after SAE, nominal die (ps) | 379 | 634 | 298 | 480 | 313 | <= 400 at tt (own row) |

### 4.4 Speed, drift and energy

The figures below come from the same run.

| figure | value | limit | bench |
|---|---|---|---|
| sense delay, 30 mV, ss_cold, -40 C / 125 C | 0.396 / 0.361 ns | <= 1.5 (1.0 stretch) | delay (reads of both signs back to back) |
| offset shift, code found at 27 C held at -40 and 125 C, 40 samples at tt | 0.77 mV largest | <= 6 | drift |
| offset shift, code found at one supply end held at the other, 40 samples at tt | 2.13 mV largest | <= 6 (own row) | drift |
| energy per read, tt | 545 fJ: column 407, SAE driver 108, PCH_B driver 30 | <= 300 | energy |

### 4.5 Loads and the latch's cycle

The trim study (doc/notes/trim-study.md) measured S and SB at 42-48 fF each against the
40 fF budget, of which the latch and its wire take 33.5 fF, and the SAE load at 10-11 fF.
Those runs predate the top enable and the code gates, which also load SAE. The loads were
not measured again on the committed circuit.

## 5. Limits of what was shown

- Every figure is from the schematic. No leaf is drawn or extracted, and the wire loads are
  estimates (bitline 8 fF, DL 3 fF, S 4 fF).
- The trim is a bank of capacitors on the latch's nodes, not legs beside each pull-down; no
  leg construction beside the pull-down was found without decision memory
  (doc/notes/trim-study.md).
- The trim range is short of 60 mV at the two 1.62 V corners, because the capacitor legs'
  weight follows the supply.
- The energy per read is over its limit.
- The cal and column benches were also run over 5 processes x 2 supplies x 2 temperatures
  (doc/notes/crossings.md); the delay and trim benches were not.
- The real-number model, its 10,000-sample read-failure record and the noise estimate are
  not built, so no read-failure rate is stated here.
- The calibration logic has its reset test in Icarus; its bench around the model and its
  stock flow are not built.
