// Strobe delay code. The code walks towards its target by at most one step a clock, whatever
// the target does, because a jump of several unit loads while an edge is in the line makes a
// runt strobe pulse. The thermometer is a register of its own, so exactly one select line
// changes at a step and none glitches.
module dly_code (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [6:0]   target,
  output logic [6:0]   code,
  output logic [126:0] sel
);

  logic [6:0]   code_q, code_d;
  logic [126:0] sel_q, sel_d;

  always_comb begin
    code_d = code_q;
    sel_d  = sel_q;
    if (target > code_q) begin
      code_d = code_q + 1'b1;
      sel_d  = {sel_q[125:0], 1'b1};
    end else if (target < code_q) begin
      code_d = code_q - 1'b1;
      sel_d  = {1'b0, sel_q[126:1]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_q <= '0;
      sel_q  <= '0;
    end else begin
      code_q <= code_d;
      sel_q  <= sel_d;
    end
  end

  assign code = code_q;
  assign sel  = sel_q;

  // one step a clock at most, and the thermometer matches the code
  logic [126:0] sel_expected;

  always_comb begin
    for (int i = 0; i < 127; i++) sel_expected[i] = i < code_q;
  end

  always_ff @(posedge clk) begin
    if (rst_n) begin
      assert (code_d == code_q || code_d == code_q + 7'd1 || code_d == code_q - 7'd1)
        else $error("delay code moves from %0d to %0d", code_q, code_d);
      assert (sel_q == sel_expected) else $error("delay thermometer does not match code %0d", code_q);
    end
  end

endmodule
