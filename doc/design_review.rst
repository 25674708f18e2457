=========================
Mostrim design review table
=========================

Each finding of the plan's design reviews (DR-1 to DR-26) and of the second review of the
plan (R2-1 to R2-4) is listed with its failing case, its severity, the fix or the reason
for none, and the test or run that covers it. Runs named in sections 1 to 5 were on the
schematic (xschem leaves with junction areas and estimated wire loads). Since the sense
amplifier, the trim and the pchmux were drawn, every ``signoff run`` simulates their
extracted layouts (capacitance only). Section 5 holds the findings of the review of the
changed design and section 6 those of the review of the layout plan, and section 7 a
finding of later runs. The state is one of these words.

* **fixed**: the named test or run shows the case handled.
* **partly**: what is still missing is stated, and it stands in signoff/pending.
* **open**: nothing covers it yet; it stands in signoff/pending.

Severity is high where the case breaks a row or the column's function, and medium where it
makes a figure wrong or unsupported without breaking the circuit.

1. Plan review, ordinary operation
==================================

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 26 6

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - DR-1
     - SAE reached the latch at 30-150 mV of bitline split, not 30 mV
     - high
     - The column bench finds each read's SAE launch for its sample and corner, checks
       29-31 mV at SAE in the run with the logic and fails otherwise
     - column bench (split_min_mv, split_max_mv, read_ok)
     - fixed
   * - DR-2
     - Inputs of the latch floated during calibration when the array idled or wrote
     - high
     - Precharge and equalize on DL/DLB; mostrim_cal owns sae, pch_b, sel_b and we until
       cal_done; hostile ext_* inputs in the column bench
     - tests/test_logic.sh; column bench
     - fixed
   * - DR-3
     - The drift bench printed an offset, not a shift
     - medium
     - Bisection at 27, -40 and 125 C at the held code; the larger shift is printed
     - drift bench (offset_shift_mv)
     - fixed
   * - DR-4
     - Residual and model rows judged a copy of the search
     - high
     - One decode table read by the RTL, the Tcl search and the model (through mostrim_cal's
       ROM); the logic bench runs mostrim_cal around the model and the Tcl search on the same
       latch and compares them decision by decision; the column bench prints the logic's
       code and the cal bench's code on the same sample
     - tests/test_logic.sh; logic bench (logic.failures, planted fault cal_drop_ignores_sign);
       column bench (code_error_lsb, own row column_code_match)
     - fixed
   * - DR-5
     - The energy bench left out the drivers' and the restore's energy
     - medium
     - SAE and PCH_B drivers on their own supplies; the second of two reads, PCH_B fall to
       PCH_B fall
     - energy bench
     - fixed (the row itself is missed: doc/notes/energy.md)

2. Plan review, limits and mode changes
=======================================

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 26 6

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - DR-6
     - An exact tie never resolves
     - high
     - Ends checked first, first probe at +0.05 mV, three-state decisions; an unresolved
       decision reads SA_Q = SA_QB = 0, which the logic reads as 0
     - tests/test_lib.tcl (bisect_zero_offset_no_fake_flip); column bench on the nominal die
     - fixed
   * - DR-7
     - A decision sampled at the edge that erases it
     - high
     - Output latch of kit gates that holds across the sampling edge; margin printed
     - column bench (latch_margin_ns, own row latch_hold_margin)
     - fixed
   * - DR-8
     - The pull-down pair used the whole raw-offset budget
     - high
     - Pull-downs 4/0.5 um, PMOS pair 2/0.5 um
     - cal bench (raw_offset_*)
     - fixed
   * - DR-9
     - The trim unit was 10-60 times too strong and loaded the latch
     - high
     - Binary legs chosen by the trim study (doc/notes/trim-study.md)
     - trim bench
     - see DR-25
   * - DR-10
     - The search truncated, so the residual could not reach its target
     - high
     - Half leg opposite the correction during the magnitude search
     - tests/test_logic.sh (rounding on synthetic latches); cal bench
     - fixed
   * - DR-11
     - The latch saw a few mV when the bitline reached 30 mV
     - high
     - S-SB at the first 30 mV split printed; read current, mux and pass sized on a grid
       (DR-18)
     - column bench (ssb_min_mv); doc/notes/read-grid.md
     - see DR-18
   * - DR-12
     - CI's compute was over budget
     - high
     - See DR-23
     - doc/notes/run-costs.md
     - see DR-23

