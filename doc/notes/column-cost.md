# Column bench cost (schematic)

## 1. Runs of one sample

The column bench (benches/column.tcl) runs the whole column on transistors with mostrim_cal
in d_cosim. One sample at one corner now takes four simulations in order.

| step | circuit | span | before |
|---|---|---|---|
| cal bench's search | sense core (benches/lib/decide.tcl), reltol 1e-4 | 19 cycles | reltol 1e-5, run last |
| first timing run | column, no logic, SAE 3.2 ns after the cycle start | each read and the operation before it, 6 cycles | all 8 operations, SAE at 2.2 ns |
| second timing run | column, no logic, launch moved by its error | all 8 operations | three or four timing runs in all |
| full run | column with the logic | reset at 2 ns, 21 calibration cycles, 8 operations from 215 ns | operations from 230 ns |

The timing runs hold the code that the cal bench's search found, not code 0. A third timing
run follows only when a split of the second lies outside 28.5..31.5 mV, and a second full
run only when a split of the full run lies outside 29..31 mV. In the full run the trim code
reaches the column through 1 kOhm from the logic's bridges, as in the offset benches, and
sign, mag and cal_done are read at the bridges. Before, each of these 19 outputs had a kit
buf_2 (114 transistors of about 550). Each deck saves only the vectors that it measures,
which saved memory but no measurable time. Every figure and check of the bench is unchanged.

## 2. Cost per run

Each figure below is the CPU time (user and system) of `tclsh benches/column.tcl` under
/usr/bin/time. SIGNOFF_HEADER was written as `signoff sim signoff/mostrim.toml column`
writes it (the tt header was compared line by line), and every run used one frozen copy of
the cell netlists from `HOME=/root make netlists`. All runs are from the schematic, on the
nominal die unless a sample is named. The machine ran four or five other simulations at the
same time, so the figures are about 25 % above those of a quiet machine (128 s before at
tt).

| corner, sample | before (s) | after (s) | after: search, timing runs, full run (s) |
|---|---|---|---|
| tt | 164 | 83 | 8, 13 + 18, 44 |
| ss_cold | 179 | 77 | 7, 11 + 15, 44 |
| ff_hot | | 88 | 9, 14 + 16, 48 |
| fs_hot | | 79 | 7, 12 + 15, 45 |
| sf_cold | | 86 | 8, 20 + 15, 43 |
| tt, sample 1 | 134 | 82 | |
| tt, sample 2 | | 96 | 9, 17 + 18, 52 |
| ss_cold, sample 1 | | 78 | 6, 12 + 15, 45 |
| ss_cold, sample 2 | | 71 | 7, 12 + 14, 38 |
| fs_hot, sample 1 | | 87 | |

Before, the tt run spent 82 s in three timing runs, 69 s in the full run and 13 s in the
search. The ss_cold run needed four timing runs, because the launch at 2.2 ns fell before
t(30 mV) there. After, every run above took two timing runs and one full run.

## 3. Figures before and after

The table below gives the figures of the same netlists and samples.

| figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| read_ok | 1 | 1 | 1 | 1 |
| cal_cycles | 21 | 21 | 21 | 21 |
| code, cal_code | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| split_min_mv .. split_max_mv | 30.125 .. 30.226 | 30.127 .. 30.206 | 29.517 .. 29.527 | 30.141 .. 30.495 |
| ssb_min_mv | 16.397 | 16.395 | 15.444 | 15.893 |
| wl_overlap_max_ps | 372.9 | 372.5 | 618.3 | 619.7 |
| latch_margin_ns | 1.163 | 1.164 | 1.515 | 1.500 |

On tt sample 1 the runs before and after gave read_ok 1, code -1 and cal_code -1, splits of
30.012..30.390 and 29.987..30.129 mV, ssb_min_mv 16.449 and 16.044, wl_overlap_max_ps 379.5
and 379.4, and latch_margin_ns 1.173 and 1.171. The run before cost 134 s, the run after
82 s.

S-SB at SAE scales with the split at which SAE landed: at ss_cold the ratio is 0.523 before
and 0.527 after. Apart from that, S-SB at SAE moves by up to 0.5 mV (3 %) with where the
transient's time points fall around the SAE crossing. Before the changes, reads landed
within 0.1 mV of each other gave 16.40 and 16.88 mV in one tt run. ssb_min_mv is therefore
the same before and after within 0.5 mV. Read on their own, the splits and S-SB of one
landing move by less than 0.01 mV with each change of the deck, at tt with the launch held.
This was run for the code through 1 kOhm instead of a buf_2, and for reset released at 2 ns
and the first operation at 215 ns instead of 12 ns and 230 ns. The decisions of the
calibration, read from the output latch at each sampling edge, are the same before and after
at tt.

The launch converged on samples 1 and 2 at tt and ss_cold and on sample 1 at fs_hot, as on
the nominal die at all five corners. Every split lay within 29.99..30.67 mV and every read
was right. The code of the column matched the search (code_error_lsb = 0) on all ten runs of
section 2.

The cal bench's search (`::mostrim::decide::sar` after `::mostrim::decide::open` with
`-reltol 1e-4` or `-reltol 1e-5`, one ngspice session a case) found the same code at both
tolerances at tt, ss_cold, ff_hot, fs_hot and sf_cold on the nominal die and on samples 1, 2
and 3 (20 cases). A search took 5.6-12.1 s of wall time at 1e-4 against 10.9-20.7 s at 1e-5.

The trim netlist was rebuilt during this work. On the rebuilt netlists, `signoff sim
signoff/mostrim.toml column --corner tt --samples 0` ran the bench after the changes in 87 s
of CPU time, and the bench before the changes took 184 s on the same netlists and header.
Both gave read_ok 1 and code 0, splits of 30.143..30.215 and 30.157..30.314 mV, and
ssb_min_mv 15.956 and 15.971. Both gave latch_margin_ns under the 0.2 ns row (0.071 after,
0.056 before), so that miss comes from the rebuilt netlists, not from the bench.

## 4. Changes not taken

Each of the following was run on the tt timing deck or the tt full run with the launch held.

| change | cost | effect on the figures |
|---|---|---|
| largest time step 0.5 ns instead of 0.2 ns (full run) | -9 % | split and S-SB at SAE +0.15 mV |
| trtol 7 for the XSPICE circuit (`set xtrtol=7`) | -7 % | SAE 15 ps later, S-SB +15 mV at a late SAE |
| every timing run with only each read and the operation before it | -2 cycles a run | read 0 at t(30 mV) 3 ps earlier (0.6 mV), from the write two cycles before it |

## 5. What limits the cost

The full run sets the floor, at 38-52 s here. Its 21 calibration cycles and 8 operations
simulate about 2,260 equations (the 28 idle cells alone are about 900 of them) at about 3.5
Newton iterations a time point. A column cycle costs about 1.5 s, against 0.35 s for a cycle
of the sense core alone. The launch needs a timing run near the final launch because SAE
rising near t(30 mV) moves t(30 mV) itself. At tt the split landed 1.0 mV high when the
launch was taken from a late SAE alone. The second timing run therefore stays, and the
target of 40 s a run at tt is not met by this bench as it stands. Scaled by the before
figures, a run at tt would take about 65 s on a quiet machine.
