// Wrapper of sar_ctrl for ngspice d_cosim with one input and one output vector.

// d_cosim lists each vector from its msb, so the netlist order is
// [clk rst_n en ant_count1 ant_count0 cmp_n] and [track cmp_clk dp8..dp0 dn8..dn0 code9..code0 tag1 tag0 ant_en3..ant_en0 valid].
module sar_ctrl_cosim (
    input  logic [5:0]  din,
    output logic [36:0] dout
);

  logic       cmp;
  logic       track;
  logic       cmp_clk;
  logic [8:0] dp;
  logic [8:0] dn;
  logic [9:0] code;
  logic [1:0] tag;
  logic [3:0] ant_en;
  logic       valid;

  // cmp_n comes from the latch through an inverter
  assign cmp = !din[0];

  sar_ctrl #(.ANTENNAS(4)) ctrl (
      .clk      (din[5]),
      .rst_n    (din[4]),
      .en       (din[3]),
      .ant_count(din[2:1]),
      .cmp      (cmp),
      .track    (track),
      .cmp_clk  (cmp_clk),
      .dp       (dp),
      .dn       (dn),
      .code     (code),
      .tag      (tag),
      .ant_en   (ant_en),
      .valid    (valid)
  );

  assign dout = {track, cmp_clk, dp, dn, code, tag, ant_en, valid};

endmodule
