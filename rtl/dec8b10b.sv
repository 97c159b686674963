// 8b/10b decoder, two symbols a word

module dec8b10b (
  input  logic [19:0] code_i,
  input  logic        rd_i,
  output logic [15:0] data_o,
  output logic [1:0]  k_o,
  output logic [1:0]  error_o,
  output logic        rd_o
);

  logic rd_mid;

  assign {rd_mid, error_o[0], k_o[0], data_o[7:0]} = decode(code_i[9:0], rd_i);
  assign {rd_o, error_o[1], k_o[1], data_o[15:8]} = decode(code_i[19:10], rd_mid);

  // Data sub-blocks in both disparities, {found, value}
  function automatic logic [5:0] decode6(logic [5:0] c6);
    logic [5:0] x6;
    case (c6)
      6'b000101: x6 = {1'b1, 5'd23};
      6'b000110: x6 = {1'b1, 5'd8};
      6'b000111: x6 = {1'b1, 5'd7};
      6'b001001: x6 = {1'b1, 5'd27};
      6'b001010: x6 = {1'b1, 5'd4};
      6'b001011: x6 = {1'b1, 5'd20};
      6'b001100: x6 = {1'b1, 5'd24};
      6'b001101: x6 = {1'b1, 5'd12};
      6'b001110: x6 = {1'b1, 5'd28};
      6'b010001: x6 = {1'b1, 5'd29};
      6'b010010: x6 = {1'b1, 5'd2};
      6'b010011: x6 = {1'b1, 5'd18};
      6'b010100: x6 = {1'b1, 5'd31};
      6'b010101: x6 = {1'b1, 5'd10};
      6'b010110: x6 = {1'b1, 5'd26};
      6'b010111: x6 = {1'b1, 5'd15};
      6'b011000: x6 = {1'b1, 5'd0};
      6'b011001: x6 = {1'b1, 5'd6};
      6'b011010: x6 = {1'b1, 5'd22};
      6'b011011: x6 = {1'b1, 5'd16};
      6'b011100: x6 = {1'b1, 5'd14};
      6'b011101: x6 = {1'b1, 5'd1};
      6'b011110: x6 = {1'b1, 5'd30};
      6'b100001: x6 = {1'b1, 5'd30};
      6'b100010: x6 = {1'b1, 5'd1};
      6'b100011: x6 = {1'b1, 5'd17};
      6'b100100: x6 = {1'b1, 5'd16};
      6'b100101: x6 = {1'b1, 5'd9};
      6'b100110: x6 = {1'b1, 5'd25};
      6'b100111: x6 = {1'b1, 5'd0};
      6'b101000: x6 = {1'b1, 5'd15};
      6'b101001: x6 = {1'b1, 5'd5};
      6'b101010: x6 = {1'b1, 5'd21};
      6'b101011: x6 = {1'b1, 5'd31};
      6'b101100: x6 = {1'b1, 5'd13};
      6'b101101: x6 = {1'b1, 5'd2};
      6'b101110: x6 = {1'b1, 5'd29};
      6'b110001: x6 = {1'b1, 5'd3};
      6'b110010: x6 = {1'b1, 5'd19};
      6'b110011: x6 = {1'b1, 5'd24};
      6'b110100: x6 = {1'b1, 5'd11};
      6'b110101: x6 = {1'b1, 5'd4};
      6'b110110: x6 = {1'b1, 5'd27};
      6'b111000: x6 = {1'b1, 5'd7};
      6'b111001: x6 = {1'b1, 5'd8};
      6'b111010: x6 = {1'b1, 5'd23};
      default: x6 = '0;
    endcase
    return x6;
  endfunction

  function automatic logic [3:0] decode4(logic [3:0] c4);
    logic [3:0] y4;
    case (c4)
      4'b0001: y4 = {1'b1, 3'd7};
      4'b0010: y4 = {1'b1, 3'd4};
      4'b0011: y4 = {1'b1, 3'd3};
      4'b0100: y4 = {1'b1, 3'd0};
      4'b0101: y4 = {1'b1, 3'd2};
      4'b0110: y4 = {1'b1, 3'd6};
      4'b0111: y4 = {1'b1, 3'd7};
      4'b1000: y4 = {1'b1, 3'd7};
      4'b1001: y4 = {1'b1, 3'd1};
      4'b1010: y4 = {1'b1, 3'd5};
      4'b1011: y4 = {1'b1, 3'd0};
      4'b1100: y4 = {1'b1, 3'd3};
      4'b1101: y4 = {1'b1, 3'd4};
      4'b1110: y4 = {1'b1, 3'd7};
      default: y4 = '0;
    endcase
    return y4;
  endfunction

  function automatic logic [3:0] decode_k28(logic [3:0] c4);
    logic [3:0] y4;
    case (c4)
      4'b0100: y4 = {1'b1, 3'd0};
      4'b1001: y4 = {1'b1, 3'd1};
      4'b0101: y4 = {1'b1, 3'd2};
      4'b0011: y4 = {1'b1, 3'd3};
      4'b0010: y4 = {1'b1, 3'd4};
      4'b1010: y4 = {1'b1, 3'd5};
      4'b0110: y4 = {1'b1, 3'd6};
      4'b1000: y4 = {1'b1, 3'd7};
      default: y4 = '0;
    endcase
    return y4;
  endfunction

  // Returns {rd, error, k, byte}
  function automatic logic [10:0] decode(logic [9:0] symbol, logic rd);
    logic [5:0] c6;
    logic [3:0] c4;
    logic [4:0] x;
    logic [2:0] y;
    logic       found6, found4, alternate, k, error, rd6, rd4;
    logic       control, run_negative, run_positive;

    c6 = {symbol[0], symbol[1], symbol[2], symbol[3], symbol[4], symbol[5]};
    c4 = {symbol[6], symbol[7], symbol[8], symbol[9]};
    x = '0;
    y = '0;
    found6 = 1'b0;
    found4 = 1'b0;
    alternate = 1'b0;
    k = 1'b0;
    error = 1'b0;
    control = 1'b0;
    run_negative = 1'b0;
    run_positive = 1'b0;

    // Disparity of the first sub-block against the running disparity
    if ($countones(c6) == 4 && rd) error = 1'b1;
    if ($countones(c6) == 2 && !rd) error = 1'b1;
    if (c6 == 6'b111000 && rd) error = 1'b1;
    if (c6 == 6'b000111 && !rd) error = 1'b1;
    rd6 = ($countones(c6) == 3) ? rd : ($countones(c6) > 3);

    if (c6 == 6'b001111 || c6 == 6'b110000) begin
      // K28.y, decoded from its negative-disparity form
      x = 5'd28;
      k = 1'b1;
      found6 = 1'b1;
      if (c6 == 6'b110000) c4 = ~c4;
      {found4, y} = decode_k28(c4);
      rd4 = ($countones(symbol) == 5) ? rd : ~rd;
    end else begin
      {found6, x} = decode6(c6);
      {found4, y} = decode4(c4);
      if (c4 == 4'b0111 || c4 == 4'b1000) begin
        y = 3'd7;
        found4 = 1'b1;
        alternate = 1'b1;
      end
      control = x == 5'd23 || x == 5'd27 || x == 5'd29 || x == 5'd30;
      k = alternate && control;

      // Match the .7 form to the first sub-block
      // The pattern alone decides, because the disparity checks below already tie 0111 and
      // 1110 to a negative and 1000 and 0001 to a positive running disparity.
      run_negative = c6 == 6'b100011 || c6 == 6'b010011 || c6 == 6'b001011;
      run_positive = c6 == 6'b110100 || c6 == 6'b101100 || c6 == 6'b011100;
      if (c4 == 4'b0111 && !run_negative && !control) error = 1'b1;
      if (c4 == 4'b1000 && !run_positive && !control) error = 1'b1;
      if ((c4 == 4'b1110 && run_negative) || (c4 == 4'b0001 && run_positive)) error = 1'b1;

      // Disparity of the second sub-block
      if ($countones(c4) == 3 && rd6) error = 1'b1;
      if ($countones(c4) == 1 && !rd6) error = 1'b1;
      if (c4 == 4'b1100 && rd6) error = 1'b1;
      if (c4 == 4'b0011 && !rd6) error = 1'b1;
      rd4 = ($countones(c4) == 2) ? rd6 : ($countones(c4) > 2);
    end

    error = error || !found6 || !found4;
    return {rd4, error, k, y, x};
  endfunction

endmodule
