// Self-synchronising PRBS7 checker for one pin. Every received bit is compared with the XOR of
// the bits 6 and 7 before it, so the checker needs no seed or word alignment, and one flipped
// bit shows as three errors. The error counter saturates and restarts on clear.
module prbs7_check #(
  parameter int unsigned CountBits = 16
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic [15:0]          word,
  input  logic                 valid,
  input  logic                 count,
  input  logic                 clear,
  output logic                 word_error,
  output logic [CountBits-1:0] errors
);

  import byte_logic_pkg::popcount16;

  logic [6:0]  history_q;
  logic [22:0] stream;
  logic [15:0] flags;

  assign stream = {word, history_q};

  always_comb begin
    for (int k = 0; k < 16; k++) flags[k] = stream[k+7] ^ stream[k+1] ^ stream[k];
  end

  logic [4:0] word_errors;

  assign word_error  = valid && flags != '0;
  assign word_errors = valid ? popcount16(flags) : '0;

  logic [CountBits-1:0] errors_q;
  logic [CountBits:0]   sum;

  assign sum = {1'b0, errors_q} + (CountBits + 1)'(word_errors);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history_q <= '0;
      errors_q  <= '0;
    end else begin
      if (valid) history_q <= word[15:9];

      if (clear)      errors_q <= '0;
      else if (count) errors_q <= sum[CountBits] ? '1 : sum[CountBits-1:0];
    end
  end

  assign errors = errors_q;

endmodule
