// 8b/10b decoder against the whole code table
`timescale 1ns/1ps

module tb_dec8b10b_all;

  localparam int ValidGroups = 536;

  // D21.5 is neutral and valid after either disparity
  localparam logic [9:0] Filler = 10'b0101010101;

  logic [19:0] code;
  logic        rd;
  logic [15:0] data_out;
  logic [1:0]  k_out, error;
  logic        rd_out;

  // Expected result by {rd, symbol}, {valid, next rd, k, byte}
  logic [10:0] expected [2048];

  string       path, line;
  int          file, rows, fields, failures, misses, checked;
  logic        row_rd, row_k, row_next;
  logic [9:0]  row_code, symbol;
  logic [7:0]  row_byte;

  dec8b10b u_dec (.code_i(code), .rd_i(rd), .data_o(data_out), .k_o(k_out), .error_o(error),
                  .rd_o(rd_out));

  // Check one decoded symbol against its table entry
  function automatic int mismatch(input logic [10:0] want, input logic [7:0] byte_out,
                                  input logic k, input logic flagged, input logic next_rd);
    if (!want[10]) return flagged !== 1'b1;
    return flagged !== 1'b0 || k !== want[8] || byte_out !== want[7:0] || next_rd !== want[9];
  endfunction

  initial begin
    failures = 0;
    misses = 0;
    checked = 0;
    rows = 0;
    foreach (expected[i]) expected[i] = '0;

    // Read the table of valid code groups
    if (!$value$plusargs("table=%s", path)) path = "tests/cases/dec8b10b_table.txt";
    $display("tb_dec8b10b_all: reading %s", path);
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("  cannot open %s", path);
      failures++;
    end else begin
      while ($fgets(line, file) > 0) begin
        if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
        if (line.len() == 0 || line[0] == "#") continue;
        fields = $sscanf(line, "%b %b %h %b %b", row_rd, row_code, row_byte, row_k, row_next);
        // Test the reduction for x, because Icarus returns 1 from $isunknown of a concatenation
        if (fields != 5 || line.len() != 19
            || (^{row_rd, row_code, row_byte, row_k, row_next}) === 1'bx) begin
          $display("  unparsed line: '%s'", line);
          failures++;
          continue;
        end
        for (int i = 0; i < 10; i++) symbol[i] = row_code[9 - i];
        if (expected[{row_rd, symbol}][10]) begin
          $display("  code %b after rd %b listed twice", row_code, row_rd);
          failures++;
        end
        expected[{row_rd, symbol}] = {1'b1, row_next, row_k, row_byte};
        rows++;
      end
      $fclose(file);
    end
    if (rows != ValidGroups) begin
      $display("  %0d valid code groups in the table, %0d expected", rows, ValidGroups);
      failures++;
    end

    // Decode every pattern in both halves of the word, after both disparities
    $display("tb_dec8b10b_all: decoding 1024 patterns after both disparities");
    for (int index = 0; index < 2048; index++) begin
      int missed;
      rd = index[10];
      code = {Filler, index[9:0]};
      #1;
      missed = mismatch(expected[index], data_out[7:0], k_out[0], error[0], rd_out);
      code = {index[9:0], Filler};
      #1;
      missed += mismatch(expected[index], data_out[15:8], k_out[1], error[1], rd_out);
      checked++;
      if (missed != 0) begin
        misses++;
        for (int i = 0; i < 10; i++) row_code[i] = index[9 - i];
        if (misses <= 64)
          $display("  miss: %b_%b after rd %b, expected %s, decoded %h k %b error %b rd %b",
                   row_code[9:4], row_code[3:0], rd, expected[index][10] ? "valid" : "error",
                   data_out[15:8], k_out[1], error[1], rd_out);
      end
    end

    $display("tb_dec8b10b_all: %0d pairs checked, %0d misses", checked, misses);
    if (failures == 0 && misses == 0) $display("PASS tb_dec8b10b_all");
    else                              $display("FAIL tb_dec8b10b_all");
    $finish;
  end

endmodule
