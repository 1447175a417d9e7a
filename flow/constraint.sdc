# Wake-up sequencer register constraints
current_design wake_sequencer_core

# Gated sample clock, 100 kHz
set clk_period 10000
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The always-on row drives the inputs, level shifter buffers load the outputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Registered outputs into the analog core
set outputs [get_ports {BIAS_EN TRACK_FORCE READY}]
set_output_delay -max [expr {0.2 * $clk_period}] -clock CLK $outputs
set_output_delay -min 0 -clock CLK $outputs

# PDL is asynchronous to the clock. Its rise resets the registers at once,
# and its fall follows PD's, which the clock gate's latch takes ahead of the
# two-flop synchroniser, so no path from it is timed.
set_false_path -from [get_ports PDL]
