// Reset test of the byte logic in Icarus, from an unknown or a random power-up state
`timescale 1ps/1ps

module reset_bench;

  localparam int Ports = 10;
  localparam int CheckCycles = 320;

  // clk_word and ck250 from one source; rx_clk4 at the same rate with its own phase
  logic ck250 = 1'b0;
  logic clk_word = 1'b0;
  logic rx_clk4 = 1'b0;

  initial begin
    forever begin
      #2000;
      ck250 = 1'b1;
      clk_word = ~clk_word;
      #2000;
      ck250 = 1'b0;
    end
  end

  int stimulus_seed, deposit_seed, strobe_phase;

  initial begin
    if (!$value$plusargs("stimulus_seed=%d", stimulus_seed)) stimulus_seed = 1;
    // the third seed has no strobe until after reset, as when VDDR comes up with training
    strobe_phase = stimulus_seed == 3 ? 90000 : 100 + (stimulus_seed * 1237) % 3800;
    #(strobe_phase);
    forever #2000 rx_clk4 = ~rx_clk4;
  end

  // design
  logic          rst_n = 1'b1;
  logic [63:0]   tx_d;
  logic          dq_oe, dqs_oe, vddr_en, rx_valid;
  logic [7:0]    cal;
  logic [47:0]   os_code;
  logic [126:0]  dly_sel;
  logic [31:0]   q_even = '0, q_odd = '0;
  logic [127:0]  tx_word = '0;
  logic [127:0]  rx_word;
  logic          reg_write = 1'b0;
  logic [5:0]    reg_addr = '0;
  logic [31:0]   reg_wdata = '0;
  logic [31:0]   reg_rdata;

  byte_logic dut (.*);

  // inputs change away from the edges that sample them
  int unsigned stimulus;

  always @(posedge rx_clk4) begin
    #100;
    q_even = $random(stimulus);
    q_odd  = $random(stimulus);
  end

  always @(negedge clk_word) begin
    for (int w = 0; w < 4; w++) tx_word[32*w +: 32] = $random(stimulus);
  end

  // outputs: X or Z seen, and a signature of each
  bit [Ports-1:0] unknown = '0;
  logic [63:0]    signature [Ports];
  bit             checking = 1'b0;

  function automatic logic [63:0] fold(input logic [127:0] value);
    return value[63:0] ^ value[127:64];
  endfunction

  task automatic observe(input int index, input logic [127:0] value, input bit known);
    if (!known) unknown[index] = 1'b1;
    else signature[index] = {signature[index][62:0], signature[index][63]} ^ fold(value);
  endtask

  always @(negedge clk_word) begin
    if (checking) begin
      observe(0, 128'(tx_d),      !$isunknown(tx_d));
      observe(1, 128'(dq_oe),     !$isunknown(dq_oe));
      observe(2, 128'(dqs_oe),    !$isunknown(dqs_oe));
      observe(3, 128'(vddr_en),   !$isunknown(vddr_en));
      observe(4, 128'(cal),       !$isunknown(cal));
      observe(5, 128'(os_code),   !$isunknown(os_code));
      observe(6, 128'(dly_sel),   !$isunknown(dly_sel));
      observe(7, rx_word,         !$isunknown(rx_word));
      observe(8, 128'(rx_valid),  !$isunknown(rx_valid));
      observe(9, 128'(reg_rdata), !$isunknown(reg_rdata));
    end
  end

  function automatic string port_name(input int index);
    case (index)
      0: return "tx_d";     1: return "dq_oe";    2: return "dqs_oe";  3: return "vddr_en";
      4: return "cal";      5: return "os_code";  6: return "dly_sel"; 7: return "rx_word";
      8: return "rx_valid"; default: return "reg_rdata";
    endcase
  endfunction

  initial begin
    int reset_at, release_at;
    bit skip_reset;

    if (!$value$plusargs("stimulus_seed=%d", stimulus_seed)) stimulus_seed = 1;
    if (!$value$plusargs("deposit_seed=%d", deposit_seed)) deposit_seed = -1;
    skip_reset = $test$plusargs("skip_reset");
    stimulus = stimulus_seed;
    for (int i = 0; i < Ports; i++) signature[i] = '0;
    reset_at = 3000 + (stimulus_seed * 733) % 5000;
    release_at = 40000 + (stimulus_seed * 1511) % 8000;
    reg_addr = 6'(stimulus_seed % 16);

    if (deposit_seed >= 0) $deposit_random(dut, deposit_seed);

    // reset from an arbitrary instant, released between edges
    #(reset_at) rst_n = skip_reset;
    #(release_at) rst_n = 1'b1;
    repeat (4) @(negedge clk_word);
    checking = 1'b1;
    $display("check_start_ps = %0d", $time);

    // a few word clocks idle, then training starts on random receive data
    repeat (16) @(negedge clk_word);
    reg_write = 1'b1;
    reg_addr  = 6'h00;
    reg_wdata = 32'h1;
    @(negedge clk_word);
    reg_write = 1'b0;
    reg_addr  = 6'h01;
    repeat (CheckCycles) @(negedge clk_word);
    checking = 1'b0;

    for (int i = 0; i < Ports; i++) begin
      if (unknown[i]) $display("unknown output: %s", port_name(i));
      $display("signature_%s = %h", port_name(i), signature[i]);
    end
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
