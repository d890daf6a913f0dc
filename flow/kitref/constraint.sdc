# Kit reference constraints

set clk_period 0.6

# virtual clock
create_clock -name vclk -period $clk_period

# ports
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.0531 [all_inputs]
set_load 0.00885 [all_outputs]
