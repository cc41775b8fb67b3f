# yelta_sequencer: the sequencer's constraints for the kit's stock flow and for flow/sequencer_sta.tcl
current_design yelta_sequencer

# CLK's range is 0.25 to 2 MHz: the top of it sets the period
create_clock -name clk -period 500 [get_ports CLK]
# 0.25 ns of jitter and skew outside the propagated tree against setup; hold compares one edge
# through a local tree of a few buffers, which the 5% derate already spreads
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# the slow and fast corners are derated by 5% each way, on cells and on wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EN is asynchronous: it gates CLK and resets the synchroniser at once, and its release reaches
# the counter only through the two synchroniser flops, whose recovery to the counter is timed
set_input_delay 0 -clock clk [get_ports EN]
set_false_path -from [get_ports EN]

# CLK comes from the chip's clock and EN from the bias block's decode, each with edges of about 1 ns
set_input_transition 1.0 [get_ports {CLK EN}]

# PH drives the switch drivers inside the macro (a few gates), PHASE leaves the macro for the
# converter's pin; no flop takes either on CLK, so they are held to a tenth of the period
set_load 0.010 [get_ports PH]
set_load 0.050 [get_ports PHASE]
set_output_delay -max 50 -clock clk [get_ports {PH PHASE}]
set_output_delay -min 0 -clock clk [get_ports {PH PHASE}]
