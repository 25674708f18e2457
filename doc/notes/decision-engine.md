# Offset decisions as in use: a chained 100 MHz train

## 1. Method

Every offset in the cal, trim and drift benches and in the column bench's comparison code
is now decided in a clocked train (benches/lib/decide.tcl). The sense core (mostrim_sense:
sense amplifier, trim, precharge and mux, output latch) runs in one ngspice transient in
pipe mode. Each decision is one 10 ns cycle, as mostrim_cal fires it.

| time in the cycle | event |
|---|---|
| 0.2-3.0 ns | PCH_B low (offset probes); held low throughout for calibration decisions |
| 0.3 ns | pause: code levels and the bitline split are altered |
| 5.0 ns | SAE rises through a kit buf_4 |
| 10.0 ns | SAE falls; SA_Q and SA_QB of the output latch are read as 1, 0 or unresolved |
| 10.1 ns | pause: the next cycle is set up |

The split is set by a source through 2 kOhm on each selected bitline. The first cycle of
every transient (after a start, a change of temperature or a change of supply) is a
decision that is not read, so no decision is taken from an operating point. The temperature
that ngspice reports for each transient and resume is checked against the one asked for.
The bisection bisects both edges of an unresolved band and takes the flip at its centre.
The decision memory is the difference between the flips found when every probe follows a
forced 1 and when every probe follows a forced 0 (forced at the bisection's end, 200 mV).

## 2. Design failure: altered PWL sources lost their breakpoints

**Seen.** In the first version every source was a PWL rewritten at each pause. A probe at
-200 mV after a decision of 1 resolved as 0 (tt, nominal die, reltol 1e-3).

**Cause.** ngspice does not take the corners of a PWL altered during a paused transient
as breakpoints. The step after the pause ran from 14.5 to 15.3 ns across the SAE edge, so
the latch fired on an interpolated edge and its decision was wrong.

**Fix.** SAE and PCH_B are periodic PULSE sources, whose edges ngspice always places.
Calibration mode alters only PCH_B's high level at a pause inside the precharge, where both
modes are low. The code and the split are DC levels altered at a pause 0.3 ns into the
cycle. The pause time is checked before each alter.

## 3. Cost and tolerance

Measured on the first-cut sense core (tt, seed 7, 168 cycles, one thread, four such runs at
a time): 0.31 s a cycle at reltol 1e-3, 0.37 at 3e-4, 0.48 at 1e-4 and 1.0 at 1e-5. The same
deck with one kit buf_2 a code bit took 0.52 s a cycle at 1e-3, run alone; the code levels
are now driven through 1 kOhm. On the first cut the flips at codes -10 and +31 moved by up
to 3 mV between tolerances, because its memory reached back several cycles; at code 0 all
four tolerances gave the same flips.

The engine runs at reltol 1e-4. On the capacitor trim before its code gates and top enable
(tt, sample 7), 1e-4 and 1e-5 gave the same code, raw offset and residual, and flips at code
31 0.13 mV apart.

## 4. Known limit

SAE and PCH_B come from PULSE sources whose high level is the header's supply. When the
drift bench moves the supply to the other end, the kit buffers restore their outputs to the
new supply, but their inputs keep the header's level; a deck of the design review found
SAE at the column about 10 ps later at 1.98 V from a 1.8 V pulse.
