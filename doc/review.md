# Mostrim review table

Each finding of the plan's design review (DR-1 to DR-12) and of the second review of the
plan (R2-1 to R2-4), the test or run that shows it handled, and its state. "Schematic" runs
are `signoff sim` or `signoff run` on the xschem netlists; nothing here is extracted yet.
State: **handled** (the named test or run shows it), **partly** (what is missing is said),
**open** (belongs to a part not built yet; listed in signoff/pending).

| id | finding | what handles it | shown by | state |
|---|---|---|---|---|
| DR-1 | SAE did not fire at the 30 mV split | Column bench finds each read's SAE launch on a timing deck, then checks the split at SAE in the full run with the logic and fails outside 29-31 mV | `signoff sim signoff/mostrim.toml column --corner C --samples 0`: split 29.7-30.9 mV at all five corners (schematic, nominal die); docs/notes/column-sae-timing.md | handled |
| DR-2 | SA inputs could float during calibration | Precharge/equalize on DL/DLB in mostrim_pchmux; mostrim_cal owns sae, pch_b, sel_b (pair 0) and we until cal_done; column bench drives hostile ext_sel_b, ext_we, ext_pch_b, ext_sae during calibration | tests/logic (reset and ownership checks in Icarus); column bench reads right after calibrating under hostile inputs at all five corners (schematic, nominal die) | handled |
| DR-3 | Drift bench printed an offset, not a shift | benches/drift.tcl bisects at 27, -40 and 125 C at the held code in one circuit and prints the larger shift | drift bench (row temperature_drift): largest shift 1.36 mV over 40 samples at tt, first whole sign-off run (docs/notes/signoff-run.md) | handled |
| DR-4 | Residual and model rows judged a copy of the SAR | One decode table rtl/mostrim_decode.mem read by the RTL ($readmemb) and by benches/lib/sar.tcl; RTL and Tcl search agree decision by decision on 36 synthetic latches | tests/test_logic.sh | partly: the model's search is not built (signoff/pending: the model) |
| DR-5 | Energy bench left out part of the energy | benches/energy.sp integrates the column's supply and the SAE and PCH_B buffers' own supply over the second read, pch_b fall to pch_b fall | energy bench at tt | handled (the row itself is missed: docs/notes/energy.md) |
| DR-6 | An exact tie never resolves | Extractor checks the ends first, first probe +0.05 mV, decisions read 1/0/unresolved; mostrim_cal reads an unresolved decision as 0; the column bench fails on a missing code | tests/test_lib.tcl, tests/test_logic.sh; column bench on the nominal die (ties resolve as unresolved -> 0, cal_done in 21 cycles) | handled |
| DR-7 | Each decision sampled at the edge that erases it | Output latch of kit gates (NAND set-reset latch set by Q AND SAE, reset by QB AND SAE), which holds while SAE is low; the column bench prints the margin from each sampling edge to the latch's next change | column bench: latch_margin_ns 0.27-0.56 ns on the nominal die (ties), 5.6-5.7 ns on mismatch samples (tt seeds 3 and 7, by hand) | handled |
| DR-8 | Pull-down pair used the whole raw-offset budget | MN1/MN2 4/0.5 um, MP1/MP2 2/0.5 um | cal bench, first whole sign-off run: raw sigma 4.3-5.5 mV over the corners, raw spec 33.9 mV at worst | handled |
| DR-9 | Trim unit 10-60x too strong and loaded the latch | Five binary legs a side over long switches | trim bench; docs/notes/trim-leg-length.md, trim-lsb.md, trim-binary.md: LSB 1.93-2.72 mV (spread 1.41x) | partly: ss_cold range 59.8 mV and step 3.2 mV, and the S/SB load (about 90 fF) not met |
| DR-10 | Search truncated | Half leg opposite the correction during the magnitude search | tests/test_logic.sh known answers (rounding to +-0.5 LSB on synthetic latches); cal bench, first whole sign-off run: residual spec 5.3-8.7 mV over the corners (stretch 10 mV met) | partly: the column's own calibration ends at code 0 (see the open finding below) |
| DR-11 | Latch saw a few mV when the bitline reached 30 mV | Mux and pass PMOS 24/0.15 um in four fingers | column bench ssb_min_mv: 17.4 (tt), 9.0 (ss_cold), 18.8 (ff_hot), 20.4 (fs_hot), 16.2 (sf_cold) mV, schematic, nominal die; docs/notes/read-transfer.md | partly: 18 mV budget missed at tt, ss_cold, sf_cold |
| DR-12 | CI's compute was over budget | Column bench's launch search on a cheap timing deck; faults aimed at short benches (not built yet) | first whole sign-off: 58.5 min on 8 cores, 435 core-minutes (README) | partly: over CI's 120 min on 2 cores (signoff/pending ci_two_cores) |
| R2-1 | In calibration SAE rose on the edge that changes the code | SAE high in the second half of the decision cycle (sae = sae_en & ~clk); the code changes at the rising edge and settles 5 ns; the SR output latch holds the decision across the sampling edge | tests/test_logic.sh (a planted first-half SAE fails it); column bench latch_margin_ns | fixed |
| R2-2 | Column bench only read back the value just written | Writes opposite data to rows 0 and 1 of both columns and reads all four cells; two reads come right after a write of the opposite value on the same bitlines; read_ok needs every read right | column bench (rows column_function_typical, column_function) | fixed |
| R2-3 | "WL falls with SAE" was ambiguous, and decides the energy | The array's row driver is a kit NOR of the row select and SAE (through a kit buf_1), so WL falls as SAE rises; the overlap is printed and held by an own row; column and energy benches use it with real cells on both columns | column bench wl_overlap_max_ps 199-517 ps over the corners (schematic, nominal die); own row wl_overlap | fixed in the benches; datasheet states it |
| R2-4 | A code found at one supply is held at another | The drift bench also searches at 1.62 V and bisects at 1.98 V with that code held, and the reverse, printing supply_shift_mv; own row supply_shift | drift bench: largest supply shift 1.88 mV over 40 samples at tt; own row supply_shift (<= 6 mV) met, first whole sign-off run | partly: the model's read-failure estimate and the S-SB budget including it wait for the model |

Open finding of this first cut (not from a review): the column's own calibration ends at code
0 on every sample looked at, while the cal bench's search finds -5..+7 on the same samples
(docs/notes/column-calibration-code0.md; signoff/pending column_calibration). DR-4 and DR-10
stay partly handled until the column's code and the cal bench's agree.
