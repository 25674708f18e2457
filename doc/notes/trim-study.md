# Trim study: leg construction and latch resets (schematic)

## 1. Design

The trim of mostrim_sa is a bank of switched NMOS capacitors on S and SB. A leg is an
nfet_01v8 whose gate is S or SB and whose source and drain are joined. With that channel
node at VSS the device is inverted and adds its full gate capacitance to the node. With
the channel node at VDD no channel forms and the device adds little. A capacitor on SB
slows the fall of SB, so S falls first, as a pull-down added on S would. The left bank
(TL, code sign 0) therefore loads SB and the right bank (TR) loads S.

Every node of the trim is driven by a static gate output or by a code pin, so the trim
holds no charge from one decision to the next. The TAIL port of mostrim_trim is no longer
used inside the cell. It is kept so that the column netlist stays unchanged.

The legs of one bank are listed below (L = 0.15 um throughout).

| leg | kind | devices on the opposite node | device on the own node | local inverter |
|---|---|---|---|---|
| bit 4 | swap | 1.61 on while enabled | 1.61 off while enabled | 0.42 / 0.42 |
| bit 3 | swap | 0.77 on while enabled | 0.77 off while enabled | 0.42 / 0.42 |
| bit 2 | diff | 1.29 on, 0.42 off while enabled | none | 0.42 / 0.42 |
| bit 1 | diff | 0.84 on, 0.42 off while enabled | none | 0.42 / 0.42 |
| bit 0 | diff | 0.63 on, 0.42 off while enabled | none | 0.42 / 0.42 |
| half | diff | 0.52 on, 0.42 off while enabled | none | 0.42 / 0.42 |

A capacitor that is on while the leg is enabled takes its channel from the local inverter
output. A capacitor that is off while the leg is enabled takes its channel from the code
pin itself. One 0.42/0.15 capacitor is worth about 5 mV at tt, which is twice the LSB.
Legs below bit 3 are therefore the difference of two capacitors on one node, which also
cancels their edge capacitance. Bits 4 and 3 move a capacitor from one node to the other,
so the sum of the loads on S and SB does not change with them. The trim has 48 devices
against 72 in the first cut.

The sense amplifier was changed as follows.

| device | first cut | now | reason |
|---|---|---|---|
| MPIN1, MPIN2 | 24/0.15, 4 fingers | 2/0.15, 1 finger | working value until the read-transfer grid sets it |
| MP1, MP2 sources | TOP, from MPTOP | VDD | S and SB sit at VDD while SAE is low, so the pair is off then |
| MPTOP, MPSAE, MNSAE | top enable and its inverter | removed | a reset TOP with a late enable drew 16 fJ a cycle more, and 7 fJ more in the SAE buffer (run top_late against top_vdd) |
| MPTAILR | none | 0.42/0.15 from VDD, gate SAE | TAIL starts every decision at VDD |
| MN1, MN2, MNTAIL, output inverters | | unchanged | |

With TAIL at VDD the pull-downs carry no current while SAE is low. MPTAILR also restores the
fallen node through its pull-down after each decision.

## 2. What was run

All figures come from the schematic, nominal die, with benches/study/trim_study.tcl:

    tclsh benches/study/trim_study.tcl figures CANDIDATE CORNER RUN RELTOL
    tclsh benches/study/trim_study.tcl sweep   CANDIDATE CORNER RUN RELTOL
    tclsh benches/study/trim_study.tcl energy  CANDIDATE CORNER RUN CODE
    tclsh benches/study/trim_study.tcl loads   CANDIDATE CORNER RUN CODE
    tclsh benches/study/trim_study.tcl offsets CANDIDATE CORNER RUN CODES RELTOL
    tclsh benches/study/trim_study.tcl cost    CANDIDATE CORNER RUN RELTOL

CANDIDATE schematic is the committed xschem leaves, netlisted by `make netlists` (or into
the folder that TRIM_STUDY_NETLISTS names). Other candidates are typed by the script with
the same device lines and junction areas, and cap8 is typed equal to the schematic.
TRIM_STUDY_PCHMUX names the mostrim_pchmux netlist that was used. The runs took a snapshot
of it, with 8/0.15 mux devices in 2 fingers.

Decisions come from benches/lib/decide.tcl: the sense core of cells/mostrim_column.spice
in a 100 MHz train, with the decision read from the output latch. The column netlist had
wire loads of 4 fF on S and SB, 3 fF on DL and DLB and 16 fF on each bitline. The kit cells
were the extracted views from `make kitcells`. The five corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C), ff_hot (ff, 1.98 V, 125 C), fs_hot (fs, 1.62 V, 125 C) and
sf_cold (sf, 1.98 V, -40 C).

The figures are defined as follows.

