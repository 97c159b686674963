// Calls from the model into the harness
#include "session.h"

using namespace model;

extern "C" double model_param(const char* key, int lane, int far_end, int index) {
  const auto& values = find_param(key, lane, far_end);
  if (index < 0 || index >= int(values.size()))
    fail(std::string("parameter ") + key + " has no index " + std::to_string(index));
  return values[index];
}

extern "C" int model_param_size(const char* key, int lane, int far_end) {
  return int(find_param(key, lane, far_end).size());
}

extern "C" double model_gauss(int stream) {
  State& s = state();
  if (stream < 0 || stream >= int(s.streams.size())) fail("no noise stream " + std::to_string(stream));
  return s.normal(s.streams[stream]);
}

extern "C" void model_eye(int lane, int far_end, int sampler, int offset, double lowest_one,
                          double highest_zero, int count, int errors) {
  if (lane < 0 || lane >= LANES || offset < 0 || offset >= EYE_OFFSETS) fail("eye report out of range");
  Eye& eye = state().eyes[lane][far_end & 1][sampler & 1];
  eye.lowest_one[offset] = lowest_one;
  eye.highest_zero[offset] = highest_zero;
  eye.count = count;
  eye.errors = errors;
  eye.present = true;
}

extern "C" void model_wave(int lane, int far_end, int ui, int point, double line, double ref_even,
                           double ref_odd) {
  state().waves.push_back({ui, point, line, ref_even, ref_odd});
}

extern "C" void model_instant(int lane, int far_end, int sampler, int ui, double time_ps) {
  state().instants.push_back({sampler, ui, time_ps});
}

extern "C" void model_event(int kind, int lane, int far_end, int value, int detail) {
  state().events.push_back({kind, lane, far_end, value, detail, state().tick});
}
