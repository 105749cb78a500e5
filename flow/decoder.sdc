# ==============================================================================
# decoder.sdc  Timing constraints of the decoder at 200 MHz
# ==============================================================================

current_design decoder

# ---------------------------------------------------------------- clock
create_clock -name clk -period 5.0 [get_ports clk]

# Every path is derated by 5 % both ways, as sign-off does.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- inputs
# The outside source changes the data, test and mode pins 0.3 ns after the
# rising edge at the clk pin, with the benches' 100 ps edges.
set_input_delay      0.3 -clock clk [get_ports {d[*] twos_complement test_en test_sel[*] standby power_down}]
set_input_transition 0.1 [all_inputs]

# rst_n is taken as released by the same source, so recovery and removal at
# the registers are timed rather than left out as asynchronous.
set_input_delay      0.3 -clock clk [get_ports rst_n]

# ---------------------------------------------------------------- outputs
# The sw_driver latches take q at the falling edge, half a period after the
# register launches it. 0.5 ns is kept ahead of that edge for the latch's
# input inverter and master to settle.
set_output_delay -max 0.5 -clock clk -clock_fall [all_outputs]

# The latches close late by the avdd clock tree, which with latch and driver
# takes at most 0.97 ns to the crossing (driver testbench, ss_cold), so q
# must hold 1 ns past the falling edge.
set_output_delay -min -1.0 -clock clk -clock_fall [all_outputs]

# 15 fF of wire to each driver and 4 fF of latch input with d at a rail
# (.ac of sw_driver at tt). park and pwdn meet a kit buffer and inverter
# under the same wire, a lighter load, and keep the latches' timing.
set_load 0.019 [all_outputs]
