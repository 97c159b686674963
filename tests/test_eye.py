import numpy as np
import pytest

from tools import eye

UI = eye.UI


def nrz(bits, high, low, rise):
    """A waveform of bits with linear edges of the given 0-100 % time."""
    time = np.arange(0, len(bits) * UI, 0.25e-12)
    value = np.full(time.size, low)
    level = low
    for index, bit in enumerate(bits):
        target = high if bit else low
        start = index * UI
        ramp = np.clip((time - start) / rise, 0, 1)
        after = time >= start
        value[after] = (level + (target - level) * ramp)[after]
        level = target
    return time, value


def test_crossings_finds_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert eye.crossings(time, value, 0.5, rising=True) == pytest.approx([0.5, 2.5])
    assert eye.crossings(time, value, 0.5, rising=False) == pytest.approx([1.5])


def test_eye_of_known_trapezoid():
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0]
    rise = 0.4 * UI
    time, value = nrz(bits, 0.1, -0.1, rise)
    instants = (np.arange(1, len(bits) - 1) + 0.7) * UI
    height, width = eye.eye(time, value, instants, bits[1:-1])
    # Full swing at 0.7 UI, and every edge crosses zero 0.2 UI into its bit
    assert height == pytest.approx(0.2, abs=1e-3)
    assert width == pytest.approx(UI, abs=1.5e-12)


def test_eye_about_trip_level_reads_smaller():
    bits = [0, 1, 0, 0, 1, 1, 0, 1, 0, 1]
    time, value = nrz(bits, 0.1, -0.1, 0.4 * UI)
    instants = (np.arange(1, len(bits) - 1) + 0.7) * UI
    height, width = eye.eye(time, value, instants, bits[1:-1], trip=0.05)
    assert height == pytest.approx(0.1, abs=1e-3)
    # Rising edges pass 0.05 at 0.3 UI and falling ones at 0.1 UI, so ones span 0.8 UI
    assert width == pytest.approx(0.8 * UI, abs=1.5e-12)
    centred, _ = eye.eye(time, value, instants, bits[1:-1], trip=0.0)
    assert height < centred


def test_eye_sign_of_swapped_bits_is_closed():
    bits = [0, 1, 0, 0, 1, 1, 0, 1, 0, 1]
    time, value = nrz(bits, 0.1, -0.1, 0.4 * UI)
    instants = (np.arange(1, len(bits) - 1) + 0.7) * UI
    inverted = [1 - bit for bit in bits[1:-1]]
    height, width = eye.eye(time, value, instants, inverted)
    assert height < 0 and width == 0


def test_worst_in_both_orders():
    assert eye.worst([60.0, 40.0]) == (40.0, 1)
    assert eye.worst([40.0, 60.0]) == (40.0, 0)


def test_missing_input_fails():
    with pytest.raises(ValueError):
        eye.eye([0.0, 1.0], [0.0, 1.0], [0.5], [1])
    with pytest.raises(ValueError):
        eye.worst([])
    with pytest.raises(ValueError):
        eye.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])


def test_mean_power_sign_and_value():
    time = np.linspace(0, 1e-9, 101)
    current = np.full(time.size, -2e-3)
    assert eye.mean_power(time, current, 0.7, 0, 1e-9) == pytest.approx(1.4e-3)
    assert eye.mean_power(time, -current, 0.7, 0, 1e-9) == pytest.approx(-1.4e-3)


def test_centred_width_about_the_instants():
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0]
    time, value = nrz(bits, 0.1, -0.1, 0.4 * UI)
    inner = bits[1:-1]
    # Edges cross zero 0.2 UI into each bit, so the eye spans 0.2 to 1.2 UI
    middle = (np.arange(1, len(bits) - 1) + 0.7) * UI
    assert eye.centred_width(time, value, middle, inner) == pytest.approx(UI, abs=1.5e-12)
    early = (np.arange(1, len(bits) - 1) + 0.5) * UI
    assert eye.centred_width(time, value, early, inner) == pytest.approx(0.6 * UI, abs=1.5e-12)
    late = (np.arange(1, len(bits) - 1) + 0.9) * UI
    assert eye.centred_width(time, value, late, inner) == pytest.approx(0.6 * UI, abs=1.5e-12)
    # The open width does not depend on where the instants sit
    assert eye.eye(time, value, early, inner)[1] == pytest.approx(UI, abs=1.5e-12)


def test_centred_width_at_trip_level_and_closed():
    bits = [0, 1, 0, 0, 1, 1, 0, 1, 0, 1]
    time, value = nrz(bits, 0.1, -0.1, 0.4 * UI)
    inner = bits[1:-1]
    # About 0.05 V ones span 0.3 to 1.1 UI, zeros 0.1 to 1.3 UI: the eye is 0.3 to 1.1 UI
    instants = (np.arange(1, len(bits) - 1) + 0.5) * UI
    assert eye.centred_width(time, value, instants, inner, trip=0.05) == pytest.approx(0.4 * UI, abs=1.5e-12)
    instants = (np.arange(1, len(bits) - 1) + 0.9) * UI
    assert eye.centred_width(time, value, instants, inner, trip=0.05) == pytest.approx(0.4 * UI, abs=1.5e-12)
    # Instants on the edges read a closed eye
    on_edges = (np.arange(1, len(bits) - 1) + 0.2) * UI
    assert eye.centred_width(time, value, on_edges, inner) == 0.0


def test_phase_in_and_wrap():
    origin = 3e-12
    times = origin + np.arange(20) * UI + 10e-12
    assert eye.phase_in(times, origin) == pytest.approx(10e-12, abs=1e-15)
    # Phases either side of the UI boundary average to the boundary, never to mid-UI
    around = origin + np.arange(20) * UI + np.where(np.arange(20) % 2, -2e-12, 2e-12)
    phase = eye.phase_in(around, origin)
    assert min(phase, UI - phase) == pytest.approx(0.0, abs=1e-15)
    assert eye.phase_spread(around, origin) == pytest.approx(2e-12, abs=1e-15)
    clock = origin + np.arange(20) * 2 * UI + 90e-12
    assert eye.phase_in(clock, origin, period=2 * UI) == pytest.approx(90e-12, abs=1e-15)
    assert eye.phase_in(clock, origin) == pytest.approx(90e-12 - UI, abs=1e-15)
    with pytest.raises(ValueError):
        eye.phase_in([], 0.0)
