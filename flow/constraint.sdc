# Phase logic on the 3.2 MHz bench clock
source /opt/signoff/sdc.tcl

create_clock -name clk -period 312.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The frame counter's low bit clocks its upper bits at half rate. The clock is declared only once the tree is
# built, because the flow's CTS crashes on a clock that starts at a register output, and from the clock port,
# because OpenSTA hangs on it when its source is low_reg's clock pin.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_generated_clock -name clk_half -source [get_ports clk] -master_clock clk -divide_by 2 [get_pins low_reg/Q]
    set_clock_uncertainty -setup 0.2 [get_clocks clk_half]
    set_clock_uncertainty -hold 0.05 [get_clocks clk_half]
}

set inputs [get_ports {rst_n test_en test_sel[*] pd}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_load 0.01 $outputs

# Port budgets
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 60.0 $inputs
set_input_delay {*}$outside -min 1.0 $inputs
set_output_delay {*}$outside -max 60.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
