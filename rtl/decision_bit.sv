// Bottom-plate controls of one bit, clocked through a gate of its own only at its decision.

module decision_bit (
    input  logic clk,      // its group's clock, which passes the group's decision edges
    input  logic clear_n,  // low holds the bit clear
    input  logic pass,     // opens the gate
    input  logic pick,     // the next edge is this bit's decision, read at the group's edges only
    input  logic cmp,
    output logic dp,
    output logic dn
);

  logic gclk;

  // The gate sees only the group's edges, so its latch switches on those alone.
  clock_gate gate (.clk(clk), .enable(pick || pass), .gclk(gclk));

  always_ff @(posedge gclk or negedge clear_n) begin
    if (!clear_n) begin
      dp <= 1'b0;
      dn <= 1'b0;
    end else begin
      dp <= cmp;
      dn <= !cmp;
    end
  end

endmodule
