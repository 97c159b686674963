import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest
from synthetic_echo import history_echo

spec = importlib.util.spec_from_file_location("lane", Path(__file__).parent.parent / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

UI = lane.UI
VDD = 0.7


def stream_wave(time, bits, start, high, low, edge=20e-12):
    """NRZ with linear edges of `edge`, bit k starting at start + k*UI."""
    index = np.floor((time - start) / UI).astype(int)
    index = np.clip(index, 0, len(bits) - 1)
    levels = np.where(np.asarray(bits)[index] == 1, high, low)
    previous = np.where(np.asarray(bits)[np.clip(index - 1, 0, None)] == 1, high, low)
    into = (time - start) - index * UI
    ramp = np.clip(into / edge, 0, 1)
    return previous + (levels - previous) * ramp


def synthetic(flip=(), far_delay=30e-12, swing=0.08):
    codes = lane.default_codes()
    plan = lane.plan_run(codes, 20e-12)
    time = np.arange(0, plan["stop"], 0.5e-12)
    far_bits, tx_bits = plan["far_bits"], plan["tx_bits"]
    arrival = plan["far_start"] + far_delay

    # Line: own echo plus the far end's signal; references cancel the echo exactly
    own = stream_wave(time, tx_bits, plan["word_launch"] + 100e-12, 0.7, 0.0)
    far_part = stream_wave(time, far_bits, arrival, 0.35 + swing, 0.35 - swing)
    waves = {"time": time, "v(pad)": 0.5 * own + far_part,
             "v(xlane.ref_even)": 0.5 * own + 0.35, "v(xlane.ref_odd)": 0.5 * own + 0.35}

    # Sampling clocks at the centres of the far end's bits
    phase = (time - arrival - UI / 2) % (2 * UI)
    waves["v(xlane.xrx.clk_rx)"] = np.where(phase < UI, VDD, 0.0)
    waves["v(xlane.xrx.clk_rxb)"] = np.where(phase < UI, 0.0, VDD)

    # Received words: bit k of the stream is far bit k + 3 from the first word edge on
    first = lane.T_RESET + 2 * lane.WORD + 5e-12
    word_phase = (time - first) % lane.WORD
    waves["v(rx_clk_word)"] = np.where((time > first) & (word_phase < lane.WORD / 2), VDD, 0.0)
    edges = first + lane.WORD * np.arange(0, 40)
    received = list(far_bits[3:])
    for bit in flip:
        received[bit] ^= 1
    for bit in range(10):
        wave = np.zeros_like(time)
        for word, edge in enumerate(edges):
            if word * 10 + bit < len(received):
                wave[(time > edge - lane.WORD / 2) & (time <= edge + lane.WORD / 2)] = \
                    VDD * received[word * 10 + bit]
        waves[f"v(q{bit})"] = wave

    # Far pad: half the far end's own source plus the lane's attenuated signal
    waves["v(far_src)"] = stream_wave(time, far_bits, plan["far_start"], 0.575, 0.125)
    waves["v(far)"] = 0.5 * waves["v(far_src)"] + 0.3 * stream_wave(
        time, tx_bits, plan["word_launch"] + 140e-12, 0.7, 0.0)
    waves["v(far_alone)"] = 0.5 * waves["v(far_src)"]
    waves["i(vdd)"] = np.full(time.size, -10e-3)
    return waves, plan, codes


def test_clean_lane_has_no_errors_and_known_eye():
    waves, plan, codes = synthetic()
    figures = lane.analyse(waves, plan, codes, VDD)
    assert figures["errors"] == 0
    assert figures["bits_checked"] == lane.CHECKED_BITS
    assert figures["tx_errors"] == 0
    assert figures["sim_eye_height_mv"] == pytest.approx(160, abs=2)
    assert figures["sim_eye_width_ui"] == pytest.approx(1.0, abs=0.03)
    # Instants half a UI after each far edge starts, whose 20 ps ramp crosses mid-level at 10 ps
    assert figures["centred_eye_width_ui"] == pytest.approx(1 - 20e-12 / UI, abs=0.015)
    assert figures["centred_eye_width_even_ui"] == pytest.approx(1 - 20e-12 / UI, abs=0.015)
    assert figures["power_mw"] == pytest.approx(7.0, rel=1e-3)
    assert figures["energy_pj_per_bit"] == pytest.approx(7e-3 / 25.6e9 * 1e12, rel=1e-3)


def test_flipped_bits_are_counted():
    waves, plan, codes = synthetic(flip=(lane.START_BITS + 5, lane.START_BITS + 100))
    assert lane.analyse(waves, plan, codes, VDD)["errors"] == 2


def test_trip_level_moves_the_eye():
    waves, plan, codes = synthetic()
    codes["trip_even_v"] = 0.02
    figures = lane.analyse(waves, plan, codes, VDD)
    assert figures["sim_eye_height_even_mv"] == pytest.approx(120, abs=2)
    assert figures["sim_eye_height_odd_mv"] == pytest.approx(160, abs=2)
    assert figures["sim_eye_height_mv"] == pytest.approx(120, abs=2)
    codes["trip_even_v"], codes["trip_odd_v"] = 0.0, 0.02
    assert lane.analyse(waves, plan, codes, VDD)["sim_eye_height_mv"] == pytest.approx(120, abs=2)


def test_missing_waveform_fails():
    waves, plan, codes = synthetic()
    del waves["v(q3)"]
    with pytest.raises(KeyError):
        lane.analyse(waves, plan, codes, VDD)


def test_echo_received_as_data_is_an_error():
    waves, plan, codes = synthetic()
    # Make the words carry the lane's own PRBS7 instead of the far end's
    plan = dict(plan)
    own = plan["tx_bits"]
    plan["tx_bits"], plan["far_bits"] = own, own
    figures_own = lane.analyse(waves, plan, codes, VDD)
    assert figures_own["errors"] > 80


def test_phases_of_instants_far_centre_and_own_edges():
    waves, plan, codes = synthetic()
    window = (lane.T_RESET + lane.WORD + lane.START_BITS * UI, plan["stop"] - UI)
    found = lane.phases(waves, plan["zero"], {"even": 0.0, "odd": 0.0}, window)
    # Far bits arrive 20 + 30 - 10 ps after zero and cross mid-level 10 ps later
    arrival = 40e-12
    for name in ("even", "odd"):
        assert found[name]["instant"] == pytest.approx((arrival + UI / 2) % UI, abs=0.3e-12)
        assert found[name]["far_centre"] == pytest.approx((arrival + 10e-12 + UI / 2) % UI, abs=0.5e-12)
        # Own edges start 100 ps after word launch and cross the reference's mean 10 ps later
        own = (plan["word_launch"] + 110e-12 - plan["zero"]) % UI
        assert found[name]["own"] == pytest.approx(own, abs=1e-12)
        assert found[name]["miss"] == pytest.approx(found[name]["far_centre"] - own, abs=1e-12)
    assert found["even"]["miss"] < 0


def test_far_source_edges_follow_time_zero():
    codes = lane.default_codes()
    zero, phase = 344.6e-12, 23e-12
    plan = lane.plan_run(codes, phase, zero)
    points = plan["sources"]["far"]
    middles = np.array([(points[k][0] + points[k + 1][0]) / 2 for k in range(1, len(points) - 1, 2)])
    steps = (middles - zero - phase) / UI
    assert np.allclose(steps, np.round(steps), atol=1e-6)
    assert plan["far_bits"][:10] == lane.far_prbs7(10, seed=lane.FAR_SEED)
    assert plan["far_bits"][:127] != lane.prbs(7, 127)


def test_time_zero_from_pin_edges():
    edges = 32.1e-12 + np.arange(6) * lane.CLOCK
    assert lane.time_zero(edges) == pytest.approx(32.1e-12 + 2 * lane.CLOCK, abs=1e-15)
    with pytest.raises(ValueError):
        lane.time_zero([])


CELLS = """.subckt sa_strongarm inp inn clk clkb outp outn vdd vss
NM1 tail clk vss vss nmos_slvt l=20n nfin=8
NM2 xn inp tail vss nmos_slvt l=20n nfin=8
NM3 xp inn tail vss nmos_slvt l=20n nfin=8
.ends
.subckt rep_predriver in park rep_park out_high out_low vdd vss
NM1p a in vdd vdd pmos_lvt l=20n nfin=4
NM1n a in vss vss nmos_lvt l=20n nfin=4
NM2n b a vss vss nmos_lvt l=20n nfin=4
.ends
.subckt other a b
NM2 a b 0 0 nmos_lvt l=20n nfin=2
.ends
"""


def test_offsets_on_sampler_and_replica_inputs():
    marked = lane.with_offsets(CELLS)
    lines = [line for line in marked.splitlines() if "delvtrand" in line]
    assert lines == ["NM2 xn inp tail vss nmos_slvt l=20n nfin=8 delvtrand=0.02",
                     "NM1n a in vss vss nmos_lvt l=20n nfin=4 delvtrand=0.02"]
    with pytest.raises(lane.spice.SpiceError):
        lane.with_offsets(CELLS.replace("rep_predriver", "rep_other"))
    with pytest.raises(lane.spice.SpiceError):
        lane.with_offsets(CELLS.replace("NM3 xp", "NM2 xp"))


def test_stimulus_holds_its_last_value():
    line = lane.stimulus("s_far", "far_src", [(0.0, 0.125), (10e-12, 0.125), (30e-12, 0.575)])
    assert line == "Bs_far far_src 0 v=pwl(time, 0.000p, 0.1250, 10.000p, 0.1250, 30.000p, 0.5750, 1, 0.5750)"
    with pytest.raises(lane.spice.SpiceError):
        lane.stimulus("s_far", "far_src", [])


def test_clock_points_follow_the_bench_clock():
    points = lane.clock_points(VDD, 1e-9)
    time = np.array([point[0] for point in points])
    level = np.array([point[1] for point in points])
    rises = time[1:][(level[1:] == VDD) & (level[:-1] == 0.0)] - lane.EDGE
    falls = time[1:][(level[1:] == 0.0) & (level[:-1] == VDD)] - lane.EDGE
    assert rises[:3] == pytest.approx(lane.CLOCK_START + lane.CLOCK * np.arange(3), abs=1e-15)
    assert falls[:3] == pytest.approx(rises[:3] + lane.CLOCK / 2, abs=1e-15)
    assert rises[-1] < 1e-9 <= rises[-1] + lane.CLOCK and level[-1] == 0.0


def test_deck_saves_what_it_writes():
    plan = lane.plan_run(lane.default_codes(), 20e-12)
    deck = lane.lane_deck(lane.default_codes(), plan, VDD, cells=CELLS, header="* corner")
    lines = deck.splitlines()
    saved = next(line for line in lines if line.startswith(".save ")).split()[1:]
    written = next(line for line in lines if line.startswith("write lane.raw ")).split()[2:]
    assert saved == written and "v(pad)" in saved and "i(vdd)" in saved
    assert f".tran 1p {plan['stop'] * 1e12:.1f}p 0 2p uic" in lines
    for node, points in plan["sources"].items():
        assert lane.stimulus(f"s_{node}", f"{node}_src", points) in lines
    names = {line.split()[0] for line in lines if line.strip()}
    assert not names & {"Vclk", "Vd0", "Vd9", "Vs_far", "Vs_n2_near"}


def tent_pulse(delay, taps, phase):
    """Pulse that is taps[m] at phase + m*UI and straight between, zero before phase."""
    points = phase + UI * np.arange(len(taps) + 1)
    return np.interp(delay, points, list(taps) + [0.0], left=0.0, right=0.0)


def bit_wave(time, bits, start, taps, phase):
    """Every bit's bipolar tent pulse, the source holding its first bit before start."""
    index = np.floor((time - start) / UI).astype(int)
    total = np.zeros_like(time)
    for shift in range(-1, len(taps) + 1):
        bit = np.asarray(bits)[np.clip(index - shift, 0, len(bits) - 1)]
        total += (2.0 * bit - 1.0) * tent_pulse(time - start - (index - shift) * UI, taps, phase)
    return total


def step_run(taps, phase, low):
    """A passive step run whose bipolar pulse is the tent pulse, on a grid holding its corners."""
    dt = UI / 160
    time = lane.STEP_START + dt * np.arange(-int(lane.STEP_START / dt), lane.STEP_UI * 160 + 1)
    rise = sum(2 * tent_pulse(time - lane.STEP_START - j * UI, taps, phase) for j in range(lane.STEP_UI + 1))
    return lane.worst_eye.Step("step", time, low + rise, lane.STEP_START, UI)


FAR_TAPS = [0.0, 0.1, 0.02, -0.01, 0.005]
CROSSTALK_TAPS = {"n1_near": [0.0, 0.003, -0.002, -0.001], "n1_far": [0.0, 0.0, 0.001, -0.001],
                  "n2_near": [0.0, 0.002, -0.002], "n2_far": [0.0, 0.0, 0.0, -0.001, 0.001]}


def parts_run(far_taps=FAR_TAPS, crosstalk_taps=CROSSTALK_TAPS, gains=(1.5, 1.1), echo=history_echo, late=0.0):
    """A lane run built from known parts, with its passive runs and steps.

    Line minus reference is gain * (far part + crosstalk) + echo, the gain and the echo held
    over each own bit slot about its transition by that transition's class and history.
    Instants fall at the far bits' centres plus late, 3.9 ps after the own transitions.
    """
    plan = lane.plan_run(lane.default_codes(), 20e-12)
    step = UI / 160
    centre = plan["far_start"] + UI / 2
    time = centre + step * np.arange(-int(centre / step), int((plan["stop"] - centre) / step))
    own = plan["far_start"] + 0.45 * UI
    reference = stream_wave(time, plan["tx_bits"], own - 10e-12, 0.6, 0.1)

    # Far and neighbour parts from their pulses
    steps = {"far": step_run(far_taps, UI / 2, 0.2)}
    far = steps["far"].mid + bit_wave(time, plan["far_bits"], plan["far_start"], far_taps, UI / 2)
    parts = {"far": (time, far), "steps": steps}
    crosstalk = np.zeros_like(time)
    for name in ("n1", "n2"):
        wave = np.full(time.size, 0.35)
        for source in (f"{name}_near", f"{name}_far"):
            bits, start = plan["neighbours"][source]
            phase = (centre - start) % UI
            steps[source] = step_run(crosstalk_taps.get(source, [0.0]), phase, 0.35)
            wave += bit_wave(time, bits, start, crosstalk_taps.get(source, [0.0]), phase)
        parts[name] = (time, wave)
        crosstalk += wave - 0.35

    # Gain and echo by the nearest own transition
    index = np.clip(np.rint((time - own) / UI).astype(int), 3, len(plan["tx_bits"]) - 1)
    bits = np.asarray(plan["tx_bits"])
    labels = ["".join(str(bit) for bit in bits[max(k - 3, 0):k + 1]).rjust(4, "0") for k in range(len(bits))]
    gain = np.array([gains[0] if label[2] != label[3] else gains[1] for label in labels])[index]
    level = np.array([echo(label) for label in labels])[index]
    line = gain * (far - steps["far"].mid + crosstalk) + level

    swing = np.sin(np.pi * (time - plan["far_start"] - UI / 2 - late) / UI)
    waves = {"time": time, "v(pad)": line + reference,
             "v(xlane.ref_even)": reference, "v(xlane.ref_odd)": reference,
             "v(xlane.xrx.clk_rx)": VDD * np.clip(0.5 + 4 * swing, 0, 1),
             "v(xlane.xrx.clk_rxb)": VDD * np.clip(0.5 - 4 * swing, 0, 1)}
    window = (plan["far_start"] + 22 * UI, plan["stop"] - 8 * UI)
    return waves, plan, parts, window, own


SIMULATED = {"sim_shift_even": -1, "sim_shift_odd": -1, "sim_eye_height_even_mv": 200.0,
             "sim_eye_height_odd_mv": 200.0}
TRIPS = {"even": 0.003, "odd": -0.002}


def test_own_start_from_the_reference():
    waves, plan, _, window, own = parts_run()
    assert lane.own_start(waves, plan["tx_bits"], plan["zero"], window) == pytest.approx(own, abs=0.3e-12)
    garbled = dict(waves)
    keep = (waves["time"] > window[0] + 30 * UI) & (waves["time"] < window[0] + 31 * UI)
    garbled["v(xlane.ref_even)"] = np.where(keep, 0.7 - waves["v(xlane.ref_even)"], waves["v(xlane.ref_even)"])
    with pytest.raises(lane.spice.SpiceError):
        lane.own_start(garbled, plan["tx_bits"], plan["zero"], window)


# Opening 100 - 35 - 14 = 51 mV; transition echo -13 to +15 mV, steady -1 to +5 mV. The steady
# class sets both sides at the first gains and the transition class at the last.
@pytest.mark.parametrize("gains, echo_sign, even, odd", [
    ((1.5, 1.1), 1.0, 2 * (1.1 * 51 - 1 - 3), 2 * (1.1 * 51 - 5 - 2)),
    ((1.5, 1.1), -1.0, 2 * (1.1 * 51 - 5 - 3), 2 * (1.1 * 51 - 1 - 2)),
    ((1.2, 1.1), 1.0, 2 * (1.2 * 51 - 13 - 3), 2 * (1.2 * 51 - 15 - 2)),
])
def test_worst_case_eye_of_known_parts(gains, echo_sign, even, odd):
    print(f"worst-case eye: gains {gains}, echo sign {echo_sign:+.0f}, expect {even:.1f} and {odd:.1f} mV")
    waves, plan, parts, window, _ = parts_run(gains=gains, echo=lambda label: echo_sign * history_echo(label))
    figures = lane.worst_case(waves, plan, parts, TRIPS, window, SIMULATED)
    assert figures["pd_eye_height_even_mv"] == pytest.approx(even, abs=0.5)
    assert figures["pd_eye_height_odd_mv"] == pytest.approx(odd, abs=0.5)
    assert figures["pd_eye_height_mv"] == pytest.approx(min(even, odd), abs=0.5)
    assert figures["pd_gain_transition_even"] == pytest.approx(gains[0], abs=1e-3)
    assert figures["pd_gain_steady_odd"] == pytest.approx(gains[1], abs=1e-3)
    assert figures["pd_far_main_even_mv"] == pytest.approx(100.0, abs=0.05)
    assert figures["pd_far_isi_even_mv"] == pytest.approx(35.0, abs=0.05)
    assert figures["pd_far_main_transition_even_mv"] == pytest.approx(100.0 * gains[0], abs=0.1)
    assert figures["pd_crosstalk_even_mv"] == pytest.approx(14.0, abs=0.05)
    assert figures["pd_crosstalk_n1_near_odd_mv"] == pytest.approx(6.0, abs=0.05)
    assert figures["pd_echo_spread_even_mv"] == pytest.approx(28.0, abs=0.1)
    assert figures["pd_echo_low_transition_even_mv"] == pytest.approx(-13.0 if echo_sign > 0 else -15.0, abs=0.1)
    assert figures["pd_echo_high_steady_odd_mv"] == pytest.approx(5.0 if echo_sign > 0 else 1.0, abs=0.1)
    assert figures["pd_noise_mv"] < 0.1
    assert figures["pd_pulse_check_far_mv"] < 0.05


def test_worst_case_width_of_a_ramped_cursor():
    print("worst-case width: a cursor that ramps over a UI either side")
    flat = lambda label: 0.0  # noqa: E731
    waves, plan, parts, window, _ = parts_run([0.0, 0.1], {}, (1.0, 1.0), flat)
    trips = {"even": 0.02, "odd": -0.03}
    figures = lane.worst_case(waves, plan, parts, trips, window, SIMULATED)
    assert figures["pd_eye_height_even_mv"] == pytest.approx(160.0, abs=0.1)
    assert figures["pd_eye_height_odd_mv"] == pytest.approx(140.0, abs=0.1)
    # Open while 0.1 (1 - 2a) clears 20 mV (|offset| < 31.25 ps) and 30 mV (< 27.3 ps), in 2 ps steps
    assert figures["pd_eye_width_even_ui"] * UI == pytest.approx(60e-12, abs=0.1e-12)
    assert figures["pd_eye_width_odd_ui"] * UI == pytest.approx(52e-12, abs=0.1e-12)
    assert figures["pd_centred_width_even_ui"] * UI == pytest.approx(60e-12, abs=0.1e-12)
    assert figures["pd_eye_width_ui"] * UI == pytest.approx(52e-12, abs=0.1e-12)

    # Instants 6 ps late: open from -36 to 24 ps (even) and -32 to 20 ps (odd)
    waves, plan, parts, window, _ = parts_run([0.0, 0.1], {}, (1.0, 1.0), flat, late=6e-12)
    figures = lane.worst_case(waves, plan, parts, trips, window, SIMULATED)
    assert figures["pd_eye_height_even_mv"] == pytest.approx(2e3 * (0.1 * (1 - 12e-12 / UI) - 0.02), abs=0.1)
    assert figures["pd_eye_width_even_ui"] * UI == pytest.approx(60e-12, abs=0.1e-12)
    assert figures["pd_centred_width_even_ui"] * UI == pytest.approx(48e-12, abs=0.1e-12)
    assert figures["pd_centred_width_odd_ui"] * UI == pytest.approx(40e-12, abs=0.1e-12)


def test_worst_case_against_the_simulated_eye():
    waves, plan, parts, window, _ = parts_run()
    with pytest.raises(lane.spice.SpiceError, match="exceeds"):
        lane.worst_case(waves, plan, parts, TRIPS, window, SIMULATED | {"sim_eye_height_odd_mv": 80.0})
    with pytest.raises(lane.spice.SpiceError, match="main cursor"):
        lane.worst_case(waves, plan, parts, TRIPS, window, SIMULATED | {"sim_shift_even": 0})


@pytest.mark.parametrize("damage", ["missing", "nan", "short", "no step", "wrong step"])
def test_missing_or_garbled_part_fails(damage):
    waves, plan, parts, window, _ = parts_run()
    time, wave = parts["n2"]
    if damage == "missing":
        del parts["n2"]
    elif damage == "nan":
        parts["n2"] = (time, np.where(np.arange(time.size) == 5000, np.nan, wave))
    elif damage == "short":
        parts["far"] = (time, parts["far"][1][:-10])
    elif damage == "no step":
        del parts["steps"]["n1_far"]
    else:
        parts["steps"]["far"] = parts["far"]
    with pytest.raises(lane.spice.SpiceError):
        lane.worst_case(waves, plan, parts, TRIPS, window, SIMULATED)


def test_step_that_does_not_match_its_run_fails():
    waves, plan, parts, window, _ = parts_run()
    time, wave = parts["far"]
    parts["far"] = (time, wave + 0.002 * np.sin(time / UI))
    with pytest.raises(lane.spice.SpiceError, match="superposed"):
        lane.worst_case(waves, plan, parts, TRIPS, window, SIMULATED)


def test_pin_edges_steady_and_wandering():
    time = np.arange(0, 0.8e-9, 0.25e-12)
    clock = np.where(((time - 32e-12) % lane.CLOCK) < UI, VDD, 0.0)
    edges = lane.pin_edges({"time": time, "v(clk_fwd)": clock}, VDD)
    assert np.allclose(np.diff(edges), lane.CLOCK, atol=0.3e-12)
    assert lane.time_zero(edges) == pytest.approx(32e-12 + 2 * lane.CLOCK, abs=0.3e-12)
    late = np.where(time > 0.5e-9, np.roll(clock, 12), clock)
    with pytest.raises(lane.spice.SpiceError):
        lane.pin_edges({"time": time, "v(clk_fwd)": late}, VDD)
    with pytest.raises(lane.spice.SpiceError):
        lane.pin_edges({"time": time, "v(clk_fwd)": np.zeros_like(time)}, VDD)


def test_sampling_window_ends_half_a_unit_interval_from_the_even_instants():
    plan = {"stop": 3e-9}
    time = np.arange(0, plan["stop"], 0.5e-12)
    rises = 1.2e-9 + 2 * UI * np.arange(20)
    clock = np.zeros_like(time)
    for rise in rises:
        clock[(time >= rise) & (time < rise + UI)] = VDD
    start, stop = lane.sampling_window({"time": time, lane.SAMPLERS[0][1]: clock}, plan)
    inside = rises[(rises > lane.T_RESET + lane.WORD + lane.START_BITS * UI) & (rises < plan["stop"] - UI)]
    assert start == pytest.approx(inside[0] - UI / 2, abs=0.6e-12)
    assert stop == pytest.approx(inside[-1] + UI / 2, abs=0.6e-12)


def test_sampling_window_without_clock_edges_fails():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(lane.spice.SpiceError):
        lane.sampling_window({"time": time, lane.SAMPLERS[0][1]: np.zeros_like(time)}, {"stop": 3e-9})


def test_training_leaves_out_the_skew_run_only_for_codes(tmp_path, monkeypatch):
    print("training: the model bench runs both model runs, the lane bench a short main run for its codes")
    commands = []

    def fake_step(arguments, log):
        words = [str(part) for part in arguments]
        commands.append(words)
        Path(words[words.index("--codes-out") + 1]).write_text('{"rep_delay": 9}')
        return {}

    monkeypatch.setattr(lane, "run_step", fake_step)
    for name in ("model", "lane"):
        (tmp_path / name).mkdir()
    _, found = lane.train("tt_0p70_25c", tmp_path / "model", tmp_path / "measured.txt")
    lane.train("tt_0p70_25c", tmp_path / "lane", tmp_path / "measured.txt", codes_only=True)
    assert "--no-skew" not in commands[0] and "--prbs-words" not in commands[0]
    assert "--no-skew" in commands[1] and "--prbs-words" in commands[1]
    assert found == {"rep_delay": 9}

    # Each bench writes only into its own folder
    assert all(str(tmp_path / name) in " ".join(words) for name, words in zip(("model", "lane"), commands))
    assert str(tmp_path / "lane") not in " ".join(commands[0])


def test_characterisation_runs_in_the_bench_folder(tmp_path, monkeypatch, capsys):
    commands = []

    def step(arguments, log):
        commands.append([str(part) for part in arguments])
        Path(log).write_text("characterise: samplers: 12.5 CPU s\nngspice chatter\n")

    monkeypatch.setattr(lane, "run_step", step)
    measured = lane.characterise("ss_0p665_125c", tmp_path)
    assert measured == tmp_path / "measured.txt"
    assert commands[0][commands[0].index("--out") + 1] == str(measured)
    assert commands[0][commands[0].index("--folder") + 1] == str(tmp_path / "char")

    # The bench's log shows its own decks and nothing else of the step's output
    shown = capsys.readouterr().out
    assert "characterise: samplers: 12.5 CPU s" in shown
    assert "chatter" not in shown


def test_training_without_codes_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "run_step", lambda arguments, log: Path(log).write_text(""))
    with pytest.raises(lane.spice.SpiceError, match="no codes"):
        lane.train("tt_0p70_25c", tmp_path, tmp_path / "measured.txt")


