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
The real-number model is not built. Each figure names the run that made it. Rows of the
specification that are not met are listed in signoff/pending.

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
forced 0. The specification figure is |mean| + 6.109 sigma of the 40 fixed-seed samples.
The table gives the whole sign-off run of commit 247ffc4 (`.ci/run` in a fresh clone,
extracted leaves). The exact 1e-9 bound is the solver's (`tclsh benches/spec_signoff.tcl`
on that run's values), which sign-off's |mean| + 6.109 sigma never undercuts.

| corner | tt | ss_cold | ff_hot | fs_hot | sf_cold | limit |
|---|---|---|---|---|---|---|
| raw offset mean (mV) | 1.86 | 1.59 | 1.87 | 1.68 | 1.89 | |
| raw offset sigma (mV) | 5.64 | 5.52 | 5.40 | 5.56 | 5.60 | 32.74 |
| raw offset specification (mV) | 36.3 | 35.3 | 34.9 | 35.7 | 36.1 | inside the trim range |
| residual mean (mV) | -0.14 | 0.32 | 0.01 | -0.06 | -0.15 | +-16 |
| residual sigma (mV) | 0.61 | 0.50 | 0.75 | 0.62 | 0.67 | 2.619 (1.637 stretch) |
| residual specification (mV) | 3.89 | 3.39 | 4.62 | 3.87 | 4.27 | 16 (10 stretch) |
| residual, exact 1e-9 bound (mV) | 3.83 | 3.34 | 4.61 | 3.82 | 4.20 | |
| raw offset, exact 1e-9 bound (mV) | 35.7 | 34.7 | 34.3 | 35.1 | 35.5 | |
| codes found | -6..5 | -8..8 | -5..4 | -7..6 | -5..5 | |
| decision memory, largest (mV) | 0.08 | 0.11 | 0.08 | 0.08 | 0.08 | 0.3 (own row) |
| unresolved band, widest (mV) | 0.08 | 0.67 | 0 | 0.08 | 0.37 | |

On the schematic (run of commit 435bc0c) the raw offset's sigma was 3.3-3.6 mV and its mean
-0.1 mV. The drawn pull-downs and PMOS pair are fingers of 1.0 and 0.5 um, which the kit's
mismatch model draws wider apart than one wide device, and the drawn asymmetry that is left
adds about +1.7 mV of mean (doc/notes/layout-first-cut.md). Calibration removes both: the
residual is as small as on the schematic.

### 4.2 Trim

The trim bench bisects the nominal die's offset at every code from -31 to +31, each probe
following the one before, and the decision memory at codes 0 and +-31. The figures come
from the same run.

| corner | tt | ss_cold | ff_hot | fs_hot | sf_cold | limit |
|---|---|---|---|---|---|---|
| range + (mV) | 64.0 | 47.7 | 71.2 | 53.0 | 71.8 | >= 60 |
| range - (mV) | 64.1 | 47.8 | 71.3 | 53.3 | 72.0 | >= 60 |
| LSB (mV) | 2.07 | 1.54 | 2.30 | 1.72 | 2.32 | |
| largest step (mV) | 2.34 | 1.81 | 2.65 | 2.00 | 2.64 | <= 3 |
| offset at code 0, nominal die (mV) | 1.08 | 0.78 | 1.27 | 0.98 | 1.17 | |
| unresolved band, widest (mV) | 0.08 | 0.85 | 0 | 0.08 | 0.10 | |
| decision memory, largest (mV) | 0.06 | 0 | 0.06 | 0.09 | 0 | 0.3 (own row) |

