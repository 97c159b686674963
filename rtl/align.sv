// Comma alignment of received words

module align (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        search_i,
  // Second symbol of the far role's comma word
  input  logic [9:0]  second_i,
  input  logic        valid_i,
  input  logic [19:0] word_i,
  output logic [19:0] word_o,
  output logic        valid_o,
  output logic        locked_o
);

  localparam logic [9:0] K28_5_NEG = 10'b0101111100;
  localparam logic [9:0] K28_5_POS = 10'b1010000011;

  logic [19:0] prev_q;
  logic [39:0] window;
  logic [4:0]  offset_q, hit_offset_q;
  logic [1:0]  hits_q;
  logic        locked_q, found;
  logic [4:0]  found_offset;
  logic [19:0] word_q;
  logic        valid_q;
  logic        search_q;

  assign window = {word_i, prev_q};

  // Find the first K28.5 in the 40-bit window that the far role's second symbol follows.
  // The own comma word differs in that symbol, so an echo of it never locks.
  always_comb begin
    found        = 1'b0;
    found_offset = '0;
    for (int k = 19; k >= 0; k--) begin
      if ((window[k +: 10] == K28_5_NEG || window[k +: 10] == K28_5_POS) && window[k+10 +: 10] == second_i) begin
        found        = 1'b1;
        found_offset = 5'(k);
      end
    end
  end

  // Lock after the same offset in four words
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      prev_q       <= '0;
      offset_q     <= '0;
      hit_offset_q <= '0;
      hits_q       <= '0;
      locked_q     <= 1'b0;
      word_q       <= '0;
      valid_q      <= 1'b0;
      search_q     <= 1'b0;
    end else begin
      valid_q  <= valid_i;
      search_q <= search_i;
      if (valid_i) begin
        prev_q <= word_i;
        word_q <= window[{1'b0, offset_q} +: 20];
      end
      // A new search drops the old lock
      if (!search_i) begin
        hits_q <= '0;
      end else if (!search_q) begin
        hits_q   <= '0;
        locked_q <= 1'b0;
      end else if (valid_i && !locked_q) begin
        if (found && found_offset == hit_offset_q) begin
          hits_q <= hits_q + 2'd1;
          if (hits_q == 2'd3) begin
            locked_q <= 1'b1;
            offset_q <= found_offset;
          end
        end else begin
          hit_offset_q <= found_offset;
          hits_q       <= {1'b0, found};
        end
      end
    end
  end

  assign word_o   = word_q;
  assign valid_o  = valid_q;
  assign locked_o = locked_q;

endmodule
