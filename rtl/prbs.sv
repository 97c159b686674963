// PRBS7 generator and checker

module prbs (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        role_i,
  input  logic        gen_en_i,
  output logic [19:0] gen_o,
  input  logic        chk_en_i,
  input  logic [19:0] chk_i,
  output logic [4:0]  sync_errors_o,
  output logic [4:0]  errors_o,
  output logic        locked_o
);

  // Role 0 sends x^7 + x^6 + 1 and role 1 its reciprocal x^7 + x + 1, and each end
  // checks only the other role's sequence, so an echo of its own bits never passes.
  // Bit 0 of a word goes first.
  function automatic logic [26:0] prbs7_extend(logic [6:0] history, logic reciprocal);
    logic [26:0] stream;
    stream[6:0] = history;
    for (int i = 7; i < 27; i++) begin
      stream[i] = (reciprocal ? stream[i-1] : stream[i-6]) ^ stream[i-7];
    end
    return stream;
  endfunction

  // Generator
  logic [6:0]  gen_state_q;
  logic [26:0] gen_stream;

  // Each polynomial is unrolled apart and chosen after, so the reciprocal's serial taps
  // do not pass through the role select in every stage
  assign gen_stream = role_i ? prbs7_extend(gen_state_q, 1'b1) : prbs7_extend(gen_state_q, 1'b0);
  assign gen_o      = gen_stream[26:7];

  logic unused_gen;
  assign unused_gen = ^gen_stream[6:0];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      gen_state_q <= 7'h7f;
    end else if (gen_en_i) begin
      gen_state_q <= gen_stream[26:20];
    end
  end

  // Self-synchronising check of every bit against the far end's taps
  logic [6:0]  rx_tail_q;
  logic [26:0] rx_stream;
  logic [19:0] sync_miss;

  assign rx_stream = {chk_i, rx_tail_q};

  always_comb begin
    for (int i = 0; i < 20; i++) begin
      sync_miss[i] = rx_stream[i+7] ^ (role_i ? rx_stream[i+1] : rx_stream[i+6]) ^ rx_stream[i];
    end
  end

  // An all-zero word passes the recurrence but never occurs in PRBS7
  assign sync_errors_o = !chk_en_i ? '0 : (chk_i == '0) ? 5'd20 : popcount20(sync_miss);

  // Locked check against a free-running copy, so each line error counts once
  logic [6:0]  ref_state_q;
  logic [26:0] ref_stream;
  logic [19:0] ref_miss;
  logic [4:0]  ref_miss_count;
  logic [1:0]  clean_words_q, bad_words_q;
  logic        locked_q;
  logic [4:0]  miss_count_q;
  logic        miss_valid_q;

  assign ref_stream     = role_i ? prbs7_extend(ref_state_q, 1'b0) : prbs7_extend(ref_state_q, 1'b1);
  assign ref_miss       = ref_stream[26:7] ^ chk_i;
  assign ref_miss_count = popcount20(ref_miss);

  logic unused_ref;
  assign unused_ref = ^ref_stream[6:0];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rx_tail_q     <= '0;
      ref_state_q   <= 7'h7f;
      clean_words_q <= '0;
      bad_words_q   <= '0;
      locked_q      <= 1'b0;
      miss_count_q  <= '0;
      miss_valid_q  <= 1'b0;
    end else if (chk_en_i) begin
      // Count the misses one word ahead of their use, to keep the count out of the lock path
      miss_count_q <= ref_miss_count;
      miss_valid_q <= locked_q;
      rx_tail_q <= chk_i[19:13];
      if (!locked_q) begin
        // Reseed from the line until three clean words in a row
        ref_state_q <= chk_i[19:13];
        bad_words_q <= '0;
        if (sync_errors_o != 0) begin
          clean_words_q <= '0;
        end else if (clean_words_q == 2'd2) begin
          locked_q      <= 1'b1;
          clean_words_q <= '0;
        end else begin
          clean_words_q <= clean_words_q + 2'd1;
        end
      end else begin
        ref_state_q <= ref_stream[26:20];
        // Drop lock after four words in a row with a quarter of the bits wrong
        if (miss_valid_q && miss_count_q > 5'd4) begin
          bad_words_q <= bad_words_q + 2'd1;
          if (bad_words_q == 2'd3) begin
            locked_q <= 1'b0;
          end
        end else begin
          bad_words_q <= '0;
        end
      end
    end
  end

  assign errors_o = (chk_en_i && miss_valid_q) ? miss_count_q : '0;
  assign locked_o = locked_q;

  function automatic logic [4:0] popcount20(logic [19:0] bits);
    return 5'($countones(bits));
  endfunction

endmodule
