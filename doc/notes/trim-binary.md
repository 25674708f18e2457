# The big trim legs lost weight through their own gate lines

**Seen.** The trim bench (schematic, nominal die, switches L = 2 um, widths 0.84 x 2^k um,
every code pin from a kit buf_2) gave bit weights of 2.00, 3.76, 6.77, 11.25 and 19.44 mV at
tt: each bit about 1.8x the one below, not 2x. The 15 -> 16 step went backwards (offset(16)
below offset(15)) and was the largest step at tt (4.06 mV) and sf_cold (4.73 mV); the range
was 33-44 mV, short of 60 (trim-lsb.md).

**Cause.** Found with an exploration script outside the repository (bit weights of a trim
variant at one corner, on the project's decision deck): the same trim with its code pins
driven straight from the sources (1 Ohm) gave 2.13, 4.46, 8.92, 17.04, 33.57 mV: binary.
Legs built from parallel unit devices still compressed (1.91, 3.53, 6.11, 10.17, 17.18 mV)
from the buffers, so it is not the devices' width effects. A leg's weight is mostly its
switch's channel charge (trim-leg-length.md); as TAIL falls the channel pulls on the
switch's gate, and a bigger switch on the same buffer pulls its own gate line further
down, losing more of its current.

**Fix.** A local driver per leg inside mostrim_trim: two inverters from the code pin, the
second sized with the switch (P = W/2, N = W/4), so that every leg sees the same relative
kick whatever drives the code pins; mostrim_trim gets a VDD pin. With local drivers and
L = 2.5 um the weights came out about 2.05x a bit (tt: 2.28, 4.71, 9.79, 19.56, 39.94 mV),
so the widths shrink by 0.97 a bit. With L = 3.0 um: range 65.4 mV at ss_cold but an LSB
of about 3 mV at tt and sf_cold. The committed trim (cells/gen_trim.tcl) has L = 2.8 um.

**Trim bench on the committed trim** (`signoff sim signoff/mostrim.toml trim --corner C`,
schematic, nominal die):

| corner | lsb_mv | range +/- (mV) | step_max_mv (code) | run time |
|---|---|---|---|---|
| tt | 2.689 | 83.3 / 83.4 | 2.94 (19) | 316 s |
| ss_cold | 1.930 | 59.8 / 59.8 | 3.20 (9) | 313 s |
| ff_hot | 2.444 | 75.8 / 75.7 | 2.79 (-30) | 314 s |
| fs_hot | 2.251 | 69.8 / 69.8 | 2.67 (-28) | 251 s |
| sf_cold | 2.721 | 84.3 / 84.3 | 2.91 (-30) | 463 s |

The LSB spread is 1.41x against the 1.44x window (1.94-2.8 mV). At ss_cold every bisection
ended on an unresolved decision (`ended_u` 63): the latch resolves an input within about
1.5 mV of its flip too slowly there, so those figures carry about that error.
