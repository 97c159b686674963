// Closed-loop logic bench on the lane model
#include <algorithm>
#include <functional>

#include "session.h"

using namespace model;

namespace {

constexpr int TIMEOUT_WORDS = 8192;
constexpr int64_t SLOT_TICKS = int64_t(TIMEOUT_WORDS) * TICKS_PER_WORD_CLOCK;

// Lanes and what each one carries
constexpr int NORMAL = 0;
constexpr int REPLICA_LATE = 1;
constexpr int REPLICA_WEAK = 2;
constexpr int SKEW_FAR_HALF = 3;
constexpr int SKEW_NEAR_HALF = 4;
constexpr int SKEW_FAR_THREE_HALVES = 5;
constexpr int SKEW_NEAR_THREE_HALVES = 6;
constexpr int NEVER_PARKS = 7;
constexpr int OVERRIDES = 8;
constexpr int SOFT_RESET = 9;
constexpr int IDLE_WAKE = 10;

struct Result {
  int cases = 0, failures = 0, failed_cal_flagged = 0;
  std::vector<std::string> misses;

  void check(const std::string& name, bool passed, const std::string& detail) {
    cases++;
    if (!passed) {
      failures++;
      misses.push_back(name);
    }
    std::printf("case %-28s %s  %s\n", name.c_str(), passed ? "PASS" : "FAIL", detail.c_str());
    std::fflush(stdout);
  }
};

std::string describe(int status) {
  char text[96];
  std::snprintf(text, sizeof text, "state %d trained %d mismatch %d cal_fail %d other %d", Session::state_of(status),
                Session::trained(status), Session::replica_mismatch(status), Session::cal_fail(status),
                Session::other_fail(status));
  return text;
}

bool flagged(int status) {
  return Session::cal_fail(status) || Session::replica_mismatch(status) || Session::other_fail(status);
}

bool settled(int status) { return Session::trained(status) || Session::state_of(status) == 9; }

int main_bench(int argc, char** argv) {
  std::vector<std::string> params;
  for (int index = 1; index < argc; index++) {
    std::string word = argv[index];
    if (word == "--params" && index + 1 < argc) params.push_back(argv[++index]);
    else if (word.rfind("+", 0) != 0) fail("unknown option " + word);
  }
  if (params.empty()) fail("no parameter file");
  for (const auto& path : params) load_params(path);
  set_run_defaults(7);

  // A replica that cannot match: 30 ps late against a range of about 8 ps, or a third weaker
  set_param(end_key("rep_skew_ps", REPLICA_LATE, 0), {30.0});
  set_param(end_key("rep_load_ohm", REPLICA_WEAK, 0), {20.0});

  // A far end that never parks keeps sending its own PRBS7
  set_param(end_key("pattern_order", NEVER_PARKS, 1), {7.0});
  set_param(end_key("pattern_seed", NEVER_PARKS, 1), {0x35});

  std::printf("logic bench: %d lanes, slot of %d word clocks, corner %s\n", LANES, TIMEOUT_WORDS,
              state().corner.c_str());
  Session session(argc, argv);
  Result result;
  const uint32_t all = (1u << LANES) - 1;
  int segments = int(find_param("segments", 0, 0)[0]);

  // Releases of each end, in ticks after the common start; skewed lanes wait
  struct Release {
    int lane;
    bool far_end;
    int64_t at;
  };
  std::vector<Release> releases;
  uint32_t late_near = 0, late_far = 0;
  auto late = [&](int lane, bool far_end, double slots) {
    releases.push_back({lane, far_end, int64_t(slots * SLOT_TICKS)});
    (far_end ? late_far : late_near) |= 1u << lane;
  };
  late(SKEW_FAR_HALF, true, 0.5);
  late(SKEW_NEAR_HALF, false, 0.5);
  late(SKEW_FAR_THREE_HALVES, true, 1.5);
  late(SKEW_NEAR_THREE_HALVES, false, 1.5);

  session.release(all & ~late_near, all & ~late_far);
  session.write(-1, true, false, SEGMENTS, segments);
  session.write(OVERRIDES, true, false, REP_DELAY, OVERRIDE | 6);
  session.write(OVERRIDES, true, false, REF_GAIN_ODD, OVERRIDE | 9);
  int64_t start = session.tick();
  for (int lane = 0; lane < LANES; lane++) {
    bool near_now = !(late_near >> lane & 1), far_now = !(late_far >> lane & 1);
    session.write_pair(lane, near_now, far_now, CTRL, PRBS7 | CTRL_TRAIN, PRBS7 | CTRL_TRAIN | CTRL_ROLE);
  }
  std::printf("logic bench: training started at %.1f ns\n", session.time_ns());

  // Train, releasing the skewed ends on time
  std::sort(releases.begin(), releases.end(), [](const Release& a, const Release& b) { return a.at < b.at; });
  size_t next = 0;
  int64_t limit = start + 9 * SLOT_TICKS;
  int last_report = -1;
  while (session.tick() < limit) {
    while (next < releases.size() && session.tick() - start >= releases[next].at) {
      const Release& release = releases[next++];
      uint32_t mask = 1u << release.lane;
      session.release(release.far_end ? 0 : mask, release.far_end ? mask : 0);
      session.write(release.lane, !release.far_end, release.far_end, CTRL,
                    PRBS7 | CTRL_TRAIN | (release.far_end ? CTRL_ROLE : 0));
      std::printf("logic bench: lane %d %s end released at %.2f us\n", release.lane,
                  release.far_end ? "far" : "near", (session.tick() - start) * UI_PS * 1e-6);
    }
    session.step(200);
    int done = 0;
    for (int lane = 0; lane < LANES; lane++)
      done += settled(session.status(lane, false)) && settled(session.status(lane, true));
    int microseconds = int((session.tick() - start) * UI_PS * 1e-6);
    if (microseconds % 10 == 0 && microseconds != last_report) {
      last_report = microseconds;
      std::printf("logic bench: %d us, %d of %d lanes settled\n", microseconds, done, LANES);
      std::fflush(stdout);
    }
    if (done == LANES && next == releases.size()) break;
  }
  std::printf("logic bench: training phase ended at %.2f us\n", (session.tick() - start) * UI_PS * 1e-6);
  for (int lane = 0; lane < LANES; lane++)
    std::printf("logic bench: lane %2d near %s | far %s\n", lane, describe(session.status(lane, false)).c_str(),
                describe(session.status(lane, true)).c_str());

  // Training cases
  auto both_trained = [&](int lane) {
    int near_status = session.status(lane, false), far_status = session.status(lane, true);
    return Session::trained(near_status) && Session::trained(far_status) && !flagged(near_status) &&
           !flagged(far_status);
  };
  result.check("normal_training", both_trained(NORMAL), describe(session.status(NORMAL, false)));

  session.top->reg_lane = NORMAL;
  session.top->eval();
  int misses = session.top->latency_misses_near;
  result.check("latency_with_offset", misses == 0,
               "misses at the latency found " + std::to_string(misses) + " of 80 bits");

  // A flag proves something only where the normal lane trains
  bool reference_trained = both_trained(NORMAL);
  for (int lane : {REPLICA_LATE, REPLICA_WEAK}) {
    int status = session.status(lane, false);
    bool raised = (Session::replica_mismatch(status) || Session::cal_fail(status)) && !Session::trained(status) &&
                  reference_trained;
    result.failed_cal_flagged += raised;
    result.check(lane == REPLICA_LATE ? "failed_cal_replica_late" : "failed_cal_replica_weak", raised,
                 describe(status));
  }

  int status_never = session.status(NEVER_PARKS, false);
  bool never_flagged = Session::cal_fail(status_never) && !Session::trained(status_never) && reference_trained;
  result.failed_cal_flagged += never_flagged;
  result.check("far_end_never_parks", never_flagged, describe(status_never));

  Session::Codes override_codes = session.codes(OVERRIDES, false);
  int readback = session.read(OVERRIDES, false, REP_DELAY);
  result.check("register_overrides",
               both_trained(OVERRIDES) && override_codes.rep_delay == 6 && override_codes.gain_odd == 9 &&
                   readback == (OVERRIDE | 6),
               "rep_delay " + std::to_string(override_codes.rep_delay) + " gain_odd " +
                   std::to_string(override_codes.gain_odd) + " readback " + std::to_string(readback));

  // Reset skew: never a silent success, never stuck
  std::vector<int> skewed = {SKEW_FAR_HALF, SKEW_NEAR_HALF, SKEW_FAR_THREE_HALVES, SKEW_NEAR_THREE_HALVES};
  std::map<int, std::string> skew_names = {{SKEW_FAR_HALF, "reset_skew_far_half_slot"},
                                           {SKEW_NEAR_HALF, "reset_skew_near_half_slot"},
                                           {SKEW_FAR_THREE_HALVES, "reset_skew_far_1.5_slots"},
                                           {SKEW_NEAR_THREE_HALVES, "reset_skew_near_1.5_slots"}};

  // PRBS7 on every trained lane
  session.write(-1, true, true, PRBS_ERRORS, 0);
  session.step(1000 * 20);
  int trained_lanes = 0, error_lanes = 0;
  std::map<int, int> lane_errors;
  for (int lane = 0; lane < LANES; lane++) {
    if (!both_trained(lane)) continue;
    int errors = session.read(lane, false, PRBS_ERRORS) + session.read(lane, true, PRBS_ERRORS);
    lane_errors[lane] = errors;
    trained_lanes++;
    error_lanes += errors != 0;
  }
  result.check("prbs_after_training", trained_lanes > 0 && error_lanes == 0,
               std::to_string(trained_lanes) + " trained lanes, " + std::to_string(error_lanes) +
                   " with errors over 20000 bits each way");
  for (int lane : skewed) {
    int near_status = session.status(lane, false), far_status = session.status(lane, true);
    bool good = both_trained(lane) ? lane_errors[lane] == 0
                                   : (settled(near_status) && settled(far_status) && reference_trained &&
                                      (flagged(near_status) || flagged(far_status)));
    result.check(skew_names[lane], good, "near " + describe(near_status) + ", far " + describe(far_status));
  }

  // One-end soft reset while active, and idle and wake on another lane
  bool reset_lane_active = both_trained(SOFT_RESET);
  session.write(SOFT_RESET, true, false, CTRL, PRBS7 | CTRL_TRAIN | CTRL_SOFT_RESET);
  int64_t soft_reset_tick = session.tick();
  session.write(IDLE_WAKE, true, true, CTRL, CODED | CTRL_TRAIN);
  session.step(2000);
  session.write(IDLE_WAKE, true, true, CTRL, CODED | CTRL_TRAIN | CTRL_IDLE);
  session.step(4000);
  size_t first_event = state().events.size();
  session.top->word_arm = 1;
  int64_t wake_tick = session.tick();
  session.write(IDLE_WAKE, true, true, CTRL, CODED | CTRL_TRAIN | CTRL_WAKE);
  session.step(int64_t(200.0e3 / UI_PS));
  int64_t woken[2] = {-1, -1};
  for (size_t index = first_event; index < state().events.size(); index++) {
    const Event& event = state().events[index];
    if (event.kind == EVENT_WORD_OK && event.lane == IDLE_WAKE && woken[event.far_end] < 0)
      woken[event.far_end] = event.tick;
  }
  session.top->reg_lane = IDLE_WAKE;
  session.top->eval();
  int bad_words = session.top->word_errors_near + session.top->word_errors_far;
  session.top->word_arm = 0;
  double wake_ns = (woken[0] < 0 || woken[1] < 0) ? -1.0
                                                   : (std::max(woken[0], woken[1]) - wake_tick) * UI_PS * 1e-3;
  result.check("idle_and_wake", wake_ns >= 0.0 && wake_ns <= 40.0 && bad_words == 0,
               "first good word after " + std::to_string(wake_ns) + " ns, " + std::to_string(bad_words) +
                   " bad words after it");

  // The reset end retrains against a far end that sends data: a flag or a clean success
  while (session.tick() - soft_reset_tick < 8 * SLOT_TICKS) {
    session.step(2000);
    if (settled(session.status(SOFT_RESET, false)) && session.tick() - soft_reset_tick > SLOT_TICKS) break;
  }
  int reset_status = session.status(SOFT_RESET, false);
  bool reset_good = Session::cal_fail(reset_status) && !Session::trained(reset_status);
  if (Session::trained(reset_status) && !flagged(reset_status)) {
    session.write(SOFT_RESET, true, false, PRBS_ERRORS, 0);
    session.step(1000 * 20);
    reset_good = session.read(SOFT_RESET, false, PRBS_ERRORS) == 0;
  }
  result.check("one_end_soft_reset_active", reset_good && reset_lane_active,
               std::string(reset_lane_active ? "" : "lane was not active before the reset, ") +
                   describe(reset_status) + " after " +
                   std::to_string((session.tick() - soft_reset_tick) * UI_PS * 1e-6) + " us");

  // Assertions from the model
  int assertions = 0;
  for (const auto& event : state().events) {
    if (event.kind >= EVENT_FIRST_RESULT) continue;
    assertions++;
    std::printf("logic bench: assertion %d on lane %d %s, value %d detail %d at %.2f us\n", event.kind, event.lane,
                event.far_end ? "far" : "near", event.value, event.detail, event.tick * UI_PS * 1e-6);
  }
  result.check("model_assertions", assertions == 0, std::to_string(assertions) + " raised");

  std::printf("simulated = %.2f\n", session.tick() * UI_PS * 1e-6);
  std::printf("failures = %d\n", result.failures);
  std::printf("cases = %d\n", result.cases);
  std::printf("failed_cal_flagged = %d\n", result.failed_cal_flagged);
  for (const auto& name : result.misses) std::printf("logic bench: listed miss %s\n", name.c_str());
  std::printf("%s\n", result.failures == 0 ? "PASS" : "FAIL");
  return 0;
}

}  // namespace

int main(int argc, char** argv) { return main_bench(argc, argv); }
