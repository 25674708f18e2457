# Mostrim

Mostrim is analog and memory IP: the read path of an SRAM column pair in SKY130
(nfet_01v8 and pfet_01v8; 1.62-1.98 V; -40 to 125 C), whose latch-type sense amplifier
trims its own input offset at power-up, so that the array can fire sense enable on a 30 mV
bitline split. Two columns of sixteen 6T cells, PMOS precharge and equalize, a 2:1 PMOS
column mux and a write driver feed a latch sense amplifier. Its trim is a sign-magnitude
bank of switched NMOS capacitors on the latch's nodes (five binary legs and a half leg a
side). A successive-approximation search in SystemVerilog sets the trim code by a majority
of three decisions a bit before the array may read.

```
 WL[15:0] (array's row decoder; low until cal_done)
          +-------------------------+
          | 2 x 16 mostrim_bitcell  |  BL0/BLB0, BL1/BLB1
          +--+-------------------+--+
  mostrim_sense (first instance of the column, and all that the offset benches simulate):
  pch_b -- mostrim_pchmux: precharge+equalize per column and on DL/DLB; 2:1 PMOS mux -- sel_b[1:0]
             | DL / DLB                            mostrim_wdrv -- D, we[1:0]
          +--+--------------------------+
  sae ----+ mostrim_sa   S, SB, TAIL ---+-- mostrim_trim (SAE holds the code) -- TL TR HL HR
          +--+--------------------------+
             Q, QB --> output latch (kit gates: set while SAE is high by a parted Q/QB,
                       cleared a delay cell after SAE falls) --> sa_q, sa_qb
  clk, rst_n, ext_sae, ext_pch_b, ext_sel_b, ext_we --> mostrim_cal (SystemVerilog) -->
             sae, pch_b, sel_b, we, TL, TR, HL, HR, sign, mag, cal_done
```

## Results

The sense amplifier, its trim and the precharge and mux are drawn in Magic (layout/), and
every figure below simulates their extracted layouts (capacitance only), with the bit cell
and write driver as schematics and the kit gates as Magic extracts the kit's layout. A
real-number SystemVerilog model of the column (model/) takes its parameters from transistor
runs at each corner and carries a 10,000-die read-failure record. Offsets are decided as in
use, in a 100 MHz train read from the output latch (doc/notes/decision-engine.md). Rows not met are in signoff/pending with
their reasons. The datasheet (doc/datasheet.md) gives the start-up procedure, the figures
per corner and the runs behind them.

The figures below come from the whole `.ci/run` of commit 346b695 in a fresh clone
(2,732 s on 8 cores, about 310 core-minutes of simulation). In that run the planted faults
sa_tail_narrow, pchmux_dl_spur, trim_leg4_narrow and cal_drop_ignores_sign were caught;
sa_pulldown_long, which patches only the schematic, was not, and stands in signoff/pending
as a listed miss. mostrim.toml ended SIGNOFF OPEN, with every miss in signoff/pending, and
the three leaf configurations SIGNOFF PASS (doc/notes/signoff-run.md). CI is still over its
budget for a 2-core machine (signoff/pending, ci_two_cores; doc/notes/run-costs.md).

| row (limit) | figure | state |
|---|---|---|
| residual offset after trim (spec <= 16 mV; stretch 10) | 3.4-4.5 mV over the five corners, 40 samples | met |
| raw offset before trim (inside the trim range) | 26.9-27.6 mV spec; inside the narrowest range (46.5 mV) by 18.6 mV | met |
| trim range >= 60 mV | 62.4 tt, 46.5 ss_cold, 69.5 ff_hot, 51.3 fs_hot, 68.2 sf_cold mV (the shorter side) | missed at ss_cold and fs_hot |
| trim step <= 3 mV | 1.8-2.7 mV | met |
| column function, every corner, 40 samples (row drivers and word-line load of datasheet section 3.1) | every read right (205 runs); split at SAE 29.4-30.9 mV; S-SB at SAE 7.7-17.4 mV | met |
| calibration cycles <= 48 | 21 | met |
| sense delay <= 1.5 ns (stretch 1.0), ss_cold | 0.639 ns at -40 C, 0.562 ns at 125 C | met |
| temperature drift <= 6 mV, 40 samples, tt | 1.02 mV | met |
| energy per read <= 300 fJ, tt | 931 fJ | missed |
| decision memory <= 0.3 mV (own row), every sample | 0.08 mV largest | met |
| column code against the cal bench's (own row, +-1 LSB) | -1..1 | met |
| word line above VDD/2 after SAE <= 400 ps (own row), tt | 400.6 ps | missed |
| drawn leaves: DRC, LVS, own row | no error, match, met (sa, trim, pchmux) | met |
| model's final code against the transistors' (+-1 LSB), nominal die and 40 samples | -1..1 at every corner | met |
| model's trim steps, weights added (own row, <= 3 mV) | 1.74-2.58 mV | met |
| calibration logic's bench around the model (0 failures) | 0 of 5,044 checks | met |
| reset test in Icarus (0 unknown outputs) | 0 | met |
| stock OpenROAD flow, sky130hd, 100 MHz, 5 % derate | 0 violations; setup slack 0.240 ns (slow), hold slack 0.037 ns (fast) | met |
| read-failure record of the model (`make record`, outside CI) | no failed read in 80,000 reads a corner (10,000 dies, 8 reads each); least margin 2.80 mV (ss_cold) | recorded |

