// One lane with the lane logic at both ends
module mdl_lane
  import mdl_pkg::*;
(
  input  logic        clk_ui,
  input  int          lane_index,
  input  logic        has_left,
  input  logic        has_right,
  input  logic        measure,
  input  logic        word_arm,
  input  logic [1:0]  reset_n,
  input  logic [3:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic [1:0]  reg_we,
  output logic [31:0] reg_rdata,
  output logic [15:0] status,
  output logic [1:0]  rx_valid,
  output logic [31:0] prbs_errors,
  output logic [31:0] word_errors,
  output logic [95:0] codes,
  output logic [13:0] latency_misses,
  output logic [15:0] latency_bits,

  // launched line voltages as real bits, near end low
  output logic [127:0] launch,
  input  logic [127:0] left_launch,
  input  logic [127:0] right_launch
);
  /*verilator no_inline_module*/

  real         launch_v [2], left_v [2], right_v [2];
  logic [15:0] reg_rdata_v [2], prbs_errors_v [2], word_errors_v [2];
  logic [7:0]  status_v [2];
  logic [47:0] codes_v [2];
  logic [6:0]  latency_v [2];
  logic        tx_clk_word [2], rx_clk_word [2], word_clk [2];
  logic [9:0]  tx_bits [2], rx_bits [2];
  logic [19:0] rx_word [2];
  logic [15:0] seg_en [2], code_errors [2];
  logic        park [2], rep_park [2];
  logic [6:0]  ref_level_even [2], ref_level_odd [2], deskew [2];
  logic [3:0]  ref_gain_even [2], ref_gain_odd [2], rep_delay [2];
  logic [1:0]  level [2];
  logic [15:0] sent [2];

  for (genvar side = 0; side < 2; side++) begin : g_end
    logic [15:0] sent_count;
    logic [19:0] data_word;
    logic        seen;

    // Analog side
    mdl_end u_end (
      .clk_ui, .lane_index, .far_end(side), .has_left, .has_right, .measure,
      .tx_clk_word(tx_clk_word[side]), .tx_bits(tx_bits[side]),
      .rx_clk_word(rx_clk_word[side]), .rx_bits(rx_bits[side]),
      .seg_en(seg_en[side]), .park(park[side]), .rep_park(rep_park[side]),
      .ref_level_even(ref_level_even[side]), .ref_level_odd(ref_level_odd[side]),
      .ref_gain_even(ref_gain_even[side]), .ref_gain_odd(ref_gain_odd[side]),
      .rep_delay(rep_delay[side]), .deskew(deskew[side]),
      .launch(launch_v[side]), .level(level[side]),
      .far_launch(launch_v[1 - side]), .far_level(level[1 - side]),
      .left_launch(left_v[side]), .right_launch(right_v[side])
    );

    // Lane logic
    lane_logic u_logic (
      .tx_clk_word(tx_clk_word[side]), .rx_clk_word(rx_clk_word[side]), .reset_n(reset_n[side]),
      .word_clk(word_clk[side]), .tx_word(data_word), .rx_word(rx_word[side]),
      .rx_valid(rx_valid[side]), .reg_addr, .reg_wdata(reg_wdata[16*side +: 16]), .reg_we(reg_we[side]),
      .reg_rdata(reg_rdata_v[side]), .status(status_v[side]), .prbs_errors(prbs_errors_v[side]),
      .code_errors(code_errors[side]), .tx_bits(tx_bits[side]), .rx_bits(rx_bits[side]),
      .seg_en(seg_en[side]), .park(park[side]), .rep_park(rep_park[side]),
      .ref_level_even(ref_level_even[side]), .ref_level_odd(ref_level_odd[side]),
      .ref_gain_even(ref_gain_even[side]), .ref_gain_odd(ref_gain_odd[side]),
      .rep_delay(rep_delay[side]), .deskew(deskew[side])
    );

    // Ports as flat vectors, so the lane compiles once for all sixteen
    assign launch[64*side +: 64] = $realtobits(launch_v[side]);
    assign left_v[side] = $bitstoreal(left_launch[64*side +: 64]);
    assign right_v[side] = $bitstoreal(right_launch[64*side +: 64]);
    assign reg_rdata[16*side +: 16] = reg_rdata_v[side];
    assign status[8*side +: 8] = status_v[side];
    assign prbs_errors[16*side +: 16] = prbs_errors_v[side];
    assign word_errors[16*side +: 16] = word_errors_v[side];
    assign codes[48*side +: 48] = codes_v[side];
    assign latency_misses[7*side +: 7] = latency_v[side];
    assign latency_bits[8*side +: 8] = 8'(u_logic.u_echo_cal.delay_words_q) * 8'd20 + 8'(u_logic.u_echo_cal.delay_bits_q);

    // The segment count, not the enables, because the 16 enables do not fit beside the codes
    assign codes_v[side] = {8'd0, 5'($countones(seg_en[side])), ref_level_even[side], 1'b0, ref_level_odd[side],
                          ref_gain_even[side], ref_gain_odd[side], rep_delay[side], 1'b0, deskew[side]};

    // Counting data words for coded mode
    always_ff @(posedge word_clk[side]) begin
      sent_count <= sent_count + 16'd1;
      data_word <= {4'd0, sent_count + 16'd1};
    end
    assign sent[side] = sent_count;

    // Words from the other end must be recent and in order
    logic [15:0] bad_words;
    always_ff @(posedge word_clk[side]) begin
      logic [15:0] age;
      logic good;
      age = sent[1 - side] - rx_word[side][15:0];
      good = rx_word[side][19:16] == 4'd0 && age < 16'd64;
      if (!word_arm) begin
        seen <= 1'b0;
        bad_words <= '0;
      end else if (rx_valid[side] && good && !seen) begin
        seen <= 1'b1;
        model_event(EVENT_WORD_OK, lane_index, side, int'(age), 0);
      end else if (seen && rx_valid[side] && !good) bad_words <= bad_words + 16'd1;
    end
    assign word_errors_v[side] = bad_words;

    // State order, code ranges and FIFO level
    logic [3:0]  state_q;
    logic [15:0] visited_q;
    logic [15:0] allowed [16];
    logic [2:0]  occupancy;
    logic        trained_q;
    assign latency_v[side] = u_logic.u_echo_cal.best_misses_q;
    assign occupancy = u_logic.u_rx_fifo.wr_ptr_q - u_logic.u_rx_fifo.rd_ptr_q;

    initial begin
      allowed = '{default: 16'h0201};
      allowed[0] = 16'h0403;    // reset: latency, wait
      allowed[1] = 16'h0205;    // latency: echo cal
      allowed[2] = 16'h0601;    // echo cal: wait
      allowed[3] = 16'h0611;    // deskew: echo trim, wait
      allowed[4] = 16'h0601;    // echo trim: wait
      allowed[5] = 16'h0241;    // align: active
      allowed[6] = 16'h0801;    // active: idle words
      allowed[11] = 16'h0081;   // idle words: idle
      allowed[7] = 16'h0101;    // idle: wake
      allowed[8] = 16'h0041;    // wake: active
      allowed[9] = 16'h0001;    // error: reset only
      allowed[10] = 16'h043b;   // wait: the next slot
      state_q = '0;
      visited_q = '0;
      trained_q = 1'b0;
    end

    always_ff @(posedge word_clk[side]) begin
      logic [3:0] now;
      now = status_v[side][3:0];
      if (now != state_q) begin
        if (!allowed[state_q][now]) model_event(EVENT_ASSERT_STATE, lane_index, side, int'(state_q), int'(now));
        if (now == 4'd5 && moved_q) model_event(EVENT_ASSERT_CODE, lane_index, side, 2000, int'(deskew[side]));
        if (now == 4'd6 && state_q == 4'd5 && (visited_q & 16'h003e) != 16'h003e)
          model_event(EVENT_ASSERT_STATE, lane_index, side, int'(visited_q), 6);
      end
      visited_q <= now == 4'd0 ? 16'd0 : visited_q | (16'd1 << now);
      state_q <= now;
      if (status_v[side][4] && !trained_q
          && (ref_level_even[side] inside {7'd0, 7'd127} || ref_level_odd[side] inside {7'd0, 7'd127}
              || ref_gain_even[side] inside {4'd0, 4'd15} || ref_gain_odd[side] inside {4'd0, 4'd15}
              || rep_delay[side] inside {4'd0, 4'd15} || deskew[side] inside {7'd0, 7'd127}))
        model_event(EVENT_ASSERT_CODE, lane_index, side, int'(deskew[side]), int'(rep_delay[side]));
      trained_q <= status_v[side][4];
      if (reset_n[side] && occupancy > 3'd4) model_event(EVENT_ASSERT_FIFO, lane_index, side, int'(occupancy), 0);
    end

    // Deskew moves one code at a time, a receive word apart, and the receive side
    // restarts after the last move before alignment
    logic [6:0] deskew_last_q;
    int         since_move_q;
    logic       moved_q;

    initial begin
      deskew_last_q = 7'd64;
      since_move_q = 1000;
      moved_q = 1'b0;
    end

    always_ff @(posedge clk_ui) begin
      // The logic's flops take their reset values only once its core clock runs
      if (!reset_n[side] || !u_logic.word_rst_n) begin
        since_move_q <= 1000;
        moved_q <= 1'b0;
      end else if (deskew[side] != deskew_last_q) begin
        if ((deskew[side] > deskew_last_q ? deskew[side] - deskew_last_q : deskew_last_q - deskew[side]) > 7'd1
            || since_move_q < 20)
          model_event(EVENT_ASSERT_CODE, lane_index, side, 1000 + int'(deskew[side]), since_move_q);
        since_move_q <= 0;
        moved_q <= 1'b1;
      end else begin
        if (since_move_q < 1000) since_move_q <= since_move_q + 1;
        if (!u_logic.rx_rst_n) moved_q <= 1'b0;
      end
      deskew_last_q <= deskew[side];
    end

    // Training trace of one lane, asked for by +trace_lane=N
    int trace_lane = -1;
    logic [63:0] trace_q;
    initial void'($value$plusargs("trace_lane=%d", trace_lane));
    always_ff @(posedge word_clk[side]) begin
      logic [63:0] now;
      now = {status_v[side], 3'd0, u_logic.u_echo_cal.state_q, ref_level_even[side], ref_level_odd[side],
             ref_gain_even[side], ref_gain_odd[side], rep_delay[side], deskew[side], park[side], rep_park[side],
             9'd0};
      if (lane_index == trace_lane && now != trace_q)
        $display("trace %0t lane %0d %s status %02x cal %0d level %0d/%0d gain %0d/%0d delay %0d deskew %0d park %0d/%0d",
                 u_end.tick, lane_index, side ? "far " : "near", status_v[side], u_logic.u_echo_cal.state_q,
                 ref_level_even[side], ref_level_odd[side], ref_gain_even[side], ref_gain_odd[side],
                 rep_delay[side], deskew[side], park[side], rep_park[side]);
      trace_q <= now;
      if (lane_index == trace_lane && u_logic.u_echo_cal.meas_done)
        $display("trace %0t lane %0d %s measure level %0d/%0d ones %0d/%0d of %0d/%0d", u_end.tick, lane_index,
                 side ? "far " : "near", ref_level_even[side], ref_level_odd[side],
                 u_logic.u_echo_cal.ones_even_q, u_logic.u_echo_cal.ones_odd_q,
                 u_logic.u_echo_cal.qual_even_q, u_logic.u_echo_cal.qual_odd_q);
    end

    initial begin
      sent_count = '0;
      data_word = '0;
      seen = 1'b0;
    end
  end

endmodule
