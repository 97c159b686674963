# Double-edge steps and far gains on made-up waveforms
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import characterise, planned  # noqa: E402

UI = planned.UI_PS * 1e-12
DT = UI / planned.POINTS
RISE = characterise.EDGES_ORIGIN
FALL = RISE + characterise.EDGES_HOLD
STOP = FALL + characterise.EDGES_HOLD
TIME = np.arange(0.0, STOP, 0.5e-12)


def ramp(time, start, length):
    return np.clip((time - start) / length, 0.0, 1.0)


def double_edge(low=0.2, high=0.55, end=0.2, rise_at=30e-12, rise_length=20e-12, fall_at=50e-12,
                fall_length=40e-12):
    """A node that rises from low to high and falls to end, each edge a linear ramp after its origin."""
    return (low + (high - low) * ramp(TIME, RISE + rise_at, rise_length)
            - (high - end) * ramp(TIME, FALL + fall_at, fall_length))


def test_rising_and_falling_steps_keep_their_own_shapes():
    print("characterise: a rise 30 ps after its origin and a slower fall 50 ps after its own")
    first, second, last, rising, falling = characterise.edge_steps(TIME, double_edge(), RISE, FALL)
    assert (first, second, last) == pytest.approx((0.2, 0.55, 0.2))
    grid = np.arange(planned.STEP_POINTS) * DT
    assert rising == pytest.approx(ramp(grid, 30e-12, 20e-12), abs=1e-6)
    assert falling == pytest.approx(ramp(grid, 50e-12, 40e-12), abs=1e-6)
    assert np.interp(0.5, rising, grid) < np.interp(0.5, falling, grid)


def test_a_falling_node_still_gives_shares_that_rise():
    print("characterise: a reference that moves down on the rising edge")
    wave = double_edge(low=0.5, high=0.2, end=0.5)
    _, _, _, rising, falling = characterise.edge_steps(TIME, wave, RISE, FALL)
    assert rising[-1] == pytest.approx(1.0) and falling[-1] == pytest.approx(1.0)
    assert rising[5] == pytest.approx(0.0)


def test_the_fall_is_scaled_by_its_own_swing():
    print("characterise: a fall that ends 10 mV short of the first level")
    _, _, last, _, falling = characterise.edge_steps(TIME, double_edge(end=0.21), RISE, FALL)
    assert last == pytest.approx(0.21)
    assert falling[-1] == pytest.approx(1.0)


def test_a_node_that_ignores_an_edge_fails():
    print("characterise: a node that never falls, and edges too close together")
    flat = double_edge(end=0.55)
    with pytest.raises(characterise.CharacteriseError):
        characterise.edge_steps(TIME, flat, RISE, FALL)
    with pytest.raises(characterise.CharacteriseError):
        characterise.edge_steps(TIME, double_edge(), RISE, RISE + 200e-12)


def far_runs(rise_gain=1.4, fall_gain=1.55, low_gain=1.05, high_gain=1.10, even=0.004, amplitude=0.225):
    """Pad runs with the far end stepping both ways, a passive far waveform and a known gain."""
    pad_rise, pad_fall = RISE + 100e-12, FALL + 95e-12
    gain = np.where(TIME < pad_rise + 30e-12, low_gain, np.where(TIME < pad_fall + 30e-12, high_gain, low_gain))
    gain = gain + (rise_gain - low_gain) * np.exp(-0.5 * ((TIME - pad_rise) / 12e-12) ** 2)
    gain = gain + (fall_gain - high_gain) * np.exp(-0.5 * ((TIME - pad_fall) / 12e-12) ** 2)
    passive = amplitude * 0.48 * (ramp(TIME, characterise.FAR_FIRST + 60e-12, 40e-12)
                                  - 2 * ramp(TIME, characterise.FAR_SECOND + 60e-12, 40e-12))
    own = 0.2 + 0.35 * ramp(TIME, pad_rise - 10e-12, 20e-12) - 0.35 * ramp(TIME, pad_fall - 10e-12, 20e-12)
    up = own + gain * passive + even * passive ** 2 / amplitude ** 2
    down = own - gain * passive + even * passive ** 2 / amplitude ** 2
    return up, down, passive, pad_rise, pad_fall, amplitude


