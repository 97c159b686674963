# Characterisation measures on made-up waveforms
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import characterise, planned, run  # noqa: E402

UI = planned.UI_PS * 1e-12
VDD = 0.7


def square(time, first_rise, period, edge=10e-12, start=None):
    """A 0 to VDD clock with linear edges, low before its first rise."""
    phase = np.mod(time - first_rise + edge / 2, period)
    value = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    value[time < first_rise - edge / 2] = 0.0
    return VDD * value


def test_the_linear_edge_is_centred_on_its_mid_swing():
    text = characterise.linear_edge_pwl(200e-12, 0.0, 1.0)
    points = [float(word.rstrip("p")) for word in text[4:-1].split()]
    assert points[2:] == pytest.approx([190.0, 0.0, 210.0, 1.0])


def test_clock_delays_take_the_edge_a_quiet_start_fixes():
    time = np.arange(0, 3e-9, 0.5e-12)
    pin = square(time, 450e-12, 2 * UI)
    even = square(time, 450e-12 + 358e-12, 2 * UI)
    odd = square(time, 450e-12 + UI + 361e-12, 2 * UI)
    assert characterise.clock_delays(time, pin, even, odd, VDD) == pytest.approx([358.0, 361.0], abs=0.2)
    swapped = characterise.clock_delays(time, pin, odd, even, VDD)
    assert swapped[0] == pytest.approx(361.0 + planned.UI_PS, abs=0.2)
    started_high = even.copy()
    started_high[time < 450e-12 + 380e-12] = VDD
    assert characterise.clock_delays(time, pin, started_high, odd, VDD) == pytest.approx([358.0, 361.0], abs=0.2)
    missing = even.copy()
    missing[time > 2.3e-9] = 0.0
    with pytest.raises(characterise.CharacteriseError):
        characterise.clock_delays(time, pin, missing, odd, VDD)
    with pytest.raises(characterise.CharacteriseError):
        characterise.clock_delays(time, pin, np.zeros_like(time), odd, VDD)


def test_the_flip_offset_is_where_ones_turn_to_zeros():
    offsets = np.linspace(-10e-12, 10e-12, 11)
    decisions = [1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0]
    assert characterise.flip_offset(decisions, offsets) == pytest.approx(-3e-12)
    later = [1] * 8 + [0] * 3
    assert characterise.flip_offset(later, offsets) == pytest.approx(5e-12)
    with pytest.raises(characterise.CharacteriseError):
        characterise.flip_offset([1] * 11, offsets)
    with pytest.raises(characterise.CharacteriseError):
        characterise.flip_offset([1, 0, 1, 0, 1, 0, 1, 0, 0, 0, 0], offsets)
    with pytest.raises(characterise.CharacteriseError):
        characterise.flip_offset([1, 1, 0], offsets)


def test_launch_delays_split_rising_and_falling_edges():
    time = np.arange(0, 3e-9, 0.5e-12)
    pin = square(time, 400e-12, 2 * UI)
    output = square(time, 400e-12 + 30e-12, UI * 2) * 0
    # Output toggles every UI, 30 ps after a rising pin edge and 36 ps after a falling one
    changes = []
    for index in range(36):
        changes.append(400e-12 + index * UI + (30e-12 if index % 2 == 0 else 36e-12))
    level = 0
    for index, change in enumerate(changes):
        level = 1 - level
        output[time >= change] = VDD * level
    rising, falling = characterise.launch_delays(time, pin, output, VDD, after=1e-9)
    assert rising == pytest.approx(30.0, abs=0.6)
    assert falling == pytest.approx(36.0, abs=0.6)
    with pytest.raises(characterise.CharacteriseError):
        characterise.launch_delays(time, pin, np.zeros_like(time), VDD, after=1e-9)


def test_a_word_pairs_even_and_odd_decisions_of_one_rotation():
    even, odd = characterise.DEMUX_EVEN, characterise.DEMUX_ODD
    word = []
    for index in range(5):
        word += [even[(index + 2) % 5], odd[(index + 2) % 5]]
    assert characterise.word_rotation(word) == 2
    shifted = []
    for index in range(5):
        shifted += [even[(index + 2) % 5], odd[(index + 3) % 5]]
    with pytest.raises(characterise.CharacteriseError):
        characterise.word_rotation(shifted)
    with pytest.raises(characterise.CharacteriseError):
        characterise.word_rotation(word[:9])


def test_gray_order_flips_one_bit_and_visits_every_code():
    codes = characterise.gray(128)
    assert sorted(codes) == list(range(128))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))


def test_held_values_read_each_setting_and_catch_one_still_moving():
    holds = [300e-12, 90e-12, 90e-12]
    time = np.arange(0, 1.0e-9, 0.5e-12)
    value = np.where(time < 700e-12, 0.1, np.where(time < 790e-12, 0.2, 0.3))
    held = characterise.held_values(time, value, holds, start=400e-12)
    assert held == pytest.approx([0.1, 0.2, 0.3])
    drifting = value + np.where(time > 790e-12, (time - 790e-12) * 1e7, 0.0)
    with pytest.raises(characterise.CharacteriseError):
        characterise.held_values(time, drifting, holds, start=400e-12)
    with pytest.raises(characterise.CharacteriseError):
        characterise.held_values(time[time < 800e-12], value[time < 800e-12], holds, start=400e-12)