3. Second round: the first whole column
=======================================

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 26 6

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - DR-13
     - The latch remembered its last decision: a 16 mV window at tt sample 2
     - high
     - TOP and TAIL reset to VDD while SAE is low; a capacitor trim whose every node is driven by a static gate (doc/notes/trim-study.md): memory 0.06-0.25 mV on the nominal die at codes 0 and +-31 at the five corners, and at most 0.11 mV on the 200 cal samples
     - cal bench (memory_mv, own row decision_memory); trim bench (memory_max_mv, own row
       trim_memory); doc/notes/trim-study.md
     - fixed
   * - DR-14
     - Offset benches decided from an operating point and read the amplifier, not the
       output latch
     - high
     - Every offset decided in a 100 MHz train read from the output latch, after a decision
       before it (benches/lib/decide.tcl; doc/notes/decision-engine.md)
     - tests/test_benches.tcl (transistor cases); cal, trim and drift benches
     - fixed
   * - DR-15
     - One seed drew different circuits in different benches
     - high
     - The column places its sense core first and every deck places the column or the
       sense core first
     - tests/test_seed.tcl (first instances of the decide, column, delay and energy decks;
       equal draws of seven sense-core devices in two decks)
     - fixed
   * - DR-16
     - An unresolved decision repeated the one before
     - medium
     - Output latch of two set-clear latches, set only by a parted Q/QB, cleared after SAE
       falls (doc/notes/output-latch.md); the RTL and the Tcl search read both low as 0
     - tests/test_logic.sh (unresolved decisions on synthetic latches); column bench on
       the nominal die, where every sign decision is a tie: code 0 at the five corners
     - fixed
   * - DR-17
     - Energy three times the limit through sizing
     - high
     - Lean pass (2.5 um), buf_2 on SAE, buf_1 on PCH_B (doc/notes/read-grid.md)
     - energy bench
     - partly: 545 fJ against 300 (signoff/pending)
   * - DR-18
     - Transfer and energy pulled the pass width apart
     - high
     - Cell read current budgeted by a 2.0 um access device (25 uA at tt); pass, mux and
       access length chosen on a measured grid at tt and ss_cold
     - doc/notes/read-grid.md (benches/study/grid.sh); column bench (ssb_min_mv)
     - partly: S-SB at the first 30 mV split 12.4-20.4 mV on the nominal die at the five corners, but 11.0 mV on one sf_cold sample against the 12 mV budget (signoff/pending ss_budget)
   * - DR-19
     - The delay bench read one value from rest
     - medium
     - Reads of opposite value back to back at 30 mV
     - delay bench (delay_pos_ns, delay_neg_ns)
     - fixed
   * - DR-20
     - The revised energy lines could not all hold
     - high
     - Budget rebuilt from a measured latch cycle (doc/notes/read-grid.md, section 5)
     - energy bench
     - partly: 545 fJ against 300 (signoff/pending)
   * - DR-21
     - A trim weighted by DC strength spreads too far over corners
     - high
     - Not taken; see DR-25
     - doc/notes/trim-study.md
     - fixed
   * - DR-22
     - The unresolved band at ss_cold broke the step and would hide the memory
     - high
     - Both band edges bisected, the flip at the band's centre, the width printed
     - tests/test_lib.tcl (bisect_unresolved_band); cal bench (band_mv), trim bench
       (band_max_mv)
     - fixed
   * - DR-23
     - The bench method and the CPU budget could not hold
     - high
     - A sample's probes chained in one transient; temperature checked in every transient
       and resume; fewer equations where a decision is taken (sense core only)
     - tests/test_benches.tcl (transistors_temperature_guard); doc/notes/run-costs.md
     - partly: 134 s a column run and 44 s a cal sample with eight runs at a time; the whole sign-off is about 700 core-minutes against 180 (signoff/pending ci_two_cores)
   * - DR-24
     - Wire loads were light, kit gates had no junction areas, pending reasons untrue
     - medium
     - Wire loads from a metal-2 pitch (BL 8 fF, DL 3 fF, S 4 fF); kit gates of the benches'
       own decks extracted from the kit's layout (make kitcells); pending reasons from runs
     - cells/gen_column.tcl; benches/lib/kitcells.tcl
     - partly: the delay and energy decks take the kit gates as signoff supplies them,
       without junction areas
   * - DR-25
     - Resetting every trim node to VDD removed the memory but broke the trim
     - high
     - A measured study of leg constructions in the 100 MHz train at five corners; the capacitor trim chosen (no memory); the step is met at every corner
     - doc/notes/trim-study.md; trim bench
     - partly: range 50.6 mV (ss_cold) and 57.6 mV (fs_hot) against 60
   * - DR-26
     - Three more leg constructions failed on the nominal die
     - medium
     - Input to the trim study; none repeated without a change
     - doc/notes/trim-study.md
     - fixed

