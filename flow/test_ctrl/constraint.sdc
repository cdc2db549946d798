current_design test_ctrl

# clocks
# TCK is used at 10 MHz and constrained at 20 MHz.
create_clock -name TCK -period 50 [get_ports TCK]
# DONE is high from the sixth decision to the next track phase, at least 4 ns at 40 MS/s and ss.
create_clock -name DONE -period 25 -waveform {0 4} [get_ports DONE]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# TCK comes from the tester and DONE from the converter, and every path between them ends in
# a two-flop synchroniser, in the seen flop one conversion ahead of the capture, in the frame,
# which loads the code while it holds still, or in a reset whose release finds the request low.
set_clock_groups -asynchronous -group TCK -group DONE

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# D settles with the DONE rise and holds until the next one, and the DONE side takes the fall.
set_input_delay -clock DONE -max 0 [get_ports {D[*]}]
set_input_delay -clock DONE -min 0 [get_ports {D[*]}]

set_input_delay -clock TCK -max 10 [get_ports RST_N]
set_input_delay -clock TCK -min 0 [get_ports RST_N]
set_output_delay -clock TCK -max 10 [get_ports TDO]
set_output_delay -clock TCK -min 0 [get_ports TDO]

# TEST and TSEL are set before a test and held through it, and TS1 to TS4 follow from them
# alone.
set_false_path -from [get_ports {TEST TSEL[*]}]
