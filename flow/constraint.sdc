# ---------------------------------------------------------------------------
# constraint.sdc  clock and port budgets of mostrim_cal
# ---------------------------------------------------------------------------

# ---- Clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---- Port groups
set latch_inputs   [get_ports {sa_q sa_qb}]
set control_inputs [get_ports {rst_n ext_sae ext_pch_b ext_sel_b[*] ext_we[*]}]
set trim_outputs   [get_ports {tl[*] tr[*] hl hr}]
set column_outputs [get_ports {sae pch_b sel_b[*] we[*] sign mag[*] cal_done}]

# ---- Port budgets
# Count the budgets from the registers' mean clock arrival once the tree is
# built (::clock_tree_built). Budget sa_q and sa_qb from mid-cycle: the
# column's output latch follows the sense amplifier while sae is high, in the
# second half. Hold the trim code to the first half, before sae rises.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 2.0 $control_inputs
set_input_delay  {*}$outside -min 0.1 $control_inputs
set_input_delay  {*}$outside -max 7.0 $latch_inputs
set_input_delay  {*}$outside -min 0.1 $latch_inputs
set_output_delay {*}$outside -max 2.0 $column_outputs
set_output_delay {*}$outside -min 0.0 $column_outputs
set_output_delay {*}$outside -max 7.0 $trim_outputs
set_output_delay {*}$outside -min 0.0 $trim_outputs
