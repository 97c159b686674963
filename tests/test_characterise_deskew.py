# Deskew run length, clock trains and table holds
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import characterise, planned  # noqa: E402

UI = planned.UI_PS * 1e-12
CLOCK = 2 * UI
VDD = 0.7
SETTLE = characterise.DESKEW_SETTLE
PIN_LAG = 25e-12


def clock(time, first_rise, edge=10e-12):
    """A 0 to VDD clock of the lane's period with linear edges, low before its first rise."""
    phase = np.mod(time - first_rise + edge / 2, CLOCK)
    value = np.clip(phase / edge, 0, 1) - np.clip((phase - CLOCK / 2) / edge, 0, 1)
    value[time < first_rise - edge / 2] = 0.0
    return VDD * value


def line_run(delay, stop, odd_extra=0.0):
    """Pin and sampler clocks of a run whose line delays every edge alike, sampled to stop."""
    time = np.arange(0.0, stop, 0.5e-12)
    first = SETTLE + PIN_LAG
    pin = clock(time, first)
    even = clock(time, first + delay)
    odd = clock(time, first + UI + delay + odd_extra)
    return time, pin, even, odd


def test_the_run_ends_after_two_steady_edges_at_the_bound():
    print("characterise: a delay at the bound leaves two steady edges, 30 ps more leaves one")
    stop = characterise.deskew_stop("tt_0p70_25c", 0)
    bound = characterise.LINE_BOUND_PS["tt"][0] * 1e-12
    time, pin, even, odd = line_run(bound, stop, odd_extra=2e-12)
    delays = characterise.clock_delays(time, pin, even, odd, VDD, start=SETTLE)
    assert delays == pytest.approx([bound * 1e12, bound * 1e12 + 2.0], abs=0.2)
    time, pin, even, odd = line_run(bound + 30e-12, stop)
    with pytest.raises(characterise.CharacteriseError, match="steady"):
        characterise.clock_delays(time, pin, even, odd, VDD, start=SETTLE)


def test_the_run_grows_with_the_code_and_the_slow_corner():
    print("characterise: run ends by corner and code")
    tt_low = characterise.deskew_stop("tt_0p70_25c", 0)
    tt_high = characterise.deskew_stop("tt_0p70_25c", 127)
    ss_high = characterise.deskew_stop("ss_0p665_125c", 127)
    low, high = characterise.LINE_BOUND_PS["tt"]
    assert tt_high - tt_low == pytest.approx((high - low) * 1e-12)
    assert ss_high > tt_high > tt_low
    assert tt_low == pytest.approx(SETTLE + 50e-12 + 2 * CLOCK + 1.5 * UI + low * 1e-12, abs=0.1e-12)
    assert characterise.deskew_stop("tt_0p70_25c", 0, wscale=2.0) - tt_low == pytest.approx(low * 1e-12)
    with pytest.raises(characterise.CharacteriseError):
        characterise.deskew_stop("nokit_0p70_25c", 0)
    with pytest.raises(characterise.CharacteriseError):
        characterise.deskew_stop("tt_0p70_25c", 128)


def test_a_stray_change_after_the_first_pin_edge_does_not_alias():
    print("characterise: a power-up change between the first pin edge and the train")
    delay = 420e-12
    time, pin, even, odd = line_run(delay, 1400e-12)
    stray = (time > SETTLE + PIN_LAG + 60e-12) & (time < SETTLE + PIN_LAG + 160e-12)
    even[stray] = VDD
    odd[stray] = 0.0
    odd[(time > 40e-12) & (time < SETTLE + PIN_LAG + 60e-12)] = VDD
    assert characterise.clock_delays(time, pin, even, odd, VDD, start=SETTLE) == pytest.approx([420.0, 420.0],
                                                                                               abs=0.2)


def test_the_first_pin_edge_is_never_taken_as_steady():
    print("characterise: the first edge, 1 ps late, is skipped")
    delay = 400e-12
    time, pin, even, odd = line_run(delay, 2000e-12)
    first_rise = SETTLE + PIN_LAG + delay
    window = (time > first_rise - 20e-12) & (time < first_rise + 30e-12)
    even[window] = clock(time, SETTLE + PIN_LAG + delay + 1e-12)[window]
    delays = characterise.clock_delays(time, pin, even, odd, VDD, start=SETTLE)
    assert delays == pytest.approx([400.0, 400.0], abs=0.1)
    short = time < SETTLE + PIN_LAG + CLOCK + UI + delay + UI / 2 + 5e-12
    with pytest.raises(characterise.CharacteriseError, match="steady"):
        characterise.clock_delays(time[short], pin[short], even[short], odd[short], VDD, start=SETTLE)
    assert characterise.clock_delays(time[short], pin[short], even[short], odd[short], VDD, start=SETTLE,
                                     skip=0)[0] == pytest.approx(400.5, abs=0.1)


def test_a_train_starts_after_the_last_irregular_change():
    print("characterise: train start and kind")
    rises = np.array([100e-12, 500e-12, 500e-12 + CLOCK, 500e-12 + 2 * CLOCK])
    falls = np.array([150e-12, 500e-12 + UI, 500e-12 + UI + CLOCK])
    start, rise = characterise.train_start(rises, falls)
    assert start == pytest.approx(500e-12) and rise
    start, rise = characterise.train_start(falls[1:], rises[1:])
    assert start == pytest.approx(500e-12) and not rise
    with pytest.raises(characterise.CharacteriseError):
        characterise.train_start(np.array([100e-12, 400e-12]), np.array([250e-12]))
    with pytest.raises(characterise.CharacteriseError):
        characterise.train_start(np.array([]), np.array([]))


def test_the_table_holds_follow_the_highest_flipped_bit():
    print("characterise: reference table holds")
    plan = characterise.table_plan(VDD)
    holds = {(kind, code): hold for kind, code, _, hold in plan}
    assert len(plan) == 128 + 16 + 1
    assert holds[("level", 0)] == pytest.approx(characterise.LONG_HOLD)
    assert holds[("level", 1)] == pytest.approx(90e-12)
    assert holds[("level", 12)] == pytest.approx(180e-12)
    assert holds[("level", 96)] == pytest.approx(600e-12)
    assert holds[("gain", 1)] == pytest.approx(180e-12)
    assert holds[("gain", 12)] == pytest.approx(300e-12)
    assert plan[-1][0] == "park" and plan[-1][3] == pytest.approx(characterise.PARK_HOLD)
    assert sum(holds.values()) * 1e12 == pytest.approx(18180.0)


def test_the_table_holds_stretch_with_the_wire_loads():
    print("characterise: table holds at doubled wire loads")
    single = characterise.table_plan(VDD)
    double = characterise.table_plan(VDD, 2.0)
    assert [hold * 2 for *_, hold in single] == pytest.approx([hold for *_, hold in double])
    assert characterise.table_plan(VDD, 0.5)[5][3] == pytest.approx(single[5][3])
    header = "* ss\n.param vdd=0.665\n.param wscale=2.0\n"
    assert characterise.wire_scale(header) == pytest.approx(2.0)
    assert characterise.wire_scale(".param vdd=0.7\n") == pytest.approx(1.0)
