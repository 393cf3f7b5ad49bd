current_design sar_ctrl

# CLOCK
# The stock flow takes its synthesis target from a line of exactly this form.
set clk_period 416.667
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The comparator clock leaves as clk gated by track, and the comparator strobes
# on its falling edge. The DAC controls are timed against that strobe.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational [get_ports cmp_clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Every port passes a kit stdcell at the analog boundary: sg13g2_buf_2 on clk
# and rst_n, the sg13g2_nand2_1 of the latch on cmp, and sg13g2_buf_2 or
# sg13g2_nand2b_2 inputs (2.6 fF at most) behind some 12 fF of wire on every output.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports cmp]
set_load 0.015 [all_outputs]

# COMPARATOR DECISION
# cmp settles at most 150 ns after the falling edge that strobes the comparator
# (a 0.4 mV input at slow_cold and the boundary nand2), and it cannot change
# before that edge, because the latch holds while cmp_clk is high.
set_input_delay -clock clk -clock_fall -max 150 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports cmp]

# RESET
# rst_n is asynchronous and its release is retimed by the two-flop synchronizer,
# so its recovery at the first stage is not a real path. Its route to the
# synchronizer is bounded to a few gate delays instead. It also forces track
# and cmp_clk high directly, and those paths keep the output delays below.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports rst_n]

# MODE INPUTS
# ant_count comes from the chip's logic on the same clock and is read at a rising edge, so it is
# timed like any synchronous input launched half a period earlier. en is asynchronous and retimed
# by its own two-flop synchronizer, so only its route to the first stage is bounded.
set_input_delay -clock clk -max 208 [get_ports {ant_count[*]}]
set_input_delay -clock clk -min 0 [get_ports {ant_count[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {en ant_count[*]}]
set_input_delay -clock clk 0 [get_ports en]
set_max_delay 10 -ignore_clock_latency -from [get_ports en] -to [get_pins -hierarchical en_sync*/D]
set_false_path -hold -from [get_ports en]

# DAC CONTROLS
# The array settles for 190 ns (7.6 time constants of 25 ns, 0.25 LSB) before
# the next strobe, so track, dp and dn must be out within 18 ns of the rising edge.
set_output_delay -clock cmp_clk -clock_fall -max 190 [get_ports {track dp[*] dn[*]}]
set_output_delay -clock cmp_clk -clock_fall -min 0 [get_ports {track dp[*] dn[*]}]

# CODE OUTPUTS
# The chip's logic takes code, tag, valid and ant_en on the next rising edge,
# with half a period left to reach it.
set_output_delay -clock clk -max 208 [get_ports {code[*] tag[*] ant_en[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {code[*] tag[*] ant_en[*] valid}]
