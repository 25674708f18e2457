# SAE landed a nanosecond late, then moved the bitline it was timed on

**Seen (column bench, tt, nominal die).** (1) The logic's outputs reached the column about
1.1 ns after the bench's inputs changed; precharge was still on when the word line rose.
(2) Once the word line was cut off by SAE, an SAE launched at the t(30 mV) measured with a
late SAE landed at 23-27 mV, not 30. (3) With a 50 ps edge on the logic's ext_sae input, the
bridge fired anywhere within an analog time step, so the launch moved by tens of ps between
runs (about 10 mV).

**Causes.** (1) ngspice's d_cosim has an output delay parameter, `delay`, of 1 ns by
default. (2) The word-line cut-off starts as SAE rises, before SAE crosses VDD/2, and takes
some of the cell current away before t(30 mV). (3) An adc_bridge decides at the time step
where its input crosses, not at the exact crossing.

**Fixes.** (1) `delay=1e-11` on the d_cosim model. (2) The bench moves each read's launch by
the time SAE landed after t(30 mV), over several runs, and checks 29-31 mV in the run that
counts; the word-line cut-off goes through a kit buf_1, which sets the largest overlap of
WL and SAE (printed as `wl_overlap_max_ps`). (3) ext_sae, a logic input, has a 2 ps edge;
the edge at the column's SAE pin is still the kit buf_4's. The launch search runs on a
timing deck without the logic (the same transistors, the logic's pass-through replaced by
the same bridges and a 10 ps digital buffer), 3-6 s a run, and full runs with the logic (at most three, each moving the launch by its own error)
check the split; the bench took 72 s a run before and about 30 s after at tt (this
machine, other work running).