def test_far_gains_are_read_about_each_edge_and_between_them():
    print("characterise: far gains 1.05 low, 1.10 high, 1.40 at the rise and 1.55 at the fall")
    gains = characterise.far_gains(TIME, *far_runs())
    centre = planned.POINTS // 2
    assert len(gains["far_gain_rise"]) == 2 * planned.POINTS + 1
    assert gains["far_gain_rise"][centre] == pytest.approx(1.40, abs=1e-3)
    assert gains["far_gain_fall"][centre] == pytest.approx(1.55, abs=1e-3)
    assert gains["far_gain_steady"] == pytest.approx([1.05, 1.10], abs=2e-3)
    assert gains["far_gain_rise"][0] == pytest.approx(1.05, abs=0.02)
    assert gains["far_gain_fall"][0] == pytest.approx(1.10, abs=0.02)

    # Swap which gain each edge and level has
    swapped = characterise.far_gains(TIME, *far_runs(rise_gain=1.55, fall_gain=1.40, low_gain=1.10,
                                                     high_gain=1.05))
    assert swapped["far_gain_rise"][centre] == pytest.approx(1.55, abs=1e-3)
    assert swapped["far_gain_fall"][centre] == pytest.approx(1.40, abs=1e-3)
    assert swapped["far_gain_steady"] == pytest.approx([1.10, 1.05], abs=2e-3)


def test_far_gains_fail_on_an_unsettled_or_missing_far_step():
    print("characterise: a far step that never arrives, and a run with no far end at all")
    up, down, passive, pad_rise, pad_fall, amplitude = far_runs()
    late = np.where(TIME < pad_rise + 20e-12, 0.0, passive)
    with pytest.raises(characterise.CharacteriseError):
        characterise.far_gains(TIME, up, down, late, pad_rise, pad_fall, amplitude)
    with pytest.raises(characterise.CharacteriseError):
        characterise.far_gains(TIME, up, up, passive, pad_rise, pad_fall, amplitude)
    short = TIME < pad_fall
    with pytest.raises(characterise.CharacteriseError):
        characterise.far_gains(TIME[short], up[short], down[short], passive[short], pad_rise, pad_fall, amplitude)


def test_the_far_source_mirrors_about_the_parked_level():
    up = characterise.far_source(0.35, 0.225, 1)
    down = characterise.far_source(0.35, 0.225, -1)
    levels = lambda text: [float(word) for word in text[4:-1].split()[1::2]]  # noqa: E731
    assert levels(up) == pytest.approx([0.35, 0.35, 0.575, 0.575, 0.125])
    assert levels(down) == pytest.approx([0.35, 0.35, 0.125, 0.125, 0.575])


def test_the_reverse_channel_deck_drives_the_far_end():
    deck = characterise.channel_deck("* header", "far")
    assert "Rs src far 50" in deck and "Rnear near 0 50" in deck
    assert "Rfar far 0 50" not in deck
    assert "Rs src near 50" in characterise.channel_deck("* header", "near")


def test_the_launching_edge_is_the_last_clock_crossing_either_way():
    time = np.arange(0.0, 2e-9, 0.5e-12)
    clock = 0.7 * (np.mod(time - 100e-12, 2 * UI) < UI)
    assert characterise.launching_edge(time, clock, 100e-12 + 3 * UI + 31e-12, 0.7) == \
        pytest.approx(100e-12 + 3 * UI, abs=0.5e-12)
    assert characterise.launching_edge(time, clock, 100e-12 + 4 * UI + 5e-12, 0.7) == \
        pytest.approx(100e-12 + 4 * UI, abs=0.5e-12)
    with pytest.raises(characterise.CharacteriseError):
        characterise.launching_edge(time, np.zeros_like(time), 1e-9, 0.7)


