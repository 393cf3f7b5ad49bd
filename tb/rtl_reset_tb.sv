// Reset test of sar_ctrl: releases at many phases of the clock and standby, with every output watched for unknowns.

`timescale 1ns / 1ps

module rtl_reset_tb;

  localparam real PERIOD = 416.667;
  localparam real HALF_PERIOD = PERIOD / 2;
  localparam int  WATCH_EDGES = 30;   // the first kept code loads 27 edges after a release
  localparam int  FALL_EDGE = 5;      // two synchronizer edges, c0, c1, then track falls at c2
  localparam int  VALID_AFTER_FALL = 22;
  localparam real WINDOW = 1.0;       // releases this close to an edge may be taken one edge early
  localparam int  KEPT_CODE = 961;

  // Release times from a rising edge of clk at the port. On the routed netlist
  // the synchronizer sees the edge and the release later than the port, so
  // offsets between about 0.1 and 0.5 ns fall inside its recovery and removal
  // windows at typical. Icarus takes such a release at one edge or the next and
  // does not model metastability, which the second synchronizer stage covers.
  localparam int RELEASES = 27;
  real offsets[RELEASES] = '{
      -208.2, -200.0, -150.0, -100.0, -50.0, -10.0, -1.0, -0.3, -0.1, -0.01, 0.0, 0.01,
      0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 1.0, 10.0, 50.0, 100.0, 150.0, 200.0, 207.0, 208.2};

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;    // unknown until the first assertion, as at power-up
  logic       en = 1'b1;
  logic       cmp;
  logic       track;
  logic       cmp_clk;
  logic [8:0] dp;
  logic [8:0] dn;
  logic [9:0] code;
  logic [1:0] tag;
  logic [3:0] ant_en;
  logic       valid;

  sar_ctrl dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (en),
      .ant_count(2'b00),
      .cmp    (cmp),
      .track  (track),
      .cmp_clk(cmp_clk),
      .dp     (dp),
      .dn     (dn),
      .code   (code),
      .tag    (tag),
      .ant_en (ant_en),
      .valid  (valid)
  );

  always #(HALF_PERIOD) clk = !clk;

  // BEHAVIOURAL ARRAY AND COMPARATOR
  // Antenna 0 holds the kept input of the four-slot bench, other antennas sit near mid-scale.
  real  held_lsb = 0.25;
  logic decision = 1'b0;

  function automatic real residue();
    real value = held_lsb;
    for (int i = 0; i < 9; i++)
      value = value - (real'(dp[i]) - real'(dn[i])) * real'(1 << i);
    return value;
  endfunction

  always @(negedge track) held_lsb = (ant_en === 4'b0001) ? KEPT_CODE - 511.5 : 0.25;
  always @(negedge cmp_clk) decision <= residue() > 0.0;
  assign #20 cmp = decision;

  // UNKNOWN OUTPUTS
  logic [36:0] outputs;
  bit   [36:0] unknown_seen = '0;
  int          unknown_samples = 0;
  bit          armed = 1'b0;

  assign outputs = {track, cmp_clk, dp, dn, code, tag, ant_en, valid};

  always #5 begin
    if (armed) begin
      bit any;
      any = 1'b0;
      for (int i = 0; i < 37; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
          unknown_seen[i] = 1'b1;
          any = 1'b1;
        end
      if (any) unknown_samples++;
    end
  end

  // GLITCHES
  // cmp_clk may fall only while clk is low and track only while clk is high.
  int glitches = 0;

  always @(negedge cmp_clk) if (armed && clk !== 1'b0) begin
    glitches++;
    $display("cmp_clk fell at %0.3f ns with clk high", $realtime);
  end

  always @(negedge track) if (armed && clk !== 1'b1) begin
    glitches++;
    $display("track fell at %0.3f ns with clk low", $realtime);
  end

  // ONE RELEASE
  int reset_errors = 0;
  int start_errors = 0;
  int early_starts = 0;                // releases taken at the edge just before them

  task automatic assert_reset();
    @(negedge clk);
    #70 rst_n = 1'b0;
    #10;
    if (track !== 1'b1 || cmp_clk !== 1'b1 || dp !== 9'd0 || dn !== 9'd0 || valid !== 1'b0
        || ant_en !== 4'b0001 || code !== 10'd0 || tag !== 2'd0) begin
      reset_errors++;
      $display("outputs 10 ns after reset at %0.3f ns: track %b cmp_clk %b dp %b dn %b code %b tag %b ant_en %b valid %b",
               $realtime, track, cmp_clk, dp, dn, code, tag, ant_en, valid);
    end
    repeat (3) @(posedge clk);
  endtask

  task automatic release_at(input real offset);
    int   fall_edge = -1;
    int   valid_edge = -1;
    bit   antenna_ok = 1'b0;
    bit   held = 1'b1;
    logic [9:0] first_code;
    logic [1:0] first_tag;
    bit   early;
    bit   ok;

    @(posedge clk);
    #(PERIOD + offset) rst_n = 1'b1;

    for (int edge_number = 1; edge_number <= WATCH_EDGES; edge_number++) begin
      @(posedge clk);
      #100;
      if (fall_edge < 0 && track !== 1'b1) begin
        fall_edge  = edge_number;
        antenna_ok = ant_en === 4'b0001;
      end
      if (valid === 1'b1 && valid_edge < 0) begin
        valid_edge = edge_number;
        first_code = code;
        first_tag  = tag;
      end
      #(HALF_PERIOD);
      if (fall_edge < 0 && (track !== 1'b1 || cmp_clk !== 1'b1)) held = 1'b0;
    end

    early = (offset > -WINDOW && offset < WINDOW) && fall_edge == FALL_EDGE - 1;
    ok = (fall_edge == FALL_EDGE || early) && antenna_ok && held
         && valid_edge == fall_edge + VALID_AFTER_FALL && first_code === 10'(KEPT_CODE) && first_tag === 2'd0;
    if (ok && early) early_starts++;
    if (!ok) begin
      start_errors++;
      $display("release at %0.2f ns from an edge: track fell at edge %0d, antenna 0 %b, held %b, first valid at edge %0d with code %0d tag %0d",
               offset, fall_edge, antenna_ok, held, valid_edge, first_code, first_tag);
    end
  endtask

  // STANDBY
  // en falls in a kept conversion and is read at the next kept c3 edge. The converter
  // then finishes that conversion and stops, with track and cmp_clk high, valid low,
  // the bits clear and antenna 0 enabled. A rise of en passes the two synchronizer
  // edges and IDLE, so track falls at the fifth edge as after a reset release, and
  // the first conversion on antenna 0 is blanking and the second kept.
  localparam int STANDBY_EDGES = 60;   // en read, the conversion ended, and a whole dwell more
  int standby_errors = 0;
  int standby_checks = 0;

  task automatic check_standby(input string what, input bit after_reset);
    standby_checks++;
    if (track !== 1'b1 || cmp_clk !== 1'b1 || valid !== 1'b0 || dp !== 9'd0 || dn !== 9'd0 || ant_en !== 4'b0001
        || (after_reset && (code !== 10'd0 || tag !== 2'd0))) begin
      standby_errors++;
      $display("%s at %0.3f ns: track %b cmp_clk %b dp %b dn %b code %b tag %b ant_en %b valid %b", what, $realtime,
               track, cmp_clk, dp, dn, code, tag, ant_en, valid);
    end
  endtask

  // Holds en low for the given edges, checking standby after each of them in the high half and the low half.
  task automatic dwell_in_standby(input int edges, input bit after_reset);
    repeat (edges) begin
      @(posedge clk);
      #100 check_standby("standby after a rising edge", after_reset);
      #(HALF_PERIOD) check_standby("standby after a falling edge", after_reset);
    end
  endtask

  // Raises en at the given offset from a rising edge and checks the blanking and kept conversions that follow.
  task automatic leave_standby(input real offset);
    int fall_edges[2] = '{-1, -1};
    int valid_edge = -1;
    int valids = 0;
    bit antenna_ok = 1'b1;
    logic last_track = 1'b1;
    logic [9:0] first_code;
    logic [1:0] first_tag;

    @(posedge clk);
    #(offset) en = 1'b1;
    for (int edge_number = 1; edge_number <= WATCH_EDGES; edge_number++) begin
      @(posedge clk);
      #100;
      if (track !== 1'b1 && last_track === 1'b1) begin
        if (fall_edges[1] < 0 && ant_en !== 4'b0001) antenna_ok = 1'b0;
        if (fall_edges[0] < 0) fall_edges[0] = edge_number;
        else if (fall_edges[1] < 0) fall_edges[1] = edge_number;
      end
      last_track = track;
      if (valid === 1'b1) begin
        valids++;
        if (valid_edge < 0) begin
          valid_edge = edge_number;
          first_code = code;
          first_tag  = tag;
        end
      end
    end
    standby_checks++;
    if (fall_edges[0] != FALL_EDGE || fall_edges[1] != FALL_EDGE + 12 || !antenna_ok || valids != 1
        || valid_edge != FALL_EDGE + VALID_AFTER_FALL || first_code !== 10'(KEPT_CODE) || first_tag !== 2'd0) begin
      standby_errors++;
      $display("en rose at %0.2f ns from an edge: track fell at edges %0d and %0d, antenna 0 %b, %0d valid, first at edge %0d with code %0d tag %0d",
               offset, fall_edges[0], fall_edges[1], antenna_ok, valids, valid_edge, first_code, first_tag);
    end
  endtask

  task automatic standby_tests();
    // en low through a dwell, then high
    @(posedge clk);
    #(150) en = 1'b0;
    repeat (STANDBY_EDGES) @(posedge clk);
    dwell_in_standby(24, 1'b0);
    leave_standby(37.0);

    // a reset pulse in standby, held and released at arbitrary phases of the clock
    @(posedge clk);
    #(150) en = 1'b0;
    repeat (STANDBY_EDGES) @(posedge clk);
    dwell_in_standby(3, 1'b0);
    #(61) rst_n = 1'b0;
    #(PERIOD * 2.3) rst_n = 1'b1;
    #10 check_standby("standby just after a reset", 1'b1);
    dwell_in_standby(30, 1'b1);
    leave_standby(250.0);
  endtask

  // STIMULUS
  initial begin
    string sdf;
    if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, dut);

    #1 rst_n = 1'b0;
    #20 armed = 1'b1;
    repeat (2) @(posedge clk);
    for (int i = 0; i < RELEASES; i++) begin
      assert_reset();
      release_at(offsets[i]);
    end
    assert_reset();
    @(negedge clk);
    #50 rst_n = 1'b1;
    repeat (WATCH_EDGES) @(posedge clk);
    standby_tests();

    $display("releases = %0d", RELEASES);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $display("unknown_samples = %0d", unknown_samples);
    $display("reset_errors = %0d", reset_errors);
    $display("start_errors = %0d", start_errors);
    $display("glitches = %0d", glitches);
    $display("early_starts = %0d", early_starts);
    $display("standby_checks = %0d", standby_checks);
    $display("standby_errors = %0d", standby_errors);
    $finish;
  end

endmodule
