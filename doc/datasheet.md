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
   offset by more than the read budget allows (section 4.3 gives the shifts).

The trim code changes at the rising edge where SAE falls. Each code pin reaches its leg
through a gate that is open only while SAE is low, so the code cannot change the latch's
load while it decides.

## 4. Electrical characteristics

CHARACTERISTICS

## 5. Limits of what was shown

- Every figure is from the schematic. No leaf is drawn or extracted, and the wire loads are
  estimates (bitline 8 fF, DL 3 fF, S 4 fF).
- The trim is a bank of capacitors on the latch's nodes, not legs beside each pull-down; no
  leg construction beside the pull-down was found without decision memory (doc/notes/
  trim-study.md).
- The trim range is short of 60 mV at the two 1.62 V corners, because the capacitor legs'
  weight follows the supply.
- The energy per read is over its limit.
- The real-number model, its 10,000-sample read-failure record and the noise estimate are
  not built, so no read-failure rate is stated here.
- The calibration logic has its reset test in Icarus; its bench around the model and its
  stock flow are not built.
