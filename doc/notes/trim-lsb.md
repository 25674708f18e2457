# Trim LSB over the corners (schematic, nominal die)

The plan's first measurement: the trim bench at every corner. Figures come from the
schematic: the xschem leaves of commit dbd2813 under cells/mostrim_column.spice, with
no mismatch.

## What was run

    make -f cells/Makefile.netlist netlists
    signoff sim signoff/mostrim.toml trim --corner tt        # and ss_cold ff_hot fs_hot sf_cold

benches/trim.tcl bisects the offset at every code -31..+31 (half legs off) in one ngspice
circuit. Decisions come from benches/lib/decide.tcl: split source on BL0/BLB0 through
2 kOhm, SAE through a kit buf_4, Q - QB read at 7.0 ns (about 4.4 ns after SAE), reltol 1e-5.
The five corners ran under signoff sim. At tt and ff_hot the bench ran again after its
bracket prediction changed; both runs agree within 0.05 mV on every figure, and the later
ones are listed.

## Figures

Window: LSB 1.94..2.8 mV, range >= 60 mV each side, step <= 3 mV.

| corner | lsb_mv | range_positive_mv | range_negative_mv | step_max_mv (codes) | verdict |
|---|---|---|---|---|---|
| tt (1.80 V, 27 C) | 1.388 | 43.00 | 43.05 | 4.06 (15 -> 16) | LSB low, range short, step over |
| ss_cold (1.62 V, -40 C) | 1.076 | 33.50 | 33.20 | 2.70 (15 -> 16), see below | LSB low, range short |
| ff_hot (1.98 V, 125 C) | 1.073 | 33.27 | 33.27 | 1.70 (-16 -> -15) | LSB low, range short |
| fs_hot (1.62 V, 125 C) | 1.095 | 33.95 | 33.95 | 2.20 (15 -> 16) | LSB low, range short |
| sf_cold (1.98 V, -40 C) | 1.419 | 43.98 | 43.98 | 4.73 (-16 -> -15) | LSB low, range short, step over |

Every corner misses the LSB window (1.07..1.42 mV against 1.94..2.8) and the range
(33..44 mV against 60). Step: over 3 mV at tt and sf_cold. The LSB spread is 1.32x
(sf_cold / ff_hot), inside the 1.45x the rows leave; the two cold corners and tt are
high, the hot corners and ss_cold low.

The largest step is always the 15 <-> 16 carry, and it goes backwards: off(16) < off(15).
The legs' weights (mV; off(2^k) - off(0), TL side; the TR side agrees within 0.1 mV, at
ss_cold for the band centres):

| corner | bit 0 | bit 1 | bit 2 | bit 3 | bit 4 | bit 4 / bit 0 |
|---|---|---|---|---|---|---|
| tt | 2.00 | 3.76 | 6.77 | 11.25 | 19.44 | 9.7 |
| ss_cold (band centre) | 1.66 | 3.10 | 5.41 | 9.06 | 15.83 | 9.5 |
| ff_hot | 1.12 | 2.27 | 4.65 | 8.43 | 15.11 | 13.5 |
| fs_hot | 1.25 | 2.65 | 5.12 | 8.93 | 15.68 | 12.5 |
| sf_cold | 2.25 | 3.98 | 6.77 | 11.15 | 19.40 | 8.6 |

The weights grow by about 1.7..1.9x a bit, not 2x: bit 4 is 8.6..13.5 LSB, not 16. So the
range is about 31 LSB of the first leg less the shortfall. The steps at the other carries
are short too (at tt: 7 -> 8 -1.16 mV, 23 -> 24 -0.91 mV, 3 -> 4 +1.06 mV, against
about 1.9 mV elsewhere).

## ss_cold: the latch resolves slowly

At ss_cold every bisection ended on an unresolved decision (63 of 63), so each offset
there is the first probe that fell in the unresolved band, not the flip. A separate run
found each band's edges (bisection to 0.05 mV on both sides). That run used an
exploratory script, not the bench. The bands are 1.3..2.9 mV wide. Taking their centres
as the flips: LSB 1.065 mV, ranges 32.99 / 33.02 mV, step_max 2.68 mV at the 15 <-> 16
carry (the same side of the limits as the bench's figures).

With a 0.1 mV split at ss_cold, S and SB fall together to about 0.65 V after SAE and then
separate slowly: 11 mV apart 1.4 ns after SAE, 31 mV at 4.3 ns, 106 mV at 12.2 ns. Q and
QB are both at the supply from 3.6 ns after SAE on. Read 1.5 ns
after SAE, the band is about +-3 mV wide even at tt. For that reason the decision is read
at 7.0 ns, where the calibration takes it.

## Run times (one core, the machine shared with other runs)

| corner | decisions | run_s |
|---|---|---|
| tt | 382 | 298 (235 in the first run, 387 decisions) |
| ss_cold | 448 | 283 |
| ff_hot | 364 | 274 (307 in the first run, 469 decisions) |
| fs_hot | 387 | 241 |
| sf_cold | 452 | 348 |

One decision is one transient of the whole column (about 1970 equations), 0.55..0.8 s at
reltol 1e-5. That puts the sweep at 3..4x the 90 s budget.

## Since

These figures are of the first trim (switches 2 um long, code pins from shared buffers).
The big legs lost weight through their own gate lines; docs/notes/trim-binary.md has the
cause, the fix (a local driver per leg, L = 2.8 um) and the trim bench's figures on it.
