# Read transfer against energy: the sizing grid

## 1. Design point

The bit cell's access device is long, so the read current is a budgeted number and the
narrow pass PMOS of the sense amplifier keeps its SAE load small. The mux is wide, because it
loads no clocked net. All figures below are from the schematic on the nominal die.

| device | size (W/L um) | cell |
|---|---|---|
| access PG | 0.42/2.0 | mostrim_bitcell |
| pull-down PD | 0.64/0.15 | mostrim_bitcell |
| pull-up PU | 0.42/2.0 | mostrim_bitcell |
| column mux | 16/0.15, 4 fingers | mostrim_pchmux |
| bitline precharge, bitline equalizer | 0.42/0.15 | mostrim_pchmux |
| DL precharge, DL equalizer | 1.0/0.15 | mostrim_pchmux |
| SA pass PMOS (XMPIN1/2) | 2.5/0.15, 2 fingers | mostrim_sa |
| SAE driver, PCH_B driver | kit buf_2, kit buf_1 | benches/energy.sp |

The grid's columns are the mux width and its rows the pass width. Each figure is one read
from rest (row 0 of column 0, a 1) with SAE launched so that it crosses VDD/2 at the column's
pin when the selected bitline split first reaches 30 mV. S-SB is read at that moment and
t(30 mV) is counted from the word line at VDD/2. The grid ran with bitline precharge and
equalizers of 0.42 um and a DL precharge of 0.6 um, and with the wire loads of section 6.

## 2. Grid

The grid was made by `benches/study/grid.sh` (deck `benches/study/read.sp`, corner headers
of the nominal die), from the schematic. Points that are blank were not run. The ss_cold
points ran with the buf_1 stand-in of section 6.

The cell read current falls with the access length as the table shows (BL held at VDD, word
line high, `benches/study/cell.sp`, schematic).

| access L (um) | 0.15 | 0.35 | 0.5 | 0.75 | 1.0 | 1.5 | 2.0 |
|---|---|---|---|---|---|---|---|
| tt (uA) | 120 | 90.5 | 70.8 | 56.8 | 47.5 | 33.2 | 25.4 |
| ss_cold (uA) | 80.5 | 68.1 | 54.6 | 46.7 | 39.8 | 27.3 | 21.0 |

At tt with an access length of 0.15 um, each entry is S-SB (mV) and t(30 mV) (ps).

| pass \ mux | 2 um | 4 um | 8 um | 16 um | 24 um |
|---|---|---|---|---|---|
| 1 um | 1.8 / 8 | 2.5 / 22 | 3.4 / 42 | | |
| 1.5 um | 2.5 / 11 | 3.5 / 26 | 4.8 / 46 | | |
| 2 um | 2.9 / 12 | 4.3 / 28 | 5.8 / 49 | | |
| 3 um | 3.5 / 15 | 5.5 / 32 | 7.7 / 55 | | |
| 5 um | 4.2 / 18 | 6.9 / 38 | 9.9 / 62 | | |

At tt with an access length of 0.5 um, each entry is S-SB (mV) and t(30 mV) (ps).

| pass \ mux | 2 um | 4 um | 8 um | 16 um | 24 um |
|---|---|---|---|---|---|
| 1.5 um | 2.9 / 66 | 4.6 / 87 | 6.5 / 115 | 8.1 / 150 | 9.3 / 180 |
| 2 um | 3.5 / 69 | 5.6 / 91 | 7.8 / 119 | 9.6 / 155 | 10.9 / 184 |
| 2.5 um | 4.0 / 71 | 6.6 / 95 | 9.1 / 124 | | |
| 3 um | 4.4 / 73 | 7.3 / 98 | 10.0 / 127 | | |
| 5 um | 5.3 / 78 | 9.1 / 106 | 12.4 / 137 | | |

At tt with an access length of 1.0 um, each entry is S-SB (mV) and t(30 mV) (ps).

| pass \ mux | 2 um | 4 um | 8 um | 16 um | 24 um |
|---|---|---|---|---|---|
| 1.5 um | 2.7 / 127 | 5.0 / 152 | 7.3 / 185 | | |
| 2 um | 3.5 / 130 | 6.2 / 157 | 8.9 / 191 | | |
| 3 um | 4.7 / 136 | 8.2 / 166 | 11.4 / 201 | | |
| 5 um | 5.8 / 143 | 10.1 / 177 | 13.8 / 213 | | |

At tt with an access length of 1.5 um, each entry is S-SB (mV) and t(30 mV) (ps).

| pass \ mux | 2 um | 4 um | 8 um | 16 um | 24 um |
|---|---|---|---|---|---|
| 1.5 um | 2.2 / 206 | 5.2 / 236 | 8.1 / 274 | | |
| 2 um | 3.2 / 211 | 6.7 / 243 | 9.9 / 281 | | |

At tt with an access length of 2.0 um, each entry is S-SB (mV) and t(30 mV) (ps).

