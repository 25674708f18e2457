# Run costs against CI's budget

## 1. Measured costs

The costs below are wall seconds of one single-threaded run, measured in the whole sign-off
of `.ci/run` in a fresh clone of commit 435bc0c on this machine (8 cores, eight runs at a
time, nothing else of note running). A run's time is taken from its run folder, from the
header that signoff writes to the figures that the bench writes.

| bench | runs in CI | seconds a run, mean | seconds a run, largest | core-minutes |
|---|---|---|---|---|
| column | 205 (40 samples at five corners, five nominal dies) | 134 | 204 | about 460 |
| cal | 200 (40 samples at five corners) | 44 | 77 | about 147 |
| trim | 5 (nominal die) | 399 | 590 (ss_cold) | about 33 |
| drift | 40 (samples at tt) | 95 | 129 | about 63 |
| delay, energy, logic, fault | a few | under 30 | | under 5 |

The whole `.ci/run` took 5,610 s (93.5 min) on 8 cores, about 700 core-minutes of
simulation. CI's bound is 120 minutes, and the plan's
bound is 180 core-minutes, so that a 2-core machine would also finish. The sign-off is over
the second bound (signoff/pending, ci_two_cores).

## 2. Where the time goes

A column run simulates about 2,260 equations: the full run holds 21 calibration cycles and 8
array operations at about 1.5 s a 10 ns cycle, after two timing runs that place each read's
SAE launch (doc/notes/column-cost.md). A cal sample is 56-78 cycles of the sense core at
reltol 1e-4 (about 0.35 s a cycle alone, 0.6 s with eight runs at a time): 19 for the
search, 8-14 for the raw offset, and about 30 for the residual, taken after a forced 1 and
after a forced 0.

## 3. What was cut

- Offsets are decided in a chained train of the sense core only (mostrim_sense), not the
  whole column, and at reltol 1e-4 instead of 1e-5; the flips at codes 0 and 31 moved by at
  most 0.13 mV (doc/notes/decision-engine.md).
- The trim code levels are driven through 1 kOhm instead of a kit buffer a bit.
- The column bench lost one to two timing runs a sample and 114 transistors of observation
  and code buffers (doc/notes/column-cost.md).

The first cut took 435 core-minutes in all, with decisions that were not taken as in use.

## 4. The whole run of commit 247ffc4 (extracted leaves)

Since the three leaves were drawn, every bench simulates their extraction. A whole run of
commit 66c3cf1 was stopped after 56 minutes, when its column runs took 208-260 s each at
eight at a time: the extracted SAE edge is slower, and its early part speeds the bitline,
so t(30 mV) followed the launch and the column bench needed four timing runs a sample
instead of two or three. Commit 247ffc4 moves the launch 1.35 times the error from the
second timing run on, and every column run of its whole run took three timing runs.

| bench | runs | seconds a run, mean (largest), eight at a time |
|---|---|---|
| column | 205 | 172 (217) |
| cal | 200 | 52-77 by corner (131) |
| trim | 5 | 470-737 |
| drift | 40 | 119 |

The whole `.ci/run` took 7,021 s (117 min) on 8 cores, about 930 core-minutes of
simulation: within 120 minutes on this machine only just, and far over the 180 core-minutes
that a 2-core machine would need (signoff/pending, ci_two_cores).
The extracted sense core is slower to simulate than the schematic one: the sense
amplifier's extraction holds 48 devices against 16 (every finger a device, and 16
dummies), and the three extractions add 409 capacitors. Single-finger units and dummy
poly with no device under it would halve the sense amplifier's devices
(doc/notes/layout-first-cut.md, section 4).

## 5. Cuts after the whole run of 247ffc4

Each figure below is the user CPU time of one ngspice run under /usr/bin/time, with
signoff's own .spiceinit (`set ngbehavior=hsa`, `set ng_nomodcheck` and the rest, as
signoff writes it for its runs), on decks that `signoff sim signoff/mostrim.toml column
--corner tt --samples 0` wrote at commit b4e1249 (nominal die, extracted leaves). Other
simulations ran on the machine at the same time, so the pairs are compared with each other
and not with section 4.

**Device bypass in the column decks.** With `.options bypass=1`, a device whose terminals
moved less than the tolerances keeps its last evaluation.

| deck | without (s) | with (s) | splits at SAE, largest change |
|---|---|---|---|
| full run (291 ns, 2,795 equations, 4,786 time points) | 62.8 | 43.2 | 0.08 mV |
| second timing run (78 ns) | 17.8 | 14.7 | 0.04 mV |

The offset decks of benches/lib/decide.tcl run at reltol 1e-4, where bypass saved nothing
(the cal bench at tt took 28.9 s without and 29.6 s with it, with the same raw offset,
residual and code), so they keep the default.

