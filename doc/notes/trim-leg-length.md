# A long switch made the trim's unit leg worth 90 mV

**Seen.** A first trim with every switch 16 um long (switch W 0.84 um for the unit leg, short
device 0.42/0.15 um) moved the offset by 90.9 mV for code +1 at tt, nominal die, and codes
above +8 did not flip within +-200 mV. Measured with an exploration deck outside the
repository (the sense amplifier and trim alone, inputs through 1 kOhm, bisection in
ngspice's control language), so the figures are indicative only.

**Cause.** A DC look at the unit leg gave 6.9 uA against 930 uA in the pull-down (0.75 %),
worth a few mV. The rest came from the switch's channel: 0.84 x 16 um of gate, about
110 fF, is charged through the short device from S before SAE and drawn back through it
when TAIL falls. The effect grows with the switch's area, the DC effect with W/L, and the
two partly cancel near L = 1 um (code +1: 90.9 mV at L = 16, 18.9 at L = 4, 1.2 at L = 1,
14.6 at L = 0.3).

**Change.** Switches of L = 2 um, widths 0.84 x 2^k (half leg 0.42), short devices
max(0.42, W/2) so that they scale with their switch. The same exploration deck gave 4.2 mV
for code +1 and 95 mV for +31 at tt, 61 mV at ss_cold (ss, 1.62 V, -40 C) and 131 mV at
ff_hot (ff, 1.98 V, 125 C): the corner spread is about 2.1x against the 1.45x that the
rows leave, and the unit leg is not 1/31 of the full range. The trim bench's own figures
are in trim-lsb.md. The spread is the plan's principal risk and is not solved: its
planned remedy, switch gates from a level that tracks the pull-down, is not built.
