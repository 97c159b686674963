import numpy as np
import pytest

from tools import deskew_meas as dm

PERIOD = 156.25e-12


def square(delay, count=20, step=0.5e-12, duty=0.5):
    time = np.arange(0, count * PERIOD, step)
    phase = ((time - delay) % PERIOD) / PERIOD
    value = np.where((phase < duty) & (time >= delay), 0.7, 0.0)
    return time, value


def test_crossings_of_a_known_ramp():
    time = np.array([0.0, 1e-12, 2e-12, 3e-12])
    value = np.array([0.0, 0.0, 0.7, 0.7])
    assert dm.crossings(time, value, 0.35) == pytest.approx([1.5e-12])
    assert dm.crossings(time, value, 0.35, rising=False).size == 0


def test_crossings_rejects_garbled_input():
    with pytest.raises(dm.MeasureError):
        dm.crossings([0.0, 1.0], [0.0], 0.3)
    with pytest.raises(dm.MeasureError):
        dm.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.3)
    with pytest.raises(dm.MeasureError):
        dm.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.3)


def test_delay_longer_than_a_period():
    print("tracking a 400 ps delay through 3 codes")
    launches = [1e-9, 2e-9, 3e-9]
    inputs = np.arange(0, 4e-9, PERIOD)
    delays = [400e-12, 402e-12, 405e-12]
    outputs = []
    for edge in inputs:
        code = int(np.searchsorted(launches, edge, side="right")) - 1
        outputs.append(edge + delays[max(code, 0)])
    got = dm.code_delays(inputs, np.array(outputs), launches, [2e-9, 3e-9, 4e-9])
    assert got == pytest.approx(delays, abs=1e-15)


def test_late_edge_fails():
    inputs = np.arange(0, 2e-9, PERIOD)
    with pytest.raises(dm.MeasureError):
        dm.code_delays(inputs, inputs + 300e-12, [0.0], [0.2e-9])


def test_no_output_fails():
    with pytest.raises(dm.MeasureError):
        dm.code_delays(np.arange(0, 1e-9, PERIOD), np.array([]), [0.0], [1e-9])


def test_summary_largest_step_in_both_orders():
    rising = dm.summary([0.0, 1e-12, 4e-12, 5e-12])
    assert rising["step"] == pytest.approx(3e-12)
    assert rising["range"] == pytest.approx(5e-12)
    falling = dm.summary([5e-12, 4e-12, 1e-12, 0.0])
    assert falling["step"] == pytest.approx(3e-12)
    assert falling["range"] == pytest.approx(-5e-12)
    assert falling["nonmonotonic"] == [1, 2, 3]


def test_summary_names_the_backward_code():
    result = dm.summary([0.0, 2e-12, 1.5e-12, 3e-12])
    assert result["nonmonotonic"] == [2]
    assert result["step"] == pytest.approx(2e-12)


def test_summary_rejects_garbled_input():
    with pytest.raises(dm.MeasureError):
        dm.summary([1e-12])
    with pytest.raises(dm.MeasureError):
        dm.summary([1e-12, float("nan")])


def test_duty_of_a_known_square():
    for wanted in (0.4, 0.6):
        time, value = square(10e-12, duty=wanted)
        rises = dm.crossings(time, value, 0.35)
        falls = dm.crossings(time, value, 0.35, rising=False)
        assert dm.duty(rises, falls) == pytest.approx(wanted, abs=0.01)


def test_duty_rejects_missing_edges():
    with pytest.raises(dm.MeasureError):
        dm.duty([1e-12], [2e-12])


def test_next_edge_takes_the_first_in_the_window():
    print("picking the fall after a rise")
    falls = [100e-12, 300e-12, 200e-12]
    assert dm.next_edge(sorted(falls), 150e-12, 1e-9) == pytest.approx(200e-12)
    assert dm.next_edge(sorted(falls), 50e-12, 1e-9) == pytest.approx(100e-12)


def test_next_edge_outside_the_window_fails():
    with pytest.raises(dm.MeasureError):
        dm.next_edge([100e-12, 300e-12], 120e-12, 250e-12)
    with pytest.raises(dm.MeasureError):
        dm.next_edge([], 0.0, 1e-9)


def test_nearest_edge_in_both_orders():
    print("picking the nearest edge")
    assert dm.nearest([100e-12, 260e-12], 240e-12, 50e-12) == pytest.approx(260e-12)
    assert dm.nearest([100e-12, 260e-12], 120e-12, 50e-12) == pytest.approx(100e-12)


def test_nearest_edge_outside_the_window_fails():
    with pytest.raises(dm.MeasureError):
        dm.nearest([100e-12, 400e-12], 250e-12, 50e-12)
    with pytest.raises(dm.MeasureError):
        dm.nearest([], 250e-12, 50e-12)


