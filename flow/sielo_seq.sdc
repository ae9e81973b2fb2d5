# Sequencer constraints

set period 31.25
create_clock -name clock -period $period [get_ports CLK]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {CLK RST_N PDS}]
set_load 0.02 [get_ports {FC READY}]

# PDS and RST_N are asynchronous clears whose release the synchroniser takes in, so they get no
# recovery or removal check but must reach every flop and the gate within the stretcher's 5 ns pulse.
set_input_delay 0.0 -clock clock [get_ports {PDS RST_N}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {PDS RST_N}]
set_false_path -hold -from [get_ports {PDS RST_N}]

# FC drives the core's fast-charge switches and must follow its rising edge within one cycle. READY
# comes from the falling edge, so its output delay is taken from the falling edge too.
set_output_delay 0.0 -clock clock [get_ports FC]
set_output_delay 0.0 -clock clock -clock_fall [get_ports READY]
