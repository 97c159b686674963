// Sixteen-lane model run
#include <algorithm>
#include <cstring>
#include <ctime>
#include <set>

#include "session.h"

using namespace model;

namespace {

struct Options {
  std::vector<std::string> params;
  std::vector<std::string> sets;
  uint64_t seed = 1;
  double skew_ps = 0.0;
  double train_limit_us = 100.0;
  int prbs_words = 2000;
  bool wake = true;
  bool fixed_slots = false;
  std::string codes_out;
  std::string eye_codes;
  std::string trace;
  std::string wave_out;
  int eye_bits = 4000;
  int timeout_words = 0;
};

[[noreturn]] void usage(const char* message) {
  std::fprintf(stderr, "harness: %s\n", message);
  std::fprintf(stderr,
               "usage: harness --params FILE [--params FILE] [--set KEY=V[,V]] [--seed N] [--skew PS]\n"
               "               [--train-limit-us US] [--prbs-words N] [--no-wake] [--codes-out FILE]\n"
               "               [--timeout WORDS] [--fixed-slots] [--eye-codes FILE --eye-bits N] [--trace FILE]\n"
               "               [--eye-codes FILE --wave-out FILE]\n");
  std::exit(2);
}

Options parse(int argc, char** argv) {
  Options options;
  for (int index = 1; index < argc; index++) {
    std::string word = argv[index];
    auto value = [&]() -> std::string {
      if (index + 1 >= argc) usage(("no value for " + word).c_str());
      return argv[++index];
    };
    if (word == "--params") options.params.push_back(value());
    else if (word == "--set") options.sets.push_back(value());
    else if (word == "--seed") options.seed = std::stoull(value());
    else if (word == "--skew") options.skew_ps = std::stod(value());
    else if (word == "--train-limit-us") options.train_limit_us = std::stod(value());
    else if (word == "--prbs-words") options.prbs_words = std::stoi(value());
    else if (word == "--no-wake") options.wake = false;
    else if (word == "--fixed-slots") options.fixed_slots = true;
    else if (word == "--codes-out") options.codes_out = value();
    else if (word == "--eye-codes") options.eye_codes = value();
    else if (word == "--eye-bits") options.eye_bits = std::stoi(value());
    else if (word == "--timeout") options.timeout_words = std::stoi(value());
    else if (word == "--trace") options.trace = value();
    else if (word == "--wave-out") options.wave_out = value();
    else if (word.rfind("+", 0) == 0) continue;
    else usage(("unknown option " + word).c_str());
  }
  if (options.params.empty()) usage("no parameter file");
  return options;
}

void apply_set(const std::string& text) {
  auto equal = text.find('=');
  if (equal == std::string::npos) usage(("bad --set " + text).c_str());
  std::vector<double> values;
  std::stringstream list(text.substr(equal + 1));
  std::string item;
  while (std::getline(list, item, ',')) {
    char* end = nullptr;
    double number = std::strtod(item.c_str(), &end);
    if (end == item.c_str() || *end != '\0') usage(("bad number in --set " + text).c_str());
    values.push_back(number);
  }
  set_param(text.substr(0, equal), values);
}

void figure(const std::string& name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

std::map<std::string, double> read_key_values(const std::string& path) {
  std::ifstream file(path);
  if (!file) fail("cannot read " + path);
  std::map<std::string, double> values;
  std::string line;
  while (std::getline(file, line)) {
    auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    auto equal = line.find('=');
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    if (equal == std::string::npos) fail(path + ": not key = value: " + line);
    std::string key = line.substr(0, equal);
    key.erase(key.find_last_not_of(" \t") + 1);
    key.erase(0, key.find_first_not_of(" \t"));
    values[key] = std::stod(line.substr(equal + 1));
  }
  return values;
}

int count_assertions() {
  int count = 0;
  for (const auto& event : state().events)
    if (event.kind < EVENT_FIRST_RESULT) count++;
  return count;
}

// Trip level of a sampler at the middle of its two common modes, volts
double trip_of(int sampler) {
  return 0.5e-3 * (find_param("sa_offset_low_mv", 0, 0)[sampler] + find_param("sa_offset_high_mv", 0, 0)[sampler]);
}

void write_codes(Session& session, const std::string& path) {
  Session::Codes codes = session.codes(0, false);
  std::ofstream file(path);
  if (!file) fail("cannot write " + path);
  bool json = path.size() > 5 && path.substr(path.size() - 5) == ".json";
  std::vector<std::pair<std::string, double>> items = {
      {"segments", double(codes.segments)}, {"park", 0}, {"rep_park", 0},
      {"rep_delay", double(codes.rep_delay)}, {"ref_level_even", double(codes.level_even)},
      {"ref_gain_even", double(codes.gain_even)}, {"ref_level_odd", double(codes.level_odd)},
      {"ref_gain_odd", double(codes.gain_odd)}, {"deskew", double(codes.deskew)},
      {"trip_even_v", trip_of(0)}, {"trip_odd_v", trip_of(1)},
      {"far_phase_ps", find_param("launch_phase_ps", 0, 1)[0]}, {"vdd", find_param("vdd", 0, 0)[0]}};
  if (json) file << "{\n";
  for (size_t index = 0; index < items.size(); index++) {
    if (json)
      file << "  \"" << items[index].first << "\": " << items[index].second << (index + 1 < items.size() ? ",\n" : "\n");
    else
      file << items[index].first << " = " << items[index].second << "\n";
  }
  if (json) file << "}\n";
  std::printf("model: lane 0 codes written to %s\n", path.c_str());
}

// Eye of every lane's near-end samplers after a measurement
struct EyeSummary {
  double height_mv = 1e9, width_ui = 1e9, centred_ui = 1e9;
  int decisions = 0, errors = 0;
};

EyeSummary summarise_eyes(int lanes, bool far_end_too) {
  EyeSummary summary;
  for (int lane = 0; lane < lanes; lane++)
    for (int far_end = 0; far_end < (far_end_too ? 2 : 1); far_end++)
      for (int sampler = 0; sampler < 2; sampler++) {
        const Eye& eye = state().eyes[lane][far_end][sampler];
        if (!eye.present || eye.count == 0) {
          std::printf("model: lane %d %s sampler %d saw no far-end data, its eye counts as closed\n", lane,
                      far_end ? "far" : "near", sampler);
          summary.height_mv = std::min(summary.height_mv, 0.0);
          summary.width_ui = 0.0;
          summary.centred_ui = 0.0;
          continue;
        }
        summary.height_mv = std::min(summary.height_mv, eye.height() * 1e3);
        summary.width_ui = std::min(summary.width_ui, eye.width_ui(false));
        summary.centred_ui = std::min(summary.centred_ui, eye.width_ui(true));
        summary.decisions += eye.count;
        summary.errors += eye.errors;
      }
  return summary;
}

// Line, references and sampling instants of the measured lane, one row each
void write_waves(const std::string& path) {
  std::ofstream file(path);
  if (!file) fail("cannot write " + path);
  file.precision(10);
  for (const auto& wave : state().waves)
    file << "w " << wave.ui << ' ' << wave.point << ' ' << wave.line << ' ' << wave.ref_even << ' ' << wave.ref_odd
         << '\n';
  for (const auto& instant : state().instants)
    file << "i " << instant.sampler << ' ' << instant.ui << ' ' << instant.time_ps << '\n';
  if (!file) fail("cannot write " + path);
  std::printf("model: %zu wave points and %zu sampling instants written to %s\n", state().waves.size(),
              state().instants.size(), path.c_str());
}

int run_eye(Session& session, const Options& options) {
  auto codes = read_key_values(options.eye_codes);
  auto code = [&](const char* key) {
    if (!codes.count(key)) fail(options.eye_codes + ": no " + key);
    return int(codes[key]);
  };
  session.release((1u << LANES) - 1, (1u << LANES) - 1);
  session.write(-1, true, false, SEGMENTS, code("segments"));
  session.write(-1, true, false, REF_LEVEL_EVEN, OVERRIDE | code("ref_level_even"));
  session.write(-1, true, false, REF_LEVEL_ODD, OVERRIDE | code("ref_level_odd"));
  session.write(-1, true, false, REF_GAIN_EVEN, OVERRIDE | code("ref_gain_even"));
  session.write(-1, true, false, REF_GAIN_ODD, OVERRIDE | code("ref_gain_odd"));
  session.write(-1, true, false, REP_DELAY, OVERRIDE | code("rep_delay"));
  session.write(-1, true, false, DESKEW, OVERRIDE | code("deskew"));

  // Wait 4000 UI before the eye opens. After 400, a deskew code far from reset (18 at ss)
  // left about 180 wrong decisions at the start of the eye and none later.
  if (!options.wave_out.empty()) {
    const auto& window = find_param("wave_window_ui", 0, 0);
    if (window.size() != 2 || window[0] < session.tick() + 4000 || window[1] <= window[0])
      fail("wave_window_ui must give a start 4000 UI after the codes are written and a later stop");
    session.step(int64_t(window[0]) - session.tick());
    session.top->measure = 1;
    session.step(int64_t(window[1]) - session.tick());
  } else {
    session.step(4000);
    session.top->measure = 1;
    session.step(options.eye_bits);
  }
  session.top->measure = 0;
  session.step(2);
  if (!options.wave_out.empty()) write_waves(options.wave_out);
  int lane = int(find_param("eye_lane", 0, 0)[0]);
  EyeSummary summary;
  for (int sampler = 0; sampler < 2; sampler++) {
    const Eye& eye = state().eyes[lane][0][sampler];
    if (!eye.present || eye.count == 0) fail("no eye measured");
    figure(sampler ? "eye_height_odd_mv" : "eye_height_even_mv", eye.height() * 1e3);
    figure(sampler ? "eye_width_odd_ui" : "eye_width_even_ui", eye.width_ui(false));
    summary.height_mv = std::min(summary.height_mv, eye.height() * 1e3);
    summary.width_ui = std::min(summary.width_ui, eye.width_ui(false));
    summary.decisions += eye.count;
    summary.errors += eye.errors;
  }
  figure("eye_height_mv", summary.height_mv);
  figure("eye_width_ui", summary.width_ui);
  figure("eye_bits", summary.decisions);
  figure("decision_errors", summary.errors);
  return 0;
}

const char* STATE_NAMES[16] = {"reset", "latency", "echo_cal", "deskew", "echo_trim", "align", "active",
                               "idle", "wake", "error", "state10", "state11", "state12", "state13",
                               "state14", "state15"};

}  // namespace

int main(int argc, char** argv) {
  Options options = parse(argc, argv);
  for (const auto& path : options.params) load_params(path);
  set_run_defaults(options.seed);
  for (int lane = 0; lane < LANES; lane++) set_param(end_key("launch_phase_ps", lane, 0), {options.skew_ps});
  for (const auto& text : options.sets) apply_set(text);

  std::printf("model: corner %s, seed %llu, forwarded-clock skew %.1f ps\n", state().corner.c_str(),
              (unsigned long long)options.seed, options.skew_ps);
  for (const auto& [block, origin] : state().sources) std::printf("model: %s figures are %s\n", block.c_str(), origin.c_str());
  std::fflush(stdout);

  Session session(argc, argv);
  session.reset((1u << LANES) - 1, (1u << LANES) - 1);
  if (!options.eye_codes.empty()) return run_eye(session, options);

  // Reset, then train both ends together
  const uint32_t all = (1u << LANES) - 1;
  int64_t start = session.tick();
  session.release(all, all);
  int segments = int(find_param("segments", 0, 0)[0]);
  session.write(-1, true, false, SEGMENTS, segments);
  if (options.timeout_words > 0) session.write(-1, true, true, TIMEOUT, options.timeout_words);
  session.write_pair(-1, true, true, CTRL, PRBS7 | CTRL_TRAIN, PRBS7 | CTRL_TRAIN | CTRL_ROLE);
  std::printf("model: training started at %.1f ns\n", session.time_ns());

  std::map<int, int64_t> state_ticks;
  int64_t limit = int64_t(options.train_limit_us * 1e6 / UI_PS);
  int64_t trained_tick = -1;
  int last_report = -1;

  // Open the training trace of lane 0's near end
  std::ofstream trace;
  std::string last_row;
  if (!options.trace.empty()) {
    trace.open(options.trace);
    if (!trace) fail("cannot write " + options.trace);
    trace << "tick,time_ns,state,trained,level_even,level_odd,gain_even,gain_odd,rep_delay,deskew\n";
  }
  // Act as the link controller, unless every slot is left to its time-out
  while (session.tick() - start < limit) {
    int64_t before = session.tick();
    session.step(10);
    if (!options.fixed_slots) session.end_slots(all);
    int64_t stepped = session.tick() - before;

    // Write a trace row whenever the state or a code changes
    if (trace.is_open()) {
      int status = session.status(0, false);
      Session::Codes codes = session.codes(0, false);
      std::ostringstream row;
      row << Session::state_of(status) << ',' << Session::trained(status) << ',' << codes.level_even << ','
          << codes.level_odd << ',' << codes.gain_even << ',' << codes.gain_odd << ',' << codes.rep_delay << ','
          << codes.deskew;
      if (row.str() != last_row) {
        trace << session.tick() - start << ',' << (session.tick() - start) * UI_PS * 1e-3 << ',' << row.str() << '\n';
        last_row = row.str();
      }
    }
    int trained = 0, failed = 0;
    for (int lane = 0; lane < LANES; lane++)
      for (int far_end = 0; far_end < 2; far_end++) {
        int status = session.status(lane, far_end);
        state_ticks[Session::state_of(status)] += stepped;
        trained += Session::trained(status);
        failed += Session::cal_fail(status) || Session::other_fail(status) || Session::replica_mismatch(status);
      }
    int microseconds = int((session.tick() - start) * UI_PS * 1e-6);
    if (microseconds != last_report) {
      last_report = microseconds;
      std::printf("model: %d us, %d of %d ends trained, %d flagged, lane 0 near state %d\n", microseconds,
                  trained, 2 * LANES, failed, Session::state_of(session.status(0, false)));
      std::fflush(stdout);
    }
    if (trained == 2 * LANES) {
      trained_tick = session.tick();
      break;
    }
  }
  if (trace.is_open()) {
    trace << session.tick() - start << ',' << (session.tick() - start) * UI_PS * 1e-3 << ',' << last_row << '\n';
    trace.close();
    std::printf("model: lane 0 training trace written to %s\n", options.trace.c_str());
  }
  double training_us = trained_tick < 0 ? -1.0 : (trained_tick - start) * UI_PS * 1e-6;
  if (options.fixed_slots) std::printf("model: fixed slots, no slot ended before its time-out\n");
  else std::printf("model: %d slots ended by the controller\n", session.slot_ends());
  std::printf("model: training %s after %.3f us, %.1f CPU s\n", trained_tick < 0 ? "did not finish" : "finished",
              (session.tick() - start) * UI_PS * 1e-6, double(std::clock()) / CLOCKS_PER_SEC);
  for (const auto& [code, ticks] : state_ticks)
    figure(std::string("cycles_") + STATE_NAMES[code & 15], double(ticks) / (2 * LANES) / 10.0);
  if (trained_tick >= 0) figure("training_us", training_us);

  // Trained codes of every lane
  for (int lane = 0; lane < LANES; lane++) {
    for (int far_end = 0; far_end < 2; far_end++) {
      Session::Codes codes = session.codes(lane, far_end);
      int status = session.status(lane, far_end);
      std::printf("model: lane %2d %s status 0x%02x level %3d/%3d gain %2d/%2d delay %2d deskew %3d\n", lane,
                  far_end ? "far " : "near", status, codes.level_even, codes.level_odd, codes.gain_even,
                  codes.gain_odd, codes.rep_delay, codes.deskew);
    }
  }
  if (!options.codes_out.empty()) write_codes(session, options.codes_out);

  // PRBS7 both ways with the eye measured at the same time
  session.write(-1, true, true, PRBS_ERRORS, 0);
  session.top->measure = 1;
  session.step(int64_t(options.prbs_words) * 20);
  session.top->measure = 0;
  session.step(2);
  int error_free = 0;
  for (int lane = 0; lane < LANES; lane++) {
    int near_errors = session.read(lane, false, PRBS_ERRORS);
    int far_errors = session.read(lane, true, PRBS_ERRORS);
    bool good = Session::trained(session.status(lane, false)) && Session::trained(session.status(lane, true)) &&
                near_errors == 0 && far_errors == 0;
    const Eye& even = state().eyes[lane][0][0];
    const Eye& odd = state().eyes[lane][0][1];
    if (even.count > 0 && odd.count > 0)
      std::printf("model: lane %2d PRBS7 errors near %d far %d, near eye %.1f/%.1f mV %.3f/%.3f UI\n", lane,
                  near_errors, far_errors, even.height() * 1e3, odd.height() * 1e3, even.width_ui(false),
                  odd.width_ui(false));
    else
      std::printf("model: lane %2d PRBS7 errors near %d far %d, no far-end data at the near end\n", lane,
                  near_errors, far_errors);
    error_free += good;
  }
  figure("lanes_error_free", error_free);
  figure("prbs_bits_per_lane", options.prbs_words * 20.0 * 2);
  EyeSummary near_eyes = summarise_eyes(LANES, false);
  figure("eye_height_mv", near_eyes.height_mv);
  figure("eye_width_ui", near_eyes.width_ui);
  figure("eye_width_centred_ui", near_eyes.centred_ui);
  figure("decisions", near_eyes.decisions);
  figure("decision_errors", near_eyes.errors);

  // Coded words, then idle and wake
  if (options.wake) {
    session.write(-1, true, true, CTRL, CODED | CTRL_TRAIN);
    session.step(2000);
    session.write(-1, true, true, CTRL, CODED | CTRL_TRAIN | CTRL_IDLE);
    session.step(4000);
    size_t first_event = state().events.size();
    session.top->word_arm = 1;
    int64_t wake_tick = session.tick();
    session.write(-1, true, true, CTRL, CODED | CTRL_TRAIN | CTRL_WAKE);
    session.step(int64_t(200.0e3 / UI_PS));
    std::set<int> woken;
    int64_t last = -1;
    for (size_t index = first_event; index < state().events.size(); index++) {
      const Event& event = state().events[index];
      if (event.kind != EVENT_WORD_OK) continue;
      woken.insert(event.lane * 2 + event.far_end);
      last = std::max(last, event.tick);
    }
    int word_errors = 0;
    for (int lane = 0; lane < LANES; lane++) {
      session.top->reg_lane = lane;
      session.top->eval();
      word_errors += session.top->word_errors_near + session.top->word_errors_far;
    }
    session.top->word_arm = 0;
    std::printf("model: %zu of %d ends received a good word after wake, %d bad words after it\n", woken.size(),
                2 * LANES, word_errors);
    if (int(woken.size()) == 2 * LANES) figure("wake_ns", (last - wake_tick) * UI_PS * 1e-3);
    figure("wake_word_errors", word_errors);
  }

  std::printf("model: run ended after %.1f CPU s\n", double(std::clock()) / CLOCKS_PER_SEC);
  figure("assertions", count_assertions());
  for (const auto& event : state().events)
    if (event.kind < EVENT_FIRST_RESULT)
      std::printf("model: assertion %d on lane %d %s, value %d detail %d at %.1f ns\n", event.kind, event.lane,
                  event.far_end ? "far" : "near", event.value, event.detail, event.tick * UI_PS * 1e-3);
  return 0;
}
