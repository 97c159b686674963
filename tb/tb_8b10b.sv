// 8b/10b round trip
`timescale 1ns/1ps

module tb_8b10b;

  logic [15:0] data, data_out;
  logic [1:0]  k, k_out, error;
  logic        rd, rd_enc, rd_dec;
  logic [19:0] code;
  int          failures = 0, checked = 0;
  logic [7:0]  k_codes [4] = '{8'hf7, 8'hfb, 8'hfd, 8'hfe};

  enc8b10b u_enc (.data_i(data), .k_i(k), .rd_i(rd), .code_o(code), .rd_o(rd_enc));
  dec8b10b u_dec (.code_i(code), .rd_i(rd), .data_o(data_out), .k_o(k_out), .error_o(error), .rd_o(rd_dec));

  // Check one pair of symbols and their disparity
  task automatic check(input logic [7:0] first, input logic k_first,
                       input logic [7:0] second, input logic k_second, input logic start_rd);
    int ones, ones_first;
    data = {second, first};
    k    = {k_second, k_first};
    rd   = start_rd;
    #1;
    checked++;
    ones_first = $countones(code[9:0]);
    ones = $countones(code);
    if (data_out != data || k_out != k || error != 0 || rd_dec != rd_enc) begin
      failures++;
      $display("  miss: %h/%b %h/%b rd %b -> code %b decoded %h k %b error %b", first, k_first,
               second, k_second, start_rd, code, data_out, k_out, error);
    end
    if (!(ones_first == 5 || ones_first == (start_rd ? 4 : 6))) begin
      failures++;
      $display("  disparity miss: %h rd %b code %b", first, start_rd, code[9:0]);
    end
  endtask

  task automatic known(input logic [7:0] value, input logic start_rd, input logic [9:0] published);
    logic [9:0] line;
    for (int i = 0; i < 10; i++) line[i] = published[9 - i];
    data = {8'h00, value};
    k    = 2'b00;
    rd   = start_rd;
    #1;
    if (code[9:0] != line) begin
      failures++;
      $display("  %h after rd %b is %b, published %b", value, start_rd, code[9:0], line);
    end
  endtask

  initial begin
    // Every data byte after both disparities
    $display("tb_8b10b: data bytes");
    for (int value = 0; value < 256; value++) begin
      check(8'(value), 1'b0, 8'(255 - value), 1'b0, 1'b0);
      check(8'(value), 1'b0, 8'(value), 1'b0, 1'b1);
    end

    // Control symbols
    $display("tb_8b10b: control symbols");
    for (int y = 0; y < 8; y++) begin
      check(8'(y * 32 + 28), 1'b1, 8'hb5, 1'b0, 1'b0);
      check(8'(y * 32 + 28), 1'b1, 8'hb5, 1'b0, 1'b1);
    end
    foreach (k_codes[i]) begin
      check(k_codes[i], 1'b1, 8'h4a, 1'b0, 1'b0);
      check(k_codes[i], 1'b1, 8'h4a, 1'b0, 1'b1);
    end

    // K28.5 in the line order, bit 0 first
    data = 16'hb5bc; k = 2'b01; rd = 1'b0; #1;
    if (code[9:0] != 10'b0101111100) begin
      failures++;
      $display("  K28.5 after negative disparity is %b", code[9:0]);
    end
    rd = 1'b1; #1;
    if (code[9:0] != 10'b1010000011) begin
      failures++;
      $display("  K28.5 after positive disparity is %b", code[9:0]);
    end

    // Published codes, written abcdei fghj
    $display("tb_8b10b: published codes");
    known(8'h00, 1'b0, 10'b100111_0100);
    known(8'hb5, 1'b0, 10'b101010_1010);
    known(8'hb5, 1'b1, 10'b101010_1010);
    known(8'hff, 1'b0, 10'b101011_0001);
    known(8'heb, 1'b1, 10'b110100_1000);
    known(8'hf1, 1'b0, 10'b100011_0111);

    // Invalid symbols and disparity errors are flagged
    $display("tb_8b10b: error detection");
    force u_dec.code_i = {10'b0101111100, 10'b0000000000};
    rd = 1'b0; #1;
    if (error[0] !== 1'b1) begin failures++; $display("  all-zero symbol not flagged"); end
    force u_dec.code_i = {10'b0101111100, 10'b0101111100};
    #1;
    if (error[1] !== 1'b1) begin failures++; $display("  repeated K28.5 disparity error not flagged"); end
    release u_dec.code_i;

    $display("tb_8b10b: %0d pairs checked, %0d misses", checked, failures);
    if (failures == 0) $display("PASS tb_8b10b");
    else               $display("FAIL tb_8b10b");
    $finish;
  end

endmodule