| pass \ mux | 2 um | 4 um | 8 um | 16 um | 24 um |
|---|---|---|---|---|---|
| 1.5 um | 1.4 / 294 | 5.1 / 329 | 8.5 / 371 | | |
| 2 um | 2.7 / 300 | 6.9 / 337 | 10.5 / 380 | 13.5 / 434 | 15.3 / 481 |
| 2.5 um | | | 12.2 / 387 | 15.1 / 441 | 16.8 / 487 |
| 3 um | 4.6 / 310 | 9.5 / 350 | 13.4 / 394 | 16.2 / 447 | 17.8 / 492 |
| 5 um | 6.2 / 320 | 11.8 / 365 | 16.0 / 409 | | |

At ss_cold with an access length of 0.5 um, each entry is S-SB (mV) and t(30 mV) (ps).

| pass \ mux | 2 um | 4 um | 8 um | 16 um | 24 um |
|---|---|---|---|---|---|
| 2 um | | 5.6 / 244 | 7.5 / 285 | | |
| 3 um | | 6.9 / 255 | 9.3 / 298 | | |

At ss_cold with an access length of 1.0 um, each entry is S-SB (mV) and t(30 mV) (ps).

| pass \ mux | 2 um | 4 um | 8 um | 16 um | 24 um |
|---|---|---|---|---|---|
| 2 um | | 6.3 / 308 | 8.6 / 355 | | |
| 3 um | | 7.9 / 322 | 10.5 / 370 | | |

At ss_cold with an access length of 2.0 um, each entry is S-SB (mV) and t(30 mV) (ps).

| pass \ mux | 2 um | 4 um | 8 um | 16 um | 24 um |
|---|---|---|---|---|---|
| 2 um | | | 10.6 / 605 | 13.0 / 680 | 14.2 / 738 |
| 2.5 um | | | 11.9 / 616 | 14.3 / 690 | 15.3 / 746 |
| 3 um | | | 12.8 / 624 | 15.1 / 696 | 16.0 / 751 |

The load on SAE at the column's pin (pass gates, tail device, inner inverter and the output
latch's gates) grows with the pass width by about 2.2 fF per um. PCH_B carried 4.45 fF with
the grid's precharge sizes. The table gives the charge of each load divided by VDD at tt, from
the same runs.

| pass width (um) | 1 | 1.5 | 2 | 2.5 | 3 | 5 |
|---|---|---|---|---|---|---|
| SAE load (fF) | 15.9 | 17.0 | 18.2 | 19.3 | 20.4 | 24.9 |
| SAE energy, C x VDD^2 (fJ) | 52 | 55 | 59 | 63 | 66 | 81 |
| SAE source to pin at VDD/2 (ps) | 143 | 146 | 150 | 155 | 157 | 171 |

The S and SB restore draws about 70 fF each from 0 V to VDD in every read (section 5), of which
the pass PMOS's drain is about 1 fF per um. The latch and the trim set the rest.

## 3. Choice and five corners

The mux width moves S-SB most and costs no energy a read, since SEL0_B and SEL1_B stay put
while a column is read. The pass width is held by the SAE load (20 fF), which allows 2.5 um.
A lower cell current moves S-SB less than expected from I(cell) x R. Going from 0.5 to 2.0 um
of access length raises S-SB at tt by 2-3.5 mV at a given pass and mux width, because the
lag is set by R x C(S) against t(30 mV) while S carries about 70 fF. The access length of
2.0 um gives 25 uA at tt, which is the top of the planned 10-25 uA.

The chosen point was run at the five corners by `benches/study/read.sp` with the DL precharge
and equalizer of 1.0 um (one read from rest, schematic).

| corner | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| cell read current (uA) | 25.4 | 21.0 | 27.7 | 13.6 | 45.4 |
| t(30 mV) after WL (ps) | 443 | 691 | 366 | 671 | 296 |
| S-SB at the first 30 mV split (mV) | 15.1 | 14.4 | 14.8 | 19.0 | 11.6 |
| SAE load (fF) | 19.9 | 18.1 | 21.5 | 20.5 | 19.7 |
| PCH_B load (fF) | 5.99 | 5.28 | 6.67 | 6.57 | 5.54 |

