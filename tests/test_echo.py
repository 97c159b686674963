import numpy as np
import pytest

from tools import echo

UI = 78.125e-12


def ramp_wave(bits, first_edge, delay, edge, low=0.175, high=0.525, step=0.25e-12):
    """Pad-like waveform: straight edges of the given 0-100 % time, centred on each bit edge."""
    time = np.arange(0, first_edge + (len(bits) + 1) * UI, step)
    value = np.full_like(time, high if bits[0] else low)
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        centre = first_edge + k * UI + delay
        share = np.clip((time - centre) / edge + 0.5, 0, 1)
        start = low if bits[k] else high
        end = high if bits[k] else low
        after = time >= centre - edge / 2
        value[after] = start + (end - start) * share[after]
    return time, value


def test_sample_interpolates():
    print("sample: straight line")
    assert echo.sample([0, 1e-9], [0, 1], [0.25e-9])[0] == pytest.approx(0.25)


def test_sample_outside_fails():
    with pytest.raises(echo.EchoError):
        echo.sample([0, 1e-9], [0, 1], [2e-9])


def test_garbled_waveform_fails():
    print("garbled waveforms must fail")
    with pytest.raises(echo.EchoError):
        echo.sample([0, 1e-9, 0.5e-9], [0, 1, 2], [0.2e-9])
    with pytest.raises(echo.EchoError):
        echo.sample([0, 1e-9], [0, float("nan")], [0.2e-9])
    with pytest.raises(echo.EchoError):
        echo.sample([], [], [0.0])


def test_crossings_sense_and_time():
    print("crossings: one rise and one fall")
    time = np.array([0, 10, 20, 30, 40]) * 1e-12
    value = np.array([0, 0, 1, 1, 0])
    times, senses = echo.crossings(time, value, 0.25)
    assert times == pytest.approx([12.5e-12, 37.5e-12])
    assert list(senses) == [1, -1]


def test_edge_delay_known():
    print("edge delay: 7 ps known answer")
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    time, value = ramp_wave(bits, 100e-12, 7e-12, 20e-12)
    assert echo.edge_delay(time, value, 0.35, bits, 100e-12, UI) == pytest.approx(7e-12, abs=0.05e-12)


def test_edge_delay_missing_edge_fails():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    time, value = ramp_wave(bits, 100e-12, 7e-12, 20e-12)
    with pytest.raises(echo.EchoError):
        echo.edge_delay(time, value, 0.35, [0, 1, 1, 0, 1, 0, 0, 1, 0], 100e-12, UI)


def test_centre_of_the_settled_part():
    print("centre: midway between the settled extremes, start-up left out")
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    time, value = ramp_wave(bits, 100e-12, 7e-12, 20e-12, low=0.15, high=0.45)
    value[time < 50e-12] = 0.0
    assert echo.centre(time, value, 100e-12) == pytest.approx(0.30)
    assert echo.centre(time, value, 0.0) == pytest.approx(0.225)


def test_centre_past_the_end_fails():
    bits = [0, 1, 1, 0]
    time, value = ramp_wave(bits, 100e-12, 7e-12, 20e-12)
    with pytest.raises(echo.EchoError):
        echo.centre(time, value, time[-1] + 1e-12)
    with pytest.raises(echo.EchoError):
        echo.centre(time, np.full_like(time, np.nan), 0.0)


def test_late_replica_reads_positive_timing():
    print("timing error: reference 2 ps late, then 2 ps early")
    bits = [0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0]
    first = 100e-12
    time, line = ramp_wave(bits, first, 10e-12, 20e-12)
    indices = list(range(2, len(bits)))
    instants = [first + k * UI + 10e-12 for k in indices]
    labels = echo.histories(bits, indices)
    for shift, sign in ((2e-12, 1), (-2e-12, -1)):
        _, ref = ramp_wave(bits, first, 10e-12 + shift, 20e-12)
        residual = echo.sample(time, line, instants) - echo.sample(time, ref, instants)
        found = echo.errors(echo.history_means(residual, labels))
        # 0.35 V over 20 ps is 17.5 mV/ps, so 2 ps gives 35 mV on each edge.
        assert found["timing"] == pytest.approx(sign * 0.070, abs=1e-3)
        assert found["gain"] == pytest.approx(0, abs=1e-6)
        assert found["level"] == pytest.approx(0, abs=1e-6)


