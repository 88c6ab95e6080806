# ============================================================================
# vq_testreg.sdc  tester clocks and port budgets of the test register
# ============================================================================
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name TCK -period 100 [get_ports TCK]

# TLD is a clock because it captures the shift stage into the update stage
# and launches FORCE and SEL1..7. The tester gives it after the last TCK of
# a load, at the earliest on the TCK fall, half a period after the rise.
create_clock -name TLD -period 100 -waveform {50 100} [get_ports TLD]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -cell_delay -net_delay -early 0.95
set_timing_derate -cell_delay -net_delay -late  1.05

# ----------------------------------------------------------------------------
# Drivers, loads and limits
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]
set_max_transition 2.0 [current_design]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
# The tester drives TDI and releases TRSTN up to 20 ns after a TCK rise and
# samples TDO 20 ns ahead of the next one. The test mux takes FORCE and SEL1..7
# from the update stage with the same budget against TLD. The least delays
# are zero, so every port keeps a full hold check.
set tester_inputs  [get_ports {TDI TRSTN}]
set update_outputs [get_ports {FORCE SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7}]

set shift_clock [at_mean_arrival TCK]
set_input_delay  {*}$shift_clock -max 20 $tester_inputs
set_input_delay  {*}$shift_clock -min 0  $tester_inputs
set_output_delay {*}$shift_clock -max 20 [get_ports TDO]
set_output_delay {*}$shift_clock -min 0  [get_ports TDO]

set update_clock [at_mean_arrival TLD]
set_output_delay {*}$update_clock -max 20 $update_outputs
set_output_delay {*}$update_clock -min 0  $update_outputs
