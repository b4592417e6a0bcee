# Controller constraints

current_design controller
source $::env(CLOCK_ARRIVAL_TCL)

# Clocks
create_clock -name ref_clk -period 10 [get_ports ref_clk]
create_clock -name fbc -period 10 [get_ports fbc]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The counts and open flags of fbc reach REF only through two-flop synchronisers, and the counts
# are read only after both flags have returned low, so the two clocks are timed apart.
set_clock_groups -asynchronous -group ref_clk -group fbc

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we win}]
set to_controller [get_ports {reg_rdata[*] lock}]
set to_core [get_ports {band[*] sel14 div3 bypass34 ring_en cp_en vc_preset int_hold div_rst}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {ref_clk fbc}]
set_load 0.01 [all_outputs]
set ref [at_mean_arrival ref_clk]

# Register port and reset from the memory controller
# Its own flip-flops on REF launch them, and the route across the chip takes up to 4 ns of the cycle.
set_input_delay {*}$ref -max 4.0 [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay {*}$ref -min 0.5 [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we}]
set_output_delay {*}$ref -max 4.0 $to_controller
set_output_delay {*}$ref -min 0.0 $to_controller

# Window flag from the detector
# A kit flip-flop in the detector registers it on the REF edge, behind the reference buffer, so it settles within 2 ns.
set_input_delay {*}$ref -max 2.0 [get_ports win]
set_input_delay {*}$ref -min 0.1 [get_ports win]

# Controls of the analog core
# Each goes through a kit buffer into the core, and div_rst must clear the detector's reset before the next REF edge, so 2 ns is kept for both.
set_output_delay {*}$ref -max 2.0 $to_core
set_output_delay {*}$ref -min 0.0 $to_core
