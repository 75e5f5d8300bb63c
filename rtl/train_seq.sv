// Training sequencer. After start it waits for VDDR, searches each DQ receiver's offset code
// against vref with the pads on the calibration switch, sweeps the strobe delay over all 128
// codes with PRBS7 on every pin, walks the delay to the centre of the byte's common eye and
// finds each pin's word rotation from a known word. Every search or sweep step discards the
// words still in the receive path before it counts, each phase has a time-out, and training
// ends in DONE or in FAIL with a cause.
module train_seq
  import byte_logic_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,

  // control
  input  logic                  start,
  input  logic                  prbs_check,
  input  logic                  user_data,
  input  logic                  cal_on,
  input  logic                  tx_on,
  input  logic                  vddr_on,
  input  logic                  offset_set,
  input  logic [6*Pins-1:0]     offset_set_code,
  input  logic                  delay_set,
  input  logic [6:0]            delay_set_code,

  // receive path
  input  logic [5*Pins-1:0]     rx_ones,
  input  logic                  rx_valid,
  input  logic [Pins-1:0]       word_error,
  input  logic [Pins-1:0]       error_free,
  input  logic [Pins-1:0]       aligned,
  input  logic [6:0]            delay_code,

  // checkers and aligners
  output logic                  check_clear,
  output logic                  check_count,
  output logic                  align_clear,
  output logic                  align_search,

  // analog controls
  output logic [6:0]            delay_target,
  output logic [6*Pins-1:0]     os_code,
  output logic [Pins-1:0]       cal,
  output logic                  dq_oe,
  output logic                  vddr_en,
  output logic                  tx_known_word,
  output logic                  tx_user_data,

  // status
  output phase_e                phase,
  output cause_e                cause,
  output logic [Pins-1:0]       trained,
  output logic [15:0]           train_cycles,
  output logic [6:0]            eye_centre,
  output logic [6:0]            eye_start,
  output logic [7:0]            eye_length
);

  localparam int unsigned Slots = 3;

  function automatic int unsigned phase_bound(input phase_e phase_now);
    case (phase_now)
      PhaseWait:   return WaitCycles;
      PhaseOffset: return OffsetBound;
      PhaseStrobe: return StrobeBound;
      PhaseCentre: return CentreBound;
      PhaseAlign:  return AlignBound;
      default:     return 0;
    endcase
  endfunction

  function automatic logic in_training(input phase_e phase_now);
    return phase_now >= PhaseWait && phase_now <= PhaseAlign;
  endfunction

  // state
  phase_e                   phase_q, phase_d;
  cause_e                   cause_q, cause_d;
  logic [11:0]              phase_cycles_q, phase_cycles_d;
  logic [15:0]              train_cycles_q, train_cycles_d;
  logic [6:0]               step_q, step_d;
  logic [3:0]               flush_q, flush_d;
  logic [3:0]               counted_q, counted_d;
  logic [Pins-1:0][5:0]     trim_q, trim_d;
  logic [Pins-1:0][5:0]     ones_q, ones_d;
  logic [Pins-1:0][6:0]     kept_ones_q, kept_ones_d;
  logic [Pins-1:0][6:0]     cleared_ones_q, cleared_ones_d;
  logic                     round_q, round_d;
  logic [Pins-1:0]          offset_ok_q, offset_ok_d;
  logic                     in_run_q, in_run_d;
  logic [6:0]               run_start_q, run_start_d;
  logic [7:0]               run_length_q, run_length_d;
  logic [Slots-1:0]         slot_valid_q, slot_valid_d;
  logic [Slots-1:0][6:0]    slot_start_q, slot_start_d;
  logic [Slots-1:0][7:0]    slot_length_q, slot_length_d;
  logic [6:0]               centre_q, centre_d;
  logic [6:0]               eye_start_q, eye_start_d;
  logic [7:0]               eye_length_q, eye_length_d;
  logic                     vddr_en_q, vddr_en_d;

  // step timing shared by OFFSET, STROBE and ALIGN
  logic flushed, last_count, offset_decide, strobe_decide;

  assign flushed       = flush_q == 4'(FlushWords);
  assign last_count    = flushed && rx_valid &&
                         counted_q == 4'((phase_q == PhaseOffset ? OffsetCountWords
                                                                 : StrobeCountWords) - 1);
  assign offset_decide = phase_q == PhaseOffset && last_count;
  assign strobe_decide = phase_q == PhaseStrobe && last_count;

  // offset search: ones among the 32 samples counted, and whether half of them or more crossed
  // to the other side from the one the sign step saw
  localparam int unsigned Samples = OffsetCountWords * WordBits;

  logic [Pins-1:0][6:0] ones_total;
  logic [Pins-1:0]      sign, crossed_half;

  always_comb begin
    for (int p = 0; p < Pins; p++) begin
      sign[p]         = trim_q[p] >= OffsetMidCode;
      ones_total[p]   = 7'(ones_q[p]) + 7'(rx_ones[5*p +: 5]);
      crossed_half[p] = sign[p] ? ones_total[p] <= 7'(Samples / 2) : ones_total[p] >= 7'(Samples / 2);
    end
  end

  // strobe sweep, pass of each pin and of the byte at the code just counted
  logic [Pins-1:0] step_pass;
  logic            common_pass;

  always_comb begin
    for (int p = 0; p < Pins; p++) step_pass[p] = error_free[p] && !word_error[p];
  end

  assign common_pass = &step_pass;

  // A closed run of the common eye is offered, one clock later, to a short list that keeps the
  // runs still able to win: each is longer than every run below it, and none is more than 2
  // codes shorter than the longest. The list therefore never holds more than three runs, and
  // its first entry is the lowest run within 2 codes of the longest.
  logic       offer_q, offer_d;
  logic [6:0] offer_start_q, offer_start_d;
  logic [7:0] offer_length_q, offer_length_d;

  always_comb begin
    in_run_d     = in_run_q;
    run_start_d  = run_start_q;
    run_length_d = run_length_q;
    offer_d        = 1'b0;
    offer_start_d  = run_start_q;
    offer_length_d = run_length_q;

    if (strobe_decide) begin
      if (common_pass) begin
        if (!in_run_q) begin
          in_run_d     = 1'b1;
          run_start_d  = step_q;
          run_length_d = 8'd1;
        end else begin
          run_length_d = run_length_q + 1'b1;
        end
        // a run still open at the last code is not closed at both ends
        if (step_q == 7'(DelayCodes - 1)) in_run_d = 1'b0;
      end else begin
        offer_d  = in_run_q && run_start_q != '0;
        in_run_d = 1'b0;
      end
    end
  end

  always_comb begin
    logic [7:0] longest;
    int unsigned kept;

    slot_valid_d  = slot_valid_q;
    slot_start_d  = slot_start_q;
    slot_length_d = slot_length_q;

    longest = '0;
    kept    = 0;
    for (int s = 0; s < Slots; s++) if (slot_valid_q[s]) longest = slot_length_q[s];

    if (offer_q && (slot_valid_q == '0 || offer_length_q > longest)) begin
      slot_valid_d = '0;
      for (int s = 0; s < Slots; s++) begin
        if (slot_valid_q[s] && 9'(slot_length_q[s]) + 9'd2 >= 9'(offer_length_q)) begin
          slot_valid_d[kept]  = 1'b1;
          slot_start_d[kept]  = slot_start_q[s];
          slot_length_d[kept] = slot_length_q[s];
          kept++;
        end
      end
      slot_valid_d[kept]  = 1'b1;
      slot_start_d[kept]  = offer_start_q;
      slot_length_d[kept] = offer_length_q;
    end

    if (phase_q == PhaseWait) slot_valid_d = '0;
  end

  // phase sequencing
  logic            phase_done;
  logic [4:0]      tested;
  logic [5:0]      code;
  logic [4:0]      magnitude;
  logic [Pins-1:0] rail;
  logic [7:0]      sum;

  assign tested = 5'b10000 >> (step_q - 7'd1);

  always_comb begin
    phase_d           = phase_q;
    cause_d           = cause_q;
    step_d            = step_q;
    flush_d           = flushed ? flush_q : flush_q + 1'b1;
    counted_d         = (flushed && rx_valid) ? counted_q + 1'b1 : counted_q;
    trim_d            = trim_q;
    ones_d            = ones_q;
    kept_ones_d       = kept_ones_q;
    cleared_ones_d    = cleared_ones_q;
    round_d           = 1'b0;
    offset_ok_d       = offset_ok_q;
    centre_d          = centre_q;
    eye_start_d       = eye_start_q;
    eye_length_d      = eye_length_q;
    vddr_en_d         = vddr_en_q || vddr_on;
    phase_done        = 1'b0;
    code              = '0;
    magnitude         = '0;
    rail              = '0;
    sum               = '0;

    // sampler ones in the count window
    if (phase_q == PhaseOffset && flushed && rx_valid) begin
      for (int p = 0; p < Pins; p++) ones_d[p] = ones_q[p] + 6'(rx_ones[5*p +: 5]);
    end

    unique case (phase_q)
      PhaseWait: begin
        if (phase_cycles_q == 12'(WaitCycles - 1)) begin
          phase_done = 1'b1;
          phase_d    = PhaseOffset;
        end
      end

      // Sign first: a sampler that reads vref as high has its threshold below vref and needs
      // a raised threshold (os[5] = 1). Each magnitude bit from the top is then kept while
      // fewer than half the samples have crossed. That search stops on the last code before
      // the crossing, so one clock after the last step we round to the code after it when the
      // samples of the two codes put the crossing nearer to it.
      PhaseOffset: begin
        if (offset_decide) begin
          for (int p = 0; p < Pins; p++) begin
            if (step_q == '0) begin
              trim_d[p]         = {ones_total[p] >= 7'(Samples / 2), 5'b10000};
              kept_ones_d[p]    = ones_total[p];
              cleared_ones_d[p] = ones_total[p] >= 7'(Samples / 2) ? 7'd0 : 7'(Samples);
            end else begin
              code      = trim_q[p];
              magnitude = code[4:0];
              if (crossed_half[p]) begin
                magnitude         = magnitude & ~tested;
                cleared_ones_d[p] = ones_total[p];
              end else begin
                kept_ones_d[p] = ones_total[p];
              end
              if (step_q == 7'd5) rail[p] = magnitude == 5'b11111;
              else magnitude = magnitude | (tested >> 1);
              trim_d[p] = {code[5], magnitude};
            end
            ones_d[p] = '0;
          end
          step_d    = step_q + 1'b1;
          flush_d   = '0;
          counted_d = '0;

          if (step_q == 7'd5) begin
            phase_done  = 1'b1;
            round_d     = 1'b1;
            offset_ok_d = ~rail;
            if (rail != '0) begin
              phase_d = PhaseFail;
              cause_d = CauseOffsetRail;
            end else begin
              phase_d = PhaseStrobe;
              step_d  = '0;
            end
          end
        end
      end

      PhaseStrobe: begin
        if (strobe_decide) begin
          step_d    = step_q + 1'b1;
          flush_d   = '0;
          counted_d = '0;
          if (step_q == 7'(DelayCodes - 1)) begin
            phase_done = 1'b1;
            phase_d    = PhaseCentre;
            step_d     = step_q;
          end
        end
      end

      // The run closed by the last code reaches the list one clock after the sweep.
      PhaseCentre: begin
        if (phase_cycles_q == 12'd1) begin
          if (!slot_valid_q[0]) begin
            phase_done = 1'b1;
            phase_d    = PhaseFail;
            cause_d    = CauseNoEye;
          end else begin
            eye_start_d  = slot_start_q[0];
            eye_length_d = slot_length_q[0];
            centre_d     = slot_start_q[0] + 7'((slot_length_q[0] - 1'b1) >> 1);
          end
        end else if (phase_cycles_q > 12'd1 && delay_code == centre_q) begin
          phase_done = 1'b1;
          phase_d    = PhaseAlign;
        end
      end

      PhaseAlign: begin
        if (aligned == '1) begin
          phase_done = 1'b1;
          phase_d    = PhaseDone;
        end
      end

      default: ;
    endcase

    if (phase_d != phase_q) begin
      flush_d   = '0;
      counted_d = '0;
    end

    // round the searched codes; the first code of the sweep is still flushing
    if (round_q) begin
      for (int p = 0; p < Pins; p++) begin
        sum = 8'(kept_ones_q[p]) + 8'(cleared_ones_q[p]);
        if (offset_ok_q[p] && (sign[p] ? sum > 8'(Samples) : sum < 8'(Samples)))
          trim_d[p] = trim_q[p] + 1'b1;
      end
    end

    // time-outs
    if (in_training(phase_q) && !phase_done &&
        (phase_cycles_q == 12'(phase_bound(phase_q) - 1) ||
         train_cycles_q == 16'(TrainingBound - 1))) begin
      phase_d = PhaseFail;
      cause_d = CauseTimeout;
    end

    // start from any phase
    if (start) begin
      phase_d     = PhaseWait;
      cause_d     = CauseNone;
      step_d      = '0;
      flush_d     = '0;
      counted_d   = '0;
      offset_ok_d = '0;
      vddr_en_d   = 1'b1;
      for (int p = 0; p < Pins; p++) begin
        trim_d[p] = OffsetMidCode;
        ones_d[p] = '0;
      end
    end
  end

  assign phase_cycles_d = (phase_d != phase_q || start) ? '0 : phase_cycles_q + 1'b1;

  always_comb begin
    train_cycles_d = train_cycles_q;
    if (start) train_cycles_d = '0;
    else if (in_training(phase_q) && train_cycles_q != '1) train_cycles_d = train_cycles_q + 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_q        <= PhaseIdle;
      cause_q        <= CauseNone;
      phase_cycles_q <= '0;
      train_cycles_q <= '0;
      step_q         <= '0;
      flush_q        <= '0;
      counted_q      <= '0;
      centre_q       <= '0;
      eye_start_q    <= '0;
      eye_length_q   <= '0;
      vddr_en_q      <= 1'b0;
    end else begin
      phase_q        <= phase_d;
      cause_q        <= cause_d;
      phase_cycles_q <= phase_cycles_d;
      train_cycles_q <= train_cycles_d;
      step_q         <= step_d;
      flush_q        <= flush_d;
      counted_q      <= counted_d;
      centre_q       <= centre_d;
      eye_start_q    <= eye_start_d;
      eye_length_q   <= eye_length_d;
      vddr_en_q      <= vddr_en_d;
    end
  end

  // offset search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_q            <= {Pins{OffsetMidCode}};
      ones_q            <= '0;
      kept_ones_q       <= '0;
      cleared_ones_q    <= '0;
      round_q           <= 1'b0;
      offset_ok_q       <= '0;
    end else begin
      trim_q            <= trim_d;
      ones_q            <= ones_d;
      kept_ones_q       <= kept_ones_d;
      cleared_ones_q    <= cleared_ones_d;
      round_q           <= round_d;
      offset_ok_q       <= offset_ok_d;
    end
  end

  // runs of the common eye
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_run_q       <= 1'b0;
      run_start_q    <= '0;
      run_length_q   <= '0;
      offer_q        <= 1'b0;
      offer_start_q  <= '0;
      offer_length_q <= '0;
      slot_valid_q   <= '0;
      slot_start_q   <= '0;
      slot_length_q  <= '0;
    end else begin
      in_run_q       <= in_run_d;
      run_start_q    <= run_start_d;
      run_length_q   <= run_length_d;
      offer_q        <= offer_d;
      offer_start_q  <= offer_start_d;
      offer_length_q <= offer_length_d;
      slot_valid_q   <= slot_valid_d;
      slot_start_q   <= slot_start_d;
      slot_length_q  <= slot_length_d;
    end
  end

  // Analog controls are registered and follow the next phase, so a code and the step that
  // counts it start on the same edge.
  logic              mission_d, calibrating_d;
  logic [6:0]        delay_target_d;
  logic [6*Pins-1:0] os_code_q, os_code_d;
  logic [Pins-1:0]   cal_q;
  logic              dq_oe_q, tx_known_word_q, tx_user_data_q;

  assign mission_d     = !in_training(phase_d);
  assign calibrating_d = phase_d == PhaseWait || phase_d == PhaseOffset || (mission_d && cal_on);

  // The delay target follows the present phase, which keeps the offset search's decisions off
  // the delay code's path; the sweep steps the target as each code is decided.
  always_comb begin
    unique case (phase_q)
      PhaseWait, PhaseOffset: delay_target_d = '0;
      PhaseStrobe:            delay_target_d = (strobe_decide && step_q != 7'(DelayCodes - 1))
                                               ? step_q + 1'b1 : step_q;
      PhaseCentre:            delay_target_d = phase_cycles_q != '0 ? centre_d : delay_code;
      PhaseAlign:             delay_target_d = centre_q;
      default:                delay_target_d = delay_set ? delay_set_code : delay_code;
    endcase
  end

  assign os_code_d = (!in_training(phase_q) && offset_set) ? offset_set_code : trim_d;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      os_code_q       <= {Pins{OffsetMidCode}};
      cal_q           <= '0;
      dq_oe_q         <= 1'b0;
      tx_known_word_q <= 1'b0;
      tx_user_data_q  <= 1'b0;
    end else begin
      os_code_q       <= os_code_d;
      cal_q           <= {Pins{calibrating_d}};
      dq_oe_q         <= (phase_d >= PhaseStrobe && phase_d <= PhaseAlign) ||
                         (mission_d && !cal_on && (tx_on || phase_d != PhaseIdle));
      tx_known_word_q <= phase_d == PhaseAlign;
      tx_user_data_q  <= mission_d && user_data;
    end
  end

  // checkers: cleared through each flush while the sweep runs, else the mission counter
  assign check_clear  = phase_q == PhaseStrobe ? !flushed : !prbs_check;
  assign check_count  = phase_q == PhaseStrobe ? flushed && rx_valid : prbs_check && rx_valid;
  assign align_clear  = start;
  assign align_search = phase_q == PhaseAlign && flushed;

  assign delay_target  = delay_target_d;
  assign os_code       = os_code_q;
  assign cal           = cal_q;
  assign dq_oe         = dq_oe_q;
  assign vddr_en       = vddr_en_q;
  assign tx_known_word = tx_known_word_q;
  assign tx_user_data  = tx_user_data_q;
  assign phase         = phase_q;
  assign cause         = cause_q;
  assign trained       = offset_ok_q & aligned;
  assign train_cycles  = train_cycles_q;
  assign eye_centre    = centre_q;
  assign eye_start     = eye_start_q;
  assign eye_length    = eye_length_q;

  // every phase ends within its bound, and training ends in DONE or FAIL
  always_ff @(posedge clk) begin
    if (rst_n) begin
      if (in_training(phase_q)) begin
        assert (32'(phase_cycles_q) < phase_bound(phase_q))
          else $error("phase %0d past its bound of %0d word clocks", phase_q, phase_bound(phase_q));
        assert (32'(train_cycles_q) < TrainingBound)
          else $error("training past %0d word clocks", TrainingBound);
      end
      if (in_training(phase_q) && !in_training(phase_d) && !start)
        assert (phase_d == PhaseDone || phase_d == PhaseFail)
          else $error("training left for phase %0d", phase_d);
      if (phase_d == PhaseFail && phase_q != PhaseFail)
        assert (cause_d != CauseNone) else $error("FAIL without a cause");
    end
  end

endmodule
