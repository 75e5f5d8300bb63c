// Word aligner for one pin. The received stream can start a word at any of 16 bit positions,
// so each aligned word is taken from the last two received words at a rotation. While search
// is high the pin's known word is looked for at every rotation, and a rotation seen in
// AlignMatches consecutive words is kept.
module word_aligner #(
  parameter logic [15:0] KnownWord = 16'hED14,
  parameter int unsigned Matches = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        search,
  input  logic [15:0] word,
  input  logic        valid,
  output logic [15:0] aligned,
  output logic        aligned_valid,
  output logic        found,
  output logic [3:0]  rotation
);

  logic [15:0] previous_q;
  logic [31:0] window;

  assign window = {word, previous_q};

  // rotation search
  logic [15:0] hits;
  logic        hit;
  logic [3:0]  hit_rotation;

  always_comb begin
    hit          = 1'b0;
    hit_rotation = '0;
    for (int r = 0; r < 16; r++) begin
      hits[r] = window[r +: 16] == KnownWord;
      if (hits[r] && !hit) begin
        hit          = 1'b1;
        hit_rotation = 4'(r);
      end
    end
  end

  logic [3:0] rotation_q, candidate_q;
  logic [2:0] run_q;
  logic       found_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous_q  <= '0;
      rotation_q  <= '0;
      candidate_q <= '0;
      run_q       <= '0;
      found_q     <= 1'b0;
    end else begin
      if (valid) previous_q <= word;

      if (clear) begin
        rotation_q  <= '0;
        candidate_q <= '0;
        run_q       <= '0;
        found_q     <= 1'b0;
      end else if (search && valid && !found_q) begin
        if (!hit) begin
          run_q <= '0;
        end else if (run_q != '0 && hit_rotation == candidate_q) begin
          run_q <= run_q + 1'b1;
          if (32'(run_q) + 1 >= Matches) begin
            found_q    <= 1'b1;
            rotation_q <= hit_rotation;
          end
        end else begin
          candidate_q <= hit_rotation;
          run_q       <= 3'd1;
        end
      end
    end
  end

  assign found    = found_q;
  assign rotation = rotation_q;

  // aligned output
  logic [15:0] aligned_q;
  logic        aligned_valid_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      aligned_q       <= '0;
      aligned_valid_q <= 1'b0;
    end else begin
      aligned_valid_q <= valid;
      if (valid) aligned_q <= window[5'(rotation_q) +: 16];
    end
  end

  assign aligned       = aligned_q;
  assign aligned_valid = aligned_valid_q;

  always_ff @(posedge clk) begin
    if (rst_n && search && valid)
      assert ((hits & (hits - 16'd1)) == 16'd0) else $error("known word seen at two rotations");
  end

endmodule
