// Sixteen lanes and the forwarded clock
module rivduo_model
  import mdl_pkg::*;
#(
  parameter int LANES = 16
) (
  input  logic                  clk_ui,
  input  logic                  measure,
  input  logic                  word_arm,
  input  logic [LANES-1:0]      reset_n_near,
  input  logic [LANES-1:0]      reset_n_far,

  // register port of every end, one lane at a time or all at once
  input  logic [3:0]            reg_lane,
  input  logic                  reg_all,
  input  logic [3:0]            reg_addr,
  input  logic [15:0]           reg_wdata_near,
  input  logic [15:0]           reg_wdata_far,
  input  logic                  reg_we_near,
  input  logic                  reg_we_far,
  output logic [15:0]           reg_rdata_near,
  output logic [15:0]           reg_rdata_far,

  // selected lane
  output logic [15:0]           prbs_errors_near,
  output logic [15:0]           prbs_errors_far,
  output logic [15:0]           word_errors_near,
  output logic [15:0]           word_errors_far,
  output logic [47:0]           codes_near,
  output logic [47:0]           codes_far,
  output logic [6:0]            latency_misses_near,
  output logic [6:0]            latency_misses_far,
  output logic [7:0]            latency_bits_near,
  output logic [7:0]            latency_bits_far,

  // every lane
  output logic [LANES*8-1:0]    status_near,
  output logic [LANES*8-1:0]    status_far,
  output logic [LANES-1:0]      rx_valid_near,
  output logic [LANES-1:0]      rx_valid_far
);

  logic [127:0] launch [LANES];
  logic [31:0]  rdata [LANES];
  logic [15:0]  status [LANES];
  logic [1:0]   valid [LANES];
  logic [31:0]  prbs_errors [LANES];
  logic [31:0]  word_errors [LANES];
  logic [95:0]  codes [LANES];
  logic [13:0]  latency_misses [LANES];
  logic [15:0]  latency_bits [LANES];

  for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
    logic [127:0] left_launch, right_launch;
    logic [1:0] we;

    // Neighbours are the adjacent lanes, at the same end
    if (lane > 0) assign left_launch = launch[lane - 1];
    else assign left_launch = {$realtobits(0.0), $realtobits(0.0)};
    if (lane < LANES - 1) assign right_launch = launch[lane + 1];
    else assign right_launch = {$realtobits(0.0), $realtobits(0.0)};

    assign we[0] = reg_we_near && (reg_all || reg_lane == 4'(lane));
    assign we[1] = reg_we_far && (reg_all || reg_lane == 4'(lane));

    mdl_lane u_lane (
      .clk_ui, .lane_index(lane), .has_left(lane > 0), .has_right(lane < LANES - 1), .measure, .word_arm,
      .reset_n({reset_n_far[lane], reset_n_near[lane]}),
      .reg_addr, .reg_wdata({reg_wdata_far, reg_wdata_near}), .reg_we(we),
      .reg_rdata(rdata[lane]), .status(status[lane]), .rx_valid(valid[lane]),
      .prbs_errors(prbs_errors[lane]), .word_errors(word_errors[lane]), .codes(codes[lane]),
      .latency_misses(latency_misses[lane]), .latency_bits(latency_bits[lane]),
      .launch(launch[lane]), .left_launch, .right_launch
    );

    assign status_near[lane*8 +: 8] = status[lane][7:0];
    assign status_far[lane*8 +: 8] = status[lane][15:8];
    assign rx_valid_near[lane] = valid[lane][0];
    assign rx_valid_far[lane] = valid[lane][1];
  end

  assign reg_rdata_near = rdata[reg_lane][15:0];
  assign reg_rdata_far = rdata[reg_lane][31:16];
  assign prbs_errors_near = prbs_errors[reg_lane][15:0];
  assign prbs_errors_far = prbs_errors[reg_lane][31:16];
  assign word_errors_near = word_errors[reg_lane][15:0];
  assign word_errors_far = word_errors[reg_lane][31:16];
  assign codes_near = codes[reg_lane][47:0];
  assign codes_far = codes[reg_lane][95:48];
  assign latency_misses_near = latency_misses[reg_lane][6:0];
  assign latency_misses_far = latency_misses[reg_lane][13:7];
  assign latency_bits_near = latency_bits[reg_lane][7:0];
  assign latency_bits_far = latency_bits[reg_lane][15:8];

endmodule
