// Integrated clock gate: gclk follows clk on the cycles whose enable was high before the rising edge.

module clock_gate (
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
