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


def test_own_step_bits():
    bits, edges = lane.own_step_bits(40)
    assert edges == [40, 49, 59, 68]
    assert bits[39:41] == [0, 1] and bits[48:50] == [1, 0] and bits[58:60] == [0, 1] and bits[67:69] == [1, 0]
    assert sum(bits) == 9 + 9
    # A rise and a fall at each bit parity
    assert {edge % 2 for edge in edges[0::2]} == {0, 1} and {edge % 2 for edge in edges[1::2]} == {0, 1}


def slotted(time, origin, values):
    """Piecewise-constant waveform: values[k] holds from origin + k*UI to origin + (k+1)*UI."""
    index = np.floor((time - origin) / UI).astype(int)
    out = np.zeros_like(time)
    inside = (index >= 0) & (index < len(values))
    out[inside] = np.asarray(values)[index[inside]]
    return out


def ramps(time, edges, high, edge=20e-12):
    """Own level at the pad: 0 to high at rises, back at falls, ramps centred on the edges."""
    level = np.zeros_like(time)
    for at, kind in edges:
        ramp = np.clip((time - at + edge / 2) / edge, 0, 1) * high
        level = level + (ramp if kind > 0 else -ramp)
    return level


LATENCY = 590e-12


def responses_waves(rise=(0.010, 0.0, 0.004), fall=(-0.006, 0.0, -0.003), low=0.0, high=0.0):
    codes = lane.default_codes()
    plan = lane.plan_responses(codes, 20e-12)
    time = np.arange(0, plan["stop"], 0.25e-12)
    edges = [(plan["word_launch"] + bit * UI + LATENCY, +1 if index % 2 == 0 else -1)
             for index, bit in enumerate(plan["own_edges"])]

    # Samplers 0.3 UI after the own edges, so every pulse and bump slot is sampled mid-UI
    first = edges[0][0] + 0.3 * UI
    phase = (time - first) % (2 * UI)
    clk, clkb = np.where(phase < UI, VDD, 0.0), np.where(phase < UI, 0.0, VDD)
    slot = first - UI / 2 + np.ceil((plan["pulse_start"] - first) / UI) * UI

    # Difference: a far pulse of 0.1 V and a 0.02 V post-cursor, 10 mV bumps from neighbours
    difference = slotted(time, slot, [0.1, 0.02])
    for step_time, _ in plan["steps"].values():
        difference = difference + slotted(time, step_time, [0.01])
    own = ramps(time, edges, 0.35)
    settled = low + (high - low) * own / 0.35
    for at, kind in edges:
        difference = difference + slotted(time, at, rise if kind > 0 else fall)
    difference = difference + settled
    pad = 0.35 + own + slotted(time, slot, [0.1, 0.02])
    reference = pad - difference
    waves = {"time": time, "v(pad)": pad, "v(xlane.ref_even)": reference, "v(xlane.ref_odd)": reference,
             "v(xlane.xrx.clk_rx)": clk, "v(xlane.xrx.clk_rxb)": clkb}
    return waves, plan, edges


def test_peak_distortion_of_known_responses():
    waves, plan, _ = responses_waves()
    eyes = lane.peak_distortion(waves, plan, {"even": 0.0, "odd": 0.0})
    for name in ("even", "odd"):
        assert eyes[name]["main"] == pytest.approx(0.1, abs=1e-6)
        assert eyes[name]["isi"] == pytest.approx(0.02, abs=1e-6)
        assert eyes[name]["crosstalk"] == pytest.approx(0.04, abs=1e-6)
        # Worst own histories: 0101 gives 10 + 4 mV, 1010 gives -6 - 3 mV
        assert eyes[name]["echo"] == pytest.approx(0.023, abs=1e-6)
        # Lowest one -9 + 100 - 20 - 40 = 31 mV, highest zero 14 - 100 + 20 + 40 = -26 mV
        assert eyes[name]["height"] == pytest.approx(0.052, abs=1e-6)
    centred = lane.peak_distortion(waves, plan, {"even": 0.0025, "odd": -0.0025})
    assert centred["even"]["height"] == pytest.approx(0.057, abs=1e-6)
    assert centred["odd"]["height"] == pytest.approx(0.047, abs=1e-6)


def test_echo_extremes_by_history():
    waves, plan, edges = responses_waves()
    line = waves["v(pad)"] - waves["v(xlane.ref_even)"]
    instants = lane.clock_instants(waves, "v(xlane.xrx.clk_rx)", 0.0, waves["time"][-1] - UI)
    found = lane.own_transitions(waves, plan)
    assert [kind for _, kind in found] == [1, -1, 1, -1]
    assert np.allclose([at for at, _ in found], [at for at, _ in edges], atol=0.3e-12)
    low, high = lane.echo_extremes(waves["time"], line, instants, found)
    assert (low, high) == pytest.approx((-0.009, 0.014), abs=1e-6)
    # Settled levels alone, in both orders
    for settled_low, settled_high in ((0.003, -0.002), (-0.002, 0.003)):
        waves, plan, _ = responses_waves((0, 0, 0), (0, 0, 0), settled_low, settled_high)
        line = waves["v(pad)"] - waves["v(xlane.ref_even)"]
        low, high = lane.echo_extremes(waves["time"], line, instants, lane.own_transitions(waves, plan))
        assert (low, high) == pytest.approx((-0.002, 0.003), abs=1e-6)


def test_echo_extremes_need_both_parities():
    waves, plan, _ = responses_waves()
    line = waves["v(pad)"] - waves["v(xlane.ref_even)"]
    instants = lane.clock_instants(waves, "v(xlane.xrx.clk_rx)", 0.0, waves["time"][-1] - UI)
    found = lane.own_transitions(waves, plan)
    with pytest.raises(ValueError):
        lane.echo_extremes(waves["time"], line, instants, found[:2])
    with pytest.raises(ValueError):
        lane.echo_extremes(waves["time"], line, instants, found[1:])


def test_missing_own_step_fails():
    waves, plan, edges = responses_waves()
    keep = waves["time"] > edges[2][0] - 2 * UI
    waves["v(pad)"] = np.where(keep, waves["v(pad)"][np.argmax(keep) - 1], waves["v(pad)"])
    with pytest.raises(lane.spice.SpiceError):
        lane.own_transitions(waves, plan)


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


def test_cpu_seconds_counts_children():
    import subprocess
    import sys
    before = lane.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(30_000_000))"], check=True)
    assert lane.cpu_seconds() - before > 0.2
