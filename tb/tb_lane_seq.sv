// Training sequence of two lane ends around a digital stand-in
`timescale 1ps/1ps

module tb_lane_seq;

  localparam real TxHalf = 390.625;

  logic tx_clk = 1'b0, rx_clk_a = 1'b0, rx_clk_b = 1'b0, reset_n;

  always #(TxHalf) tx_clk = ~tx_clk;
  always @(tx_clk) rx_clk_a <= #200 tx_clk;
  always @(tx_clk) rx_clk_b <= #550 tx_clk;

  // Two lane ends, A calibrates first
  logic        word_clk_a, word_clk_b, rx_valid_a, rx_valid_b;
  logic [19:0] tx_word_a, tx_word_b, rx_word_a, rx_word_b;
  logic [3:0]  reg_addr_a, reg_addr_b;
  logic [15:0] reg_wdata_a, reg_wdata_b, reg_rdata_a, reg_rdata_b;
  logic        reg_we_a, reg_we_b;
  logic [7:0]  status_a, status_b;
  logic [15:0] prbs_errors_a, prbs_errors_b, code_errors_a, code_errors_b, seg_en_a, seg_en_b;
  logic [9:0]  tx_bits_a, tx_bits_b, rx_bits_a, rx_bits_b;
  logic        park_a, park_b, rep_park_a, rep_park_b;
  logic [6:0]  level_even_a, level_odd_a, level_even_b, level_odd_b, deskew_a, deskew_b;
  logic [3:0]  gain_even_a, gain_odd_a, gain_even_b, gain_odd_b, delay_a, delay_b;

  lane_logic u_a (
    .tx_clk_word(tx_clk), .rx_clk_word(rx_clk_a), .reset_n(reset_n), .word_clk(word_clk_a),
    .tx_word(tx_word_a), .rx_word(rx_word_a), .rx_valid(rx_valid_a),
    .reg_addr(reg_addr_a), .reg_wdata(reg_wdata_a), .reg_we(reg_we_a), .reg_rdata(reg_rdata_a),
    .status(status_a), .prbs_errors(prbs_errors_a), .code_errors(code_errors_a),
    .tx_bits(tx_bits_a), .rx_bits(rx_bits_a), .seg_en(seg_en_a), .park(park_a), .rep_park(rep_park_a),
    .ref_level_even(level_even_a), .ref_level_odd(level_odd_a),
    .ref_gain_even(gain_even_a), .ref_gain_odd(gain_odd_a), .rep_delay(delay_a), .deskew(deskew_a)
  );

  lane_logic u_b (
    .tx_clk_word(tx_clk), .rx_clk_word(rx_clk_b), .reset_n(reset_n), .word_clk(word_clk_b),
    .tx_word(tx_word_b), .rx_word(rx_word_b), .rx_valid(rx_valid_b),
    .reg_addr(reg_addr_b), .reg_wdata(reg_wdata_b), .reg_we(reg_we_b), .reg_rdata(reg_rdata_b),
    .status(status_b), .prbs_errors(prbs_errors_b), .code_errors(code_errors_b),
    .tx_bits(tx_bits_b), .rx_bits(rx_bits_b), .seg_en(seg_en_b), .park(park_b), .rep_park(rep_park_b),
    .ref_level_even(level_even_b), .ref_level_odd(level_odd_b),
    .ref_gain_even(gain_even_b), .ref_gain_odd(gain_odd_b), .rep_delay(delay_b), .deskew(deskew_b)
  );

  loop_standin #(.EdgeCode(40), .EyeCode(70), .OffsetEven(0.020), .OffsetOdd(-0.008),
                 .GainError(0.07), .Seed(11)) u_loop_a (
    .tx_clk(tx_clk), .rx_clk(rx_clk_a), .own_bits(tx_bits_a), .far_bits(tx_bits_b),
    .own_park(park_a), .far_park(park_b), .rep_park(rep_park_a),
    .level_even(level_even_a), .level_odd(level_odd_a), .gain_even(gain_even_a), .gain_odd(gain_odd_a),
    .rep_delay(delay_a), .deskew(deskew_a), .rx_bits(rx_bits_a)
  );

  loop_standin #(.OwnLatency(45), .FarLatency(61), .EdgeCode(25), .EyeCode(52), .OffsetEven(-0.015),
                 .OffsetOdd(0.020), .GainError(-0.05), .Seed(23)) u_loop_b (
    .tx_clk(tx_clk), .rx_clk(rx_clk_b), .own_bits(tx_bits_b), .far_bits(tx_bits_a),
    .own_park(park_b), .far_park(park_a), .rep_park(rep_park_b),
    .level_even(level_even_b), .level_odd(level_odd_b), .gain_even(gain_even_b), .gain_odd(gain_odd_b),
    .rep_delay(delay_b), .deskew(deskew_b), .rx_bits(rx_bits_b)
  );

  // ---------------------------------------------------------------------------
  // Register writes and waits

  int failures = 0, cases = 0, flagged_cal = 0;

  task automatic write_a(input logic [3:0] addr, input logic [15:0] data);
    @(negedge word_clk_a);
    reg_addr_a = addr; reg_wdata_a = data; reg_we_a = 1'b1;
    @(negedge word_clk_a);
    reg_we_a = 1'b0;
  endtask

  task automatic write_b(input logic [3:0] addr, input logic [15:0] data);
    @(negedge word_clk_b);
    reg_addr_b = addr; reg_wdata_b = data; reg_we_b = 1'b1;
    @(negedge word_clk_b);
    reg_we_b = 1'b0;
  endtask

  function automatic logic [15:0] ctrl(input logic [1:0] mode, input logic role, input logic train,
                                       input logic idle, input logic wake);
    return {9'd0, 1'b0, wake, idle, train, role, mode};
  endfunction

  task automatic restart();
    reset_n = 1'b0;
    reg_we_a = 1'b0; reg_we_b = 1'b0;
    reg_addr_a = 4'd9; reg_addr_b = 4'd9;
    reg_wdata_a = '0; reg_wdata_b = '0;
    tx_word_a = '0; tx_word_b = '0;
    u_loop_a.replica_error_ps = 3.0;
    u_loop_b.replica_error_ps = -2.0;
    u_loop_a.far_swing = 0.07;
    u_loop_b.far_swing = 0.07;
    u_loop_a.far_never_parks = 0;
    u_loop_b.far_never_parks = 0;
    repeat (8) @(posedge tx_clk);
    reset_n = 1'b1;
    repeat (8) @(posedge tx_clk);
  endtask

  // Wait until both ends are active or in error, at most a number of word clocks
  task automatic wait_settled(input int limit);
    int count = 0;
    while (count < limit && !((status_a[3:0] == 4'd6 || status_a[3:0] == 4'd9)
                              && (status_b[3:0] == 4'd6 || status_b[3:0] == 4'd9))) begin
      @(posedge word_clk_a);
      count++;
      if (count % 8192 == 0) $display("    %0d word clocks, states %0d and %0d", count, status_a[3:0], status_b[3:0]);
    end
  endtask

  // Link controller: end the slot at both ends once both show slot_done in the same slot.
  // STATUS is registered, so the address must rest on it for a clock before a read.
  int       slot_writes, settle_clocks;
  bit [7:0] slots_written;

  task automatic wait_settled_early(input int limit, input bit a_only);
    int count = 0;
    slot_writes = 0;
    slots_written = '0;
    reg_addr_a = 4'd9;
    reg_addr_b = 4'd9;
    repeat (2) @(posedge word_clk_a);
    while (count < limit && !((status_a[3:0] == 4'd6 || status_a[3:0] == 4'd9)
                              && (a_only || status_b[3:0] == 4'd6 || status_b[3:0] == 4'd9))) begin
      @(posedge word_clk_a);
      count++;
      if (reg_rdata_a[10] && reg_rdata_b[10] && reg_rdata_a[13:11] == reg_rdata_b[13:11]) begin
        slot_writes++;
        slots_written[reg_rdata_a[13:11]] = 1'b1;
        fork
          write_a(4'd12, {13'd0, reg_rdata_a[13:11]});
          write_b(4'd12, {13'd0, reg_rdata_b[13:11]});
        join
        reg_addr_a = 4'd9;
        reg_addr_b = 4'd9;
        repeat (4) @(posedge word_clk_a);
        count += 6;
      end
    end
    settle_clocks = count;
  endtask

  // STATUS of both ends, read through the register port
  logic [15:0] word_a, word_b;

  task automatic read_status();
    @(negedge word_clk_a);
    reg_addr_a = 4'd9;
    reg_addr_b = 4'd9;
    repeat (2) @(negedge word_clk_a);
    word_a = reg_rdata_a;
    word_b = reg_rdata_b;
  endtask

  // Start training at both ends, A with role 0 and B with role 1, in coded mode
  task automatic train_both();
    fork
      write_a(4'd0, ctrl(2'd0, 1'b0, 1'b1, 1'b0, 1'b0));
      write_b(4'd0, ctrl(2'd0, 1'b1, 1'b1, 1'b0, 1'b0));
    join
  endtask

  // Codes that the stand-in loop trains to
  function automatic bit trained_codes();
    return deskew_a >= 64 && deskew_a <= 76 && deskew_b >= 46 && deskew_b <= 58
           && delay_a >= 3 && delay_a <= 7 && delay_b >= 8 && delay_b <= 12;
  endfunction

  task automatic report(input string name, input bit ok);
    cases++;
    if (!ok) failures++;
    $display("case %s: %s (A status %h deskew %0d delay %0d level %0d/%0d gain %0d/%0d, B status %h deskew %0d delay %0d level %0d/%0d gain %0d/%0d)",
             name, ok ? "pass" : "MISS", status_a, deskew_a, delay_a, level_even_a, level_odd_a,
             gain_even_a, gain_odd_a, status_b, deskew_b, delay_b, level_even_b, level_odd_b,
             gain_even_b, gain_odd_b);
  endtask

  // Coded words sent from A, counted as received in order at B
  int  sent_count, received_ok, received_bad;
  bit  send_counting = 0;
  logic [15:0] expected_b;

  always @(posedge word_clk_a) begin
    if (send_counting) begin
      tx_word_a <= {2'b00, 2'b00, 16'(sent_count)};
      sent_count <= sent_count + 1;
    end
  end

  always @(posedge word_clk_b) begin
    if (send_counting && rx_valid_b) begin
      if (rx_word_b[19:16] == 4'b0000 && rx_word_b[15:0] == expected_b + 16'd1) received_ok++;
      else if (received_ok > 0) received_bad++;
      expected_b = rx_word_b[15:0];
    end
  end

  // Send 600 counting words from A to B
  task automatic send_coded();
    sent_count = 0; received_ok = 0; received_bad = 0; expected_b = '0;
    send_counting = 1;
    repeat (600) @(posedge word_clk_a);
    send_counting = 0;
  endtask

  // ---------------------------------------------------------------------------
  // Cases

  real wake_start, wake_ns;
  bit  ok;

  initial begin
    // Both ends train and exchange data
    $display("tb_lane_seq: training both ends");
    restart();
    train_both();
    wait_settled(60000);
    ok = status_a == 8'h16 && status_b == 8'h16
         && trained_codes();
    report("train", ok);

    // Coded data from A to B
    $display("tb_lane_seq: coded data");
    send_coded();
    $display("    %0d words sent, %0d in order, %0d out of order, code errors %0d", sent_count,
             received_ok, received_bad, code_errors_b);
    report("coded_data", received_ok > 500 && received_bad == 0 && code_errors_b == 0);

    // PRBS7 both ways
    $display("tb_lane_seq: PRBS7");
    fork
      write_a(4'd0, ctrl(2'd1, 1'b0, 1'b1, 1'b0, 1'b0));
      write_b(4'd0, ctrl(2'd1, 1'b1, 1'b1, 1'b0, 1'b0));
    join
    repeat (100) @(posedge word_clk_a);
    fork
      write_a(4'd10, 16'h0);
      write_b(4'd10, 16'h0);
    join
    repeat (1000) @(posedge word_clk_a);
    $display("    PRBS errors %0d and %0d over 1000 words, checkers locked %b %b", prbs_errors_a, prbs_errors_b,
             u_a.prbs_locked, u_b.prbs_locked);
    report("prbs", prbs_errors_a == 0 && prbs_errors_b == 0 && u_a.prbs_locked && u_b.prbs_locked);

    // Idle and wake keep every code
    $display("tb_lane_seq: idle and wake");
    fork
      write_a(4'd0, ctrl(2'd0, 1'b0, 1'b1, 1'b1, 1'b0));
      write_b(4'd0, ctrl(2'd0, 1'b1, 1'b1, 1'b1, 1'b0));
    join
    repeat (300) @(posedge word_clk_a);
    ok = status_a[3:0] == 4'd7 && status_b[3:0] == 4'd7 && park_a && park_b;
    fork
      write_a(4'd0, ctrl(2'd0, 1'b0, 1'b1, 1'b0, 1'b1));
      write_b(4'd0, ctrl(2'd0, 1'b1, 1'b1, 1'b0, 1'b1));
    join
    wake_start = $realtime;
    while (!(rx_valid_b && rx_word_b[19:18] == 2'b00)) @(posedge word_clk_b);
    wake_ns = ($realtime - wake_start) / 1000.0;
    $display("    first error-free word %0.1f ns after the wake write", wake_ns);
    report("idle_wake", ok && wake_ns <= 40.0 && status_a == 8'h16 && status_b == 8'h16);

    // A far end that never parks: calibration must fail, not settle on its data
    $display("tb_lane_seq: far end never parks");
    restart();
    u_loop_a.far_never_parks = 1;
    train_both();
    wait_settled(60000);
    if (status_a[6]) flagged_cal++;
    report("far_never_parks", status_a[6] && status_a[3:0] == 4'd9);

    // A replica beyond the delay range
    $display("tb_lane_seq: replica out of range");
    restart();
    u_loop_a.replica_error_ps = 16.0;
    train_both();
    wait_settled(60000);
    report("replica_mismatch", status_a[5] && status_a[3:0] == 4'd9);

    // A slot too short for calibration
    $display("tb_lane_seq: time-out");
    restart();
    fork
      begin write_a(4'd8, 16'd1500); write_a(4'd0, ctrl(2'd0, 1'b0, 1'b1, 1'b0, 1'b0)); end
      begin write_b(4'd8, 16'd1500); write_b(4'd0, ctrl(2'd0, 1'b1, 1'b1, 1'b0, 1'b0)); end
    join
    wait_settled(20000);
    if (status_a[6]) flagged_cal++;
    report("timeout", status_a[6] && status_a[3:0] == 4'd9);

    // No far-end eye anywhere in the deskew range
    $display("tb_lane_seq: closed far-end eye");
    restart();
    u_loop_a.far_swing = 0.0;
    train_both();
    wait_settled(60000);
    report("deskew_fail", status_a[7] && status_a[3:0] == 4'd9);

    // Overridden deskew and replica delay are kept, and a pinned phase keeps the delay register
    $display("tb_lane_seq: overrides");
    restart();
    fork
      begin write_a(4'd7, 16'h8000 | 16'd68); write_a(4'd6, 16'h8000 | 16'd5);
            write_a(4'd0, ctrl(2'd0, 1'b0, 1'b1, 1'b0, 1'b0)); end
      begin write_b(4'd7, 16'h8000 | 16'd50); write_b(4'd0, ctrl(2'd0, 1'b1, 1'b1, 1'b0, 1'b0)); end
    join
    wait_settled(60000);
    report("overrides", status_a == 8'h16 && status_b == 8'h16 && deskew_a == 68 && delay_a == 5
                        && deskew_b == 50 && delay_b == 8);

    // B leaves reset half a slot late: it must train or raise a flag
    $display("tb_lane_seq: reset skew of half a slot");
    restart();
    write_a(4'd0, ctrl(2'd0, 1'b0, 1'b1, 1'b0, 1'b0));
    repeat (4096) @(posedge word_clk_b);
    write_b(4'd0, ctrl(2'd0, 1'b1, 1'b1, 1'b0, 1'b0));
    wait_settled(70000);
    ok = (status_a == 8'h16 && status_b == 8'h16) || status_a[7:5] != 0 || status_b[7:5] != 0;
    report("reset_skew", ok);

    // Slots ended by the controller: every slot early, the same codes as the fixed schedule
    $display("tb_lane_seq: slots ended by the controller");
    restart();
    train_both();
    wait_settled_early(60000, 1'b0);
    $display("    settled after %0d word clocks against %0d for six slots, %0d slot ends for slots %b",
             settle_clocks, 6 * 8192, slot_writes, slots_written);
    ok = status_a == 8'h16 && status_b == 8'h16 && slot_writes == 6 && slots_written == 8'h3f
         && settle_clocks < 4 * 8192
         && trained_codes();
    report("early_slots", ok);
    send_coded();
    report("early_slots_data", received_ok > 500 && received_bad == 0 && code_errors_b == 0);

    // A slot end is taken only by an end that is done, in the slot it names
    $display("tb_lane_seq: slot ends ignored");
    restart();
    train_both();
    repeat (8) @(posedge word_clk_a);
    fork
      write_a(4'd12, 16'd0);
      write_b(4'd12, 16'd1);
    join
    repeat (4) @(posedge word_clk_a);
    read_status();
    $display("    STATUS %h and %h after a slot end to A in LATENCY and one naming slot 1 to B", word_a, word_b);
    ok = word_a[13:10] == 4'b0000 && word_a[3:0] == 4'd1 && word_b[13:10] == 4'b0001 && word_b[3:0] == 4'd10;
    write_b(4'd12, 16'd0);
    repeat (4) @(posedge word_clk_a);
    read_status();
    $display("    STATUS %h of B after a slot end naming its slot", word_b);
    report("slot_end_ignored", ok && word_b[13:10] == 4'b0010 && word_b[3:0] == 4'd1);

    // A write naming a slot that has ended is dropped, even at an end that is done
    $display("tb_lane_seq: stale slot end");
    restart();
    train_both();
    reg_addr_a = 4'd9;
    reg_addr_b = 4'd9;
    settle_clocks = 0;
    while (settle_clocks < 9000 && !(reg_rdata_a[10] && reg_rdata_b[10])) begin
      @(posedge word_clk_a);
      settle_clocks++;
    end
    fork
      write_a(4'd12, 16'd0);
      write_b(4'd12, 16'd0);
    join
    repeat (4) @(posedge word_clk_a);
    read_status();
    ok = word_a[13:10] == 4'b0011 && word_a[3:0] == 4'd10 && settle_clocks < 8192;
    write_a(4'd12, 16'd0);
    repeat (4) @(posedge word_clk_a);
    read_status();
    $display("    slot 0 done after %0d word clocks, STATUS %h of A after slot 0 written again in slot 1",
             settle_clocks, word_a);
    report("slot_end_stale", ok && word_a[13:10] == 4'b0011 && word_a[3:0] == 4'd10);

    // A far end that never parks holds slot 0 to its time-out
    $display("tb_lane_seq: far end never parks, slots ended by the controller");
    restart();
    u_loop_a.far_never_parks = 1;
    train_both();
    wait_settled_early(12000, 1'b1);
    $display("    A state %0d after %0d word clocks, %0d slot ends", status_a[3:0], settle_clocks, slot_writes);
    report("early_far_never_parks", status_a[6] && status_a[3:0] == 4'd9 && slot_writes == 0
                                    && settle_clocks >= 8150 && settle_clocks < 8250);

    $display("tb_lane_seq: %0d cases, %0d misses, failed calibration flagged in %0d", cases, failures, flagged_cal);
    if (failures == 0) $display("PASS tb_lane_seq");
    else               $display("FAIL tb_lane_seq");
    $finish;
  end

endmodule
