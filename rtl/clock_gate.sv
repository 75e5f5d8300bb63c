// Integrated clock gate. The OpenROAD flow defines OPENROAD_CLKGATE, which maps it to the kit's
// sg13g2_lgcp_1 through the platform's clock gate model.
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef OPENROAD_CLKGATE
  OPENROAD_CLKGATE u_cell (
    .CK  (clk),
    .E   (enable),
    .GCK (gated_clk)
  );
`else
  // The cell latches its enable while the clock is low. Every enable here comes from a flip-flop
  // on the same rising edge, so taking it on the falling edge behaves the same and keeps latches
  // out of the simulators and the RTL check.
  logic enable_q;

  always_ff @(negedge clk) enable_q <= enable;

  assign gated_clk = clk & enable_q;
`endif

endmodule