- Memory is |flip after a forced 1 - flip after a forced 0|. Each flip is bisected to
  0.05 mV, and every probe follows a decision forced at 200 mV. The largest value over
  codes 0, 1, 2, 4, 8, 15, 16, 31, -31 and the half leg is given.
- Bit weights are offset(2^k) - offset(0) and, for the half leg, offset(HL on) - offset(0).
  Each offset is the centre of the two flips above.
- Range, LSB and the largest step come from the sweep command. It bisects every code from
  -31 to 31 to 0.1 mV, and each probe follows the one before as in use.
- Band is the widest unresolved band seen.
- Energy is the charge of each supply over the last two of four cycles, times VDD, halved.
  The split is 30 mV of alternating sign, applied after the precharge.
- Load is the capacitance seen by a 10 MHz source on the node, averaged over its DC level
  from 0 to VDD. The node's wire load is included. S and SB are measured in the precharge
  state. SAE is measured with S and SB held at VDD.

The kit's dlygate4sd3_1, then in the output latch, stops every transient at ss -40 C,
because its pfet_01v8_hvt bin fails BSIM4's parameter check (Dsub and Pclm negative). This
happens in the extracted view too. The runs in this note put dlygate4sd1_1 from the kit's
SPICE library in its place at every corner. The script does so only while the column
netlist still holds dlygate4sd3_1.

## 3. Figures of the chosen trim

The table gives runs fig_CORNER (figures schematic, reltol 1e-5), sweep_CORNER (sweep
schematic, reltol 1e-5), el_sch_CORNER (energy and loads, codes 0 and +-31).

| figure | tt | ss_cold | ff_hot | fs_hot | sf_cold | target |
|---|---|---|---|---|---|---|
| memory (mV) | 0.094 | 0.070 | 0.047 | 0.094 | 0.094 | <= 0.3 |
| bit 0 (mV) | 2.41 | 1.86 | 2.75 | 1.98 | 2.73 | |
| bit 1 (mV) | 4.78 | 3.56 | 5.58 | 3.94 | 5.36 | |
| bit 2 (mV) | 9.64 | 7.07 | 11.37 | 8.03 | 10.75 | |
| bit 3 (mV) | 18.61 | 13.71 | 21.67 | 15.62 | 20.42 | |
| bit 4 (mV) | 37.35 | 27.31 | 43.97 | 31.64 | 40.86 | |
| half leg (mV) | 1.13 | 0.88 | 1.24 | 0.91 | 1.30 | |
| LSB (mV) | 2.28 | 1.68 | 2.69 | 1.92 | 2.53 | 1.94 to 2.8 |
| range + / - (mV) | 70.7 / 70.7 | 52.2 / 52.2 | 83.4 / 83.4 | 59.4 / 59.5 | 78.4 / 78.4 | >= 60 |
| largest step (mV), codes | 2.79, -24 | 1.96, -24 | 3.39, -16 | 2.71, 15 | 2.77, -1 | <= 3 |
| band (mV) | 0.00 | 0.56 | 0.00 | 0.00 | 0.00 | <= 0.5 |
| sense amplifier and trim, code 0 / 31 (fJ) | 143 / 133 | 95 / 95 | 247 / 220 | 132 / 127 | 159 / 148 | |
| pchmux (fJ) | 20 | 16 | 24 | 18 | 22 | |
| SAE buffer (fJ) | 114 | 87 | 151 | 96 | 135 | |
| S, SB load, code 0 / worst of +-31 (fF) | 43.0 / 44.8 | 46.3 / 47.9 | 43.1 / 45.2 | 42.7 / 44.5 | 41.8 / 43.9 | <= 40 |
| SAE load (fF) | 10.1 | 10.7 | 11.4 | 10.9 | 10.0 | <= 20 |

The memory is one or two bisection steps of 0.05 mV at every corner and code. The steps
of the tt sweep lie between 1.95 and 2.79 mV, and the bits add within 3 % at code 31.

The weight follows the supply. The two corners at 1.62 V (ss_cold and fs_hot) have an LSB
of 1.68 and 1.92 mV. The two corners at 1.98 V (ff_hot and sf_cold) have 2.69 and 2.53 mV.
This is a spread of 1.60x, against the 1.44x that a range of 60 mV and a step of 3 mV leave
together. The sizes put the tt LSB near the 2.35 mV target. The range is then short at
ss_cold (52.2 mV) and fs_hot (59.4 mV), and the step is over at ff_hot (3.39 mV).

On the same latch alone (run el_latch_tt, no trim), S and SB carry 33.5 fF, of which 4 fF
is wire. The trim adds 9.5 fF at code 0, and up to 11.3 fF at code 31.

## 4. Candidates

### 4.1 First-cut legs on the new latch (candidate first)

