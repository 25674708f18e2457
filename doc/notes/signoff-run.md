# The first whole sign-off run (schematic)

`signoff run -j 8 signoff/mostrim.toml` on this machine (8 cores), commit 1b4732e plus the
logic bench and the own rows, before signoff/pending existed: 58.5 min of wall time,
435 core-minutes of simulation (cal about 117, column about 268, drift 37, trim 32, under an
eight-way load). The column bench was changed while it ran (a launch search that corrects
itself in the full run, docs/notes/column-sae-timing.md); its ss_cold samples that ran
before that change stopped on the split check, and the later CI run is the one to read for
the column rows. Verdict: FAIL on spec (every miss is now in signoff/pending).

| row | worst figure | where | status |
|---|---|---|---|
| residual_offset_mean | 1.14 mV | ss_cold | met |
| residual_offset_sigma | 1.24 mV (stretch 1.637 met too) | ss_cold | met |
| raw_offset_mean | -0.15 mV | tt | met |
| raw_offset_sigma | 5.53 mV | ss_cold | met |
| goals | residual spec 8.69 mV, raw spec 33.9 mV, raw inside trim by 25.9 mV | | met |
| trim_range_positive / negative | 59.84 / 59.84 mV | ss_cold | missed |
| trim_step | 3.2 mV | ss_cold | missed |
| column_function_typical | 1 | tt | met |
| column_function | 40 of 40 read right at tt, ff_hot, fs_hot, sf_cold; at ss_cold 27 right, 5 wrong, 8 stopped on the split check | | missed |
| sense_delay | 0.460 ns (stretch met) | ss_cold, -40 C | met |
| temperature_drift | 1.36 mV | tt sample 24 | met |
| read_energy | 891 fJ | tt | missed |
| logic_reset | 0 | | met |
| model_code_*, logic_bench, flow_* | no bench yet | | not measured |
| own: wl_sae_overlap, latch_hold_margin, supply_shift | 283 ps, 0.34 ns, 1.88 mV | tt | met |

Exact 1e-9 specification per corner (`tclsh benches/spec_signoff.tcl
build/signoff/mostrim/spec/values.csv`, from the means and sigmas of the 40 samples):

| corner | raw offset, exact (linear) mV | residual, exact (linear) mV |
|---|---|---|
| tt | 30.81 (30.94) | 6.72 (6.73) |
| ss_cold | 33.80 (33.86) | 8.55 (8.69) |
| ff_hot | 26.37 (26.48) | 5.99 (6.09) |
| fs_hot | 29.87 (29.99) | 5.26 (5.29) |
| sf_cold | 29.83 (29.96) | 7.55 (7.58) |

Every offset is quoted before trim (raw, code 0) and after (residual, at the found code).

## The whole run of commit 435bc0c

`.ci/run` in a fresh clone of commit 435bc0c, with ../shared beside it, CI=true and an
empty HOME, on this machine (8 cores): 5,610 s of wall time, exit 0, verdict SIGNOFF OPEN.
The tests printed 138 passed, 0 failed. The spec check passed 17 of 26 items, and every
failed item stands in signoff/pending. The goals and the planted fault (sa_pulldown_long,
caught by sense_delay) passed. The figures are in doc/datasheet.md, section 4.

| row | worst figure | where | status |
|---|---|---|---|
| residual_offset_mean / sigma | -0.25 / 0.79 mV | ff_hot | met (stretch met) |
| raw_offset_mean / sigma | -0.14 / 3.64 mV | fs_hot, ff_hot | met |
| goals | residual spec 5.05 mV, raw spec 22.4 mV, raw inside trim by 28.2 mV | | met |
| trim_range_positive / negative | 50.61 / 50.65 mV | ss_cold | missed (57.6 at fs_hot) |
| trim_step | 2.82 mV | ff_hot | met |
| column_function_typical, column_function | 1 on every run | | met |
| calibration_cycles | 21 | | met |
| sense_delay | 0.396 ns | ss_cold, -40 C | met (stretch met) |
| temperature_drift | 0.77 mV | tt | met |
| read_energy | 545 fJ | tt | missed |
| own rows | decision memory 0.11 mV, trim memory 0.25 mV, code match -1..1 LSB, latch hold 5.31 ns, word-line overlap 379 ps, supply shift 2.13 mV | | met |
| model_code_*, logic_bench, flow_* | no value | | not built |

## The whole run of commit 247ffc4 (extracted leaves)

`.ci/run` in a fresh clone of commit 247ffc4, with ../shared beside it, CI=true and an
empty HOME, on this machine (8 cores): 7,021 s of wall time. The tests printed 138 passed,
0 failed. The three leaf configurations (mostrim_sa, mostrim_trim, mostrim_pchmux) ended
SIGNOFF PASS, the planted layout fault pchmux_dl_spur caught by its leaf's kick row. In
signoff/mostrim.toml every failed spec item stood in signoff/pending and the goals passed,
but the planted fault sa_pulldown_long was not caught, so that configuration ended SIGNOFF
FAIL and the run exited non-zero.

**Failure: a schematic-only fault on a drawn leaf.** sa_pulldown_long patches only
cells/mostrim_sa.sch. Every row now simulates the drawn sense amplifier's extraction, so no
row saw the patch. It stays as a listed miss in signoff/pending. Beside it, sa_tail_narrow
patches the tail device in the schematic and the layout alike. With that patch applied to a
copy, `signoff sim signoff/mostrim.toml delay --corner ss_cold` gave no decision inside the
window at either temperature, so sense_delay failed; the whole fault check was not run
again, because it reruns the whole spec first (about two hours).

