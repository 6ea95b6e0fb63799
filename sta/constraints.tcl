# a virtual clock times every input-to-output path of the combinational design
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

set_input_transition $::env(VIEWS_INPUT_SLEW_NS) [all_inputs]
set_load $::env(VIEWS_OUTPUT_LOAD_PF) [all_outputs]