def test_far_end_part_is_removed_as_run_alone():
    print("far pad: the far end's own part, a bit late and slowed, leaves no error once removed")
    waves, plan, codes = synthetic()
    time = waves["time"]
    far_bits = plan["far_bits"]
    slowed = stream_wave(time, far_bits, plan["far_start"] + UI, 0.2875, 0.0625, edge=40e-12)
    own = 0.1 * stream_wave(time, plan["tx_bits"], plan["word_launch"] + 140e-12, 0.7, 0.0)
    waves["v(far)"] = slowed + own
    waves["v(far_alone)"] = slowed
    assert lane.analyse(waves, plan, codes, VDD)["tx_errors"] == 0

    # Half the far source in its place leaves the far end's bits in the own ones
    waves["v(far_alone)"] = 0.5 * waves["v(far_src)"]
    assert lane.analyse(waves, plan, codes, VDD)["tx_errors"] > 0


def test_wrong_own_bits_at_the_far_pad_are_counted():
    waves, plan, codes = synthetic()
    tx_bits = list(plan["tx_bits"])
    flipped = plan["word_launch"] + 140e-12
    time = waves["time"]
    for bit in (120, 200):
        tx_bits[bit] ^= 1
    waves["v(far)"] = waves["v(far_alone)"] + 0.3 * stream_wave(time, tx_bits, flipped, 0.7, 0.0)
    assert lane.analyse(waves, plan, codes, VDD)["tx_errors"] == 2


