// Model session: parameters, clocking and register access
#pragma once

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "Vrivduo_model.h"
#include "svdpi.h"
#include "verilated.h"

namespace model {

constexpr double UI_PS = 78.125;
#ifndef MODEL_LANES
#define MODEL_LANES 16
#endif
constexpr int LANES = MODEL_LANES;
constexpr int EYE_OFFSETS = 65;
constexpr int TICKS_PER_WORD_CLOCK = 20;

enum Register {
  CTRL = 0, SEGMENTS = 1, REF_LEVEL_EVEN = 2, REF_LEVEL_ODD = 3, REF_GAIN_EVEN = 4,
  REF_GAIN_ODD = 5, REP_DELAY = 6, DESKEW = 7, TIMEOUT = 8, STATUS = 9, PRBS_ERRORS = 10,
  CODE_ERRORS = 11, SLOT_END = 12
};

enum Mode { CODED = 0, PRBS7 = 1, RAW = 2 };

constexpr int CTRL_ROLE = 1 << 2;
constexpr int CTRL_TRAIN = 1 << 3;
constexpr int CTRL_IDLE = 1 << 4;
constexpr int CTRL_WAKE = 1 << 5;
constexpr int CTRL_SOFT_RESET = 1 << 6;
constexpr int OVERRIDE = 1 << 15;
constexpr int STATUS_SLOT_DONE = 1 << 10;
constexpr int STATUS_SLOT_SHIFT = 11;
constexpr int STATUS_FLAGS = 0xf << 5;

[[noreturn]] inline void fail(const std::string& message) {
  std::fprintf(stderr, "model error: %s\n", message.c_str());
  std::fflush(stdout);
  std::exit(2);
}

struct Eye {
  double lowest_one[EYE_OFFSETS];
  double highest_zero[EYE_OFFSETS];
  int count = 0;
  int errors = 0;
  bool present = false;

  // Height about the trip level at the trained instant, volts
  double height() const { return 2.0 * std::min(lowest_one[EYE_OFFSETS / 2], -highest_zero[EYE_OFFSETS / 2]); }

  bool open_at(int offset) const { return lowest_one[offset] > 0.0 && highest_zero[offset] < 0.0; }

  // Width of the open run that holds the trained instant, and twice its nearer edge, in UI
  double width_ui(bool centred) const {
    int centre = EYE_OFFSETS / 2;
    if (!open_at(centre)) return 0.0;
    int left = centre, right = centre;
    while (left > 0 && open_at(left - 1)) left--;
    while (right < EYE_OFFSETS - 1 && open_at(right + 1)) right++;
    double step = 1.0 / (EYE_OFFSETS / 2);
    if (centred) return 2.0 * std::min(centre - left, right - centre) * step;
    return (right - left) * step;
  }
};

// Event kinds from the model, matching mdl_pkg
constexpr int EVENT_ASSERT_STATE = 1;
constexpr int EVENT_ASSERT_CODE = 2;
constexpr int EVENT_ASSERT_FIFO = 3;
constexpr int EVENT_ASSERT_RING = 4;
constexpr int EVENT_FIRST_RESULT = 10;
constexpr int EVENT_WORD_OK = 10;

struct Event {
  int kind, lane, far_end, value, detail;
  int64_t tick;
};

struct WavePoint {
  int ui, point;
  double line, ref_even, ref_odd;
};

struct Instant {
  int sampler, ui;
  double time_ps;
};

struct State {
  std::map<std::string, std::vector<double>> params;
  std::map<std::string, std::string> sources;
  std::string corner = "unknown";
  std::vector<std::mt19937_64> streams;
  std::normal_distribution<double> normal{0.0, 1.0};
  uint64_t seed = 1;
  Eye eyes[LANES][2][2];
  std::vector<Event> events;
  std::vector<WavePoint> waves;
  std::vector<Instant> instants;
  int64_t tick = 0;
};

inline State& state() {
  static State instance;
  return instance;
}

// Read "key value ..." lines; "source BLOCK ORIGIN" and "corner NAME" are kept apart
inline void load_params(const std::string& path) {
  std::ifstream file(path);
  if (!file) fail("cannot read parameter file " + path);
  std::string line;
  int number = 0;
  while (std::getline(file, line)) {
    number++;
    auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream words(line);
    std::string key;
    if (!(words >> key)) continue;
    if (key == "source") {
      std::string block, origin;
      if (!(words >> block >> origin)) fail(path + ":" + std::to_string(number) + ": bad source line");
      state().sources[block] = origin;
      continue;
    }
    if (key == "corner") {
      if (!(words >> state().corner)) fail(path + ":" + std::to_string(number) + ": bad corner line");
      continue;
    }
    std::vector<double> values;
    std::string word;
    while (words >> word) {
      char* end = nullptr;
      double value = std::strtod(word.c_str(), &end);
      if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
        fail(path + ":" + std::to_string(number) + ": not a number: " + word);
      values.push_back(value);
    }
    if (values.empty()) fail(path + ":" + std::to_string(number) + ": no value for " + key);
    state().params[key] = values;
  }
}

inline void set_param(const std::string& key, std::vector<double> values) { state().params[key] = values; }

inline std::string end_key(const std::string& key, int lane, int far_end) {
  return key + "@" + std::to_string(lane) + (far_end ? "f" : "n");
}

inline const std::vector<double>& find_param(const std::string& key, int lane, int far_end) {
  auto& params = state().params;
  for (const std::string& name : {end_key(key, lane, far_end), key + "@" + (far_end ? "f" : "n"), key}) {
    auto found = params.find(name);
    if (found != params.end()) return found->second;
  }
  fail("missing parameter " + key + " for lane " + std::to_string(lane) + (far_end ? " far" : " near"));
}

// Run-specific parameters that a parameter file does not carry
inline void set_run_defaults(uint64_t seed) {
  State& s = state();
  s.seed = seed;
  std::mt19937_64 random(seed);
  std::uniform_real_distribution<double> phase(0.0, UI_PS);
  for (int lane = 0; lane < LANES; lane++) {
    set_param(end_key("launch_phase_ps", lane, 0), {0.0});
    set_param(end_key("launch_phase_ps", lane, 1), {phase(random)});
    for (int far_end = 0; far_end < 2; far_end++) {
      set_param(end_key("word_phase_ui", lane, far_end), {double(random() % 10)});
      set_param(end_key("rx_phase_cycles", lane, far_end), {double(random() % 5)});
    }
  }
  for (const char* key : {"pattern_order", "pattern_seed"})
    if (!s.params.count(key)) set_param(key, {0.0});
  if (!s.params.count("wave_lane")) set_param("wave_lane", {-1.0});
  s.streams.clear();
  for (int stream = 0; stream < 128; stream++) s.streams.emplace_back(seed * 1000003ULL + stream);
}

class Session {
 public:
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vrivduo_model> top;

