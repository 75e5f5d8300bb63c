// Real-number model of the DQ byte slice: eight coupled DQ lines and the strobe line, their
// receivers, the strobe path and both samplers of each bit with their 1:4 deserialisers. Edges
// from the transmitter add their response tables to the lines' far-pad waveforms, and the
// receivers and the strobe path find their crossings on a fixed step of UI/32, interpolated
// between steps. Every number comes from a parameter file made at one corner.
`timescale 1ps/1fs

// Integer indices are wider than the tables they address, and the transmitter's process works
// with blocking assignments on model variables only
/* verilator lint_off UNUSEDSIGNAL */
/* verilator lint_off BLKSEQ */

module byte_model (
  input  logic          ck250,
  input  logic [63:0]   tx_d,
  input  logic          dq_oe,
  input  logic          dqs_oe,
  input  logic          vddr_en,
  input  logic [7:0]    cal,
  input  logic [47:0]   os_code,
  input  logic [126:0]  dly_sel,
  output logic [31:0]   q_even,
  output logic [31:0]   q_odd,
  output logic          rx_clk4,
  output logic          vddr_ready
);

  // Step and sizes
  localparam real UI = 500.0e-12;
  localparam real DT = UI / 32.0;
  localparam real DT_PS = 15.625;
  localparam int GROUP = 4;
  localparam real GROUP_PS = DT_PS * GROUP;
  localparam real NEVER = 1.0e30;
  localparam int BITS = 8;
  localparam int STROBE = 8;             // line and receiver index of DQS
  localparam int LINES = 9;
  localparam int MID_CODE = 32;
  localparam int CODES = 128;
  localparam int RING = 2048;            // look-ahead of the line waveforms, 32 ns
  localparam int MAX_VALUES = 1024;
  localparam int MAX_SLEW = 64;
  localparam int OUTPUT_RING = 64;
  localparam int EVENT_RING = 64;
  localparam int EYE_BINS = 500;
  localparam int NOISE_TABLE = 4096;
  localparam real NOISE_CLIP = 5.0;      // sigma
  localparam real NOISE_SCALE = 1.224744871391589;
  localparam real NOISE_REACH = NOISE_CLIP * NOISE_SCALE;
  localparam real RESPONSE_TOLERANCE = 1.0e-6;
  localparam longint RING_MASK = 64'(RING) - 64'd1;
  localparam int OUTPUT_MASK = OUTPUT_RING - 1;
  localparam int EVENT_MASK = EVENT_RING - 1;

  // Response table rows
  localparam int LINE_RISE = 0;
  localparam int LINE_FALL = 1;
  localparam int COUPLE_RISE = 2;
  localparam int COUPLE_FALL = 3;

  // ---------------------------------------------------------------------------------------------
  // Parameters

  real table_step, vdd, vref, pad_low, tx_latency, dqs_tx_offset, dqs_tx_duty, rx_sso, offset_sigma;
  real sampler_decision, clk4_delay, vddr_settle, rj_rms, noise_rms;
  real response [0:3][0:MAX_VALUES-1];
  real settled [0:3];                    // symmetric final value of each response
  int  response_start [0:3];             // first table index that matters
  int  response_end [0:3];               // table index from which the settled value holds
  real rx_threshold [0:63];
  real rx_slew [0:MAX_SLEW-1];
  real rx_delay_rise [0:MAX_SLEW-1];
  real rx_delay_fall [0:MAX_SLEW-1];
  real rx_delay_rise_down [0:MAX_SLEW-1];  // codes with os[5] = 0
  real rx_delay_fall_down [0:MAX_SLEW-1];
  real dqs_even [0:CODES-1];
  real dqs_odd [0:CODES-1];
  real rx_pulse_dead [0:1];              // rising pad pulses, then falling ones
  real rx_pulse_area [0:1];
  int  response_length;
  int  slew_points;
  bit  loaded;

  // Plusargs
  string parameter_path;
  real byte_skew_ui, bit_skew_ui;
  int  skew_seed, offset_seed, rng_seed, cal_fail_bit, clk4_phase;
  bit  no_offset, lane_aggressors;

  // Per-bit draws (index 8 is the strobe receiver)
  real bit_skew [0:BITS-1];
  real offset [0:LINES-1];
  real noise [0:NOISE_TABLE-1];
  int unsigned noise_state;

  // ---------------------------------------------------------------------------------------------
  // Parameter file reader

  localparam int NAMES = 28;
  localparam int GROUP_RESPONSE = -1;
  localparam int GROUP_SLEW = -2;
  localparam int TAB = 9;
  localparam int NEWLINE = 10;
  localparam int RETURN = 13;
  localparam int SPACE = 32;

  byte token [0:63];
  int  token_length;
  real values [0:MAX_VALUES-1];

  function automatic string entry_name(input int index);
    case (index)
      0:  return "dt";
      1:  return "vdd";
      2:  return "vref";
      3:  return "pad_low";
      4:  return "line_rise";
      5:  return "line_fall";
      6:  return "couple_rise";
      7:  return "couple_fall";
      8:  return "tx_latency";
      9:  return "dqs_tx_offset";
      10: return "rx_threshold";
      11: return "rx_slew";
      12: return "rx_delay_rise";
      13: return "rx_delay_fall";
      14: return "rx_sso";
      15: return "offset_sigma";
      16: return "dqs_even";
      17: return "dqs_odd";
      18: return "sampler_decision";
      19: return "clk4_delay";
      20: return "vddr_settle";
      21: return "rj_rms";
      22: return "noise_rms";
      23: return "rx_delay_rise_down";
      24: return "rx_delay_fall_down";
      26: return "rx_pulse_dead";
      27: return "rx_pulse_area";
      default: return "dqs_tx_duty";
    endcase
  endfunction

  function automatic int entry_index(input string name);
    for (int i = 0; i < NAMES; i++)
      if (name == entry_name(i)) return i;
    return -1;
  endfunction

  function automatic int expected_count(input int index);
    case (index)
      4, 5, 6, 7:   return GROUP_RESPONSE;
      10:           return 64;
      11, 12, 13, 23, 24: return GROUP_SLEW;
      16, 17:       return CODES;
      26, 27:       return 2;
      default:      return 1;
    endcase
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Count token: decimal digits only
  function automatic int parse_count();
    int result;
    result = 0;
    if (token_length == 0 || token_length > 6) return -1;
    for (int i = 0; i < token_length; i++) begin
      if (!is_digit(token[i])) return -1;
      result = result * 10 + int'(token[i]) - int'("0");
    end
    return result;
  endfunction

  // Number token: [+-]digits[.digits][(e|E)[+-]digits], at least one mantissa digit. The value
  // is the integer mantissa scaled by an exact power of ten, so 15.625e-12 reads back exactly.
  real parsed_value;

  function automatic bit parse_number();
    int i, digits, fraction_digits, exponent, scale;
    bit negative, exponent_negative;
    real mantissa, value;
    i = 0;
    digits = 0;
    fraction_digits = 0;
    exponent = 0;
    negative = 0;
    exponent_negative = 0;
    mantissa = 0.0;
    value = 0.0;
    if (i < token_length && (token[i] == "+" || token[i] == "-")) begin
      negative = token[i] == "-";
      i++;
    end
    while (i < token_length && is_digit(token[i])) begin
      mantissa = mantissa * 10.0 + real'(token[i] - "0");
      digits++;
      i++;
    end
    if (i < token_length && token[i] == ".") begin
      i++;
      while (i < token_length && is_digit(token[i])) begin
        mantissa = mantissa * 10.0 + real'(token[i] - "0");
        digits++;
        fraction_digits++;
        i++;
      end
    end
    if (digits == 0) return 0;
    if (i < token_length && (token[i] == "e" || token[i] == "E")) begin
      i++;
      if (i < token_length && (token[i] == "+" || token[i] == "-")) begin
        exponent_negative = token[i] == "-";
        i++;
      end
      if (i == token_length) return 0;
      while (i < token_length && is_digit(token[i])) begin
        if (exponent > 999) return 0;
        exponent = exponent * 10 + int'(token[i]) - int'("0");
        i++;
      end
    end
    if (i != token_length) return 0;
    scale = (exponent_negative ? -exponent : exponent) - fraction_digits;
    if (scale > 300 || scale < -300) return 0;
    value = scale >= 0 ? mantissa * (10.0 ** scale) : mantissa / (10.0 ** (-scale));
    parsed_value = negative ? -value : value;
    return 1;
  endfunction

  function automatic string token_text();
    string text;
    text = "";
    for (int i = 0; i < token_length; i++) text = {text, string'(token[i])};
    return text;
  endfunction

  // Store one complete entry
  function automatic void store_entry(input int index, input int count);
    case (index)
      0:  table_step = values[0];
      1:  vdd = values[0];
      2:  vref = values[0];
      3:  pad_low = values[0];
      8:  tx_latency = values[0];
      9:  dqs_tx_offset = values[0];
      25: dqs_tx_duty = values[0];
      14: rx_sso = values[0];
      15: offset_sigma = values[0];
      18: sampler_decision = values[0];
      19: clk4_delay = values[0];
      20: vddr_settle = values[0];
      21: rj_rms = values[0];
      22: noise_rms = values[0];
      4, 5, 6, 7:
        for (int i = 0; i < count; i++) response[index - 4][i] = values[i];
      10: for (int i = 0; i < 64; i++) rx_threshold[i] = values[i];
      11: for (int i = 0; i < count; i++) rx_slew[i] = values[i];
      12: for (int i = 0; i < count; i++) rx_delay_rise[i] = values[i];
      13: for (int i = 0; i < count; i++) rx_delay_fall[i] = values[i];
      23: for (int i = 0; i < count; i++) rx_delay_rise_down[i] = values[i];
      24: for (int i = 0; i < count; i++) rx_delay_fall_down[i] = values[i];
      16: for (int i = 0; i < CODES; i++) dqs_even[i] = values[i];
      26: for (int i = 0; i < 2; i++) rx_pulse_dead[i] = values[i];
      27: for (int i = 0; i < 2; i++) rx_pulse_area[i] = values[i];
      default: for (int i = 0; i < CODES; i++) dqs_odd[i] = values[i];
    endcase
  endfunction

  task automatic read_parameters(input string path);
    int fd, character, line, field, count, index, value_count;
    bit comment, seen [0:NAMES-1];
    int counts [0:NAMES-1];
    string name_text;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "byte_model: cannot open the parameter file %0s", path);
    for (int i = 0; i < NAMES; i++) begin
      seen[i] = 0;
      counts[i] = 0;
    end

    line = 1;
    field = 0;
    comment = 0;
    token_length = 0;
    index = -1;
    count = 0;
    value_count = 0;
    name_text = "";
    character = 0;
    while (character != -1) begin
      character = $fgetc(fd);

      // token ends at white space, end of line or end of file
      if (character == -1 || character == SPACE || character == TAB || character == RETURN
          || character == NEWLINE) begin
        if (token_length > 0 && !comment) begin
          if (field == 0) begin
            if (token[0] == "#") comment = 1;
            else begin
              name_text = token_text();
              index = entry_index(name_text);
              if (index < 0)
                $fatal(1, "byte_model: %0s line %0d: unknown name %0s", path, line, name_text);
              if (seen[index])
                $fatal(1, "byte_model: %0s line %0d: %0s given twice", path, line, name_text);
            end
          end else if (field == 1) begin
            count = parse_count();
            if (count < 1 || count > MAX_VALUES)
              $fatal(1, "byte_model: %0s line %0d: count of %0s unreadable: %0s", path, line,
                     name_text, token_text());
            value_count = 0;
          end else begin
            if (value_count >= count)
              $fatal(1, "byte_model: %0s line %0d: %0s has more values than its count %0d", path,
                     line, name_text, count);
            if (!parse_number())
              $fatal(1, "byte_model: %0s line %0d: value %0d of %0s unreadable: %0s", path, line,
                     value_count, name_text, token_text());
            values[value_count] = parsed_value;
            value_count++;
          end
          field++;
        end
        token_length = 0;

        // entry complete at end of line
        if (character == NEWLINE || character == -1) begin
          if (!comment && field > 0) begin
            if (field == 1)
              $fatal(1, "byte_model: %0s line %0d: %0s has no count", path, line, name_text);
            if (value_count != count)
              $fatal(1, "byte_model: %0s line %0d: %0s has %0d values against its count %0d", path,
                     line, name_text, value_count, count);
            if (expected_count(index) > 0 && count != expected_count(index))
              $fatal(1, "byte_model: %0s line %0d: %0s needs %0d values, not %0d", path, line,
                     name_text, expected_count(index), count);
            store_entry(index, count);
            seen[index] = 1;
            counts[index] = count;
          end
          line++;
          field = 0;
          comment = 0;
        end
      end else if (!comment) begin
        if (token_length == 64)
          $fatal(1, "byte_model: %0s line %0d: token longer than 64 characters", path, line);
        token[token_length] = 8'(character);
        token_length++;
      end
    end
    $fclose(fd);

    // every name present, tables of one kind equally long
    for (int i = 0; i < NAMES; i++)
      if (!seen[i]) $fatal(1, "byte_model: %0s: %0s is missing", path, entry_name(i));
    response_length = counts[4];
    for (int i = 5; i <= 7; i++)
      if (counts[i] != response_length)
        $fatal(1, "byte_model: %0s: %0s has %0d values, line_rise %0d", path, entry_name(i),
               counts[i], response_length);
    if (response_length < 2) $fatal(1, "byte_model: %0s: line_rise needs two values", path);
    slew_points = counts[11];
    if (slew_points > MAX_SLEW)
      $fatal(1, "byte_model: %0s: rx_slew has more than %0d values", path, MAX_SLEW);
    for (int i = 12; i < NAMES; i++)
      if (expected_count(i) == GROUP_SLEW && counts[i] != slew_points)
        $fatal(1, "byte_model: %0s: %0s has %0d values, rx_slew %0d", path, entry_name(i),
               counts[i], slew_points);
    for (int i = 1; i < slew_points; i++)
      if (!(rx_slew[i] > rx_slew[i-1])) $fatal(1, "byte_model: %0s: rx_slew must ascend", path);
    if (!(table_step > 0.0)) $fatal(1, "byte_model: %0s: dt must be positive", path);
    if (offset_sigma < 0.0 || rj_rms < 0.0 || noise_rms < 0.0 || vddr_settle < 0.0)
      $fatal(1, "byte_model: %0s: offset_sigma, rj_rms, noise_rms and vddr_settle must not be negative",
             path);
    for (int i = 0; i < 2; i++)
      if (rx_pulse_dead[i] < 0.0 || rx_pulse_area[i] < 0.0)
        $fatal(1, "byte_model: %0s: rx_pulse_dead and rx_pulse_area must not be negative", path);

    // A response holds its last value after the table. Rising and falling edges settle on
    // the mean of their two final swings, so long runs do not drift on a small asymmetry.
    settled[LINE_RISE] = 0.5 * (response[LINE_RISE][response_length-1]
                                - response[LINE_FALL][response_length-1]);
    settled[LINE_FALL] = -settled[LINE_RISE];
    settled[COUPLE_RISE] = 0.5 * (response[COUPLE_RISE][response_length-1]
                                  - response[COUPLE_FALL][response_length-1]);
    settled[COUPLE_FALL] = -settled[COUPLE_RISE];

    // span of each table that differs from zero before and from its settled value after
    for (int row = 0; row < 4; row++) begin
      response_start[row] = 0;
      while (response_start[row] < response_length - 1
             && magnitude(response[row][response_start[row] + 1]) <= RESPONSE_TOLERANCE)
        response_start[row]++;
      response_end[row] = response_length - 1;
      while (response_end[row] > response_start[row]
             && magnitude(response[row][response_end[row] - 1] - settled[row]) <= RESPONSE_TOLERANCE)
        response_end[row]--;
    end
  endtask

  // ---------------------------------------------------------------------------------------------
  // Random draws

  function automatic int unsigned xorshift(input int unsigned state);
    int unsigned x;
    x = state;
    x = x ^ (x << 13);
    x = x ^ (x >> 17);
    x = x ^ (x << 5);
    return x;
  endfunction

  function automatic int unsigned seed_state(input int seed);
    int unsigned state;
    state = int'(seed) * 32'd2654435761 + 32'd12345;
    if (state == 0) state = 32'd1;
    for (int i = 0; i < 8; i++) state = xorshift(state);
    return state;
  endfunction

  function automatic real uniform(input int unsigned state);
    return (real'(state) + 0.5) / 4294967296.0;
  endfunction

  int unsigned draw_state;

  function automatic real draw_uniform();
    draw_state = xorshift(draw_state);
    return uniform(draw_state);
  endfunction

  function automatic real draw_gaussian();
    real u1, u2;
    u1 = draw_uniform();
    u2 = draw_uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real clip(input real value, input real limit);
    return value > limit ? limit : (value < -limit ? -limit : value);
  endfunction

  // Per-step noise comes from a table of Gaussian values, which is cheap enough for every step
  function automatic real noise_sample();
    noise_state = xorshift(noise_state);
    return noise[int'(noise_state >> 20)];
  endfunction

  // ---------------------------------------------------------------------------------------------
  // Lines

  real wave [0:LINES-1][0:RING-1];       // edge responses until they settle
  real level_step [0:LINES-1][0:RING-1]; // settled level changes, by step
  real settled_level [0:LINES-1];
  real pad [0:LINES-1];
  bit  last_bit [0:BITS-1];
  longint step_index;

  // Adds one edge's response to a line's waveform ahead of the step loop. The quiet start of a
  // table is skipped, and once the response has settled the level ring carries it on.
  function automatic void add_response(input int line, input real edge_time, input int row,
                                       input real scale);
    longint first, n, skip;
    real position, fraction, increment;
    int i, last;
    first = longint'($ceil(edge_time / DT));
    last = response_length - 1;
    if (first <= step_index + 1)
      $fatal(1, "byte_model: an edge at %g s falls behind the step loop; tx_latency is too short",
             edge_time);
    if (real'(first - step_index) * DT + real'(last) * table_step >= real'(RING) * DT)
      $fatal(1, "byte_model: an edge at %g s lies beyond the model's look-ahead", edge_time);
    increment = DT / table_step;
    position = (real'(first) * DT - edge_time) / table_step;
    if (position < 0.0) position = 0.0;
    n = first;
    if (position < real'(response_start[row])) begin
      skip = longint'($ceil((real'(response_start[row]) - position) / increment));
      n += skip;
      position += real'(skip) * increment;
    end
    i = int'($floor(position));
    fraction = position - real'(i);

    // tables on the model's own step keep one fraction for the whole edge
    if (increment == 1.0)
      while (i < response_end[row]) begin
        wave[line][int'(n & RING_MASK)] +=
          scale * (response[row][i] + fraction * (response[row][i+1] - response[row][i]));
        i++;
        n++;
      end
    else
      while (i < response_end[row]) begin
        wave[line][int'(n & RING_MASK)] +=
          scale * (response[row][i] + fraction * (response[row][i+1] - response[row][i]));
        position += increment;
        i = int'($floor(position));
        fraction = position - real'(i);
        n++;
      end
    level_step[line][int'(n & RING_MASK)] += scale * settled[row];
  endfunction

  function automatic void launch_data_edge(input int line, input real edge_time, input bit rising);
    add_response(line, edge_time, rising ? LINE_RISE : LINE_FALL, 1.0);
    if (lane_aggressors)
      // both neighbours carry the complement of this line's bits, as in the transistor lane
      add_response(line, edge_time, rising ? COUPLE_FALL : COUPLE_RISE, 2.0);
    else begin
      if (line > 0) add_response(line - 1, edge_time, rising ? COUPLE_RISE : COUPLE_FALL, 1.0);
      if (line < BITS - 1) add_response(line + 1, edge_time, rising ? COUPLE_RISE : COUPLE_FALL, 1.0);
    end
  endfunction

  // Transmitter: a frame per ck250 rising edge, d0 first. An undriven pad keeps its last level.
  always @(posedge ck250) begin : transmit
    real start, skew;
    bit bit_value;
    if (loaded) begin
      start = $realtime * 1.0e-12 + tx_latency;
      if (dq_oe === 1'b1) begin
        /*verilator unroll_disable*/
        for (int p = 0; p < BITS; p++) begin
          skew = byte_skew_ui * UI + bit_skew[p];
          /*verilator unroll_disable*/
          for (int i = 0; i < 8; i++) begin
            bit_value = tx_d[8*p + i] === 1'b1;
            if (bit_value != last_bit[p]) begin
              launch_data_edge(p, start + real'(i) * UI + skew, bit_value);
              last_bit[p] = bit_value;
            end
          end
        end
      end
      // rising strobe edges leave dqs_tx_duty after the falling ones
      if (dqs_oe === 1'b1) begin
        /*verilator unroll_disable*/
        for (int i = 0; i < 8; i++)
          add_response(STROBE, start + real'(i) * UI + dqs_tx_offset
                       + ((i % 2 == 0) ? dqs_tx_duty : -dqs_tx_duty) / 2.0,
                       (i % 2 == 0) ? LINE_RISE : LINE_FALL, 1.0);
      end
    end
  end

  // ---------------------------------------------------------------------------------------------
  // Receivers

  real stage_input [0:LINES-1];
  real previous_input [0:LINES-1];
  real difference_previous [0:LINES-1];
  real pulse_crossing [0:BITS-1];        // last input crossing of each data receiver
  real pulse_gathered [0:BITS-1];        // overdrive times time since its dead time (V s)
  bit  pulse_taken [0:BITS-1];           // the last crossing has carried the first stage over
  bit  pulse_rising [0:BITS-1];
  real pulse_output [0:BITS-1];          // output instant of the last crossing, once taken
  real last_fall [0:LINES-1];
  real output_time [0:BITS-1][0:OUTPUT_RING-1];
  bit  output_level [0:BITS-1][0:OUTPUT_RING-1];
  int  output_count [0:BITS-1];
  int  output_confirmed [0:BITS-1];
  real ready_time;
  bit  enabled;

  function automatic real delay_entry(input int i, input bit rising, input bit down);
    if (down) return rising ? rx_delay_rise_down[i] : rx_delay_fall_down[i];
    return rising ? rx_delay_rise[i] : rx_delay_fall[i];
  endfunction

  // The offset code's sign bit picks the DAC switch on the first stage's input, so the two
  // halves of the code range have their own delay tables (down: os[5] = 0)
  function automatic real interpolate_slew(input real slew, input bit rising, input bit down);
    real fraction;
    int i;
    if (slew <= rx_slew[0] || slew_points == 1) return delay_entry(0, rising, down);
    if (slew >= rx_slew[slew_points-1]) return delay_entry(slew_points - 1, rising, down);
    i = 0;
    while (rx_slew[i+1] < slew) i++;
    fraction = (slew - rx_slew[i]) / (rx_slew[i+1] - rx_slew[i]);
    return delay_entry(i, rising, down)
           + fraction * (delay_entry(i + 1, rising, down) - delay_entry(i, rising, down));
  endfunction

  function automatic void reset_output(input int k, input bit level);
    output_time[k][0] = -NEVER;
    output_level[k][0] = level;
    output_count[k] = 1;
    output_confirmed[k] = 1;
  endfunction

  // A transition that would land before one still pending swallows both, as a short pulse
  // does in the receiver chain.
  function automatic void push_output(input int k, input real instant, input bit level);
    int newest;
    real time_out;
    newest = (output_count[k] - 1) & OUTPUT_MASK;
    time_out = instant;
    if (output_count[k] > output_confirmed[k] && output_time[k][newest] >= time_out)
      output_count[k]--;
    else if (output_level[k][newest] != level) begin
      if (time_out < output_time[k][newest]) time_out = output_time[k][newest];
      output_time[k][output_count[k] & OUTPUT_MASK] = time_out;
      output_level[k][output_count[k] & OUTPUT_MASK] = level;
      output_count[k]++;
    end
  endfunction

  // Receiver output (rxp above rxn) at an instant; high while VDDR is not settled
  function automatic bit level_at(input int k, input real instant);
    int i, oldest;
    if (instant < ready_time) return 1'b1;
    oldest = output_count[k] > OUTPUT_RING ? output_count[k] - OUTPUT_RING : 0;
    i = output_count[k] - 1;
    while (i > oldest && output_time[k][i & OUTPUT_MASK] > instant) i--;
    if (output_time[k][i & OUTPUT_MASK] > instant) return !output_level[k][i & OUTPUT_MASK];
    return output_level[k][i & OUTPUT_MASK];
  endfunction

  // ---------------------------------------------------------------------------------------------
  // Strobe path, samplers and deserialisers

  int  delay_code;
  int  dly_sel_faults;
  int  clko_count;

  real decision_time [0:EVENT_RING-1];
  bit  decision_odd [0:EVENT_RING-1];
  bit  decision_group [0:EVENT_RING-1];
  longint decision_clock_step [0:EVENT_RING-1];
  int  decision_head, decision_tail;

  longint clock_step [0:EVENT_RING-1];
  bit  clock_level [0:EVENT_RING-1];
  int  clock_head, clock_tail;

  longint word_step [0:EVENT_RING-1];
  logic [31:0] word_even [0:EVENT_RING-1];
  logic [31:0] word_odd [0:EVENT_RING-1];
  int  word_head, word_tail;

  logic [31:0] shift_even, shift_odd;
  bit  latched_even [0:BITS-1];

  always @(dly_sel) begin : delay_select
    int ones;
    ones = 0;
    if ((^dly_sel) !== 1'bx) begin
      for (int i = 0; i < CODES - 1; i++) ones += int'(dly_sel[i]);
      if (dly_sel != ((127'd1 << ones) - 127'd1)) begin
        dly_sel_faults++;
        $error("byte_model: dly_sel is not a thermometer code: %h", dly_sel);
      end
      delay_code = ones;
    end
  end

  function automatic longint step_at(input real instant);
    return longint'($ceil(instant / DT));
  endfunction

  function automatic void push_decision(input real instant, input bit odd, input bit group,
                                        input longint clock);
    int i, previous;
    if (decision_tail - decision_head >= EVENT_RING)
      $fatal(1, "byte_model: sampler decision queue overflow");
    i = decision_tail;
    decision_tail++;
    // keep time order; a code change can swap neighbouring decisions
    while (i > decision_head && decision_time[(i - 1) & EVENT_MASK] > instant) begin
      previous = (i - 1) & EVENT_MASK;
      decision_time[i & EVENT_MASK] = decision_time[previous];
      decision_odd[i & EVENT_MASK] = decision_odd[previous];
      decision_group[i & EVENT_MASK] = decision_group[previous];
      decision_clock_step[i & EVENT_MASK] = decision_clock_step[previous];
      i--;
    end
    decision_time[i & EVENT_MASK] = instant;
    decision_odd[i & EVENT_MASK] = odd;
    decision_group[i & EVENT_MASK] = group;
    decision_clock_step[i & EVENT_MASK] = clock;
  endfunction

  function automatic void push_clock(input real instant, input bit level);
    if (clock_tail - clock_head >= EVENT_RING) $fatal(1, "byte_model: rx_clk4 queue overflow");
    clock_step[clock_tail & EVENT_MASK] = step_at(instant);
    clock_level[clock_tail & EVENT_MASK] = level;
    clock_tail++;
  endfunction

  // A strobe crossing gives a sampler decision; every fourth clko edge raises rx_clk4 and the
  // odd decision of that edge closes a word
  function automatic void strobe_crossing(input real instant, input bit rising);
    real decision, clko;
    bit group;
    if (rising)
      push_decision(instant + dqs_even[delay_code] + rj_rms * draw_gaussian(), 1'b0, 1'b0, 0);
    else begin
      decision = instant + dqs_odd[delay_code] + rj_rms * draw_gaussian();
      clko = decision - sampler_decision;
      group = clko_count == clk4_phase;
      if (group) push_clock(clko + clk4_delay, 1'b1);
      if (clko_count == (clk4_phase + 2) % 4) push_clock(clko + clk4_delay, 1'b0);
      push_decision(decision, 1'b1, group, group ? step_at(clko + clk4_delay) : 0);
      clko_count = (clko_count + 1) % 4;
    end
  endfunction

  // Even sample into the retiming latch, odd sample shifts both deserialisers; q3 is the newest
  function automatic void resolve_decision(input int entry);
    real instant;
    bit sample;
    longint present;
    instant = decision_time[entry];
    for (int p = 0; p < BITS; p++) begin
      sample = level_at(p, instant);
      if (!decision_odd[entry]) latched_even[p] = sample;
      else begin
        shift_even[4*p +: 4] = {latched_even[p], shift_even[4*p+1 +: 3]};
        shift_odd[4*p +: 4] = {sample, shift_odd[4*p+1 +: 3]};
      end
    end
    if (decision_odd[entry] && decision_group[entry]) begin
      if (word_tail - word_head >= EVENT_RING) $fatal(1, "byte_model: word queue overflow");
      // q changes one group after rx_clk4 rises, never with it
      present = decision_clock_step[entry] + longint'(GROUP);
      if (present <= step_index) present = step_index + 1;
      word_step[word_tail & EVENT_MASK] = present;
      word_even[word_tail & EVENT_MASK] = shift_even;
      word_odd[word_tail & EVENT_MASK] = shift_odd;
      word_tail++;
    end
  endfunction

  // ---------------------------------------------------------------------------------------------
  // Eye and strobe statistics for the benches

  real eye_low [0:BITS-1][0:EYE_BINS-1];
  real eye_high [0:BITS-1][0:EYE_BINS-1];
  bit  eye_used [0:BITS-1][0:EYE_BINS-1];
  int  eye_count [0:BITS-1];
  real strobe_cosine [0:1];
  real strobe_sine [0:1];
  int  strobe_count [0:1];
  real last_output [0:BITS-1];
  real span_width, span_centre;

  function automatic real fold(input real instant, input real period);
    real phase;
    phase = instant - period * $floor(instant / period);
    return (phase >= period || phase < 0.0) ? 0.0 : phase;
  endfunction

  function automatic void eye_add(input int k, input real instant);
    real phase;
    int bin;
    phase = fold(instant, UI);
    bin = int'($floor(phase / UI * real'(EYE_BINS)));
    if (bin >= EYE_BINS) bin = EYE_BINS - 1;
    if (!eye_used[k][bin]) begin
      eye_used[k][bin] = 1;
      eye_low[k][bin] = phase;
      eye_high[k][bin] = phase;
    end else begin
      if (phase < eye_low[k][bin]) eye_low[k][bin] = phase;
      if (phase > eye_high[k][bin]) eye_high[k][bin] = phase;
    end
    eye_count[k]++;
  endfunction

  function automatic void strobe_add(input real instant, input bit rising);
    real angle;
    int side;
    angle = 6.283185307179586 * fold(instant, UI) / UI;
    side = rising ? 0 : 1;
    strobe_cosine[side] += $cos(angle);
    strobe_sine[side] += $sin(angle);
    strobe_count[side]++;
  endfunction

  // Clears the eye and strobe statistics; call it once the bits carry mission data
  function automatic void eye_restart();
    /*verilator unroll_disable*/
    for (int k = 0; k < BITS; k++) begin
      /*verilator unroll_disable*/
      for (int b = 0; b < EYE_BINS; b++) eye_used[k][b] = 0;
      eye_count[k] = 0;
    end
    /*verilator unroll_disable*/
    for (int side = 0; side < 2; side++) begin
      strobe_cosine[side] = 0.0;
      strobe_sine[side] = 0.0;
      strobe_count[side] = 0;
    end
  endfunction

  // Widest span without a receiver output transition, folded on the UI (s); 0 with too few
  function automatic real eye_width(input int k);
    eye_span(k);
    return span_width;
  endfunction

  // Centre of that span, as a phase in [0, UI) from t = 0 (s)
  function automatic real eye_centre(input int k);
    eye_span(k);
    return span_centre;
  endfunction

  function automatic void eye_span(input int k);
    int first, previous;
    real gap, width, centre;
    width = 0.0;
    centre = 0.0;
    span_width = 0.0;
    span_centre = 0.0;
    if (eye_count[k] < 2) return;
    first = -1;
    previous = -1;
    /*verilator unroll_disable*/
    for (int b = 0; b < EYE_BINS; b++)
      if (eye_used[k][b]) begin
        if (first < 0) first = b;
        else begin
          gap = eye_low[k][b] - eye_high[k][previous];
          if (gap > width) begin
            width = gap;
            centre = eye_high[k][previous] + gap / 2.0;
          end
        end
        previous = b;
      end
    gap = eye_low[k][first] + UI - eye_high[k][previous];
    if (gap > width) begin
      width = gap;
      centre = fold(eye_high[k][previous] + gap / 2.0, UI);
    end
    span_width = width;
    span_centre = centre;
  endfunction

  // Mean phase of the strobe's rising (odd = 0) or falling crossings, modulo the UI
  function automatic real strobe_phase(input bit odd);
    int side;
    side = odd ? 1 : 0;
    if (strobe_count[side] == 0) return 0.0;
    return fold($atan2(strobe_sine[side], strobe_cosine[side]) / 6.283185307179586 * UI, UI);
  endfunction

  // Decision instant of a sampler at a delay code, from the eye centre of bit k (UI, later is
  // positive, within [-0.5, 0.5))
  function automatic real sampling_offset(input int k, input int code, input bit odd);
    real instant;
    instant = strobe_phase(odd) + (odd ? dqs_odd[code] : dqs_even[code]);
    return fold((instant - eye_centre(k)) / UI + 0.5, 1.0) - 0.5;
  endfunction

  // Smallest distance from a decision instant to an eye edge over the eight bits and both
  // samplers at a delay code (s, negative outside an eye)
  function automatic real sampling_margin(input int code);
    real smallest, margin, width, centre, instant, distance;
    smallest = NEVER;
    /*verilator unroll_disable*/
    for (int k = 0; k < BITS; k++) begin
      eye_span(k);
      width = span_width;
      centre = span_centre;
      /*verilator unroll_disable*/
      for (int side = 0; side < 2; side++) begin
        instant = strobe_phase(side == 1) + (side == 1 ? dqs_odd[code] : dqs_even[code]);
        distance = fold(instant - centre + UI / 2.0, UI) - UI / 2.0;
        margin = width / 2.0 - (distance < 0.0 ? -distance : distance);
        if (margin < smallest) smallest = margin;
      end
    end
    return smallest;
  endfunction

  // Delay code of the common-eye centre: the largest smallest margin, lowest code on a tie
  function automatic int common_eye_code();
    int best;
    real best_margin, margin;
    best = 0;
    best_margin = -NEVER;
    /*verilator unroll_disable*/
    for (int code = 0; code < CODES; code++) begin
      margin = sampling_margin(code);
      if (margin > best_margin) begin
        best = code;
        best_margin = margin;
      end
    end
    return best;
  endfunction

  // The same within the run of open codes that holds the given code, or -1 when it is closed
  function automatic int local_eye_code(input int code);
    int low, high, best;
    real best_margin, margin;
    if (sampling_margin(code) <= 0.0) return -1;
    low = code;
    high = code;
    while (low > 0 && sampling_margin(low - 1) > 0.0) low--;
    while (high < CODES - 1 && sampling_margin(high + 1) > 0.0) high++;
    best = low;
    best_margin = -NEVER;
    /*verilator unroll_disable*/
    for (int c = low; c <= high; c++) begin
      margin = sampling_margin(c);
      if (margin > best_margin) begin
        best = c;
        best_margin = margin;
      end
    end
    return best;
  endfunction

  // Offset of bit k's receiver from the file's threshold (V)
  function automatic real bit_offset(input int k);
    return offset[k];
  endfunction

  // Pad threshold of bit k at an offset code (V), without the switching term
  function automatic real bit_threshold(input int k, input int code);
    return rx_threshold[code] + offset[k];
  endfunction

  // Offset code whose threshold lies nearest vref; on a tie the positive half is preferred
  function automatic int ideal_offset_code(input int k);
    int best, code;
    real error, best_error;
    best = MID_CODE;
    best_error = NEVER;
    /*verilator unroll_disable*/
    for (int i = 0; i < 64; i++) begin
      code = (i + MID_CODE) % 64;
      error = bit_threshold(k, code) - vref;
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best = code;
        best_error = error;
      end
    end
    return best;
  endfunction

  // Latest receiver output transition of bit k that has happened (s)
  function automatic real last_transition(input int k);
    return last_output[k];
  endfunction

  // ---------------------------------------------------------------------------------------------
  // Step

  function automatic void advance();
    real now, previous, difference, threshold, slew, crossing, delay;
    int index, recent, code;
    bit rising, first_step;
    now = real'(step_index) * DT;
    previous = now - DT;
    index = int'(step_index & RING_MASK);
    first_step = step_index == 1;

    // VDDR
    if (vddr_en === 1'b1 && !enabled) begin
      enabled = 1;
      ready_time = now + vddr_settle;
    end else if (vddr_en !== 1'b1 && enabled) begin
      enabled = 0;
      ready_time = NEVER;
    end

    // pads
    for (int l = 0; l < LINES; l++) begin
      settled_level[l] += level_step[l][index];
      level_step[l][index] = 0.0;
      pad[l] = settled_level[l] + wave[l][index];
      wave[l][index] = 0.0;
    end

    // first-stage inputs, vref through a closed calibration switch
    for (int k = 0; k < BITS; k++) stage_input[k] = cal[k] === 1'b1 ? vref : pad[k];
    stage_input[STROBE] = pad[STROBE];

    // first stages whose input fell through vref within the last UI
    recent = 0;
    for (int l = 0; l < LINES; l++) begin
      if (!first_step && previous_input[l] > vref && stage_input[l] <= vref)
        last_fall[l] = previous + DT * (previous_input[l] - vref) / (previous_input[l] - stage_input[l]);
      if (now - last_fall[l] < UI) recent++;
    end

    // data receivers
    for (int k = 0; k < BITS; k++) begin
      code = (^os_code[6*k +: 6]) === 1'bx ? MID_CODE : int'(os_code[6*k +: 6]);
      threshold = rx_threshold[code] + offset[k]
                  + rx_sso * real'(recent - ((now - last_fall[k] < UI) ? 1 : 0));
      difference = stage_input[k] - threshold;
      if (difference < NOISE_REACH * noise_rms && difference > -NOISE_REACH * noise_rms)
        difference += noise_rms * noise_sample();
      if (first_step || now < ready_time) begin
        reset_output(k, difference > 0.0);
        pulse_taken[k] = 1;
      end else if ((difference > 0.0) != (difference_previous[k] > 0.0)) begin
        rising = difference > 0.0;
        crossing = previous + DT * difference_previous[k] / (difference_previous[k] - difference);
        slew = (stage_input[k] - previous_input[k]) / DT;
        if (slew < 0.0) slew = -slew;
        delay = interpolate_slew(slew, rising, code < MID_CODE) + rj_rms * draw_gaussian();
        if (delay < 0.0) delay = 0.0;

        // The output follows only once the first stage has gathered its area past the dead
        // time; a crossing back before then drops the pulse, as the stage swallows it.
        pulse_taken[k] = 0;
        pulse_rising[k] = rising;
        pulse_crossing[k] = crossing;
        pulse_gathered[k] = 0.0;
        pulse_output[k] = crossing + delay;
      end
      if (!pulse_taken[k] && now - pulse_crossing[k] >= rx_pulse_dead[pulse_rising[k] ? 0 : 1])
        pulse_gathered[k] += (pulse_rising[k] ? difference : -difference) * DT;
      if (!pulse_taken[k] && now - pulse_crossing[k] >= rx_pulse_dead[pulse_rising[k] ? 0 : 1]
          && pulse_gathered[k] >= rx_pulse_area[pulse_rising[k] ? 0 : 1]) begin
        pulse_taken[k] = 1;
        push_output(k, pulse_output[k] > now ? pulse_output[k] : now, pulse_rising[k]);
      end
      difference_previous[k] = difference;
      previous_input[k] = stage_input[k];

      // transitions now in the past are final
      while (output_confirmed[k] < output_count[k]
             && output_time[k][output_confirmed[k] & OUTPUT_MASK] <= now) begin
        last_output[k] = output_time[k][output_confirmed[k] & OUTPUT_MASK];
        eye_add(k, last_output[k]);
        output_confirmed[k]++;
      end
    end

    // strobe receiver, silent while VDDR is off
    difference = stage_input[STROBE] - (rx_threshold[MID_CODE] + offset[STROBE]);
    if (difference < NOISE_REACH * noise_rms && difference > -NOISE_REACH * noise_rms)
      difference += noise_rms * noise_sample();
    if (!first_step && enabled && (difference > 0.0) != (difference_previous[STROBE] > 0.0)) begin
      rising = difference > 0.0;
      crossing = previous + DT * difference_previous[STROBE]
                 / (difference_previous[STROBE] - difference);
      strobe_add(crossing, rising);
      strobe_crossing(crossing, rising);
    end
    difference_previous[STROBE] = difference;
    previous_input[STROBE] = stage_input[STROBE];

    // decisions that have happened
    while (decision_head < decision_tail && decision_time[decision_head & EVENT_MASK] <= now) begin
      resolve_decision(decision_head & EVENT_MASK);
      decision_head++;
    end
  endfunction

  // ---------------------------------------------------------------------------------------------
  // Start-up and the step loop

  // Start-up: plusargs, parameters, draws, lines at rest
  initial begin
    real radius, angle;

    q_even = '0;
    q_odd = '0;
    rx_clk4 = 1'b0;
    vddr_ready = 1'b0;
    loaded = 0;

    // plusargs
    if (!$value$plusargs("model_params=%s", parameter_path))
      $fatal(1, "byte_model: +model_params=FILE is required");
    if (!$value$plusargs("byte_skew_ui=%f", byte_skew_ui)) byte_skew_ui = 0.0;
    if (!$value$plusargs("bit_skew_ui=%f", bit_skew_ui)) bit_skew_ui = 0.0;
    if (!$value$plusargs("skew_seed=%d", skew_seed)) skew_seed = 1;
    if (!$value$plusargs("offset_seed=%d", offset_seed)) offset_seed = 1;
    if (!$value$plusargs("rng_seed=%d", rng_seed)) rng_seed = 1;
    if (!$value$plusargs("cal_fail_bit=%d", cal_fail_bit)) cal_fail_bit = -1;
    if (!$value$plusargs("clk4_phase=%d", clk4_phase)) clk4_phase = 0;
    no_offset = $test$plusargs("no_offset");
    lane_aggressors = $test$plusargs("lane_aggressors");
    if (clk4_phase < 0 || clk4_phase > 3) $fatal(1, "byte_model: +clk4_phase must be 0 to 3");
    if (cal_fail_bit < -1 || cal_fail_bit >= BITS) $fatal(1, "byte_model: +cal_fail_bit must be 0 to 7");

    read_parameters(parameter_path);

    // per-bit skews, uniform within +-bit_skew_ui
    draw_state = seed_state(skew_seed);
    for (int p = 0; p < BITS; p++) bit_skew[p] = bit_skew_ui * UI * (2.0 * draw_uniform() - 1.0);

    // random offsets of the nine receivers
    draw_state = seed_state(offset_seed);
    for (int l = 0; l < LINES; l++) offset[l] = no_offset ? 0.0 : offset_sigma * draw_gaussian();

    // A failing bit sits half as far again beyond the offset DAC's reach
    if (cal_fail_bit >= 0) begin
      radius = 0.0;
      for (int c = 0; c < 64; c++) begin
        angle = rx_threshold[c] - rx_threshold[MID_CODE];
        if (angle < 0.0) angle = -angle;
        if (angle > radius) radius = angle;
      end
      offset[cal_fail_bit] = 1.5 * radius;
    end

    // Noise samples are drawn independently for every step and interpolated between steps with
    // the crossings, which takes a third off their mean square over time. Each sample therefore
    // carries sqrt(3/2) times noise_rms.
    draw_state = seed_state(rng_seed);
    for (int i = 0; i < NOISE_TABLE; i += 2) begin
      radius = $sqrt(-2.0 * $ln(draw_uniform()));
      angle = 6.283185307179586 * draw_uniform();
      noise[i] = NOISE_SCALE * clip(radius * $cos(angle), NOISE_CLIP);
      noise[i+1] = NOISE_SCALE * clip(radius * $sin(angle), NOISE_CLIP);
    end
    noise_state = seed_state(rng_seed + 7919);

    // lines at rest, receivers and queues empty
    for (int l = 0; l < LINES; l++) begin
      settled_level[l] = pad_low;
      last_fall[l] = -NEVER;
      previous_input[l] = pad_low;
      difference_previous[l] = 0.0;
      for (int i = 0; i < RING; i++) begin
        wave[l][i] = 0.0;
        level_step[l][i] = 0.0;
      end
    end
    for (int p = 0; p < BITS; p++) begin
      last_bit[p] = 0;
      latched_even[p] = 0;
      last_output[p] = -NEVER;
      reset_output(p, 1'b0);
    end
    eye_restart();
    shift_even = '0;
    shift_odd = '0;
    decision_head = 0;
    decision_tail = 0;
    clock_head = 0;
    clock_tail = 0;
    word_head = 0;
    word_tail = 0;
    clko_count = 0;
    enabled = 0;
    ready_time = NEVER;
    step_index = 0;
    loaded = 1;
  end

  // Steps run in groups of GROUP, and the inputs are read and the outputs change once a group.
  // This keeps the simulator's scheduling cost low, and a control input that changes on a
  // logic clock edge then acts up to one group (62.5 ps) early.
  always begin
    #(GROUP_PS);
    /*verilator unroll_disable*/
    for (int s = 0; s < GROUP; s++) begin
      step_index++;
      advance();
    end
    if (vddr_ready != (real'(step_index) * DT >= ready_time)) vddr_ready <= !vddr_ready;
    while (clock_head < clock_tail && clock_step[clock_head & EVENT_MASK] <= step_index) begin
      rx_clk4 <= clock_level[clock_head & EVENT_MASK];
      clock_head++;
    end
    while (word_head < word_tail && word_step[word_head & EVENT_MASK] <= step_index) begin
      q_even <= word_even[word_head & EVENT_MASK];
      q_odd <= word_odd[word_head & EVENT_MASK];
      word_head++;
    end
  end

endmodule

/* verilator lint_on BLKSEQ */
/* verilator lint_on UNUSEDSIGNAL */