S-SB misses 12 mV at sf_cold by 0.4 mV, where the fast NMOS gives the cell 45 uA. The SAE load
in this table comes from runs in which a kit buf_1 stands in for the output latch's
dlygate4sd3_1 (0.6 fF more on SAE than the grid's tt runs), because that cell stops ngspice's
BSIM4 parameter check at ss and -40 C (section 6).

The second of two reads of opposite data, SAE at the split, was run by
`benches/study/energy_split.sh` at each corner (schematic, nominal die, pass 2.5 um in a
private copy of the sense amplifier).

| corner | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| S-SB, first read (mV) | 14.5 | 13.1 | 14.4 | 18.7 | 10.1 |
| S-SB, second read (mV) | 11.5 | 8.1 | 12.4 | 15.2 | 7.7 |
| bitline split at SAE, second read (mV) | 29.0 | 28.3 | 29.4 | 27.7 | 30.0 |
| both reads right | yes | yes | yes | no (read 2) | yes |

The launch correction leaves the second read's split at SAE within 2.4 mV of 30 mV. A read
after a read of the other value starts 3-5 mV behind. With a DL precharge of 0.6 um,
4.6 mV of S-SB and 2.4 mV of bitline split were left at ss_cold when PCH_B rose for the second
read. The 1.0 um DL precharge and equalizer recover part of it. The latch's floating TOP node
(1.80 V against a 1.62 V supply at ss_cold while SAE is low) also carries the last decision.
The fs_hot second read resolved wrong with 15.2 mV at S-SB, which points at the latch's
decision memory rather than at the transfer. The 12 mV target is met on a read from rest at
four corners, and on the second read at ff_hot and fs_hot only.

## 4. Bit cell margins

The cell runs of `benches/study/cell.sp` (schematic, point PG 0.42/2.0, PU 0.42/2.0, PD
0.64/0.15) hold BL and BLB at VDD with the word line high for 3 ns (read disturb), and write
through the write driver into 16 fF. The pull-up is 2.0 um long, as long as the access
device, so that it is no stronger than the access device by W/L as well as by current.

| corner | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| read disturb on the 0 node (mV) | 45 | 39 | 50 | 35 | 59 |
| trip of the other inverter (mV) | 644 | 619 | 628 | 648 | 637 |
| cell flipped by the read | no | no | no | no | no |
| PG current at VDD (uA) | 27.8 | 23.1 | 29.9 | 14.6 | 50.4 |
| PU current at VDD (uA) | 5.8 | 3.2 | 8.7 | 4.4 | 8.2 |
| write, WL at VDD/2 to Q = QB (ps) | 615 | 587 | 750 | 1127 | 371 |

PD/PG is 20 by W/L and 10.4 by current at tt. With a 0.15 um pull-up the pull-up is stronger
than the 2.0 um access device (76 uA against 28 uA at tt) and the write driver could not flip
the cell. A 1.0 um pull-up was weaker by current at every corner but not by W/L. The 2.0 um
pull-up writes more slowly because the rising node is pulled up by it, and every write still
completes within 1.13 ns of a 3 ns word-line pulse.

## 5. Energy

`signoff sim signoff/mostrim.toml energy --corner tt` (benches/energy.sp, schematic) gives
900.1 fJ with these cells and the sense amplifier as committed (24 um pass devices, 64 fF of
SAE on a buf_2): 627.5 fJ of column, 242.6 fJ of SAE driver, 30.0 fJ of PCH_B driver, with the
split at SAE 30.2 and 30.7 mV and S-SB 23.5 and 23.7 mV. The run takes 28 s.

The same deck with a meter on each block's supply (`benches/study/energy_split.sh`, tt,
pass 2.5 um in a private copy) gives 734.1 fJ. The table splits it. The bitlines are the
precharge and mux supply less the charge that reaches S and SB through the pass PMOS, which
is part of the latch's cycle.

| part | energy at tt (fJ) |
|---|---|
| SAE driver (buf_2, 19.9 fF) | 92.5 |
| PCH_B driver (buf_1, 6.0 fF) | 30.1 |
| bitlines and DL (precharge and equalize) | 35.2 |
| latch supply (cross pair, TOP, inner inverter, output inverters) | 202.3 |
| S and SB restore through the pass PMOS | 251.9 |
| trim | 0.1 |
| output latch | 122.0 |
| total | 734.1 |

The latch's cycle is therefore 454 fJ (supply and restore), against 189 fJ for the lean
cycle measured alone. S and SB each draw about 70 fF from 0 V to VDD, which is the trim's short
devices and the latch's gates more than the 2.5 um pass device. The output latch of kit gates
costs 122 fJ. The 300 fJ row stays out of reach while S and SB carry 70 fF each and the
output latch draws 122 fJ.

## 6. Wire loads

The loads below are estimates for the column (cells/gen_column.tcl). Metal 2 of 0.14 um
width carries about 2.5 aF/um of area, 2 x 38 aF/um of fringe and about 45 aF/um of coupling
to each neighbour at the bitline spacing (the kit's Magic extraction coefficients), which
is 0.17-0.18 fF/um.

| net | length (um) | load (fF) | basis |
|---|---|---|---|
| BL, BLB | 45 | 8 | 16 cells at about 2.8 um under logic rules |
| DL, DLB | 15 | 3 | mux to the pass PMOS across the precharge rows |
| S, SB | 25 | 4 | inside the sense amplifier and trim, 20-30 um |

The 2.0 um access device must be laid along the word line, so that the cell grows wider and
the bitline keeps 45 um. Laid along the bitline it adds about 1.9 um a cell, 75 um and 13 fF a
bitline. The kit's dlygate4sd3_1 in the output latch stops ngspice at ss and -40 C
(BSIM4 parameter check of its pfet_01v8_hvt), so the study's column copies replace it by a
buf_1. The committed column has not been run at ss_cold here.
