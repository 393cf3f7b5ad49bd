// sar_ctrl before its clock domains were regrouped (commit cf68d1d, with the one-antenna reload of 352b2a3), modules renamed, the reference of the port-equivalence testbench.

module sar_ctrl_ref #(
    parameter int ANTENNAS = 4,
    parameter int TAG_BITS = $clog2(ANTENNAS)
) (
    input  logic                clk,
    input  logic                rst_n,     // asynchronous assert, synchronous release
    input  logic                en,        // 1 runs, 0 standby; asynchronous, synchronized here
    input  logic [1:0]          ant_count, // 00 all antennas, 01 two, 10 one, 11 read as 00; synchronous to clk
    input  logic                cmp,       // 1 when top_p > top_n
    output logic                track,
    output logic                cmp_clk,   // high holds the comparator in reset
    output logic [8:0]          dp,
    output logic [8:0]          dn,
    output logic [9:0]          code,
    output logic [TAG_BITS-1:0] tag,
    output logic [ANTENNAS-1:0] ant_en,
    output logic                valid
);

  localparam logic [3:0] LAST = 4'd11;
  localparam logic [3:0] IDLE = 4'd15;  // reset and standby, leads into c0 of a blanking conversion
  localparam logic [1:0] ALL = 2'b00;
  localparam logic [1:0] TWO = 2'b01;
  localparam logic [1:0] ONE = 2'b10;

  logic [3:0]          cycle;
  logic                stopped;        // IDLE, or a state no conversion reaches
  logic                track_q;
  logic                kept;           // conversion in progress is kept, not blanking
  logic [TAG_BITS-1:0] sample_tag;
  logic [TAG_BITS-1:0] enabled_antenna;
  logic                ring_one_hot;
  logic [1:0]          count_q;        // antenna count in effect
  logic [1:0]          count_read;     // ant_count as read at a kept c3 edge
  logic                stop;           // en read low at the kept c3 edge: standby after this conversion
  logic                blank_next;     // a new dwell starts after this kept conversion
  logic [1:0]          reset_sync;
  logic                rst_sync_n;     // rst_n with its release synchronized to clk
  logic [1:0]          en_sync;
  logic                en_s;           // en synchronized to clk

  // SYNCHRONIZERS ON THE FREE CLOCK
  // rst_n asserts every state flop at once through reset_sync, and its release
  // reaches them two rising edges later. A release inside the recovery window
  // can only leave the first stage metastable, and the second stage resolves it.
  // en passes two stages too, so that it reaches the logic in standby, when the
  // conversion registers' clock is gated. Both clear with rst_n, so after a
  // release with en high both reach the logic at the same edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_sync <= '0;
      en_sync    <= '0;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
      en_sync    <= {en_sync[0], en};
    end
  end

  assign rst_sync_n = reset_sync[1];
  assign en_s       = en_sync[1];

  // CLOCK DOMAINS
  // Each register is clocked only on the edges where it may load, through the
  // kit's clock gate, which latches its enable while the clock is low. The gates
  // below clk_run see no edge in standby. A register's enable is decoded from the
  // cycle before the edge, the same value that its next state reads.
  //   clk        the synchronizers and the run gate
  //   clk_run    the cycle counter, and the gates below; stops in standby
  //   clk_phase  track, valid, kept and the sample tag: edges ending c11, c0, c1 and IDLE
  //   clk_word   code and tag: the edge ending a kept conversion
  //   clk_ring   the ring, the count and the next conversion's kind: the kept c3 edge
  //   each bit   dp[k] and dn[k], behind a gate of their own: the edge of decision k and
  //              the edge ending c11
  logic clk_run, clk_phase, clk_word, clk_ring;

  assign stopped = cycle > LAST;

  // The run gate stays open for the edge after the last kept code, which clears valid,
  // and opens again on the free clock as soon as en_s rises. Every gate also passes the
  // clock while the synchronized reset is low. The flip-flops are held by their reset
  // pins then anyway, but an event simulator (the co-simulation among them) applies a
  // reset that is low from time zero only at a clock edge.
  logic resetting;
  logic [8:0] load;

  assign resetting = !rst_sync_n;

  always_comb begin
    for (int k = 0; k < 9; k++) load[k] = cycle == 4'(10 - k);
  end

  clock_gate_ref gate_run (.clk(clk), .enable(en_s || !stopped || valid || resetting), .gclk(clk_run));
  clock_gate_ref gate_phase (.clk(clk_run), .enable(cycle == LAST || cycle <= 4'd1 || stopped || resetting), .gclk(clk_phase));
  clock_gate_ref gate_word (.clk(clk_run), .enable((cycle == LAST && kept) || resetting), .gclk(clk_word));
  clock_gate_ref gate_ring (.clk(clk_run), .enable((cycle == 4'd2 && kept) || resetting), .gclk(clk_ring));

  // CYCLE COUNTER
  // The idle state after reset or standby enters c0 of a blanking conversion
  // without loading an output, so its first edge gives no valid.
  always_ff @(posedge clk_run or negedge rst_sync_n) begin
    if (!rst_sync_n)          cycle <= IDLE;
    else if (cycle == LAST)   cycle <= (kept && stop) ? IDLE : 4'd0;
    else if (stopped)         cycle <= en_s ? 4'd0 : IDLE;
    else                      cycle <= cycle + 4'd1;
  end

  // TRACK, KEPT AND SAMPLE TAG
  // A blanking conversion is followed by a kept one. A kept one is followed by
  // another kept one only in one-antenna mode with no change, and by IDLE, where
  // kept clears, if en was read low.
  always_ff @(posedge clk_phase or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      track_q    <= 1'b1;
      valid      <= 1'b0;
      kept       <= 1'b0;
      sample_tag <= '0;
    end else begin
      track_q <= (cycle >= LAST) || (cycle == 4'd0);
      valid   <= (cycle == LAST) && kept;
      if (cycle == LAST) kept <= kept ? (!stop && !blank_next) : 1'b1;
      if (cycle == 4'd1) sample_tag <= enabled_antenna;
    end
  end

  // rst_n forces tracking and comparator reset directly, so the array and the
  // latch are in a known state even before the first clock edge has loaded the
  // flops. The synchronized reset then holds track_q high until the logic runs,
  // and the idle state keeps it high into c0. track_q changes only just after a
  // rising edge, while clk is high, so the OR cannot glitch. cmp_clk is high in
  // c0 and c1, in standby and in reset, and follows clk in c2..c11.
  assign track   = track_q | !rst_n;
  assign cmp_clk = clk | track;

  // BOTTOM-PLATE CONTROL
  // The decision of cycle c (c2..c10) lands at the next rising edge on bit
  // 10 - c of the side that was higher. dp therefore holds decisions 9..1.
  // Each bit's pair is clocked only at its decision and at the end of c11.
  decision_bit_ref #(.BITS(3)) bits[2:0] (
      .clk  (clk_run),
      .rst_n(rst_sync_n),
      .load (load),
      .clear(cycle == LAST || resetting),
      .cmp  (cmp),
      .dp   (dp),
      .dn   (dn)
  );

  // ANTENNA RING AND MODES
  // ant_count and en are read at the c3 edge of a kept conversion only, where
  // the next antenna is chosen, so every antenna is enabled 11 and 23 cycles
  // before its blanking and kept samples whatever the inputs do between readings.
  // A change of count, or en read low, enables antenna 0 there, and the next
  // dwell starts with a blanking conversion. With one antenna the ring reloads
  // antenna 0 at every reading, so a ring that is not one-hot recovers.
  always_comb begin
    enabled_antenna = '0;
    for (int i = ANTENNAS - 1; i >= 0; i--)
      if (ant_en[i]) enabled_antenna = TAG_BITS'(i);
  end

  assign ring_one_hot = (ant_en != '0) && ((ant_en & (ant_en - 1'b1)) == '0);
  assign count_read   = (ant_count == 2'b11) ? ALL : ant_count;

  always_ff @(posedge clk_ring or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      ant_en     <= ANTENNAS'(1);
      count_q    <= ALL;
      stop       <= 1'b0;
      blank_next <= 1'b1;
    end else begin
      count_q    <= count_read;
      stop       <= !en_s;
      blank_next <= (count_read != count_q) || (count_read != ONE) || (ant_en != ANTENNAS'(1));
      if (!en_s || count_read != count_q || count_read == ONE)
        ant_en <= ANTENNAS'(1);
      else if (count_read == TWO)
        ant_en <= (ant_en == ANTENNAS'(1)) ? ANTENNAS'(2) : ANTENNAS'(1);
      else if (ring_one_hot)
        ant_en <= {ant_en[ANTENNAS-2:0], ant_en[ANTENNAS-1]};
      else
        ant_en <= ANTENNAS'(1);
    end
  end

  // OUTPUT REGISTER
  // Decision 0 is still on cmp at the c0 edge, so bit 0 bypasses dp. code and tag
  // keep the last kept conversion through blanking conversions and standby.
  always_ff @(posedge clk_word or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      code <= '0;
      tag  <= '0;
    end else begin
      code <= {dp, cmp};
      tag  <= sample_tag;
    end
  end

endmodule

module clock_gate_ref (
    input  logic clk,
    input  logic enable,   // read while clk is low
    output logic gclk
);

`ifdef SYNTHESIS
  // The kit's latch-based gate, timed by the flow like any clock-gating cell.
  sg13g2_lgcp_1 latch_and (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gclk)
  );
`else
  // The same latch and AND gate as the kit's cell, for the RTL benches and co-simulation.
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gclk = clk & enable_latched;
`endif

endmodule

module decision_bit_ref #(
    parameter int BITS = 3
) (
    input  logic            clk,      // the conversion registers' clock
    input  logic            rst_n,    // synchronized reset
    input  logic [BITS-1:0] load,     // the next edge lands this bit's decision
    input  logic            clear,    // the next edge ends the conversion
    input  logic            cmp,
    output logic [BITS-1:0] dp,
    output logic [BITS-1:0] dn
);

  logic gclk;

  // The group changes at its bits' decisions and at the end of c11, so its clock passes only there.
  clock_gate_ref gate (.clk(clk), .enable(|load || clear), .gclk(gclk));

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      dp <= '0;
      dn <= '0;
    end else if (clear) begin
      dp <= '0;
      dn <= '0;
    end else begin
      for (int k = 0; k < BITS; k++) begin
        if (load[k]) begin
          dp[k] <= cmp;
          dn[k] <= !cmp;
        end
      end
    end
  end

endmodule