**Start-up.** Under signoff's .spiceinit an ngspice start costs about 2 s on the column's
deck (`ngbehavior=hsa` shortens the kit's parameter expansion from about 6.5 s to 1.2 s), so
joining runs into one session would save little; it was not done.

**Two timing runs instead of three.** The first timing run held only each read and the
operation before it, so read 0 followed another history than in the later runs: its split
in the second timing run was 35.7-42.0 mV against 30.1-35.2 mV for reads 1-3 (whole run of
247ffc4), and every sample needed a third timing run. Every timing run now holds every
operation, and the full run follows the second timing run once every split there lies
within 25..42 mV (benches/column.tcl). At tt, ss_cold and sf_cold on the nominal die (with
the two-finger sense amplifier of section 4) each column run took two timing runs and one
full run, with splits of 29.66-30.30 mV in the full run.

**Single-finger sense amplifier.** The drawn sense amplifier's extraction holds 24 devices
instead of 48 (doc/notes/layout-first-cut.md, section 4), which shortens every deck that
holds it.

**The whole run of 8e94608.** `.ci/run` in a fresh clone took 4,972 s on 8 cores, against
7,021 s for 247ffc4. Each run's time is taken as in section 4, eight runs at a time.

| bench | runs | seconds a run, mean (largest) | core-minutes | 247ffc4 |
|---|---|---|---|---|
| column | 205 | 105.6 (148.3) | 361 | 569 |
| cal | 205 | 50.5 (95.8) | 173 | 215 |
| drift | 40 | 109.3 (139.8) | 73 | 80 |
| trim | 5 | 403 (505) | 34 | 48 |
| total | | | about 640 | about 910 |

Every column run took two timing runs and one full run, and every split of the full runs
lay within 29.4-30.9 mV. No full run missed 29..31 mV, so a retry with the launch moved 1.35
times the error was not exercised in this run.

## 6. Why 180 core-minutes is out of reach

Three recorded attempts cut the cost: the cuts of section 3 (commit 435bc0c, 700
core-minutes with the schematic leaves), the launch gain of section 4 (commit 247ffc4, 930
with the extracted leaves), and the cuts of section 5 (commit 8e94608, 640). The locked rows
set a floor under any further cut. column_function asks for 205 column runs, each of which
must calibrate with the logic acting (21 cycles) and then write and read (8 operations): a
full run of the 2,795-equation column alone took 43 s with bypass (section 5, with other
runs on the machine), so 205 of them cost about 150 core-minutes before any timing run
places SAE; at a third less, as on a quiet machine, still about 100. The offset rows ask for
205 cal runs of at least 56 cycles of the sense core each, at about 0.55 s a cycle (a 100 ns
transient of the 1,310-equation decision deck took 5.5-6.0 s of analysis time, with two
other runs on the machine), about 100 core-minutes. Those two alone exceed 180 core-minutes, before the drift and trim
benches. On a 2-core machine the whole CI would take, by these costs, four to five hours; it was not run on one. What would reach the
bound is a faster simulator or judging these rows on the real-number model instead of
transistors, which the specification does not allow for them; so ci_two_cores stays in
signoff/pending with its best figure.

## 7. The whole run of 346b695

This run adds the model bench (five nominal dies), the flow bench, the model's weights in
every cal run, and two planted faults (trim_leg4_narrow reruns the model bench at five
corners, cal_drop_ignores_sign the logic bench). A run's time is taken from its run folder,
from its creation to the last file written, eight runs at a time.

| bench | runs | seconds a run, mean (largest) | core-minutes |
|---|---|---|---|
| column | 205 | 42.3 (52.8) | 144 |
| cal | 205 | 31.4 (42.0) | 107 |
| drift | 40 | 49.1 (55.8) | 33 |
| trim | 5 | 195 (246) | 16 |
| model | 5 | 92 (106) | 8 |
| flow | 1 | 85 | 1.4 |
| delay, energy, logic | 4 | under 18 | under 1 |
| total | | | about 310 |

The faults took 271 s of wall time after the spec check (2,373 s). The whole `.ci/run`
took 2,732 s.

The column bench's code did not change since 8e94608, yet its runs took 42 s here against
105.6 s there, and the trim bench's 195 s against 403 s. The same decks ran 2.5 and 2.1
times faster in this session; the cause (another host or less load beside the run) was not
measured, so the two runs' core-minutes do not compare the code. Inside this run, the model's weights cost each cal
sample about 30 more decisions (87-112 cycles of the sense core a sample against 56-78),
about 40 % of the cal bench. At 310 core-minutes a 2-core machine of this speed would need
about 160 minutes of simulation, over CI's 120; it was not run on one.
