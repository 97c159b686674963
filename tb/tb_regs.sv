// Register block reads, writes and overrides
`timescale 1ps/1ps

module tb_regs;

  logic        clk = 1'b0, rst_n;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0, rdata;
  logic        we = 1'b0;
  logic [1:0]  mode;
  logic        role, train, idle, wake, soft_reset, end_slot;
  logic [2:0]  end_slot_number;
  logic [4:0]  segments;
  logic [15:0] timeout, prbs_count, code_count;
  logic [6:0]  level_even, level_odd, deskew;
  logic [3:0]  gain_even, gain_odd, delay;
  logic [5:0]  override;
  logic [4:0]  prbs_in = '0;
  logic [1:0]  code_in = '0;
  int          failures = 0, seen;

  always #780 clk = ~clk;

  // Codes in use: the register value where overridden, a trained value otherwise
  regs u_regs (
    .clk_i(clk), .rst_ni(rst_n), .addr_i(addr), .wdata_i(wdata), .we_i(we), .rdata_o(rdata),
    .mode_o(mode), .role_o(role), .train_o(train), .idle_o(idle), .wake_o(wake),
    .soft_reset_o(soft_reset), .segments_o(segments), .timeout_o(timeout),
    .end_slot_o(end_slot), .end_slot_number_o(end_slot_number),
    .ref_level_even_o(level_even), .ref_level_odd_o(level_odd),
    .ref_gain_even_o(gain_even), .ref_gain_odd_o(gain_odd),
    .rep_delay_o(delay), .deskew_o(deskew), .override_o(override),
    .ref_level_even_i(override[0] ? level_even : 7'd33), .ref_level_odd_i(override[1] ? level_odd : 7'd34),
    .ref_gain_even_i(override[2] ? gain_even : 4'd5), .ref_gain_odd_i(override[3] ? gain_odd : 4'd6),
    .rep_delay_i(override[4] ? delay : 4'd7), .deskew_i(override[5] ? deskew : 7'd99),
    .status_i(14'h2ba6), .prbs_errors_i(prbs_in), .code_errors_i(code_in),
    .prbs_errors_o(prbs_count), .code_errors_o(code_count)
  );

  task automatic write(input logic [3:0] a, input logic [15:0] d);
    @(negedge clk);
    addr = a; wdata = d; we = 1'b1;
    @(negedge clk);
    we = 1'b0;
  endtask

  task automatic expect_read(input logic [3:0] a, input logic [15:0] expected, input string what);
    @(negedge clk);
    addr = a;
    @(negedge clk);
    if (rdata !== expected) begin
      failures++;
      $display("  %s: read %h, expected %h", what, rdata, expected);
    end
  endtask

  initial begin
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // Reset values; codes read back as trained while not overridden
    $display("tb_regs: reset values");
    expect_read(4'd0, 16'h0000, "CTRL");
    expect_read(4'd1, 16'd14, "SEGMENTS");
    expect_read(4'd2, 16'd33, "REF_LEVEL_EVEN trained");
    expect_read(4'd3, 16'd34, "REF_LEVEL_ODD trained");
    expect_read(4'd4, 16'd5, "REF_GAIN_EVEN trained");
    expect_read(4'd5, 16'd6, "REF_GAIN_ODD trained");
    expect_read(4'd6, 16'd7, "REP_DELAY trained");
    expect_read(4'd7, 16'd99, "DESKEW trained");
    expect_read(4'd8, 16'd8192, "TIMEOUT");
    expect_read(4'd9, 16'h2ba6, "STATUS");
    expect_read(4'd12, 16'h0000, "SLOT_END");
    if (level_even != 64 || gain_odd != 8 || delay != 8 || deskew != 64) begin
      failures++;
      $display("  override values do not reset to 64, 8, 8, 64");
    end

    // Writes, overrides and read-only STATUS
    $display("tb_regs: writes and overrides");
    write(4'd0, 16'h007f);
    if (mode != 2'd3 || !role || !train || !idle) begin failures++; $display("  CTRL fields not set"); end
    expect_read(4'd0, 16'h001f, "CTRL, strobes read as 0");
    write(4'd1, 16'd16);
    expect_read(4'd1, 16'd16, "SEGMENTS");
    write(4'd2, 16'h8000 | 16'd77);
    expect_read(4'd2, 16'h8000 | 16'd77, "REF_LEVEL_EVEN override");
    write(4'd5, 16'h8000 | 16'd3);
    expect_read(4'd5, 16'h8003, "REF_GAIN_ODD override");
    write(4'd7, 16'h8000 | 16'd12);
    expect_read(4'd7, 16'h800c, "DESKEW override");
    write(4'd7, 16'd12);
    expect_read(4'd7, 16'd99, "DESKEW override released");
    write(4'd8, 16'd300);
    expect_read(4'd8, 16'd300, "TIMEOUT");
    write(4'd9, 16'hffff);
    expect_read(4'd9, 16'h2ba6, "STATUS after a write");
    if (override != 6'b001001) begin failures++; $display("  override bits %b", override); end

    // Strobes last one clock
    $display("tb_regs: strobes");
    fork
      write(4'd0, 16'h0060);
      begin
        seen = 0;
        repeat (4) begin
          @(posedge clk); #1;
          if (wake && soft_reset) seen++;
        end
        if (seen != 1) begin failures++; $display("  wake and soft_reset high for %0d clocks", seen); end
      end
    join

    // A slot end lasts one clock and carries its slot number; a CTRL write raises none
    $display("tb_regs: slot end");
    fork
      write(4'd12, 16'hfff5);
      begin
        seen = 0;
        repeat (4) begin
          @(posedge clk); #1;
          if (end_slot) begin
            seen++;
            if (end_slot_number != 3'd5) begin failures++; $display("  slot end names slot %0d", end_slot_number); end
          end
        end
        if (seen != 1) begin failures++; $display("  slot end high for %0d clocks", seen); end
      end
    join
    expect_read(4'd12, 16'h0000, "SLOT_END after a write");
    fork
      write(4'd0, 16'h001f);
      begin
        seen = 0;
        repeat (4) begin
          @(posedge clk); #1;
          if (end_slot) seen++;
        end
        if (seen != 0) begin failures++; $display("  slot end raised by a CTRL write"); end
      end
    join

    // Counters saturate and clear on write
    $display("tb_regs: error counters");
    @(negedge clk);
    prbs_in = 5'd20; code_in = 2'd2;
    repeat (3400) @(negedge clk);
    prbs_in = '0; code_in = '0;
    expect_read(4'd10, 16'hffff, "PRBS_ERRORS saturated");
    expect_read(4'd11, 16'd6800, "CODE_ERRORS");
    write(4'd10, 16'h0000);
    expect_read(4'd10, 16'h0000, "PRBS_ERRORS cleared");
    expect_read(4'd11, 16'd6800, "CODE_ERRORS kept");

    if (failures == 0) $display("PASS tb_regs");
    else               $display("FAIL tb_regs");
    $finish;
  end

endmodule
