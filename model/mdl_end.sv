// Analog side of one lane end
module mdl_end
  import mdl_pkg::*;
(
  input  logic        clk_ui,
  input  int          lane_index,
  input  int          far_end,
  input  logic        has_left,
  input  logic        has_right,
  input  logic        measure,

  // logic side
  output logic        tx_clk_word,
  input  logic [9:0]  tx_bits,
  output logic        rx_clk_word,
  output logic [9:0]  rx_bits,
  input  logic [15:0] seg_en,
  input  logic        park,
  input  logic        rep_park,
  input  logic [6:0]  ref_level_even,
  input  logic [6:0]  ref_level_odd,
  input  logic [3:0]  ref_gain_even,
  input  logic [3:0]  ref_gain_odd,
  input  logic [3:0]  rep_delay,
  input  logic [6:0]  deskew,

  // line
  output real         launch,
  output logic [1:0]  level,
  input  real         far_launch,
  input  logic [1:0]  far_level,
  input  real         left_launch,
  input  real         right_launch
);
  /*verilator no_inline_module*/

  // Parameters of this end
  real vdd, segment_ohm, line_ohm, rep_load_ohm, far_ohm;
  real far_low, far_high, far_park;
  real ref_level [2][128];
  real ref_gain [2][16];
  real ref_cross_level [2][128];
  real ref_cross_gain [2][16];
  real rep_park_share, ser_launch_ps;
  real offset_low [2], offset_high [2];
  real cm_low, cm_high, noise_v, aperture_points, jitter_ps, clk_rx_ps;
  real duty_ps [128];
  real own_phase_ps;
  // A negative delay marks a code at which the line passes no clock: the samplers and the
  // demultiplexer then stop, as rx_clk_word does on the transistor lane
  real dl_delay_ps [128];
  real echo_table [STEP_POINTS];
  real echo_fall_table [STEP_POINTS];
  real through_table [STEP_POINTS];
  real left_table [STEP_POINTS];
  real right_table [STEP_POINTS];
  real line_tables [5][STEP_POINTS];

  // Far end's part of the pad against the passive channel, by own bit
  localparam int GAIN_POINTS = 2 * POINTS + 1;
  real far_gain_rise [GAIN_POINTS];
  real far_gain_fall [GAIN_POINTS];
  real far_gain_low, far_gain_high, far_rest, segments_measured;
  real edge_rise_ps, edge_fall_ps;
  real gain_point [POINTS];

  // Nonzero changes of this UI: value, source and first point of the step
  localparam int CHANGES = 4 * (MEMORY_UI + 1);
  localparam int STREAM_BITS = 4096;
  real change_value [CHANGES];
  int  change_source [CHANGES];
  int  change_at [CHANGES];
  int  change_count;
  real rep_change_value [MEMORY_UI + 1];
  int  rep_change_fall [MEMORY_UI + 1];
  int  rep_change_at [MEMORY_UI + 1];
  int  rep_change_count;

  // Reference steps by sampler, direction (rise, fall) and delay code, and their shift by gain code
  real replica_table [2][2][16][STEP_POINTS];
  real gain_delay_points [16];
  logic stream [STREAM_BITS];
  int  stream_size, stream_zero_ui, wave_lane;
  real cursor_ps;
  int  word_phase, rx_phase, pattern_order, pattern_state, pattern_reciprocal;

  // Line and replica histories, newest first
  real own_history [MEMORY_UI + 1];
  real far_history [MEMORY_UI + 1];
  real left_history [MEMORY_UI + 1];
  real right_history [MEMORY_UI + 1];
  real replica_history [MEMORY_UI + 1];
  real own_change [MEMORY_UI + 1];
  real far_change [MEMORY_UI + 1];
  real left_change [MEMORY_UI + 1];
  real right_change [MEMORY_UI + 1];
  real replica_change [MEMORY_UI + 1];
  logic [1:0] level_history [MEMORY_UI + 1];
  real line_ring [RING_POINTS];
  real replica_ring [2][RING_POINTS];
  logic [1:0] far_level_ring [32];

  // Timebase, serialiser and demultiplexer state
  real delay_history [SAMPLE_LAG_UI + 1];
  real duty_history [SAMPLE_LAG_UI + 1];
  logic dead_history [SAMPLE_LAG_UI + 1];
  logic [POINTS-1:0] needed;
  int first_point, last_point, measure_ticks;
  longint tick;
  int tx_count;
  logic [9:0] tx_shift;
  logic [9:0] rx_collect;

  // Eye accumulators by sampler and offset
  real lowest_one [2][EYE_OFFSETS];
  real highest_zero [2][EYE_OFFSETS];
  int eye_count [2];
  int eye_errors [2];
  logic measure_q;

  // Read the step tables shifted by a source's launch phase
  task automatic load_step(input string key, input int source_lane, input int source_end,
                           input real shift_ps, input real scale, output real table_out [STEP_POINTS]);
    real raw [STEP_POINTS];
    real position;
    int index;
    if (model_param_size(key, source_lane, source_end) != STEP_POINTS)
      $fatal(1, "model: parameter %s must have %0d points", key, STEP_POINTS);
    for (int point = 0; point < STEP_POINTS; point++)
      raw[point] = model_param(key, source_lane, source_end, point);
    for (int point = 0; point < STEP_POINTS; point++) begin
      position = real'(point) - shift_ps / DT_PS;
      if (position <= 0.0) table_out[point] = 0.0;
      else begin
        index = int'($floor(position));
        if (index >= STEP_POINTS - 1) table_out[point] = scale * raw[STEP_POINTS - 1];
        else table_out[point] = scale * (raw[index] * (real'(index + 1) - position)
                                         + raw[index + 1] * (position - real'(index)));
      end
    end
  endtask

  // Read a table of a given length
  task automatic load_table(input string key, input int count, output real table_out [128]);
    if (model_param_size(key, lane_index, far_end) != count)
      $fatal(1, "model: parameter %s must have %0d entries", key, count);
    table_out = '{default: 0.0};
    for (int index = 0; index < count; index++) table_out[index] = model_param(key, lane_index, far_end, index);
  endtask

  function automatic real phase_of(input int source_lane, input int source_end);
    return model_param("launch_phase_ps", source_lane, source_end, 0);
  endfunction

  // Time of a driver's pad edge against a bench source's mid-edge, from its clock edge
  function automatic real driver_delay(input int source_lane, input int source_end);
    return phase_of(source_lane, source_end) + model_param("ser_launch_ps", source_lane, source_end, 0)
         + model_param("next_delay_ps", source_lane, source_end, 0);
  endfunction

  // Reference of one sampler with the replica at a share of its swing
  function automatic real reference_at(input int sampler, input real share);
    int level_own, level_other, gain_own, gain_other;
    real low, high;
    level_own = int'(sampler == 0 ? ref_level_even : ref_level_odd);
    level_other = int'(sampler == 0 ? ref_level_odd : ref_level_even);
    gain_own = int'(sampler == 0 ? ref_gain_even : ref_gain_odd);
    gain_other = int'(sampler == 0 ? ref_gain_odd : ref_gain_even);
    low = ref_level[0][level_own] + ref_gain[0][gain_own] - ref_gain[0][8]
        + ref_cross_level[0][level_other] - ref_cross_level[0][64]
        + ref_cross_gain[0][gain_other] - ref_cross_gain[0][8];
    high = ref_level[1][level_own] + ref_gain[1][gain_own] - ref_gain[1][8]
         + ref_cross_level[1][level_other] - ref_cross_level[1][64]
         + ref_cross_gain[1][gain_other] - ref_cross_gain[1][8];
    return low + share * (high - low);
  endfunction

  // Read the parameters at the first clock, once the identity ports are driven
  logic loaded = 1'b0;

  task automatic load();
    real rep_skew_ps, rep_table_ps, best, position;
    real entries [128];
    vdd = model_param("vdd", lane_index, far_end, 0);
    segment_ohm = model_param("segment_ohm", lane_index, far_end, 0);
    line_ohm = model_param("line_ohm", lane_index, far_end, 0);
    rep_load_ohm = model_param("rep_load_ohm", lane_index, far_end, 0);
    far_ohm = model_param("far_ohm", lane_index, far_end, 0);
    far_low = model_param("far_low", lane_index, far_end, 0);
    far_high = model_param("far_high", lane_index, far_end, 0);
    far_park = model_param("far_park", lane_index, far_end, 0);
    load_table("ref_level_low", 128, ref_level[0]);
    load_table("ref_level_high", 128, ref_level[1]);
    load_table("ref_cross_level_low", 128, ref_cross_level[0]);
    load_table("ref_cross_level_high", 128, ref_cross_level[1]);
    for (int state = 0; state < 2; state++) begin
      load_table(state == 0 ? "ref_gain_low" : "ref_gain_high", 16, entries);
      for (int code = 0; code < 16; code++) ref_gain[state][code] = entries[code];
      load_table(state == 0 ? "ref_cross_gain_low" : "ref_cross_gain_high", 16, entries);
      for (int code = 0; code < 16; code++) ref_cross_gain[state][code] = entries[code];
    end
    rep_park_share = model_param("rep_park_share", lane_index, far_end, 0);
    ser_launch_ps = model_param("ser_launch_ps", lane_index, far_end, 0);
    for (int sampler = 0; sampler < 2; sampler++) begin
      offset_low[sampler] = model_param("sa_offset_low_mv", lane_index, far_end, sampler) * 1e-3;
      offset_high[sampler] = model_param("sa_offset_high_mv", lane_index, far_end, sampler) * 1e-3;
    end
    cm_low = model_param("sa_cm_low", lane_index, far_end, 0);
    cm_high = model_param("sa_cm_high", lane_index, far_end, 0);
    noise_v = model_param("sa_noise_mv", lane_index, far_end, 0) * 1e-3;
    aperture_points = model_param("sa_aperture_ps", lane_index, far_end, 0) / DT_PS;
    jitter_ps = model_param("jitter_ps", lane_index, far_end, 0);
    load_table("duty_ps", 128, duty_ps);
    clk_rx_ps = model_param("clk_rx_ps", lane_index, far_end, 0);
    if (model_param_size("dl_delay_ps", lane_index, far_end) != 128)
      $fatal(1, "model: dl_delay_ps needs 128 codes");
    for (int code = 0; code < 128; code++)
      dl_delay_ps[code] = model_param("dl_delay_ps", lane_index, far_end, code);
    word_phase = int'(model_param("word_phase_ui", lane_index, far_end, 0));
    rx_phase = int'(model_param("rx_phase_cycles", lane_index, far_end, 0));
    pattern_order = int'(model_param("pattern_order", lane_index, far_end, 0));
    pattern_state = int'(model_param("pattern_seed", lane_index, far_end, 0));
    pattern_reciprocal = int'(model_param("pattern_reciprocal", lane_index, far_end, 0));
    if (pattern_reciprocal != 0 && pattern_order != 7)
      $fatal(1, "model: only PRBS7 has a reciprocal pattern here");
    own_phase_ps = phase_of(lane_index, far_end);

    // Responses of every source into this pad
    // The own steps start at the serialiser output, a clock edge plus the launch delay. The far
    // end is a bench source whose step starts at its mid-edge, so it has no launch delay.
    load_step("echo_step", lane_index, far_end, own_phase_ps + ser_launch_ps, 2.0, echo_table);
    load_step("echo_step_fall", lane_index, far_end, own_phase_ps + ser_launch_ps, 2.0, echo_fall_table);
    // The near end's far-end signal leaves a driver, the far end's is a bench source at its mid-edge
    load_step("through_step", lane_index, 1 - far_end,
              far_end != 0 ? driver_delay(lane_index, 0) : phase_of(lane_index, 1 - far_end), 2.0, through_table);
    if (has_left) load_step("next_step", lane_index - 1, far_end, driver_delay(lane_index - 1, far_end), 2.0, left_table);
    else left_table = '{default: 0.0};
    if (has_right) load_step("next_step", lane_index + 1, far_end, driver_delay(lane_index + 1, far_end), 2.0, right_table);
    else right_table = '{default: 0.0};
    load_table("rep_delay_ps", 16, entries);
    rep_skew_ps = model_param("rep_skew_ps", lane_index, far_end, 0);
    rep_table_ps = model_param("rep_table_ps", lane_index, far_end, 0);
    for (int code = 0; code < 16; code++) begin
      position = own_phase_ps + ser_launch_ps + rep_skew_ps + entries[code] - rep_table_ps;
      load_step("replica_step", lane_index, far_end, position, 2.0, replica_table[0][0][code]);
      load_step("replica_step_fall", lane_index, far_end, position, 2.0, replica_table[0][1][code]);
      load_step("replica_step_odd", lane_index, far_end, position, 2.0, replica_table[1][0][code]);
      load_step("replica_step_odd_fall", lane_index, far_end, position, 2.0, replica_table[1][1][code]);
    end

    line_tables[0] = echo_table;
    line_tables[1] = through_table;
    line_tables[2] = left_table;
    line_tables[3] = right_table;
    line_tables[4] = echo_fall_table;
    load_table("ref_gain_delay_ps", 16, entries);
    for (int code = 0; code < 16; code++) gain_delay_points[code] = entries[code] / DT_PS;

    // Rising and falling steps must settle alike, or every edge pair leaves a residue
    if (!same_final(echo_table[STEP_POINTS - 1], echo_fall_table[STEP_POINTS - 1]))
      $fatal(1, "model: echo_step_fall ends at %f against echo_step's %f", echo_fall_table[STEP_POINTS - 1],
             echo_table[STEP_POINTS - 1]);
    for (int sampler = 0; sampler < 2; sampler++)
      if (!same_final(replica_table[sampler][0][8][STEP_POINTS - 1], replica_table[sampler][1][8][STEP_POINTS - 1]))
        $fatal(1, "model: the %s reference's falling step ends at %f against its rising step's %f",
               sampler == 0 ? "even" : "odd", replica_table[sampler][1][8][STEP_POINTS - 1],
               replica_table[sampler][0][8][STEP_POINTS - 1]);

    // Far gains at the near end; the far end is a bench source that a driver's edges do not move
    edge_rise_ps = own_phase_ps + ser_launch_ps + model_param("next_delay_ps", lane_index, far_end, 0);
    edge_fall_ps = own_phase_ps + ser_launch_ps + model_param("next_delay_fall_ps", lane_index, far_end, 0);
    segments_measured = model_param("segments", lane_index, far_end, 0);
    if (far_end == 0) begin
      if (model_param_size("far_gain_rise", lane_index, far_end) != GAIN_POINTS
          || model_param_size("far_gain_fall", lane_index, far_end) != GAIN_POINTS
          || model_param_size("far_gain_steady", lane_index, far_end) != 2)
        $fatal(1, "model: far_gain_rise and far_gain_fall need %0d points, far_gain_steady two", GAIN_POINTS);
      for (int point = 0; point < GAIN_POINTS; point++) begin
        far_gain_rise[point] = model_param("far_gain_rise", lane_index, far_end, point);
        far_gain_fall[point] = model_param("far_gain_fall", lane_index, far_end, point);
      end
      far_gain_low = model_param("far_gain_steady", lane_index, far_end, 0);
      far_gain_high = model_param("far_gain_steady", lane_index, far_end, 1);
      far_rest = far_park * line_ohm / (far_ohm + line_ohm);
    end else begin
      far_gain_rise = '{default: 1.0};
      far_gain_fall = '{default: 1.0};
      far_gain_low = 1.0;
      far_gain_high = 1.0;
      far_rest = 0.0;
    end

    // Bit stream of this end, bit 0 launched in UI stream_zero_ui
    stream_size = 0;
    if (pattern_order == 1) begin
      stream_size = model_param_size("stream_bits", lane_index, far_end);
      if (stream_size > STREAM_BITS) $fatal(1, "model: a stream holds at most %0d bits", STREAM_BITS);
      for (int index = 0; index < stream_size; index++)
        stream[index] = model_param("stream_bits", lane_index, far_end, index) != 0.0;
      stream_zero_ui = int'(model_param("stream_zero_ui", lane_index, far_end, 0));
    end
    wave_lane = int'(model_param("wave_lane", lane_index, far_end, 0));

    // Time of the far-end pulse's peak after its launch
    best = -1.0;
    cursor_ps = 0.0;
    for (int point = POINTS; point < STEP_POINTS; point++)
      if (through_table[point] - through_table[point - POINTS] > best) begin
        best = through_table[point] - through_table[point - POINTS];
        cursor_ps = real'(point) * DT_PS;
      end

    own_history = '{default: 0.0};
    level_history = '{default: LEVEL_PARK};
    far_history = '{default: 0.0};
    left_history = '{default: 0.0};
    right_history = '{default: 0.0};
    replica_history = '{default: 0.0};
    line_ring = '{default: 0.0};
    replica_ring = '{default: '{default: 0.0}};
    far_level_ring = '{default: LEVEL_PARK};
    tx_count = word_phase;
    delay_history = '{default: 0.0};
    duty_history = '{default: 0.0};
    dead_history = '{default: 1'b0};
    measure_ticks = 0;
    eye_count = '{default: 0};
    eye_errors = '{default: 0};
    loaded = 1'b1;
  endtask

  initial begin
    tick = 1;
    tx_clk_word = 1'b0;
    tx_shift = '0;
    rx_clk_word = 1'b0;
    rx_bits = '0;
    rx_collect = '0;
    launch = 0.0;
    level = LEVEL_PARK;
    measure_q = 1'b0;
  end

  function automatic bit same_final(input real rising, input real falling);
    return (rising - falling < 0.0 ? falling - rising : rising - falling) <= 0.005 * (rising < 0.0 ? -rising : rising);
  endfunction

  // Driver resistance at the segment count that the far gains were measured with
  function automatic real ohm_measured();
    return segments_measured > 0.0 ? segment_ohm / segments_measured : 1e9;
  endfunction

  // Driver strength from the enabled segments
  function automatic int segments_on(input logic [15:0] enables);
    int count = 0;
    for (int segment = 0; segment < 16; segment++) count += int'(enables[segment]);
    return count;
  endfunction

  // Line (ring 0) or the even or odd replica share (rings 1 and 2) at a point position
  function automatic real ring_at(input int ring, input real position);
    longint index;
    real fraction;
    index = longint'($floor(position));
    fraction = position - real'(index);
    if (ring > 0)
      return replica_ring[ring - 1][int'(index % RING_POINTS)] * (1.0 - fraction)
           + replica_ring[ring - 1][int'((index + 1) % RING_POINTS)] * fraction;
    return line_ring[int'(index % RING_POINTS)] * (1.0 - fraction)
         + line_ring[int'((index + 1) % RING_POINTS)] * fraction;
  endfunction

  // Step-response sums, one point of one UI, the far end's part scaled by its gain there
  function automatic real line_point(input int point, input real far_dc);
    real sum = far_dc, far_sum = 0.0;
    for (int index = 0; index < change_count; index++)
      if (change_source[index] == 1) far_sum += change_value[index] * line_tables[1][change_at[index] + point];
      else sum += change_value[index] * line_tables[change_source[index]][change_at[index] + point];
    return sum + gain_point[point] * far_sum;
  endfunction

  // Far gain at one point: the latest own edge whose table has begun, else the steady gain of the own bit there
  function automatic real far_gain_at(input int point, input real scale);
    real at_ps, position;
    int back, index;
    at_ps = real'(point) * DT_PS;
    for (back = 0; back < MEMORY_UI; back++) begin
      if (own_change[back] == 0.0) continue;
      position = (at_ps + real'(back) * UI_PS - (own_change[back] > 0.0 ? edge_rise_ps : edge_fall_ps)) / DT_PS
               + real'(POINTS / 2);
      if (position < 0.0) continue;
      if (position > real'(GAIN_POINTS - 1)) break;
      index = int'($floor(position));
      if (index >= GAIN_POINTS - 1) index = GAIN_POINTS - 2;
      position -= real'(index);
      if (own_change[back] > 0.0)
        return scale * (far_gain_rise[index] * (1.0 - position) + far_gain_rise[index + 1] * position);
      return scale * (far_gain_fall[index] * (1.0 - position) + far_gain_fall[index + 1] * position);
    end
    back = int'($floor((0.5 * (edge_rise_ps + edge_fall_ps) - at_ps) / UI_PS + 0.5));
    if (back < 0) back = 0;
    if (back >= MEMORY_UI) back = MEMORY_UI - 1;
    if (level_history[back] == LEVEL_HIGH) return scale * far_gain_high;
    if (level_history[back] == LEVEL_LOW) return scale * far_gain_low;
    return scale * 0.5 * (far_gain_low + far_gain_high);
  endfunction

  function automatic void add_change(input real value, input int source, input int index);
    change_value[change_count] = value;
    change_source[change_count] = source;
    change_at[change_count] = index * POINTS;
    change_count++;
  endfunction

  // The reference network's gain code moves its edge, so the step is read that much later
  function automatic real replica_point(input int point, input logic [3:0] code, input int sampler);
    real sum = 0.0, position, fraction;
    int index, at;
    position = real'(point) - gain_delay_points[sampler == 0 ? ref_gain_even : ref_gain_odd];
    for (int change = 0; change < rep_change_count; change++) begin
      at = rep_change_at[change];
      index = int'($floor(position)) + at;
      fraction = position + real'(at) - real'(index);
      if (index < 0) begin
        index = 0;
        fraction = 0.0;
      end
      if (index >= STEP_POINTS - 1) begin
        index = STEP_POINTS - 2;
        fraction = 1.0;
      end
      sum += rep_change_value[change] * (replica_table[sampler][rep_change_fall[change]][code][index] * (1.0 - fraction)
                                         + replica_table[sampler][rep_change_fall[change]][code][index + 1] * fraction);
    end
    return sum;
  endfunction

  function automatic real trip_at(input int sampler, input real common_mode);
    real weight;
    weight = (common_mode - cm_low) / (cm_high - cm_low);
    if (weight < 0.0) weight = 0.0;
    if (weight > 1.0) weight = 1.0;
    return offset_low[sampler] + weight * (offset_high[sampler] - offset_low[sampler]);
  endfunction

  always_ff @(posedge clk_ui) begin
    int count, word_index, sampler, label_ui, stream_index;
    real ohm, voc, replica_voc, park_voc, gain_rep, receive_gain, line_value, replica_value, far_dc, gain_scale;
    real delay_ps, base, position, reference, difference, common_mode, trip, noisy;
    real lower, upper, sample_line, sample_rep, offset_points;
    longint edge_index;
    logic bit_out, decision;
    logic [1:0] label;

    if (!loaded) load();

    // Read the previous UI's drivers into the histories
    for (int index = MEMORY_UI; index > 0; index--) begin
      own_history[index] = own_history[index - 1];
      far_history[index] = far_history[index - 1];
      left_history[index] = left_history[index - 1];
      right_history[index] = right_history[index - 1];
      replica_history[index] = replica_history[index - 1];
      level_history[index] = level_history[index - 1];
    end
    count = segments_on(seg_en);
    ohm = far_end != 0 ? far_ohm : (count > 0 ? segment_ohm / real'(count) : 1e9);
    receive_gain = 2.0 * ohm / (ohm + line_ohm);
    own_history[0] = launch;
    level_history[0] = level;

    // The far end's part about its parked level takes the gain of each own bit, the parked
    // level itself the steady low gain, as the own steps were measured with the far end parked
    if (far_end != 0) begin
      far_history[0] = far_launch * receive_gain;
      gain_scale = 1.0;
    end else begin
      far_history[0] = far_launch - far_rest;
      gain_scale = receive_gain * (ohm_measured() + line_ohm) / (2.0 * ohm_measured());
    end
    far_dc = far_rest * far_gain_low * gain_scale * through_table[STEP_POINTS - 1];
    left_history[0] = left_launch * receive_gain;
    right_history[0] = right_launch * receive_gain;
    far_level_ring[int'((tick - 1) % 32)] = far_level;

    // Replica from the same bit as a share of its swing, parked apart when asked
    park_voc = far_end != 0 ? far_park : vdd * real'(count / 2) / real'(count > 0 ? count : 1);
    if (rep_park || level == LEVEL_PARK) replica_voc = rep_park_share;
    else if (level == LEVEL_HIGH) replica_voc = 1.0;
    else replica_voc = 0.0;
    replica_history[0] = replica_voc;

    // Sampling delays of the edges still to be sampled, newest first
    for (int index = SAMPLE_LAG_UI; index > 0; index--) begin
      delay_history[index] = delay_history[index - 1];
      duty_history[index] = duty_history[index - 1];
      dead_history[index] = dead_history[index - 1];
    end
    dead_history[0] = dl_delay_ps[deskew] < 0.0;
    delay_history[0] = clk_rx_ps + (dead_history[0] ? 0.0 : dl_delay_ps[deskew]) + own_phase_ps;
    duty_history[0] = duty_ps[deskew];
    if (measure) measure_ticks++;
    else measure_ticks = 0;

    // Points that a pending sample can read; every point while an eye is measured
    needed = '0;
    if (measure) needed = '1;
    else
      for (int index = 0; index <= SAMPLE_LAG_UI; index++) begin
        first_point = int'($floor((delay_history[index] - aperture_points * DT_PS / 2.0 - 4.0 * jitter_ps
                                   - (duty_history[index] < 0.0 ? -duty_history[index] : 0.0)) / DT_PS)) - 1;
        last_point = int'($ceil((delay_history[index] + aperture_points * DT_PS / 2.0 + 4.0 * jitter_ps
                                 + (duty_history[index] > 0.0 ? duty_history[index] : 0.0)) / DT_PS)) + 1;
        for (int point = first_point; point <= last_point; point++) needed[(point + 16 * POINTS) % POINTS] = 1'b1;
      end

    // Changes of every source, oldest level last
    for (int index = 0; index < MEMORY_UI; index++) begin
      own_change[index] = own_history[index] - own_history[index + 1];
      far_change[index] = far_history[index] - far_history[index + 1];
      left_change[index] = left_history[index] - left_history[index + 1];
      right_change[index] = right_history[index] - right_history[index + 1];
      replica_change[index] = replica_history[index] - replica_history[index + 1];
    end
    own_change[MEMORY_UI] = own_history[MEMORY_UI];
    far_change[MEMORY_UI] = far_history[MEMORY_UI];
    left_change[MEMORY_UI] = left_history[MEMORY_UI];
    right_change[MEMORY_UI] = right_history[MEMORY_UI];
    replica_change[MEMORY_UI] = replica_history[MEMORY_UI];

    // Keep only the sources that moved, most UIs have few
    change_count = 0;
    rep_change_count = 0;
    for (int index = 0; index <= MEMORY_UI; index++) begin
      if (own_change[index] != 0.0) add_change(own_change[index], own_change[index] < 0.0 ? 4 : 0, index);
      if (replica_change[index] != 0.0) begin
        rep_change_value[rep_change_count] = replica_change[index];
        rep_change_fall[rep_change_count] = replica_change[index] < 0.0 ? 1 : 0;
        rep_change_at[rep_change_count] = index * POINTS;
        rep_change_count++;
      end
      if (far_change[index] != 0.0) add_change(far_change[index], 1, index);
      if (left_change[index] != 0.0) add_change(left_change[index], 2, index);
      if (right_change[index] != 0.0) add_change(right_change[index], 3, index);
    end

    // Line and replica of the previous UI, 16 points
    for (int point = 0; point < POINTS; point++) gain_point[point] = far_gain_at(point, gain_scale);
    for (int point = 0; point < POINTS; point++) begin
      int slot;
      if (!needed[point]) continue;
      slot = int'(((tick - 1) * POINTS + point) % RING_POINTS);
      line_ring[slot] = line_point(point, far_dc);
      replica_ring[0][slot] = replica_point(point, rep_delay, 0);
      replica_ring[1][slot] = replica_point(point, rep_delay, 1);
      if (measure && lane_index == wave_lane && far_end == 0)
        model_wave(lane_index, far_end, int'(tick - 1), point, line_ring[slot],
                   reference_at(0, replica_ring[0][slot]), reference_at(1, replica_ring[1][slot]));
    end

    // Sample the clock edge that lies SAMPLE_LAG_UI behind
    edge_index = tick - SAMPLE_LAG_UI;
    if (edge_index >= 0 && !dead_history[SAMPLE_LAG_UI]) begin
      sampler = int'(edge_index % 2);
      delay_ps = delay_history[SAMPLE_LAG_UI] + (sampler == 1 ? duty_history[SAMPLE_LAG_UI] : 0.0);
      base = real'(edge_index * POINTS) + delay_ps / DT_PS;
      offset_points = base + jitter_ps * model_gauss(lane_index * 2 + far_end) / DT_PS;
      lower = offset_points - aperture_points / 2.0;
      upper = offset_points + aperture_points / 2.0;
      if (lower < real'((tick - RING_UI) * POINTS + 1) || upper + POINTS > real'(tick * POINTS - 1)) begin
        model_event(EVENT_ASSERT_RING, lane_index, far_end, int'(delay_ps), 0);
        lower = base;
        upper = base;
      end
      sample_line = 0.25 * ring_at(0, lower) + 0.5 * ring_at(0, offset_points) + 0.25 * ring_at(0, upper);
      sample_rep = 0.25 * ring_at(sampler + 1, lower) + 0.5 * ring_at(sampler + 1, offset_points)
                 + 0.25 * ring_at(sampler + 1, upper);
      if (measure && lane_index == wave_lane && far_end == 0)
        model_instant(lane_index, far_end, sampler, int'(edge_index), base * DT_PS);
      reference = reference_at(sampler, sample_rep);
      common_mode = 0.5 * (sample_line + reference);
      trip = trip_at(sampler, common_mode);
      noisy = sample_line - reference - trip + noise_v * model_gauss(64 + lane_index * 2 + far_end);
      decision = noisy > 0.0;

      // Demultiplex ten decisions a word, bit 0 from the even sampler
      word_index = int'((edge_index + 10 - 2 * rx_phase) % 10);
      rx_collect[word_index] <= decision;
      if (word_index == 9) rx_bits <= {decision, rx_collect[8:0]};
      if (word_index == 0) rx_clk_word <= 1'b1;
      if (word_index == 5) rx_clk_word <= 1'b0;

      // Eye about the trip level, labelled by the far-end bit at the cursor
      if (measure && measure_ticks > RING_UI) begin
        label_ui = int'($floor((real'(edge_index) * UI_PS + delay_ps - cursor_ps) / UI_PS + 0.5));
        label = (label_ui >= 0 && label_ui > int'(tick) - 32) ? far_level_ring[label_ui % 32] : LEVEL_PARK;
        if (label != LEVEL_PARK) begin
          eye_count[sampler]++;
          if (decision != (label == LEVEL_HIGH)) eye_errors[sampler]++;
          for (int offset = 0; offset < EYE_OFFSETS; offset++) begin
            position = base + real'(offset - EYE_OFFSETS / 2) * real'(POINTS) / real'(EYE_OFFSETS / 2);
            if (position > real'(tick * POINTS - 2)) continue;
            sample_rep = ring_at(sampler + 1, position);
            difference = ring_at(0, position) - reference_at(sampler, sample_rep) - trip;
            if (label == LEVEL_HIGH) begin
              if (difference < lowest_one[sampler][offset]) lowest_one[sampler][offset] = difference;
            end else if (difference > highest_zero[sampler][offset]) highest_zero[sampler][offset] = difference;
          end
        end
      end
    end

    // Report the eye when a measurement ends, clear it when one starts
    if (measure && !measure_q) begin
      for (int index = 0; index < 2; index++) begin
        eye_count[index] = 0;
        eye_errors[index] = 0;
        for (int offset = 0; offset < EYE_OFFSETS; offset++) begin
          lowest_one[index][offset] = 1e9;
          highest_zero[index][offset] = -1e9;
        end
      end
    end
    if (!measure && measure_q)
      for (int index = 0; index < 2; index++)
        for (int offset = 0; offset < EYE_OFFSETS; offset++)
          model_eye(lane_index, far_end, index, offset, lowest_one[index][offset], highest_zero[index][offset],
                    eye_count[index], eye_errors[index]);
    measure_q <= measure;

    // Divide by ten for the word clock
    tx_count = (tx_count + 1) % 10;
    tx_clk_word <= tx_count < 5;

    // Serialise, bit 0 first, loaded half a word after the clock rose
    bit_out = tx_shift[(tx_count + 4) % 10];
    if (tx_count == 5) tx_shift <= tx_bits;
    if (pattern_order > 0) begin
      case (pattern_order)
        7: bit_out = 1'(((pattern_state >> 6) ^ (pattern_state >> (pattern_reciprocal != 0 ? 0 : 5))) & 1);
        9: bit_out = 1'(((pattern_state >> 8) ^ (pattern_state >> 4)) & 1);
        11: bit_out = 1'(((pattern_state >> 10) ^ (pattern_state >> 8)) & 1);
        1: begin
          stream_index = int'(tick) - stream_zero_ui;
          if (stream_index < 0) stream_index = 0;
          if (stream_index >= stream_size) stream_index = stream_size - 1;
          bit_out = stream[stream_index];
        end
        default: $fatal(1, "model: no PRBS%0d pattern", pattern_order);
      endcase
      pattern_state = ((pattern_state << 1) | int'(bit_out)) & ((1 << pattern_order) - 1);
    end

    // Drive the line for this UI
    if (park && pattern_order == 0) begin
      level <= LEVEL_PARK;
      voc = park_voc;
    end else begin
      level <= bit_out ? LEVEL_HIGH : LEVEL_LOW;
      voc = far_end != 0 ? (bit_out ? far_high : far_low) : (bit_out ? vdd : 0.0);
    end
    launch <= voc * line_ohm / (ohm + line_ohm);
    tick <= tick + 1;
  end

endmodule
