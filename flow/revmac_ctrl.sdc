# ----------------------------------------------------------------------------
# revmac_ctrl.sdc -- 8 MHz clock, derates and port budgets
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------- clock
create_clock -name clk -period 125.0 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# Port delays count from the mean clock arrival at the registers once the tree is built.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