These legs are the first cut's: a 0.15 um device gated like the pull-down over a 2.8 um
switch to TAIL, with a two-inverter driver. The latch has a 2 um pass and a TOP reset, and
TAIL follows S and SB through the pull-downs while SAE is low. With S at about 40 fF
instead of 114 fF the legs are twice as strong (code 31 at 150 mV at tt, run first_tt).

| memory (mV), runs first_CORNER, reltol 1e-4 | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| code 0 | 1.60 | 2.63 | 1.59 | 1.59 | 1.60 |
| code 1 | 1.47 | 3.26 | 1.34 | 0.51 | 1.53 |
| code 8 | 1.45 | 10.7 | 0.33 | 3.05 | 0.05 |
| code 16 | 22.5 | 67.6 | 0.05 | 18.0 | 25.2 |
| code 31 | 186 | beyond 200 mV | 13.9 | 75.9 | beyond 200 mV |

At code 0, where every leg is disabled, the memory is the disabled legs' inner nodes. At
high codes TAIL and the enabled legs' inner nodes add to it. Energy at tt (run
el_first_tt) is 250 fJ at code 0 and 416 fJ at code 31 for the sense amplifier, trim and
pchmux.

### 4.2 (a) Disabled inner node held by a weak PMOS (candidate hold)

This is the first-cut leg with a 0.42/4 PMOS from VDD to the inner node, gated by the
switch's gate, so that it is on while the leg is disabled.

| memory (mV), runs hold_CORNER, reltol 1e-4 | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| code 0 | 2.56 | 4.20 | 1.79 | 4.15 | 1.51 |
| code 1 | 2.60 | 4.28 | 1.84 | 4.03 | 1.50 |
| code 8 | 0.56 | 1.45 | 0.28 | 0.94 | 0.80 |
| code 16 | 14.9 | 48.7 | 5.44 | 13.1 | 18.9 |
| code 31 | 153 | beyond 200 mV | 32.0 | 59.4 | beyond 200 mV |

The holder fights the short device while its side is low, which costs 391 fJ a cycle
in the sense amplifier and trim at code 0 (run el_hold_tt). A 0.42/4 holder still
restores the node too slowly after the decision, and the memory at code 0 grows against
the first cut's.

### 4.3 (b) Short device's gate switched, long device always on (candidate gate)

The short device's gate is passed from SB by a transmission gate when the leg is enabled
and pulled to VSS when it is disabled. The 2.8 um device's gate is tied to VDD. All twelve
long devices are then on and hang about 1.1 pF of channel on TAIL (750 fF seen from S,
run el_gate_tt). Both ends of the bisection (+-200 mV) read 0 at code 0 at all five
corners (runs gate_CORNER), so no offset could be taken.

### 4.4 (c) Switch gate biased from a replica of the pull-down

This candidate was not built. It needs a self-biased block whose start-up must be shown,
and it draws a static current. It does not remove the memory, which comes from the
disabled legs and TAIL.

### 4.5 (d) Legs of stacked devices of the pull-down's length

This candidate was not built, because the analysis rules it out. An LSB of 2.35 mV at
about 4.5 mV per 1 % of the pull-down's current is 0.52 % of a 4/0.5 device, or a W/L of
0.042. With 0.42/0.5 devices that is 20 in series for bit 0 and about 79 a side for the
binary bank with its half leg. Their gates would put about 140 fF on the opposite node.

### 4.6 Capacitor legs

The runs below were taken with the offsets command (reltol 1e-4, wide brackets, each
probe following the one before). The first three rows give the weight of one leg of
minimum size, which shows how each kind of leg follows the corners.

| candidate, code (runs NAME_CORNER) | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| capmin (cap(w_unit=0.42,diff=0)): NMOS capacitor 0.42/0.15, channel from an inverter, code 1 (mV) | 5.37 | 3.90 | 6.15 | 4.39 | 5.95 |
| pcap: PMOS capacitor 0.42/0.15, channel on the code pin, code 1 (mV) | 1.47 | 0.20 | 3.81 | 2.93 | 0.59 |
| ncapg: NMOS gate on the code pin, source and drain on the node, code 1 (mV) | 0.49 | 0.00 | 1.66 | 0.29 | 0.98 |

The NMOS capacitor with its channel at VSS follows the corners best (1.58x from ss_cold
to ff_hot). The PMOS capacitor forms a channel only once the node has fallen by |Vtp|,
and its weight spreads 19x. The gate-on-code device forms a channel only once the node
has fallen by Vtn, and it has no weight at ss_cold.

The capacitor trim went through the attempts below. Each one is measured in full by its
own runs.

