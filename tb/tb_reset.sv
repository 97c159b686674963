// Reset test: no unknown output after reset
`timescale 1ps/1ps

module tb_reset;

  logic        tx_clk = 1'b0, rx_clk = 1'b0, reset_n;
  logic        word_clk, rx_valid, reg_we, park, rep_park;
  logic [19:0] tx_word, rx_word;
  logic [3:0]  reg_addr, ref_gain_even, ref_gain_odd, rep_delay;
  logic [15:0] reg_wdata, reg_rdata, prbs_errors, code_errors, seg_en;
  logic [7:0]  status;
  logic [9:0]  tx_bits, rx_bits;
  logic [6:0]  ref_level_even, ref_level_odd, deskew;

  always #390 tx_clk = ~tx_clk;
  initial begin
    #170;
    forever #390 rx_clk = ~rx_clk;
  end

  lane_logic u_lane (.tx_clk_word(tx_clk), .rx_clk_word(rx_clk), .*);

  // Every output as one vector
  logic [183:0] outputs;
  assign outputs = {word_clk, rx_word, rx_valid, reg_rdata, status, prbs_errors, code_errors, tx_bits,
                    seg_en, park, rep_park, ref_level_even, ref_level_odd, ref_gain_even, ref_gain_odd,
                    rep_delay, deskew};

  function automatic int unknown_bits(logic [183:0] value);
    int count = 0;
    for (int i = 0; i < 184; i++) if (value[i] === 1'bx || value[i] === 1'bz) count++;
    return count;
  endfunction

  int during, after, worst;
  logic [15:0] status_word;

  initial begin
    // Every input driven before and through reset
    tx_word   = 20'h5a5a5;
    reg_addr  = 4'd9;
    reg_wdata = 16'h0000;
    reg_we    = 1'b0;
    rx_bits   = 10'h2c3;
    reset_n   = 1'b0;

    $display("tb_reset: reset asserted for 20 clocks");
    repeat (20) @(posedge tx_clk);
    #100;
    during = unknown_bits(outputs);
    $display("tb_reset: %0d unknown output bits during reset", during);

    reset_n = 1'b1;
    $display("tb_reset: reset released, 40 clocks");
    worst = 0;
    repeat (40) begin
      @(negedge tx_clk);
      after = unknown_bits(outputs);
      if (after > worst) worst = after;
    end
    for (int i = 0; i < 184; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) $display("  output bit %0d unknown", i);
    end

    // Write a slot end outside training, which must be dropped
    $display("tb_reset: slot end written in reset state");
    @(negedge word_clk);
    reg_addr  = 4'd12;
    reg_we    = 1'b1;
    @(negedge word_clk);
    reg_we    = 1'b0;
    reg_addr  = 4'd9;
    repeat (8) begin
      @(negedge tx_clk);
      after = unknown_bits(outputs);
      if (after > worst) worst = after;
    end
    status_word = reg_rdata;
    $display("tb_reset: STATUS %h after the slot end", status_word);

    $display("reset_unknown_outputs = %0d", during > worst ? during : worst);
    if (during == 0 && worst == 0 && status_word === 16'h0000) $display("PASS tb_reset");
    else                           $display("FAIL tb_reset");
    $finish;
  end

endmodule