def test_gain_and_level_signs():
    print("gain and level errors: known answers")
    means = {"00": 0.010, "11": 0.030, "01": 0.0, "10": 0.0}
    found = echo.errors(means)
    assert found["gain"] == pytest.approx(0.020)
    assert found["level"] == pytest.approx(0.020)
    means = {"00": -0.030, "11": -0.010, "01": 0.0, "10": 0.0}
    assert echo.errors(means)["level"] == pytest.approx(-0.020)


def test_history_means_needs_every_history():
    with pytest.raises(echo.EchoError):
        echo.history_means([0.1, 0.2], ["00", "11"])


def test_worst_in_both_orders():
    print("worst: the larger sampler in either order")
    first = {"even": [0.003, -0.012], "odd": [0.007, 0.004]}
    second = {"odd": [0.007, 0.004], "even": [0.003, -0.012]}
    assert echo.worst(first) == (pytest.approx(0.012), "even")
    assert echo.worst(second) == (pytest.approx(0.012), "even")
    flipped = {"even": [0.003, 0.004], "odd": [0.007, -0.021]}
    assert echo.worst(flipped) == (pytest.approx(0.021), "odd")


def test_worst_about_trip_level():
    residuals = {"even": [0.020, 0.024], "odd": [0.0, 0.001]}
    assert echo.worst(residuals, {"even": 0.022, "odd": 0.0})[0] == pytest.approx(0.002)


def test_worst_rejects_empty():
    with pytest.raises(echo.EchoError):
        echo.worst({"even": []})
    with pytest.raises(echo.EchoError):
        echo.worst({})


def run_search(error, bits, start, slope, rising):
    """Drive a code search with an error function; return it and the codes it tried."""
    search = echo.CodeSearch(bits, start, slope, rising)
    tried = []
    while not search.done:
        tried.append(search.code)
        search.record(error(search.code))
    return search, tried


def test_search_takes_the_nearer_code_in_both_orders():
    print("code search: zero at 9.4 gives 9, at 9.6 gives 10")
    low, _ = run_search(lambda code: 3.1 * (code - 9.4), 4, 8, 3.0, True)
    high, _ = run_search(lambda code: 3.1 * (code - 9.6), 4, 8, 3.0, True)
    assert (low.result, high.result) == (9, 10)


def test_search_falling_error():
    print("code search: a level error that falls by 2 mV a code, zero at 70.6")
    search, tried = run_search(lambda code: -2.0e-3 * (code - 70.6), 7, 64, 2.0e-3, False)
    assert search.result == 71
    assert len(tried) <= 4


def test_search_matches_every_nearest_code():
    print("code search: a curved rising error against the nearest code, 30 zeros")
    for zero in np.linspace(0.2, 14.8, 30):
        def error(code, zero=zero):
            return 8.0 * (code - zero) + 0.6 * (code - zero) ** 3
        search, tried = run_search(error, 4, 8, 10.0, True)
        nearest = min(range(16), key=lambda code: abs(error(code)))
        assert search.result == nearest
        assert not search.at_end
        assert len(tried) == len(set(tried))
        assert len(tried) <= 7


def test_search_with_a_slope_twice_or_half_the_true_one():
    for slope in (1.0, 4.0):
        search, tried = run_search(lambda code: -2.0 * (code - 40.3), 7, 64, slope, False)
        assert search.result == 40
        assert len(tried) <= 6


def test_search_stops_at_the_ends():
    print("code search: zeros past either end")
    top, _ = run_search(lambda code: code - 20.0, 4, 8, 1.0, True)
    bottom, _ = run_search(lambda code: code + 3.0, 4, 8, 1.0, True)
    assert (top.result, top.at_end) == (15, True)
    assert (bottom.result, bottom.at_end) == (0, True)


