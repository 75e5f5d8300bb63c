// Testbench of byte_model alone, one scenario a run (+scenario=edges|pattern|strobe|cal|select|pulse)
`timescale 1ps/1fs

module model_harness;

  logic          ck250 = 1'b0;
  logic [63:0]   tx_d = '0;
  logic          dq_oe = 1'b1;
  logic          dqs_oe = 1'b1;
  logic          vddr_en = 1'b1;
  logic [7:0]    cal = '0;
  logic [47:0]   os_code = {8{6'd32}};
  logic [126:0]  dly_sel = '0;
  logic [31:0]   q_even, q_odd;
  logic          rx_clk4, vddr_ready;

  byte_model dut (.*);

  // ck250 rises at 2 ns and every 4 ns after, on UI boundaries
  always #2000 ck250 = ~ck250;

  string scenario;
  int code, offset_code, run_ns, settle_ns, eye_ns, pins, clk4_rises;
  bit prbs_on, record;
  logic [6:0] prbs_state [0:7];

  function automatic logic [126:0] thermometer(input int value);
    return (127'd1 << value) - 127'd1;
  endfunction

  // PRBS7 frames, x^7 + x^6 + 1, a different start on every pin
  function automatic logic [63:0] prbs_frame();
    logic [63:0] frame;
    logic next;
    for (int p = 0; p < 8; p++)
      for (int i = 0; i < 8; i++) begin
        next = prbs_state[p][6] ^ prbs_state[p][5];
        prbs_state[p] = {prbs_state[p][5:0], next};
        frame[8*p + i] = next;
      end
    return frame;
  endfunction

  // New data after each ck250 rising edge, taken at the next one
  always @(posedge ck250) begin
    if (prbs_on) tx_d <= prbs_frame();
    if (record) $display("tx %0d %h", $time, tx_d);
  end

  always @(posedge rx_clk4) begin
    clk4_rises++;
    if (record) $display("rx %0d %h %h", $time, q_even, q_odd);
  end

  task automatic wait_ns(input int ns);
    #(real'(ns) * 1000.0);
  endtask

  task automatic next_frame_edge(output real edge_time);
    @(posedge ck250);
    edge_time = $realtime * 1.0e-12;
  endtask

  task automatic print_real(input string name, input real value);
    $display("%0s = %.12g", name, value);
  endtask

  task automatic print_eyes();
    for (int p = 0; p < 8; p++) begin
      print_real($sformatf("eye_width_%0d", p), dut.eye_width(p));
      print_real($sformatf("eye_centre_%0d", p), dut.eye_centre(p));
      print_real($sformatf("offset_%0d", p), dut.bit_offset(p));
      $display("ideal_code_%0d = %0d", p, dut.ideal_offset_code(p));
    end
  endtask

  // Single edges on the pins in +pins; transition instants of every bit after each
  task automatic run_edges();
    real rise_time, fall_time;
    dqs_oe = 1'b0;
    os_code = {8{6'(offset_code)}};
    wait_ns(run_ns);
    @(negedge ck250) tx_d = '0;
    for (int p = 0; p < 8; p++) if (pins[p]) tx_d[8*p +: 8] = 8'hff;
    next_frame_edge(rise_time);
    wait_ns(12);
    print_real("rise_frame", rise_time);
    for (int p = 0; p < 8; p++) print_real($sformatf("rise_output_%0d", p), dut.last_transition(p));
    @(negedge ck250) tx_d = '0;
    next_frame_edge(fall_time);
    wait_ns(12);
    print_real("fall_frame", fall_time);
    for (int p = 0; p < 8; p++) print_real($sformatf("fall_output_%0d", p), dut.last_transition(p));
  endtask

  // One isolated 1 bit on pin 0; the number of output transitions it made
  task automatic run_pulse();
    int earlier;
    dqs_oe = 1'b0;
    os_code = {8{6'(offset_code)}};
    wait_ns(run_ns);
    earlier = dut.output_count[0];
    @(negedge ck250) tx_d = 64'h1;
    @(negedge ck250) tx_d = '0;
    wait_ns(12);
    $display("pulse_transitions_0 = %0d", dut.output_count[0] - earlier);
  endtask

  // PRBS on every pin; eyes from the first part, then words at a fixed or the best code
  task automatic run_pattern();
    for (int p = 0; p < 8; p++) os_code[6*p +: 6] = 6'(dut.ideal_offset_code(p));
    prbs_on = 1;
    wait_ns(settle_ns);
    dut.eye_restart();
    wait_ns(eye_ns);
    print_eyes();
    if (code < 0) code = dut.common_eye_code();
    $display("code = %0d", code);
    $display("local_code = %0d", dut.local_eye_code(code));
    print_real("margin", dut.sampling_margin(code));
    print_real("even_offset_0", dut.sampling_offset(0, code, 1'b0));
    print_real("odd_offset_0", dut.sampling_offset(0, code, 1'b1));
    dly_sel = thermometer(code);
    wait_ns(200);
    record = !$test$plusargs("quiet");
    wait_ns(run_ns);
    record = 0;
  endtask

  // Strobe off while VDDR is off, then running, stopped by dqs_oe and running again
  task automatic run_strobe();
    int start_count, count;
    vddr_en = 1'b0;
    prbs_on = 1;
    wait_ns(500);
    $display("clk4_vddr_off = %0d", clk4_rises);
    vddr_en = 1'b1;
    wait_ns(100);
    start_count = clk4_rises;
    wait_ns(400);
    $display("clk4_running = %0d", clk4_rises - start_count);
    @(negedge ck250) dqs_oe = 1'b0;
    wait_ns(20);
    start_count = clk4_rises;
    wait_ns(400);
    $display("clk4_stopped = %0d", clk4_rises - start_count);
    @(negedge ck250) dqs_oe = 1'b1;
    wait_ns(20);
    start_count = clk4_rises;
    wait_ns(400);
    count = clk4_rises - start_count;
    $display("clk4_restarted = %0d", count);
  endtask

  // Calibration switches closed while the pads carry PRBS: pins 0-3 above vref, 4-7 below
  task automatic run_cal();
    int ones_early [0:7];
    int ones_late [0:7];
    int words_early, words_late;
    cal = 8'hff;
    prbs_on = 1;
    for (int p = 0; p < 8; p++)
      os_code[6*p +: 6] = p < 4 ? 6'(32 + offset_code) : 6'(offset_code);
    for (int p = 0; p < 8; p++) begin
      ones_early[p] = 0;
      ones_late[p] = 0;
    end
    words_early = 0;
    words_late = 0;
    while (!vddr_ready) begin
      @(posedge rx_clk4);
      if (!vddr_ready) begin
        words_early++;
        for (int p = 0; p < 8; p++)
          ones_early[p] += $countones({q_even[4*p +: 4], q_odd[4*p +: 4]});
      end
    end
    repeat (4) @(posedge rx_clk4);
    repeat (100) begin
      @(posedge rx_clk4);
      words_late++;
      for (int p = 0; p < 8; p++) ones_late[p] += $countones({q_even[4*p +: 4], q_odd[4*p +: 4]});
    end
    $display("words_early = %0d", words_early);
    $display("words_late = %0d", words_late);
    for (int p = 0; p < 8; p++) begin
      $display("ones_early_%0d = %0d", p, ones_early[p]);
      $display("ones_late_%0d = %0d", p, ones_late[p]);
    end
  endtask

  // A delay select that is no thermometer code
  task automatic run_select();
    prbs_on = 1;
    wait_ns(300);
    dly_sel = 127'b101;
    wait_ns(10);
  endtask

  initial begin
    for (int p = 0; p < 8; p++) prbs_state[p] = 7'(p * 13 + 1);
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "pattern";
    if (!$value$plusargs("code=%d", code)) code = -1;
    if (!$value$plusargs("os=%d", offset_code)) offset_code = 32;
    if (!$value$plusargs("run_ns=%d", run_ns)) run_ns = 2000;
    if (!$value$plusargs("settle_ns=%d", settle_ns)) settle_ns = 1000;
    if (!$value$plusargs("eye_ns=%d", eye_ns)) eye_ns = 2000;
    if (!$value$plusargs("pins=%h", pins)) pins = 'hff;
    clk4_rises = 0;
    prbs_on = 0;
    record = 0;
    #1;
    if (scenario == "edges") run_edges();
    else if (scenario == "pattern") run_pattern();
    else if (scenario == "strobe") run_strobe();
    else if (scenario == "cal") run_cal();
    else if (scenario == "select") run_select();
    else if (scenario == "pulse") run_pulse();
    else $fatal(1, "model_harness: unknown scenario %0s", scenario);
    $display("dly_sel_faults = %0d", dut.dly_sel_faults);
    $display("harness done");
    $finish;
  end

endmodule
