// RX gearbox: at each rx_clk4 edge the even and odd deserialiser outputs of a pin are interleaved
// into 8 bits in arrival order, and every second group completes a 16-bit word per pin. Words
// cross into clk_word through an 8-entry FIFO with Gray-coded pointers. rx_clk4 has the word
// rate's frequency and an unknown phase, and the strobe delay sweep slides that phase by up to
// a few ns, so the read side starts only once two words are visible and then reads every clock
// while the FIFO is not empty; the spare word absorbs a write that slips past a read edge. The
// word read is registered before it leaves, with the count of ones of each pin beside it for
// the offset search.
module rx_gearbox
  import byte_logic_pkg::popcount16;
#(
  parameter int unsigned Pins = 8
) (
  input  logic                 rx_clk4,
  input  logic                 rx_rst_n,
  input  logic [4*Pins-1:0]    q_even,
  input  logic [4*Pins-1:0]    q_odd,

  input  logic                 clk_word,
  input  logic                 rst_n,
  output logic [16*Pins-1:0]   word,
  output logic [5*Pins-1:0]    ones,
  output logic                 valid
);

  localparam int unsigned Depth = 8;
  localparam int unsigned PtrBits = 4;
  localparam logic [PtrBits-1:0] StartLevel = 4'd2;

  function automatic logic [PtrBits-1:0] bin_to_gray(input logic [PtrBits-1:0] bin);
    return bin ^ (bin >> 1);
  endfunction

  function automatic logic [PtrBits-1:0] gray_to_bin(input logic [PtrBits-1:0] gray);
    logic [PtrBits-1:0] bin;
    bin[PtrBits-1] = gray[PtrBits-1];
    for (int i = PtrBits - 2; i >= 0; i--) bin[i] = bin[i+1] ^ gray[i];
    return bin;
  endfunction

  // interleave, e_q0 first
  logic [8*Pins-1:0] group;

  always_comb begin
    for (int p = 0; p < Pins; p++) begin
      for (int k = 0; k < 4; k++) begin
        group[8*p + 2*k]     = q_even[4*p + k];
        group[8*p + 2*k + 1] = q_odd[4*p + k];
      end
    end
  end

  // word assembly and write side
  logic [8*Pins-1:0]   first_q;
  logic                second_q;
  logic [PtrBits-1:0]  write_bin_q, write_gray_q;
  logic [Depth-1:0]    write_select_q, write_enable_q;
  logic [Depth-1:0][16*Pins-1:0] memory_q;
  logic [16*Pins-1:0]  full_word;

  always_comb begin
    for (int p = 0; p < Pins; p++) full_word[16*p +: 16] = {group[8*p +: 8], first_q[8*p +: 8]};
  end

  always_ff @(posedge rx_clk4 or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      first_q        <= '0;
      second_q       <= 1'b0;
      write_bin_q    <= '0;
      write_gray_q   <= '0;
      write_select_q <= Depth'(1);
      write_enable_q <= '0;
    end else begin
      second_q       <= ~second_q;
      write_enable_q <= second_q ? '0 : write_select_q;
      if (!second_q) begin
        first_q <= group;
      end else begin
        write_bin_q    <= write_bin_q + 1'b1;
        write_gray_q   <= bin_to_gray(write_bin_q + 1'b1);
        write_select_q <= {write_select_q[Depth-2:0], write_select_q[Depth-1]};
      end
    end
  end

  // The storage has no reset, since a word is only read after its pointer has crossed. Each
  // entry's write enable is a flip-flop of its own, set a clock ahead from a one-hot select, and
  // it gates the entry's clock. The eight clock gates take the place of an enable multiplexer in
  // front of each of the 1,024 storage flip-flops, which saves about 1,500 cells in synthesis.
  for (genvar i = 0; i < Depth; i++) begin : g_entry
    logic entry_clk;

    clock_gate u_gate (
      .clk       (rx_clk4),
      .enable    (write_enable_q[i]),
      .gated_clk (entry_clk)
    );

    always_ff @(posedge entry_clk) memory_q[i] <= full_word;
  end

  // read side
  logic [PtrBits-1:0] write_gray_sync;
  logic [PtrBits-1:0] read_bin_q;
  logic [Depth-1:0]   read_select_q;
  logic [PtrBits-1:0] level;
  logic               started_q;
  logic               read;

  sync_ff #(.Width(PtrBits)) u_write_sync (
    .clk   (clk_word),
    .rst_n (rst_n),
    .d     (write_gray_q),
    .q     (write_gray_sync)
  );

  assign level = gray_to_bin(write_gray_sync) - read_bin_q;
  assign read  = (started_q || level >= StartLevel) && level != '0;

  logic [16*Pins-1:0] word_q, word_d;
  logic [5*Pins-1:0]  ones_q, ones_d;
  logic               valid_q;

  // one-hot read select, as on the write side
  always_comb begin
    word_d = '0;
    for (int i = 0; i < Depth; i++) word_d |= memory_q[i] & {16*Pins{read_select_q[i]}};
    for (int p = 0; p < Pins; p++) ones_d[5*p +: 5] = popcount16(word_d[16*p +: 16]);
  end

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      read_bin_q    <= '0;
      read_select_q <= Depth'(1);
      started_q     <= 1'b0;
      valid_q       <= 1'b0;
    end else begin
      if (level >= StartLevel) started_q <= 1'b1;
      if (read) begin
        read_bin_q    <= read_bin_q + 1'b1;
        read_select_q <= {read_select_q[Depth-2:0], read_select_q[Depth-1]};
      end
      valid_q <= read;
    end
  end

  always_ff @(posedge clk_word) begin
    if (read) begin
      word_q <= word_d;
      ones_q <= ones_d;
    end
  end

  assign word  = word_q;
  assign ones  = ones_q;
  assign valid = valid_q;

  always_ff @(posedge clk_word) begin
    if (rst_n) assert (level <= PtrBits'(Depth)) else $error("RX FIFO overflow, level %0d", level);
  end

  always_ff @(posedge rx_clk4) begin
    if (rx_rst_n)
      assert (write_select_q != '0 && (write_select_q & (write_select_q - 1'b1)) == '0)
        else $error("RX FIFO entry select lost");
  end

endmodule
