// Echo calibration: loop latency, level and gain, own-edge phase, replica delay

module echo_cal #(
  parameter int unsigned SettleWords = 8,
  parameter int unsigned SampleBits  = 32,
  // Designed reference level step, uV a code at 0.7 V
  parameter int unsigned LevelStepUv = 2060,
  parameter int unsigned CheckUv     = 32000,
  parameter int unsigned MatchUv     = 25000,
  parameter int unsigned EdgeStride  = 4
) (
  input  logic        clk_i,
  input  logic        rst_ni,

  // Operation: 0 latency, 1 full calibration, 2 latency then level and gain trim
  input  logic        start_i,
  input  logic        abort_i,
  input  logic [1:0]  op_i,
  output logic        done_o,
  output logic        mismatch_o,
  output logic        fail_o,

  input  logic [19:0] tx_word_i,
  input  logic [19:0] rx_word_i,
  input  logic        rx_valid_i,

  // Register values and their override bits
  input  logic [5:0]  override_i,
  input  logic [6:0]  level_even_i, level_odd_i,
  input  logic [3:0]  gain_even_i, gain_odd_i,
  input  logic [3:0]  delay_i,
  input  logic [6:0]  deskew_i,

  output logic [6:0]  level_even_o, level_odd_o,
  output logic [3:0]  gain_even_o, gain_odd_o,
  output logic [3:0]  delay_o,
  output logic [6:0]  deskew_o,
  output logic        deskew_drive_o,
  output logic        rep_park_o
);

  localparam logic [1:0] OpLatency = 2'd0;
  localparam logic [1:0] OpCal     = 2'd1;
  localparam logic [1:0] OpTrim    = 2'd2;

  // Check window about a search result and the match allowance, in level codes
  localparam int unsigned CheckCodes = (CheckUv + LevelStepUv / 2) / LevelStepUv;
  localparam int unsigned MatchCodes = (MatchUv + LevelStepUv / 2) / LevelStepUv;

  // History filters {late, use next, use previous, previous, current}. The steady levels
  // hold three own bits, because the sampling phase can sit on the rise of the next bit or
  // on the tail of the previous one. A late filter takes the pair one own bit later.
  localparam logic [4:0] Steady0 = 5'b01100;
  localparam logic [4:0] Steady1 = 5'b01111;
  localparam logic [4:0] Hist01  = 5'b00101;
  localparam logic [4:0] Hist10  = 5'b00110;

  // ---------------------------------------------------------------------------
  // Own-bit history aligned to the received word

  logic [19:0] history_q [9];
  logic [2:0]  delay_words_q;
  logic [4:0]  delay_bits_q;
  logic [39:0] pair;
  logic [21:0] own;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int i = 0; i < 9; i++) history_q[i] <= '0;
    end else begin
      history_q[0] <= tx_word_i;
      for (int i = 1; i < 9; i++) history_q[i] <= history_q[i-1];
    end
  end

  // own[i+1] is the own bit under received bit i, own[0] the one before
  assign pair = {history_q[{1'b0, delay_words_q}], history_q[{1'b0, delay_words_q} + 4'd1]};

  // Register the aligned pair to keep the shifter out of the counting paths
  logic [20:0] own_q;
  logic        own_next_q;
  logic [19:0] rx_word_q;
  logic        rx_valid_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      own_q      <= '0;
      own_next_q <= 1'b0;
      rx_word_q  <= '0;
      rx_valid_q <= 1'b0;
    end else begin
      own_q      <= pair[6'd19 - {1'b0, delay_bits_q} +: 21];
      own_next_q <= (delay_bits_q != 0) ? pair[6'd40 - {1'b0, delay_bits_q}]
                  : (delay_words_q == 0) ? tx_word_i[0] : history_q[{1'b0, delay_words_q} - 4'd1][0];
      rx_word_q  <= rx_word_i;
      rx_valid_q <= rx_valid_i;
    end
  end

  // The bit after the last one, for the late filters
  assign own = {own_next_q, own_q};

  // ---------------------------------------------------------------------------
  // Measurement: ones among the qualifying bits of each sampler

  logic        meas_start, meas_done;
  logic [1:0]  active;
  logic [4:0]  filter_q;
  logic [1:0]  meas_active_q;
  logic [4:0]  settle_q;
  logic        settling_q;
  logic [6:0]  qual_even_q, qual_odd_q, ones_even_q, ones_odd_q;
  logic [19:0] qualify;
  logic [3:0]  qual_even, qual_odd, hit_even, hit_odd;
  logic        late, use_next, use_previous, previous_bit, current_bit;
  logic        own_before, own_now, own_after;

  assign {late, use_next, use_previous, previous_bit, current_bit} = filter_q;

  always_comb begin
    for (int i = 0; i < 20; i++) begin
      own_before = late ? own[i+1] : own[i];
      own_now    = late ? own[i+2] : own[i+1];
      own_after  = late ? own[(i+3) % 22] : own[i+2];
      qualify[i] = (own_now == current_bit) && (!use_previous || own_before == previous_bit)
                   && (!use_next || (i < 19 && own_after == current_bit));
    end
    qual_even = '0;
    qual_odd  = '0;
    hit_even  = '0;
    hit_odd   = '0;
    for (int i = 0; i < 20; i += 2) begin
      qual_even = qual_even + {3'd0, qualify[i]};
      hit_even  = hit_even + {3'd0, qualify[i] & rx_word_q[i]};
      qual_odd  = qual_odd + {3'd0, qualify[i+1]};
      hit_odd   = hit_odd + {3'd0, qualify[i+1] & rx_word_q[i+1]};
    end
  end

  logic even_full, odd_full;

  assign even_full = qual_even_q >= 7'(SampleBits);
  assign odd_full  = qual_odd_q >= 7'(SampleBits);
  assign meas_done = meas_active_q != 0 && !settling_q
                     && (even_full || !meas_active_q[0]) && (odd_full || !meas_active_q[1]);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      meas_active_q <= '0;
      settling_q    <= 1'b0;
      settle_q      <= '0;
      qual_even_q   <= '0;
      qual_odd_q    <= '0;
      ones_even_q   <= '0;
      ones_odd_q    <= '0;
    end else if (meas_start) begin
      meas_active_q <= active;
      settling_q    <= 1'b1;
      settle_q      <= '0;
      qual_even_q   <= '0;
      qual_odd_q    <= '0;
      ones_even_q   <= '0;
      ones_odd_q    <= '0;
    end else if (meas_done) begin
      meas_active_q <= '0;
    end else if (meas_active_q != 0 && rx_valid_q) begin
      if (settling_q) begin
        settle_q <= settle_q + 5'd1;
        if (settle_q == 5'(SettleWords - 1)) settling_q <= 1'b0;
      end else begin
        if (!even_full) begin
          qual_even_q <= qual_even_q + {3'd0, qual_even};
          ones_even_q <= ones_even_q + {3'd0, hit_even};
        end
        if (!odd_full) begin
          qual_odd_q <= qual_odd_q + {3'd0, qual_odd};
          ones_odd_q <= ones_odd_q + {3'd0, hit_odd};
        end
      end
    end
  end

  function automatic logic above_half(logic [6:0] ones, logic [6:0] qual);
    return {ones, 1'b0} > {1'b0, qual};
  endfunction

  function automatic logic above_ninety(logic [6:0] ones, logic [6:0] qual);
    return 11'(ones) * 11'd10 > 11'(qual) * 11'd9;
  endfunction

  function automatic logic below_ten(logic [6:0] ones, logic [6:0] qual);
    return 11'(ones) * 11'd10 < 11'(qual);
  endfunction

  // ---------------------------------------------------------------------------
  // Sequence of searches

  typedef enum logic [4:0] {
    Idle,
    LatencySettle,
    LatencyCompare,
    LatencyNext,
    TrimLow,
    TrimHigh,
    TrimJudge,
    TrimSet,
    EdgeMeasure,
    EdgeJudge,
    EdgeRefine,
    DelayRise,
    DelayFall,
    DelayWait,
    DelayJudge,
    Done
  } state_e;

  typedef enum logic [3:0] {
    SearchIdle,
    SearchStep,
    SearchWait,
    SearchLow,
    SearchLowWait,
    SearchHigh,
    SearchHighWait,
    SearchSingle,
    SearchSingleWait
  } search_e;

  state_e      state_q;
  search_e     search_q;
  logic [1:0]  op_q;
  logic        search_start, search_done_q, in_search, search_check, check_q, single;
  logic [4:0]  search_filter;
  logic [1:0]  search_ok_q;
  logic [2:0]  bit_q;
  logic [6:0]  result_even_q, result_odd_q, level_even_q, level_odd_q;
  logic [3:0]  gain_even_q, gain_odd_q, gain_result_even_q, gain_result_odd_q;
  logic        rep_park_q, deskew_drive_q, mismatch_q, fail_q, done_q, any_match_q, final_q;
  logic [6:0]  deskew_q, edge_low_q;
  logic [3:0]  delay_q, delay_result_q;
  logic [2:0]  step_q;
  logic [6:0]  low_even_q, low_odd_q, rise_even_q, rise_odd_q;
  logic [2:0]  best_words_q;
  logic [4:0]  best_bits_q;
  logic [6:0]  misses_q, best_misses_q;
  logic [2:0]  compare_q;
  logic [4:0]  miss_count;
  logic        below_q, first_q, start_below_q, late_q, scan_up_q, next_q;
  logic [8:0]  held_q;

  always_comb begin
    miss_count = '0;
    for (int i = 0; i < 20; i++) miss_count = miss_count + {4'd0, rx_word_q[i] ^ own[i+1]};
  end

  // Only the steady levels carry the crossing check. On the own edge the slope turns
  // jitter and crosstalk into a spread wider than the window, so the edge and delay
  // searches take the bare median, and every trim checks the far end again.
  always_comb begin
    in_search     = 1'b1;
    search_check  = 1'b1;
    single        = 1'b0;
    search_filter = Steady0;
    case (state_q)
      TrimLow:     search_filter = Steady0;
      TrimHigh:    search_filter = Steady1;
      EdgeMeasure: begin
        search_filter = Hist01 | {late_q, 4'd0};
        search_check  = 1'b0;
        single        = 1'b1;
      end
      DelayRise: begin
        search_filter = Hist01 | {late_q, 4'd0};
        search_check  = 1'b0;
      end
      DelayFall: begin
        search_filter = Hist10 | {late_q, 4'd0};
        search_check  = 1'b0;
      end
      default:     in_search = 1'b0;
    endcase
  end

  // Overridden levels keep the register value and are not searched
  assign active = ~override_i[1:0];

  // Replica timing from the rising and falling histories on the own edge, in level codes
  logic signed [8:0] skew_even, skew_odd, timing_sum;

  function automatic logic [8:0] magnitude(logic signed [8:0] value);
    return value[8] ? 9'(-value) : 9'(value);
  endfunction

  assign skew_even  = 9'(rise_even_q) - 9'(result_even_q);
  assign skew_odd   = 9'(rise_odd_q) - 9'(result_odd_q);
  assign timing_sum = skew_even + skew_odd;

  // Each history may keep MatchCodes, so the difference of the two may keep twice that
  logic signed [8:0] timing_sum_q;
  logic [8:0]        spread_even_q, spread_odd_q;
  logic              spread_fits, spread_fits_q;

  // Two register stages, the judgement waits two clocks after the falling search
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      timing_sum_q  <= '0;
      spread_even_q <= '0;
      spread_odd_q  <= '0;
      spread_fits_q <= 1'b0;
    end else begin
      timing_sum_q  <= timing_sum;
      spread_even_q <= magnitude(skew_even);
      spread_odd_q  <= magnitude(skew_odd);
      spread_fits_q <= (spread_even_q <= 9'(2 * MatchCodes) || !active[0])
                       && (spread_odd_q <= 9'(2 * MatchCodes) || !active[1]);
    end
  end

  assign spread_fits = spread_fits_q;

  // Delay at an end of its range, and whether the residual asks for more range
  logic delay_at_end, delay_beyond;

  assign delay_at_end = delay_q == 4'd0 || delay_q == 4'd15;
  assign delay_beyond = (delay_q == 4'd15 && timing_sum_q < 0) || (delay_q == 4'd0 && timing_sum_q > 0);

  // Trip levels after own 0 and own 1 left apart by the gain trim, against MatchCodes
  logic [6:0] trim_even, trim_odd;
  logic       trim_fits, gain_end_even, gain_end_odd, gain_beyond_even, gain_beyond_odd;
  logic       gain_free_even, gain_free_odd;

  assign gain_free_even = active[0] && !override_i[2];
  assign gain_free_odd  = active[1] && !override_i[3];
  assign trim_even = (result_even_q > low_even_q) ? result_even_q - low_even_q : low_even_q - result_even_q;
  assign trim_odd  = (result_odd_q > low_odd_q) ? result_odd_q - low_odd_q : low_odd_q - result_odd_q;
  assign trim_fits = (!gain_free_even || trim_even <= 7'(MatchCodes))
                     && (!gain_free_odd || trim_odd <= 7'(MatchCodes));

  // A gain code at an end of its range with the trip after own 1 still on the far side
  assign gain_end_even    = gain_free_even && (gain_even_q == 4'd0 || gain_even_q == 4'd15);
  assign gain_end_odd     = gain_free_odd && (gain_odd_q == 4'd0 || gain_odd_q == 4'd15);
  assign gain_beyond_even = (gain_even_q == 4'd15 && result_even_q > low_even_q)
                            || (gain_even_q == 4'd0 && result_even_q < low_even_q);
  assign gain_beyond_odd  = (gain_odd_q == 4'd15 && result_odd_q > low_odd_q)
                            || (gain_odd_q == 4'd0 && result_odd_q < low_odd_q);

  // Ones of the rising history below half, both samplers together
  logic below_half;

  assign below_half = ({1'b0, active[0] ? ones_even_q : 7'd0, 1'b0} + {1'b0, active[1] ? ones_odd_q : 7'd0, 1'b0})
                      < ({2'b0, active[0] ? qual_even_q : 7'd0} + {2'b0, active[1] ? qual_odd_q : 7'd0});

  // The edge and delay searches need a free delay and a free phase
  logic edge_free;

  assign edge_free = !override_i[4] && !override_i[5];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q            <= Idle;
      op_q               <= OpLatency;
      rep_park_q         <= 1'b0;
      deskew_drive_q     <= 1'b0;
      deskew_q           <= 7'd64;
      edge_low_q         <= '0;
      delay_q            <= 4'd8;
      delay_result_q     <= '0;
      gain_even_q        <= 4'd8;
      gain_odd_q         <= 4'd8;
      gain_result_even_q <= '0;
      gain_result_odd_q  <= '0;
      step_q             <= '0;
      final_q            <= 1'b0;
      mismatch_q         <= 1'b0;
      fail_q             <= 1'b0;
      any_match_q        <= 1'b0;
      done_q             <= 1'b0;
      low_even_q         <= '0;
      low_odd_q          <= '0;
      rise_even_q        <= '0;
      rise_odd_q         <= '0;
      delay_words_q      <= '0;
      delay_bits_q       <= '0;
      best_words_q       <= '0;
      best_bits_q        <= '0;
      misses_q           <= '0;
      best_misses_q      <= '1;
      compare_q          <= '0;
      first_q            <= 1'b0;
      start_below_q      <= 1'b0;
      late_q             <= 1'b0;
      scan_up_q          <= 1'b0;
      next_q             <= 1'b0;
      held_q             <= '0;
    end else if (start_i) begin
      // A start always begins afresh, also in the middle of a sequence
      done_q      <= 1'b0;
      mismatch_q  <= 1'b0;
      fail_q      <= 1'b0;
      any_match_q <= 1'b0;
      deskew_q    <= deskew_i;
      op_q        <= op_i;
      late_q      <= 1'b0;
      if (op_i == OpCal) begin
        // Level and gain first, at the phase in use, then the own edge and the delay
        rep_park_q     <= 1'b0;
        deskew_drive_q <= 1'b1;
        step_q         <= 3'd3;
        final_q        <= 1'b0;
        gain_result_even_q <= '0;
        gain_result_odd_q  <= '0;
        if (!override_i[2]) gain_even_q <= 4'd8;
        if (!override_i[3]) gain_odd_q <= 4'd8;
        if (!override_i[4]) delay_q <= 4'd8;
        state_q        <= TrimLow;
      end else begin
        // The latency comes first in the trim too, because a restart of the receive
        // logic or a new phase can move it by whole words
        rep_park_q     <= 1'b1;
        deskew_drive_q <= 1'b0;
        best_misses_q  <= '1;
        compare_q      <= '0;
        delay_words_q  <= '0;
        delay_bits_q   <= '0;
        state_q        <= LatencySettle;
      end
    end else if (abort_i) begin
      rep_park_q     <= 1'b0;
      deskew_drive_q <= 1'b0;
      state_q        <= Idle;
    end else begin
      case (state_q)
        // Loop latency: the candidate with the fewest misses over four words
        LatencySettle: begin
          misses_q <= '0;
          if (rx_valid_q) begin
            compare_q <= compare_q + 3'd1;
            if (compare_q == 3'd1) begin
              compare_q <= '0;
              state_q   <= LatencyCompare;
            end
          end
        end

        LatencyCompare: begin
          if (rx_valid_q) begin
            misses_q  <= misses_q + {2'd0, miss_count};
            compare_q <= compare_q + 3'd1;
            if (compare_q == 3'd3) begin
              compare_q <= '0;
              state_q   <= LatencyNext;
            end
          end
        end

        LatencyNext: begin
          state_q <= LatencySettle;
          if (misses_q < best_misses_q) begin
            best_misses_q <= misses_q;
            best_words_q  <= delay_words_q;
            best_bits_q   <= delay_bits_q;
          end
          if (delay_bits_q != 5'd19) begin
            delay_bits_q <= delay_bits_q + 5'd1;
          end else if (delay_words_q != 3'd7) begin
            delay_bits_q  <= '0;
            delay_words_q <= delay_words_q + 3'd1;
          end else if (best_misses_q <= 7'd24 || misses_q <= 7'd24) begin
            // Accept at most 30 % misses, a wrong latency gives about half
            if (misses_q >= best_misses_q) begin
              delay_words_q <= best_words_q;
              delay_bits_q  <= best_bits_q;
            end
            rep_park_q <= 1'b0;
            if (op_q == OpTrim) begin
              step_q             <= 3'd3;
              final_q            <= 1'b0;
              gain_result_even_q <= '0;
              gain_result_odd_q  <= '0;
              if (!override_i[2]) gain_even_q <= 4'd8;
              if (!override_i[3]) gain_odd_q <= 4'd8;
              state_q <= TrimLow;
            end else begin
              state_q <= Done;
            end
          end else begin
            delay_words_q <= '0;
            delay_bits_q  <= '0;
            best_misses_q <= '1;
          end
        end

        // Gain: bisect until the trip levels after own 0 and own 1 agree, on steady
        // histories, so the phase and the replica delay hardly matter here
        TrimLow: begin
          if (search_done_q) begin
            low_even_q <= result_even_q;
            low_odd_q  <= result_odd_q;
            state_q    <= TrimHigh;
          end
        end

        TrimHigh: begin
          if (search_done_q) state_q <= TrimJudge;
        end

        TrimJudge: begin
          if (final_q || (override_i[2] || !active[0]) && (override_i[3] || !active[1])) begin
            // A gain at an end of its range is a replica that cannot match when the trip
            // levels still ask for more, and a failed search otherwise
            mismatch_q <= mismatch_q || !trim_fits || (gain_end_even && gain_beyond_even)
                          || (gain_end_odd && gain_beyond_odd);
            fail_q     <= fail_q || (gain_end_even && !gain_beyond_even) || (gain_end_odd && !gain_beyond_odd);
            state_q    <= TrimSet;
          end else begin
            // A higher trip after own 1 means too little replica step
            state_q <= TrimLow;
            if (result_even_q > low_even_q) gain_result_even_q <= gain_even_q;
            if (result_odd_q > low_odd_q) gain_result_odd_q <= gain_odd_q;
            if (step_q == 0) final_q <= 1'b1;
            else             step_q <= step_q - 3'd1;
            if (!override_i[2]) begin
              gain_even_q <= ((result_even_q > low_even_q) ? gain_even_q : gain_result_even_q)
                             | ((step_q == 0) ? 4'd0 : 4'd1 << (step_q - 3'd1));
            end
            if (!override_i[3]) begin
              gain_odd_q <= ((result_odd_q > low_odd_q) ? gain_odd_q : gain_result_odd_q)
                            | ((step_q == 0) ? 4'd0 : 4'd1 << (step_q - 3'd1));
            end
          end
        end

        // The level goes halfway between the two trip levels, which is also the middle
        // of the parked echo and marks the own edge below
        TrimSet: begin
          if (op_q == OpCal && edge_free && !mismatch_q && !fail_q) begin
            rep_park_q <= 1'b1;
            first_q    <= 1'b1;
            state_q    <= EdgeMeasure;
          end else begin
            state_q <= Done;
          end
        end

        // Own edge: the phase where the rising history crosses the middle with the
        // replica parked. The scan moves away from the start phase until the ones
        // fraction changes side, then halves the last stride.
        EdgeMeasure: begin
          if (search_done_q) state_q <= EdgeJudge;
        end

        EdgeJudge: begin
          state_q <= EdgeMeasure;
          if (first_q) begin
            first_q       <= 1'b0;
            start_below_q <= below_q;
            scan_up_q     <= below_q;
            if (below_q) deskew_q <= (deskew_q > 7'(127 - EdgeStride)) ? deskew_q : deskew_q + 7'(EdgeStride);
            else         deskew_q <= (deskew_q < 7'(EdgeStride)) ? deskew_q : deskew_q - 7'(EdgeStride);
            if (below_q ? deskew_q > 7'(127 - EdgeStride) : deskew_q < 7'(EdgeStride)) state_q <= Done;
          end else if (below_q != start_below_q) begin
            edge_low_q <= scan_up_q ? deskew_q - 7'(EdgeStride) : deskew_q;
            deskew_q   <= (scan_up_q ? deskew_q - 7'(EdgeStride) : deskew_q) + 7'(EdgeStride / 2);
            step_q     <= 3'(EdgeStride / 4);
            state_q    <= EdgeRefine;
          end else if (scan_up_q ? deskew_q <= 7'(127 - EdgeStride) : deskew_q >= 7'(EdgeStride)) begin
            deskew_q <= scan_up_q ? deskew_q + 7'(EdgeStride) : deskew_q - 7'(EdgeStride);
          end else if (!scan_up_q && !late_q) begin
            // No rising edge before the start phase: take the next own bit's edge after it
            late_q   <= 1'b1;
            first_q  <= 1'b1;
            deskew_q <= deskew_i;
          end else begin
            fail_q  <= 1'b1;
            state_q <= Done;
          end
        end

        EdgeRefine: begin
          if (search_done_q) begin
            if (below_q) edge_low_q <= deskew_q;
            if (step_q == 0) begin
              deskew_q   <= below_q ? deskew_q : edge_low_q;
              rep_park_q <= 1'b0;
              step_q     <= 3'd3;
              final_q    <= 1'b0;
              delay_result_q <= '0;
              delay_q    <= 4'd8;
              next_q     <= 1'b0;
              state_q    <= DelayRise;
            end else begin
              deskew_q <= (below_q ? deskew_q : edge_low_q) + 7'(step_q);
              step_q   <= step_q >> 1;
            end
          end
        end

        // Replica delay: bisect on which of the two histories reads higher
        DelayRise: begin
          if (search_done_q) begin
            rise_even_q <= result_even_q;
            rise_odd_q  <= result_odd_q;
            state_q     <= DelayFall;
          end
        end

        DelayFall: begin
          if (search_done_q) state_q <= DelayWait;
        end

        DelayWait: state_q <= DelayJudge;

        DelayJudge: begin
          if (spread_fits) any_match_q <= 1'b1;
          if (final_q && !next_q) begin
            mismatch_q <= !(any_match_q || spread_fits) || (delay_at_end && delay_beyond);
            fail_q     <= delay_at_end && !delay_beyond;

            // The bisection ends on the early side of the crossing, so the next code is
            // measured too and the one with the smaller timing error kept
            if (delay_q != 4'd15) begin
              next_q  <= 1'b1;
              held_q  <= magnitude(timing_sum_q);
              delay_q <= delay_q + 4'd1;
              state_q <= DelayRise;
            end else begin
              state_q <= Done;
            end
          end else if (final_q) begin
            if (magnitude(timing_sum_q) >= held_q) delay_q <= delay_q - 4'd1;
            state_q <= Done;
          end else begin
            // A replica early on the own edge leaves the rising history low and wants more delay
            state_q <= DelayRise;
            if (step_q == 0) begin
              final_q <= 1'b1;
              delay_q <= (timing_sum_q < 0) ? delay_q : delay_result_q;
            end else begin
              step_q  <= step_q - 3'd1;
              delay_q <= ((timing_sum_q < 0) ? delay_q : delay_result_q) | (4'd1 << (step_q - 3'd1));
            end
            if (timing_sum_q < 0) delay_result_q <= delay_q;
          end
        end

        Done: begin
          rep_park_q     <= 1'b0;
          deskew_drive_q <= 1'b0;
          deskew_q       <= deskew_i;
          done_q         <= 1'b1;
          state_q        <= Idle;
        end

        default: state_q <= Idle;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Search engine: bisection of both level codes, then the crossing check

  logic [6:0] trial_even, trial_odd, middle_even, middle_odd;

  logic [6:0] trial_even_next, trial_odd_next;

  // Code after the last trial, from the judgement of that trial
  always_comb begin
    trial_even_next = above_half(ones_even_q, qual_even_q) ? trial_even : result_even_q;
    trial_odd_next  = above_half(ones_odd_q, qual_odd_q) ? trial_odd : result_odd_q;
    if (trial_even_next != 7'd127) trial_even_next = trial_even_next + 7'd1;
    if (trial_odd_next != 7'd127) trial_odd_next = trial_odd_next + 7'd1;
  end
  assign trial_even   = result_even_q | (7'd1 << bit_q);
  assign trial_odd    = result_odd_q | (7'd1 << bit_q);
  assign search_start = (in_search || state_q == EdgeRefine) && search_q == SearchIdle && !search_done_q;
  assign meas_start   = search_q == SearchStep || search_q == SearchLow || search_q == SearchHigh
                        || search_q == SearchSingle;
  assign middle_even  = 7'((8'(low_even_q) + 8'(result_even_q) + 8'd1) >> 1);
  assign middle_odd   = 7'((8'(low_odd_q) + 8'(result_odd_q) + 8'd1) >> 1);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      search_q      <= SearchIdle;
      search_ok_q   <= '0;
      search_done_q <= 1'b0;
      filter_q      <= '0;
      check_q       <= 1'b0;
      bit_q         <= '0;
      below_q       <= 1'b0;
      result_even_q <= '0;
      result_odd_q  <= '0;
      level_even_q  <= 7'd64;
      level_odd_q   <= 7'd64;
    end else if (start_i || abort_i) begin
      search_q      <= SearchIdle;
      search_done_q <= 1'b0;
    end else begin
      search_done_q <= 1'b0;
      if (state_q == TrimSet) begin
        if (active[0]) level_even_q <= middle_even;
        if (active[1]) level_odd_q <= middle_odd;
      end
      case (search_q)
        SearchIdle: begin
          if (search_start && active == 0) begin
            below_q       <= 1'b0;
            search_done_q <= 1'b1;
          end else if (search_start && (single || state_q == EdgeRefine)) begin
            // One measurement at the levels in use
            filter_q <= Hist01 | {late_q, 4'd0};
            search_q <= SearchSingle;
          end else if (search_start) begin
            filter_q      <= search_filter;
            check_q       <= search_check;
            bit_q         <= 3'd6;
            result_even_q <= '0;
            result_odd_q  <= '0;
            search_q      <= SearchStep;
          end
        end

        SearchSingle: search_q <= SearchSingleWait;

        SearchSingleWait: begin
          if (meas_done) begin
            below_q       <= below_half;
            search_done_q <= 1'b1;
            search_q      <= SearchIdle;
          end
        end

        SearchStep: begin
          if (active[0]) level_even_q <= trial_even;
          if (active[1]) level_odd_q <= trial_odd;
          search_q <= SearchWait;
        end

        // Keep the trial bit while more than half of the bits are ones
        SearchWait: begin
          if (meas_done) begin
            if (above_half(ones_even_q, qual_even_q)) result_even_q <= trial_even;
            if (above_half(ones_odd_q, qual_odd_q)) result_odd_q <= trial_odd;
            if (bit_q == 0 && !check_q) begin
              if (active[0]) level_even_q <= trial_even_next;
              if (active[1]) level_odd_q <= trial_odd_next;
              result_even_q <= trial_even_next;
              result_odd_q  <= trial_odd_next;
              search_done_q <= 1'b1;
              search_q      <= SearchIdle;
            end else if (bit_q == 0) begin
              search_q <= SearchLow;
            end else begin
              bit_q    <= bit_q - 3'd1;
              search_q <= SearchStep;
            end
          end
        end

        // The window spans CheckCodes each side of the median. Crosstalk from two active
        // neighbours and the reflection of an older own edge spread a quiet far end over
        // about 45 mV, while far-end data holds the ones fraction near half over wider.
        SearchLow: begin
          if (active[0]) level_even_q <= result_even_q + 7'd1 - 7'(CheckCodes);
          if (active[1]) level_odd_q <= result_odd_q + 7'd1 - 7'(CheckCodes);
          search_q <= SearchLowWait;
        end

        SearchLowWait: begin
          if (meas_done) begin
            search_ok_q[0] <= above_ninety(ones_even_q, qual_even_q) && result_even_q >= 7'(CheckCodes);
            search_ok_q[1] <= above_ninety(ones_odd_q, qual_odd_q) && result_odd_q >= 7'(CheckCodes);
            search_q       <= SearchHigh;
          end
        end

        SearchHigh: begin
          if (active[0]) level_even_q <= result_even_q + 7'(CheckCodes);
          if (active[1]) level_odd_q <= result_odd_q + 7'(CheckCodes);
          search_q <= SearchHighWait;
        end

        SearchHighWait: begin
          if (meas_done) begin
            if ((search_ok_q[0] && below_ten(ones_even_q, qual_even_q) && result_even_q < 7'(127 - CheckCodes) || !active[0])
                && (search_ok_q[1] && below_ten(ones_odd_q, qual_odd_q) && result_odd_q < 7'(127 - CheckCodes) || !active[1])) begin
              // Settle on the first code at or above the trip
              if (active[0]) level_even_q <= result_even_q + 7'd1;
              if (active[1]) level_odd_q <= result_odd_q + 7'd1;
              result_even_q <= result_even_q + 7'd1;
              result_odd_q  <= result_odd_q + 7'd1;
              search_done_q <= 1'b1;
              search_q      <= SearchIdle;
            end else begin
              // No clean crossing, so the far end is not quiet: search again
              bit_q         <= 3'd6;
              result_even_q <= '0;
              result_odd_q  <= '0;
              search_q      <= SearchStep;
            end
          end
        end

        default: search_q <= SearchIdle;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs

  assign level_even_o   = override_i[0] ? level_even_i : level_even_q;
  assign level_odd_o    = override_i[1] ? level_odd_i : level_odd_q;
  assign gain_even_o    = override_i[2] ? gain_even_i : gain_even_q;
  assign gain_odd_o     = override_i[3] ? gain_odd_i : gain_odd_q;
  assign delay_o        = override_i[4] ? delay_i : delay_q;
  assign deskew_o       = deskew_q;
  assign deskew_drive_o = deskew_drive_q && !override_i[5];
  assign rep_park_o     = rep_park_q;
  assign done_o         = done_q;
  assign mismatch_o     = mismatch_q;
  assign fail_o         = fail_q;

endmodule
