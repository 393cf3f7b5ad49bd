// Conversion control, SAR register and antenna slot sequencer of the converter.

module sar_ctrl #(
    parameter int ANTENNAS = 4,
    parameter int TAG_BITS = $clog2(ANTENNAS)
) (
    input  logic                clk,
    input  logic                rst_n,     // asynchronous assert, synchronous release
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
  localparam logic [3:0] IDLE = 4'd15;  // reset only, leads into c0

  logic [3:0]          cycle;
  logic                track_q;
  logic                kept;           // conversion in progress is kept, not blanking
  logic [TAG_BITS-1:0] sample_tag;
  logic [TAG_BITS-1:0] enabled_antenna;
  logic                ring_one_hot;
  logic [1:0]          reset_sync;
  logic                rst_sync_n;     // rst_n with its release synchronized to clk

  // RESET SYNCHRONIZER
  // rst_n asserts every state flop at once through this pair, and its release
  // reaches them two rising edges later. A release inside the recovery window
  // can only leave the first stage metastable, and the second stage resolves it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // CYCLE COUNTER
  // The idle state after reset enters c0 of a blanking conversion without
  // loading an output, so the first edge after the synchronized release gives
  // no valid.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      cycle <= IDLE;
      kept  <= 1'b0;
    end else if (cycle >= LAST) begin
      cycle <= 4'd0;
      if (cycle == LAST) kept <= !kept;
    end else begin
      cycle <= cycle + 4'd1;
    end
  end

  // TRACK AND COMPARATOR CLOCK
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) track_q <= 1'b1;
    else             track_q <= (cycle >= LAST) || (cycle == 4'd0);
  end

  // rst_n forces tracking and comparator reset directly, so the array and the
  // latch are in a known state even before the first clock edge has loaded the
  // flops. The synchronized reset then holds track_q high until the logic runs,
  // and the idle state keeps it high into c0. track_q changes only just after a
  // rising edge, while clk is high, so the OR cannot glitch. cmp_clk is high in
  // c0 and c1 and follows clk in c2..c11.
  assign track   = track_q | !rst_n;
  assign cmp_clk = clk | track;

  // BOTTOM-PLATE CONTROL
  // The decision of cycle c (c2..c10) lands at the next rising edge on bit
  // 10 - c of the side that was higher. dp therefore holds decisions 9..1.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      dp <= '0;
      dn <= '0;
    end else if (cycle >= 4'd2 && cycle <= 4'd10) begin
      dp[4'd10 - cycle] <= cmp;
      dn[4'd10 - cycle] <= !cmp;
    end else if (cycle >= LAST) begin
      dp <= '0;
      dn <= '0;
    end
  end

  // ANTENNA RING
  always_comb begin
    enabled_antenna = '0;
    for (int i = ANTENNAS - 1; i >= 0; i--)
      if (ant_en[i]) enabled_antenna = TAG_BITS'(i);
  end

  assign ring_one_hot = (ant_en != '0) && ((ant_en & (ant_en - 1'b1)) == '0);

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      ant_en     <= ANTENNAS'(1);
      sample_tag <= '0;
    end else begin
      if (cycle == 4'd1) sample_tag <= enabled_antenna;
      if (cycle == 4'd2 && kept) begin
        if (ring_one_hot) ant_en <= {ant_en[ANTENNAS-2:0], ant_en[ANTENNAS-1]};
        else              ant_en <= ANTENNAS'(1);
      end
    end
  end

  // OUTPUT REGISTER
  // Decision 0 is still on cmp at the c0 edge, so bit 0 bypasses dp.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      code  <= '0;
      tag   <= '0;
      valid <= 1'b0;
    end else begin
      valid <= (cycle == LAST) && kept;
      if (cycle == LAST && kept) begin
        code <= {dp, cmp};
        tag  <= sample_tag;
      end
    end
  end

endmodule
