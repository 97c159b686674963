# Lane logic constraints, times in ps and loads in fF

set tx_period   781.25
set rx_period   781.25
set word_period [expr {2 * $tx_period}]

# Clocks
create_clock -name tx_clk_word -period $tx_period [get_ports tx_clk_word]
create_clock -name rx_clk_word -period $rx_period [get_ports rx_clk_word]

# The divided clock starts at the core buffer behind the divider flop, because the
# tree builder fails on a flop output. The port has a buffer of its own beside it.
create_generated_clock -name word_clk -source [get_ports tx_clk_word] -divide_by 2 \
  [get_pins u_core_clk_buf/Y]

set_clock_uncertainty 10 [all_clocks]

# Derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# Core word ports, a fifth of the word period outside. The core side is clocked by the
# word_clk port, which leaves the divider through a buffer beside the core buffer, so
# these delays count from the clock at the core buffer output.
set word_reference [get_pins u_core_clk_buf/Y]
set word_inputs [get_ports {tx_word[*] reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -max [expr {0.2 * $word_period}] -clock word_clk -reference_pin $word_reference $word_inputs
set_input_delay -min 0 -clock word_clk -reference_pin $word_reference $word_inputs

set word_outputs [get_ports {rx_word[*] rx_valid reg_rdata[*] status[*] prbs_errors[*] code_errors[*]
  seg_en[*] park rep_park ref_level_even[*] ref_level_odd[*] ref_gain_even[*] ref_gain_odd[*]
  rep_delay[*] deskew[*]}]
set_output_delay -max [expr {0.2 * $word_period}] -clock word_clk -reference_pin $word_reference $word_outputs
set_output_delay -min 0 -clock word_clk -reference_pin $word_reference $word_outputs

# The serialiser loads tx_bits half a word period after the launching edge
set_output_delay -max [expr {0.5 * $tx_period}] -clock tx_clk_word [get_ports {tx_bits[*]}]
set_output_delay -min 0 -clock tx_clk_word [get_ports {tx_bits[*]}]

# The demultiplexer launches rx_bits on the rising edge of rx_clk_word
set_input_delay -max [expr {0.2 * $rx_period}] -clock rx_clk_word [get_ports {rx_bits[*]}]
set_input_delay -min 0 -clock rx_clk_word [get_ports {rx_bits[*]}]

# Reset is asserted asynchronously and released through two flops in each domain
set_false_path -from [get_ports reset_n]

# The RX and core clocks are mesochronous with an unknown phase. Only the FIFO crosses
# between them, with Gray pointers through two flops and storage read behind the pointer,
# so each crossing is held to one RX period of data path and has no hold check.
set_max_delay $rx_period -ignore_clock_latency -from [get_clocks rx_clk_word] -to [get_clocks word_clk]
set_max_delay $rx_period -ignore_clock_latency -from [get_clocks word_clk] -to [get_clocks rx_clk_word]
set_false_path -hold -from [get_clocks rx_clk_word] -to [get_clocks word_clk]
set_false_path -hold -from [get_clocks word_clk] -to [get_clocks rx_clk_word]
