// Rivduo lane logic

module lane_logic #(
  // Designed reference level step at 0.7 V, uV a code
  parameter int unsigned LevelStepUv = 2060
) (
  input  logic        tx_clk_word,
  input  logic        rx_clk_word,
  input  logic        reset_n,
  output logic        word_clk,
  input  logic [19:0] tx_word,
  output logic [19:0] rx_word,
  output logic        rx_valid,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [7:0]  status,
  output logic [15:0] prbs_errors,
  output logic [15:0] code_errors,
  output logic [9:0]  tx_bits,
  input  logic [9:0]  rx_bits,
  output logic [15:0] seg_en,
  output logic        park,
  output logic        rep_park,
  output logic [6:0]  ref_level_even, ref_level_odd,
  output logic [3:0]  ref_gain_even, ref_gain_odd,
  output logic [3:0]  rep_delay,
  output logic [6:0]  deskew
);

  localparam logic [1:0] ModeCoded = 2'd0;
  localparam logic [1:0] ModePrbs  = 2'd1;

  localparam logic [1:0] TxPrbs  = 2'd1;
  localparam logic [1:0] TxComma = 2'd2;
  localparam logic [1:0] TxData  = 2'd3;

  // Comma words K28.5 D21.5 from role 0 and K28.5 D10.2 from role 1, so that an end
  // never aligns on its own echo
  localparam logic [15:0] CommaBytes0 = 16'hb5bc;
  localparam logic [15:0] CommaBytes1 = 16'h4abc;
  localparam logic [9:0]  D21_5      = 10'h155;
  localparam logic [9:0]  D10_2      = 10'h2aa;
  localparam logic [15:0] IdleBytes  = 16'h7c7c;

  // ---------------------------------------------------------------------------
  // Resets, asserted at once and released through two flops in each domain

  logic [1:0] tx_rst_sync_q, rx_rst_sync_q, word_rst_sync_q;
  logic       tx_rst_n, rx_rst_n, word_rst_n, rx_reset_n;
  logic       core_clk, rx_restart_q;

  always_ff @(posedge tx_clk_word or negedge reset_n) begin
    if (!reset_n) tx_rst_sync_q <= '0;
    else          tx_rst_sync_q <= {tx_rst_sync_q[0], 1'b1};
  end

  // The receive side also restarts from a core flop, asserted at once and released
  // through the same two flops
  assign rx_reset_n = reset_n & ~rx_restart_q;

  always_ff @(posedge rx_clk_word or negedge rx_reset_n) begin
    if (!rx_reset_n) rx_rst_sync_q <= '0;
    else          rx_rst_sync_q <= {rx_rst_sync_q[0], 1'b1};
  end

  always_ff @(posedge core_clk or negedge reset_n) begin
    if (!reset_n) word_rst_sync_q <= '0;
    else          word_rst_sync_q <= {word_rst_sync_q[0], 1'b1};
  end

  assign tx_rst_n   = tx_rst_sync_q[1];
  assign rx_rst_n   = rx_rst_sync_q[1];
  assign word_rst_n = word_rst_sync_q[1];

  // ---------------------------------------------------------------------------
  // Word clock, the transmit clock divided by two

  logic phase_q;

  always_ff @(posedge tx_clk_word or negedge reset_n) begin
    if (!reset_n) phase_q <= 1'b0;
    else          phase_q <= ~phase_q;
  end

  // Separate buffers for the core clock and the port. The generated clock is defined
  // on the core buffer, because the tree builder fails on a flop output and skips a
  // clock net that already drives a port buffer.
`ifdef SYNTHESIS
  BUFx4_ASAP7_75t_R u_core_clk_buf (.A(phase_q), .Y(core_clk));
  BUFx4_ASAP7_75t_R u_word_clk_port (.A(phase_q), .Y(word_clk));
`else
  assign core_clk = phase_q;
  assign word_clk = phase_q;
`endif

  // ---------------------------------------------------------------------------
  // Registers and sequencer

  logic [1:0]  mode, tx_select, cal_op;
  logic        role, train, idle, wake, soft_reset, end_slot;
  logic [2:0]  end_slot_number;
  logic [4:0]  segments;
  logic [15:0] timeout;
  logic [6:0]  reg_level_even, reg_level_odd, reg_deskew;
  logic [3:0]  reg_gain_even, reg_gain_odd, reg_delay;
  logic [5:0]  override;
  logic [13:0] lane_status;
  logic [4:0]  prbs_miss;
  logic [1:0]  code_miss;
  logic        cal_start, cal_abort, cal_done, cal_mismatch, cal_fail;
  logic        rx_restart, tx_idle, line_role;
  logic        deskew_start, deskew_abort, deskew_done, deskew_fail, deskew_dead;
  logic        align_search, align_locked, active;
  logic        deskew_settled_q, deskew_rest;

  regs u_regs (
    .clk_i            (core_clk),
    .rst_ni           (word_rst_n),
    .addr_i           (reg_addr),
    .wdata_i          (reg_wdata),
    .we_i             (reg_we),
    .rdata_o          (reg_rdata),
    .mode_o           (mode),
    .role_o           (role),
    .train_o          (train),
    .idle_o           (idle),
    .wake_o           (wake),
    .soft_reset_o     (soft_reset),
    .segments_o       (segments),
    .timeout_o        (timeout),
    .end_slot_o       (end_slot),
    .end_slot_number_o(end_slot_number),
    .ref_level_even_o (reg_level_even),
    .ref_level_odd_o  (reg_level_odd),
    .ref_gain_even_o  (reg_gain_even),
    .ref_gain_odd_o   (reg_gain_odd),
    .rep_delay_o      (reg_delay),
    .deskew_o         (reg_deskew),
    .override_o       (override),
    .ref_level_even_i (ref_level_even),
    .ref_level_odd_i  (ref_level_odd),
    .ref_gain_even_i  (ref_gain_even),
    .ref_gain_odd_i   (ref_gain_odd),
    .rep_delay_i      (rep_delay),
    .deskew_i         (deskew),
    .status_i         (lane_status),
    .prbs_errors_i    (prbs_miss),
    .code_errors_i    (code_miss),
    .prbs_errors_o    (prbs_errors),
    .code_errors_o    (code_errors)
  );

  lane_seq u_lane_seq (
    .clk_i             (core_clk),
    .rst_ni            (word_rst_n),
    .train_i           (train),
    .role_i            (role),
    .idle_i            (idle),
    .wake_i            (wake),
    .soft_reset_i      (soft_reset),
    .timeout_i         (timeout),
    .deskew_override_i (override[5]),
    .end_slot_i        (end_slot),
    .end_slot_number_i (end_slot_number),
    .cal_start_o       (cal_start),
    .cal_abort_o       (cal_abort),
    .cal_op_o          (cal_op),
    .cal_done_i        (cal_done),
    .cal_mismatch_i    (cal_mismatch),
    .cal_fail_i        (cal_fail),
    .deskew_start_o    (deskew_start),
    .deskew_abort_o    (deskew_abort),
    .deskew_done_i     (deskew_done),
    .deskew_fail_i     (deskew_fail),
    .deskew_dead_i     (deskew_dead),
    .deskew_rest_i     (deskew_rest),
    .align_search_o    (align_search),
    .align_locked_i    (align_locked),
    .rx_restart_o      (rx_restart),
    .park_o            (park),
    .tx_select_o       (tx_select),
    .tx_idle_o         (tx_idle),
    .active_o          (active),
    .role_o            (line_role),
    .status_o          (lane_status)
  );

  assign status = {lane_status[8] | lane_status[7], lane_status[6:0]};

  // ---------------------------------------------------------------------------
  // Transmit path

  logic [19:0] prbs_word, coded_word, line_d, line_q;
  logic [15:0] tx_bytes;
  logic [1:0]  tx_k;
  logic        tx_rd_q, tx_rd_next;
  logic [19:0] fifo_word;
  logic        fifo_valid;
  logic [4:0]  sync_miss, locked_miss;
  logic        prbs_locked;

  // Register the word port, so the encoder has a whole word period
  logic [19:0] tx_word_q;

  always_ff @(posedge core_clk or negedge word_rst_n) begin
    if (!word_rst_n) tx_word_q <= '0;
    else             tx_word_q <= tx_word;
  end

  // Comma word of the own role, idle word K28.3 twice
  assign tx_bytes = (tx_select != TxComma) ? tx_word_q[15:0] : tx_idle ? IdleBytes : line_role ? CommaBytes1 : CommaBytes0;
  assign tx_k     = (tx_select != TxComma) ? tx_word_q[17:16] : tx_idle ? 2'b11 : 2'b01;

  enc8b10b u_enc (
    .data_i (tx_bytes),
    .k_i    (tx_k),
    .rd_i   (tx_rd_q),
    .code_o (coded_word),
    .rd_o   (tx_rd_next)
  );

  prbs u_prbs (
    .clk_i         (core_clk),
    .rst_ni        (word_rst_n),
    .role_i        (line_role),
    .gen_en_i      (1'b1),
    .gen_o         (prbs_word),
    .chk_en_i      (fifo_valid),
    .chk_i         (fifo_word),
    .sync_errors_o (sync_miss),
    .errors_o      (locked_miss),
    .locked_o      (prbs_locked)
  );

  always_comb begin
    case (tx_select)
      TxPrbs:  line_d = prbs_word;
      TxComma: line_d = coded_word;
      TxData: begin
        if (mode == ModeCoded)     line_d = coded_word;
        else if (mode == ModePrbs) line_d = prbs_word;
        else                       line_d = tx_word_q;
      end
      default: line_d = '0;
    endcase
  end

  always_ff @(posedge core_clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      line_q  <= '0;
      tx_rd_q <= 1'b0;
    end else begin
      line_q <= line_d;
      if (tx_select == TxComma || (tx_select == TxData && mode == ModeCoded)) begin
        tx_rd_q <= tx_rd_next;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Gearbox and crossing into the core

  logic [19:0] rx_pair;
  logic        rx_pair_valid;

  gearbox u_gearbox (
    .tx_clk_i   (tx_clk_word),
    .tx_rst_ni  (tx_rst_n),
    .tx_phase_i (phase_q),
    .tx_word_i  (line_q),
    .tx_bits_o  (tx_bits),
    .rx_clk_i   (rx_clk_word),
    .rx_rst_ni  (rx_rst_n),
    .rx_bits_i  (rx_bits),
    .rx_word_o  (rx_pair),
    .rx_valid_o (rx_pair_valid)
  );

  rx_fifo u_rx_fifo (
    .wr_clk_i    (rx_clk_word),
    .wr_rst_ni   (rx_rst_n),
    .wr_en_i     (rx_pair_valid),
    .wr_data_i   (rx_pair),
    .rd_clk_i    (core_clk),
    .rd_rst_ni   (word_rst_n),
    .rd_clear_i  (rx_restart || rx_restart_q),
    .rd_data_o   (fifo_word),
    .rd_valid_o  (fifo_valid)
  );

  // ---------------------------------------------------------------------------
  // Training engines

  logic [6:0] cal_deskew, sweep_deskew, deskew_start_code, deskew_target, deskew_q;
  logic       cal_deskew_drive, swept_q, deskew_override, deskew_wait_q;
  logic       train_valid;
  logic [2:0] restart_count_q;

  assign deskew_override = override[5];

  echo_cal #(
    .LevelStepUv (LevelStepUv)
  ) u_echo_cal (
    .clk_i          (core_clk),
    .rst_ni         (word_rst_n),
    .start_i        (cal_start),
    .abort_i        (cal_abort),
    .op_i           (cal_op),
    .done_o         (cal_done),
    .mismatch_o     (cal_mismatch),
    .fail_o         (cal_fail),
    .tx_word_i      (line_q),
    .rx_word_i      (fifo_word),
    .rx_valid_i     (train_valid),
    .override_i     (override),
    .level_even_i   (reg_level_even),
    .level_odd_i    (reg_level_odd),
    .gain_even_i    (reg_gain_even),
    .gain_odd_i     (reg_gain_odd),
    .delay_i        (reg_delay),
    .deskew_i       (deskew_start_code),
    .level_even_o   (ref_level_even),
    .level_odd_o    (ref_level_odd),
    .gain_even_o    (ref_gain_even),
    .gain_odd_o     (ref_gain_odd),
    .delay_o        (rep_delay),
    .deskew_o       (cal_deskew),
    .deskew_drive_o (cal_deskew_drive),
    .rep_park_o     (rep_park)
  );

  deskew u_deskew (
    .clk_i    (core_clk),
    .rst_ni   (word_rst_n),
    .start_i  (deskew_start),
    .abort_i  (deskew_abort),
    .valid_i  (train_valid),
    .moving_i (!deskew_settled_q),
    .errors_i (sync_miss),
    .code_o   (sweep_deskew),
    .done_o   (deskew_done),
    .fail_o   (deskew_fail),
    .dead_o   (deskew_dead)
  );

  // Calibration runs at the register phase before the sweep and at the swept one after it

  always_ff @(posedge core_clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      swept_q <= 1'b0;
    end else if (deskew_start) begin
      swept_q <= 1'b1;
    end else if (lane_status[3:0] == 4'd0) begin
      swept_q <= 1'b0;
    end
  end

  assign deskew_start_code = swept_q ? sweep_deskew : reg_deskew;

  assign deskew_target = deskew_override ? reg_deskew
                       : cal_deskew_drive ? cal_deskew : deskew_start_code;

  // Walk the phase one code at a time with a word between moves, because a jump can
  // shorten a receive word clock. The searches take no word until the walk ends.
  always_ff @(posedge core_clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      deskew_q         <= 7'd64;
      deskew_wait_q    <= 1'b0;
      deskew_settled_q <= 1'b1;
    end else begin
      deskew_wait_q    <= 1'b0;
      deskew_settled_q <= deskew_q == deskew_target && !deskew_wait_q;
      if (deskew_q != deskew_target && !deskew_wait_q) begin
        deskew_q      <= (deskew_q < deskew_target) ? deskew_q + 7'd1 : deskew_q - 7'd1;
        deskew_wait_q <= 1'b1;
      end
    end
  end

  assign deskew      = deskew_q;

  // The settled flag lags a new target by a clock, so the phase is at rest only where both agree
  assign deskew_rest = deskew_settled_q && deskew_q == deskew_target;

  // A move that starts in this clock lets one word through, which the settle words cover
  assign train_valid = fifo_valid && deskew_settled_q;

  // Restart the receive side after the last move, so the gearbox and the FIFO start
  // clean at the final phase. The latency is measured again afterwards. The read side
  // clears one clock ahead of the write side's reset, so the FIFO never reads a level
  // from one old and one new pointer.
  always_ff @(posedge core_clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      restart_count_q <= '0;
      rx_restart_q    <= 1'b0;
    end else begin
      if (rx_restart) restart_count_q <= 3'd4;
      else if (restart_count_q != 0) restart_count_q <= restart_count_q - 3'd1;
      rx_restart_q <= rx_restart || restart_count_q > 3'd1;
    end
  end

  // ---------------------------------------------------------------------------
  // Receive path

  logic [19:0] aligned_word;
  logic        aligned_valid;
  logic [15:0] rx_bytes;
  logic [1:0]  rx_k, rx_code_miss;
  logic        rx_rd_q, rx_rd_next;

  align u_align (
    .clk_i    (core_clk),
    .rst_ni   (word_rst_n),
    .search_i (align_search),
    .second_i (line_role ? D21_5 : D10_2),
    .valid_i  (fifo_valid),
    .word_i   (fifo_word),
    .word_o   (aligned_word),
    .valid_o  (aligned_valid),
    .locked_o (align_locked)
  );

  dec8b10b u_dec (
    .code_i  (aligned_word),
    .rd_i    (rx_rd_q),
    .data_o  (rx_bytes),
    .k_o     (rx_k),
    .error_o (rx_code_miss),
    .rd_o    (rx_rd_next)
  );

  logic [19:0] rx_word_q;
  logic        rx_valid_q, idle_seen_q, comma_seen_q, far_idle_q, idle_word, comma_word;

  // Two idle words in a row from the far end drop rx_valid at the held boundary,
  // and two comma words in a row bring it back
  assign idle_word  = rx_k == 2'b11 && rx_bytes == IdleBytes;
  assign comma_word = rx_k == 2'b01 && rx_bytes == (line_role ? CommaBytes0 : CommaBytes1);

  always_ff @(posedge core_clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      idle_seen_q  <= 1'b0;
      comma_seen_q <= 1'b0;
      far_idle_q   <= 1'b0;
    end else if (!align_locked) begin
      idle_seen_q  <= 1'b0;
      comma_seen_q <= 1'b0;
      far_idle_q   <= 1'b0;
    end else if (aligned_valid) begin
      idle_seen_q  <= idle_word;
      comma_seen_q <= comma_word;
      if (idle_word && idle_seen_q) far_idle_q <= 1'b1;
      else if (comma_word && comma_seen_q) far_idle_q <= 1'b0;
    end
  end

  always_ff @(posedge core_clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      rx_rd_q    <= 1'b0;
      rx_word_q  <= '0;
      rx_valid_q <= 1'b0;
    end else begin
      rx_valid_q <= aligned_valid && align_locked && active && !far_idle_q && !(idle_word && idle_seen_q);
      if (aligned_valid) begin
        rx_rd_q   <= rx_rd_next;
        rx_word_q <= (mode == ModeCoded) ? {rx_code_miss, rx_k, rx_bytes} : aligned_word;
      end
    end
  end

  assign rx_word  = rx_word_q;
  assign rx_valid = rx_valid_q;

  // Error counts while active
  assign prbs_miss = (active && mode == ModePrbs && prbs_locked) ? locked_miss : '0;
  assign code_miss = (active && mode == ModeCoded && aligned_valid && align_locked) ? rx_code_miss : '0;

  // ---------------------------------------------------------------------------
  // Driver segments, thermometer coded

  always_comb begin
    for (int i = 0; i < 16; i++) seg_en[i] = 5'(i) < segments;
  end

endmodule
