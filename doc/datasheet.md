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
The table gives the whole sign-off run of commit 8e94608 (`.ci/run` in a fresh clone,
extracted leaves). The exact 1e-9 bound is the solver's (`tclsh benches/spec_signoff.tcl`
on that run's values), which sign-off's |mean| + 6.109 sigma never undercuts.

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
| sense delay, 30 mV, ss_cold, -40 C / 125 C | 0.639 / 0.562 ns | <= 1.5 (1.0 stretch) | delay (reads of both signs back to back) |
| offset shift, code found at 27 C held at -40 and 125 C, 40 samples at tt | 1.02 mV largest | <= 6 | drift |
| offset shift, code found at one supply end held at the other, 40 samples at tt | 5.14 mV largest | <= 6 (own row) | drift |
| energy per read, tt | 931 fJ: column 651, SAE driver 217, PCH_B driver 62 | <= 300 | energy |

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
- The real-number model, its 10,000-sample read-failure record and the noise estimate are
  not built, so no read-failure rate is stated here.
- The calibration logic has its reset test in Icarus; its bench around the model and its
  stock flow are not built.
