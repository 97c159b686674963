// Word gearbox between 640 MHz words and 1.28 GHz halves

module gearbox (
  // Transmit side, 20:10
  input  logic        tx_clk_i,
  input  logic        tx_rst_ni,
  input  logic        tx_phase_i,
  input  logic [19:0] tx_word_i,
  output logic [9:0]  tx_bits_o,

  // Receive side, 10:20
  input  logic        rx_clk_i,
  input  logic        rx_rst_ni,
  input  logic [9:0]  rx_bits_i,
  output logic [19:0] rx_word_o,
  output logic        rx_valid_o
);

  // Send the low half in the cycle after the word changes
  logic [9:0] tx_bits_q;

  always_ff @(posedge tx_clk_i or negedge tx_rst_ni) begin
    if (!tx_rst_ni) begin
      tx_bits_q <= '0;
    end else begin
      tx_bits_q <= tx_phase_i ? tx_word_i[9:0] : tx_word_i[19:10];
    end
  end

  assign tx_bits_o = tx_bits_q;

  // Pair received halves, the earlier one in the low bits
  logic       rx_phase_q;
  logic [9:0] rx_half_q;
  logic [19:0] rx_word_q;
  logic       rx_valid_q;

  always_ff @(posedge rx_clk_i or negedge rx_rst_ni) begin
    if (!rx_rst_ni) begin
      rx_phase_q <= 1'b0;
      rx_half_q  <= '0;
      rx_word_q  <= '0;
      rx_valid_q <= 1'b0;
    end else begin
      rx_phase_q <= ~rx_phase_q;
      rx_valid_q <= rx_phase_q;
      if (rx_phase_q) begin
        rx_word_q <= {rx_bits_i, rx_half_q};
      end else begin
        rx_half_q <= rx_bits_i;
      end
    end
  end

  assign rx_word_o  = rx_word_q;
  assign rx_valid_o = rx_valid_q;

endmodule
