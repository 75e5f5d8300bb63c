// Self-checking testbench of the byte logic around the byte model
`timescale 1ps/1fs

module byte_bench;
  import byte_logic_pkg::*;

  localparam int WordCycles = 8000;
  localparam int TrainingWait = 5000;
  localparam int PrbsWords = 512;
  localparam int UserWords = 400;
  localparam logic [6:0] LatencyCodes [2] = '{7'd0, 7'd127};

  // clk_word and ck250 from one source, rising edges together
  logic ck250 = 1'b0;
  logic clk_word = 1'b0;

  initial begin
    forever begin
      #2000;
      ck250 = 1'b1;
      clk_word = ~clk_word;
      #2000;
      ck250 = 1'b0;
    end
  end

  // design and model
  logic          rst_n = 1'b1;
  logic          rx_clk4;
  logic [63:0]   tx_d;
  logic          dq_oe, dqs_oe, vddr_en, vddr_ready;
  logic [7:0]    cal;
  logic [47:0]   os_code;
  logic [126:0]  dly_sel;
  logic [31:0]   q_even, q_odd;
  logic [127:0]  tx_word = '0;
  logic [127:0]  rx_word;
  logic          rx_valid;
  logic          reg_write = 1'b0;
  logic [5:0]    reg_addr = '0;
  logic [31:0]   reg_wdata = '0;
  logic [31:0]   reg_rdata;

  byte_logic dut (.*);

  byte_model u_model (
    .ck250      (ck250),
    .tx_d       (tx_d),
    .dq_oe      (dq_oe),
    .dqs_oe     (dqs_oe),
    .vddr_en    (vddr_en),
    .cal        (cal),
    .os_code    (os_code),
    .dly_sel    (dly_sel),
    .q_even     (q_even),
    .q_odd      (q_odd),
    .rx_clk4    (rx_clk4),
    .vddr_ready (vddr_ready)
  );

  // checks
  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("check failed: %s", what);
    end
  endtask

  // word clock count
  int cycle = 0;

  always @(posedge clk_word) cycle <= cycle + 1;

  // register port, driven on the falling edge
  task automatic write_reg(input logic [5:0] addr, input logic [31:0] data);
    @(negedge clk_word);
    reg_write = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge clk_word);
    reg_write = 1'b0;
  endtask

  task automatic read_reg(input logic [5:0] addr, output logic [31:0] data);
    @(negedge clk_word);
    reg_addr = addr;
    @(negedge clk_word);
    data = reg_rdata;
  endtask

  function automatic int code_value(input logic [5:0] code);
    return code[5] ? int'(code[4:0]) : -int'(code[4:0]);
  endfunction

  function automatic string phase_name(input logic [3:0] phase);
    case (phase)
      PhaseIdle:   return "IDLE";
      PhaseWait:   return "WAIT";
      PhaseOffset: return "OFFSET";
      PhaseStrobe: return "STROBE";
      PhaseCentre: return "CENTRE";
      PhaseAlign:  return "ALIGN";
      PhaseDone:   return "DONE";
      default:     return "FAIL";
    endcase
  endfunction

  function automatic string cause_name(input logic [3:0] cause);
    case (cause)
      CauseNone:       return "none";
      CauseNoEye:      return "no_closed_common_eye";
      CauseOffsetRail: return "offset_search_at_rail_code";
      default:         return "time_out";
    endcase
  endfunction

  // VDDR settled on the way into OFFSET, every step of the delay code at most one
  phase_e     phase_seen = PhaseIdle;
  int         vddr_late = 0;
  int         delay_jumps = 0;
  logic [6:0] delay_seen = '0;

  always @(negedge clk_word) begin
    if (dut.u_train.phase == PhaseOffset && phase_seen == PhaseWait && vddr_ready !== 1'b1)
      vddr_late++;
    phase_seen <= dut.u_train.phase;
    if (int'(dut.delay_code) - int'(delay_seen) > 1 || int'(delay_seen) - int'(dut.delay_code) > 1)
      delay_jumps++;
    delay_seen <= dut.delay_code;
  end

  // words the mission checker counts
  int prbs_words = 0;

  always @(negedge clk_word) begin
    if (dut.check_count && !dut.u_train.in_training(dut.u_train.phase)) prbs_words++;
  end

  // pass map of every pin, taken as each code of the sweep is decided
  logic [7:0] pass_map [DelayCodes];
  bit         pass_seen [DelayCodes];

  always @(negedge clk_word) begin
    if (dut.u_train.strobe_decide) begin
      pass_map[dut.u_train.step_q]  <= dut.u_train.step_pass;
      pass_seen[dut.u_train.step_q] <= 1'b1;
    end
  end

  // receive-path latency: per pin, the word clocks from an offset code change to the first
  // word with a sample of the new code and to the first word with only such samples
  bit         latency_armed = 1'b0;
  logic [5:0] latency_target;
  int         change_cycle [Pins];
  int         first_sample [Pins];
  int         first_full [Pins];
  int         stale_after_full [Pins];
  logic [47:0] os_seen = '0;

  always @(negedge clk_word) begin
    if (latency_armed) begin
      for (int p = 0; p < Pins; p++) begin
        logic [15:0] expected, word;
        int age;
        if (os_code[6*p +: 6] != os_seen[6*p +: 6] && os_code[6*p +: 6] == latency_target)
          change_cycle[p] = cycle;
        if (change_cycle[p] >= 0 && dut.raw_valid) begin
          expected = code_value(latency_target) < 0 ? 16'hFFFF : 16'h0000;
          word = dut.raw_word[16*p +: 16];
          age = cycle - change_cycle[p];
          if (first_sample[p] < 0 && (word ~^ expected) != 16'h0000) first_sample[p] = age;
          if (first_full[p] < 0 && word == expected) first_full[p] = age;
          else if (first_full[p] >= 0 && word != expected) stale_after_full[p]++;
        end
      end
    end
    os_seen <= os_code;
  end

  task automatic measure_latency(input logic [5:0] from_code, input logic [5:0] to_code,
                                 inout int first_worst, inout int full_worst);
    write_reg(AddrOffsetSetLo, {8'd0, {4{from_code}}});
    write_reg(AddrOffsetSetHi, {8'd0, {4{from_code}}});
    repeat (40) @(negedge clk_word);
    for (int p = 0; p < Pins; p++) begin
      change_cycle[p] = -1;
      first_sample[p] = -1;
      first_full[p] = -1;
      stale_after_full[p] = 0;
    end
    latency_target = to_code;
    latency_armed = 1'b1;
    write_reg(AddrOffsetSetLo, {8'd0, {4{to_code}}});
    write_reg(AddrOffsetSetHi, {8'd0, {4{to_code}}});
    repeat (24) @(negedge clk_word);
    latency_armed = 1'b0;
    for (int p = 0; p < Pins; p++) begin
      check(first_sample[p] >= 0 && first_full[p] >= 0 && stale_after_full[p] == 0,
            $sformatf("pin %0d does not settle on the new offset code", p));
      if (first_sample[p] > first_worst) first_worst = first_sample[p];
      if (first_full[p] > full_worst) full_worst = first_full[p];
    end
  endtask

  // user words: sent on the falling edge, received words kept in order
  logic [127:0] sent_words [$];
  logic [127:0] received_words [$];
  bit           user_capture = 1'b0;

  always @(negedge clk_word) begin
    if (user_capture && rx_valid) received_words.push_back(rx_word);
  end

  // run
  string      pass_map_path;
  int         cal_fail_bit;
  bit         expect_fail, training_only;
  logic [31:0] status, delay, eye, align, offset_lo, offset_hi, errors;
  logic [47:0] trims;
  int         start_cycle, prbs_errors, converged, chosen_code, common_code;
  int         user_latency, user_mismatches, user_compared;
  int         latency_first, latency_full;
  real        centre_margin_ps, common_margin_ps;
  real        eye_width_ps [Pins];
  real        sampling_even [Pins];
  real        sampling_odd [Pins];
  bit         done;

  initial begin
    if (!$value$plusargs("pass_map=%s", pass_map_path)) pass_map_path = "pass_map.txt";
    expect_fail = $value$plusargs("cal_fail_bit=%d", cal_fail_bit);
    training_only = $test$plusargs("training_only");
    for (int c = 0; c < DelayCodes; c++) begin
      pass_map[c] = '0;
      pass_seen[c] = 1'b0;
    end
    prbs_errors = 0;
    user_latency = -1;
    user_mismatches = 0;
    user_compared = 0;
    latency_first = -1;
    latency_full = -1;
    centre_margin_ps = 0.0;
    common_margin_ps = 0.0;
    common_code = -1;

    // reset
    #1000 rst_n = 1'b0;
    #50000 rst_n = 1'b1;
    repeat (4) @(negedge clk_word);

    // training from reset
    start_cycle = cycle;
    write_reg(AddrCtrl, 32'h1);
    done = 1'b0;
    while (!done && cycle - start_cycle < TrainingWait) begin
      @(negedge clk_word);
      done = dut.u_train.phase inside {PhaseDone, PhaseFail};
    end
    check(done, "training did not end in DONE or FAIL");

    read_reg(AddrStatus, status);
    read_reg(AddrDelay, delay);
    read_reg(AddrEye, eye);
    read_reg(AddrAlign, align);
    read_reg(AddrOffsetLo, offset_lo);
    read_reg(AddrOffsetHi, offset_hi);
    trims = {offset_hi[23:0], offset_lo[23:0]};
    converged = $countones(status[15:8]);
    chosen_code = int'(delay[6:0]);

    check(vddr_late == 0, "VDDR was not settled when OFFSET began");
    check(delay_jumps == 0, "the delay code moved by more than one step in a word clock");

    // every trimmed code within 1 LSB of the model's offset for that bit
    for (int p = 0; p < Pins; p++) begin
      int trimmed, ideal;
      trimmed = code_value(trims[6*p +: 6]);
      ideal = code_value(6'(u_model.ideal_offset_code(p)));
      if (expect_fail && p == cal_fail_bit)
        check(trims[6*p +: 5] == 5'b11111, $sformatf("failing bit %0d not at a rail code", p));
      else
        check(trimmed - ideal <= 1 && ideal - trimmed <= 1,
              $sformatf("pin %0d trimmed to %0d LSB, model offset %0d LSB", p, trimmed, ideal));
    end

    if (expect_fail) begin
      check(status[3:0] == PhaseFail && status[7:4] == CauseOffsetRail,
            $sformatf("calibration that can't succeed ended in %s, cause %s",
                      phase_name(status[3:0]), cause_name(status[7:4])));
    end else begin
      check(status[3:0] == PhaseDone,
            $sformatf("training ended in %s, cause %s", phase_name(status[3:0]),
                      cause_name(status[7:4])));
      check(converged == Pins, $sformatf("%0d bits trained", converged));
    end

    // pass maps
    begin
      int fd;
      fd = $fopen(pass_map_path, "w");
      if (fd == 0) $fatal(1, "cannot write %s", pass_map_path);
      $fdisplay(fd, "# strobe sweep of the logic bench on the byte model: 1 = no PRBS7 error in 128 bits");
      $fdisplay(fd, "centre %0d", chosen_code);
      $fdisplay(fd, "eye_start %0d", eye[14:8]);
      $fdisplay(fd, "eye_codes %0d", eye[23:16]);
      $fdisplay(fd, "code p0 p1 p2 p3 p4 p5 p6 p7 byte");
      for (int c = 0; c < DelayCodes; c++) begin
        if (pass_seen[c])
          $fdisplay(fd, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", c, pass_map[c][0], pass_map[c][1],
                    pass_map[c][2], pass_map[c][3], pass_map[c][4], pass_map[c][5],
                    pass_map[c][6], pass_map[c][7], &pass_map[c]);
      end
      $fclose(fd);
    end

    if (status[3:0] == PhaseDone) begin
      // mission PRBS7 through the checker, eye statistics from the same bits
      repeat (16) @(negedge clk_word);
      u_model.eye_restart();
      write_reg(AddrCtrl, 32'h2);
      repeat (PrbsWords) @(negedge clk_word);
      for (int p = 0; p < Pins; p++) begin
        read_reg(6'(AddrErrors + p), errors);
        prbs_errors += int'(errors);
      end
      write_reg(AddrCtrl, 32'h0);
      check(prbs_errors == 0, $sformatf("%0d PRBS7 errors in mission mode", prbs_errors));
      common_code = u_model.common_eye_code();
      centre_margin_ps = u_model.sampling_margin(chosen_code) * 1.0e12;
      common_margin_ps = u_model.sampling_margin(common_code) * 1.0e12;
      for (int p = 0; p < Pins; p++) begin
        eye_width_ps[p] = u_model.eye_width(p) * 1.0e12;
        sampling_even[p] = u_model.sampling_offset(p, chosen_code, 1'b0);
        sampling_odd[p] = u_model.sampling_offset(p, chosen_code, 1'b1);
      end
      check(centre_margin_ps > 0.0, $sformatf("chosen code %0d lies outside the common eye", chosen_code));

      if (!training_only) begin
        // user data at the trained rotation
        write_reg(AddrCtrl, 32'h4);
        user_capture = 1'b1;
        for (int n = 0; n < UserWords; n++) begin
          @(negedge clk_word);
          for (int w = 0; w < 4; w++) tx_word[32*w +: 32] = $urandom;
          sent_words.push_back(tx_word);
        end
        user_capture = 1'b0;
        for (int k = 0; k < 32 && user_latency < 0; k++) begin
          if (received_words.size() > 32 && received_words[32] == sent_words[k]) user_latency = k;
        end
        check(user_latency >= 0, "received user words match none of those sent");
        if (user_latency >= 0) begin
          for (int n = 32; n < received_words.size() && n - 32 + user_latency < sent_words.size(); n++) begin
            user_compared++;
            if (received_words[n] != sent_words[n - 32 + user_latency]) user_mismatches++;
          end
        end
        check(user_mismatches == 0 && user_compared >= UserWords - 64,
              $sformatf("%0d of %0d user words differ from those sent", user_mismatches, user_compared));

        // receive-path latency with the pads on the calibration switch, at both ends of the
        // delay range, since the delay moves rx_clk4 against clk_word
        foreach (LatencyCodes[i]) begin
          write_reg(AddrDelaySet, 32'(LatencyCodes[i]));
          write_reg(AddrCtrl, 32'h70);
          while (dut.delay_code != LatencyCodes[i]) @(negedge clk_word);
          measure_latency(6'b111111, 6'b011111, latency_first, latency_full);
          measure_latency(6'b011111, 6'b111111, latency_first, latency_full);
        end
        write_reg(AddrCtrl, 32'h0);
        check(latency_full >= 0 && latency_full + 2 <= int'(FlushWords),
              $sformatf("receive path of %0d word clocks leaves the %0d-word flush less than 2 words",
                        latency_full, FlushWords));
      end
    end

    // report
    $display("training_result = %s", phase_name(status[3:0]));
    $display("training_cause = %s", cause_name(status[7:4]));
    $display("train_cycles = %0d", status[31:16]);
    $display("converged_bits = %0d", converged);
    $display("delay_code = %0d", chosen_code);
    $display("eye_first_code = %0d", eye[14:8]);
    $display("eye_codes = %0d", eye[23:16]);
    for (int p = 0; p < Pins; p++) begin
      $display("offset_code_%0d = %0d", p, trims[6*p +: 6]);
      $display("offset_ideal_%0d = %0d", p, u_model.ideal_offset_code(p));
    end
    for (int p = 0; p < Pins; p++) $display("rotation_%0d = %0d", p, align[4*p +: 4]);
    if (common_code >= 0) begin
      $display("common_eye_code = %0d", common_code);
      $display("centre_margin_ps = %.1f", centre_margin_ps);
      $display("common_margin_ps = %.1f", common_margin_ps);
      for (int p = 0; p < Pins; p++) begin
        $display("eye_width_ps_%0d = %.1f", p, eye_width_ps[p]);
        $display("sampling_even_ui_%0d = %.4f", p, sampling_even[p]);
        $display("sampling_odd_ui_%0d = %.4f", p, sampling_odd[p]);
      end
      $display("prbs_errors = %0d", prbs_errors);
      $display("prbs_bits = %0d", Pins * prbs_words * WordBits);
    end
    if (user_latency >= 0) begin
      $display("user_words_compared = %0d", user_compared);
      $display("user_word_mismatches = %0d", user_mismatches);
    end
    if (latency_full >= 0) begin
      $display("rx_first_sample_words = %0d", latency_first);
      $display("rx_latency_words = %0d", latency_full);
    end
    $display("flush_words = %0d", FlushWords);
    if (expect_fail) $display("cal_fail_flagged = %0d", status[3:0] == PhaseFail && status[7:4] == CauseOffsetRail);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
