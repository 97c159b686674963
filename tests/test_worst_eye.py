import itertools

import numpy as np
import pytest

from tools import worst_eye
from synthetic_echo import history_echo

UI = 78.125e-12
START = 100e-12


def tent_pulse(delay, taps, phase):
    """Pulse that is taps[m] at phase + m*UI and straight between, zero before phase."""
    points = phase + UI * np.arange(len(taps) + 1)
    return np.interp(delay, points, list(taps) + [0.0], left=0.0, right=0.0)


def step_wave(taps, phase, low=0.2, length=48, dt=UI / 160):
    """Step run whose bipolar pulse is the tent pulse: twice the pulses of every bit after the edge.

    The time grid holds the pulse's corners, so the samples between them are exact.
    """
    time = START + dt * np.arange(-int(START / dt), int(round(length * UI / dt)) + 1)
    delay = time - START
    rise = sum(2 * tent_pulse(delay - j * UI, taps, phase) for j in range(length + 1))
    return time, low + rise


def test_step_taps_and_levels():
    print("step: taps of a known pulse, its levels and the pulse check")
    taps = [0.0, 0.1, 0.02, -0.01, 0.005]
    step = worst_eye.Step("far", *step_wave(taps, 0.5 * UI), START, UI)
    assert step.low == pytest.approx(0.2, abs=1e-12)
    assert step.high == pytest.approx(0.2 + 2 * sum(taps), abs=1e-9)
    assert step.mid == pytest.approx(0.2 + sum(taps), abs=1e-9)
    shifts, found = step.taps(0.5 * UI, 8)
    assert list(shifts) == list(range(-2, 8))
    assert found == pytest.approx([0, 0] + taps + [0, 0, 0], abs=1e-9)
    main, isi, shift = worst_eye.peak(found, shifts)
    assert (main, shift) == (pytest.approx(0.1), 1)
    assert isi == pytest.approx(0.035, abs=1e-9)

    # Half a UI later the main cursor lies halfway to its neighbours
    _, later = step.taps(1.0 * UI, 8)
    assert worst_eye.peak(later, shifts, main_shift=1)[0] == pytest.approx(0.06, abs=1e-9)


def test_superposed_bits_match_the_direct_sum():
    taps = [0.0, 0.1, 0.02, -0.01]
    step = worst_eye.Step("far", *step_wave(taps, 0.3 * UI), START, UI)
    bits = [int(b) for b in np.random.default_rng(5).integers(0, 2, 200)]
    instants = 0.2e-9 + UI * (60.7 + 2 * np.arange(40))
    index = np.floor((instants - 0.2e-9) / UI).astype(int)
    expected = sum((2 * np.array([bits[k - m] for k in index]) - 1) * tent_pulse(
        instants - 0.2e-9 - (index - m) * UI, taps, 0.3 * UI) for m in range(6))
    assert step.superpose(bits, 0.2e-9, instants) == pytest.approx(expected, abs=1e-9)
    with pytest.raises(worst_eye.PartError):
        step.superpose(bits[:50], 0.2e-9, instants)


def test_step_that_is_not_settled_or_too_short_fails():
    time, wave = step_wave([0.0, 0.1], 0.5 * UI)
    with pytest.raises(worst_eye.PartError, match="flat"):
        worst_eye.Step("far", time, wave + 1e-3 * (time > time[-1] - UI / 2), START, UI)
    with pytest.raises(worst_eye.PartError, match="flat"):
        worst_eye.Step("far", time, wave + 1e-3 * (time < START / 2), START, UI)
    step = worst_eye.Step("far", time, wave, START, UI)
    with pytest.raises(worst_eye.PartError, match="ends"):
        step.taps(0.5 * UI, 60)


@pytest.mark.parametrize("garbled", [None, [], "far", [0.1, float("nan")], [[0.1, 0.2]]])
def test_missing_or_garbled_part_fails(garbled):
    with pytest.raises(worst_eye.PartError):
        worst_eye.part("far", garbled)


