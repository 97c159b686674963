// Digital stand-in for the analog loop of one lane end
`timescale 1ps/1ps

module loop_standin #(
  parameter int    OwnLatency  = 37,
  parameter int    FarLatency  = 53,
  parameter int    EdgeCode    = 40,
  parameter int    EyeCode     = 70,
  parameter real   OffsetEven  = 0.020,
  parameter real   OffsetOdd   = -0.008,
  parameter real   GainError   = 0.07,
  parameter int    Seed        = 1
) (
  input  logic       tx_clk,
  input  logic       rx_clk,
  input  logic [9:0] own_bits,
  input  logic [9:0] far_bits,
  input  logic       own_park,
  input  logic       far_park,
  input  logic       rep_park,
  input  logic [6:0] level_even, level_odd,
  input  logic [3:0] gain_even, gain_odd,
  input  logic [3:0] rep_delay,
  input  logic [6:0] deskew,
  output logic [9:0] rx_bits
);

  // Case controls, set by the testbench
  real replica_error_ps = 0.0;
  real far_swing        = 0.07;
  bit  far_never_parks  = 0;

  localparam int Depth = 4096;

  logic own_q [Depth], far_q [Depth], own_parked_q [Depth], rep_parked_q [Depth], far_parked_q [Depth];
  int   tx_cycle = 0, rx_cycle = 0, seed = Seed;

  // Record both line streams, bit 0 of each word first
  always @(negedge tx_clk) begin
    for (int j = 0; j < 10; j++) begin
      own_q[(tx_cycle * 10 + j) % Depth]        = own_bits[j];
      far_q[(tx_cycle * 10 + j) % Depth]        = far_bits[j];
      own_parked_q[(tx_cycle * 10 + j) % Depth] = own_park;
      rep_parked_q[(tx_cycle * 10 + j) % Depth] = own_park || rep_park;
      far_parked_q[(tx_cycle * 10 + j) % Depth] = far_park;
    end
    tx_cycle++;
  end

  function automatic real ramp(real t);
    real s = 0.5 + t / 30.0;
    return s < 0.0 ? 0.0 : (s > 1.0 ? 1.0 : s);
  endfunction

  function automatic real level_at(int index, real t);
    real earlier = own_q[(index - 1) % Depth];
    real later   = own_q[index % Depth];
    return earlier + (later - earlier) * ramp(t);
  endfunction

  // One sampled bit: line minus reference plus far-end data and noise
  function automatic logic sample(int n);
    int  index, shift;
    real t, own_level, rep_level, line, reference, gain, far_term, eye, noise;
    logic odd = n % 2;

    t     = real'(int'(deskew) - EdgeCode);
    shift = (t >= 39.0) ? 1 : 0;
    t     = t - 78.0 * shift;
    index = n - OwnLatency + shift + Depth;

    own_level = own_parked_q[index % Depth] ? 0.5 : level_at(index, t);
    rep_level = rep_parked_q[index % Depth] ? 0.5
                : level_at(index, t - (real'(int'(rep_delay)) - 8.0) - replica_error_ps);
    line = 0.175 + 0.35 * own_level;

    gain = (1.0 + GainError) * (1.0 + (real'(int'(odd ? gain_odd : gain_even)) - 8.0) * 0.02);
    reference = 0.35 + gain * 0.35 * (rep_level - 0.5)
                + (real'(int'(odd ? level_odd : level_even)) - 64.0) * 0.004
                + (odd ? OffsetOdd : OffsetEven);

    eye = 1.0 - ((int'(deskew) > EyeCode) ? (int'(deskew) - EyeCode) : (EyeCode - int'(deskew))) / 30.0;
    if (eye < 0.0) eye = 0.0;
    if (far_never_parks) begin
      far_term = far_swing * eye * ($random(seed) % 2 == 0 ? 1.0 : -1.0);
    end else if (far_parked_q[(n - FarLatency + Depth) % Depth]) begin
      far_term = 0.0;
    end else begin
      far_term = far_swing * eye * (far_q[(n - FarLatency + Depth) % Depth] ? 1.0 : -1.0);
    end

    noise = real'($dist_normal(seed, 0, 1500)) * 1.0e-6;
    return (line - reference + far_term + noise) > 0.0;
  endfunction

  always @(posedge rx_clk) begin
    logic [9:0] bits;
    for (int j = 0; j < 10; j++) bits[j] = (rx_cycle > 8) ? sample(rx_cycle * 10 + j) : 1'b0;
    rx_bits <= #20 bits;
    rx_cycle++;
  end

endmodule
