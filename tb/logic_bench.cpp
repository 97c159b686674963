// Closed-loop logic bench on the lane model
#include <algorithm>
#include <ctime>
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
constexpr int OWN_EDGE = 11;
constexpr int FAR_DESKEW = 12;
constexpr int PAIRING = 13;
constexpr int OFFSET_SPLIT = 14;
constexpr int EXTREME_OFFSET = 15;

// Markers of the deskew-move assertions in mdl_lane
constexpr int DESKEW_JUMP = 1000;
constexpr int DESKEW_NO_RESTART = 2000;

struct Result {
  int cases = 0, failures = 0, failed_cal_flagged = 0;
  int case_own_edge = 0, case_deskew_steps = 0, case_latency_retrain = 0, case_parked_valid = 0,
      case_extreme_offset = 0, case_latency_characterised = 0, case_slot_end = 0;
  double simulated_us = 0.0;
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

// Scale the replica's swing in the reference network of one end, at every level and gain code
void scale_replica(int lane, int far_end, double scale) {
  for (const char* state_key : {"level", "gain"}) {
    std::string low_key = std::string("ref_") + state_key + "_low", high_key = std::string("ref_") + state_key + "_high";
    std::vector<double> low = find_param(low_key, lane, far_end), high = find_param(high_key, lane, far_end);
    for (size_t code = 0; code < high.size(); code++) high[code] = low[code] + scale * (high[code] - low[code]);
    set_param(end_key(high_key, lane, far_end), high);
  }
}

// Start a case from the planned figures alone, with the model's clock at zero
void load_planned(const std::vector<std::string>& params) {
  state().params.clear();
  state().sources.clear();
  state().events.clear();
  state().tick = 0;
  for (const auto& planned : params) load_params(planned);
}

// Cases on the planned figures, every lane trained
void planned_cases(int argc, char** argv, const std::vector<std::string>& params, Result& result) {
  for (const auto& path : params) load_params(path);
  set_run_defaults(7);

  // A replica that cannot match: 30 ps late against a range of about 8 ps, or its swing 43 % short
  set_param(end_key("rep_skew_ps", REPLICA_LATE, 0), {30.0});
  scale_replica(REPLICA_WEAK, 0, 0.57);

  // A far end that never parks keeps sending PRBS7 by its role's polynomial
  set_param(end_key("pattern_order", NEVER_PARKS, 1), {7.0});
  set_param(end_key("pattern_reciprocal", NEVER_PARKS, 1), {1.0});
  set_param(end_key("pattern_seed", NEVER_PARKS, 1), {0x35});

  // Own edge: the slow corner's delay line and replica step, replica 0.3 ps late at code 8
  // and 5 % weaker than the echo, so the untrimmed gain leaves a settled residual
  {
    scale_replica(OWN_EDGE, 0, 0.95);
    std::vector<double> line;
    for (int code = 0; code < 128; code++) line.push_back(70.0 + 1.9 * code);
    set_param(end_key("dl_delay_ps", OWN_EDGE, 0), line);
    std::vector<double> delays;
    for (int code = 0; code < 16; code++) delays.push_back(1.3 * (code - 8));
    set_param(end_key("rep_delay_ps", OWN_EDGE, 0), delays);
    set_param(end_key("rep_skew_ps", OWN_EDGE, 0), {0.3});
  }

  // A delay line that is fine over the far end's eye at codes 0 to 40 and coarse above,
  // so the widest error-free run lies more than a UI below code 64
  std::vector<double> far_line;
  for (int code = 0; code < 128; code++)
    far_line.push_back(code <= 40 ? 179.2 + 0.8 * (code - 20) : 195.2 + 3.0 * (code - 40));
  set_param(end_key("dl_delay_ps", FAR_DESKEW, 0), far_line);

  // Clock phases at which the restart after DESKEW re-pairs the gearbox
  for (int far_end = 0; far_end < 2; far_end++) {
    set_param(end_key("word_phase_ui", PAIRING, far_end), {0.0});
    set_param(end_key("rx_phase_cycles", PAIRING, far_end), {1.0});
  }

  // 20 mV more sampler offset at both common modes, up on the even sampler and down on
  // the odd one, so one trip level moves outwards at each common mode
  for (int far_end = 0; far_end < 2; far_end++) {
    std::vector<double> low = find_param("sa_offset_low_mv", EXTREME_OFFSET, far_end);
    std::vector<double> high = find_param("sa_offset_high_mv", EXTREME_OFFSET, far_end);
    set_param(end_key("sa_offset_low_mv", EXTREME_OFFSET, far_end), {low[0] + 20.0, low[1] - 20.0});
    set_param(end_key("sa_offset_high_mv", EXTREME_OFFSET, far_end), {high[0] + 20.0, high[1] - 20.0});
  }

  // 20 mV of opposite sign at the two common modes, which only the gain code can absorb
  for (int far_end = 0; far_end < 2; far_end++) {
    set_param(end_key("sa_offset_low_mv", OFFSET_SPLIT, far_end), {-20.0, 20.0});
    set_param(end_key("sa_offset_high_mv", OFFSET_SPLIT, far_end), {20.0, -20.0});
  }

  std::printf("logic bench: %d lanes, slot of %d word clocks, corner %s\n", LANES, TIMEOUT_WORDS,
              state().corner.c_str());
  Session session(argc, argv);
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

  // Loop latency of each near end as ECHO_CAL left it, read once DESKEW starts
  std::vector<int> cal_latency(LANES, -1);
  auto latency_of = [&](int lane) {
    session.top->reg_lane = lane;
    session.top->eval();
    return int(session.top->latency_bits_near);
  };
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
    for (int lane = 0; lane < LANES; lane++)
      if (cal_latency[lane] < 0 && Session::state_of(session.status(lane, false)) == 3)
        cal_latency[lane] = latency_of(lane);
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

  // Latency after the receive restart, against the one calibration found
  std::vector<int> trim_latency(LANES, -1);
  for (int lane = 0; lane < LANES; lane++) trim_latency[lane] = latency_of(lane);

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
  // An end that trains while its far end sits in ERROR has aligned on its own echo
  {
    std::string detail;
    int alone = 0;
    for (int lane = 0; lane < LANES; lane++) {
      bool near_trained = Session::trained(session.status(lane, false));
      bool far_trained = Session::trained(session.status(lane, true));
      if (near_trained == far_trained) continue;
      alone++;
      detail += " lane " + std::to_string(lane) + (near_trained ? " near" : " far");
    }
    result.check("no_end_trained_alone", alone == 0, std::to_string(alone) + " ends trained alone;" + detail);
  }

  // Own edge at slow-corner timing: trained, error-free, delay near the middle code
  {
    // The weaker replica needs about two gain codes more than the normal lane
    Session::Codes codes = session.codes(OWN_EDGE, false), normal = session.codes(NORMAL, false);
    bool good = both_trained(OWN_EDGE) && lane_errors[OWN_EDGE] == 0 && std::abs(codes.rep_delay - 8) <= 2 &&
                codes.gain_even >= normal.gain_even + 1 && codes.gain_odd >= normal.gain_odd + 1;
    result.case_own_edge += !good;
    result.check("own_edge_slow_line", good,
                 describe(session.status(OWN_EDGE, false)) + ", rep_delay " + std::to_string(codes.rep_delay) +
                     ", gains " + std::to_string(codes.gain_even) + "/" + std::to_string(codes.gain_odd) +
                     ", deskew " + std::to_string(codes.deskew));
  }

  // Latency measured again at a phase more than a UI from code 64
  {
    Session::Codes codes = session.codes(FAR_DESKEW, false), normal = session.codes(NORMAL, false);
    double moved_ps = std::abs(far_line[codes.deskew] - far_line[64]);

    // The same replica and echo as the normal lane, so the gain trim must agree with it
    bool gains_agree = std::abs(codes.gain_even - normal.gain_even) <= 2 && std::abs(codes.gain_odd - normal.gain_odd) <= 2;
    bool good = both_trained(FAR_DESKEW) && lane_errors[FAR_DESKEW] == 0 && moved_ps > UI_PS && gains_agree;
    result.case_latency_retrain += !good;
    result.check("latency_far_deskew", good,
                 describe(session.status(FAR_DESKEW, false)) + ", deskew " + std::to_string(codes.deskew) + " (" +
                     std::to_string(moved_ps) + " ps from code 64), gains " + std::to_string(codes.gain_even) + "/" +
                     std::to_string(codes.gain_odd) + " against " + std::to_string(normal.gain_even) + "/" +
                     std::to_string(normal.gain_odd) + " on lane 0, latency " +
                     std::to_string(cal_latency[FAR_DESKEW]) + " then " + std::to_string(trim_latency[FAR_DESKEW]));
  }

  // A restart that re-pairs the gearbox moves the latency by a half or whole word
  {
    int flipped = 0, flipped_bad = 0;
    std::string detail;
    for (int lane = 0; lane < LANES; lane++) {
      if (cal_latency[lane] < 0 || !both_trained(lane)) continue;
      int shift = trim_latency[lane] - cal_latency[lane];
      if (std::abs(shift) < 8) continue;
      flipped++;
      flipped_bad += lane_errors[lane] != 0;
      detail += " lane " + std::to_string(lane) + " moved " + std::to_string(shift);
    }
    bool good = flipped > 0 && flipped_bad == 0 && both_trained(PAIRING);
    result.case_latency_retrain += !good;
    result.check("latency_pairing_flip", good,
                 std::to_string(flipped) + " lanes re-paired, " + std::to_string(flipped_bad) + " with errors;" +
                     detail);
  }

  // Offsets split across the common modes: trained and clean, or a raised mismatch
  {
    int status = session.status(OFFSET_SPLIT, false);
    Session::Codes codes = session.codes(OFFSET_SPLIT, false);
    bool good = both_trained(OFFSET_SPLIT) ? lane_errors[OFFSET_SPLIT] == 0
                                           : Session::replica_mismatch(status) && !Session::trained(status);
    result.check("offset_split_common_modes", good,
                 describe(status) + ", gains " + std::to_string(codes.gain_even) + "/" +
                     std::to_string(codes.gain_odd));
  }

  // Offsets of 20 mV at the extreme trip levels
  {
    Session::Codes near_codes = session.codes(EXTREME_OFFSET, false);
    bool good = both_trained(EXTREME_OFFSET) && lane_errors[EXTREME_OFFSET] == 0;
    result.case_extreme_offset += !good;
    result.check("extreme_offset", good,
                 describe(session.status(EXTREME_OFFSET, false)) + ", levels " +
                     std::to_string(near_codes.level_even) + "/" + std::to_string(near_codes.level_odd) + ", gains " +
                     std::to_string(near_codes.gain_even) + "/" + std::to_string(near_codes.gain_odd));
  }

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
  session.write_pair(IDLE_WAKE, true, true, CTRL, CODED | CTRL_TRAIN, CODED | CTRL_TRAIN | CTRL_ROLE);
  session.step(2000);
  session.write_pair(IDLE_WAKE, true, true, CTRL, CODED | CTRL_TRAIN | CTRL_IDLE,
                     CODED | CTRL_TRAIN | CTRL_IDLE | CTRL_ROLE);
  session.step(4000);
  size_t first_event = state().events.size();
  session.top->word_arm = 1;
  int64_t wake_tick = session.tick();
  session.write_pair(IDLE_WAKE, true, true, CTRL, CODED | CTRL_TRAIN | CTRL_WAKE,
                     CODED | CTRL_TRAIN | CTRL_WAKE | CTRL_ROLE);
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

  // Far end alone parked: the near end must drop rx_valid and take it back after the wake
  {
    int near_valid_parked = 0, samples = 0;
    bool was_valid = (session.top->rx_valid_near >> IDLE_WAKE) & 1;
    session.write(IDLE_WAKE, false, true, CTRL, CODED | CTRL_TRAIN | CTRL_IDLE | CTRL_ROLE);
    session.step(400);
    for (int index = 0; index < 40; index++) {
      session.step(50);
      samples++;
      near_valid_parked += (session.top->rx_valid_near >> IDLE_WAKE) & 1;
    }
    int far_state = Session::state_of(session.status(IDLE_WAKE, true));
    session.write(IDLE_WAKE, false, true, CTRL, CODED | CTRL_TRAIN | CTRL_WAKE | CTRL_ROLE);
    int back_ticks = -1;
    for (int tick = 0; tick < 4000; tick++) {
      session.step(1);
      if ((session.top->rx_valid_near >> IDLE_WAKE) & 1) {
        back_ticks = tick;
        break;
      }
    }
    bool good = was_valid && far_state == 7 && near_valid_parked == 0 && back_ticks >= 0;
    result.case_parked_valid += !good;
    result.check("rx_valid_far_parked", good,
                 "valid before " + std::to_string(was_valid) + ", far state " + std::to_string(far_state) +
                     ", near rx_valid high in " + std::to_string(near_valid_parked) + " of " +
                     std::to_string(samples) + " samples while parked, back " +
                     std::to_string(back_ticks * UI_PS * 1e-3) + " ns after the wake write");
  }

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

  // Assertions from the model; deskew moves have their own case
  int assertions = 0, deskew_faults = 0;
  for (const auto& event : state().events) {
    if (event.kind >= EVENT_FIRST_RESULT) continue;
    assertions++;
    if (event.kind == EVENT_ASSERT_CODE && event.value >= DESKEW_JUMP) deskew_faults++;
    std::printf("logic bench: assertion %d on lane %d %s, value %d detail %d at %.2f us\n", event.kind, event.lane,
                event.far_end ? "far" : "near", event.value, event.detail, event.tick * UI_PS * 1e-6);
  }
  result.case_deskew_steps = deskew_faults;
  result.check("deskew_steps_and_restart", deskew_faults == 0,
               std::to_string(deskew_faults) + " jumps, moves within a word or alignments without a restart");
  result.check("model_assertions", assertions == 0, std::to_string(assertions) + " raised");
  result.simulated_us += session.tick() * UI_PS * 1e-6;
}

// LATENCY on the characterised parked echo
// Each trial is one lane with the measured figures and its 20 mV sampler offset, and two clean
// copies of it (no offset, noise or jitter) whose own echo is a 10 ps ramp through the measured
// echo's mid-point, moved LATENCY_GUARD_PS earlier in one copy and later in the other. Where the
// copies agree, the sampling instant lies more than the guard from an own edge and their latency
// is the lane's true loop latency. Where they differ by one, the instant sits on the edge and
// either bit is taken.
constexpr double LATENCY_GUARD_PS = 6.0;
constexpr int LATENCY_TRIALS = 5;

struct Outcome {
  int state = -1, latency = -1, misses = -1;
};

std::string outcome_text(const Outcome& outcome) {
  if (outcome.state < 0) return "still in LATENCY";
  return "latency " + std::to_string(outcome.latency) + " (" + std::to_string(outcome.misses) +
         " misses of 80), then state " + std::to_string(outcome.state);
}

// A step through the same mid-point and final value as `step`, as a ramp of two grid points
std::vector<double> ramp_like(const std::vector<double>& step, double shift_ps) {
  const double dt = UI_PS / 16.0;
  double final_value = step.back(), middle = -1.0;
  if (!(final_value > 0.0)) return {};
  for (size_t point = 1; point < step.size(); point++)
    if (step[point - 1] < 0.5 * final_value && step[point] >= 0.5 * final_value) {
      middle = (point - 1 + (0.5 * final_value - step[point - 1]) / (step[point] - step[point - 1])) * dt;
      break;
    }
  if (middle < 0.0) return {};
  std::vector<double> ramp(step.size());
  for (size_t point = 0; point < step.size(); point++) {
    double share = (point * dt - middle - shift_ps) / (2.0 * dt) + 0.5;
    ramp[point] = final_value * std::min(1.0, std::max(0.0, share));
  }
  return ramp;
}

void characterised_latency(int argc, char** argv, const std::vector<std::string>& params, const std::string& path,
                           Result& result) {
  auto cannot_run = [&](const std::string& why) {
    result.case_latency_characterised++;
    result.check("latency_characterised", false, why);
  };

  // Planned figures under the measured ones, as the model benches load them
  load_planned(params);
  std::string planned_corner = state().corner;
  if (!std::ifstream(path)) return cannot_run("no characterised parameter file " + path);
  state().sources.clear();
  load_params(path);
  if (state().corner != planned_corner)
    return cannot_run(path + " is for corner " + state().corner + ", the planned figures for " + planned_corner);
  for (const char* block : {"driver", "replica", "refnet", "samplers", "deskew", "serialiser"})
    if (state().sources[block] != "schematic")
      return cannot_run(path + " does not carry the " + block + " as measured on the schematic");
  set_run_defaults(7);
  std::printf("logic bench: LATENCY on the parked echo characterised at %s, from %s\n", state().corner.c_str(),
              path.c_str());

  // Own-pad steps of the clean copies
  std::vector<std::string> echo_keys;
  for (const auto& [key, values] : state().params)
    if (key.rfind("echo_step", 0) == 0 && key.find('@') == std::string::npos) echo_keys.push_back(key);
  if (echo_keys.empty()) return cannot_run("no own-pad step in the parameters");

  // Sampling phases: the reset code, at which LATENCY first runs, and half a UI from it
  const std::vector<double>& line = find_param("dl_delay_ps", 0, 0);
  if (line.size() != 128) return cannot_run("dl_delay_ps has " + std::to_string(line.size()) + " codes");
  auto code_at = [&](double delay) {
    if (delay > line[127]) delay -= UI_PS;
    int best = 0;
    for (int code = 0; code < 128; code++)
      if (std::abs(line[code] - delay) < std::abs(line[best] - delay)) best = code;
    return best;
  };

  struct Trial {
    std::string name;
    int code;
    bool mirrored;
  };
  std::vector<Trial> trials = {
      {"reset_code_1", 64, false},
      {"reset_code_2", 64, false},
      {"reset_code_3", 64, false},
      {"reset_code_mirrored", 64, true},
      {"half_ui", code_at(line[64] + 0.5 * UI_PS), false},
  };

  // Lanes: the trial, its early copy and its late copy; lane 15 stays in reset
  for (int trial = 0; trial < LATENCY_TRIALS; trial++) {
    int lane = trial;
    if (trials[trial].mirrored)
      for (const char* key : {"sa_offset_low_mv", "sa_offset_high_mv"}) {
        std::vector<double> offsets = find_param(key, lane, 0);
        for (double& offset : offsets) offset = -offset;
        set_param(end_key(key, lane, 0), offsets);
      }
    for (int copy = 1; copy <= 2; copy++) {
      int clean = lane + copy * LATENCY_TRIALS;
      double shift = copy == 1 ? -LATENCY_GUARD_PS : LATENCY_GUARD_PS;
      for (const auto& key : echo_keys) {
        std::vector<double> ramp = ramp_like(find_param(key, lane, 0), shift);
        if (ramp.empty()) return cannot_run(key + " does not rise through its mid-point");
        set_param(end_key(key, clean, 0), ramp);
      }
      set_param(end_key("sa_offset_low_mv", clean, 0), {0.0, 0.0});
      set_param(end_key("sa_offset_high_mv", clean, 0), {0.0, 0.0});
      set_param(end_key("sa_noise_mv", clean, 0), {0.0});
      set_param(end_key("jitter_ps", clean, 0), {0.0});
      for (int far_end = 0; far_end < 2; far_end++)
        for (const char* key : {"launch_phase_ps", "word_phase_ui", "rx_phase_cycles"})
          set_param(end_key(key, clean, far_end), find_param(key, lane, far_end));
    }
  }

  Session session(argc, argv);
  const uint32_t used = (1u << (3 * LATENCY_TRIALS)) - 1;
  session.release(used, used);
  session.write(-1, true, false, SEGMENTS, int(find_param("segments", 0, 0)[0]));

  // Move the overridden phases before training, one code a word as the logic walks
  for (int trial = 0; trial < LATENCY_TRIALS; trial++)
    if (trials[trial].code != 64)
      for (int copy = 0; copy < 3; copy++)
        session.write(trial + copy * LATENCY_TRIALS, true, false, DESKEW, OVERRIDE | trials[trial].code);
  for (int wait = 0; wait < 100; wait++) {
    bool placed = true;
    for (int lane = 0; lane < 3 * LATENCY_TRIALS; lane++)
      placed &= session.codes(lane, false).deskew == trials[lane % LATENCY_TRIALS].code;
    if (placed) break;
    session.step(100);
  }
  for (int lane = 0; lane < 3 * LATENCY_TRIALS; lane++) {
    int deskew = session.codes(lane, false).deskew;
    if (deskew != trials[lane % LATENCY_TRIALS].code)
      return cannot_run("lane " + std::to_string(lane) + " stayed at deskew code " + std::to_string(deskew));
  }
  for (int lane = 0; lane < 3 * LATENCY_TRIALS; lane++)
    session.write_pair(lane, true, true, CTRL, PRBS7 | CTRL_TRAIN, PRBS7 | CTRL_TRAIN | CTRL_ROLE);

  // Run until every near end has left LATENCY, reading the latency as it leaves
  std::vector<Outcome> outcomes(3 * LATENCY_TRIALS);
  int64_t limit = session.tick() + SLOT_TICKS + SLOT_TICKS / 2;
  while (session.tick() < limit) {
    session.step(20);
    int open = 0;
    for (int lane = 0; lane < 3 * LATENCY_TRIALS; lane++) {
      if (outcomes[lane].state >= 0) continue;
      int now = Session::state_of(session.status(lane, false));
      if (now == 0 || now == 1) {
        open++;
        continue;
      }
      session.top->reg_lane = lane;
      session.top->eval();
      outcomes[lane] = {now, int(session.top->latency_bits_near), int(session.top->latency_misses_near)};
    }
    if (open == 0) break;
  }
  std::printf("logic bench: LATENCY ended on every near end by %.2f us\n", session.tick() * UI_PS * 1e-6);
  int assertions = 0;
  for (const auto& event : state().events) assertions += event.kind < EVENT_FIRST_RESULT;

  // Judge each trial against its copies
  for (int trial = 0; trial < LATENCY_TRIALS; trial++) {
    const Outcome &found = outcomes[trial], &early = outcomes[trial + LATENCY_TRIALS],
                  &late = outcomes[trial + 2 * LATENCY_TRIALS];
    bool copies_clean = early.state == 2 && late.state == 2 && early.misses == 0 && late.misses == 0;
    int spread = late.latency - early.latency;
    bool on_edge = spread == 1;
    bool good = copies_clean && (spread == 0 || on_edge) && found.state == 2 &&
                (found.latency == early.latency || (on_edge && found.latency == late.latency)) && assertions == 0;
    result.case_latency_characterised += !good;
    std::string expected = !copies_clean || (spread != 0 && !on_edge)
                               ? "no true latency from the clean copies"
                               : on_edge ? "true latency " + std::to_string(early.latency) + " or " +
                                               std::to_string(late.latency) + " (instant within " +
                                               std::to_string(int(LATENCY_GUARD_PS)) + " ps of an own edge)"
                                         : "true latency " + std::to_string(early.latency);
    result.check("latency_characterised_" + trials[trial].name, good,
                 "deskew " + std::to_string(trials[trial].code) + (trials[trial].mirrored ? ", offsets mirrored" : "") +
                     ", " + outcome_text(found) + "; " + expected + "; copies " + outcome_text(early) + " | " +
                     outcome_text(late) + (assertions ? "; " + std::to_string(assertions) + " assertions" : ""));
  }
  result.simulated_us += session.tick() * UI_PS * 1e-6;
}

// A deskew code at which the line passes no clock, as the transistor line did at doubled wire
// loads before its pulse restores: the sweep must stop there at once with the dead-code flag in
// STATUS, well inside the slot that would otherwise time out
constexpr int DEAD_FROM_CODE = 100;
constexpr int STATUS_DESKEW_DEAD = 1 << 9;
constexpr int STATE_DESKEW = 3;
constexpr int STATE_ERROR = 9;

void dead_deskew_code(int argc, char** argv, const std::vector<std::string>& params, Result& result) {
  load_planned(params);
  set_run_defaults(7);
  std::vector<double> line = find_param("dl_delay_ps", NORMAL, 0);
  if (line.size() != 128) {
    result.check("deskew_dead_code", false, "no delay line of 128 codes in the planned figures");
    return;
  }
  for (int code = DEAD_FROM_CODE; code < 128; code++) line[code] = -1.0;
  set_param(end_key("dl_delay_ps", NORMAL, 0), line);
  std::printf("logic bench: near end of lane %d passes no clock at deskew codes %d to 127\n", NORMAL,
              DEAD_FROM_CODE);

  Session session(argc, argv);
  session.release(1u << NORMAL, 1u << NORMAL);
  session.write(NORMAL, true, false, SEGMENTS, int(find_param("segments", 0, 0)[0]));
  session.write_pair(NORMAL, true, true, CTRL, PRBS7 | CTRL_TRAIN, PRBS7 | CTRL_TRAIN | CTRL_ROLE);
  int64_t entered = -1, left = -1;
  const int64_t limit = session.tick() + 4 * SLOT_TICKS;
  while (session.tick() < limit) {
    session.step(20);
    int now = Session::state_of(session.status(NORMAL, false));
    if (now == STATE_DESKEW && entered < 0) entered = session.tick();
    if (entered >= 0 && now != STATE_DESKEW) {
      left = session.tick();
      break;
    }
  }
  int status = session.status(NORMAL, false);
  int word = session.read(NORMAL, false, STATUS);
  double took_us = (entered >= 0 && left >= 0) ? (left - entered) * UI_PS * 1e-6 : -1.0;
  bool good = took_us >= 0.0 && Session::state_of(status) == STATE_ERROR && (word & STATUS_DESKEW_DEAD) &&
              left - entered < SLOT_TICKS / 4;
  result.check("deskew_dead_code", good,
               "near " + describe(status) + ", STATUS 0x" + [&] {
                 char text[8];
                 std::snprintf(text, sizeof text, "%03x", word);
                 return std::string(text);
               }() + (took_us < 0.0 ? ", never left DESKEW" : ", left DESKEW after " + std::to_string(took_us) + " us") +
                   " against a slot of " + std::to_string(SLOT_TICKS * UI_PS * 1e-6) + " us");
  result.simulated_us += session.tick() * UI_PS * 1e-6;
}

// Slot ends from the link controller. Link A holds two good lanes and a lane whose near end
// passes no clock at high deskew codes: the controller must end all six slots of the good
// lanes, well inside the fixed schedule, and the failed lane must not hold them. Link B is one lane whose far end never
// parks, so the near end's LATENCY never settles and slot 0 must last to its time-out. Slot ends
// written to an end that is not done, or naming another slot, must change nothing.
constexpr int DROPPED_WRITES = 1;
constexpr int DEAD_LANE = 3;
constexpr int STATE_LATENCY = 1;
constexpr int STATE_WAIT = 10;

void slot_end(int argc, char** argv, const std::vector<std::string>& params, Result& result) {
  auto check = [&](const std::string& name, bool good, const std::string& detail) {
    result.case_slot_end += !good;
    result.check(name, good, detail);
  };
  auto hex = [](int word) {
    char text[16];
    std::snprintf(text, sizeof text, "0x%04x", word);
    return std::string(text);
  };
  load_planned(params);
  set_run_defaults(7);
  set_param(end_key("pattern_order", NEVER_PARKS, 1), {7.0});
  set_param(end_key("pattern_reciprocal", NEVER_PARKS, 1), {1.0});
  set_param(end_key("pattern_seed", NEVER_PARKS, 1), {0x35});
  std::vector<double> line = find_param("dl_delay_ps", DEAD_LANE, 0);
  for (size_t code = DEAD_FROM_CODE; code < line.size(); code++) line[code] = -1.0;
  set_param(end_key("dl_delay_ps", DEAD_LANE, 0), line);
  std::printf("logic bench: slot ends from the controller, link of lanes %d, %d and %d, link of lane %d\n", NORMAL,
              DROPPED_WRITES, DEAD_LANE, NEVER_PARKS);

  Session session(argc, argv);
  const uint32_t link_a = (1u << NORMAL) | (1u << DROPPED_WRITES) | (1u << DEAD_LANE), link_b = 1u << NEVER_PARKS;
  session.release(link_a | link_b, link_a | link_b);
  session.write(-1, true, false, SEGMENTS, int(find_param("segments", 0, 0)[0]));
  int64_t start = session.tick();
  for (int lane : {NORMAL, DROPPED_WRITES, DEAD_LANE, NEVER_PARKS})
    session.write_pair(lane, true, true, CTRL, PRBS7 | CTRL_TRAIN, PRBS7 | CTRL_TRAIN | CTRL_ROLE);

  // Write slot ends that must be dropped, then read where both ends stand
  session.write(DROPPED_WRITES, true, false, SLOT_END, 0);
  session.write(DROPPED_WRITES, false, true, SLOT_END, 1);
  int near_word = session.read(DROPPED_WRITES, false, STATUS), far_word = session.read(DROPPED_WRITES, true, STATUS);
  bool dropped = Session::slot_of(near_word) == 0 && Session::state_of(near_word) == STATE_LATENCY &&
                 !Session::slot_done(near_word) && Session::slot_of(far_word) == 0 &&
                 Session::state_of(far_word) == STATE_WAIT && Session::slot_done(far_word);
  check("slot_end_not_done_or_other_slot", dropped,
        "STATUS near " + hex(near_word) + " far " + hex(far_word) +
            " after slot 0 written to the near end in LATENCY and slot 1 to the far end in WAIT");

  // Train with the controller until the good lanes are trained and the others have failed
  int64_t trained_at[2] = {-1, -1}, dead_at = -1, failed_at = -1, far_left_wait = -1;
  bool stale_tried = false;
  const int64_t limit = start + 6 * SLOT_TICKS;
  int link_a_ends = 0;
  while (session.tick() < limit) {
    session.step(20);
    link_a_ends += session.end_slots(link_a);
    session.end_slots(link_b);

    // A write naming slot 0 after slot 0 has ended is stale, even to an end that is done
    if (!stale_tried && session.slot_ends() > 0) {
      stale_tried = true;
      session.write(DROPPED_WRITES, true, false, SLOT_END, 0);
      int word = session.read(DROPPED_WRITES, false, STATUS);
      check("slot_end_stale", Session::slot_of(word) == 1 && Session::state_of(word) == STATE_WAIT,
            "STATUS near " + hex(word) + " after slot 0 written to the near end in slot 1");
    }
    for (int index = 0; index < 2; index++) {
      int lane = index ? DROPPED_WRITES : NORMAL;
      if (trained_at[index] < 0 && Session::trained(session.status(lane, false)) &&
          Session::trained(session.status(lane, true)))
        trained_at[index] = session.tick();
    }
    if (dead_at < 0 && Session::state_of(session.status(DEAD_LANE, false)) == STATE_ERROR) dead_at = session.tick();
    if (failed_at < 0 && Session::state_of(session.status(NEVER_PARKS, false)) == STATE_ERROR)
      failed_at = session.tick();
    if (far_left_wait < 0 && Session::state_of(session.status(NEVER_PARKS, true)) != STATE_WAIT)
      far_left_wait = session.tick();
    if (trained_at[0] >= 0 && trained_at[1] >= 0 && failed_at >= 0 && far_left_wait >= 0) break;
  }
  if (!stale_tried) check("slot_end_stale", false, "no slot was ended by the controller");
  auto microseconds = [&](int64_t tick) { return tick < 0 ? -1.0 : (tick - start) * UI_PS * 1e-6; };
  std::printf("logic bench: %d slots ended by the controller by %.2f us\n", session.slot_ends(),
              microseconds(session.tick()));

  // Both good lanes trained clean after six slot ends, in under four fixed slots
  for (int index = 0; index < 2; index++) {
    int lane = index ? DROPPED_WRITES : NORMAL;
    int near_status = session.status(lane, false), far_status = session.status(lane, true);
    bool good = trained_at[index] >= 0 && trained_at[index] - start < 4 * SLOT_TICKS && link_a_ends == 6 &&
                !flagged(near_status) && !flagged(far_status);
    check(index ? "slot_end_after_dropped_writes" : "slot_end_training", good,
          "lane " + std::to_string(lane) + " near " + describe(near_status) + ", far " + describe(far_status) +
              ", trained after " + std::to_string(microseconds(trained_at[index])) + " us and " +
              std::to_string(link_a_ends) + " slot ends, against " + std::to_string(6 * SLOT_TICKS * UI_PS * 1e-6) +
              " us for six slots");
  }

  // The lane with a dead deskew code failed in DESKEW and held no other lane
  {
    int word = session.read(DEAD_LANE, false, STATUS);
    bool good = Session::state_of(word) == STATE_ERROR && (word & STATUS_DESKEW_DEAD) && dead_at >= 0 &&
                trained_at[0] >= 0 && trained_at[1] >= 0;
    check("slot_end_failed_lane", good,
          "lane " + std::to_string(DEAD_LANE) + " near STATUS " + hex(word) + " from " +
              std::to_string(microseconds(dead_at)) + " us");
  }

  // Slot 0 of the lane whose far end never parks lasts to its time-out
  {
    int status = session.status(NEVER_PARKS, false);
    bool good = Session::cal_fail(status) && !Session::trained(status) && failed_at - start >= SLOT_TICKS - 200 &&
                far_left_wait - start >= SLOT_TICKS - 200;
    check("slot_end_timeout", good,
          "near " + describe(status) + " from " + std::to_string(microseconds(failed_at)) +
              " us, far end left WAIT at " + std::to_string(microseconds(far_left_wait)) + " us");
  }

  // PRBS7 on the trained lanes, and no assertion anywhere
  session.write(-1, true, true, PRBS_ERRORS, 0);
  session.step(1000 * 20);
  int errors = 0;
  for (int lane : {NORMAL, DROPPED_WRITES})
    errors += session.read(lane, false, PRBS_ERRORS) + session.read(lane, true, PRBS_ERRORS);
  int assertions = 0;
  for (const auto& event : state().events) {
    if (event.kind >= EVENT_FIRST_RESULT) continue;
    assertions++;
    std::printf("logic bench: assertion %d on lane %d %s, value %d detail %d at %.2f us\n", event.kind, event.lane,
                event.far_end ? "far" : "near", event.value, event.detail, event.tick * UI_PS * 1e-6);
  }
  check("slot_end_prbs_and_assertions", errors == 0 && assertions == 0,
        std::to_string(errors) + " PRBS7 errors over 20000 bits each way on two lanes, " +
            std::to_string(assertions) + " assertions");
  result.simulated_us += session.tick() * UI_PS * 1e-6;
}

int main_bench(int argc, char** argv) {
  std::vector<std::string> params;
  std::string latency_params = "tests/cases/latency_characterised_tt.txt";
  for (int index = 1; index < argc; index++) {
    std::string word = argv[index];
    if (word == "--params" && index + 1 < argc) params.push_back(argv[++index]);
    else if (word == "--latency-params" && index + 1 < argc) latency_params = argv[++index];
    else if (word.rfind("+", 0) != 0) fail("unknown option " + word);
  }
  if (params.empty()) fail("no parameter file");

  Result result;
  planned_cases(argc, argv, params, result);
  characterised_latency(argc, argv, params, latency_params, result);
  dead_deskew_code(argc, argv, params, result);
  slot_end(argc, argv, params, result);

  std::printf("simulated = %.2f\n", result.simulated_us);
  std::printf("failures = %d\n", result.failures);
  std::printf("cases = %d\n", result.cases);
  std::printf("failed_cal_flagged = %d\n", result.failed_cal_flagged);
  std::printf("case_own_edge_failures = %d\n", result.case_own_edge);
  std::printf("case_deskew_steps_failures = %d\n", result.case_deskew_steps);
  std::printf("case_latency_retrain_failures = %d\n", result.case_latency_retrain);
  std::printf("case_parked_valid_failures = %d\n", result.case_parked_valid);
  std::printf("case_extreme_offset_failures = %d\n", result.case_extreme_offset);
  std::printf("case_latency_characterised_failures = %d\n", result.case_latency_characterised);
  std::printf("case_slot_end_failures = %d\n", result.case_slot_end);
  for (const auto& name : result.misses) std::printf("logic bench: listed miss %s\n", name.c_str());
  std::printf("cpu_s = %.1f\n", static_cast<double>(std::clock()) / CLOCKS_PER_SEC);
  std::printf("%s\n", result.failures == 0 ? "PASS" : "FAIL");
  return 0;
}

}  // namespace

int main(int argc, char** argv) { return main_bench(argc, argv); }