def test_part_of_the_wrong_length_fails():
    with pytest.raises(worst_eye.PartError, match="where 3"):
        worst_eye.part("far", [0.1, 0.2], 3)
    time, wave = step_wave([0.0, 0.1], 0.5 * UI)
    with pytest.raises(worst_eye.PartError):
        worst_eye.Step("far", time, wave[:-1], START, UI)


def test_histories_and_classes():
    bits = [0, 1, 1, 0, 0, 0, 1, 0]
    start = 1e-9
    instants = start + UI * np.array([3, 5, 6]) + 3e-12
    labels, transition = worst_eye.histories(bits, start, instants, UI, 4)
    assert labels == ["0110", "1000", "0001"]
    assert list(transition) == [True, False, True]
    with pytest.raises(worst_eye.PartError):
        worst_eye.histories(bits, start, [start + UI * 2], UI, 4)


def known_fit_inputs(gains=(1.5, 1.1), echo_sign=1.0, noise=0.0, seed=3):
    """Line values from known gains and a known echo by history at 160 instants."""
    rng = np.random.default_rng(seed)
    labels = ["".join(bits) for bits in itertools.product("01", repeat=4)] * 10
    transition = np.array([label[2] != label[3] for label in labels])
    far = rng.uniform(-0.12, 0.12, len(labels))
    crosstalk = rng.uniform(-0.005, 0.005, len(labels))
    echo = {label: echo_sign * history_echo(label) for label in set(labels)}
    values = (np.where(transition, gains[0], gains[1]) * (far + crosstalk)
              + np.array([echo[label] for label in labels]) + noise * rng.standard_normal(len(labels)))
    return values, far, crosstalk, transition, labels, echo


def test_fit_recovers_gains_and_echo():
    print("parts fit: both gains and every history's echo from exact data")
    values, far, crosstalk, transition, labels, echo = known_fit_inputs()
    result = worst_eye.fit(values, far, crosstalk, transition, labels)
    assert result["gains"]["transition"] == pytest.approx(1.5, abs=1e-9)
    assert result["gains"]["steady"] == pytest.approx(1.1, abs=1e-9)
    for label, value in echo.items():
        assert result["echo"][label] == pytest.approx(value, abs=1e-9)
    assert result["classes"]["0101"] == "transition" and result["classes"]["0110"] == "transition"
    assert result["classes"]["0111"] == "steady"
    assert result["rms"] < 1e-9


def test_levels_worst_over_classes_in_both_orders():
    # Opening 0.1 - 0.035 - 0.014 = 0.051; transition echo -13 to +15 mV, steady -1 to +5 mV
    values, far, crosstalk, transition, labels, _ = known_fit_inputs((1.5, 1.1))
    found = worst_eye.levels(worst_eye.fit(values, far, crosstalk, transition, labels), 0.1, 0.035, 0.014, 0.003)
    assert (found["one_class"], found["zero_class"]) == ("steady", "steady")
    assert found["one"] == pytest.approx(1.1 * 0.051 - 0.001 - 0.003, abs=1e-9)
    assert found["zero"] == pytest.approx(-1.1 * 0.051 + 0.005 - 0.003, abs=1e-9)
    assert found["height"] == pytest.approx(2 * 0.0521, abs=1e-9)

    values, far, crosstalk, transition, labels, _ = known_fit_inputs((1.2, 1.1))
    found = worst_eye.levels(worst_eye.fit(values, far, crosstalk, transition, labels), 0.1, 0.035, 0.014, 0.003)
    assert (found["one_class"], found["zero_class"]) == ("transition", "transition")
    assert found["one"] == pytest.approx(1.2 * 0.051 - 0.013 - 0.003, abs=1e-9)
    assert found["zero"] == pytest.approx(-1.2 * 0.051 + 0.015 - 0.003, abs=1e-9)
    assert found["height"] == pytest.approx(2 * 0.0452, abs=1e-9)