| attempt | construction | tt | ss_cold | finding |
|---|---|---|---|---|
| cap (runs cap_CORNER, reltol 1e-4) | small legs as 0.42 + w on the opposite node less 0.42 on the own node, large legs single, latch with a reset TOP and a late top enable | memory 0.19 mV, code 31 at 60.9 mV | memory 0.12 mV, code 31 at 44.5 mV | memory 0.19 mV at most over the five corners, 1.58x from ss_cold to ff_hot, plain large legs weigh less a micron than the small ones |
| cap4 (run sch_sweep_tt) | large legs swap, small legs as in cap | step 4.21 mV at 23 -> 24 | | a small leg loses half its weight when bit 4 is on, because it rests on a difference across S and SB |
| cap7 (runs cap7/fig_tt, cap7/sweep_tt, cap7/fig_ss_cold) | small legs as a difference on one node | step 3.28 mV at -24 -> -23, LSB 2.29 mV | range 52.4 mV | bit 3 too strong against bits 0..2 when bit 4 is on |
| cap8, committed (section 3) | bit 3 at 0.77 | step 2.79 mV | range 52.2 mV | |

Changing the top of the latch (TOP on VDD against a reset TOP with a late enable) moved the
ss_cold and ff_hot weights by under 2 % (runs capv_ss and capv_ff against capd_ss_cold and
capd_ff_hot).

## 5. Choice

The capacitor trim is chosen. Capacitor legs are the only kind measured without memory
(0.1 mV at most for the committed sizes, at every corner and code), and the only kind
with no trim node that can float on S or SB. The first-cut legs and the held legs keep
1.5 to 186 mV of memory, and the gate-switched legs do not decide at all. The capacitor
trim also has the fewest devices (48). S and SB carry 43 fF at code 0 and 45 fF at code
31, where the first cut carried 121 and 473 fF. At tt a cycle of the sense amplifier,
its trim and the precharge of DL costs 163 fJ at code 0 and 152 fJ at code 31. The first
cut cost 269 and 543 fJ (run el_first0_tt).

A decision of the sense core costs 0.75 s at reltol 1e-5 and 0.24 s at 1e-3 with these
leaves, against 0.96 s and 0.35 s with the first cut (runs cost_schematic_RELTOL and
cost_first0_RELTOL, tt, 33 cycles each, on a machine shared with other runs). In the
figure runs of section 3 a cycle took 0.52 to 0.66 s at reltol 1e-5.

## 6. Open items

- The range is short at ss_cold (52.2 mV) and fs_hot (59.4 mV), and the step is over at
  ff_hot (3.39 mV). The weight of a capacitor leg scales with the supply, at 1.60x over
  the corners. Four sizings were recorded (cap, cap4, cap7, cap8), and none meets range
  and step at every corner. The trim range row stays pending with these figures.
- The band at ss_cold is 0.56 mV against 0.5 mV.
- S and SB carry 43 to 48 fF against 40 fF. The latch and its 4 fF of wire take 33.5 fF.
- The weights depend on the load of S and SB. They fell by about 14 % when the wire
  estimate on S and SB went from 1 to 4 fF (cap4 at tt, runs sch_fig_tt and
  sch_sweep_tt). The sizes must be checked again with extracted loads.
- The pass width is a working value.
- A stronger tail narrows the spread, as the table below shows (offsets runs, reltol
  1e-4, committed trim). A 16/0.15 tail also puts 28.2 fF on SAE and 47.8 fF on S and
  SB (run ld16), so it was not taken here. The steps would still need the carries nearer
  the LSB (largest step 1.2 to 1.26 LSB at tt and ff_hot).

| MNTAIL (runs), code 31 in mV | ss_cold | tt | ff_hot | ff_hot / ss_cold |
|---|---|---|---|---|
| 1.5/0.15 (x_tail15_CORNER) | 44.7 | 60.1 | 75.5 | 1.69 |
| 4/0.15, committed (fig_CORNER) | 52.2 | 70.7 | 83.4 | 1.60 |
| 8/0.15 (tail8_CORNER) | 54.8 | 74.3 | 81.9 | 1.50 |
| 16/0.15 (tail16_CORNER) | 55.4 | 74.3 | 75.8 | 1.37 |


## 7. Changes after the study

Three changes were made to the chosen design after the runs above, so their figures describe
the study's circuit, not the committed one.

- Each code pin now reaches its leg through a transmission gate that is open while SAE is
  low, and the capacitors that a leg turns off take their channel from a second local
  inverter instead of the code pin (doc/notes/code-hold.md). The trim has 98 devices.
- The latch has its top enable again (MPTOP behind an inner SAE inverter, with a TOP reset
  while SAE is low), as the specification's latch names it.
- The pass PMOS are 2.5/0.15 in two fingers (doc/notes/read-grid.md), and the mux 16/0.15.

The trim bench of the whole sign-off run (doc/notes/signoff-run.md) gives the figures of
the committed circuit at the five corners.