The weight of a capacitor leg follows the supply, so the range is short at the two 1.62 V
corners (signoff/pending). The capacitors are 1.7 times as wide as on the schematic, which
makes up for the wiring that the drawn leaves put on S and SB (section 5). The offset at
code 0 of the nominal die is the drawn asymmetry that calibration removes.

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
| split at SAE (mV) | 29.8-30.3 | 29.8-30.3 | 29.8-30.4 | 29.8-30.2 | 29.9-30.4 | 29-31 |
| S-SB at SAE, least (mV) | 12.4 | 8.4 | 13.4 | 16.6 | 7.8 | budget 12 |
| S-SB at SAE, nominal die (mV) | 13.2 | 10.0 | 14.7 | 17.8 | 9.4 | budget 12 |
| column code minus cal bench code (LSB) | 0..1 | -1..1 | -1..0 | -1..1 | 0 | +-1 (own row) |
| latch hold margin, nominal die (ns) | 5.45 | 5.72 | 5.38 | 5.54 | 5.41 | >= 0.2 (own row) |
| latch hold margin, least over samples (ns) | 0.06 | 5.68 | 5.36 | 0.13 | 5.38 | |
| word line above VDD/2 after SAE, nominal die (ps) | 400.8 | 689.6 | 308.8 | 508.8 | 324.7 | <= 400 at tt (own row) |

On two samples (tt sample 7 and one at fs_hot) a calibration decision near its flip
resolved so late that the output latch changed 0.06 and 0.13 ns after the sampling edge.
The own row holds the nominal die only, and the set window that would close before the
sampling edge is not built (review finding RV-6). S and SB carry the drawn wiring, so
the split that reaches them at SAE is lower than on the schematic (section 4.5).
### 4.4 Speed, drift and energy

The figures below come from the same run.

| figure | value | limit | bench |
|---|---|---|---|
| sense delay, 30 mV, ss_cold, -40 C / 125 C | 0.668 / 0.581 ns | <= 1.5 (1.0 stretch) | delay (reads of both signs back to back) |
| offset shift, code found at 27 C held at -40 and 125 C, 40 samples at tt | 0.96 mV largest | <= 6 | drift |
| offset shift, code found at one supply end held at the other, 40 samples at tt | 5.11 mV largest | <= 6 (own row) | drift |
| energy per read, tt | 922 fJ: column 644, SAE driver 216, PCH_B driver 62 | <= 300 | energy |

### 4.5 Loads

The table gives the wiring capacitance that the extractions put on the latch's nodes and
on the clocked nets (sum of the capacitors on each net in the netlists that the run
simulates). Device capacitance comes on top. The trim study measured the latch and its
devices at 33.5 fF a node on the schematic (doc/notes/trim-study.md), so S and SB now carry
well over the plan's 40 fF a node.

| net | sense amplifier (fF) | trim (fF) | pchmux (fF) |
|---|---|---|---|
| S, SB | 11.6, 11.9 | 9.8, 9.8 | |
| SAE | 8.0 | 15.6 | |
| SAEB (inner, each leaf its own) | 4.0 | 14.1 | |
| TAIL, TOP | 6.3, 6.8 | | |
| DL, DLB | 1.2, 1.2 | | 9.4, 9.4 |
| PCH_B | | | 7.4 |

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
| mostrim_sa | 10.6 x 25.1 um | 265.5 um2 | pull-downs and PMOS pair each a common-centroid cross quad (A B over B A) with dummies at the row ends, mirror symmetric about the centre line |
| mostrim_trim | 19.2 x 36.6 um | 702.9 um2 | two banks of six legs, mirror images, the bank that loads SB on the SB side |
| mostrim_pchmux | 13.8 x 11.4 um | 157.3 um2 | mirror image about its centre; DL and DLB merge wires swap tracks at the centre |

Each leaf has its own sign-off configuration (signoff/mostrim_sa.toml and the like): no
DRC error in KLayout's and Magic's rules, an LVS match against its xschem netlist, and one
row on the leaf alone, simulated on its extraction (capacitance only). The table gives
those rows from the same run.

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| decision delay of the sense amplifier alone, +-30 mV (ns) | 0.269 | 0.537 | 0.184 | <= 1.0 |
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
- The drawn fingers raised the raw offset's sigma from 3.5 to 5.6 mV; calibration removes it.
- A near-tie calibration decision can set the output latch after the sampling edge (seen on
  two samples, section 4.3).
- On the schematic, the cal and column benches were also run over 5 processes x 2 supplies x 2 temperatures
  (doc/notes/crossings.md); the delay and trim benches were not, and none was run there on the extracted leaves.
- The real-number model, its 10,000-sample read-failure record and the noise estimate are
  not built, so no read-failure rate is stated here.
- The calibration logic has its reset test in Icarus; its bench around the model and its
  stock flow are not built.