def plan_waves(pad, swing, step, cross):
    """Waves of a table run whose reference steps by `step` a level code."""
    plan = [(kind, code, None, 90e-12) for kind, count in (("level", 128), ("gain", 16))
            for code in characterise.gray(count)] + [("park", 0, None, 90e-12)]
    time = np.arange(0, 400e-12 + len(plan) * 90e-12 + 1e-12, 1e-12)
    even, odd = np.zeros_like(time), np.zeros_like(time)
    for index, (kind, code, _, _) in enumerate(plan):
        inside = time >= 400e-12 + index * 90e-12
        base = swing + (code * step if kind == "level" else 64 * step + (code - 8) * 1e-3)
        even[inside] = base + (0.3 * 0.1 - swing if kind == "park" else 0.0)
        odd[inside] = 0.2 + cross * code
    return plan, {"time": time, "v(pad)": np.full_like(time, pad), "v(ref_even)": even, "v(ref_odd)": odd}


def test_reference_tables_name_the_states_by_the_pad_in_either_order():
    plan, low = plan_waves(0.15, 0.0, 2.5e-3, 1e-5)
    _, high = plan_waves(0.55, 0.1, 2.5e-3, 2e-5)
    for order in ({"a": low, "b": high}, {"a": high, "b": low}):
        values = characterise.reference_tables(order, plan)
        assert values["ref_level_low"][10] == pytest.approx(0.025)
        assert values["ref_level_high"][10] == pytest.approx(0.125)
        assert values["ref_gain_high"][12] - values["ref_gain_high"][8] == pytest.approx(4e-3)
        assert values["ref_cross_level_high"][100] - values["ref_cross_level_high"][0] == pytest.approx(2e-3)
        assert values["level_step_mv"][0] == pytest.approx(2.5)
        assert len(values["ref_level_low"]) == 128 and len(values["ref_gain_low"]) == 16
    _, same = plan_waves(0.16, 0.1, 2.5e-3, 0.0)
    with pytest.raises(characterise.CharacteriseError):
        characterise.reference_tables({"a": low, "b": same}, plan)


def ramp_step(centre, tail=0.0, tail_ps=150.0):
    """A 0 to 0.5 step, a 20 ps ramp at centre, with a share of it rising slowly afterwards."""
    times = np.arange(planned.STEP_POINTS) * planned.DT_PS
    fast = np.clip((times - centre) / 20.0 + 0.5, 0, 1)
    slow = np.where(times > centre, 1 - np.exp(-(times - centre) / tail_ps), 0.0)
    return list(0.5 * ((1 - tail) * fast + tail * slow))


def test_far_phase_puts_the_far_eye_centre_on_the_own_transitions():
    print("model: far crossings 100 ps after launch, own transitions 32 + 45 ps after the clock edge")
    values = {"through_step@f": ramp_step(100.0), "replica_step": ramp_step(40.0),
              "replica_step_fall": ramp_step(50.0), "ser_launch_ps": [32.0]}
    assert run.own_transition_ps(values) == pytest.approx(77.0, abs=0.01)
    assert run.crossing_phase(values["through_step@f"], [0, 1, 1, 0, 1, 0, 0, 1] * 8) == \
        pytest.approx(100.0 - planned.UI_PS, abs=0.01)
    expected = (77.0 - 100.0 - planned.UI_PS / 2) % planned.UI_PS
    assert run.far_phase(values) == pytest.approx(expected, abs=0.01)

    # A later own launch moves the far end later by as much
    later = dict(values, ser_launch_ps=[42.0])
    assert run.far_phase(later) == pytest.approx((expected + 10.0) % planned.UI_PS, abs=0.01)

    # A slow tail puts the pulse peak well after the eye centre, which the phase follows
    tailed = dict(values, **{"through_step@f": ramp_step(100.0, tail=0.3)})
    centre = run.crossing_phase(tailed["through_step@f"], run.far_prbs7(274, seed=0x2B)) + planned.UI_PS / 2
    assert run.pulse_peak(tailed["through_step@f"]) - (centre + planned.UI_PS) > 5.0
    assert run.far_phase(tailed) == pytest.approx((77.0 - centre) % planned.UI_PS, abs=0.01)


def test_far_phase_fails_without_its_figures():
    values = {"through_step@f": ramp_step(100.0), "replica_step": ramp_step(40.0),
              "replica_step_fall": ramp_step(50.0), "ser_launch_ps": [32.0]}
    for key in values:
        with pytest.raises(run.ModelError):
            run.far_phase({name: value for name, value in values.items() if name != key})
    with pytest.raises(run.ModelError):
        run.step_crossing([0.0] * planned.STEP_POINTS, 0.5)
    with pytest.raises(run.ModelError):
        run.crossing_phase(ramp_step(100.0), [1] * 40)


def test_parameter_files_overlay_and_a_garbled_value_fails(tmp_path):
    base = tmp_path / "base.txt"
    over = tmp_path / "over.txt"
    base.write_text("corner tt\nsource channel planned\nser_launch_ps 0\nvdd 0.7\n")
    over.write_text("source channel schematic\nser_launch_ps 31.5\n")
    values = run.read_parameters([base, over])
    assert values["ser_launch_ps"] == [31.5] and values["vdd"] == [0.7]
    over.write_text("ser_launch_ps fast\n")
    with pytest.raises(run.ModelError):
        run.read_parameters([base, over])


def test_the_step_decks_cover_every_code_once():
    print("characterise: delay codes at gain 8 and gain codes at delay 8, the middle pair once")
    pairs = characterise.step_codes()
    assert len(pairs) == len(set(pairs)) == 9
    assert {delay for delay, gain in pairs if gain == 8} == set(characterise.DELAY_CODES)
    assert {gain for delay, gain in pairs if delay == 8} == set(characterise.GAIN_CODES)
    assert all(delay == 8 or gain == 8 for delay, gain in pairs)
    names = {characterise.step_deck(delay, gain) for delay, gain in pairs}
    assert len(names) == 9 and characterise.step_deck(4, 8) != characterise.step_deck(8, 4)
