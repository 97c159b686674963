// Gearbox order and FIFO crossing
`timescale 1ps/1ps

module tb_gearbox_fifo;

  localparam int Period = 780;

  logic        tx_clk = 1'b0, rx_clk = 1'b0, rst_n;
  logic        phase_q = 1'b0;
  logic        word_clk;
  logic [19:0] tx_word_q, rx_pair, fifo_word;
  logic [9:0]  tx_bits, rx_bits, rx_count;
  logic        rx_pair_valid, fifo_valid;
  int          failures = 0, rx_offset = 0;
  int          offsets [5] = '{0, 90, 300, 520, 760};

  always #(Period / 2) tx_clk = ~tx_clk;
  always @(tx_clk) rx_clk <= #(rx_offset) tx_clk;

  // Divider as in the lane
  always_ff @(posedge tx_clk or negedge rst_n) begin
    if (!rst_n) phase_q <= 1'b0;
    else        phase_q <= ~phase_q;
  end
  assign word_clk = phase_q;

  // Words of consecutive counts, the low half first
  logic [9:0] tx_count_q;
  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) begin
      tx_count_q <= '0;
      tx_word_q  <= '0;
    end else begin
      tx_count_q <= tx_count_q + 10'd2;
      tx_word_q  <= {tx_count_q + 10'd1, tx_count_q};
    end
  end

  // Demultiplexer stand-in: one count a cycle
  always_ff @(posedge rx_clk or negedge rst_n) begin
    if (!rst_n) rx_count <= '0;
    else        rx_count <= rx_count + 10'd1;
  end
  assign rx_bits = rx_count;

  gearbox u_gearbox (
    .tx_clk_i(tx_clk), .tx_rst_ni(rst_n), .tx_phase_i(phase_q), .tx_word_i(tx_word_q), .tx_bits_o(tx_bits),
    .rx_clk_i(rx_clk), .rx_rst_ni(rst_n), .rx_bits_i(rx_bits), .rx_word_o(rx_pair), .rx_valid_o(rx_pair_valid)
  );

  rx_fifo u_fifo (
    .wr_clk_i(rx_clk), .wr_rst_ni(rst_n), .wr_en_i(rx_pair_valid), .wr_data_i(rx_pair),
    .rd_clk_i(word_clk), .rd_rst_ni(rst_n), .rd_clear_i(1'b0), .rd_data_o(fifo_word), .rd_valid_o(fifo_valid)
  );

  // Transmit halves must come out as consecutive counts
  logic [9:0] last_tx;
  int         tx_checked, rx_checked, rx_gaps;
  logic [9:0] last_rx;
  logic       rx_started;

  always @(posedge tx_clk) begin
    if (rst_n && tx_checked >= 0) begin
      #1;
      if (tx_checked > 4 && tx_bits != last_tx + 10'd1) begin
        failures++;
        $display("  tx_bits %0d after %0d", tx_bits, last_tx);
      end
      last_tx = tx_bits;
      tx_checked++;
    end
  end

  // Received words must continue each other with no gap or repeat
  always @(posedge word_clk) begin
    #1;
    if (rst_n && fifo_valid) begin
      if (fifo_word[19:10] != fifo_word[9:0] + 10'd1) begin
        failures++;
        $display("  word %h does not pair consecutive halves", fifo_word);
      end
      if (rx_started && fifo_word[9:0] != last_rx + 10'd1) begin
        rx_gaps++;
        $display("  gap: %h after %h at %0t", fifo_word, last_rx, $time);
      end
      last_rx    = fifo_word[19:10];
      rx_started = 1'b1;
      rx_checked++;
    end else if (rst_n && rx_started) begin
      rx_gaps++;
    end
  end

  initial begin
    foreach (offsets[i]) begin
      rx_offset  = offsets[i];
      rst_n      = 1'b0;
      tx_checked = 0;
      rx_checked = 0;
      rx_gaps    = 0;
      rx_started = 1'b0;
      #(5 * Period);
      @(negedge tx_clk);
      rst_n = 1'b1;
      #(400 * Period);
      $display("tb_gearbox_fifo: receive clock %0d ps late, %0d halves sent, %0d words read, %0d gaps",
               rx_offset, tx_checked, rx_checked, rx_gaps);
      if (rx_gaps != 0 || rx_checked < 150) failures++;
    end
    if (failures == 0) $display("PASS tb_gearbox_fifo");
    else               $display("FAIL tb_gearbox_fifo");
    $finish;
  end


endmodule
