// TX gearbox: each pin's 16-bit word at clk_word goes to the serialiser as two 8-bit frames at
// ck250, low byte first. The two clocks come from one source with coincident rising edges, so a
// parity bit toggled at clk_word and sampled at ck250 tells the ck250 edge after a new word (low
// byte) from the one that coincides with the next clk_word edge (high byte). Every path here is
// synchronous.
module tx_gearbox #(
  parameter int unsigned Pins = 8
) (
  input  logic                 clk_word,
  input  logic                 ck250,
  input  logic                 rst_n,
  input  logic [16*Pins-1:0]   word,
  output logic [8*Pins-1:0]    frame
);

  // word side
  logic [16*Pins-1:0] word_q;
  logic               parity_q;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      word_q   <= '0;
      parity_q <= 1'b0;
    end else begin
      word_q   <= word;
      parity_q <= ~parity_q;
    end
  end

  // frame side
  logic               parity_seen_q;
  logic               low_half;
  logic [8*Pins-1:0]  frame_q, frame_d;

  assign low_half = parity_q ^ parity_seen_q;

  always_comb begin
    for (int p = 0; p < Pins; p++) begin
      frame_d[8*p +: 8] = low_half ? word_q[16*p +: 8] : word_q[16*p+8 +: 8];
    end
  end

  always_ff @(posedge ck250 or negedge rst_n) begin
    if (!rst_n) begin
      parity_seen_q <= 1'b0;
      frame_q       <= '0;
    end else begin
      parity_seen_q <= parity_q;
      frame_q       <= frame_d;
    end
  end

  assign frame = frame_q;

endmodule
