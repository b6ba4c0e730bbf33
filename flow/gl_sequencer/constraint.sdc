# Sequencer timing constraints

current_design gl_sequencer

set clk_name clk
set clk_port_name clk
set clk_period 20.0
set clk_io_pct 0.2

# Create the 50 MHz clock
set clk_port [get_ports $clk_port_name]
create_clock -name $clk_name -period $clk_period $clk_port

# Budget the ports
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr $clk_period * $clk_io_pct] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]

# Derate every path by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
