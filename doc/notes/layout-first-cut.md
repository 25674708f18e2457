# First drawn core: wiring that the schematic did not carry

## 1. What was drawn

mostrim_sa, mostrim_trim and mostrim_pchmux are drawn by layout/*.tcl in Magic, with the
kit's device generators, and each passes its own configuration (signoff/mostrim_sa.toml and
the like: DRC in KLayout's and Magic's rules, LVS, one row on the leaf). Every row of
signoff/mostrim.toml now simulates the three leaves as Magic extracts them (capacitance
only), and the estimated wire loads on DL, DLB, S and SB are gone from the column netlist.
The layout plan and its review are in doc/layout-plan.md and doc/design_review.rst
(section 6).

## 2. Failure: the drawn wiring diluted the trim and doubled the switched load

**Seen.** With the three leaves as first drawn, the runs below (`signoff sim
signoff/mostrim.toml BENCH --corner C --samples 0`, nominal die, extracted leaves) moved
against the schematic (kit gates extracted in both).

| figure | schematic | first drawing |
|---|---|---|
| trim range, tt (mV) | 68.9 | 41.4 |
| trim LSB, tt (mV) | 2.22 | 1.34 |
| sense delay, ss_cold, -40 C (ns) | 0.398 | 0.703 |
| energy per read, tt (fJ) | 626 | 1,035 |
| SAE driver's share (fJ) | 124.5 | 255.0 |

**Cause.** The extractions put wiring on the latch's nodes and on the clocked nets that the
estimates (S 4 fF, DL 3 fF) did not hold. Summed over the C lines of each extracted netlist:

| net | sense amplifier (fF) | trim (fF) |
|---|---|---|
| S, SB each | 12.4 (3.4 of it S to SB) | 10.7 (6.4 of it to VSS, the metal-2 straps over every leg's rails) |
| SAE | 8.3 | 23.4 (runs out to each leg's transmission gate at the outer edge) |
| inner SAEB | 4.2 | 16.5 |
| TAIL, TOP | 9.6, 7.0 | |

A capacitor leg's weight is its capacitance change over the node's total, so 19 fF more on
each node cut every bit weight by about 40 %. SAE and the trim's SAEB switch every cycle.

**Fix.** A second pass on both leaves and a larger trim:

- Sense amplifier: S and SB tracks farther apart, 0.2 um signal lines, the NMOS dummies tied
  to VSS so that the TAIL bar ends at the last real device. S and SB fell to 11.6 and
  11.9 fF, TAIL to 6.3 fF, and the leaf's decision delay at tt from 0.289 to 0.269 ns.
  Going under 7 fF a node needs a new floorplan (shorter metal-2 runs from the quads to
  the pass pair), which was not tried.
- Trim: minimum-width SAE and SAEB lines on metal 3 and metal 2 beside the gates, narrower
  rails, S and SB straps of 0.14 um that end at the last leg. SAE fell to 15.6 fF, SAEB to
  14.1 fF and S and SB to 9.75 fF (with the wider capacitors). Each of the 24 gate-contact
  stacks still costs 0.3-0.4 fF; moving the transmission gates next to the centre line is
  the next step.
- Every capacitor width of the trim was scaled by 1.7 (cells/gen_trim.tcl and the layout
  together). The trim bench gave 55.0 mV at tt with 1.35 and 64.0 mV with 1.7 (step
  2.34 mV, LSB 2.07 mV), on the second-pass leaves.

## 3. Smaller failures met while drawing

| leaf | seen | cause | fix |
|---|---|---|---|
| pchmux | DL minus DLB 4.76 mV 1 ns after PCH_B rose, on the first extraction | PCH_B's two lines were joined at the cell's edges beside the outer columns, so BL0 saw 0.50 fF of PCH_B against 0.30 fF for BLB0 | joins moved to the centre of each column pair and the BLB mux devices flipped: 0.33 mV |
| pchmux | a bridge on the track away from PCH_B, or a VDD strap on the centre line | each raised the kick (0.50-0.60 mV, 0.52 mV) | reverted |
| sa | decisions of 0.27 and 0.31 ns at tt (0.48 and 0.64 ns at ss_cold) for the two signs | SAEB crossed the SB track alone on metal 3 to reach MNSAE (0.46 fF to SB against 0.05 fF to S) | MNSAE on the centre line, SAEB up the centre line on metal 2 and across both tracks on metal 4, MPTOP in two mirrored halves |
| trim | S minus SB capacitance 0.095 fF at code 0 | the right bank's M wires ran longer beside S than the left bank's beside SB | M wire along the row's middle: 0.031 fF |
| trim | 0.031 fF | S crossed next to the VSS rail in both bits 4 and 3 | opposite banks flipped in bits 4 and 3: 0.0045 fF (0.001 fF after the second pass) |
| all | DRC: via enclosures, metal-1 minimum area, diffusion taps at the strip ends | first drawings | pads lengthened on one side, contact strips shortened inside the taps |

## 4. Failure: narrow fingers raised the raw offset

**Seen.** In the whole sign-off run of commit 66c3cf1 (extracted leaves, 40 samples a
corner), the raw offset's sigma is 5.4-5.6 mV at the five corners, against 3.3-3.6 mV on the
schematic (run of 435bc0c), and its mean moved to +1.6..+1.9 mV. The raw specification
figure rose from 20-22 mV to 35-36 mV. It still lies inside the narrowest trim range.

**Cause.** Magic extracts every finger as its own device, and the kit's mismatch model draws
each one with a width factor that grows as the finger narrows (0.245/W + 0.965 in sigma of
the threshold). The drawn pull-downs are four fingers of 1.0/0.5 um a side and the PMOS pair
four fingers of 0.5/0.5 um, where the schematic had one 4.0/0.5 and one 2.0/0.5 device: the
factor rises from 1.03 to 1.21 for the NMOS and from 1.09 to 1.46 for the PMOS. The mean
is the drawn asymmetry that is left (S and SB differ by about 0.3 fF in the sense
amplifier, and MPTOPR and MNSAE's drain sit on one side), which calibration removes.

**Fix.** The cross quads are now units of one finger of 2.0/0.5 um (NMOS) and 1.0/0.5 um
(PMOS), still A B over B A with mirrored drains, which bring the factors back to 1.09 and
1.21. Dummy poly with no diffusion under it takes the place of the dummy devices, so the
extraction holds 24 devices instead of 48 (layout/mostrim_sa.tcl; doc/layout-plan.md,
section 3). The leaf passes its own configuration (`signoff run signoff/mostrim_sa.toml`:
DRC, LVS, decision delay), and its area grew from 265.5 to 293.1 um2 (10.59 x 27.68 um).
At tt over the 40 samples (`signoff sim signoff/mostrim.toml cal --corner tt --samples 40`,
extracted leaves) the raw offset's sigma is 4.3 mV and its mean +1.2 mV, against 5.4-5.6 mV
and +1.6..+1.9 mV at the five corners in the whole run of 247ffc4; the residual's sigma is
0.63 mV. The figures of the whole run are in
doc/notes/signoff-run.md.
