# S-SB lagged the bitline split: the first column read failed

**Seen.** The first whole-column run (column bench, tt, nominal die, schematic) read back
`read_ok = 0`: the last read (row 1, column 1, a 1) resolved as 0. With SAE crossing VDD/2
at the sense amplifier's pin when the selected bitline split first reached 30 mV, S-SB at
that moment was 2.8 mV (`ssb_min_mv`), against the plan's budget of 18 mV (design review
DR-11). A few mV of imbalance left on S/SB from the edges before the read outweighed it.

**Cause.** A sixteen-cell bitline is light (about 10 fF), so the cell moves it by about
0.5-1 mV/ps, and DL and S follow it through the mux and the sense amplifier's pass PMOS.
Once DL and S outweigh the bitline, their lag behind the bitline is about
I(cell) x R(mux + pass), whatever their capacitance: 60 uA through 1 kOhm is 60 mV, more
than the 30 mV split itself.

**Sizes tried.** An exploration deck outside the repository (the column at tt, nominal die,
SAE moved until the split at SAE was 30 mV; not committed, so these are indicative only):
S-SB at SAE was 5.1 mV with 4 um mux and pass PMOS, 8.9 mV with 8 um, 14.7 mV with 16 um,
18.9 mV with 24 um in four fingers, 19.7 mV with 32 um.

**Fix.** Mux and pass PMOS of 24/0.15 um in four fingers (cells/mostrim_pchmux.sch,
cells/mostrim_sa.sch). The column bench then reads all four cells right at every corner on
the nominal die. S-SB at SAE, from `signoff sim signoff/mostrim.toml column --corner C
--samples 0` (schematic, nominal die):

| corner | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| ssb_min_mv | 17.4 | 9.0 | 18.8 | 20.4 | 16.2 |

(These runs predate the trim's local leg drivers, docs/notes/trim-binary.md; after them the
same bench gave 17.7 mV at tt.)

**Still open.** The 18 mV budget is missed at tt, ss_cold and sf_cold, and the wide pass
gates load SAE and S/SB, which costs energy (energy.md). The lag is set by the cell current
and R; a lower-R path that does not load S/SB (or a larger share of the split reaching S by
a later cut-off of the pass devices than SAE's) is the next thing to try.
