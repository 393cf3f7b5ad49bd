// Bottom-plate controls of three bits, clocked through one clock gate at four edges of a conversion.

module decision_bit #(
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
  clock_gate gate (.clk(clk), .enable(|load || clear), .gclk(gclk));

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
