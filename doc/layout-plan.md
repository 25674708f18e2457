# Layout plan of the Mostrim sense core

## 1. Scope

Three leaves are drawn: mostrim_sa, mostrim_trim and mostrim_pchmux. The bit cell, the write
driver and the output latch of kit gates are not drawn in this step, and the bitline keeps
its estimated wire load. Each leaf is drawn by one short Magic Tcl script in layout/, with
the kit's device generators (sky130::sky130_fd_pr__nfet_01v8_draw and the pfet's) placing
one device a call. The scripts write build/layout/CELL.mag and CELL.gds. Nothing under
build/ is committed.

## 2. Floorplan

The three leaves are stacked in one column of equal width, in signal order from the array
down: mostrim_pchmux at the top (bitlines enter at its top edge), mostrim_sa in the middle
and mostrim_trim at the bottom. The table below gives the vertical tracks shared between
leaves. Each is a metal-2 strap that runs the full height of its leaf and ends at both edges,
so that the leaves join by abutment.

| net | leaves | track |
|---|---|---|
| DL, DLB | pchmux, sa | metal 2, mirrored about the centre line |
| S, SB | sa, trim | metal 2, mirrored about the centre line |
| SAE | sa, trim | metal 3 on the centre line (over TAIL in the sense amplifier) |

The rails are metal 1 along the top and bottom edges. mostrim_pchmux has VDD on both edges
and no VSS. mostrim_sa has VDD along its top edge, where it meets the pchmux, and VSS along
its bottom edge. mostrim_trim has VSS along its top edge, where it meets the sense amplifier.

The sense amplifier and the trim are drawn mirror symmetric about the vertical centre line
(S on the left, SB on the right), so that the mirror maps every S device and route onto its
SB twin. The pchmux cannot be mirrored, because the array's bitline order (BL0 BLB0 BL1
BLB1) is periodic. There, DL and DLB are given equal neighbours instead (section 5).

## 3. mostrim_sa

Widths below are per finger, as the kit's generator takes them. Rows from top to bottom:

1. Pass pair MPIN1 and MPIN2 (two fingers of 1.25/0.15 each), mirrored about the centre
   line, drains on S and SB, sources on DL and DLB.
2. The enable MPTOP (2.0/0.15), the reset MPTOPR (0.42/0.15) and the inner SAE inverter
   (MPSAE/MNSAE) on the centre line, so that SAEB stays a short link on the centre line.
3. PMOS cross-coupled pair MP1 and MP2 as a common-centroid cross quad: four units, each
   one finger of 1.0/0.5 with its drain toward the centre line and TOP on a common bar
   between the two rows, placed A B in the upper row and B A in the lower row (A = MP1,
   B = MP2), with a dummy poly stripe past each end of the rows.
4. NMOS pull-downs MN1 and MN2 as a cross quad in the same way: four units, each one finger
   of 2.0/0.5 with TAIL on the common bar, A B over B A (A = MN1, B = MN2), with a dummy poly
   stripe past each end.
5. Tail device MNTAIL in two mirrored halves of 2.0/0.15 about the centre line below the quad.
6. Output inverters (MPQ/MNQ on the S side, MPQB/MNQB mirrored on the SB side) and the
   TAIL reset MPTAILR (0.42/0.15) on the centre line.

A dummy stripe is poly with no diffusion under it, tied to TOP in the PMOS quad and to VSS in
the NMOS quad, so that each row ends in poly rather than at a unit's open side and the
extraction holds no dummy device; the mirror gives both units of a row the same
neighbours. (The first drawing had two-finger units of 1.0/0.5 and
0.5/0.5 with dummy devices: 48 extracted devices, and the kit's mismatch model raised the raw
offset's sigma for the narrow fingers; doc/notes/layout-first-cut.md, section 4. This
revision of section 3 was not put to a second independent review.) The mirror maps each A
unit onto a B unit, so S and SB see the same drain diffusion, the same gate wiring and the
same neighbours. The cross-coupled gates are routed so that the S-to-gate-of-MN2 route is
the mirror image of the SB-to-gate-of-MN1 route. TAIL runs on metal 2 along the centre line
and SAE on metal 3 over it, so that both sit at equal distances from S and SB.

