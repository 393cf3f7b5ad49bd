// Self-checking testbench of sar_ctrl around a behavioural array and comparator.

`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real HALF_PERIOD = 208.333;
  localparam int  CYCLES = 12;
  localparam int  SYNC_STAGES = 2;   // rising edges from a release to the logic running

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic       track;
  logic       cmp_clk;
  logic [8:0] dp;
  logic [8:0] dn;
  logic [9:0] code;
  logic [1:0] tag;
  logic [3:0] ant_en;
  logic       valid;

  sar_ctrl #(.ANTENNAS(4)) dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (1'b1),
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

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 40) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // SLOT INPUTS
  // Inputs sit at code centres, in LSB of the differential input. The
  // blanking sample of every dwell is one LSB off its kept sample, so a
  // blanking code or a stale bit 0 that reaches the output is caught.
  int kept_code[4] = '{961, 67, 602, 381};

  function automatic int blank_code(input int antenna);
    return (antenna % 2 == 0) ? kept_code[antenna] - 1 : kept_code[antenna] + 1;
  endfunction

  function automatic int one_hot_index(input logic [3:0] value);
    for (int i = 0; i < 4; i++)
      if (value == 4'(1 << i)) return i;
    return -1;
  endfunction

  // REFERENCE STATE
  int  cycle_count;            // rising edges since release, 0 at c0 of the first conversion
  int  expected_antenna;
  bit  ring_disturbed;
  int  valid_pulses;
  int  kept_conversions;
  int  ignore_valid_until;     // conversion index up to which codes and tags are not judged
  int  pending_code;
  int  pending_tag;
  bit  pending;
  logic [9:0] last_code;
  logic [1:0] last_tag;

  // BEHAVIOURAL ARRAY AND COMPARATOR
  // The held input is taken when track falls. Each dp bit subtracts its
  // weight from the residue and each dn bit adds it, as the monotonic array
  // does. The comparator decides on the falling edge of cmp_clk and holds
  // its output while cmp_clk is high, like the latch.
  bit        in_kept;          // the tb's own idea of the conversion being blanking or kept
  real       held_lsb;
  int        sampled_antenna;
  logic      decision = 1'b0;

  function automatic real residue();
    real value = held_lsb;
    for (int i = 0; i < 9; i++)
      value = value - (real'(dp[i]) - real'(dn[i])) * real'(1 << i);
    return value;
  endfunction

  always @(negedge track) begin
    sampled_antenna = one_hot_index(ant_en);
    if (sampled_antenna < 0) held_lsb = 0.25;
    else held_lsb = (in_kept ? kept_code[sampled_antenna] : blank_code(sampled_antenna)) - 511.5;
    if (rst_n && !ring_disturbed && cycle_count >= 0)
      check(sampled_antenna == expected_antenna,
            $sformatf("sampled antenna %0d, %0d expected", sampled_antenna, expected_antenna));
  end

  always @(negedge cmp_clk) decision <= residue() > 0.0;
  assign #5 cmp = decision;

  // REFERENCE SEQUENCE
  task automatic reset_reference();
    cycle_count        = -1 - SYNC_STAGES;
    expected_antenna   = 0;
    ring_disturbed     = 1'b0;
    pending            = 1'b0;
    ignore_valid_until = -1;
    last_code          = '0;
    last_tag           = '0;
  endtask

  // All checks are taken 100 ns after an edge, well clear of it.
  always @(posedge clk) begin
    if (rst_n) begin
      int conversion;
      int phase;
      bit kept;
      cycle_count++;
      conversion = cycle_count / CYCLES;
      phase      = cycle_count % CYCLES;
      kept       = conversion % 2 == 1;
      in_kept    = kept;

      #100;
      check((^{track, cmp_clk, dp, dn, code, tag, ant_en, valid}) !== 1'bx,
            $sformatf("unknown output %b %b %b %b %b %b %b %b", track, cmp_clk, dp, dn, code, tag, ant_en, valid));

      // track and comparator clock
      check(track == (phase < 2), $sformatf("track %b in c%0d", track, phase));
      check(cmp_clk == 1'b1, $sformatf("cmp_clk low in the high half of c%0d", phase));

      // bottom plates, decisions of earlier cycles only
      if (phase < 3) begin
        check(dp == 9'd0 && dn == 9'd0, $sformatf("dp %b dn %b not reset in c%0d", dp, dn, phase));
      end else begin
        logic [8:0] mask;
        mask = 9'h1ff << (11 - phase);
        check((dp | dn) == mask && (dp & dn) == 9'd0,
              $sformatf("dp %b dn %b in c%0d", dp, dn, phase));
      end

      // antenna ring, which rotates at c3 of a kept conversion
      if (kept && phase == 3) begin
        expected_antenna = ring_disturbed ? 0 : (expected_antenna + 1) % 4;
        ring_disturbed   = 1'b0;
      end
      if (!ring_disturbed)
        check(ant_en == 4'(1 << expected_antenna),
              $sformatf("ant_en %b, antenna %0d expected", ant_en, expected_antenna));

      // output word, loaded at c0 after a kept conversion
      if (phase == 0 && conversion >= 1 && !kept) begin
        check(valid == 1'b1, $sformatf("no valid at c0 of conversion %0d", conversion));
        if (valid) valid_pulses++;
        if (pending && conversion > ignore_valid_until) begin
          check(code == 10'(pending_code), $sformatf("code %0d, %0d expected", code, pending_code));
          check(tag == 2'(pending_tag), $sformatf("tag %0d, %0d expected", tag, pending_tag));
        end
        pending = 1'b0;
      end else begin
        check(valid == 1'b0, $sformatf("valid in c%0d of conversion %0d", phase, conversion));
      end

      // code and tag hold between loads
      if (!valid) check(code == last_code && tag == last_tag, "code or tag changed without valid");
      last_code = code;
      last_tag  = tag;

      if (kept && phase == 2) begin
        kept_conversions++;
        pending      = sampled_antenna >= 0;
        pending_code = pending ? kept_code[sampled_antenna] : 0;
        pending_tag  = sampled_antenna;
      end
    end
  end

  // Strobes, checked in the low half
  always @(negedge clk) begin
    if (rst_n && cycle_count >= 0) begin
      int phase;
      phase = cycle_count % CYCLES;
      #100;
      check(cmp_clk == (phase < 2), $sformatf("cmp_clk %b in the low half of c%0d", cmp_clk, phase));
    end
  end

  // STIMULUS
  // Returns at the last edge of the synchronizer, so the next rising edge is c0.
  task automatic release_reset();
    @(negedge clk);
    #50 rst_n = 1'b1;
    repeat (SYNC_STAGES) @(posedge clk);
  endtask

  task automatic wait_conversions(input int count);
    repeat (count * CYCLES) @(posedge clk);
  endtask

  initial begin
    int first_valids;
    reset_reference();
    valid_pulses       = 0;
    kept_conversions   = 0;

    // reset values while held
    repeat (3) @(posedge clk);
    #100;
    check(track && cmp_clk && dp == 9'd0 && dn == 9'd0 && ant_en == 4'b0001 && !valid,
          "outputs during reset");

    // two frames of four dwells, and the c0 edge after the last kept conversion
    release_reset();
    wait_conversions(16);
    @(posedge clk);
    #150;
    check(valid_pulses == 8 && kept_conversions == 8,
          $sformatf("%0d valid pulses for %0d kept conversions, 8 expected", valid_pulses, kept_conversions));

    // ring forced out of one-hot in c1 of a blanking conversion
    wait_conversions(2);
    repeat (1) @(posedge clk);
    #20;
    force dut.ant_en = 4'b0110;
    ring_disturbed     = 1'b1;
    ignore_valid_until = cycle_count / CYCLES + 2;
    @(posedge clk);
    #20;
    release dut.ant_en;
    check(ant_en == 4'b0110, "ring holds the forced value until its rotation");

    // reloads 0001 at c3 of the kept conversion, then a clean frame
    first_valids = valid_pulses;
    wait_conversions(1);
    repeat (3) @(posedge clk);
    #150;
    check(ant_en == 4'b0001, $sformatf("ring %b after its rotation, 0001 expected", ant_en));
    wait_conversions(9);
    check(valid_pulses - first_valids == 5,
          $sformatf("%0d valid pulses over the recovery, 5 expected", valid_pulses - first_valids));

    // asynchronous reset between the checks of a high half, then a restart
    // from antenna 0
    #150;
    rst_n = 1'b0;
    #1;
    check(track && cmp_clk && dp == 9'd0 && dn == 9'd0 && ant_en == 4'b0001 && !valid,
          "outputs 1 ns after an asynchronous reset");
    reset_reference();
    first_valids = valid_pulses;
    repeat (2) @(posedge clk);
    release_reset();
    wait_conversions(4);
    @(posedge clk);
    #150;
    check(valid_pulses - first_valids == 2,
          $sformatf("%0d valid pulses after the restart, 2 expected", valid_pulses - first_valids));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sar_ctrl_tb failed");
    $finish;
  end

endmodule