| row | worst figure | where | status |
|---|---|---|---|
| residual_offset_mean / sigma | 0.32 / 0.75 mV | ss_cold, ff_hot | met (stretch met) |
| raw_offset_mean / sigma | 1.89 / 5.64 mV | sf_cold, tt | met |
| goals | residual spec 4.92 mV, raw spec 36.3 mV, raw inside trim by 11.4 mV | | met |
| trim_range_positive / negative | 47.7 / 47.8 mV | ss_cold | missed (53.0 at fs_hot) |
| trim_step | 2.65 mV | ff_hot | met |
| column_function_typical, column_function | 1 on every run | | met |
| calibration_cycles | 21 | | met |
| sense_delay | 0.668 ns | ss_cold, -40 C | met (stretch met) |
| temperature_drift | 0.96 mV | tt | met |
| read_energy | 922 fJ | tt | missed |
| wl_sae_overlap (own) | 400.8 ps | tt | missed |
| other own rows | decision memory 0.11 mV, trim memory 0.09 mV, code match -1..1 LSB, latch hold 5.38 ns, supply shift 5.11 mV | | met |
| model_code_*, logic_bench, flow_* | no value | | not built |

## The whole run of commit 8e94608 (single-finger sense amplifier, two timing runs)

`.ci/run` in a fresh clone of commit 8e94608, with ../shared beside it, CI=true and an
empty HOME, on this machine (8 cores): 4,972 s of wall time, about 640 core-minutes of
simulation (doc/notes/run-costs.md, section 5). The tests printed 138 passed, 0 failed.
The three leaf configurations ended SIGNOFF PASS, with the planted layout fault
pchmux_dl_spur caught. signoff/mostrim.toml ended SIGNOFF OPEN: every failed spec item
stood in signoff/pending and the goals passed. Of the two planted circuit faults,
sa_tail_narrow (schematic and layout alike) was caught by sense_delay; sa_pulldown_long
(schematic only) was not, as in the run before, and stands in signoff/pending.

| row | worst figure | where | status |
|---|---|---|---|
| residual_offset_mean / sigma | 0.23 / 0.73 mV | ss_cold, ff_hot | met (stretch met) |
| raw_offset_mean / sigma | 1.44 / 4.32 mV | ff_hot, tt | met |
| goals | residual spec 4.70 mV, raw spec 27.85 mV, raw inside trim by 18.65 mV | | met |
| trim_range_positive / negative | 46.5 / 46.5 mV | ss_cold | missed (51.4 / 51.3 at fs_hot) |
| trim_step | 2.70 mV | ff_hot | met |
| column_function_typical, column_function | 1 on every run | | met |
| calibration_cycles | 21 | | met |
| sense_delay | 0.639 ns | ss_cold, -40 C | met (stretch met) |
| temperature_drift | 1.02 mV | tt sample 15 | met |
| read_energy | 931 fJ | tt | missed |
| wl_sae_overlap (own) | 400.6 ps | tt | missed |
| other own rows | decision memory 0.08 mV, trim memory 0.28 mV, code match -1..1 LSB, latch hold 5.38 ns, supply shift 5.14 mV | | met |
| model_code_*, logic_bench, flow_* | no value | | not built |

Against the run of 247ffc4, the single-finger sense amplifier lowered the raw offset's
sigma from 5.4-5.6 to 4.2-4.3 mV and its mean from +1.6..+1.9 to +0.9..+1.4 mV, and the raw
specification from 34.9-36.3 to 26.9-27.6 mV. Its S and SB carry about 0.3 fF more wiring
(12.0 and 12.2 fF), and the trim range fell by 1.2-3.6 mV at each corner. Every column run
took two timing runs and one full run. On tt sample 9 a near-tie calibration decision set
the output latch 0.011 ns after the sampling edge (review finding RV-6; the own row holds
the nominal die, 5.38 ns at least).

## The whole run of commit 346b695

`.ci/run` in a fresh clone of commit 346b695, with ../shared beside it, CI=true and an empty
HOME, on this machine (8 cores): 2,732 s of wall time, exit 0, about 310 core-minutes of
simulation (doc/notes/run-costs.md, section 7). The tests printed 172 passed, 0 failed.
The three leaf configurations ended SIGNOFF PASS, with pchmux_dl_spur caught.
signoff/mostrim.toml ended SIGNOFF OPEN: the spec check passed 23 of 27 items, the four
failed items (both trim ranges, read_energy, wl_sae_overlap) stood in signoff/pending, and
the goals passed. Of the four planted faults of mostrim.toml, sa_tail_narrow (sense_delay),
trim_leg4_narrow (model_trim_step: 8.2-12.0 mV over the five corners in the patched copy) and
cal_drop_ignores_sign (logic_bench) were caught; sa_pulldown_long was not, as before.

Each transistor row's worst figure in the table of the run of 8e94608 above, and each
figure of the datasheet's tables 4.1 to 4.4, came out the same to the printed digit, as the
circuits and seeds are the same. The rows that this run adds:

| row | worst figure | where | status |
|---|---|---|---|
| model_code_nominal | -1 LSB (+1 at ff_hot) | ss_cold | met |
| model_code_samples | -1..1 LSB, 19 of 200 samples one LSB away | every corner | met |
| logic_bench | 0 failed checks of 5,044 | | met |
| logic_reset | 0 unknown output bits | | met |
| flow_violations | 0 | | met |
| flow_setup_slack | 0.240 ns | slow corner | met |
| flow_hold_slack | 0.037 ns | fast corner (on SAE) | met |
| model_trim_step (own) | 2.58 mV | ff_hot | met |

`.ci/run` in a fresh clone of commit 2c19ca3 (the docs and pending from the run above, and
one bench runner shared by the cross and record targets) took 2,544 s, exit 0, with the
same verdicts, 172 tests passed, and every figure of spec/values.csv equal to the run of
346b695.
