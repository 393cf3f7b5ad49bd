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
 wire _030_;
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
 wire _051_;
 wire _052_;
 wire _053_;
 wire _054_;
 wire _055_;
 wire _056_;
 wire _057_;
 wire net38;
 wire _059_;
 wire _060_;
 wire \bits[0]_clear_n ;
 wire \bits[0]_clk ;
 wire net32;
 wire clknet_0_clk;
 wire \bits[0]_gate_enable ;
 wire \bits[0]_gate_gclk ;
 wire net30;
 wire net34;
 wire \bits[1]_gate_enable ;
 wire \bits[1]_gate_gclk ;
 wire net16;
 wire net43;
 wire \bits[2]_gate_enable ;
 wire \bits[2]_gate_gclk ;
 wire net28;
 wire net37;
 wire \bits[3]_gate_enable ;
 wire \bits[3]_gate_gclk ;
 wire \bits[4]_clk ;
 wire net44;
 wire net41;
 wire \bits[4]_gate_enable ;
 wire \bits[4]_gate_gclk ;
 wire net36;
 wire net39;
 wire \bits[5]_gate_enable ;
 wire \bits[5]_gate_gclk ;
 wire net35;
 wire \bits[6]_gate_enable ;
 wire \bits[6]_gate_gclk ;
 wire net33;
 wire net40;
 wire \bits[7]_gate_enable ;
 wire \bits[7]_gate_gclk ;
 wire net29;
 wire net31;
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
 wire net42;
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

 sg13g2_inv_1 _062_ (.Y(_036_),
    .A(ant_en[2]));
 sg13g2_nand2b_1 _063_ (.Y(_037_),
    .B(net39),
    .A_N(net41));
 sg13g2_nand4_1 _064_ (.B(_036_),
    .C(_012_),
    .A(ant_en[1]),
    .Y(_038_),
    .D(net42));
 sg13g2_inv_1 _065_ (.Y(ant_en[0]),
    .A(_012_));
 sg13g2_nand2_1 _066_ (.Y(_039_),
    .A(_036_),
    .B(ant_en[0]));
 sg13g2_nand3_1 _067_ (.B(_012_),
    .C(net42),
    .A(ant_en[2]),
    .Y(_040_));
 sg13g2_a21o_1 _068_ (.A2(_040_),
    .A1(_039_),
    .B1(ant_en[1]),
    .X(_041_));
 sg13g2_xor2_1 _069_ (.B(\count_q[0] ),
    .A(net45),
    .X(_042_));
 sg13g2_nand3b_1 _070_ (.B(net45),
    .C(net48),
    .Y(_043_),
    .A_N(\count_q[0] ));
 sg13g2_o21ai_1 _071_ (.B1(_043_),
    .Y(_044_),
    .A1(net48),
    .A2(_042_));
 sg13g2_inv_1 _072_ (.Y(_000_),
    .A(net51));
 sg13g2_nor3_1 _073_ (.A(ant_en[3]),
    .B(_000_),
    .C(\count_q[1] ),
    .Y(_045_));
 sg13g2_nand2_2 _074_ (.Y(_046_),
    .A(_044_),
    .B(_045_));
 sg13g2_a21oi_1 _075_ (.A1(_038_),
    .A2(_041_),
    .Y(_015_),
    .B1(net49));
 sg13g2_nor2b_1 _076_ (.A(net45),
    .B_N(net41),
    .Y(\count_read[1] ));
 sg13g2_nor2b_1 _077_ (.A(\count_q[0] ),
    .B_N(\count_q[1] ),
    .Y(_047_));
 sg13g2_and2_1 _078_ (.A(net40),
    .B(_047_),
    .X(_014_));
 sg13g2_nor2_1 _079_ (.A(net49),
    .B(_038_),
    .Y(_003_));
 sg13g2_nor3_1 _080_ (.A(ant_en[1]),
    .B(net49),
    .C(_039_),
    .Y(_002_));
 sg13g2_inv_1 _081_ (.Y(\count_read[0] ),
    .A(net42));
 sg13g2_nand2_2 _082_ (.Y(_048_),
    .A(\cycle[3] ),
    .B(_013_));
 sg13g2_nor3_2 _083_ (.A(\cycle[0] ),
    .B(net30),
    .C(_048_),
    .Y(_049_));
 sg13g2_and2_2 _084_ (.A(kept),
    .B(_049_),
    .X(_001_));
 sg13g2_a21oi_1 _086_ (.A1(\cycle[0] ),
    .A2(_013_),
    .Y(_051_),
    .B1(net60));
 sg13g2_inv_1 _087_ (.Y(_009_),
    .A(_051_));
 sg13g2_inv_1 _088_ (.Y(_052_),
    .A(_013_));
 sg13g2_nand2_1 _089_ (.Y(_053_),
    .A(\cycle[0] ),
    .B(_052_));
 sg13g2_o21ai_1 _090_ (.B1(_053_),
    .Y(_054_),
    .A1(\cycle[0] ),
    .A2(\cycle[3] ));
 sg13g2_nor3_1 _091_ (.A(\cycle[1] ),
    .B(net51),
    .C(_013_),
    .Y(_055_));
 sg13g2_a221oi_1 _092_ (.B2(\cycle[1] ),
    .C1(_055_),
    .B1(_054_),
    .A1(stop),
    .Y(_016_),
    .A2(_001_));
 sg13g2_inv_1 _093_ (.Y(_056_),
    .A(\cycle[0] ));
 sg13g2_nor2_1 _094_ (.A(_056_),
    .B(_048_),
    .Y(_057_));
 sg13g2_nor2_1 _095_ (.A(_051_),
    .B(_057_),
    .Y(_006_));
 sg13g2_nor4_1 _097_ (.A(\cycle[1] ),
    .B(\en_sync[1] ),
    .C(valid),
    .D(_013_),
    .Y(_059_));
 sg13g2_nand2_1 _098_ (.Y(gate_run_enable),
    .A(net33),
    .B(_059_));
 sg13g2_o21ai_1 _099_ (.B1(net54),
    .Y(gate_phase_enable),
    .A1(\cycle[1] ),
    .A2(_057_));
 sg13g2_nand2b_1 _100_ (.Y(gate_word_enable),
    .B(net33),
    .A_N(_001_));
 sg13g2_nand2_1 _101_ (.Y(_060_),
    .A(\cycle[0] ),
    .B(net30));
 sg13g2_nand2_1 _102_ (.Y(_018_),
    .A(net69),
    .B(_052_));
 sg13g2_o21ai_1 _103_ (.B1(net34),
    .Y(\bits[4]_gate_enable ),
    .A1(_060_),
    .A2(_018_));
 sg13g2_inv_1 _104_ (.Y(_019_),
    .A(net30));
 sg13g2_a21oi_1 _105_ (.A1(\cycle[3] ),
    .A2(_053_),
    .Y(_020_),
    .B1(_019_));
 sg13g2_nand2b_1 _106_ (.Y(gate_early_enable),
    .B(net37),
    .A_N(_020_));
 sg13g2_nand2b_1 _107_ (.Y(_021_),
    .B(net30),
    .A_N(\cycle[0] ));
 sg13g2_o21ai_1 _108_ (.B1(_021_),
    .Y(_022_),
    .A1(_056_),
    .A2(_052_));
 sg13g2_nand2_1 _109_ (.Y(_023_),
    .A(\cycle[3] ),
    .B(_022_));
 sg13g2_nand2_1 _110_ (.Y(gate_late_enable),
    .A(net37),
    .B(_023_));
 sg13g2_nand2b_1 _111_ (.Y(_024_),
    .B(net68),
    .A_N(\cycle[3] ));
 sg13g2_o21ai_1 _112_ (.B1(net34),
    .Y(\bits[8]_gate_enable ),
    .A1(_060_),
    .A2(_024_));
 sg13g2_nor2_1 _113_ (.A(_060_),
    .B(_024_),
    .Y(_025_));
 sg13g2_nand2_1 _114_ (.Y(_026_),
    .A(net55),
    .B(_025_));
 sg13g2_nand2_1 _115_ (.Y(gate_ring_enable),
    .A(net37),
    .B(_026_));
 sg13g2_nand2_1 _116_ (.Y(track),
    .A(rst_n),
    .B(_011_));
 sg13g2_or2_1 _117_ (.X(cmp_clk),
    .B(track),
    .A(clknet_0_clk));
 sg13g2_and2_1 _118_ (.A(net54),
    .B(_011_),
    .X(\bits[0]_clear_n ));
 sg13g2_nand2_1 _119_ (.Y(_027_),
    .A(_019_),
    .B(_057_));
 sg13g2_nand2_1 _120_ (.Y(\bits[0]_gate_enable ),
    .A(net37),
    .B(_027_));
 sg13g2_o21ai_1 _121_ (.B1(net34),
    .Y(\bits[1]_gate_enable ),
    .A1(_048_),
    .A2(_060_));
 sg13g2_o21ai_1 _122_ (.B1(net34),
    .Y(\bits[2]_gate_enable ),
    .A1(_048_),
    .A2(_021_));
 sg13g2_o21ai_1 _123_ (.B1(net34),
    .Y(\bits[3]_gate_enable ),
    .A1(_018_),
    .A2(_021_));
 sg13g2_or2_2 _124_ (.X(_028_),
    .B(net68),
    .A(net69));
 sg13g2_o21ai_1 _125_ (.B1(net34),
    .Y(\bits[5]_gate_enable ),
    .A1(_060_),
    .A2(_028_));
 sg13g2_o21ai_1 _126_ (.B1(net34),
    .Y(\bits[6]_gate_enable ),
    .A1(_021_),
    .A2(_028_));
 sg13g2_o21ai_1 _127_ (.B1(net34),
    .Y(\bits[7]_gate_enable ),
    .A1(_021_),
    .A2(_024_));
 sg13g2_o21ai_1 _128_ (.B1(_048_),
    .Y(_029_),
    .A1(_019_),
    .A2(_013_));
 sg13g2_a22oi_1 _129_ (.Y(_030_),
    .B1(_029_),
    .B2(\cycle[0] ),
    .A2(\cycle[3] ),
    .A1(\cycle[1] ));
 sg13g2_inv_1 _130_ (.Y(_007_),
    .A(_030_));
 sg13g2_nor3_1 _131_ (.A(ant_en[1]),
    .B(net49),
    .C(_040_),
    .Y(_004_));
 sg13g2_inv_1 _132_ (.Y(_031_),
    .A(_010_));
 sg13g2_o21ai_1 _133_ (.B1(kept),
    .Y(_032_),
    .A1(stop),
    .A2(_031_));
 sg13g2_mux2_2 _134_ (.A0(kept),
    .A1(_032_),
    .S(_049_),
    .X(_017_));
 sg13g2_inv_1 _135_ (.Y(_008_),
    .A(net16));
 sg13g2_nor2_1 _136_ (.A(ant_en[3]),
    .B(ant_en[2]),
    .Y(_033_));
 sg13g2_nor3_1 _137_ (.A(ant_en[1]),
    .B(ant_en[0]),
    .C(_033_),
    .Y(\enabled_antenna[1] ));
 sg13g2_a21oi_1 _138_ (.A1(ant_en[3]),
    .A2(_036_),
    .Y(_034_),
    .B1(ant_en[1]));
 sg13g2_nor2_1 _139_ (.A(ant_en[0]),
    .B(_034_),
    .Y(\enabled_antenna[0] ));
 sg13g2_nand3_1 _140_ (.B(_018_),
    .C(_024_),
    .A(net30),
    .Y(_035_));
 sg13g2_o21ai_1 _141_ (.B1(_035_),
    .Y(_005_),
    .A1(net30),
    .A2(_024_));
 sg13g2_dfrbpq_1 \ant_en[0]$_DFF_PN1_  (.RESET_B(net31),
    .D(_015_),
    .Q(_012_),
    .CLK(clk_ring));
 sg13g2_dfrbpq_1 \ant_en[1]$_DFF_PN0_  (.RESET_B(net31),
    .D(_002_),
    .Q(ant_en[1]),
    .CLK(clk_ring));
 sg13g2_dfrbpq_1 \ant_en[2]$_DFF_PN0_  (.RESET_B(net31),
    .D(net50),
    .Q(ant_en[2]),
    .CLK(clk_ring));
 sg13g2_dfrbpq_1 \ant_en[3]$_DFF_PN0_  (.RESET_B(net31),
    .D(_004_),
    .Q(ant_en[3]),
    .CLK(clk_ring));
 sg13g2_dfrbpq_1 \bits[0]_dn$_DFF_PN0_  (.RESET_B(\bits[0]_clear_n ),
    .D(net38),
    .Q(dn[0]),
    .CLK(\bits[0]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[0]_dp$_DFF_PN0_  (.RESET_B(net29),
    .D(net16),
    .Q(dp[0]),
    .CLK(\bits[0]_gate_gclk ));
 sg13g2_lgcp_1 \bits[0]_gate_latch_and  (.GATE(\bits[0]_gate_enable ),
    .CLK(\bits[0]_clk ),
    .GCLK(\bits[0]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[1]_dn$_DFF_PN0_  (.RESET_B(net29),
    .D(net38),
    .Q(dn[1]),
    .CLK(\bits[1]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[1]_dp$_DFF_PN0_  (.RESET_B(net29),
    .D(net16),
    .Q(dp[1]),
    .CLK(\bits[1]_gate_gclk ));
 sg13g2_lgcp_1 \bits[1]_gate_latch_and  (.GATE(\bits[1]_gate_enable ),
    .CLK(\bits[0]_clk ),
    .GCLK(\bits[1]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[2]_dn$_DFF_PN0_  (.RESET_B(\bits[0]_clear_n ),
    .D(net38),
    .Q(dn[2]),
    .CLK(\bits[2]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[2]_dp$_DFF_PN0_  (.RESET_B(net29),
    .D(cmp),
    .Q(dp[2]),
    .CLK(\bits[2]_gate_gclk ));
 sg13g2_lgcp_1 \bits[2]_gate_latch_and  (.GATE(\bits[2]_gate_enable ),
    .CLK(\bits[0]_clk ),
    .GCLK(\bits[2]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[3]_dn$_DFF_PN0_  (.RESET_B(\bits[0]_clear_n ),
    .D(net38),
    .Q(dn[3]),
    .CLK(\bits[3]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[3]_dp$_DFF_PN0_  (.RESET_B(net29),
    .D(cmp),
    .Q(dp[3]),
    .CLK(\bits[3]_gate_gclk ));
 sg13g2_lgcp_1 \bits[3]_gate_latch_and  (.GATE(\bits[3]_gate_enable ),
    .CLK(\bits[0]_clk ),
    .GCLK(\bits[3]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[4]_dn$_DFF_PN0_  (.RESET_B(net29),
    .D(net38),
    .Q(dn[4]),
    .CLK(\bits[4]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[4]_dp$_DFF_PN0_  (.RESET_B(net29),
    .D(cmp),
    .Q(dp[4]),
    .CLK(\bits[4]_gate_gclk ));
 sg13g2_lgcp_1 \bits[4]_gate_latch_and  (.GATE(\bits[4]_gate_enable ),
    .CLK(\bits[4]_clk ),
    .GCLK(\bits[4]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[5]_dn$_DFF_PN0_  (.RESET_B(net28),
    .D(_008_),
    .Q(dn[5]),
    .CLK(\bits[5]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[5]_dp$_DFF_PN0_  (.RESET_B(net28),
    .D(net16),
    .Q(dp[5]),
    .CLK(\bits[5]_gate_gclk ));
 sg13g2_lgcp_1 \bits[5]_gate_latch_and  (.GATE(\bits[5]_gate_enable ),
    .CLK(\bits[4]_clk ),
    .GCLK(\bits[5]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[6]_dn$_DFF_PN0_  (.RESET_B(net28),
    .D(_008_),
    .Q(dn[6]),
    .CLK(\bits[6]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[6]_dp$_DFF_PN0_  (.RESET_B(net28),
    .D(net16),
    .Q(dp[6]),
    .CLK(\bits[6]_gate_gclk ));
 sg13g2_lgcp_1 \bits[6]_gate_latch_and  (.GATE(\bits[6]_gate_enable ),
    .CLK(\bits[4]_clk ),
    .GCLK(\bits[6]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[7]_dn$_DFF_PN0_  (.RESET_B(net28),
    .D(net38),
    .Q(dn[7]),
    .CLK(\bits[7]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[7]_dp$_DFF_PN0_  (.RESET_B(net28),
    .D(net16),
    .Q(dp[7]),
    .CLK(\bits[7]_gate_gclk ));
 sg13g2_lgcp_1 \bits[7]_gate_latch_and  (.GATE(\bits[7]_gate_enable ),
    .CLK(\bits[4]_clk ),
    .GCLK(\bits[7]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[8]_dn$_DFF_PN0_  (.RESET_B(net28),
    .D(net38),
    .Q(dn[8]),
    .CLK(\bits[8]_gate_gclk ));
 sg13g2_dfrbpq_1 \bits[8]_dp$_DFF_PN0_  (.RESET_B(net28),
    .D(net16),
    .Q(dp[8]),
    .CLK(\bits[8]_gate_gclk ));
 sg13g2_lgcp_1 \bits[8]_gate_latch_and  (.GATE(\bits[8]_gate_enable ),
    .CLK(\bits[4]_clk ),
    .GCLK(\bits[8]_gate_gclk ));
 sg13g2_dfrbpq_1 \blank_next$_DFF_PN1_  (.RESET_B(net32),
    .D(_014_),
    .Q(_010_),
    .CLK(clk_ring));
 sg13g2_buf_1 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_dfrbpq_1 \code[0]$_DFF_PN0_  (.RESET_B(net35),
    .D(net16),
    .Q(code[0]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \code[1]$_DFF_PN0_  (.RESET_B(net36),
    .D(net59),
    .Q(code[1]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \code[2]$_DFF_PN0_  (.RESET_B(net36),
    .D(net58),
    .Q(code[2]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \code[3]$_DFF_PN0_  (.RESET_B(net36),
    .D(net56),
    .Q(code[3]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \code[4]$_DFF_PN0_  (.RESET_B(net36),
    .D(net57),
    .Q(code[4]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \code[5]$_DFF_PN0_  (.RESET_B(net36),
    .D(net61),
    .Q(code[5]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \code[6]$_DFF_PN0_  (.RESET_B(net35),
    .D(net63),
    .Q(code[6]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \code[7]$_DFF_PN0_  (.RESET_B(net35),
    .D(net65),
    .Q(code[7]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \code[8]$_DFF_PN0_  (.RESET_B(net35),
    .D(net64),
    .Q(code[8]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \code[9]$_DFF_PN0_  (.RESET_B(net35),
    .D(net62),
    .Q(code[9]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \count_q[0]$_DFF_PN0_  (.RESET_B(net31),
    .D(net43),
    .Q(\count_q[0] ),
    .CLK(clk_ring));
 sg13g2_dfrbpq_1 \count_q[1]$_DFF_PN0_  (.RESET_B(net31),
    .D(net40),
    .Q(\count_q[1] ),
    .CLK(clk_ring));
 sg13g2_dfrbpq_1 \cycle[0]$_DFF_PN0_  (.RESET_B(net37),
    .D(_005_),
    .Q(\cycle[0] ),
    .CLK(clk_run));
 sg13g2_dfrbpq_1 \cycle[1]$_DFF_PN0_  (.RESET_B(net54),
    .D(_006_),
    .Q(\cycle[1] ),
    .CLK(clk_run));
 sg13g2_dfrbpq_1 \cycle[2]$_DFF_PN1_  (.RESET_B(net33),
    .D(_016_),
    .Q(_013_),
    .CLK(clk_run));
 sg13g2_dfrbpq_1 \cycle[3]$_DFF_PN0_  (.RESET_B(net54),
    .D(_007_),
    .Q(\cycle[3] ),
    .CLK(clk_run));
 sg13g2_dfrbpq_1 \en_sync[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(en),
    .Q(\en_sync[0] ),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \en_sync[1]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(net66),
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
 sg13g2_dlygate4sd3_1 hold40 (.A(net44),
    .X(net39));
 sg13g2_dlygate4sd3_1 hold41 (.A(net46),
    .X(net40));
 sg13g2_dlygate4sd3_1 hold42 (.A(net47),
    .X(net41));
 sg13g2_dlygate4sd3_1 hold43 (.A(_037_),
    .X(net42));
 sg13g2_dlygate4sd3_1 hold44 (.A(\count_read[0] ),
    .X(net43));
 sg13g2_dlygate4sd3_1 hold45 (.A(ant_count[0]),
    .X(net44));
 sg13g2_dlygate4sd3_1 hold46 (.A(net39),
    .X(net45));
 sg13g2_dlygate4sd3_1 hold47 (.A(\count_read[1] ),
    .X(net46));
 sg13g2_dlygate4sd3_1 hold48 (.A(ant_count[1]),
    .X(net47));
 sg13g2_dlygate4sd3_1 hold49 (.A(net41),
    .X(net48));
 sg13g2_dlygate4sd3_1 hold50 (.A(_046_),
    .X(net49));
 sg13g2_dlygate4sd3_1 hold51 (.A(_003_),
    .X(net50));
 sg13g2_dlygate4sd3_1 hold52 (.A(net53),
    .X(net51));
 sg13g2_dlygate4sd3_1 hold53 (.A(_000_),
    .X(net52));
 sg13g2_dlygate4sd3_1 hold54 (.A(\en_sync[1] ),
    .X(net53));
 sg13g2_dlygate4sd3_1 hold55 (.A(\reset_sync[1] ),
    .X(net54));
 sg13g2_dlygate4sd3_1 hold56 (.A(kept),
    .X(net55));
 sg13g2_dlygate4sd3_1 hold57 (.A(dp[2]),
    .X(net56));
 sg13g2_dlygate4sd3_1 hold58 (.A(dp[3]),
    .X(net57));
 sg13g2_dlygate4sd3_1 hold59 (.A(dp[1]),
    .X(net58));
 sg13g2_dlygate4sd3_1 hold60 (.A(dp[0]),
    .X(net59));
 sg13g2_dlygate4sd3_1 hold61 (.A(\cycle[1] ),
    .X(net60));
 sg13g2_dlygate4sd3_1 hold62 (.A(dp[4]),
    .X(net61));
 sg13g2_dlygate4sd3_1 hold63 (.A(dp[8]),
    .X(net62));
 sg13g2_dlygate4sd3_1 hold64 (.A(dp[5]),
    .X(net63));
 sg13g2_dlygate4sd3_1 hold65 (.A(dp[7]),
    .X(net64));
 sg13g2_dlygate4sd3_1 hold66 (.A(dp[6]),
    .X(net65));
 sg13g2_dlygate4sd3_1 hold67 (.A(\en_sync[0] ),
    .X(net66));
 sg13g2_dlygate4sd3_1 hold68 (.A(\reset_sync[0] ),
    .X(net67));
 sg13g2_dlygate4sd3_1 hold69 (.A(_013_),
    .X(net68));
 sg13g2_dlygate4sd3_1 hold70 (.A(\cycle[3] ),
    .X(net69));
 sg13g2_dlygate4sd3_1 hold71 (.A(\sample_tag[1] ),
    .X(net70));
 sg13g2_dlygate4sd3_1 hold72 (.A(\sample_tag[0] ),
    .X(net71));
 sg13g2_dfrbpq_1 \kept$_DFFE_PN0P_  (.RESET_B(net33),
    .D(_017_),
    .Q(kept),
    .CLK(clk_phase));
 sg13g2_buf_1 place29 (.A(net29),
    .X(net28));
 sg13g2_buf_1 place30 (.A(\bits[0]_clear_n ),
    .X(net29));
 sg13g2_buf_1 place31 (.A(\cycle[1] ),
    .X(net30));
 sg13g2_buf_1 place32 (.A(net32),
    .X(net31));
 sg13g2_buf_1 place33 (.A(net33),
    .X(net32));
 sg13g2_buf_1 place34 (.A(net54),
    .X(net33));
 sg13g2_buf_1 place35 (.A(net37),
    .X(net34));
 sg13g2_buf_1 place36 (.A(net36),
    .X(net35));
 sg13g2_buf_1 place37 (.A(net37),
    .X(net36));
 sg13g2_buf_1 place38 (.A(net54),
    .X(net37));
 sg13g2_buf_1 place39 (.A(_008_),
    .X(net38));
 sg13g2_dfrbpq_1 \reset_sync[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(net),
    .Q(\reset_sync[0] ),
    .CLK(clknet_0_clk));
 sg13g2_tiehi \reset_sync[0]$_DFF_PN0__1  (.L_HI(net));
 sg13g2_dfrbpq_1 \reset_sync[1]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(net67),
    .Q(\reset_sync[1] ),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \sample_tag[0]$_DFF_PN0_  (.RESET_B(net32),
    .D(\enabled_antenna[0] ),
    .Q(\sample_tag[0] ),
    .CLK(clk_ring));
 sg13g2_dfrbpq_1 \sample_tag[1]$_DFF_PN0_  (.RESET_B(net32),
    .D(\enabled_antenna[1] ),
    .Q(\sample_tag[1] ),
    .CLK(clk_ring));
 sg13g2_dfrbpq_1 \stop$_DFF_PN0_  (.RESET_B(net32),
    .D(net52),
    .Q(stop),
    .CLK(clk_ring));
 sg13g2_dfrbpq_1 \tag[0]$_DFF_PN0_  (.RESET_B(net32),
    .D(net71),
    .Q(tag[0]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \tag[1]$_DFF_PN0_  (.RESET_B(net32),
    .D(net70),
    .Q(tag[1]),
    .CLK(clk_word));
 sg13g2_dfrbpq_1 \track_q$_DFF_PN1_  (.RESET_B(net54),
    .D(_009_),
    .Q(_011_),
    .CLK(clk_phase));
 sg13g2_dfrbpq_1 \valid$_DFF_PN0_  (.RESET_B(net32),
    .D(_001_),
    .Q(valid),
    .CLK(clk_phase));
endmodule