def test_swapped_echo_gives_another_eye():
    values, far, crosstalk, transition, labels, _ = known_fit_inputs()
    base = worst_eye.levels(worst_eye.fit(values, far, crosstalk, transition, labels), 0.1, 0.035, 0.014, 0.003)
    values, far, crosstalk, transition, labels, _ = known_fit_inputs(echo_sign=-1.0)
    swapped = worst_eye.levels(worst_eye.fit(values, far, crosstalk, transition, labels), 0.1, 0.035, 0.014, 0.003)
    assert swapped["one"] == pytest.approx(1.1 * 0.051 - 0.005 - 0.003, abs=1e-9)
    assert swapped["height"] == pytest.approx(2 * 0.0481, abs=1e-9)
    assert abs(swapped["height"] - base["height"]) > 0.005


def test_noise_follows_the_spread_in_each_history():
    print("noise: none on exact data, and twice the noise for twice the spread")
    values, far, crosstalk, transition, labels, _ = known_fit_inputs()
    exact = worst_eye.levels(worst_eye.fit(values, far, crosstalk, transition, labels), 0.1, 0.035, 0.014, 0.0)
    assert exact["noise"] < 1e-9
    found = []
    for noise in (0.002, 0.004):
        values, far, crosstalk, transition, labels, _ = known_fit_inputs(noise=noise)
        result = worst_eye.fit(values, far, crosstalk, transition, labels)
        found.append(worst_eye.levels(result, 0.1, 0.035, 0.014, 0.0)["noise"])
    # Ten instants a history: the level's error is about 2 mV / sqrt(10), doubled for the height
    assert 0.6e-3 < found[0] < 2.5e-3
    assert found[1] / found[0] == pytest.approx(2.0, rel=0.05)


def test_fit_refuses_bad_inputs():
    values, far, crosstalk, transition, labels, _ = known_fit_inputs()
    with pytest.raises(worst_eye.PartError, match="where"):
        worst_eye.fit(values, far[:-1], crosstalk, transition, labels)
    with pytest.raises(worst_eye.PartError, match="not a number"):
        worst_eye.fit(values, np.where(np.arange(far.size) == 7, np.nan, far), crosstalk, transition, labels)
    with pytest.raises(worst_eye.PartError, match="missing"):
        worst_eye.fit(values, far, None, transition, labels)
    mixed = transition.copy()
    mixed[0] = not mixed[0]
    with pytest.raises(worst_eye.PartError, match="both classes"):
        worst_eye.fit(values, far, crosstalk, mixed, labels)
    with pytest.raises(worst_eye.PartError, match="fewer than"):
        worst_eye.fit(values[:40], far[:40], crosstalk[:40], transition[:40], labels[:40])
    steady = [label for label in labels if label[2] == label[3]]
    rows = [k for k, label in enumerate(labels) if label[2] == label[3]]
    with pytest.raises(worst_eye.PartError, match="transition class"):
        worst_eye.fit(values[rows], far[rows], crosstalk[rows], transition[rows], steady)


def test_widths_of_known_flags():
    assert worst_eye.widths([0, 1, 1, 1, 1, 1, 0], 2e-12) == (pytest.approx(8e-12), pytest.approx(8e-12))
    # Open run off centre: the widest run beside a centred width set by the nearer edge
    assert worst_eye.widths([1, 1, 1, 1, 1, 0, 0], 2e-12) == (pytest.approx(8e-12), pytest.approx(4e-12))
    assert worst_eye.widths([0, 1, 1, 1, 1, 1, 1, 0, 0], 2e-12) == (pytest.approx(10e-12), pytest.approx(8e-12))
    assert worst_eye.widths([1, 1, 0, 1, 1], 2e-12) == (2e-12, 0.0)
    with pytest.raises(worst_eye.PartError):
        worst_eye.widths([1, 1], 2e-12)


def test_pulse_without_a_rising_tap_fails():
    with pytest.raises(worst_eye.PartError):
        worst_eye.peak([-0.01, -0.1, 0.0], [0, 1, 2])
