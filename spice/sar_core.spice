.subckt sar_core vinp vinn vref avdd avss track cmp_clk
+ dp[8] dp[7] dp[6] dp[5] dp[4] dp[3] dp[2] dp[1] dp[0]
+ dn[8] dn[7] dn[6] dn[5] dn[4] dn[3] dn[2] dn[1] dn[0]
+ cmp

* BLOCKS
xgatep vinp top_p track avdd avss sample_tg
xgaten vinn top_n track avdd avss sample_tg
xarray top_p top_n botp[8] botp[7] botp[6] botp[5] botp[4] botp[3] botp[2] botp[1] botp[0]
+ botn[8] botn[7] botn[6] botn[5] botn[4] botn[3] botn[2] botn[1] botn[0] avss cdac
xdriver dp[8] dp[7] dp[6] dp[5] dp[4] dp[3] dp[2] dp[1] dp[0]
+ dn[8] dn[7] dn[6] dn[5] dn[4] dn[3] dn[2] dn[1] dn[0]
+ botp[8] botp[7] botp[6] botp[5] botp[4] botp[3] botp[2] botp[1] botp[0]
+ botn[8] botn[7] botn[6] botn[5] botn[4] botn[3] botn[2] botn[1] botn[0] vref avss cdac_driver
xcomparator late_p late_n cmp_clk outp outn avdd avss comparator
xlatch outp outn cmp avdd avss sr_latch
* Placed last, so that every block before it keeps its mismatch draw at a given seed.
xlate track top_p top_n late_p late_n botp[8] botp[7] botp[6] botp[5] botn[8] botn[7] botn[6] botn[5]
+ avdd avss late_join

* WIRES BETWEEN BLOCKS
* Every leaf is drawn and extracted on its own, so these estimate only the nets that join
* them, until the core is assembled.
xwire_gate_top_p top_p avss cparasitic c=1f
xwire_gate_top_n top_n avss cparasitic c=1f
xwire_vinp vinp avss cparasitic c=5f
xwire_vinn vinn avss cparasitic c=5f
xwire_track track avss cparasitic c=10f
xwire_botp8 botp[8] avss cparasitic c=8f
xwire_botp7 botp[7] avss cparasitic c=8f
xwire_botp6 botp[6] avss cparasitic c=8f
xwire_botp5 botp[5] avss cparasitic c=4f
xwire_botp4 botp[4] avss cparasitic c=4f
xwire_botp3 botp[3] avss cparasitic c=4f
xwire_botp2 botp[2] avss cparasitic c=4f
xwire_botp1 botp[1] avss cparasitic c=4f
xwire_botp0 botp[0] avss cparasitic c=4f
xwire_botn8 botn[8] avss cparasitic c=8f
xwire_botn7 botn[7] avss cparasitic c=8f
xwire_botn6 botn[6] avss cparasitic c=8f
xwire_botn5 botn[5] avss cparasitic c=4f
xwire_botn4 botn[4] avss cparasitic c=4f
xwire_botn3 botn[3] avss cparasitic c=4f
xwire_botn2 botn[2] avss cparasitic c=4f
xwire_botn1 botn[1] avss cparasitic c=4f
xwire_botn0 botn[0] avss cparasitic c=4f
xwire_dp8 dp[8] avss cparasitic c=2f
xwire_dp7 dp[7] avss cparasitic c=2f
xwire_dp6 dp[6] avss cparasitic c=2f
xwire_dp5 dp[5] avss cparasitic c=2f
xwire_dp4 dp[4] avss cparasitic c=2f
xwire_dp3 dp[3] avss cparasitic c=2f
xwire_dp2 dp[2] avss cparasitic c=2f
xwire_dp1 dp[1] avss cparasitic c=2f
xwire_dp0 dp[0] avss cparasitic c=2f
xwire_dn8 dn[8] avss cparasitic c=2f
xwire_dn7 dn[7] avss cparasitic c=2f
xwire_dn6 dn[6] avss cparasitic c=2f
xwire_dn5 dn[5] avss cparasitic c=2f
xwire_dn4 dn[4] avss cparasitic c=2f
xwire_dn3 dn[3] avss cparasitic c=2f
xwire_dn2 dn[2] avss cparasitic c=2f
xwire_dn1 dn[1] avss cparasitic c=2f
xwire_dn0 dn[0] avss cparasitic c=2f
xwire_join_p top_p avss cparasitic c=1f
xwire_join_n top_n avss cparasitic c=1f
xwire_comparator_p late_p avss cparasitic c=1.5f
xwire_comparator_n late_n avss cparasitic c=1.5f
xwire_late_botp8 botp[8] avss cparasitic c=2f
xwire_late_botp7 botp[7] avss cparasitic c=2f
xwire_late_botp6 botp[6] avss cparasitic c=2f
xwire_late_botp5 botp[5] avss cparasitic c=2f
xwire_late_botn8 botn[8] avss cparasitic c=2f
xwire_late_botn7 botn[7] avss cparasitic c=2f
xwire_late_botn6 botn[6] avss cparasitic c=2f
xwire_late_botn5 botn[5] avss cparasitic c=2f
xwire_cmp_clk cmp_clk avss cparasitic c=5f
xwire_outp outp avss cparasitic c=1f
xwire_outn outn avss cparasitic c=1f
xwire_cmp cmp avss cparasitic c=3f
.ends sar_core
