// Lane register block

module regs (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic [3:0]  addr_i,
  input  logic [15:0] wdata_i,
  input  logic        we_i,
  output logic [15:0] rdata_o,

  // Control
  output logic [1:0]  mode_o,
  output logic        role_o,
  output logic        train_o,
  output logic        idle_o,
  output logic        wake_o,
  output logic        soft_reset_o,
  output logic [4:0]  segments_o,
  output logic [15:0] timeout_o,
  output logic        end_slot_o,
  output logic [2:0]  end_slot_number_o,

  // Code overrides
  output logic [6:0]  ref_level_even_o, ref_level_odd_o,
  output logic [3:0]  ref_gain_even_o, ref_gain_odd_o,
  output logic [3:0]  rep_delay_o,
  output logic [6:0]  deskew_o,
  output logic [5:0]  override_o,

  // Codes in use, read back
  input  logic [6:0]  ref_level_even_i, ref_level_odd_i,
  input  logic [3:0]  ref_gain_even_i, ref_gain_odd_i,
  input  logic [3:0]  rep_delay_i,
  input  logic [6:0]  deskew_i,

  input  logic [13:0] status_i,
  input  logic [4:0]  prbs_errors_i,
  input  logic [1:0]  code_errors_i,
  output logic [15:0] prbs_errors_o,
  output logic [15:0] code_errors_o
);

  typedef enum logic [3:0] {
    AddrCtrl         = 4'd0,
    AddrSegments     = 4'd1,
    AddrRefLevelEven = 4'd2,
    AddrRefLevelOdd  = 4'd3,
    AddrRefGainEven  = 4'd4,
    AddrRefGainOdd   = 4'd5,
    AddrRepDelay     = 4'd6,
    AddrDeskew       = 4'd7,
    AddrTimeout      = 4'd8,
    AddrStatus       = 4'd9,
    AddrPrbsErrors   = 4'd10,
    AddrCodeErrors   = 4'd11,
    AddrSlotEnd      = 4'd12
  } reg_addr_e;

  logic [4:0]  ctrl_q;
  logic        wake_q, soft_reset_q, end_slot_q;
  logic [2:0]  end_number_q;
  logic [4:0]  segments_q;
  logic [15:0] timeout_q;
  logic [6:0]  level_even_q, level_odd_q, deskew_q;
  logic [3:0]  gain_even_q, gain_odd_q, delay_q;
  logic [5:0]  override_q;
  logic [15:0] prbs_errors_q, code_errors_q, rdata_q;
  logic [4:0]  prbs_step_q;
  logic [1:0]  code_step_q;
  logic        write_ctrl;

  assign write_ctrl = we_i && addr_i == AddrCtrl;

  // Writes
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_q       <= '0;
      wake_q       <= 1'b0;
      soft_reset_q <= 1'b0;
      end_slot_q   <= 1'b0;
      end_number_q <= '0;
      segments_q   <= 5'd14;
      timeout_q    <= 16'd8192;
      level_even_q <= 7'd64;
      level_odd_q  <= 7'd64;
      gain_even_q  <= 4'd8;
      gain_odd_q   <= 4'd8;
      delay_q      <= 4'd8;
      deskew_q     <= 7'd64;
      override_q   <= '0;
    end else begin
      wake_q       <= write_ctrl && wdata_i[5];
      soft_reset_q <= write_ctrl && wdata_i[6];
      end_slot_q   <= we_i && addr_i == AddrSlotEnd;
      if (we_i) begin
        case (addr_i)
          AddrCtrl:         ctrl_q <= wdata_i[4:0];
          AddrSegments:     segments_q <= wdata_i[4:0];
          AddrRefLevelEven: {override_q[0], level_even_q} <= {wdata_i[15], wdata_i[6:0]};
          AddrRefLevelOdd:  {override_q[1], level_odd_q} <= {wdata_i[15], wdata_i[6:0]};
          AddrRefGainEven:  {override_q[2], gain_even_q} <= {wdata_i[15], wdata_i[3:0]};
          AddrRefGainOdd:   {override_q[3], gain_odd_q} <= {wdata_i[15], wdata_i[3:0]};
          AddrRepDelay:     {override_q[4], delay_q} <= {wdata_i[15], wdata_i[3:0]};
          AddrDeskew:       {override_q[5], deskew_q} <= {wdata_i[15], wdata_i[6:0]};
          AddrTimeout:      timeout_q <= wdata_i;
          AddrSlotEnd:      end_number_q <= wdata_i[2:0];
          default: ;
        endcase
      end
    end
  end

  // Saturating error counts, cleared by a write. The increments are registered
  // first to keep the checkers' adders out of the counters' paths.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      prbs_step_q   <= '0;
      code_step_q   <= '0;
      prbs_errors_q <= '0;
      code_errors_q <= '0;
    end else begin
      prbs_step_q <= prbs_errors_i;
      code_step_q <= code_errors_i;
      if (we_i && addr_i == AddrPrbsErrors) begin
        prbs_errors_q <= '0;
      end else if (prbs_errors_q > 16'hffff - 16'(prbs_step_q)) begin
        prbs_errors_q <= 16'hffff;
      end else begin
        prbs_errors_q <= prbs_errors_q + 16'(prbs_step_q);
      end
      if (we_i && addr_i == AddrCodeErrors) begin
        code_errors_q <= '0;
      end else if (code_errors_q > 16'hffff - 16'(code_step_q)) begin
        code_errors_q <= 16'hffff;
      end else begin
        code_errors_q <= code_errors_q + 16'(code_step_q);
      end
    end
  end

  // Registered read, one clock after the address
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= '0;
    end else begin
      case (addr_i)
        AddrCtrl:         rdata_q <= {11'd0, ctrl_q};
        AddrSegments:     rdata_q <= {11'd0, segments_q};
        AddrRefLevelEven: rdata_q <= {override_q[0], 8'd0, ref_level_even_i};
        AddrRefLevelOdd:  rdata_q <= {override_q[1], 8'd0, ref_level_odd_i};
        AddrRefGainEven:  rdata_q <= {override_q[2], 11'd0, ref_gain_even_i};
        AddrRefGainOdd:   rdata_q <= {override_q[3], 11'd0, ref_gain_odd_i};
        AddrRepDelay:     rdata_q <= {override_q[4], 11'd0, rep_delay_i};
        AddrDeskew:       rdata_q <= {override_q[5], 8'd0, deskew_i};
        AddrTimeout:      rdata_q <= timeout_q;
        AddrStatus:       rdata_q <= {2'd0, status_i};
        AddrPrbsErrors:   rdata_q <= prbs_errors_q;
        AddrCodeErrors:   rdata_q <= code_errors_q;
        default:          rdata_q <= '0;
      endcase
    end
  end

  assign rdata_o           = rdata_q;
  assign mode_o            = ctrl_q[1:0];
  assign role_o            = ctrl_q[2];
  assign train_o           = ctrl_q[3];
  assign idle_o            = ctrl_q[4];
  assign wake_o            = wake_q;
  assign soft_reset_o      = soft_reset_q;
  assign end_slot_o        = end_slot_q;
  assign end_slot_number_o = end_number_q;
  assign segments_o        = segments_q;
  assign timeout_o         = timeout_q;
  assign ref_level_even_o  = level_even_q;
  assign ref_level_odd_o   = level_odd_q;
  assign ref_gain_even_o   = gain_even_q;
  assign ref_gain_odd_o    = gain_odd_q;
  assign rep_delay_o       = delay_q;
  assign deskew_o          = deskew_q;
  assign override_o        = override_q;
  assign prbs_errors_o     = prbs_errors_q;
  assign code_errors_o     = code_errors_q;

endmodule
