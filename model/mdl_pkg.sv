// Model constants and harness calls
package mdl_pkg;

  localparam real UI_PS = 78.125;
  localparam int POINTS = 16;
  localparam real DT_PS = UI_PS / POINTS;
  localparam int MEMORY_UI = 16;
  localparam int STEP_POINTS = (MEMORY_UI + 1) * POINTS;
  localparam int RING_UI = 32;
  localparam int RING_POINTS = RING_UI * POINTS;
  localparam int SAMPLE_LAG_UI = 12;
  localparam int EYE_OFFSETS = 65;

  // Voc codes of a driver in one UI
  localparam logic [1:0] LEVEL_LOW = 2'd0;
  localparam logic [1:0] LEVEL_HIGH = 2'd1;
  localparam logic [1:0] LEVEL_PARK = 2'd2;

  // Events sent to the harness
  localparam int EVENT_ASSERT_STATE = 1;
  localparam int EVENT_ASSERT_CODE = 2;
  localparam int EVENT_ASSERT_FIFO = 3;
  localparam int EVENT_ASSERT_RING = 4;
  localparam int EVENT_WORD_OK = 10;

  // Parameters by name, with per-lane and per-end overrides
  import "DPI-C" function real model_param(input string key, input int lane, input int far_end,
                                           input int index);
  import "DPI-C" function int model_param_size(input string key, input int lane, input int far_end);

  // Seeded Gaussian stream, one per lane end
  import "DPI-C" function real model_gauss(input int stream);

  // Results and assertion reports
  import "DPI-C" function void model_eye(input int lane, input int far_end, input int sampler,
                                         input int offset, input real lowest_one,
                                         input real highest_zero, input int count, input int errors);
  // Waveform and sampling instants of the measured lane's near end, model time in ps
  import "DPI-C" function void model_wave(input int lane, input int far_end, input int ui, input int point,
                                          input real line, input real ref_even, input real ref_odd);
  import "DPI-C" function void model_instant(input int lane, input int far_end, input int sampler, input int ui,
                                             input real time_ps);

  import "DPI-C" function void model_event(input int kind, input int lane, input int far_end,
                                           input int value, input int detail);

endpackage
