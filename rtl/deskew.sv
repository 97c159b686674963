// Sampling-phase deskew sweep

module deskew #(
  parameter int unsigned SettleWords = 12,
  parameter int unsigned CheckWords  = 4,
  // Clocks without a receive word, with the phase walk at rest, that mark a code at which
  // the line passes no clock. A settled line delivers a word every clock.
  parameter int unsigned WordWait    = 64
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic       abort_i,
  input  logic       valid_i,
  input  logic       moving_i,
  input  logic [4:0] errors_i,
  output logic [6:0] code_o,
  output logic       done_o,
  output logic       fail_o,
  output logic       dead_o
);

  typedef enum logic [2:0] {
    Idle,
    Settle,
    Check,
    Next,
    Finish
  } state_e;

  state_e     state_q;
  logic       fine_q, pass;
  logic [6:0] code_q, last_q, result_q;
  logic [4:0] count_q;
  logic [7:0] run_start_q, run_len_q, best_start_q, best_len_q;
  logic       errored_q, done_q, fail_q, dead_q, starved;
  logic [7:0] wait_q;
  logic [7:0] step, best_end;
  logic [6:0] fine_low, fine_high;

  assign step     = fine_q ? 8'd1 : 8'd8;
  assign pass     = !errored_q;
  assign starved  = wait_q == 8'(WordWait - 1);
  assign best_end = best_start_q + (best_len_q - 8'd1) * step;

  // Fine range reaches one coarse step beyond each end of the best coarse run
  assign fine_low  = (best_start_q > 8'd7) ? 7'(best_start_q - 8'd7) : 7'd0;
  assign fine_high = (best_end > 8'd120) ? 7'd127 : 7'(best_end + 8'd7);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= Idle;
      fine_q       <= 1'b0;
      code_q       <= 7'd64;
      last_q       <= 7'd120;
      result_q     <= 7'd64;
      count_q      <= '0;
      run_start_q  <= '0;
      run_len_q    <= '0;
      best_start_q <= '0;
      best_len_q   <= '0;
      errored_q    <= 1'b0;
      done_q       <= 1'b0;
      fail_q       <= 1'b0;
      dead_q       <= 1'b0;
      wait_q       <= '0;
    end else if (abort_i) begin
      state_q <= Idle;
      wait_q  <= '0;
    end else begin
      // Clocks since the last receive word while the phase rests
      if (valid_i || moving_i || !(state_q == Settle || state_q == Check)) wait_q <= '0;
      else if (!starved) wait_q <= wait_q + 8'd1;

      case (state_q)
        Idle: begin
          if (start_i) begin
            state_q      <= Settle;
            fine_q       <= 1'b0;
            code_q       <= 7'd0;
            last_q       <= 7'd120;
            count_q      <= '0;
            run_len_q    <= '0;
            best_len_q   <= '0;
            done_q       <= 1'b0;
            fail_q       <= 1'b0;
            dead_q       <= 1'b0;
          end
        end

        // Wait for words sampled at the new code
        Settle: begin
          if (starved) begin
            dead_q  <= 1'b1;
            fail_q  <= 1'b1;
            done_q  <= 1'b1;
            state_q <= Idle;
          end else if (valid_i) begin
            count_q <= count_q + 5'd1;
            if (count_q == 5'(SettleWords - 1)) begin
              count_q   <= '0;
              errored_q <= 1'b0;
              state_q   <= Check;
            end
          end
        end

        Check: begin
          if (starved) begin
            dead_q  <= 1'b1;
            fail_q  <= 1'b1;
            done_q  <= 1'b1;
            state_q <= Idle;
          end else if (valid_i) begin
            count_q <= count_q + 5'd1;
            if (errors_i != 0) errored_q <= 1'b1;
            if (count_q == 5'(CheckWords - 1)) begin
              count_q <= '0;
              state_q <= Next;
            end
          end
        end

        // Track the widest error-free run
        Next: begin
          if (pass) begin
            if (run_len_q == 0) run_start_q <= {1'b0, code_q};
            run_len_q <= run_len_q + 8'd1;
            if (run_len_q + 8'd1 > best_len_q) begin
              best_len_q   <= run_len_q + 8'd1;
              best_start_q <= (run_len_q == 0) ? {1'b0, code_q} : run_start_q;
            end
          end else begin
            run_len_q <= '0;
          end

          if (code_q != last_q) begin
            code_q  <= code_q + step[6:0];
            state_q <= Settle;
          end else begin
            state_q <= Finish;
          end
        end

        Finish: begin
          if (best_len_q == 0) begin
            fail_q  <= 1'b1;
            done_q  <= 1'b1;
            state_q <= Idle;
          end else if (!fine_q) begin
            fine_q     <= 1'b1;
            code_q     <= fine_low;
            last_q     <= fine_high;
            run_len_q  <= '0;
            best_len_q <= '0;
            state_q    <= Settle;
          end else begin
            // A centre at an end of the line is a failed sweep, not a phase
            result_q <= 7'(best_start_q + (best_len_q - 8'd1) / 8'd2);
            fail_q   <= best_start_q + (best_len_q - 8'd1) / 8'd2 == 8'd0
                        || best_start_q + (best_len_q - 8'd1) / 8'd2 >= 8'd127;
            done_q   <= 1'b1;
            state_q  <= Idle;
          end
        end

        default: state_q <= Idle;
      endcase
    end
  end

  assign code_o = (state_q == Idle) ? result_q : code_q;
  assign done_o = done_q;
  assign fail_o = fail_q;
  assign dead_o = dead_q;

endmodule