def test_search_rejects_bad_input():
    with pytest.raises(echo.EchoError):
        echo.CodeSearch(4, 16, 1.0, True)
    with pytest.raises(echo.EchoError):
        echo.CodeSearch(4, 8, 0.0, True)
    search = echo.CodeSearch(4, 8, 1.0, True)
    with pytest.raises(echo.EchoError):
        search.record(float("nan"))
    search, _ = run_search(lambda code: code - 5.2, 4, 8, 1.0, True)
    with pytest.raises(echo.EchoError):
        search.record(1.0)


def test_edge_times_in_order():
    print("edge times: one crossing for each change of bit")
    bits = [0, 1, 1, 0, 1]
    time, value = ramp_wave(bits, 100e-12, 5e-12, 10e-12)
    times = echo.edge_times(time, value, 0.35, bits, 100e-12)
    assert times == pytest.approx([100e-12 + k * UI + 5e-12 for k in (1, 3, 4)], abs=0.05e-12)


def test_edge_times_wrong_sense_fails():
    bits = [0, 1, 1, 0, 1]
    time, value = ramp_wave(bits, 100e-12, 5e-12, 10e-12)
    with pytest.raises(echo.EchoError):
        echo.edge_times(time, value, 0.35, [1, 0, 0, 1, 0], 100e-12)


def test_runs_before_each_edge():
    print("runs: sense and length before each edge")
    assert echo.runs_before([0, 0, 0, 0, 1, 0, 1, 1, 1, 1, 0]) == [
        ("rise", 4), ("fall", 1), ("rise", 1), ("fall", 4)]


SKEW_BITS = [0, 0, 0, 0, 1, 1, 1, 1, 0, 1, 0, 0, 0, 0, 1, 0, 1, 1, 1, 1, 0]


def skewed_replica(bits, line, shifts):
    """Replica crossings displaced from the line's by the shift of each edge's class."""
    shifted = []
    for (sense, length), when in zip(echo.runs_before(bits), line):
        kind = "short" if length == 1 else "long" if length >= 4 else "mid"
        shifted.append(when + shifts.get(f"{sense}_{kind}", 0.0))
    return np.array(shifted)


def test_skews_known_answer():
    print("skews: 1 ps late after one bit on rising edges, 0.5 ps early after long falls")
    line = np.arange(len(echo.runs_before(SKEW_BITS))) * 100e-12
    replica = skewed_replica(SKEW_BITS, line, {"rise_short": 1e-12, "fall_long": -0.5e-12})
    skews = echo.skews_by_run(SKEW_BITS, line, replica)
    assert skews["rise_short"] == pytest.approx(1e-12)
    assert skews["fall_long"] == pytest.approx(-0.5e-12)
    assert skews["rise_long"] == pytest.approx(0.0, abs=1e-18)
    assert skews["fall_short"] == pytest.approx(0.0, abs=1e-18)


def test_skews_sign_follows_the_replica():
    print("skews: swapping line and replica swaps the sign")
    line = np.arange(len(echo.runs_before(SKEW_BITS))) * 100e-12
    replica = skewed_replica(SKEW_BITS, line, {"rise_long": 2e-12})
    assert echo.skews_by_run(SKEW_BITS, replica, line)["rise_long"] == pytest.approx(-2e-12)


def test_skews_need_every_class():
    line = np.arange(len(echo.runs_before([0, 0, 0, 0, 1, 1, 1, 1, 0]))) * 100e-12
    with pytest.raises(echo.EchoError):
        echo.skews_by_run([0, 0, 0, 0, 1, 1, 1, 1, 0], line, line)


def test_skews_reject_garbled_crossings():
    line = np.arange(len(echo.runs_before(SKEW_BITS))) * 100e-12
    with pytest.raises(echo.EchoError):
        echo.skews_by_run(SKEW_BITS, line, line[:-1])
    garbled = line.copy()
    garbled[2] = np.nan
    with pytest.raises(echo.EchoError):
        echo.skews_by_run(SKEW_BITS, line, garbled)


