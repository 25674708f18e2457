# Cal and column benches over process, supply and temperature

## 1. What was run

`make cross SEED=0` and `make cross SEED=9` (benches/cross.tcl, schematic) ran the cal and
column benches at every process (tt, ss, ff, fs, sf) at 1.62 and 1.98 V and at -40 and
125 C, 20 conditions, on the nominal die and on mismatch sample 9. Sample 9 has the largest
raw offset of the 200 samples of the whole sign-off run of commit 435bc0c (-7.3 mV at tt).
The kit's resistor and capacitor models stay nominal: the column has no resistor, and its
capacitors are wire estimates, so the crossing of passives against transistors has nothing
to cross. The delay and trim benches were not run at these conditions.

## 2. Results

Every one of the 80 runs finished. The table gives the ranges over the 20 conditions.

| figure | nominal die | sample 9 |
|---|---|---|
| column reads right | 20 of 20 | 20 of 20 |
| split at SAE (mV) | 29.8-30.9 | 29.8-30.6 |
| S-SB at SAE, least (mV) | 12.4 (sf, 1.98 V, -40 C) | 11.8 (ff, 1.98 V, -40 C) |
| column code minus cal bench code (LSB) | 0 | 0 to +1 |
| codes found | 0 | 2 to 4 |
| residual offset (mV) | -0.03 to 0.01 | -1.47 to 1.16 |
| decision memory, largest (mV) | 0.08 | 0.08 |
| unresolved band, widest (mV) | 1.13 (tt, 1.62 V, -40 C) | 0.95 (fs, 1.62 V, -40 C) |
| latch hold margin, least (ns) | 0.121 (ss, 1.62 V, 125 C) | 5.29 |

## 3. Misses

- On the nominal die at ss, 1.62 V, 125 C a calibration tie resolved 0.121 ns after the
  sampling edge, against the 0.2 ns of the own row latch_hold_margin, which holds the five
  named corners. The output latch's set window stays open by the SAE path after the edge
  (design review RV-6). The case is listed in signoff/pending.
- S-SB at the first 30 mV split is under the 12 mV budget at 1.98 V and -40 C on sample 9
  (11.8 and 11.9 mV). Every read was still right.
- The unresolved band reaches 1.1 mV at 1.62 V and -40 C, against the 0.5 mV budget.
