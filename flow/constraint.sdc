# Ducaz sequencer constraints

current_design ducaz_sequencer

# Define the 250 kHz clock
create_clock -name CLK -period 4000 [get_ports CLK]

# Budget the ports
# The ports face the phase driver's level shifters and 250 kHz system logic, whose
# own delays are a few tens of ns, so a fifth of the period on each side is a
# generous share for them, and a minimum of 0 times hold against a change at the edge.
set io_budget [expr 0.2 * 4000]
set data_inputs [all_inputs -no_clocks]
set_input_delay -max $io_budget -clock CLK $data_inputs
set_input_delay -min 0 -clock CLK $data_inputs
set_output_delay -max $io_budget -clock CLK [all_outputs]
set_output_delay -min 0 -clock CLK [all_outputs]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