def test_the_serialiser_data_step_up_then_down():
    lines = characterise.serialiser_drive(0.7, [1e-9, 2e-9])
    data = next(line for line in lines if line.startswith("Vdata"))
    levels = [float(word) for word in data[data.index("(") + 1:-1].split()[1::2]]
    assert levels == pytest.approx([0.0, 0.0, 0.7, 0.7, 0.0])
    data = next(line for line in characterise.serialiser_drive(0.7, [1e-9]) if line.startswith("Vdata"))
    assert [float(word) for word in data[data.index("(") + 1:-1].split()[1::2]] == pytest.approx([0.0, 0.0, 0.7])
    assert sum(line.startswith("Rd") for line in lines) == 10


def test_the_reference_crossing_is_timed_from_the_serialiser_output():
    time = np.arange(0.0, characterise.TX_ORIGIN + 250e-12, 0.5e-12)
    ser_out = 0.7 * ramp(time, characterise.TX_ORIGIN - 10e-12, 20e-12)
    for delay in (50e-12, 57e-12):
        node = 0.2 + 0.3 * ramp(time, characterise.TX_ORIGIN + delay - 10e-12, 20e-12)
        wave = {"time": time, "v(ser_out)": ser_out, "v(ref_even)": node}
        assert characterise.mid_crossing(wave, "v(ref_even)", 0.7) == pytest.approx(delay, abs=0.1e-12)
    with pytest.raises(characterise.CharacteriseError):
        characterise.mid_crossing({"time": time, "v(ser_out)": ser_out, "v(ref_even)": np.full_like(time, 0.2)},
                                  "v(ref_even)", 0.7)


def test_the_step_edge_waits_longer_with_heavier_wire_loads():
    print("characterise: step decks settle 200 ps after the ramp, 400 ps with doubled wire loads")
    assert characterise.step_origin() == pytest.approx(characterise.RAMP + 200e-12)
    assert characterise.TX_ORIGIN == pytest.approx(characterise.step_origin(1.0))
    assert characterise.step_origin(2.0) - characterise.step_origin(1.0) == pytest.approx(200e-12)
    assert characterise.step_origin(0.5) == pytest.approx(characterise.step_origin(1.0))


def test_the_reference_crossing_follows_the_origin_given():
    print("characterise: a later origin skips an earlier serialiser edge")
    origin = characterise.step_origin(2.0)
    time = np.arange(0.0, origin + 250e-12, 0.5e-12)
    ser_out = 0.7 * ramp(time, origin - 10e-12, 20e-12)
    early = 0.7 * ramp(time, characterise.TX_ORIGIN - 10e-12, 20e-12) * (time < characterise.TX_ORIGIN + 60e-12)
    node = 0.2 + 0.3 * ramp(time, origin + 53e-12 - 10e-12, 20e-12)
    wave = {"time": time, "v(ser_out)": ser_out + early, "v(ref_even)": node}
    assert characterise.mid_crossing(wave, "v(ref_even)", 0.7, origin) == pytest.approx(53e-12, abs=0.1e-12)
    early_start = characterise.mid_crossing(wave, "v(ref_even)", 0.7)
    assert early_start == pytest.approx(origin - characterise.TX_ORIGIN + 53e-12, abs=0.1e-12)


def test_a_far_run_must_reach_past_its_last_read():
    print("characterise: far runs end after the steady stretch that follows the fall")
    fall_read = FALL + 120e-12 + characterise.STEADY_TO
    assert fall_read < characterise.FAR_STOP < STOP
    characterise.reaches(np.arange(0.0, characterise.FAR_STOP, 1e-12), fall_read)
    with pytest.raises(characterise.CharacteriseError, match="before its read"):
        characterise.reaches(np.arange(0.0, fall_read - 5e-12, 1e-12), fall_read)