def complement(time, value):
    return time, 0.7 - value


def edges(time, value):
    return (dm.crossings(time, value, 0.35), dm.crossings(time, value, 0.35, rising=False))


def test_odd_instant_of_a_short_clock_and_its_inverse():
    print("45 % clock with an exact inverse: odd instant 7.8 ps early")
    time, clock = square(20e-12, duty=0.45)
    rises, falls = edges(time, clock)
    rises_b, falls_b = edges(*complement(time, clock))
    offset = dm.instant_offset(rises, falls, rises_b, falls_b, rises[3], PERIOD)
    assert offset == pytest.approx(-0.05 * PERIOD, abs=0.2e-12)


def test_odd_instant_of_two_short_clocks_half_a_period_apart():
    print("45 % clock and a 45 % complement half a period later: no offset")
    time, clock = square(20e-12, duty=0.45)
    shifted = square(20e-12 + PERIOD / 2, duty=0.45)[1]
    rises, falls = edges(time, clock)
    rises_b, falls_b = edges(time, shifted)
    offset = dm.instant_offset(rises, falls, rises_b, falls_b, rises[3], PERIOD)
    assert offset == pytest.approx(0.0, abs=0.2e-12)


def test_odd_instant_takes_the_sign_of_a_late_or_early_complement():
    print("complement rise 3 ps late, then 3 ps early: half of it either way")
    time, clock = square(20e-12)
    rises, falls = edges(time, clock)
    for shift, expected in ((3e-12, 1.5e-12), (-3e-12, -1.5e-12)):
        late = square(20e-12 + PERIOD / 2 + shift, duty=0.5 - shift / PERIOD)[1]
        rises_b, falls_b = edges(time, late)
        offset = dm.instant_offset(rises, falls, rises_b, falls_b, rises[3], PERIOD)
        assert offset == pytest.approx(expected, abs=0.2e-12)


def test_odd_instant_without_a_complement_fails():
    time, clock = square(20e-12)
    rises, falls = edges(time, clock)
    with pytest.raises(dm.MeasureError):
        dm.instant_offset(rises, falls, [], [], rises[3], PERIOD)
    with pytest.raises(dm.MeasureError):
        dm.instant_offset(rises, falls, rises, falls, rises[3] + PERIOD / 3, PERIOD)


def test_last_arrival_inside_the_run():
    print("last edge of a run, and a run that ends too early")
    assert dm.last_arrival([100e-12, 260e-12], 250e-12, 40e-12, 1e-9) == pytest.approx(260e-12)
    with pytest.raises(dm.MeasureError):
        dm.last_arrival([100e-12, 260e-12], 250e-12, 40e-12, 280e-12)
    with pytest.raises(dm.MeasureError):
        dm.last_arrival([100e-12], 250e-12, 40e-12, 1e-9)


def pulse_wave(starts, widths, high_rest=False, edge=10e-12, stop=1e-9):
    """Trapezoidal pulses of known width at half swing about a rest level."""
    time = np.arange(0, stop, 0.5e-12)
    value = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((time - start - width) / edge + 0.5, 0, 1)
        value += rise - fall
    return time, 0.7 * (1 - value if high_rest else value)


def test_pulse_widths_of_known_pulses_either_polarity():
    print("deskew_meas: two pulses of 60 and 35 ps, high and low going")
    for high_rest in (False, True):
        time, value = pulse_wave([200e-12, 400e-12], [60e-12, 35e-12], high_rest)
        widths = dm.pulse_widths(time, value, 0.35, 100e-12, 900e-12)
        assert widths == pytest.approx([60e-12, 35e-12], abs=0.1e-12)


def test_pulse_widths_skip_a_pulse_before_the_window_and_see_a_lost_one():
    time, value = pulse_wave([200e-12, 400e-12], [60e-12, 35e-12])
    assert dm.pulse_widths(time, value, 0.35, 300e-12, 900e-12) == pytest.approx([35e-12], abs=0.1e-12)
    time, value = pulse_wave([], [])
    assert dm.pulse_widths(time, value, 0.35, 100e-12, 900e-12) == []


def test_pulse_widths_fail_on_a_stuck_pulse_or_a_bad_window():
    time, value = pulse_wave([800e-12], [300e-12])
    with pytest.raises(dm.MeasureError, match="not returned"):
        dm.pulse_widths(time, value, 0.35, 100e-12, 950e-12)
    with pytest.raises(dm.MeasureError, match="outside"):
        dm.pulse_widths(time, value, 0.35, 100e-12, 2e-9)
    value[10] = np.nan
    with pytest.raises(dm.MeasureError):
        dm.pulse_widths(time, value, 0.35, 100e-12, 900e-12)
