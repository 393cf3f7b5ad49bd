// Conversions of sar_ctrl over two frames, or standby as long, dumped for the switching activity of its power estimate.

`timescale 1ns / 1ps

module sar_ctrl_activity_tb;

  localparam real HALF_PERIOD = 208.333;
  localparam int  FRAME_CYCLES = 4 * 2 * 12;
  localparam int  FRAMES = 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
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
  int   kept_code[4] = '{961, 67, 602, 381};
  real  held_lsb = 0.25;
  logic decision = 1'b0;

  function automatic real residue();
    real value = held_lsb;
    for (int i = 0; i < 9; i++)
      value = value - (real'(dp[i]) - real'(dn[i])) * real'(1 << i);
    return value;
  endfunction

  always @(negedge track) begin
    held_lsb = 0.25;
    for (int i = 0; i < 4; i++)
      if (ant_en == 4'(1 << i)) held_lsb = kept_code[i] - 511.5;
  end

  always @(negedge cmp_clk) decision <= residue() > 0.0;
  assign #20 cmp = decision;

  // KEPT CODES
  int valids = 0;
  int code_errors = 0;

  always @(posedge clk) begin
    #100;
    if (valid === 1'b1) begin
      valids++;
      if (tag > 3 || code !== 10'(kept_code[tag])) begin
        code_errors++;
        $display("code %0d with tag %0d", code, tag);
      end
    end
  end

  // STANDBY
  // Every output holds still in standby, with track and the comparator reset high.
  int   standby_changes = 0;
  bit   in_standby = 1'b0;
  logic [36:0] held;

  always @(posedge clk) begin
    #100;
    if (in_standby && ({track, cmp_clk, dp, dn, code, tag, ant_en, valid} !== held || track !== 1'b1))
      standby_changes++;
  end

  // STIMULUS
  // With +standby, en falls in the first frame. It is read at the next kept c3 edge, and
  // two dwells later the converter is surely in standby, where the dump starts.
  initial begin
    string sdf;
    string vcd;
    bit standby;
    if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, dut);
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "activity.vcd";
    standby = $test$plusargs("standby");

    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    if (standby) begin
      repeat (FRAME_CYCLES / 2) @(posedge clk);
      #50 en = 1'b0;
      repeat (FRAME_CYCLES) @(posedge clk);
      #100;
      held = {track, cmp_clk, dp, dn, code, tag, ant_en, valid};
      in_standby = 1'b1;
    end

    // The dump runs from c0 of the first conversion to just after the c0 edge
    // that loads the last kept code, so it holds whole conversions.
    $dumpfile(vcd);
    $dumpvars(0, dut);
    repeat (FRAMES * FRAME_CYCLES) @(posedge clk);
    #150;

    if (standby) begin
      $display("standby: %0d valid codes before it, %0d changes of an output in it", valids, standby_changes);
      if (valids == 0 || code_errors != 0 || standby_changes != 0 || track !== 1'b1 || valid !== 1'b0)
        $fatal(1, "sar_ctrl_activity_tb failed in standby");
    end else begin
      $display("activity: %0d valid codes, %0d wrong", valids, code_errors);
      if (valids != FRAMES * 4 || code_errors != 0) $fatal(1, "sar_ctrl_activity_tb failed");
    end
    $finish;
  end

endmodule
