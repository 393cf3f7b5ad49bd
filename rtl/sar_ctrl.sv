// Conversion control, SAR register and antenna slot sequencer of the converter.

module sar_ctrl #(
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

  // CYCLE CODES
  // The count steps through a cyclic Gray code, so exactly one of its flip-flops toggles
  // at an edge. The unused codes x10x read as stopped, and IDLE is one of them.
  localparam logic [3:0] C0   = 4'b0000;
  localparam logic [3:0] C1   = 4'b0001;
  localparam logic [3:0] C2   = 4'b0011;
  localparam logic [3:0] C3   = 4'b0010;
  localparam logic [3:0] C4   = 4'b0110;
  localparam logic [3:0] C5   = 4'b0111;
  localparam logic [3:0] C6   = 4'b1111;
  localparam logic [3:0] C7   = 4'b1110;
  localparam logic [3:0] C8   = 4'b1010;
  localparam logic [3:0] C9   = 4'b1011;
  localparam logic [3:0] C10  = 4'b1001;
  localparam logic [3:0] LAST = 4'b1000;  // c11
  localparam logic [3:0] IDLE = 4'b0100;  // reset and standby, leads into c0 of a blanking conversion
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
  // kit's clock gate, which latches its enable while the clock is low. A gate may
  // hang below another one, and then sees only that gate's edges. A register's
  // enable is decoded from the cycle before the edge, the same value that its
  // next state reads.
  //   clk         the synchronizers and the run gate
  //   clk_run     the cycle counter, and the gates below it; stops in standby
  //   clk_phase   track, valid and kept: edges ending c11, c0, c1 and IDLE
  //   clk_word    code and tag: the edge ending a kept conversion, below clk_phase
  //   clk_early   edges ending c2..c6, for decisions 9..5 and the ring
  //   clk_late    edges ending c7..c10, for decisions 4..1
  //   clk_ring    the ring, the count, the next conversion's kind and the sample tag:
  //               the kept c3 edge, below clk_early
  //   each bit    dp[k] and dn[k]: the one edge that decides bit k, below its group
  logic clk_run, clk_phase, clk_word, clk_early, clk_late, clk_ring;

  assign stopped = cycle[2] && !cycle[1];

  // The run gate stays open for the edge after the last kept code, which clears valid,
  // and opens again on the free clock as soon as en_s rises. Every gate also passes the
  // clock while the synchronized reset is low. The flip-flops are held by their reset
  // pins then anyway, but an event simulator (the co-simulation among them) applies a
  // reset that is low from time zero only at a clock edge.
  logic resetting;
  logic early, late;

  assign resetting = !rst_sync_n;
  assign early = cycle == C2 || cycle == C3 || cycle == C4 || cycle == C5 || cycle == C6;
  assign late  = cycle == C7 || cycle == C8 || cycle == C9 || cycle == C10;

  clock_gate gate_run (.clk(clk), .enable(en_s || !stopped || valid || resetting), .gclk(clk_run));
  clock_gate gate_phase (.clk(clk_run), .enable(cycle == LAST || cycle == C0 || cycle == C1 || stopped || resetting),
                         .gclk(clk_phase));
  clock_gate gate_word (.clk(clk_phase), .enable((cycle == LAST && kept) || resetting), .gclk(clk_word));
  clock_gate gate_early (.clk(clk_run), .enable(early || resetting), .gclk(clk_early));
  clock_gate gate_late (.clk(clk_run), .enable(late || resetting), .gclk(clk_late));
  clock_gate gate_ring (.clk(clk_early), .enable((cycle == C2 && kept) || resetting), .gclk(clk_ring));

  // CYCLE COUNTER
  // The idle state after reset or standby enters c0 of a blanking conversion
  // without loading an output, so its first edge gives no valid.
  function automatic logic [3:0] next_cycle(input logic [3:0] current);
    case (current)
      C0:      return C1;
      C1:      return C2;
      C2:      return C3;
      C3:      return C4;
      C4:      return C5;
      C5:      return C6;
      C6:      return C7;
      C7:      return C8;
      C8:      return C9;
      C9:      return C10;
      C10:     return LAST;
      default: return C0;
    endcase
  endfunction

  always_ff @(posedge clk_run or negedge rst_sync_n) begin
    if (!rst_sync_n)          cycle <= IDLE;
    else if (cycle == LAST)   cycle <= (kept && stop) ? IDLE : C0;
    else if (stopped)         cycle <= en_s ? C0 : IDLE;
    else                      cycle <= next_cycle(cycle);
  end

  // TRACK, VALID AND KEPT
  // A blanking conversion is followed by a kept one. A kept one is followed by
  // another kept one only in one-antenna mode with no change, and by IDLE, where
  // kept clears, if en was read low.
  always_ff @(posedge clk_phase or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      track_q <= 1'b1;
      valid   <= 1'b0;
      kept    <= 1'b0;
    end else begin
      track_q <= cycle == LAST || cycle == C0 || stopped;
      valid   <= (cycle == LAST) && kept;
      if (cycle == LAST) kept <= kept ? (!stop && !blank_next) : 1'b1;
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
  // Each bit's gate picks the edge of its decision from its group's edges. The
  // picks are exact, so each toggles twice a conversion, and its latch with it.
  // The bits clear while track_q is high, from the edge ending c11 to the edge
  // ending c1, which clocks no bit. track_q comes straight from a flip-flop, so
  // the clear cannot glitch.
  logic [8:0] pick;
  logic       bits_clear_n;

  assign pick[8] = cycle == C2;
  assign pick[7] = cycle == C3;
  assign pick[6] = cycle == C4;
  assign pick[5] = cycle == C5;
  assign pick[4] = cycle == C6;
  assign pick[3] = cycle == C7;
  assign pick[2] = cycle == C8;
  assign pick[1] = cycle == C9;
  assign pick[0] = cycle == C10;

  assign bits_clear_n = rst_sync_n && !track_q;

  decision_bit bits[8:0] (
      .clk    ({{5{clk_early}}, {4{clk_late}}}),
      .clear_n(bits_clear_n),
      .pass   (resetting),
      .pick   (pick),
      .cmp    (cmp),
      .dp     (dp),
      .dn     (dn)
  );

  // ANTENNA RING AND MODES
  // ant_count and en are read at the c3 edge of a kept conversion only, where
  // the next antenna is chosen, so every antenna is enabled 11 and 23 cycles
  // before its blanking and kept samples whatever the inputs do between readings.
  // A change of count, or en read low, enables antenna 0 there, and the next
  // dwell starts with a blanking conversion. With one antenna the ring reloads
  // antenna 0 at every reading, so a ring that is not one-hot recovers, and that
  // reload starts a dwell with a blanking conversion like any change of the enables.
  always_comb begin
    enabled_antenna = '0;
    for (int i = ANTENNAS - 1; i >= 0; i--)
      if (ant_en[i]) enabled_antenna = TAG_BITS'(i);
  end

  assign ring_one_hot = (ant_en != '0) && ((ant_en & (ant_en - 1'b1)) == '0);
  assign count_read   = (ant_count == 2'b11) ? ALL : ant_count;

  // The sample tag is the antenna that this kept conversion sampled at the end of
  // c1. The ring moves only at this edge, so it still holds that antenna here.
  always_ff @(posedge clk_ring or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      sample_tag <= '0;
      ant_en     <= ANTENNAS'(1);
      count_q    <= ALL;
      stop       <= 1'b0;
      blank_next <= 1'b1;
    end else begin
      sample_tag <= enabled_antenna;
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
