current_design sucra_ctrl

# CHOP CLOCK
set period 50000
create_clock -name CK1 -period $period [get_ports CK1]
set_clock_uncertainty -setup 0.2 [get_clocks CK1]
set_clock_uncertainty -hold 0.05 [get_clocks CK1]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# The macro benches drive the pins from the kit's buf_2, and the outputs go to the bias block and the ADC.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PORTS
set_input_delay -clock CK1 -max [expr {0.2 * $period}] $inputs
set_input_delay -clock CK1 -min 0 $inputs
set_output_delay -clock CK1 -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock CK1 -min 0 [all_outputs]

# EN_REQ arrives at any phase of CK1 and only enters the synchroniser, so it has no hold relation.
set_false_path -hold -from [get_ports EN_REQ]

# RESET
# RST_N is asynchronous. It clears the two stages of the reset synchroniser at once, and the second
# stage still holds 0 when the first may go metastable on the release. Its only timed paths therefore
# start at that stage, as recovery and removal checks at the reset pins of the other registers.
set_false_path -from [get_ports RST_N]