def test_spread_in_both_orders():
    print("spread: largest less smallest in either order")
    assert echo.spread([0.3e-12, -0.9e-12, 0.1e-12]) == pytest.approx(1.2e-12)
    assert echo.spread([0.1e-12, 0.3e-12, -0.9e-12]) == pytest.approx(1.2e-12)
    with pytest.raises(echo.EchoError):
        echo.spread([])
    with pytest.raises(echo.EchoError):
        echo.spread([0.1, float("nan")])


def test_zero_code_between_and_past_the_codes():
    print("zero code: inside the codes and extrapolated past them")
    assert echo.zero_code([0, 8, 15], [-8e-12, -0.5e-12, 6.5e-12]) == pytest.approx(8.5)
    assert echo.zero_code([15, 0, 8], [6.5e-12, -8e-12, -0.5e-12]) == pytest.approx(8.5)
    assert echo.zero_code([0, 8, 15], [8e-12, 0.5e-12, -6.5e-12]) == pytest.approx(8.5)
    assert echo.zero_code([0, 8, 15], [2e-12, 10e-12, 17e-12]) == pytest.approx(-2.0)
    assert echo.zero_code([0, 8, 15], [-17e-12, -10e-12, -3e-12]) == pytest.approx(18.0)


def test_zero_code_rejects_bad_input():
    with pytest.raises(echo.EchoError):
        echo.zero_code([8], [1e-12])
    with pytest.raises(echo.EchoError):
        echo.zero_code([0, 0], [1e-12, 2e-12])
    with pytest.raises(echo.EchoError):
        echo.zero_code([0, 8], [1e-12, float("nan")])
    with pytest.raises(echo.EchoError):
        echo.zero_code([0, 8], [1e-12, 1e-12])


def test_settled_instants_at_the_ends_of_long_runs():
    print("settled instants: half a UI before each long run ends")
    bits = [0, 0, 0, 0, 1, 1, 1, 1, 0, 1, 1]
    high, low = echo.settled_instants(bits, 100e-12, UI, 10e-12)
    assert high == pytest.approx([100e-12 + 8 * UI + 10e-12 - UI / 2])
    assert low == pytest.approx([100e-12 + 4 * UI + 10e-12 - UI / 2])
    with pytest.raises(echo.EchoError):
        echo.settled_instants([0, 1, 0, 1, 1, 1, 1], 100e-12, UI, 10e-12)


def test_ratio_against_a_share():
    print("ratio: replica current against a quarter of the main one")
    assert echo.ratio(400e-6, 100e-6, 0.25) == pytest.approx(1.0)
    assert echo.ratio(-400e-6, -50e-6, 0.25) == pytest.approx(0.5)
    assert echo.ratio(0.05, 0.1) == pytest.approx(2.0)
    with pytest.raises(echo.EchoError):
        echo.ratio(0.0, 1.0)
    with pytest.raises(echo.EchoError):
        echo.ratio(float("nan"), 1.0)


def test_history_takes_the_larger_sense():
    print("history: larger of the rising and falling short-long gap, in both orders")
    classes = {"rise_short": 1.0e-12, "rise_long": 0.2e-12, "fall_short": -0.5e-12, "fall_long": 0.0}
    assert echo.history(classes) == pytest.approx(0.8e-12)
    swapped = {"rise_short": -0.5e-12, "rise_long": 0.0, "fall_short": 1.0e-12, "fall_long": 0.2e-12}
    assert echo.history(swapped) == pytest.approx(0.8e-12)
    classes["fall_long"] = -1.5e-12
    assert echo.history(classes) == pytest.approx(1.0e-12)


def test_history_rejects_missing_or_garbled_classes():
    with pytest.raises(echo.EchoError):
        echo.history({"rise_short": 1.0, "rise_long": 0.0, "fall_short": 0.0})
    with pytest.raises(echo.EchoError):
        echo.history({"rise_short": 1.0, "rise_long": 0.0, "fall_short": float("nan"), "fall_long": 0.0})
