// Logic of the DQ byte slice: TX and RX gearboxes, PRBS7 generators and checkers, word aligners,
// the strobe delay code, the training sequencer and the register block. clk_word and ck250
// come from one source; rx_clk4 is the received strobe divided by 4 and has its own reset
// release. The strobe never stops, so its driver is enabled from reset.
module byte_logic
  import byte_logic_pkg::*;
(
  input  logic          clk_word,
  input  logic          ck250,
  input  logic          rst_n,
  input  logic          rx_clk4,
  output logic [63:0]   tx_d,
  output logic          dq_oe,
  output logic          dqs_oe,
  output logic          vddr_en,
  output logic [7:0]    cal,
  output logic [47:0]   os_code,
  output logic [126:0]  dly_sel,
  input  logic [31:0]   q_even,
  input  logic [31:0]   q_odd,
  input  logic [127:0]  tx_word,
  output logic [127:0]  rx_word,
  output logic          rx_valid,
  input  logic          reg_write,
  input  logic [5:0]    reg_addr,
  input  logic [31:0]   reg_wdata,
  output logic [31:0]   reg_rdata
);

  // PRBS seeds 16 bits apart in the sequence
  localparam logic [7*Pins-1:0] PrbsSeeds = {7'h67, 7'h31, 7'h2D, 7'h38, 7'h2B, 7'h27, 7'h18, 7'h7F};

  // resets
  // The assertions beside the logic sample the word-clock reset synchronously.
  /* verilator lint_off SYNCASYNCNET */
  logic rst_word_n, rst_rx_n;
  /* verilator lint_on SYNCASYNCNET */

  reset_sync u_reset_word (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));
  reset_sync u_reset_rx   (.clk(rx_clk4),  .rst_n(rst_n), .rst_sync_n(rst_rx_n));

  // control
  logic                  start, prbs_check, user_data, vddr_on, offset_set, delay_set, cal_on, tx_on;
  logic [6:0]            delay_set_code;
  logic [47:0]           offset_set_code;
  logic                  check_clear, check_count, align_clear, align_search;
  logic                  tx_known_word, tx_user_data;
  logic [6:0]            delay_target, delay_code;
  phase_e                phase;
  cause_e                cause;
  logic [Pins-1:0]       trained;
  logic [15:0]           train_cycles;
  logic [6:0]            eye_centre, eye_start;
  logic [7:0]            eye_length;

  // transmit
  logic [127:0] prbs_word, tx_source;

  for (genvar p = 0; p < Pins; p++) begin : g_tx
    localparam logic [15:0] Known = (p % 2 == 1) ? ~AlignWord : AlignWord;

    prbs7_gen #(.Seed(PrbsSeeds[7*p +: 7])) u_prbs (
      .clk   (clk_word),
      .rst_n (rst_word_n),
      .word  (prbs_word[16*p +: 16])
    );

    assign tx_source[16*p +: 16] = tx_known_word ? Known :
                                   tx_user_data  ? tx_word[16*p +: 16] : prbs_word[16*p +: 16];
  end

  tx_gearbox #(.Pins(Pins)) u_tx_gearbox (
    .clk_word (clk_word),
    .ck250    (ck250),
    .rst_n    (rst_word_n),
    .word     (tx_source),
    .frame    (tx_d)
  );

  // receive
  logic [127:0]          raw_word;
  logic [39:0]           raw_ones;
  logic                  raw_valid;
  logic [Pins-1:0]       word_error;
  logic [Pins-1:0][15:0] errors;
  logic [Pins-1:0]       error_free, aligned;
  logic [Pins-1:0][3:0]  rotation;
  logic [Pins-1:0]       aligned_valid;

  rx_gearbox #(.Pins(Pins)) u_rx_gearbox (
    .rx_clk4  (rx_clk4),
    .rx_rst_n (rst_rx_n),
    .q_even   (q_even),
    .q_odd    (q_odd),
    .clk_word (clk_word),
    .rst_n    (rst_word_n),
    .word     (raw_word),
    .ones     (raw_ones),
    .valid    (raw_valid)
  );

  for (genvar p = 0; p < Pins; p++) begin : g_rx
    localparam logic [15:0] Known = (p % 2 == 1) ? ~AlignWord : AlignWord;

    prbs7_check u_check (
      .clk         (clk_word),
      .rst_n       (rst_word_n),
      .word        (raw_word[16*p +: 16]),
      .valid       (raw_valid),
      .count       (check_count),
      .clear       (check_clear),
      .word_error  (word_error[p]),
      .errors      (errors[p])
    );

    assign error_free[p] = errors[p] == '0;

    word_aligner #(.KnownWord(Known), .Matches(AlignMatches)) u_aligner (
      .clk           (clk_word),
      .rst_n         (rst_word_n),
      .clear         (align_clear),
      .search        (align_search),
      .word          (raw_word[16*p +: 16]),
      .valid         (raw_valid),
      .aligned       (rx_word[16*p +: 16]),
      .aligned_valid (aligned_valid[p]),
      .found         (aligned[p]),
      .rotation      (rotation[p])
    );
  end

  assign rx_valid = &aligned_valid;

  // strobe delay
  dly_code u_dly_code (
    .clk    (clk_word),
    .rst_n  (rst_word_n),
    .target (delay_target),
    .code   (delay_code),
    .sel    (dly_sel)
  );

  // training
  train_seq u_train (
    .clk             (clk_word),
    .rst_n           (rst_word_n),
    .start           (start),
    .prbs_check      (prbs_check),
    .user_data       (user_data),
    .cal_on          (cal_on),
    .tx_on           (tx_on),
    .vddr_on         (vddr_on),
    .offset_set      (offset_set),
    .offset_set_code (offset_set_code),
    .delay_set       (delay_set),
    .delay_set_code  (delay_set_code),
    .rx_ones         (raw_ones),
    .rx_valid        (raw_valid),
    .word_error      (word_error),
    .error_free      (error_free),
    .aligned         (aligned),
    .delay_code      (delay_code),
    .check_clear     (check_clear),
    .check_count     (check_count),
    .align_clear     (align_clear),
    .align_search    (align_search),
    .delay_target    (delay_target),
    .os_code         (os_code),
    .cal             (cal),
    .dq_oe           (dq_oe),
    .vddr_en         (vddr_en),
    .tx_known_word   (tx_known_word),
    .tx_user_data    (tx_user_data),
    .phase           (phase),
    .cause           (cause),
    .trained         (trained),
    .train_cycles    (train_cycles),
    .eye_centre      (eye_centre),
    .eye_start       (eye_start),
    .eye_length      (eye_length)
  );

  // registers
  regs u_regs (
    .clk             (clk_word),
    .rst_n           (rst_word_n),
    .reg_write       (reg_write),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_rdata       (reg_rdata),
    .start           (start),
    .prbs_check      (prbs_check),
    .user_data       (user_data),
    .vddr_on         (vddr_on),
    .offset_set      (offset_set),
    .delay_set       (delay_set),
    .cal_on          (cal_on),
    .tx_on           (tx_on),
    .delay_set_code  (delay_set_code),
    .offset_set_code (offset_set_code),
    .phase           (phase),
    .cause           (cause),
    .trained         (trained),
    .train_cycles    (train_cycles),
    .delay_code      (delay_code),
    .os_code         (os_code),
    .rotation        (rotation),
    .eye_centre      (eye_centre),
    .eye_start       (eye_start),
    .eye_length      (eye_length),
    .errors          (errors)
  );

  assign dqs_oe = 1'b1;

endmodule
