// PRBS7 generator (x^7 + x^6 + 1), one 16-bit word a clock, word bit 0 first
module prbs7_gen #(
  parameter logic [6:0] Seed = 7'h7F
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] word
);

  // history_q[6] is the newest bit of the last word
  logic [6:0]  history_q, history_d;
  logic [15:0] word_q, word_d;

  always_comb begin
    logic [22:0] stream;
    stream = {16'b0, history_q};
    for (int n = 7; n < 23; n++) stream[n] = stream[n-6] ^ stream[n-7];
    word_d    = stream[22:7];
    history_d = stream[22:16];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history_q <= Seed;
      word_q    <= '0;
    end else begin
      history_q <= history_d;
      word_q    <= word_d;
    end
  end

  assign word = word_q;

  always_ff @(posedge clk) begin
    if (rst_n) assert (history_q != '0) else $error("PRBS7 generator locked at zero");
  end

endmodule
