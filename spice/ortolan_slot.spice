.subckt ortolan_slot vinp vinn vref clk rst_n en ant_count1 ant_count0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 tag1 tag0 ant_en3 ant_en2 ant_en1 ant_en0 valid avdd dvdd avss dvss

* ANALOG CORE
xcore vinp vinn vref avdd avss track_a cmp_clk_a dp_a8 dp_a7 dp_a6 dp_a5 dp_a4 dp_a3 dp_a2 dp_a1 dp_a0 dn_a8 dn_a7 dn_a6 dn_a5 dn_a4 dn_a3 dn_a2 dn_a1 dn_a0 cmp sar_core

* LOGIC INPUTS
xin_clk clk_i clk dvdd dvss sg13g2_buf_2
xin_rst rst_n_i rst_n dvdd dvss sg13g2_buf_2
xin_en en_i en dvdd dvss sg13g2_buf_2
xin_count1 ant_count1_i ant_count1 dvdd dvss sg13g2_buf_2
xin_count0 ant_count0_i ant_count0 dvdd dvss sg13g2_buf_2
* cmp_n is held high while rst_n is low, so the logic input has a defined level even with the
* SR latch resting at its metastable point in the operating point.
xin_cmp cmp_n cmp rst_n_i dvdd dvss sg13g2_nand2_1

* CONVERSION CONTROL IN CO-SIMULATION
* Bridge edges and delays are set because XSPICE defaults to 1 ns. The logic adds no delay of its own, so
* the boundary stdcells carry the only delay into the core. The output pins come straight off the bridge.
* The input bridges read 30% and 70% of vdd, not one threshold: an input exactly at a single threshold
* flips the event side on every iteration, and at slow_cold a run stopped as cmp_n began to rise.
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so"
alogic_in [clk_i rst_n_i en_i ant_count1_i ant_count0_i cmp_n] [clk_d rst_n_d en_d ant_count1_d ant_count0_d cmp_n_d] to_logic
alogic [clk_d rst_n_d en_d ant_count1_d ant_count0_d cmp_n_d] [track_d cmp_clk_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d tag1_d tag0_d ant_en3_d ant_en2_d ant_en1_d ant_en0_d valid_d] sar_logic
alogic_drive [track_d cmp_clk_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d] [track_l cmp_clk_l dp8_l dp7_l dp6_l dp5_l dp4_l dp3_l dp2_l dp1_l dp0_l dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l] from_logic
alogic_pins [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d tag1_d tag0_d ant_en3_d ant_en2_d ant_en1_d ant_en0_d valid_d] [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 tag1 tag0 ant_en3 ant_en2 ant_en1 ant_en0 valid] from_logic

* LOGIC OUTPUTS TO THE CORE
* d_cosim drives its outputs low until the logic's first event, which leaves the top plates
* floating and the comparator evaluating equal inputs in the operating point. rst_n therefore
* forces tracking and comparator reset in the boundary cells themselves (Y = A_N | !B).
xout_track track_a track_l rst_n_i dvdd dvss sg13g2_nand2b_2
xout_cmp_clk cmp_clk_a cmp_clk_l rst_n_i dvdd dvss sg13g2_nand2b_2
xout_dp8 dp_a8 dp8_l dvdd dvss sg13g2_buf_2
xout_dp7 dp_a7 dp7_l dvdd dvss sg13g2_buf_2
xout_dp6 dp_a6 dp6_l dvdd dvss sg13g2_buf_2
xout_dp5 dp_a5 dp5_l dvdd dvss sg13g2_buf_2
xout_dp4 dp_a4 dp4_l dvdd dvss sg13g2_buf_2
xout_dp3 dp_a3 dp3_l dvdd dvss sg13g2_buf_2
xout_dp2 dp_a2 dp2_l dvdd dvss sg13g2_buf_2
xout_dp1 dp_a1 dp1_l dvdd dvss sg13g2_buf_2
xout_dp0 dp_a0 dp0_l dvdd dvss sg13g2_buf_2
xout_dn8 dn_a8 dn8_l dvdd dvss sg13g2_buf_2
xout_dn7 dn_a7 dn7_l dvdd dvss sg13g2_buf_2
xout_dn6 dn_a6 dn6_l dvdd dvss sg13g2_buf_2
xout_dn5 dn_a5 dn5_l dvdd dvss sg13g2_buf_2
xout_dn4 dn_a4 dn4_l dvdd dvss sg13g2_buf_2
xout_dn3 dn_a3 dn3_l dvdd dvss sg13g2_buf_2
xout_dn2 dn_a2 dn2_l dvdd dvss sg13g2_buf_2
xout_dn1 dn_a1 dn1_l dvdd dvss sg13g2_buf_2
xout_dn0 dn_a0 dn0_l dvdd dvss sg13g2_buf_2
.ends ortolan_slot
