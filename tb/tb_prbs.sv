// PRBS7 generators and checkers of both roles
`timescale 1ps/1ps

module tb_prbs;

  logic        clk = 1'b0, rst_n = 1'b0;
  logic [19:0] gen [2], line [2];
  logic [4:0]  sync_errors [2], errors [2];
  logic        locked [2], check_en [2];
  int          failures = 0;

  always #500 clk = ~clk;

  for (genvar role = 0; role < 2; role++) begin : g_role
    prbs u_prbs (
      .clk_i(clk), .rst_ni(rst_n), .role_i(1'(role)), .gen_en_i(1'b1), .gen_o(gen[role]),
      .chk_en_i(check_en[role]), .chk_i(line[role]), .sync_errors_o(sync_errors[role]),
      .errors_o(errors[role]), .locked_o(locked[role])
    );
  end

  // Bit streams from the generators, bit 0 of each word first
  logic stream [2][0:2539];
  int   counted_errors, counted_sync, same, echo_sync;

  // Collect 127 words of both generators and compare with each role's recurrence
  task automatic check_generators();
    int tap;
    for (int w = 0; w < 127; w++) begin
      @(negedge clk);
      for (int role = 0; role < 2; role++)
        for (int i = 0; i < 20; i++) stream[role][w*20 + i] = gen[role][i];
    end
    for (int role = 0; role < 2; role++) begin
      tap = role ? 1 : 6;
      for (int n = 7; n < 2540; n++) begin
        if (stream[role][n] != (stream[role][n-tap] ^ stream[role][n-7])) begin
          failures++;
          $display("  role %0d: bit %0d breaks its polynomial", role, n);
          break;
        end
      end
      for (int period = 1; period <= 127; period++) begin
        same = 1;
        for (int n = 0; n < 200; n++) if (stream[role][n] != stream[role][n + period]) same = 0;
        if (same && period != 127) begin
          failures++;
          $display("  role %0d: repeats after %0d bits", role, period);
        end
        if (!same && period == 127) begin
          failures++;
          $display("  role %0d: does not repeat after 127 bits", role);
        end
      end
    end
    same = 1;
    for (int n = 0; n < 200; n++) if (stream[0][n] != stream[1][n]) same = 0;
    if (same) begin
      failures++;
      $display("  both roles send the same sequence");
    end
  endtask

  // Feed one checker from a stream at an arbitrary bit offset, errors injected on request
  task automatic feed(input int role, input int source, input bit inject);
    counted_errors = 0;
    counted_sync   = 0;
    for (int w = 0; w < 100; w++) begin
      @(negedge clk);
      for (int i = 0; i < 20; i++) line[role][i] = stream[source][(w*20 + i + 13) % 2540];
      if (inject && w >= 20 && w % 12 == 0 && w < 92) line[role][w % 20] = ~line[role][w % 20];
      #10;
      // The first word meets an empty history
      if (w > 0) begin
        counted_errors += errors[role];
        counted_sync   += sync_errors[role];
      end
      if (source != role && w == 10 && !locked[role]) begin
        failures++;
        $display("  role %0d: not locked after 10 clean words", role);
      end
    end
  endtask

  initial begin
    for (int role = 0; role < 2; role++) begin
      line[role]     = '0;
      check_en[role] = 1'b0;
    end
    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    $display("tb_prbs: generators");
    check_generators();

    for (int role = 0; role < 2; role++) begin
      $display("tb_prbs: role %0d checker on the far role's stream with 6 injected errors", role);
      check_en[role] = 1'b1;
      feed(role, 1 - role, 1'b1);
      $display("tb_prbs: locked checker counted %0d, self-synchronising check %0d", counted_errors, counted_sync);
      if (counted_errors != 6) failures++;
      if (counted_sync != 18) failures++;

      // An echo of the own sequence must never look error-free
      $display("tb_prbs: role %0d checker on its own stream", role);
      feed(role, role, 1'b0);
      echo_sync = counted_sync;
      $display("tb_prbs: self-synchronising check counted %0d over 99 words, locked %0d", echo_sync, locked[role]);
      if (echo_sync < 500 || locked[role]) failures++;

      // A quiet line of zeros passes the recurrence and must still count as errors
      $display("tb_prbs: role %0d zero stream", role);
      @(negedge clk);
      line[role] = '0;
      #10;
      if (sync_errors[role] != 20) begin
        failures++;
        $display("  zero word gives %0d errors", sync_errors[role]);
      end

      // A stream of ones must not lock
      $display("tb_prbs: role %0d constant stream", role);
      @(negedge clk);
      line[role] = '1;
      repeat (30) @(posedge clk);
      #1;
      if (locked[role]) begin
        failures++;
        $display("  still locked on a constant stream");
      end
      check_en[role] = 1'b0;
    end

    if (failures == 0) $display("PASS tb_prbs");
    else               $display("FAIL tb_prbs");
    $finish;
  end

endmodule