4. Second review of the plan
============================

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 26 6

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R2-1
     - In calibration SAE rose on the edge that changes the code
     - high
     - SAE high in the second half of the decision cycle; the code changes at the rising
       edge
     - tests/test_logic.sh; column bench (latch_margin_ns)
     - fixed
   * - R2-2
     - The column bench only read back the value just written
     - high
     - Opposite data to rows 0 and 1 of both columns, all four read, two right after a write
       of the opposite value
     - column bench (read_ok)
     - fixed
   * - R2-3
     - "WL falls with SAE" was ambiguous and decides the energy
     - medium
     - Row driver: kit NOR of the row select and SAE through a kit buf_1
     - column bench (wl_overlap_max_ps, own row wl_sae_overlap)
     - fixed
   * - R2-4
     - A code found at one supply is held at another
     - medium
     - The drift bench searches at each supply end and bisects at the other; the model carries
       the held code's supply shift (kv_per_v from the model bench) into its read-failure
       record
     - drift bench (own row supply_shift); `make record` (doc/read_failure_record.tsv)
     - fixed

5. Review of the changed architecture
=====================================

The trim's construction, the latch's top, the output latch, the sense-core level and the
bench method changed against the plan. One reviewer who had no part in the changes read the
specification, the plan, the locked rows and the design as built, ran three small decks of
its own, and reported the findings below.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 26 6

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - RV-1
     - tt, nominal die: SA_Q and SA_QB were cleared about 0.6 ns after SAE fell (0.43 ns at
       ff_hot), so an array taking its data at the next rising edge read 0/0
     - high
     - Both latches are cleared by a pulse as SAE rises, before Q and QB part, and hold the
       result until the next SAE; a set wins over the clear
     - column bench (reads checked as SAE falls and 1 ns later); doc/notes/output-latch.md
     - fixed
   * - RV-2
     - The trim is a bank of NMOS capacitors on S and SB, not nfet legs beside each
       pull-down; the latch had no top enable
     - high
     - A top enable (MPTOP, gated by an inner SAE inverter) and a TOP reset restored. The
       capacitor trim is kept: every leg construction beside the pull-down that the trim
       study measured kept 1.6-137 mV of decision memory or did not decide
     - doc/notes/trim-study.md; signoff/pending (trim_construction)
     - partly: the trim's construction departs from the specification's words
   * - RV-3
     - The pending trim figures came from study runs with a 2/0.15 pass and an 8/0.15 mux,
       not the committed circuit
     - medium
     - Pending trim figures requoted from the trim bench of the whole sign-off run
     - trim bench, five corners
     - fixed
   * - RV-4
     - The datasheet gave the first cut's energy, delay, S-SB, trim polarity and an open
       finding that no longer holds
     - medium
     - Datasheet rewritten from the whole sign-off run
     - doc/datasheet.md
     - fixed
   * - RV-5
     - The pending S-SB reason said the memory-free latch was not measured, while the
       column bench measures it, back-to-back reads included
     - medium
     - Reason requoted from the column bench's ssb_min_mv at the five corners; the one sample
       under the 12 mV budget (11.0 mV, sf_cold) stands in the ss_budget item
     - signoff/pending (ss_budget)
     - fixed
   * - RV-6
     - The output latch's set window stays open past the sampling edge by the SAE path
       (161 ps at ff_hot); the own row held only tt
     - medium
     - The row now holds the five corners on the nominal die; a set window closed before
       the sampling edge is not built. On the extracted leaves a near-tie decision of one
       sample set the latch 0.011 ns after the edge (tt sample 9, whole run of 8e94608)
     - own row latch_hold_margin; signoff/pending (crossings)
     - open
   * - RV-7
     - The residual is bisected at the Tcl search's code on the sense core, which may
       differ from the column's own code by 1 LSB
     - medium
     - The column bench prints both codes on the same sample and the own row
       column_code_match holds them within 1 LSB; a residual at the column's own code is
       not measured
     - column bench (code_error_lsb)
     - partly

6. Review of the layout plan
============================

