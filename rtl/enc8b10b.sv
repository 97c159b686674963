// 8b/10b encoder, two symbols a word

module enc8b10b (
  input  logic [15:0] data_i,
  input  logic [1:0]  k_i,
  input  logic        rd_i,
  output logic [19:0] code_o,
  output logic        rd_o
);

  // Encode each symbol for both disparities and select afterwards, to keep the
  // disparity chain through the two symbols short
  logic [10:0] first_neg, first_pos, second_neg, second_pos;
  logic        rd_mid;

  assign first_neg  = encode(data_i[7:0], k_i[0], 1'b0);
  assign first_pos  = encode(data_i[7:0], k_i[0], 1'b1);
  assign second_neg = encode(data_i[15:8], k_i[1], 1'b0);
  assign second_pos = encode(data_i[15:8], k_i[1], 1'b1);

  assign {rd_mid, code_o[9:0]} = rd_i ? first_pos : first_neg;
  assign {rd_o, code_o[19:10]} = rd_mid ? second_pos : second_neg;

  // 5b/6b code for negative running disparity, abcdei with a in the MSB
  function automatic logic [5:0] code6(logic [4:0] x);
    case (x)
      5'd0:  code6 = 6'b100111;
      5'd1:  code6 = 6'b011101;
      5'd2:  code6 = 6'b101101;
      5'd3:  code6 = 6'b110001;
      5'd4:  code6 = 6'b110101;
      5'd5:  code6 = 6'b101001;
      5'd6:  code6 = 6'b011001;
      5'd7:  code6 = 6'b111000;
      5'd8:  code6 = 6'b111001;
      5'd9:  code6 = 6'b100101;
      5'd10: code6 = 6'b010101;
      5'd11: code6 = 6'b110100;
      5'd12: code6 = 6'b001101;
      5'd13: code6 = 6'b101100;
      5'd14: code6 = 6'b011100;
      5'd15: code6 = 6'b010111;
      5'd16: code6 = 6'b011011;
      5'd17: code6 = 6'b100011;
      5'd18: code6 = 6'b010011;
      5'd19: code6 = 6'b110010;
      5'd20: code6 = 6'b001011;
      5'd21: code6 = 6'b101010;
      5'd22: code6 = 6'b011010;
      5'd23: code6 = 6'b111010;
      5'd24: code6 = 6'b110011;
      5'd25: code6 = 6'b100110;
      5'd26: code6 = 6'b010110;
      5'd27: code6 = 6'b110110;
      5'd28: code6 = 6'b001110;
      5'd29: code6 = 6'b101110;
      5'd30: code6 = 6'b011110;
      default: code6 = 6'b101011;
    endcase
  endfunction

  // 3b/4b code for negative running disparity, fghj with f in the MSB
  function automatic logic [3:0] code4(logic [2:0] y, logic alternate);
    case (y)
      3'd0: code4 = 4'b1011;
      3'd1: code4 = 4'b1001;
      3'd2: code4 = 4'b0101;
      3'd3: code4 = 4'b1100;
      3'd4: code4 = 4'b1101;
      3'd5: code4 = 4'b1010;
      3'd6: code4 = 4'b0110;
      default: code4 = alternate ? 4'b0111 : 4'b1110;
    endcase
  endfunction

  function automatic logic [10:0] encode(logic [7:0] data, logic k, logic rd);
    logic [4:0] x;
    logic [2:0] y;
    logic [5:0] c6;
    logic [3:0] c4;
    logic       rd6, rd4, alternate;
    logic [9:0] symbol;

    x = data[4:0];
    y = data[7:5];

    if (k && x == 5'd28) begin
      // K28.y: the whole symbol flips with the running disparity
      c6 = 6'b001111;
      case (y)
        3'd0: c4 = 4'b0100;
        3'd1: c4 = 4'b1001;
        3'd2: c4 = 4'b0101;
        3'd3: c4 = 4'b0011;
        3'd4: c4 = 4'b0010;
        3'd5: c4 = 4'b1010;
        3'd6: c4 = 4'b0110;
        default: c4 = 4'b1000;
      endcase
      symbol = {c4[0], c4[1], c4[2], c4[3], c6[0], c6[1], c6[2], c6[3], c6[4], c6[5]};
      if (rd) symbol = ~symbol;
      rd4 = ($countones(symbol) == 5) ? rd : ~rd;
    end else begin
      c6 = code6(x);
      if (rd && (x == 5'd7 || $countones(c6) != 3)) c6 = ~c6;
      rd6 = ($countones(c6) == 3) ? rd : ~rd;

      alternate = k || (!rd6 && (x == 5'd17 || x == 5'd18 || x == 5'd20))
                     || (rd6 && (x == 5'd11 || x == 5'd13 || x == 5'd14));
      c4 = code4(y, alternate);
      if (rd6 && (y == 3'd3 || $countones(c4) != 2)) c4 = ~c4;
      rd4 = ($countones(c4) == 2) ? rd6 : ~rd6;

      symbol = {c4[0], c4[1], c4[2], c4[3], c6[0], c6[1], c6[2], c6[3], c6[4], c6[5]};
    end

    return {rd4, symbol};
  endfunction

endmodule
