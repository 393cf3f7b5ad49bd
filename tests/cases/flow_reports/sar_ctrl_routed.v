module sar_ctrl (clk,
    cmp,
    cmp_clk,
    en,
    rst_n,
    track,
    valid,
    ant_count,
    ant_en,
    code,
    dn,
    dp,
    tag);
 input clk;
 input cmp;
 output cmp_clk;
 input en;
 input rst_n;
 output track;
 output valid;
 input [1:0] ant_count;
 output [3:0] ant_en;
 output [9:0] code;
 output [8:0] dn;
 output [8:0] dp;
 output [1:0] tag;

 wire _000_;
 wire _001_;
 wire _002_;
 wire _003_;
 wire _004_;
 wire _005_;
 wire _006_;
 wire _007_;
 wire _008_;
 wire _009_;
 wire _010_;
 wire _011_;
 wire _012_;
 wire _013_;
 wire _014_;
 wire _015_;
 wire _016_;
 wire _017_;
 wire _018_;
 wire _019_;
 wire _020_;
 wire _021_;
 wire _022_;
 wire _023_;
 wire _024_;
 wire _025_;
 wire _026_;
 wire _027_;
 wire _028_;
 wire _029_;
 wire net42;
 wire _031_;
 wire _032_;
 wire _033_;
 wire _034_;
 wire _035_;
 wire _036_;
 wire _037_;
 wire _038_;
 wire _039_;
 wire _040_;
 wire _041_;
 wire _042_;
 wire _043_;
 wire _044_;
 wire _045_;
 wire _046_;
 wire _047_;
 wire _048_;
 wire _049_;
 wire _050_;
 wire _051_;
 wire net40;
 wire _053_;
 wire _054_;
 wire _055_;
 wire _056_;
 wire \bits[0]_clear_n ;
 wire \bits[0]_clk ;
 wire net31;
 wire net36;
 wire \bits[0]_gate_enable ;
 wire \bits[0]_gate_gclk ;
 wire net29;
 wire net35;
 wire \bits[1]_gate_enable ;
 wire \bits[1]_gate_gclk ;
 wire net16;
 wire net34;
 wire \bits[2]_gate_enable ;
 wire \bits[2]_gate_gclk ;
 wire net27;
 wire \bits[3]_gate_enable ;
 wire \bits[3]_gate_gclk ;
 wire \bits[4]_clk ;
 wire net41;
 wire net38;
 wire \bits[4]_gate_enable ;
 wire \bits[4]_gate_gclk ;
 wire net33;
 wire net39;
 wire \bits[5]_gate_enable ;
 wire \bits[5]_gate_gclk ;
 wire net32;
 wire net76;
 wire \bits[6]_gate_enable ;
 wire \bits[6]_gate_gclk ;
 wire clknet_0_clk;
 wire net37;
 wire \bits[7]_gate_enable ;
 wire \bits[7]_gate_gclk ;
 wire net28;
 wire net30;
 wire \bits[8]_gate_enable ;
 wire \bits[8]_gate_gclk ;
 wire clk_phase;
 wire clk_ring;
 wire clk_run;
 wire clk_word;
 wire \count_q[0] ;
 wire \count_q[1] ;
 wire \count_read[0] ;
 wire \count_read[1] ;
 wire \cycle[0] ;
 wire \cycle[1] ;
 wire \cycle[3] ;
 wire \en_sync[0] ;
 wire \en_sync[1] ;
 wire \enabled_antenna[0] ;
 wire \enabled_antenna[1] ;
 wire gate_early_enable;
 wire gate_late_enable;
 wire gate_phase_enable;
 wire gate_ring_enable;
 wire gate_run_enable;
 wire gate_word_enable;
 wire kept;
 wire \reset_sync[0] ;
 wire \reset_sync[1] ;
 wire \sample_tag[0] ;
 wire \sample_tag[1] ;
 wire stop;
 wire net;
 wire net43;
 wire net44;
 wire net45;
 wire net46;
 wire net47;
 wire net48;
 wire net49;
 wire net50;
 wire net51;
 wire net52;
 wire net53;
 wire net54;
 wire net55;
 wire net56;
 wire net57;
 wire net58;
 wire net59;
 wire net60;
 wire net61;
 wire net62;
 wire net63;
 wire net64;
 wire net65;
 wire net66;
 wire net67;
 wire net68;
 wire net69;
 wire net70;
 wire net71;
 wire net72;
 wire net73;
 wire net74;
 wire net75;

 sg13g2_nand2b_1 _059_ (.Y(_031_),
    .B(\cycle[0] ),
    .A_N(_012_));
 sg13g2_o21ai_1 _060_ (.B1(_031_),
    .Y(_032_),
    .A1(\cycle[3] ),
    .A2(\cycle[0] ));
 sg13g2_inv_1 _061_ (.Y(_033_),
    .A(kept));
 sg13g2_nand2_2 _062_ (.Y(_034_),
    .A(net65),
    .B(_012_));
 sg13g2_nor4_2 _063_ (.A(net29),
    .B(_033_),
    .C(net62),
    .Y(_001_),
    .D(_034_));
 sg13g2_nor3_1 _064_ (.A(net29),
    .B(net46),
    .C(_012_),
    .Y(_035_));
 sg13g2_a221oi_1 _065_ (.B2(stop),
    .C1(_035_),
    .B1(_001_),
    .A1(net29),
    .Y(_015_),
    .A2(_032_));
 sg13g2_or4_1 _066_ (.A(ant_en[3]),
    .B(ant_en[2]),
    .C(ant_en[1]),
    .D(_013_),
    .X(_036_));
 sg13g2_nor2b_1 _067_ (.A(net38),
    .B_N(net40),
    .Y(\count_read[1] ));
 sg13g2_nand3b_1 _068_ (.B(\count_q[1] ),
    .C(net39),
    .Y(_037_),
    .A_N(\count_q[0] ));
 sg13g2_nor2_1 _069_ (.A(_036_),
    .B(_037_),
    .Y(_014_));
 sg13g2_nand2b_1 _070_ (.Y(_038_),
    .B(_012_),
    .A_N(net71));
 sg13g2_nand2b_1 _071_ (.Y(_039_),
    .B(net65),
    .A_N(_012_));
 sg13g2_nand3_1 _072_ (.B(_038_),
    .C(_039_),
    .A(\cycle[1] ),
    .Y(_040_));
 sg13g2_o21ai_1 _073_ (.B1(_040_),
    .Y(_005_),
    .A1(\cycle[1] ),
    .A2(_038_));
 sg13g2_inv_1 _074_ (.Y(ant_en[0]),
    .A(_013_));
 sg13g2_inv_1 _075_ (.Y(_041_),
    .A(ant_en[1]));
 sg13g2_nand2b_1 _076_ (.Y(_042_),
    .B(ant_en[3]),
    .A_N(ant_en[2]));
 sg13g2_a21oi_1 _077_ (.A1(_041_),
    .A2(_042_),
    .Y(\enabled_antenna[0] ),
    .B1(ant_en[0]));
 sg13g2_nor2b_1 _078_ (.A(net40),
    .B_N(net38),
    .Y(\count_read[0] ));
 sg13g2_nor2_1 _079_ (.A(ant_en[3]),
    .B(ant_en[2]),
    .Y(_043_));
 sg13g2_nor3_1 _080_ (.A(ant_en[1]),
    .B(ant_en[0]),
    .C(_043_),
    .Y(\enabled_antenna[1] ));
 sg13g2_nand2b_2 _081_ (.Y(_044_),
    .B(net46),
    .A_N(\count_q[1] ));
 sg13g2_and2_1 _082_ (.A(ant_en[3]),
    .B(ant_en[2]),
    .X(_045_));
 sg13g2_xor2_1 _083_ (.B(net50),
    .A(net43),
    .X(_046_));
 sg13g2_nor4_2 _084_ (.A(\count_q[0] ),
    .B(net47),
    .C(_045_),
    .Y(_047_),
    .D(_046_));
 sg13g2_and4_1 _085_ (.A(ant_en[1]),
    .B(_013_),
    .C(_043_),
    .D(_047_),
    .X(_003_));
 sg13g2_nand3b_1 _086_ (.B(net38),
    .C(net43),
    .Y(_048_),
    .A_N(\count_q[0] ));
 sg13g2_xnor2_1 _087_ (.Y(_049_),
    .A(net38),
    .B(\count_q[0] ));
 sg13g2_nand2b_1 _088_ (.Y(_050_),
    .B(_049_),
    .A_N(net43));
 sg13g2_or2_1 _089_ (.X(_051_),
    .B(_044_),
    .A(_036_));
 sg13g2_a21oi_1 _090_ (.A1(net44),
    .A2(_050_),
    .Y(_002_),
    .B1(_051_));
 sg13g2_nor4_1 _092_ (.A(net29),
    .B(\en_sync[1] ),
    .C(valid),
    .D(_012_),
    .Y(_053_));
 sg13g2_nand2_1 _093_ (.Y(gate_run_enable),
    .A(net32),
    .B(_053_));
 sg13g2_inv_1 _094_ (.Y(_054_),
    .A(\cycle[3] ));
 sg13g2_nand2_1 _095_ (.Y(_055_),
    .A(_012_),
    .B(\cycle[0] ));
 sg13g2_nor2_1 _096_ (.A(_054_),
    .B(_055_),
    .Y(_056_));
 sg13g2_o21ai_1 _097_ (.B1(net52),
    .Y(gate_phase_enable),
    .A1(net29),
    .A2(_056_));
 sg13g2_nand2b_1 _098_ (.Y(gate_word_enable),
    .B(net32),
    .A_N(_001_));
 sg13g2_nand2_1 _099_ (.Y(_018_),
    .A(net57),
    .B(net62));
 sg13g2_o21ai_1 _100_ (.B1(net35),
    .Y(\bits[4]_gate_enable ),
    .A1(_039_),
    .A2(_018_));
 sg13g2_a21o_1 _101_ (.A2(_054_),
    .A1(\cycle[1] ),
    .B1(\bits[4]_gate_enable ),
    .X(gate_early_enable));
 sg13g2_nand2b_1 _102_ (.Y(_019_),
    .B(net57),
    .A_N(net66));
 sg13g2_a21oi_1 _103_ (.A1(_055_),
    .A2(_019_),
    .Y(_020_),
    .B1(_054_));
 sg13g2_nand2b_1 _104_ (.Y(gate_late_enable),
    .B(net36),
    .A_N(_020_));
 sg13g2_o21ai_1 _105_ (.B1(net35),
    .Y(\bits[8]_gate_enable ),
    .A1(net72),
    .A2(net58));
 sg13g2_nor3_1 _106_ (.A(_033_),
    .B(_038_),
    .C(_018_),
    .Y(_021_));
 sg13g2_nand2b_1 _107_ (.Y(gate_ring_enable),
    .B(net36),
    .A_N(_021_));
 sg13g2_nand2_1 _108_ (.Y(track),
    .A(rst_n),
    .B(_011_));
 sg13g2_or2_1 _109_ (.X(cmp_clk),
    .B(track),
    .A(clknet_0_clk));
 sg13g2_and2_1 _110_ (.A(net52),
    .B(_011_),
    .X(\bits[0]_clear_n ));
 sg13g2_nand2b_1 _111_ (.Y(_022_),
    .B(net62),
    .A_N(net57));
 sg13g2_o21ai_1 _112_ (.B1(net36),
    .Y(\bits[0]_gate_enable ),
    .A1(_034_),
    .A2(_022_));
 sg13g2_o21ai_1 _113_ (.B1(net35),
    .Y(\bits[1]_gate_enable ),
    .A1(_034_),
    .A2(_018_));
 sg13g2_o21ai_1 _114_ (.B1(net36),
    .Y(\bits[2]_gate_enable ),
    .A1(_034_),
    .A2(_019_));
 sg13g2_o21ai_1 _115_ (.B1(net36),
    .Y(\bits[3]_gate_enable ),
    .A1(_039_),
    .A2(_019_));
 sg13g2_or2_1 _116_ (.X(_023_),
    .B(net68),
    .A(net65));
 sg13g2_o21ai_1 _117_ (.B1(net35),
    .Y(\bits[5]_gate_enable ),
    .A1(_018_),
    .A2(_023_));
 sg13g2_o21ai_1 _118_ (.B1(net35),
    .Y(\bits[6]_gate_enable ),
    .A1(_019_),
    .A2(_023_));
 sg13g2_o21ai_1 _119_ (.B1(net35),
    .Y(\bits[7]_gate_enable ),
    .A1(net72),
    .A2(_019_));
 sg13g2_nand2b_1 _120_ (.Y(_009_),
    .B(_055_),
    .A_N(net29));
 sg13g2_nand2_1 _121_ (.Y(_024_),
    .A(_054_),
    .B(_031_));
 sg13g2_a21o_1 _122_ (.A2(_024_),
    .A1(net29),
    .B1(_056_),
    .X(_007_));
 sg13g2_and4_1 _123_ (.A(ant_en[2]),
    .B(_041_),
    .C(_013_),
    .D(_047_),
    .X(_004_));
 sg13g2_inv_1 _124_ (.Y(_025_),
    .A(_010_));
 sg13g2_o21ai_1 _125_ (.B1(kept),
    .Y(_026_),
    .A1(stop),
    .A2(_025_));
 sg13g2_nor3_1 _126_ (.A(net29),
    .B(\cycle[0] ),
    .C(_034_),
    .Y(_027_));
 sg13g2_mux2_1 _127_ (.A0(kept),
    .A1(_026_),
    .S(_027_),
    .X(_017_));
 sg13g2_inv_1 _128_ (.Y(_008_),
    .A(net16));
 sg13g2_xnor2_1 _129_ (.Y(_028_),
    .A(ant_en[2]),
    .B(ant_en[1]));
 sg13g2_or4_1 _130_ (.A(ant_en[3]),
    .B(ant_en[0]),
    .C(net41),
    .D(_028_),
    .X(_029_));
 sg13g2_a221oi_1 _131_ (.B2(_036_),
    .C1(net47),
    .B1(_029_),
    .A1(net44),
    .Y(_016_),
    .A2(_050_));
 sg13g2_nor2b_1 _132_ (.A(_056_),
    .B_N(_009_),
    .Y(_006_));
 sg13g2_inv_1 _133_ (.Y(_000_),
    .A(net46));
 sg13g2_dfrbpq_1 \ant_en[0]$_DFF_PN1_  (.RESET_B(net30),
    .D(net48),
    .Q(_013_),
    .CLK(clk_ring));
 sg13g2_dfrbpq_1 \ant_en[1]$_DFF_PN0_  (.RESET_B(net30),
    .D(net45),
    .Q(ant_en[1]),
    .CLK(clk_ring));
 sg13g2_dfrbpq_1 \ant_en[2]$_DFF_PN0_  (.RESET_B(net30),
    .D(_003_),
    .Q(ant_en[2]),
    .CLK(clk_ring));
 sg13g2_dfrbpq_1 \ant_en[3]$_DFF_PN0_  (.RESET_B(net30),
    .D(_004_),
    .Q(ant_en[3]),
    .CLK(clk_ring));
 sg13g2_dfrbpq_1 \bits[0]_dn$_DFF_PN0_  (.RESET_B(\bits[0]_clear_n ),
    .D(net37),
    .Q(dn[0]),
    .CLK(\bits[0]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[0]_dp$_DFF_PN0_  (.RESET_B(\bits[0]_clear_n ),
    .D(net16),
    .Q(dp[0]),
    .CLK(\bits[0]_gate_gclk ));
 sg13g2_lgcp_1 \bits[0]_gate_latch_and  (.GATE(\bits[0]_gate_enable ),
    .CLK(\bits[0]_clk ),
    .GCLK(\bits[0]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[1]_dn$_DFF_PN0_  (.RESET_B(net28),
    .D(net37),
    .Q(dn[1]),
    .CLK(\bits[1]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[1]_dp$_DFF_PN0_  (.RESET_B(net28),
    .D(net16),
    .Q(dp[1]),
    .CLK(\bits[1]_gate_gclk ));
 sg13g2_lgcp_1 \bits[1]_gate_latch_and  (.GATE(\bits[1]_gate_enable ),
    .CLK(\bits[0]_clk ),
    .GCLK(\bits[1]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[2]_dn$_DFF_PN0_  (.RESET_B(\bits[0]_clear_n ),
    .D(net37),
    .Q(dn[2]),
    .CLK(\bits[2]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[2]_dp$_DFF_PN0_  (.RESET_B(\bits[0]_clear_n ),
    .D(net16),
    .Q(dp[2]),
    .CLK(\bits[2]_gate_gclk ));
 sg13g2_lgcp_1 \bits[2]_gate_latch_and  (.GATE(\bits[2]_gate_enable ),
    .CLK(\bits[0]_clk ),
    .GCLK(\bits[2]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[3]_dn$_DFF_PN0_  (.RESET_B(\bits[0]_clear_n ),
    .D(net37),
    .Q(dn[3]),
    .CLK(\bits[3]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[3]_dp$_DFF_PN0_  (.RESET_B(net28),
    .D(cmp),
    .Q(dp[3]),
    .CLK(\bits[3]_gate_gclk ));
 sg13g2_lgcp_1 \bits[3]_gate_latch_and  (.GATE(\bits[3]_gate_enable ),
    .CLK(\bits[0]_clk ),
    .GCLK(\bits[3]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[4]_dn$_DFF_PN0_  (.RESET_B(net27),
    .D(_008_),
    .Q(dn[4]),
    .CLK(\bits[4]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[4]_dp$_DFF_PN0_  (.RESET_B(net27),
    .D(net16),
    .Q(dp[4]),
    .CLK(\bits[4]_gate_gclk ));
 sg13g2_lgcp_1 \bits[4]_gate_latch_and  (.GATE(\bits[4]_gate_enable ),
    .CLK(\bits[4]_clk ),
    .GCLK(\bits[4]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[5]_dn$_DFF_PN0_  (.RESET_B(net27),
    .D(_008_),
    .Q(dn[5]),
    .CLK(\bits[5]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[5]_dp$_DFF_PN0_  (.RESET_B(net27),
    .D(net16),
    .Q(dp[5]),
    .CLK(\bits[5]_gate_gclk ));
 sg13g2_lgcp_1 \bits[5]_gate_latch_and  (.GATE(\bits[5]_gate_enable ),
    .CLK(\bits[4]_clk ),
    .GCLK(\bits[5]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[6]_dn$_DFF_PN0_  (.RESET_B(net27),
    .D(net37),
    .Q(dn[6]),
    .CLK(\bits[6]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[6]_dp$_DFF_PN0_  (.RESET_B(net27),
    .D(cmp),
    .Q(dp[6]),
    .CLK(\bits[6]_gate_gclk ));
 sg13g2_lgcp_1 \bits[6]_gate_latch_and  (.GATE(\bits[6]_gate_enable ),
    .CLK(\bits[4]_clk ),
    .GCLK(\bits[6]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[7]_dn$_DFF_PN0_  (.RESET_B(net28),
    .D(net37),
    .Q(dn[7]),
    .CLK(\bits[7]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[7]_dp$_DFF_PN0_  (.RESET_B(net28),
    .D(cmp),
    .Q(dp[7]),
    .CLK(\bits[7]_gate_gclk ));
 sg13g2_lgcp_1 \bits[7]_gate_latch_and  (.GATE(\bits[7]_gate_enable ),
    .CLK(\bits[4]_clk ),
    .GCLK(\bits[7]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[8]_dn$_DFF_PN0_  (.RESET_B(net27),
    .D(_008_),
    .Q(dn[8]),
    .CLK(\bits[8]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[8]_dp$_DFF_PN0_  (.RESET_B(net27),
    .D(net16),
    .Q(dp[8]),
    .CLK(\bits[8]_gate_gclk ));
 sg13g2_lgcp_1 \bits[8]_gate_latch_and  (.GATE(\bits[8]_gate_enable ),
    .CLK(\bits[4]_clk ),
    .GCLK(\bits[8]_gate_gclk ));
 sg13g2_dfrbpq_1 \blank_next$_DFF_PN1_  (.RESET_B(net31),
    .D(_014_),
    .Q(_010_),
    .CLK(clk_ring));
 sg13g2_buf_1 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_dfrbpq_1 \code[0]$_DFF_PN0_  (.RESET_B(net33),
    .D(net16),
    .Q(code[0]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \code[1]$_DFF_PN0_  (.RESET_B(net34),
    .D(net56),
    .Q(code[1]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \code[2]$_DFF_PN0_  (.RESET_B(net34),
    .D(net54),
    .Q(code[2]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \code[3]$_DFF_PN0_  (.RESET_B(net34),
    .D(net53),
    .Q(code[3]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \code[4]$_DFF_PN0_  (.RESET_B(net34),
    .D(net55),
    .Q(code[4]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \code[5]$_DFF_PN0_  (.RESET_B(net33),
    .D(net60),
    .Q(code[5]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \code[6]$_DFF_PN0_  (.RESET_B(net33),
    .D(net67),
    .Q(code[6]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \code[7]$_DFF_PN0_  (.RESET_B(net33),
    .D(net61),
    .Q(code[7]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \code[8]$_DFF_PN0_  (.RESET_B(net34),
    .D(net59),
    .Q(code[8]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \code[9]$_DFF_PN0_  (.RESET_B(net33),
    .D(net64),
    .Q(code[9]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \count_q[0]$_DFF_PN0_  (.RESET_B(net31),
    .D(net41),
    .Q(\count_q[0] ),
    .CLK(clk_ring));
 sg13g2_dfrbpq_1 \count_q[1]$_DFF_PN0_  (.RESET_B(net31),
    .D(net39),
    .Q(\count_q[1] ),
    .CLK(clk_ring));
 sg13g2_dfrbpq_1 \cycle[0]$_DFF_PN0_  (.RESET_B(net36),
    .D(_005_),
    .Q(\cycle[0] ),
    .CLK(clk_run));
 sg13g2_dfrbpq_1 \cycle[1]$_DFF_PN0_  (.RESET_B(net52),
    .D(_006_),
    .Q(\cycle[1] ),
    .CLK(clk_run));
 sg13g2_dfrbpq_1 \cycle[2]$_DFF_PN1_  (.RESET_B(net32),
    .D(_015_),
    .Q(_012_),
    .CLK(clk_run));
 sg13g2_dfrbpq_1 \cycle[3]$_DFF_PN0_  (.RESET_B(net52),
    .D(_007_),
    .Q(\cycle[3] ),
    .CLK(clk_run));
 sg13g2_dfrbpq_1 \en_sync[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(en),
    .Q(\en_sync[0] ),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \en_sync[1]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(net69),
    .Q(\en_sync[1] ),
    .CLK(clknet_0_clk));
 sg13g2_buf_1 fanout17 (.A(cmp),
    .X(net16));
 sg13g2_lgcp_1 gate_early_latch_and (.GATE(gate_early_enable),
    .CLK(clk_run),
    .GCLK(\bits[4]_clk ));
 sg13g2_lgcp_1 gate_late_latch_and (.GATE(gate_late_enable),
    .CLK(clk_run),
    .GCLK(\bits[0]_clk ));
 sg13g2_lgcp_1 gate_phase_latch_and (.GATE(gate_phase_enable),
    .CLK(clk_run),
    .GCLK(clk_phase));
 sg13g2_lgcp_1 gate_ring_latch_and (.GATE(gate_ring_enable),
    .CLK(\bits[4]_clk ),
    .GCLK(clk_ring));
 sg13g2_lgcp_1 gate_run_latch_and (.GATE(gate_run_enable),
    .CLK(clknet_0_clk),
    .GCLK(clk_run));
 sg13g2_lgcp_1 gate_word_latch_and (.GATE(gate_word_enable),
    .CLK(clk_phase),
    .GCLK(clk_word));
 sg13g2_dlygate4sd3_1 hold39 (.A(net49),
    .X(net38));
 sg13g2_dlygate4sd3_1 hold40 (.A(\count_read[1] ),
    .X(net39));
 sg13g2_dlygate4sd3_1 hold41 (.A(net42),
    .X(net40));
 sg13g2_dlygate4sd3_1 hold42 (.A(\count_read[0] ),
    .X(net41));
 sg13g2_dlygate4sd3_1 hold43 (.A(net75),
    .X(net42));
 sg13g2_dlygate4sd3_1 hold44 (.A(net40),
    .X(net43));
 sg13g2_dlygate4sd3_1 hold45 (.A(_048_),
    .X(net44));
 sg13g2_dlygate4sd3_1 hold46 (.A(_002_),
    .X(net45));
 sg13g2_dlygate4sd3_1 hold47 (.A(net51),
    .X(net46));
 sg13g2_dlygate4sd3_1 hold48 (.A(_044_),
    .X(net47));
 sg13g2_dlygate4sd3_1 hold49 (.A(_016_),
    .X(net48));
 sg13g2_dlygate4sd3_1 hold50 (.A(net76),
    .X(net49));
 sg13g2_dlygate4sd3_1 hold51 (.A(net38),
    .X(net50));
 sg13g2_dlygate4sd3_1 hold52 (.A(\en_sync[1] ),
    .X(net51));
 sg13g2_dlygate4sd3_1 hold53 (.A(\reset_sync[1] ),
    .X(net52));
 sg13g2_dlygate4sd3_1 hold54 (.A(dp[2]),
    .X(net53));
 sg13g2_dlygate4sd3_1 hold55 (.A(dp[1]),
    .X(net54));
 sg13g2_dlygate4sd3_1 hold56 (.A(dp[3]),
    .X(net55));
 sg13g2_dlygate4sd3_1 hold57 (.A(dp[0]),
    .X(net56));
 sg13g2_dlygate4sd3_1 hold58 (.A(\cycle[1] ),
    .X(net57));
 sg13g2_dlygate4sd3_1 hold59 (.A(_018_),
    .X(net58));
 sg13g2_dlygate4sd3_1 hold60 (.A(dp[7]),
    .X(net59));
 sg13g2_dlygate4sd3_1 hold61 (.A(dp[4]),
    .X(net60));
 sg13g2_dlygate4sd3_1 hold62 (.A(dp[6]),
    .X(net61));
 sg13g2_dlygate4sd3_1 hold63 (.A(\cycle[0] ),
    .X(net62));
 sg13g2_dlygate4sd3_1 hold64 (.A(_001_),
    .X(net63));
 sg13g2_dlygate4sd3_1 hold65 (.A(dp[8]),
    .X(net64));
 sg13g2_dlygate4sd3_1 hold66 (.A(\cycle[3] ),
    .X(net65));
 sg13g2_dlygate4sd3_1 hold67 (.A(\cycle[0] ),
    .X(net66));
 sg13g2_dlygate4sd3_1 hold68 (.A(dp[5]),
    .X(net67));
 sg13g2_dlygate4sd3_1 hold69 (.A(_012_),
    .X(net68));
 sg13g2_dlygate4sd3_1 hold70 (.A(\en_sync[0] ),
    .X(net69));
 sg13g2_dlygate4sd3_1 hold71 (.A(\reset_sync[0] ),
    .X(net70));
 sg13g2_dlygate4sd3_1 hold72 (.A(\cycle[3] ),
    .X(net71));
 sg13g2_dlygate4sd3_1 hold73 (.A(_038_),
    .X(net72));
 sg13g2_dlygate4sd3_1 hold74 (.A(\sample_tag[0] ),
    .X(net73));
 sg13g2_dlygate4sd3_1 hold75 (.A(\sample_tag[1] ),
    .X(net74));
 sg13g2_dlygate4sd3_1 hold76 (.A(ant_count[1]),
    .X(net75));
 sg13g2_dlygate4sd3_1 hold77 (.A(ant_count[0]),
    .X(net76));
 sg13g2_dfrbpq_1 \kept$_DFFE_PN0P_  (.RESET_B(net32),
    .D(_017_),
    .Q(kept),
    .CLK(clk_phase));
 sg13g2_buf_1 place28 (.A(net28),
    .X(net27));
 sg13g2_buf_1 place29 (.A(\bits[0]_clear_n ),
    .X(net28));
 sg13g2_buf_1 place30 (.A(\cycle[1] ),
    .X(net29));
 sg13g2_buf_1 place31 (.A(net31),
    .X(net30));
 sg13g2_buf_1 place32 (.A(net32),
    .X(net31));
 sg13g2_buf_1 place33 (.A(net52),
    .X(net32));
 sg13g2_buf_1 place34 (.A(net34),
    .X(net33));
 sg13g2_buf_1 place35 (.A(net35),
    .X(net34));
 sg13g2_buf_1 place36 (.A(net36),
    .X(net35));
 sg13g2_buf_1 place37 (.A(net52),
    .X(net36));
 sg13g2_buf_1 place38 (.A(_008_),
    .X(net37));
 sg13g2_dfrbpq_1 \reset_sync[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(net),
    .Q(\reset_sync[0] ),
    .CLK(clknet_0_clk));
 sg13g2_tiehi \reset_sync[0]$_DFF_PN0__1  (.L_HI(net));
 sg13g2_dfrbpq_1 \reset_sync[1]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(net70),
    .Q(\reset_sync[1] ),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \sample_tag[0]$_DFF_PN0_  (.RESET_B(net30),
    .D(\enabled_antenna[0] ),
    .Q(\sample_tag[0] ),
    .CLK(clk_ring));
 sg13g2_dfrbpq_1 \sample_tag[1]$_DFF_PN0_  (.RESET_B(net30),
    .D(\enabled_antenna[1] ),
    .Q(\sample_tag[1] ),
    .CLK(clk_ring));
 sg13g2_dfrbpq_1 \stop$_DFF_PN0_  (.RESET_B(net31),
    .D(_000_),
    .Q(stop),
    .CLK(clk_ring));
 sg13g2_dfrbpq_1 \tag[0]$_DFF_PN0_  (.RESET_B(net30),
    .D(net73),
    .Q(tag[0]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \tag[1]$_DFF_PN0_  (.RESET_B(net30),
    .D(net74),
    .Q(tag[1]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \track_q$_DFF_PN1_  (.RESET_B(net52),
    .D(_009_),
    .Q(_011_),
    .CLK(clk_phase));
 sg13g2_dfrbpq_1 \valid$_DFF_PN0_  (.RESET_B(net32),
    .D(net63),
    .Q(valid),
    .CLK(clk_phase));
endmodule
