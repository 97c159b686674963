// Four-word asynchronous FIFO into the core domain

module rx_fifo (
  input  logic        wr_clk_i,
  input  logic        wr_rst_ni,
  input  logic        wr_en_i,
  input  logic [19:0] wr_data_i,

  input  logic        rd_clk_i,
  input  logic        rd_rst_ni,
  input  logic        rd_clear_i,
  output logic [19:0] rd_data_o,
  output logic        rd_valid_o
);

  function automatic logic [2:0] bin2gray(logic [2:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [2:0] gray2bin(logic [2:0] value);
    return {value[2], value[2] ^ value[1], value[2] ^ value[1] ^ value[0]};
  endfunction

  logic [19:0] mem_q [4];
  logic [2:0]  rd_ptr_q;

  // Write side
  logic [2:0] wr_ptr_q, wr_gray_q;

  always_ff @(posedge wr_clk_i or negedge wr_rst_ni) begin
    if (!wr_rst_ni) begin
      wr_ptr_q        <= '0;
      wr_gray_q       <= '0;
    end else begin
      if (wr_en_i) begin
        wr_ptr_q  <= wr_ptr_q + 3'd1;
        wr_gray_q <= bin2gray(wr_ptr_q + 3'd1);
      end
    end
  end

  // Storage written only behind the Gray pointer, read in the core domain
  always_ff @(posedge wr_clk_i) begin
    if (wr_en_i) begin
      mem_q[wr_ptr_q[1:0]] <= wr_data_i;
    end
  end

  // Read side
  logic [2:0]  wr_gray_sync1_q, wr_gray_sync2_q;
  logic [2:0]  level;
  logic        rd_valid_q;
  logic [19:0] rd_data_q;
  logic        read;

  assign level = gray2bin(wr_gray_sync2_q) - rd_ptr_q;

  // Start on the first word seen. The synchroniser lag then holds two or three words
  // in the FIFO, and the equal clock rates keep it there, so the writer needs no full check.
  assign read = level != 3'd0;

  always_ff @(posedge rd_clk_i or negedge rd_rst_ni) begin
    if (!rd_rst_ni) begin
      wr_gray_sync1_q <= '0;
      wr_gray_sync2_q <= '0;
      rd_ptr_q        <= '0;
      rd_valid_q      <= 1'b0;
      rd_data_q       <= '0;
    end else if (rd_clear_i) begin
      // Cleared while the write side is held in reset
      wr_gray_sync1_q <= '0;
      wr_gray_sync2_q <= '0;
      rd_ptr_q        <= '0;
      rd_valid_q      <= 1'b0;
    end else begin
      wr_gray_sync1_q <= wr_gray_q;
      wr_gray_sync2_q <= wr_gray_sync1_q;
      rd_valid_q      <= read;
      if (read) begin
        rd_data_q <= mem_q[rd_ptr_q[1:0]];
        rd_ptr_q  <= rd_ptr_q + 3'd1;
      end
    end
  end

  assign rd_data_o   = rd_data_q;
  assign rd_valid_o  = rd_valid_q;

endmodule
