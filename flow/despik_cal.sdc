# Despik calibration logic constraints

set period 20.0
set port_delay [expr {0.2 * $period}]
set inputs [get_ports {rst_n cal_en hit}]
set outputs [all_outputs]

# Define the 50 MHz clock
create_clock -name clk -period $period [get_ports clk]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate every delay by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

# Budget the ports
# HIT comes from the discriminator with no relation to clk. Its delay only bounds the wire to the first synchroniser stage.
set_input_delay -clock clk -max $port_delay $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max $port_delay $outputs
set_output_delay -clock clk -min 0.0 $outputs
