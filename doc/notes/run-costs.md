# Run costs against the plan's budget

Measured on this machine (8 cores), one ngspice thread a run. "Alone" is a bench run by
`signoff sim` or by hand with little else running; "in the whole run" is the first whole
sign-off (docs/notes/signoff-run.md), eight runs at a time.

| bench | plan's budget | alone | in the whole run | why |
|---|---|---|---|---|
| cal (one sample) | 8 s | 20-30 s (about 46 decisions at 0.5-0.8 s, reltol 1e-5) | 29-50 s | one decision is one transient of the whole column, about 2,000 equations |
| column (one run) | 15 s | about 30 s at tt (three timing runs of 3-6 s, one full run of 15 s); up to about 2 min at ss_cold (more full runs) | 40-90 s | the full run simulates 21 calibration cycles with the logic in d_cosim before the array operations |
| trim (one corner) | 90 s | 250-460 s (330-410 decisions) | | 63 bisections; each code's bracket is narrowed around a prediction |
| drift (one sample) | 8 s | 52-58 s (about 100 decisions) | about 55 s | three temperatures and the two supply ends |
| delay (both temperatures) | 5 s | 3 s | | |
| energy | 5 s | 4 s | | |

The whole sign-off took 58.5 min of wall time and 435 core-minutes on 8 cores, against the
plan's 100 core-minutes and CI's bound of 120 min on 2 cores: open in signoff/pending
(ci_two_cores). KLU (`.options klu`) saved about 20 % of a column or decision transient
with identical figures and is on; Gear integration and a looser reltol were tried and not
taken (slower, or the split moved by up to 2 mV).

The whole `.ci/run` in a fresh clone (commit c59e580) took 2,808 s on 8 cores, installs,
build, tests and sign-off together; verdict SIGNOFF OPEN, exit 0.