  Session(int argc = 0, char** argv = nullptr) {
    context = std::make_unique<VerilatedContext>();
    if (argc > 0) context->commandArgs(argc, argv);
    top = std::make_unique<Vrivduo_model>(context.get());
    top->clk_ui = 0;
    top->measure = 0;
    top->word_arm = 0;
    top->reset_n_near = 0;
    top->reset_n_far = 0;
    top->reg_we_near = 0;
    top->reg_we_far = 0;
    top->reg_all = 0;
    top->eval();
  }

  ~Session() { top->final(); }

  int64_t tick() const { return state().tick; }
  double time_ns() const { return state().tick * UI_PS * 1e-3; }

  // One UI: inputs change while the clock is low
  void step(int64_t count = 1) {
    for (int64_t index = 0; index < count; index++) {
      top->clk_ui = 1;
      top->eval();
      state().tick++;
      top->clk_ui = 0;
      top->eval();
    }
  }

  void reset(uint32_t near_mask, uint32_t far_mask) {
    top->reset_n_near &= ~near_mask;
    top->reset_n_far &= ~far_mask;
    step(40);
  }

  // The logic's reset synchronisers need a few word clocks before a write is taken
  void release(uint32_t near_mask, uint32_t far_mask) {
    top->reset_n_near |= near_mask;
    top->reset_n_far |= far_mask;
    step(10 * TICKS_PER_WORD_CLOCK);
  }

  // Hold the write for one word clock, so every end sees exactly one edge
  void write(int lane, bool near_end, bool far_end, int address, int data) {
    write_pair(lane, near_end, far_end, address, data, data);
  }

  // Both ends in the same word clock, as the link controller writes train and soft reset
  void write_pair(int lane, bool near_end, bool far_end, int address, int near_data, int far_data) {
    top->reg_all = lane < 0;
    top->reg_lane = lane < 0 ? 0 : lane;
    top->reg_addr = address;
    top->reg_wdata_near = near_data;
    top->reg_wdata_far = far_data;
    top->reg_we_near = near_end;
    top->reg_we_far = far_end;
    step(TICKS_PER_WORD_CLOCK);
    top->reg_we_near = 0;
    top->reg_we_far = 0;
    top->reg_all = 0;
    step(2 * TICKS_PER_WORD_CLOCK);
  }

  int read(int lane, bool far_end, int address) {
    top->reg_lane = lane;
    top->reg_addr = address;
    step(3 * TICKS_PER_WORD_CLOCK);
    return far_end ? top->reg_rdata_far : top->reg_rdata_near;
  }