def test_far_end_run_alone_is_needed():
    waves, plan, codes = synthetic()
    del waves["v(far_alone)"]
    with pytest.raises(KeyError):
        lane.analyse(waves, plan, codes, VDD)


def test_far_centre_miss_is_the_larger_of_both_samplers():
    assert lane.far_centre_miss({"phase_miss_even_ps": -4.0, "phase_miss_odd_ps": 2.5}) == 4.0
    assert lane.far_centre_miss({"phase_miss_even_ps": 2.5, "phase_miss_odd_ps": -4.0}) == 4.0
    with pytest.raises(KeyError):
        lane.far_centre_miss({"phase_miss_even_ps": 2.5})


def test_sampling_offsets_wrap_about_the_own_transitions():
    figures = {"phase_instant_even_ps": 13.0, "phase_own_even_ps": 10.0,
               "phase_instant_odd_ps": 1.0, "phase_own_odd_ps": 77.0}
    offsets = lane.sampling_offsets(figures)
    assert offsets["even"] == pytest.approx(3e-12, abs=1e-15)
    assert offsets["odd"] == pytest.approx(1e-12 - 77e-12 + UI, abs=1e-15)


class EchoRun:
    """Echo run whose line minus reference is 10 + 20 cos(2 pi x / UI) mV at x after its edges."""

    def __init__(self, delay=40e-12):
        bench = lane.echo_bench
        self.bits = bench.window(bench.FINAL_BITS)
        self.time = np.arange(0, bench.FIRST_EDGE + (len(self.bits) + 2) * UI, 0.25e-12)
        phase = 2 * np.pi * (self.time - bench.FIRST_EDGE - delay) / UI
        self.refs = {"even": np.full(self.time.size, 0.3), "odd": np.full(self.time.size, 0.3)}
        self.pad = 0.3 + 0.010 + 0.020 * np.cos(phase)
        self.delay = delay
        first = len(bench.LEAD_IN) + 1
        self.residuals = {name: np.full(len(range(first + parity, len(self.bits), 2)), 0.030)
                          for name, parity in (("even", 0), ("odd", 1))}

    def reference_delay(self, name):
        return self.delay


