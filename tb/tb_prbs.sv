// PRBS7 generator and checker
`timescale 1ps/1ps

module tb_prbs;

  logic        clk = 1'b0, rst_n = 1'b0;
  logic [19:0] gen, line;
  logic [4:0]  sync_errors, errors;
  logic        locked, check_en = 1'b0;
  int          failures = 0;

  always #500 clk = ~clk;

  prbs u_prbs (
    .clk_i(clk), .rst_ni(rst_n), .gen_en_i(1'b1), .gen_o(gen),
    .chk_en_i(check_en), .chk_i(line), .sync_errors_o(sync_errors),
    .errors_o(errors), .locked_o(locked)
  );

  // Bit stream from the generator, bit 0 of each word first
  logic stream [0:2539];
  int   counted_errors, counted_sync, same;

  initial begin
    line = '0;
    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    // Collect 127 words and compare with the recurrence
    $display("tb_prbs: generator");
    for (int w = 0; w < 127; w++) begin
      @(negedge clk);
      for (int i = 0; i < 20; i++) stream[w*20 + i] = gen[i];
    end
    for (int n = 7; n < 2540; n++) begin
      if (stream[n] != (stream[n-6] ^ stream[n-7])) begin
        failures++;
        $display("  bit %0d breaks x^7 + x^6 + 1", n);
        break;
      end
    end
    for (int period = 1; period <= 127; period++) begin
      same = 1;
      for (int n = 0; n < 200; n++) if (stream[n] != stream[n + period]) same = 0;
      if (same && period != 127) begin
        failures++;
        $display("  repeats after %0d bits", period);
      end
      if (!same && period == 127) begin
        failures++;
        $display("  does not repeat after 127 bits");
      end
    end

    // Checker on the stream at an arbitrary bit offset, 6 isolated errors injected
    $display("tb_prbs: checker with 6 injected errors");
    check_en       = 1'b1;
    counted_errors = 0;
    counted_sync   = 0;
    for (int w = 0; w < 100; w++) begin
      @(negedge clk);
      for (int i = 0; i < 20; i++) line[i] = stream[(w*20 + i + 13) % 2540];
      if (w >= 20 && w % 12 == 0 && w < 92) line[w % 20] = ~line[w % 20];
      #10;
      // The first word meets an empty history
      if (w > 0) begin
        counted_errors += errors;
        counted_sync   += sync_errors;
      end
      if (w == 10 && !locked) begin
        failures++;
        $display("  not locked after 10 clean words");
      end
    end
    $display("tb_prbs: locked checker counted %0d, self-synchronising check %0d", counted_errors, counted_sync);
    if (counted_errors != 6) failures++;
    if (counted_sync != 18) failures++;

    // A quiet line of zeros passes the recurrence and must still count as errors
    $display("tb_prbs: zero stream");
    @(negedge clk);
    line = '0;
    #10;
    if (sync_errors != 20) begin
      failures++;
      $display("  zero word gives %0d errors", sync_errors);
    end

    // A stream of ones must not lock
    $display("tb_prbs: constant stream");
    @(negedge clk);
    line = '1;
    repeat (30) @(posedge clk);
    #1;
    if (locked) begin
      failures++;
      $display("  still locked on a constant stream");
    end

    if (failures == 0) $display("PASS tb_prbs");
    else               $display("FAIL tb_prbs");
    $finish;
  end

endmodule
