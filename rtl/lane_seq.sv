// Lane training sequencer

module lane_seq #(
  parameter int unsigned GuardWords = 32,
  parameter int unsigned WakeWords  = 4,
  parameter int unsigned IdleWords  = 4
) (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        train_i,
  input  logic        role_i,
  input  logic        idle_i,
  input  logic        wake_i,
  input  logic        soft_reset_i,
  input  logic [15:0] timeout_i,
  input  logic        deskew_override_i,

  // Slot end written by the link controller, taken only in the slot it names
  input  logic        end_slot_i,
  input  logic [2:0]  end_slot_number_i,

  // Echo calibration
  output logic        cal_start_o,
  output logic        cal_abort_o,
  output logic [1:0]  cal_op_o,
  input  logic        cal_done_i,
  input  logic        cal_mismatch_i,
  input  logic        cal_fail_i,

  // Deskew
  output logic        deskew_start_o,
  output logic        deskew_abort_o,
  input  logic        deskew_done_i,
  input  logic        deskew_fail_i,
  input  logic        deskew_dead_i,
  input  logic        deskew_rest_i,

  // Alignment
  output logic        align_search_o,
  input  logic        align_locked_i,

  // Receive logic restart after the last deskew move
  output logic        rx_restart_o,

  output logic        park_o,
  output logic [1:0]  tx_select_o,
  output logic        tx_idle_o,
  output logic        active_o,
  // Role taken when training starts, kept until the next training
  output logic        role_o,
  output logic [13:0] status_o
);

  typedef enum logic [3:0] {
    StReset   = 4'd0,
    StLatency = 4'd1,
    StEchoCal = 4'd2,
    StDeskew  = 4'd3,
    StEchoTrim = 4'd4,
    StAlign   = 4'd5,
    StActive  = 4'd6,
    StIdle    = 4'd7,
    StWake    = 4'd8,
    StError   = 4'd9,
    StWait    = 4'd10,
    StIdleWord = 4'd11
  } state_e;

  localparam logic [1:0] TxQuiet = 2'd0;
  localparam logic [1:0] TxPrbs  = 2'd1;
  localparam logic [1:0] TxComma = 2'd2;
  localparam logic [1:0] TxData  = 2'd3;

  localparam logic [1:0] OpLatency = 2'd0;
  localparam logic [1:0] OpCal     = 2'd1;
  localparam logic [1:0] OpTrim    = 2'd2;

  state_e      state_q, state_d;
  logic [2:0]  slot_q, slot_d;
  logic [15:0] count_q, count_d;
  logic        started_q, started_d;
  logic        role_q, role_d;
  logic        trained_q, trained_d;
  logic        mismatch_q, mismatch_d, cal_fail_q, cal_fail_d;
  logic        deskew_fail_q, deskew_fail_d, align_fail_q, align_fail_d;
  logic        deskew_dead_q, deskew_dead_d;
  logic        slot_done_q, slot_done_d, finished;
  logic        slot_end, timed_out, end_early, guard_done, in_slot;

  assign timed_out  = {16'd0, count_q} + 32'd1 >= {16'd0, timeout_i};
  assign guard_done = count_q >= 16'(GuardWords);

  always_comb begin
    case (state_q)
      StLatency, StEchoCal, StDeskew, StEchoTrim, StAlign, StWait: in_slot = 1'b1;
      default: in_slot = 1'b0;
    endcase
  end

  // This end's part of the slot finished without a flag. The deskew phase must be at rest,
  // because the receive restart at the slot end has to follow the last move.
  always_comb begin
    case (state_q)
      StWait:   finished = 1'b1;
      StDeskew: finished = started_q && deskew_rest_i
                           && (deskew_override_i || (deskew_done_i && !deskew_fail_i));
      StAlign:  finished = started_q && align_locked_i;
      default:  finished = 1'b0;
    endcase
  end

  // A slot end from the controller acts as the time-out would. slot_done holds until the slot
  // ends, so a write made after reading it ends that slot, while a stale write naming an
  // earlier slot is dropped.
  assign end_early = end_slot_i && slot_done_q && end_slot_number_i == slot_q;
  assign slot_end  = timed_out || end_early;

  // First state of each slot of the schedule
  function automatic state_e slot_state(logic [2:0] slot, logic role);
    state_e state;
    case (slot)
      3'd0:    state = StLatency;
      3'd1:    state = StWait;
      3'd2:    state = StDeskew;
      3'd3:    state = StEchoTrim;
      3'd4:    state = StWait;
      default: state = StAlign;
    endcase
    if (role) begin
      case (slot)
        3'd0:    state = StWait;
        3'd1:    state = StLatency;
        3'd3:    state = StWait;
        3'd4:    state = StEchoTrim;
        default: ;
      endcase
    end
    return state;
  endfunction

  always_comb begin
    state_d       = state_q;
    slot_d        = slot_q;
    count_d       = in_slot ? count_q + 16'd1 : count_q;
    started_d     = started_q;
    role_d        = role_q;
    trained_d     = trained_q;
    mismatch_d    = mismatch_q;
    cal_fail_d    = cal_fail_q;
    deskew_fail_d = deskew_fail_q;
    deskew_dead_d = deskew_dead_q;
    align_fail_d  = align_fail_q;
    slot_done_d   = slot_done_q || finished;

    cal_start_o    = 1'b0;
    cal_op_o       = OpLatency;
    deskew_start_o = 1'b0;

    case (state_q)
      StReset: begin
        if (train_i) begin
          slot_d    = '0;
          count_d   = '0;
          started_d = 1'b0;
          role_d    = role_i;
          state_d   = slot_state(3'd0, role_i);
        end
      end

      StLatency: begin
        cal_op_o = OpLatency;
        if (guard_done && !started_q) begin
          cal_start_o = 1'b1;
          started_d   = 1'b1;
        end else if (started_q && cal_done_i) begin
          started_d = 1'b0;
          state_d   = StEchoCal;
        end
      end

      StEchoCal: begin
        cal_op_o = OpCal;
        if (!started_q) begin
          cal_start_o = 1'b1;
          started_d   = 1'b1;
        end else if (cal_done_i) begin
          if (cal_mismatch_i) begin
            mismatch_d = 1'b1;
            state_d    = StError;
          end else if (cal_fail_i) begin
            cal_fail_d = 1'b1;
            state_d    = StError;
          end else begin
            state_d    = StWait;
          end
        end
      end

      StEchoTrim: begin
        cal_op_o = OpTrim;
        if (guard_done && !started_q) begin
          cal_start_o = 1'b1;
          started_d   = 1'b1;
        end else if (started_q && cal_done_i) begin
          if (cal_mismatch_i) begin
            mismatch_d = 1'b1;
            state_d    = StError;
          end else if (cal_fail_i) begin
            cal_fail_d = 1'b1;
            state_d    = StError;
          end else begin
            state_d    = StWait;
          end
        end
      end

      // Keep sending PRBS7 after the sweep, the far end may still need it
      StDeskew: begin
        if (guard_done && !started_q) begin
          deskew_start_o = !deskew_override_i;
          started_d      = 1'b1;
        end else if (started_q && deskew_done_i && deskew_fail_i && !deskew_override_i) begin
          deskew_fail_d = 1'b1;
          deskew_dead_d = deskew_dead_i;
          state_d       = StError;
        end
      end

      // The search starts at the guard; a lock from an earlier training counts only after it
      StAlign: begin
        if (guard_done) started_d = 1'b1;
      end

      // Idle words tell the far end to drop rx_valid before the line parks
      StActive: begin
        if (idle_i && !wake_i) begin
          count_d = '0;
          state_d = StIdleWord;
        end
      end

      StIdleWord: begin
        count_d = count_q + 16'd1;
        if (count_q == 16'(IdleWords - 1)) state_d = StIdle;
      end

      StIdle: begin
        if (wake_i || !idle_i) begin
          count_d = '0;
          state_d = StWake;
        end
      end

      StWake: begin
        count_d = count_q + 16'd1;
        if (count_q == 16'(WakeWords - 1)) state_d = StActive;
      end

      default: ;
    endcase

    // Slot ends: time-outs, controller writes and the next slot
    if (in_slot && slot_end && state_d != StError) begin
      count_d     = '0;
      started_d   = 1'b0;
      slot_done_d = 1'b0;
      slot_d      = slot_q + 3'd1;
      case (state_q)
        StLatency, StEchoCal, StEchoTrim: begin
          cal_fail_d = 1'b1;
          state_d    = StError;
        end
        StDeskew: begin
          if (!deskew_override_i && !(started_q && deskew_done_i && !deskew_fail_i)) begin
            deskew_fail_d = 1'b1;
            state_d       = StError;
          end else begin
            state_d = slot_state(slot_q + 3'd1, role_q);
          end
        end
        StAlign: begin
          if (align_locked_i) begin
            trained_d = 1'b1;
            state_d   = StActive;
          end else begin
            align_fail_d = 1'b1;
            state_d      = StError;
          end
        end
        default: state_d = slot_state(slot_q + 3'd1, role_q);
      endcase
    end

    // Training restarts from reset
    if (soft_reset_i || !train_i) begin
      state_d       = StReset;
      slot_d        = '0;
      slot_done_d   = 1'b0;
      count_d       = '0;
      started_d     = 1'b0;
      trained_d     = 1'b0;
      mismatch_d    = 1'b0;
      cal_fail_d    = 1'b0;
      deskew_fail_d = 1'b0;
      deskew_dead_d = 1'b0;
      align_fail_d  = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= StReset;
      slot_q        <= '0;
      slot_done_q   <= 1'b0;
      count_q       <= '0;
      started_q     <= 1'b0;
      role_q        <= 1'b0;
      trained_q     <= 1'b0;
      mismatch_q    <= 1'b0;
      cal_fail_q    <= 1'b0;
      deskew_fail_q <= 1'b0;
      deskew_dead_q <= 1'b0;
      align_fail_q  <= 1'b0;
    end else begin
      state_q       <= state_d;
      slot_q        <= slot_d;
      slot_done_q   <= slot_done_d;
      count_q       <= count_d;
      started_q     <= started_d;
      role_q        <= role_d;
      trained_q     <= trained_d;
      mismatch_q    <= mismatch_d;
      cal_fail_q    <= cal_fail_d;
      deskew_fail_q <= deskew_fail_d;
      deskew_dead_q <= deskew_dead_d;
      align_fail_q  <= align_fail_d;
    end
  end

  // Line and engine controls
  always_comb begin
    case (state_q)
      StLatency, StEchoCal, StEchoTrim: tx_select_o = guard_done ? TxPrbs : TxQuiet;
      StDeskew:                         tx_select_o = TxPrbs;
      StAlign, StWake, StIdleWord:      tx_select_o = TxComma;
      StActive:                         tx_select_o = TxData;
      default:                          tx_select_o = TxQuiet;
    endcase
  end

  assign park_o         = tx_select_o == TxQuiet;
  assign tx_idle_o      = state_q == StIdleWord;
  assign rx_restart_o   = state_q == StDeskew && slot_end;
  assign cal_abort_o    = !(state_q == StLatency || state_q == StEchoCal || state_q == StEchoTrim);
  assign deskew_abort_o = state_q != StDeskew;
  assign align_search_o = state_q == StAlign && guard_done;
  assign active_o       = state_q == StActive;
  assign role_o         = role_q;
  assign status_o       = {slot_q, slot_done_q, deskew_dead_q, align_fail_q, deskew_fail_q, cal_fail_q, mismatch_q,
                           trained_q, state_q};

endmodule
