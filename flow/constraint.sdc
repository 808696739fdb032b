# CLOCK
# 32 MHz from the chip's controller
set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Outputs drive gates in the mux and core of about 10 fF (SW_DET: an inverter and
# a 4 um switch; DET_EN: an inverter and a 0.15/4 um pull-up); 20 fF leaves room
# for the wire across the macro
set inputs [get_ports {RST_N EN TEST_EN SEL}]
set outputs [get_ports {DET_EN REP_EN SW_DET SW_REP}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK RST_N EN TEST_EN SEL}]
set_load 0.02 $outputs

# PORT BUDGETS
# Counted from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ASYNCHRONOUS INPUTS
# TEST_EN and SEL change at any time against CLK and enter only the first
# flops of two-flop synchronisers, whose metastability the second flop absorbs:
# no setup or hold check on those first flops means anything
set_false_path -from [get_ports {TEST_EN SEL}]

# RST_N and EN (power-down) each assert the reset asynchronously, through one
# AND gate into every flop's reset, and need no check for that; their release
# keeps the recovery and removal checks against the budget above
