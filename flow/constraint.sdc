# Ramp sequencer of the knitratio converter at 8 MHz

current_design knitratio_sequencer

# clock
create_clock -name clk -period 125 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# Every input, the clock included, comes from a buffer of drive 4. The outputs drive the inputs of the analog
# gate drivers, which we take as 20 fF with their wiring.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port delays count from the registers' mean clock arrival once the tree is built, and from the clock
# source before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# outputs to the gate drivers
# The gate drivers have no clock. Every output must settle within 25 ns of the clock edge, so that a ramp
# starts early in its cycle.
set_output_delay {*}$outside -max 100 [get_ports {rst ramp_en sel fault}]
set_output_delay {*}$outside -min 0 [get_ports {rst ramp_en sel fault}]

# asynchronous inputs
# The comparator output and the power-on reset are asynchronous to clk, and each is synchronised by two
# flip-flops inside. Their paths into the first stage keep a 10 ns bound in place of a clock check, and
# have no hold check. The synchronised reset is a normal clocked path and keeps its recovery and removal.
set_input_delay -clock clk 0 [get_ports {cmp rst_n}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {cmp rst_n}]
set_false_path -hold -from [get_ports {cmp rst_n}]

# frame length
# FRAME is a static setting that the sequencer takes on the count clock as a frame begins. Its paths are
# timed against clk for setup and have no hold check, because a static pin has no edge to hold against.
set_input_delay -clock clk 0 [get_ports {frame[*]}]
set_false_path -hold -from [get_ports {frame[*]}]
