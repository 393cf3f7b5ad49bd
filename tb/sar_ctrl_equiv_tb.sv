// Random-stimulus comparison of sar_ctrl against its reference, sar_ctrl_ref, at every output before every clock edge.

`timescale 1ns / 1ps

module sar_ctrl_equiv_tb;

  localparam real PERIOD = 416.667;
  localparam real HALF_PERIOD = PERIOD / 2;
  localparam real GUARD = 1.0;          // outputs are compared this long before each edge

  int unsigned cycles = 200000;
  int unsigned seed = 1;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;             // low from time zero
  logic       en = 1'b1;
  logic [1:0] ant_count = 2'b00;
  logic       cmp = 1'b0;

  logic [36:0] outputs;
  logic [36:0] reference;

  sar_ctrl dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .en       (en),
      .ant_count(ant_count),
      .cmp      (cmp),
      .track    (outputs[36]),
      .cmp_clk  (outputs[35]),
      .dp       (outputs[34:26]),
      .dn       (outputs[25:17]),
      .code     (outputs[16:7]),
      .tag      (outputs[6:5]),
      .ant_en   (outputs[4:1]),
      .valid    (outputs[0])
  );

  sar_ctrl_ref ref_ctrl (
      .clk      (clk),
      .rst_n    (rst_n),
      .en       (en),
      .ant_count(ant_count),
      .cmp      (cmp),
      .track    (reference[36]),
      .cmp_clk  (reference[35]),
      .dp       (reference[34:26]),
      .dn       (reference[25:17]),
      .code     (reference[16:7]),
      .tag      (reference[6:5]),
      .ant_en   (reference[4:1]),
      .valid    (reference[0])
  );

  // COMPARISON
  int unsigned samples = 0;
  int unsigned mismatches = 0;
  int unsigned unknown_samples = 0;

  task automatic compare();
    samples++;
    if (outputs !== reference) begin
      mismatches++;
      if (mismatches <= 20)
        $display("mismatch at %0.3f ns: outputs %b, reference %b", $realtime, outputs, reference);
    end
    if ($isunknown(outputs) && rst_n === 1'b1) unknown_samples++;
  endtask

  // COVERAGE
  int unsigned valids = 0;
  int unsigned standby_cycles = 0;
  int unsigned en_rises = 0;
  int unsigned resets = 0;
  int unsigned count_changes = 0;
  int unsigned ring_moves = 0;
  logic [3:0]  last_ring = 4'b0001;

  always @(posedge clk) begin
    if (reference[0] === 1'b1) valids++;
    if (rst_n === 1'b1 && reference[36] === 1'b1 && ref_ctrl.cycle == 4'd15) standby_cycles++;
    if (reference[4:1] !== last_ring) ring_moves++;
    last_ring = reference[4:1];
  end

  // CLOCK AND SAMPLES
  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("seed=%d", seed));
    void'($urandom(seed));
    forever begin
      #(HALF_PERIOD - GUARD) compare();
      #(GUARD) clk = 1'b1;
      #(HALF_PERIOD - GUARD) compare();
      #(GUARD) clk = 1'b0;
    end
  end

  // COMPARATOR
  // cmp moves at random in the low half, where the latch decides, and now and then
  // in the high half too, so a register that samples it at a wrong edge shows.
  always @(negedge clk) begin
    #($urandom_range(1, 200));
    cmp = $urandom_range(0, 1);
    if ($urandom_range(0, 7) == 0) begin
      #($urandom_range(10, 200));
      cmp = $urandom_range(0, 1);
    end
  end

  // MODE INPUTS AND RESET
  // en is asynchronous and moves anywhere clear of an edge, ant_count moves after a rising edge.
  // Dwell lengths are drawn so that standby is entered and left many times.
  task automatic pulse_reset();
    #($urandom_range(1, 400));
    rst_n = 1'b0;
    resets++;
    repeat ($urandom_range(0, 4)) @(posedge clk);
    #($urandom_range(1, 400));
    rst_n = 1'b1;
  endtask

  initial begin
    repeat (3) @(posedge clk);
    #(HALF_PERIOD);
    rst_n = 1'b1;
    repeat (cycles) begin
      @(posedge clk);
      #($urandom_range(2, 200));
      if ($urandom_range(0, 149) == 0) begin
        ant_count = $urandom_range(0, 3);
        count_changes++;
      end
      if ($urandom_range(0, en ? 399 : 39) == 0) begin
        #($urandom_range(1, 200));
        if (en === 1'b0) en_rises++;
        en = !en;
      end
      if ($urandom_range(0, 999) == 0) pulse_reset();
    end
    @(negedge clk);

    $display("cycles = %0d", cycles);
    $display("samples = %0d", samples);
    $display("valids = %0d", valids);
    $display("standby_cycles = %0d", standby_cycles);
    $display("en_rises = %0d", en_rises);
    $display("resets = %0d", resets);
    $display("count_changes = %0d", count_changes);
    $display("ring_moves = %0d", ring_moves);
    $display("unknown_samples = %0d", unknown_samples);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