The layout plan (doc/layout-plan.md) was reviewed before any leaf was drawn, by a reader
with no part in it, who was given the specification, the architecture, the plan and the
three leaves' netlists, worked the cases through them and reported only faults it could
show. The plan was revised for each finding before drawing.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 26 6

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - LR-1
     - In the trim, a left-bank route to SB and its mirror image on the right both cross the
       centre line at one point on metal 1, shorting S to SB; the plan also put one capacitor
       of every leg on each node, which the netlist does not
     - high
     - The left bank (loads SB) is drawn on the SB side and the right bank on the S side, so
       ten of each bank's twelve capacitor gates connect locally; the two crossings of bits 4
       and 3 run at different heights, with one bank's capacitor pair flipped in each of
       those rows
     - LVS of mostrim_trim (signoff/mostrim_trim.toml); row trim_alone_imbalance
     - fixed
   * - LR-2
     - ABBA in one row maps each device onto itself under the mirror, not S onto SB, and its
       shared diffusion gives S two drain diffusions against one for SB
     - high
     - Both latch pairs are common-centroid cross quads (A B over B A) of single-finger
       units with mirrored drains (two-finger units in the first cut), so the mirror maps
       every MN1 unit onto an MN2 unit; each unit is its own instance
     - LVS of mostrim_sa; the extraction's S and SB totals (12.4 and 12.6 fF in the first
       cut, 11.96 and 12.24 fF with single-finger units)
     - fixed
   * - LR-3
     - Dummies with the gate on VSS and the diffusions on TAIL stay in LVS as an extra device
     - high
     - In the first cut each dummy's gate and both diffusions were tied to one net (TOP in
       the PMOS quad, VSS in the NMOS quad), so that LVS dropped it as shorted; the dummies
       are now poly stripes with no diffusion under them, so the extraction holds none
     - LVS of mostrim_sa
     - fixed
   * - LR-4
     - SAE and SAEB ran off the centre line beside S or SB, so a full-swing edge coupled
       unequally into the latch at the decision
     - high
     - SAE runs on metal 3 over the centre line; SAEB stays on the centre line and crosses
       the S and SB tracks on metal 4. The first drawing still crossed SB alone with SAEB
       (0.46 fF against 0.05 fF on S) and was redrawn
     - extraction of mostrim_sa (S and SB to SAE 0.78 fF each); row sa_alone_delay
     - fixed
   * - LR-5
     - One n-well could not hold every PMOS of the sense amplifier with the NMOS quad between
       them, and a well without its own tap leaves MPTAILR's body floating
     - medium
     - Two n-wells, each with its own n-taps to VDD
     - DRC and LVS of mostrim_sa
     - fixed
   * - LR-6
     - A translated pchmux makes DL's and DLB's merge wires overlap or see different
       neighbours, and the PCH_B kick that calibration never sees lands unequally on DL and
       DLB
     - high
     - The pchmux is a mirror image about its centre (BL0 with BLB1, BLB0 with BL1) with both
       merge wires in one channel that swap tracks at the centre; a row on the leaf measures
       DL minus DLB after PCH_B rises (0.33-0.40 mV on the extraction)
     - row pchmux_alone_kick (signoff/mostrim_pchmux.toml); planted fault pchmux_dl_spur
     - fixed
   * - LR-7
     - The rail net of each abutting edge was not stated, and the table gave the pchmux a VSS
       rail that its schematic lacks
     - medium
     - Edges stated: pchmux VDD on both edges, sense amplifier VDD at the top and VSS at the
       bottom, trim VSS at the top
     - doc/layout-plan.md; LVS of each leaf
     - fixed
   * - LR-8
     - The plan gave multi-finger sizes as schematic totals, while the kit's generator takes
       the width of one finger
     - medium
     - Per-finger widths in the plan
     - LVS of each leaf (widths within 1 %)
     - fixed
   * - LR-9
     - The generator's default guard ring around every finger breaks a matched row
     - medium
     - Matched rows are drawn with the guard ring off, and the scripts draw the taps
     - DRC of mostrim_sa
     - fixed

7. Later runs
=============

The finding below came from runs of the column with other row drivers and word-line loads
than its bench's.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 32 26 6

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - LF-1
     - The datasheet named no word-line load or SAE drive; with bare word lines and SAE
       direct to the row drivers, reads failed at sf_cold and ss_cold
     - medium
     - Datasheet section 3.1 names the column bench's drivers and load
     - column bench (read_ok)
     - fixed
