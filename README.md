# Mostrim

**State:** a first cut on the schematic. The column reads right at typical and at four of
five corners over mismatch, but its self-trim does not work yet in the whole column (it
always lands at code 0; see Results). Nothing is drawn yet.

Mostrim is analog and memory IP: the read path of an SRAM column pair in SKY130
(nfet_01v8 and pfet_01v8; 1.62-1.98 V; -40 to 125 C), whose latch-type sense amplifier
trims its own input offset at power-up, so that the array can fire sense enable on a 30 mV
bitline split. Two columns of sixteen 6T cells, PMOS precharge and equalize, a 2:1 PMOS
column mux and a write driver feed a latch sense amplifier with a sign-magnitude trim (five
binary legs and a half leg a side); a successive-approximation search in SystemVerilog sets
the trim code by a majority of three decisions a bit before the array may read.

```
 WL[15:0] (array's row decoder; low until cal_done)
          +-------------------------+
          | 2 x 16 mostrim_bitcell  |  BL0/BLB0, BL1/BLB1
          +--+-------------------+--+
  pch_b -- mostrim_pchmux: precharge+equalize per column and on DL/DLB; 2:1 PMOS mux -- sel_b[1:0]
             | DL / DLB                            mostrim_wdrv -- D, we[1:0]
          +--+--------------------------+
  sae ----+ mostrim_sa   S, SB, TAIL ---+-- mostrim_trim -- TL[4:0] TR[4:0] HL HR
          +--+--------------------------+
             Q, QB --> output latch (kit NAND gates: follows Q/QB while sae is high, holds while low)
                        --> sa_q, sa_qb --> mostrim_cal and the array's data out (sa_qb = stored bit)
  clk, rst_n, ext_sae, ext_pch_b, ext_sel_b, ext_we --> mostrim_cal (SystemVerilog) -->
             sae, pch_b, sel_b, we, TL, TR, HL, HR, sign, mag, cal_done
```

## Results

Every figure names the run that made it. All are from the **schematic** (xschem leaves
with junction areas and estimated wire loads, under cells/mostrim_column.spice); nothing
is extracted yet and the real-number model is not built. Rows not met are in
signoff/pending with their reasons; the datasheet (docs/datasheet.md) has the start-up
procedure and the read timing.

| row (limit) | figure | run |
|---|---|---|
| column_function_typical (read_ok = 1, tt) | **met**: 1; cal_cycles 21; S-SB at SAE 17.7 mV | `signoff sim signoff/mostrim.toml column --corner tt --samples 0` |
| column_function (40 samples, five corners) | met at tt, ff_hot, fs_hot, sf_cold; **missed** at ss_cold (S-SB at SAE about 9 mV) | first whole sign-off run, docs/notes/signoff-run.md |
| residual offset after trim (spec <= 16 mV; stretch 10) | met by the cal bench: worst 8.7 mV (ss_cold), exact 1e-9 bound 8.55 mV; 5.3-6.7 mV elsewhere. **But the column's own calibration (the logic in d_cosim) ends at code 0 on every sample looked at**, so these figures describe the cal bench's search only (docs/notes/column-calibration-code0.md; open) | same run; `tclsh benches/spec_signoff.tcl` |
| raw offset before trim (inside the trim range) | **met**: worst 33.9 mV (ss_cold), 25.9 mV inside the narrowest range | same run |
| trim range >= 60 mV, step <= 3 mV | met at tt, ff_hot, fs_hot, sf_cold; **missed** at ss_cold (59.8 mV, 3.2 mV) | same run; docs/notes/trim-binary.md |
| calibration cycles (<= 48) | 21 | column bench |
| sense_delay (<= 1.5 ns, ss_cold, -40/125 C) | **met**: 0.460 / 0.449 ns (stretch 1.0 ns met too) | `signoff sim signoff/mostrim.toml delay --corner ss_cold` |
| temperature_drift (<= 6 mV, 40 samples, tt) | **met**: 1.36 mV | first whole sign-off run |
| read_energy (<= 300 fJ, tt) | **missed**: 891 fJ (docs/notes/energy.md) | `signoff sim signoff/mostrim.toml energy --corner tt` |
| logic_reset (0 unknown outputs) | **met**: 0 | logic bench (Icarus) |
| model, logic bench around it, flow, layouts, planted faults | not built yet | signoff/pending |

CI wall time: the whole sign-off took 58.5 min on this machine's 8 cores (435
core-minutes); on a 2-core machine it would exceed CI's 120 minutes, which stands open in
signoff/pending (ci_two_cores). The last whole `.ci/run` in a fresh clone (commit c59e580,
CI=true, empty HOME) passed with SIGNOFF OPEN in 2,808 s (46.8 min) on 8 cores, its figures
equal to the run above where both ran the same benches.

## Commands

- The main job, the sign-off of the column: `make signoff` (runs `signoff run` on every
  configuration in signoff/).
- The tests of the project's own code: `make test`.

`make` builds the netlists (xschem), the column netlist and the RTL; `make bench B=column
C=tt` runs one bench at one corner while designing.

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff
help`). It is the project's sign-off: only its last line **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed stands in signoff/pending. Besides it:
ngspice 45 (with d_cosim and Icarus' ivlng), xschem, Icarus Verilog, Yosys with read_slang,
tclsh 8.6 with tcltest, and the sky130A kit under $PDK_ROOT. CI (.ci/run) installs the
Debian packages it calls and builds everything from source.

## Layout of the repository

```
cells/      xschem leaves (.sch, .sym); mostrim_column.spice and mostrim_trim.sch are typed
            by cells/gen_column.tcl and cells/gen_trim.tcl
rtl/        mostrim_cal.sv and the decode table it shares (rtl/mostrim_decode.mem, typed by
            rtl/gen_decode.tcl)
benches/    Tcl benches (column, cal, trim, drift) and ngspice decks (delay, energy);
            benches/lib: the offset extractor, the 1e-9 solver, the Tcl SAR, the ngspice pipe
signoff/    mostrim.limits.toml (locked copy), mostrim.toml, pending
tests/      own tests; cases/ (own inputs), fixtures/ (none yet), faults/ (none yet)
docs/       datasheet, review table, design notes
```
