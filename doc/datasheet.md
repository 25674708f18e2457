# Mostrim datasheet (first cut, schematic)

The read path of one SRAM column pair in SKY130 (nfet_01v8 and pfet_01v8 only), for
1.62-1.98 V and -40 to 125 C, whose latch-type sense amplifier trims its own input offset at
power-up. Every figure below names the run that made it; all are from the xschem
schematics with junction areas and estimated wire loads (none is extracted yet, and the
real-number model is not built yet). Rows that are not met are listed in signoff/pending.

## Pins (mostrim_column)

| pin | dir | function |
|---|---|---|
| WL0..WL15 | in | word lines, from the array's row decoder; low until cal_done |
| PCH_B | in | precharge and equalize of both columns and of DL/DLB, active low |
| SEL0_B, SEL1_B | in | 2:1 column mux, active low; pair 0 is the calibration pair |
| WE0, WE1, D | in | write enable of column 0/1, write data (1 sets the cell's BL-side node high) |
| SAE | in | sense enable: high regenerates the latch |
| TL4..TL0, TR4..TR0, HL, HR | in | trim legs on S (left) and SB (right), half legs |
| SA_Q, SA_QB | out | output latch: SA_QB = 1 reads a stored 1 |
| VDD, VSS | supply | |

mostrim_cal (rtl/mostrim_cal.sv) drives SAE, PCH_B, SEL*_B, WE*, TL/TR/HL/HR until
cal_done and passes the array's ext_* signals through after it.

## Start-up procedure

1. Hold rst_n low with the clock (100 MHz) running and the supply settled; keep every word
   line low. The flops have no defined value until reset has been asserted once.
2. Release rst_n. Two cycles of reset synchroniser, then 18 decisions, one a cycle: three at
   code +0 set the sign against the latch's lean, then bits 4..0 of the magnitude, each
   decided by a majority of three with the half leg on the side opposite the correction.
   During calibration mostrim_cal holds PCH_B low (both inputs at the precharge level),
   SEL_B = 10 (pair 0), WE = 00, and fires SAE in the second half of each cycle; the
   array's ext_* inputs are ignored.
3. cal_done rises 21 rising edges after rst_n rises (column bench, every corner,
   schematic); the code is held until the next reset. Only then may the array read or
   write.

## Read and write

- Read: PCH_B low (precharge), then SEL_B of the column low and PCH_B high; the word line
  rises; the array fires SAE when the selected bitline split first reaches 30 mV. The
  word line falls when SAE rises: the row driver is a NOR of the row select and SAE
  (through a kit buf_1); the word line falls at most 0.2-0.52 ns after SAE crosses VDD/2
  (column bench `wl_overlap_max_ps`, five corners, schematic). SAE stays high about 3 ns;
  SA_Q/SA_QB follow Q/QB while SAE is high and hold while it is low.
- Write: PCH_B high, SEL_B high, WEi high with D set, word line high for 3 ns.

## Results (schematic)

| figure | value | limit | run |
|---|---|---|---|
| whole column, nominal die, read_ok | 1 at tt, ss_cold, ff_hot, fs_hot, sf_cold | 1 | column bench, `--samples 0` at each corner |
| calibration cycles | 21 | <= 48 | column bench |
| S-SB when the bitline split first reaches 30 mV | 17.4 tt, 9.0 ss_cold, 18.8 ff_hot, 20.4 fs_hot, 16.2 sf_cold mV (before the trim's local drivers; 17.7 at tt after) | budget >= 18 | column bench |
| sense delay, 30 mV, ss_cold | 0.460 ns at -40 C, 0.449 ns at 125 C | <= 1.5 (1.0 stretch) | delay bench |
| energy per read, tt | 891 fJ | <= 300 | energy bench |

**Open:** the column's own calibration ends at code 0 on every sample looked at
(docs/notes/column-calibration-code0.md); the trim works in the cal bench's search only.

Offsets before and after trim, per corner, come from the cal bench over 40 samples in CI
(signoff run); see README for the last recorded run.