def test_echo_residual_at_the_lane_phase_and_at_the_edge():
    print("echo at codes: a quarter UI off the edge reads the residual's mean")
    run = EchoRun()
    found = lane.echo_residuals(run, {"even": UI / 4, "odd": 0.0}, {"even": 0.004, "odd": -0.004})
    assert found["even"] == pytest.approx(0.006, abs=1e-4)
    assert found["odd"] == pytest.approx(0.034, abs=1e-4)
    assert found["edge_even"] == pytest.approx(0.026, abs=1e-9)
    assert found["edge_odd"] == pytest.approx(0.034, abs=1e-9)
    found = lane.echo_residuals(run, {"even": -UI / 2, "odd": 0.0}, {"even": 0.004, "odd": -0.004})
    assert found["even"] == pytest.approx(0.014, abs=1e-4)


def test_echo_run_that_ends_early_fails():
    run = EchoRun()
    run.time, run.pad = run.time[: run.time.size // 2], run.pad[: run.time.size // 2]
    run.refs = {name: wave[: run.time.size] for name, wave in run.refs.items()}
    with pytest.raises(lane.spice.SpiceError, match="ends before"):
        lane.echo_residuals(run, {"even": 0.0, "odd": 0.0}, {"even": 0.0, "odd": 0.0})


def test_streams_carry_bits_and_times_after_model_zero():
    waves, plan, _, window, own = parts_run()
    codes = lane.lane_codes({"segments": 12, "trip_even_v": -0.01}, VDD)
    found = {"segments": 12, "trip_even_v": -0.01, "far_phase_ps": 99.0}
    data = lane.streams(codes, found, plan, waves, window)
    json.dumps(data)
    assert data["codes"]["segments"] == 12 and data["codes"]["vdd"] == VDD and data["codes"]["deskew"] == 64
    assert data["codes"]["far_phase_ps"] == pytest.approx(20.0)
    assert data["codes"]["trip_even_v"] == -0.01 and data["codes"]["trip_odd_v"] == 0.0
    assert data["far_bits"] == plan["far_bits"] and data["tx_bits"] == plan["tx_bits"]
    assert data["far_start_ps"] == pytest.approx(20.0 - lane.EDGE / 2 * 1e12, abs=1e-9)
    assert data["own_start_ps"] == pytest.approx((own - plan["zero"]) * 1e12, abs=0.3)
    assert data["neighbours"]["n2_far"]["start_ps"] == pytest.approx(data["far_start_ps"] + 0.61 * UI * 1e12)
    assert data["neighbours"]["n1_near"]["levels_v"] == [0.0, VDD]
    assert data["neighbours"]["n1_near"]["bits"] == lane.prbs(9, plan["bits"] + 40, 0x1F3)
    assert data["window_ps"][0] == pytest.approx((window[0] - plan["zero"]) * 1e12)
    assert (data["start_bits"], data["checked_bits"]) == (lane.START_BITS, lane.CHECKED_BITS)


def test_model_agreement_takes_the_same_bits(tmp_path, monkeypatch):
    calls = []

    def fake_step(figures):
        def step(arguments, log):
            calls.append([str(part) for part in arguments])
            return dict(figures)
        return step

    # The eye on the run's bits beside the long-run eye of the same call
    monkeypatch.setattr(lane, "run_step", fake_step({"streams_eye_height_mv": 60.0, "long_eye_height_mv": 80.0}))
    figures = lane.model_agreement("tt_0p70_25c", tmp_path, tmp_path / "m.txt", tmp_path / "s.json", 50.0)
    assert figures["model_eye_height_mv"] == 60.0 and figures["model_long_eye_height_mv"] == 80.0
    assert figures["model_eye_error_pct"] == pytest.approx(20.0)
    assert "--eye-streams" in calls[-1] and len(calls) == 1

    # A model eye below the transistors' counts the same
    monkeypatch.setattr(lane, "run_step", fake_step({"streams_eye_height_mv": 45.0, "long_eye_height_mv": 80.0}))
    figures = lane.model_agreement("tt_0p70_25c", tmp_path, tmp_path / "m.txt", tmp_path / "s.json", 50.0)
    assert figures["model_eye_error_pct"] == pytest.approx(10.0)

    # A run that prints either figure short fails
    for printed in ({"eye_height_mv": 70.0, "long_eye_height_mv": 80.0}, {"streams_eye_height_mv": 60.0}, {}):
        monkeypatch.setattr(lane, "run_step", fake_step(printed))
        with pytest.raises(lane.spice.SpiceError, match="printed no"):
            lane.model_agreement("tt_0p70_25c", tmp_path, tmp_path / "m.txt", tmp_path / "s.json", 50.0)


def channels(deck):
    return sum(line.startswith("Xch") and line.endswith(" channel") for line in deck.splitlines())


def test_passive_decks_drive_only_their_sources():
    plan = lane.plan_run(lane.default_codes(), 20e-12)
    far = lane.far_alone_deck(plan, VDD, header="* corner")
    assert "write far_alone.raw v(far) v(pad)" in far
    assert lane.stimulus("s_far", "far_src", plan["sources"]["far"]) in far
    assert "Vpad pad_src 0 0.3500" in far and "Rpad pad_src pad 50" in far
    assert channels(far) == 1

    crosstalk = lane.crosstalk_deck(plan, VDD, header="* corner")
    assert channels(crosstalk) == 2
    assert lane.stimulus("s_n1_n1_near", "n1_n1_near_src", plan["sources"]["n1_near"]) in crosstalk
    assert lane.stimulus("s_n2_n2_far", "n2_n2_far_src", plan["sources"]["n2_far"]) in crosstalk
    assert "Vn1_far n1_far_src 0 0.3500" in crosstalk and "Vn2_n1_near n2_n1_near_src 0 0.0000" in crosstalk
    assert "write crosstalk.raw v(n1_pad) v(n2_pad)" in crosstalk

    steps = lane.steps_deck(VDD, header="* corner")
    assert channels(steps) == len(lane.SOURCES)
    assert lane.stimulus("s_n2_near_n2_near", "n2_near_n2_near_src", lane.step_points("n2_near", VDD)) in steps
    assert lane.step_points("far", VDD)[-1] == (lane.STEP_START + lane.EDGE, lane.far_levels(1))
    assert f".tran 1p {(lane.STEP_START + lane.STEP_UI * UI) * 1e12:.1f}p" in steps
    with pytest.raises(lane.spice.SpiceError):
        lane.channel_alone("x_", VDD, {"n3_near": [(0.0, 0.0)]})