  // Link controller: end the present slot of every lane in `lanes` once both ends of each lane
  // still training are done in one slot, all lanes together, so that a calibrating end finds its
  // neighbours in the same slot as in the fixed schedule. A lane with a flagged end no longer
  // holds the others, and its other end leaves with them whenever it is done in that slot.
  // STATUS is registered, so a read needs two word clocks at its address after another access.
  int end_slots(uint32_t lanes) {
    if (top->reg_addr != STATUS) {
      top->reg_addr = STATUS;
      status_ready_ = tick() + 2 * TICKS_PER_WORD_CLOCK;
    }
    if (tick() < status_ready_) return 0;

    // Read both ends of every lane
    int words[LANES][2] = {};
    for (int lane = 0; lane < LANES; lane++) {
      if (!(lanes >> lane & 1)) continue;
      top->reg_lane = lane;
      top->eval();
      words[lane][0] = top->reg_rdata_near;
      words[lane][1] = top->reg_rdata_far;
    }

    // Check that every lane still training is done in one slot
    int slot = -1;
    for (int lane = 0; lane < LANES; lane++) {
      if (!(lanes >> lane & 1)) continue;
      int near_word = words[lane][0], far_word = words[lane][1];
      if ((near_word | far_word) & STATUS_FLAGS) continue;
      if (!in_slot(near_word) && !in_slot(far_word)) continue;
      if (!slot_done(near_word) || !slot_done(far_word) || slot_of(near_word) != slot_of(far_word)) return 0;
      if (slot >= 0 && slot_of(near_word) != slot) return 0;
      slot = slot_of(near_word);
    }
    if (slot < 0) return 0;

    // Pick every unflagged end that is done in that slot
    uint32_t near_ends = 0, far_ends = 0;
    for (int lane = 0; lane < LANES; lane++) {
      if (!(lanes >> lane & 1)) continue;
      for (int far_end = 0; far_end < 2; far_end++) {
        int word = words[lane][far_end];
        if ((word & STATUS_FLAGS) || !slot_done(word) || slot_of(word) != slot) continue;
        (far_end ? far_ends : near_ends) |= 1u << lane;
      }
    }

    // Write both ends of a lane in the same word clock, every lane at once where all are picked
    const uint32_t all = (1u << LANES) - 1;
    const bool whole = near_ends == all && far_ends == all;
    top->reg_addr = SLOT_END;
    top->reg_wdata_near = slot;
    top->reg_wdata_far = slot;
    for (int lane = 0; lane < LANES; lane++) {
      if (!((near_ends | far_ends) >> lane & 1)) continue;
      top->reg_all = whole;
      top->reg_lane = lane;
      top->reg_we_near = near_ends >> lane & 1;
      top->reg_we_far = far_ends >> lane & 1;
      step(TICKS_PER_WORD_CLOCK);
      if (whole) break;
    }
    top->reg_we_near = 0;
    top->reg_we_far = 0;
    top->reg_all = 0;

    // STATUS shows the new slot three word clocks after the write
    top->reg_addr = STATUS;
    status_ready_ = tick() + 4 * TICKS_PER_WORD_CLOCK;
    slot_ends_++;
    return 1;
  }

  int slot_ends() const { return slot_ends_; }

  int status(int lane, bool far_end) const {
    return (status_word(far_end) >> (8 * lane)) & 0xff;
  }

#if MODEL_LANES > 8
  unsigned __int128 status_word(bool far_end) const {
    const auto& word = far_end ? top->status_far : top->status_near;
    unsigned __int128 value = 0;
    for (int index = 3; index >= 0; index--) value = (value << 32) | word[index];
    return value;
  }
#else
  uint64_t status_word(bool far_end) const { return far_end ? top->status_far : top->status_near; }
#endif

  static int state_of(int status) { return status & 0xf; }
  static bool trained(int status) { return status & 0x10; }
  static bool replica_mismatch(int status) { return status & 0x20; }
  static bool cal_fail(int status) { return status & 0x40; }
  static bool other_fail(int status) { return status & 0x80; }
  static bool slot_done(int word) { return word & STATUS_SLOT_DONE; }
  static int slot_of(int word) { return (word >> STATUS_SLOT_SHIFT) & 7; }
  static bool in_slot(int word) {
    int state = word & 0xf;
    return (state >= 1 && state <= 5) || state == 10;
  }

  struct Codes {
    int segments, level_even, level_odd, gain_even, gain_odd, rep_delay, deskew;
  };

  Codes codes(int lane, bool far_end) {
    top->reg_lane = lane;
    top->eval();
    uint64_t word = far_end ? top->codes_far : top->codes_near;
    Codes result;
    result.deskew = word & 0x7f;
    result.rep_delay = (word >> 8) & 0xf;
    result.gain_odd = (word >> 12) & 0xf;
    result.gain_even = (word >> 16) & 0xf;
    result.level_odd = (word >> 20) & 0x7f;
    result.level_even = (word >> 28) & 0x7f;
    result.segments = int((word >> 35) & 0x1f);
    return result;
  }

 private:
  int64_t status_ready_ = 0;
  int slot_ends_ = 0;
};

}  // namespace model
