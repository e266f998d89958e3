# ---------------------------------------------------------------------------
# constraint.sdc    5 MHz clock and port timing of mekquadsigma_logic
# ---------------------------------------------------------------------------
set period 200.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# The bits settle about 20 ns after the rising edge (strobe plus latch), and
# change no earlier than 5 ns after it. The mode pin and offset words are
# static between records.
set data_inputs [get_ports {bits[*] osr_sel rst_n offset0[*] offset1[*] offset2[*] offset3[*]}]
set_input_delay -max 40.0 -clock clk $data_inputs
set_input_delay -min 5.0  -clock clk $data_inputs

set_output_delay -max 40.0 -clock clk [all_outputs]
set_output_delay -min 0.0  -clock clk [all_outputs]

set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]
