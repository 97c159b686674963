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
