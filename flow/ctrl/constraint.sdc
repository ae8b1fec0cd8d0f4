current_design ctrl

# CLOCK
# The benches strobe at most once every 5 ns (four LO cycles at 0.8 GHz), so 4 ns keeps a fifth in hand.
create_clock -name strobe -period 4.0 [get_ports strobe]
# tester strobe jitter
set_clock_uncertainty 0.1 [get_clocks strobe]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set inputs [get_ports {code[*] test_mode[*] rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $inputs [get_ports strobe]]
# The benches move code and test_mode half a state ahead of the strobe that loads them, and the tester is
# taken to hold them for 0.5 ns after a strobe.
set_input_delay -clock strobe -max 2.0 $inputs
set_input_delay -clock strobe -min 0.5 $inputs
# The benches release rst_n well before the first strobe and never near one. It is taken to move in the
# middle of a state, like the code, so its release gets recovery and removal checks against both strobes.
set_input_delay -clock strobe -min 2.0 [get_ports rst_n]

# OUTPUTS
# input buffers of the slice drivers and their route
set_load 0.02 [all_outputs]
# Every bit must settle within one LO cycle at 0.8 GHz (1.25 ns) of the strobe, so the baseband nodes
# still settle in the first two LO cycles of a state.
set_output_delay -clock strobe -max 2.75 [all_outputs]
# The slices hold no register on these bits, so a change right after the strobe costs nothing.
set_output_delay -clock strobe -min 0.0 [all_outputs]
