// Chip-level model of the converter: the real sar_ctrl around the real-number analog core.

`timescale 1ns / 1ps

module ortolan_slot_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] ant_count,
    output logic [9:0] code,
    output logic [1:0] tag,
    output logic [3:0] ant_en,
    output logic       valid
);

  logic       track, cmp_clk, track_core, cmp_clk_core;
  logic       cmp, cmp_logic;
  logic [8:0] dp, dn;

  sar_ctrl #(.ANTENNAS(4)) ctrl (
      .clk      (clk),
      .rst_n    (rst_n),
      .en       (en),
      .ant_count(ant_count),
      .cmp      (cmp_logic),
      .track    (track),
      .cmp_clk  (cmp_clk),
      .dp       (dp),
      .dn       (dn),
      .code     (code),
      .tag      (tag),
      .ant_en   (ant_en),
      .valid    (valid)
  );

  // BOUNDARY CELLS
  // As in the transistor netlist, rst_n forces tracking and comparator reset at the core, and
  // holds the logic's cmp input low.
  assign track_core   = track | !rst_n;
  assign cmp_clk_core = cmp_clk | !rst_n;
  assign cmp_logic    = cmp & rst_n;

  sar_core_model core (
      .vinp   (vinp),
      .vinn   (vinn),
      .track  (track_core),
      .cmp_clk(cmp_clk_core),
      .dp     (dp),
      .dn     (dn),
      .cmp    (cmp)
  );

endmodule