Rows 1 to 3 share one n-well and row 6's PMOS a second one, each with its own n-taps to VDD.
The p-substrate is tied to VSS by p-tap strips on both sides of the NMOS rows, placed
symmetrically about the centre line. Matched rows are drawn with the generator's guard ring
off, and the script draws their taps.

## 4. mostrim_trim

The left bank (TL4..TL0, HL) loads SB and the right bank (TR4..TR0, HR) loads S, so the
left bank is drawn on the SB side of the centre line and the right bank on the S side, and
the two banks are mirror images. Each bank is a stack of six legs in the order bit 4, 3, 2,
1, 0, half from the sense amplifier down, and leg k of one bank is the mirror image of leg k
of the other.

Each leg holds, from the outer edge inwards, its transmission gate (open while SAE is low),
its two 0.42 um inverters, and its two NMOS capacitors nearest the centre. In legs 2, 1, 0
and half both capacitors' gates are on the bank's own node (SB for the left bank), so they
connect to the near strap on metal 1. In legs 4 and 3 one capacitor's gate is on the
opposite node, and its route crosses the centre line on metal 1 under both metal-2 straps.
The left bank's crossings and the right bank's are drawn at two different heights, so that
they do not meet on the centre line, and each has the same neighbours as its twin. Code pins
enter at the outer edges, labelled in the top cell.

The local SAE inverter (MPSAEB/MNSAEB) sits on the centre line under the SAE strap. PMOS
devices of both banks sit in n-wells tied to VDD, and p-tap strips tied to VSS run beside
each bank.

## 5. mostrim_pchmux

All thirteen devices are PMOS in one n-well tied to VDD, so the leaf has no VSS. Bitlines
enter on metal 2 at the top edge in the array's order (BL0 BLB0 BL1 BLB1). Under each
column pair sit the two 0.42 um precharge devices and the equalizer, with gates on a
horizontal PCH_B line. The four mux devices (four fingers of 4.0/0.15 each) follow, with
SEL0_B and SEL1_B on horizontal metal-1 lines. DL joins BL0 and BL1 and DLB joins BLB0 and
BLB1 through two horizontal merge wires in one channel, at equal distances from the PCH_B and
SEL lines, which swap heights at the centre so that each has the same neighbours. DL and DLB
leave at the bottom edge on the metal-2 tracks of the sense amplifier, with their precharge
devices (1.0/0.15) and equalizer at the bottom.

## 6. Checks and extracted loads

Each leaf gets a configuration of kind analog (signoff/mostrim_sa.toml and the like): zero
DRC errors in KLayout's and Magic's rules, an LVS match against the xschem netlist, and one
row on that leaf alone, simulated on the extracted netlist (capacitance only).

| leaf | row | why |
|---|---|---|
| mostrim_sa | sense delay of the latch alone at +-30 mV on its inputs | the regeneration as drawn |
| mostrim_trim | S minus SB capacitance at code 0 | the symmetry of the two banks as drawn |
| mostrim_pchmux | DL minus DLB 1 ns after PCH_B rises, with equal bitlines | the balance of the clock coupling as drawn, which calibration does not see |

Once a leaf is drawn, signoff/mostrim.toml names its layout, so every row of the column
simulates the extracted leaf, and the estimated wire loads that the drawn leaf now carries
(S, SB, DL and DLB) are removed from cells/gen_column.tcl. The bitline keeps its estimate.

## 7. Review

The plan was reviewed before drawing by a reader with no part in it. Its nine findings (a
crossing route that shorted S to SB in the trim, a row order that gave S twice the drain
diffusion of SB, dummies that LVS would keep, SAE and SAEB off the centre line, the n-wells,
the pchmux's unequal merge wires, the rail nets, per-finger widths and the generator's guard
rings) are entries LR-1 to LR-9 of the review table, and this plan was revised for each.