## Commands

- The sign-off of the column: `make signoff` (runs `signoff run` on every configuration in
  signoff/; about 45 minutes on 8 cores in the run of 346b695).
- The tests of the project's own code: `make test`.

Set PDK_ROOT to the folder that holds sky130A (here /opt/pdk) and FLOW_HOME to
OpenROAD-flow-scripts' flow folder first. `make` builds the leaf netlists (xschem), the
column netlist, the kit gates' extracted views, the RTL and the drawn leaves (Magic);
`make bench B=column C=tt` runs one bench at one corner while designing; `make cross SEED=N`
runs the cal and column benches over 5 processes x 2 supplies x 2 temperatures outside CI,
with the drawn leaves extracted; `make record` runs the model's 10,000-die read-failure
record outside CI (about 6 minutes with JOBS=7, 24 core-minutes); `make flow` runs the stock OpenROAD flow
of mostrim_cal alone. `python3 doc/plots.py RUN build/record doc` redraws the datasheet's
curves from a sign-off run's spec folder (matplotlib).
`$PYTHON_EXE layout/plot.py build/layout/CELL.gds doc/layout_CELL.png 480` draws a leaf's
picture for the datasheet.

## Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff
help`). It is the project's sign-off: only its last line **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed stands in signoff/pending. Besides it:
ngspice 45 (with d_cosim and Icarus' ivlng), xschem, Magic (with the kit's device
generators), Icarus Verilog, Yosys with read_slang, tclsh 8.6 with tcltest, OpenROAD with
OpenROAD-flow-scripts under $FLOW_HOME, and the sky130A kit under $PDK_ROOT; signoff itself
calls KLayout, Magic and Netgen for DRC and LVS, KLayout's Python module draws the layout
pictures, and matplotlib (outside CI) the datasheet's curves. CI (.ci/run) installs the
Debian packages it calls and builds everything from source.

## Layout of the repository

```
cells/      xschem leaves (.sch, .sym); mostrim_column.spice and mostrim_trim.sch are typed
            by cells/gen_column.tcl and cells/gen_trim.tcl
rtl/        mostrim_cal.sv and the decode table it shares (rtl/mostrim_decode.mem, typed by
            rtl/gen_decode.tcl)
model/      real-number model of the column, its calibration, logic and record benches
flow/       the stock OpenROAD flow of mostrim_cal: config, SDC, run.sh and its figures
benches/    Tcl benches (column, cal, trim, drift, model, offset, cross) and ngspice decks (delay, energy,
            and one a drawn leaf: sa_alone, trim_alone, pchmux_alone);
            benches/lib: the decision engine, the offset extractor, the 1e-9 solver, the Tcl
            SAR, the ngspice pipe; benches/study: the sizing studies behind doc/notes
layout/     Magic Tcl scripts, one a drawn leaf (mostrim_sa, mostrim_trim, mostrim_pchmux),
            and plot.py for their pictures
signoff/    mostrim.limits.toml (locked copy), mostrim.toml, one analog configuration a drawn
            leaf (mostrim_sa.toml, mostrim_trim.toml, mostrim_pchmux.toml), pending
tests/      own tests; cases/ (own inputs), fixtures/ (none yet), faults/ (planted-bug patches)
doc/        datasheet, layout plan, design_review.rst (the review table), notes/ (design notes
            and failures), layout pictures
```
