// Unit testbench of the training sequencer: offset search against ideal comparators and the
// choice of the common-eye centre from pass maps made up here
`timescale 1ns/1ps

module train_seq_bench;
  import byte_logic_pkg::*;

  localparam int Latency = 4;
  localparam real Lsb = 1.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;

  always #4 clk = ~clk;

  // sequencer and delay code
  logic                  start = 1'b0;
  logic [39:0]           rx_ones;
  logic [Pins-1:0]       word_error;
  logic [Pins-1:0]       error_free, aligned;
  logic [6:0]            delay_target, delay_code, eye_centre, eye_start;
  logic [7:0]            eye_length;
  logic [126:0]          dly_sel;
  logic [47:0]           os_code;
  logic [Pins-1:0]       cal, trained;
  logic                  check_clear, check_count, align_clear, align_search;
  logic                  dq_oe, vddr_en, tx_known_word, tx_user_data;
  logic [15:0]           train_cycles;
  phase_e                phase;
  cause_e                cause;

  train_seq u_train (
    .clk             (clk),
    .rst_n           (rst_n),
    .start           (start),
    .prbs_check      (1'b0),
    .user_data       (1'b0),
    .cal_on          (1'b0),
    .tx_on           (1'b0),
    .vddr_on         (1'b0),
    .offset_set      (1'b0),
    .offset_set_code ('0),
    .delay_set       (1'b0),
    .delay_set_code  ('0),
    .rx_ones         (rx_ones),
    .rx_valid        (1'b1),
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

  dly_code u_dly_code (
    .clk    (clk),
    .rst_n  (rst_n),
    .target (delay_target),
    .code   (delay_code),
    .sel    (dly_sel)
  );

  // Comparators with an offset in LSB: a sampler reads vref high while its threshold
  // (offset plus the code's signed magnitude) lies below vref, seen Latency clocks late.
  real        offset [Pins];
  logic [47:0] os_delayed [Latency];

  function automatic int code_value(input logic [5:0] code);
    return code[5] ? int'(code[4:0]) : -int'(code[4:0]);
  endfunction

  always @(posedge clk) begin
    for (int i = Latency - 1; i > 0; i--) os_delayed[i] <= os_delayed[i-1];
    os_delayed[0] <= os_code;
  end

  always_comb begin
    for (int p = 0; p < Pins; p++)
      rx_ones[5*p +: 5] = (offset[p] + code_value(os_delayed[Latency-1][6*p +: 6]) * Lsb < 0.0)
                          ? 5'd16 : 5'd0;
  end

  // pass map of each pin against the delay code
  bit pass [Pins][DelayCodes];

  always_comb begin
    for (int p = 0; p < Pins; p++) begin
      error_free[p]  = pass[p][delay_code];
      word_error[p]  = !pass[p][delay_code];
    end
  end

  always @(posedge clk) aligned <= align_clear ? '0 : (align_search ? '1 : aligned);

  // reference choice: lowest closed run of the byte within 2 codes of the longest
  int expected_start, expected_length;

  task automatic reference_eye();
    int longest, start_code, length;
    bit common [DelayCodes];
    for (int c = 0; c < DelayCodes; c++) begin
      common[c] = 1'b1;
      for (int p = 0; p < Pins; p++) common[c] &= pass[p][c];
    end
    longest = 0;
    for (int pass_index = 0; pass_index < 2; pass_index++) begin
      expected_start = -1;
      expected_length = 0;
      start_code = -1;
      for (int c = 0; c < DelayCodes; c++) begin
        if (common[c] && (c == 0 || !common[c-1])) start_code = c;
        if (!common[c] && c > 0 && common[c-1] && start_code > 0) begin
          length = c - start_code;
          if (pass_index == 0 && length > longest) longest = length;
          if (pass_index == 1 && expected_start < 0 && length + 2 >= longest) begin
            expected_start = start_code;
            expected_length = length;
          end
        end
      end
    end
  endtask

  // one training with the pass maps and offsets in place
  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("check failed: %s", what);
    end
  endtask

  task automatic train(input string name);
    int cycles;
    reference_eye();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (!(phase == PhaseDone || phase == PhaseFail) && cycles < 4000) begin
      @(negedge clk);
      cycles++;
    end
    for (int p = 0; p < Pins; p++) begin
      int nearest;
      nearest = -$rtoi(offset[p] + (offset[p] >= 0.0 ? 0.5 : -0.5));
      check(code_value(os_code[6*p +: 6]) - nearest <= 1 && nearest - code_value(os_code[6*p +: 6]) <= 1,
            $sformatf("%s: pin %0d trimmed to %0d LSB, offset %.2f LSB", name, p,
                      code_value(os_code[6*p +: 6]), offset[p]));
    end
    if (expected_start < 0) begin
      check(phase == PhaseFail && cause == CauseNoEye,
            $sformatf("%s: no closed common eye, ended in phase %0d cause %0d", name, phase, cause));
    end else begin
      check(phase == PhaseDone, $sformatf("%s: ended in phase %0d cause %0d", name, phase, cause));
      check(int'(eye_start) == expected_start && int'(eye_length) == expected_length,
            $sformatf("%s: run %0d+%0d chosen, %0d+%0d expected", name, eye_start, eye_length,
                      expected_start, expected_length));
      check(int'(delay_code) == expected_start + (expected_length - 1) / 2,
            $sformatf("%s: delay code %0d at the end", name, delay_code));
    end
  endtask

  // pass maps
  task automatic clear_maps(input bit value);
    for (int p = 0; p < Pins; p++)
      for (int c = 0; c < DelayCodes; c++) pass[p][c] = value;
  endtask

  task automatic open_run(input int pin, input int first, input int last);
    for (int p = 0; p < Pins; p++)
      if (pin < 0 || p == pin)
        for (int c = first; c <= last; c++) pass[p][c] = 1'b1;
  endtask

  task automatic close_code(input int pin, input int code);
    for (int p = 0; p < Pins; p++) if (pin < 0 || p == pin) pass[p][code] = 1'b0;
  endtask

  int seed = 7;

  function automatic int random_value();
    return $random(seed) & 32'h7FFF_FFFF;
  endfunction

  initial begin
    for (int p = 0; p < Pins; p++) offset[p] = 0.0;
    for (int i = 0; i < Latency; i++) os_delayed[i] = '0;
    clear_maps(1'b0);
    #20 rst_n = 1'b1;

    // runs of 21, 23 and 21 codes: the lowest within 2 of the longest wins
    for (int p = 0; p < Pins; p++) offset[p] = 7.3 * (p - 3.5);
    clear_maps(1'b0);
    open_run(-1, 0, 10);
    open_run(-1, 20, 40);
    open_run(-1, 60, 82);
    open_run(-1, 100, 127);
    train("lowest near-longest");

    // a run 3 codes longer wins
    clear_maps(1'b0);
    open_run(-1, 10, 29);
    open_run(-1, 50, 72);
    train("longer by three");

    // the byte's eye is the AND of the pins
    clear_maps(1'b0);
    open_run(-1, 30, 70);
    close_code(2, 33);
    close_code(5, 66);
    open_run(4, 90, 100);
    train("AND of the pins");

    // a run from code 1 is closed, since code 0 fails
    clear_maps(1'b0);
    open_run(-1, 1, 30);
    open_run(-1, 50, 75);
    train("closed from code 1");

    // open at both ends only: no closed eye
    clear_maps(1'b0);
    open_run(-1, 0, 50);
    open_run(-1, 90, 127);
    train("open runs only");

    // random maps and offsets
    for (int n = 0; n < 6; n++) begin
      clear_maps(1'b0);
      for (int p = 0; p < Pins; p++) offset[p] = (random_value() % 5000) / 100.0 - 25.0;
      for (int r = 0; r < 5; r++) begin
        int first, length;
        first = random_value() % 128;
        length = 8 + random_value() % 24;
        open_run(-1, first, first + length > 127 ? 127 : first + length);
      end
      for (int k = 0; k < 4; k++) close_code(random_value() % Pins, random_value() % 128);
      train($sformatf("random map %0d", n));
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
