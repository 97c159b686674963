import importlib.util
from pathlib import Path

import numpy as np
import pytest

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


def slotted(time, origin, values):
    """Piecewise-constant waveform: values[k] holds from origin + k*UI to origin + (k+1)*UI."""
    index = np.floor((time - origin) / UI).astype(int)
    out = np.zeros_like(time)
    inside = (index >= 0) & (index < len(values))
    out[inside] = np.asarray(values)[index[inside]]
    return out


def clocks(time, first):
    phase = (time - first) % (2 * UI)
    return np.where(phase < UI, VDD, 0.0), np.where(phase < UI, 0.0, VDD)


def test_peak_distortion_of_known_responses():
    codes = lane.default_codes()
    plan = lane.plan_responses(codes, 20e-12)
    time = np.arange(0, plan["stop"], 0.25e-12)
    origin = plan["pulse_start"]
    # Unipolar pulse: 0.2 V main cursor and one 0.04 V post-cursor
    line = 0.35 + slotted(time, origin, [0.2, 0.04])
    for node, (step_time, _) in plan["steps"].items():
        # Each neighbour's step leaves a 10 mV bump for one UI
        line = line + slotted(time, step_time, [0.01])
    # Sampling instants in the middle of each slot
    clk, clkb = clocks(time, origin + UI / 2 - 2 * UI * 40)
    responses = {"time": time, "v(pad)": line, "v(xlane.ref_even)": np.zeros_like(time),
                 "v(xlane.ref_odd)": np.zeros_like(time),
                 "v(xlane.xrx.clk_rx)": clk, "v(xlane.xrx.clk_rxb)": clkb}

    echo_plan = lane.plan_echo(codes)
    echo_time = np.arange(0, echo_plan["stop"], 0.25e-12)
    residual = slotted(echo_time, 0.0, [0.355, 0.345] * int(echo_plan["stop"] / UI))
    eclk, eclkb = clocks(echo_time, UI / 2)
    echo = {"time": echo_time, "v(pad)": residual, "v(xlane.ref_even)": np.full_like(echo_time, 0.35),
            "v(xlane.ref_odd)": np.full_like(echo_time, 0.35),
            "v(xlane.xrx.clk_rx)": eclk, "v(xlane.xrx.clk_rxb)": eclkb}

    eyes = lane.peak_distortion(responses, plan, echo, echo_plan, {"even": 0.0, "odd": 0.0})
    for name in ("even", "odd"):
        assert eyes[name]["main"] == pytest.approx(0.1, abs=1e-6)
        assert eyes[name]["isi"] == pytest.approx(0.02, abs=1e-6)
        assert eyes[name]["crosstalk"] == pytest.approx(0.04, abs=1e-6)
    # The even sampler sees +5 mV of echo and the odd one -5 mV, so each eye sits 5 mV off zero
    assert eyes["even"]["height"] == pytest.approx(0.07, abs=1e-6)
    assert eyes["odd"]["height"] == pytest.approx(0.07, abs=1e-6)
    assert eyes["even"]["echo"] == pytest.approx(0.0, abs=1e-9)
    # A trip level on the eye's centre keeps the height, one on the other side halves the margin
    centred = lane.peak_distortion(responses, plan, echo, echo_plan, {"even": 0.01, "odd": -0.01})
    assert centred["even"]["height"] == pytest.approx(0.07, abs=1e-6)
    assert centred["odd"]["height"] == pytest.approx(0.07, abs=1e-6)
    wrong = lane.peak_distortion(responses, plan, echo, echo_plan, {"even": -0.01, "odd": 0.01})
    assert wrong["even"]["height"] == pytest.approx(0.05, abs=1e-6)
    assert wrong["odd"]["height"] == pytest.approx(0.05, abs=1e-6)
