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


def slotted(time, origin, values):
    """Piecewise-constant waveform: values[k] holds from origin + k*UI to origin + (k+1)*UI."""
    index = np.floor((time - origin) / UI).astype(int)
    out = np.zeros_like(time)
    inside = (index >= 0) & (index < len(values))
    out[inside] = np.asarray(values)[index[inside]]
    return out


KNOWN = {"constant": 0.001,
         "far": {-1: 0.005, 0: 0.1, 1: -0.02},
         "n1_near": {0: 0.004}, "n2_far": {1: -0.003},
         "own": {-1: 0.012, 0: -0.004},
         "own_products": {0: 0.002, 3: -0.003}}


def known_coefficients(terms, known=KNOWN, scale=None):
    """Coefficient vectors of the known responses, laid out as the fit's terms."""
    taps = {"far": lane.FAR_TAPS, "own": lane.OWN_TAPS}
    coefficients = {}
    for name, block in terms.items():
        vector = np.zeros(block.shape[1])
        for tap, value in known.get(name, {}).items():
            column = tap if name == "own_products" else taps.get(name, lane.NEIGHBOUR_TAPS).index(tap)
            vector[column] = value * (scale or {}).get(name, 1.0)
        coefficients[name] = vector
    return coefficients


def known_line(count=135, scale=None):
    """Line values of known responses at every other bit, and the fit's terms there."""
    plan = lane.plan_run(lane.default_codes(), 20e-12)
    instants = plan["far_start"] + (40.5 + 2 * np.arange(count)) * UI
    start = plan["far_start"] + 3.3 * UI
    terms = lane.fit_terms(instants, plan, start)
    coefficients = known_coefficients(terms, scale=scale)
    values = KNOWN["constant"] + sum(terms[name] @ coefficients[name] for name in terms)
    return values, terms, coefficients, plan, instants, start


def test_fit_recovers_known_responses():
    values, terms, coefficients, *_ = known_line()
    fit = lane.fit_line(values, terms)
    print(f"{fit['unknowns']} unknowns, {fit['per_unknown']:.2f} samples each, condition {fit['condition']:.1f}")
    assert fit["constant"] == pytest.approx(0.001, abs=1e-9)
    for name in terms:
        assert np.allclose(fit["terms"][name], coefficients[name], atol=1e-9), name
    assert fit["rms"] < 1e-9 and fit["largest"] < 1e-9


def test_worst_levels_of_known_responses():
    values, terms, *_ = known_line()
    levels = lane.worst_levels(lane.fit_line(values, terms))
    assert levels["main"] == pytest.approx(0.1, abs=1e-9)
    assert levels["main_tap"] == 0
    assert levels["isi"] == pytest.approx(0.025, abs=1e-9)
    assert levels["crosstalk"] == pytest.approx(0.007, abs=1e-9)
    # Echo from -12 - 4 - 2 - 3 mV up to 12 + 4 - 2 + 3 mV over the own histories
    assert levels["echo"] == pytest.approx(0.038, abs=1e-9)
    assert levels["one"] == pytest.approx(0.001 + 0.1 - 0.025 - 0.007 - 0.021, abs=1e-9)
    assert levels["zero"] == pytest.approx(0.001 - 0.1 + 0.025 + 0.007 + 0.017, abs=1e-9)


def test_echo_extremes_in_both_signs():
    linear = np.zeros(len(lane.OWN_TAPS))
    linear[lane.OWN_TAPS.index(-1)], linear[lane.OWN_TAPS.index(0)] = 0.012, -0.004
    history_terms = np.array([0.002, 0.0, 0.0, -0.003])
    assert lane.echo_extremes(linear, history_terms) == pytest.approx((-0.021, 0.017), abs=1e-12)
    assert lane.echo_extremes(-linear, -history_terms) == pytest.approx((-0.017, 0.021), abs=1e-12)


def test_doubled_cursor_and_swapped_sign_are_seen():
    values, terms, *_ = known_line()
    base = lane.worst_levels(lane.fit_line(values, terms))
    doubled = values + terms["far"][:, lane.FAR_TAPS.index(0)] * 0.1
    levels = lane.worst_levels(lane.fit_line(doubled, terms))
    assert levels["main"] == pytest.approx(0.2, abs=1e-9)
    assert levels["one"] - base["one"] == pytest.approx(0.1, abs=1e-9)

    # A line that falls with the far bit puts the main cursor on the wrong tap
    swapped, terms, *_ = known_line(scale={"far": -1.0})
    levels = lane.worst_levels(lane.fit_line(swapped, terms))
    assert levels["main_tap"] == 1
    assert levels["one"] < levels["zero"]

    # No far tap that raises the line at all fails
    fit = lane.fit_line(values, terms)
    fit["terms"]["far"] = -np.abs(fit["terms"]["far"])
    with pytest.raises(ValueError, match="cursor"):
        lane.worst_levels(fit)


def test_too_few_samples_or_collinear_terms_fail():
    values, terms, *_ = known_line(count=110)
    with pytest.raises(ValueError, match="unknowns"):
        lane.fit_line(values, terms)
    values, terms, *_ = known_line()
    terms["copy"] = terms["far"][:, :1]
    with pytest.raises(ValueError, match="ill-conditioned"):
        lane.fit_line(values, terms)
    plan = lane.plan_run(lane.default_codes(), 20e-12)
    with pytest.raises(ValueError):
        lane.history([plan["far_start"] + 0.5 * UI], plan["far_bits"], plan["far_start"], lane.FAR_TAPS)


def peak_waves(known=KNOWN, ramped=False, late=0.0):
    """Line of known responses on a reference that carries the own bits.

    The line holds each bit's value for the whole UI, or with ramped=True only at the
    bit's centre and straight between centres.
    """
    plan = lane.plan_run(lane.default_codes(), 20e-12)
    step = UI / 160
    centre = plan["far_start"] + UI / 2
    time = centre + step * np.arange(-int(centre / step), int((plan["stop"] - centre) / step))
    own_t0 = plan["far_start"] + 3.3 * UI - 10e-12
    reference = stream_wave(time, plan["tx_bits"], own_t0, 0.6, 0.1)
    centres = plan["far_start"] + (np.arange(plan["bits"]) + 0.5) * UI
    inside = (centres > plan["far_start"] + 20 * UI) & (centres < plan["stop"] - 6 * UI)
    terms = lane.fit_terms(centres[inside], plan, own_t0 + 10e-12)
    coefficients = known_coefficients(terms, known)
    values = np.zeros(plan["bits"])
    values[inside] = known.get("constant", 0.0) + sum(terms[name] @ coefficients[name] for name in terms)
    line = np.interp(time, centres, values) if ramped else slotted(time, plan["far_start"], values)

    # Clocks that cross mid-rail exactly at the bit centres plus late, even bits on clk_rx
    swing = np.sin(np.pi * (time - plan["far_start"] - UI / 2 - late) / UI)
    waves = {"time": time, "v(pad)": line + reference,
             "v(xlane.ref_even)": reference, "v(xlane.ref_odd)": reference,
             "v(xlane.xrx.clk_rx)": VDD * np.clip(0.5 + 4 * swing, 0, 1),
             "v(xlane.xrx.clk_rxb)": VDD * np.clip(0.5 - 4 * swing, 0, 1)}
    window = (plan["far_start"] + 22 * UI, plan["stop"] - 8 * UI)
    return waves, plan, window, own_t0


def test_own_start_from_the_reference():
    waves, plan, window, own_t0 = peak_waves()
    assert lane.own_start(waves, plan["tx_bits"], plan["zero"], window) == pytest.approx(own_t0 + 10e-12,
                                                                                        abs=0.3e-12)
    garbled = dict(waves)
    keep = (waves["time"] > window[0] + 30 * UI) & (waves["time"] < window[0] + 31 * UI)
    garbled["v(xlane.ref_even)"] = np.where(keep, 0.7 - waves["v(xlane.ref_even)"], waves["v(xlane.ref_even)"])
    with pytest.raises(lane.spice.SpiceError):
        lane.own_start(garbled, plan["tx_bits"], plan["zero"], window)


def test_peak_distortion_against_the_simulated_eye():
    waves, plan, window, _ = peak_waves()
    simulated = {"sim_shift_even": 0, "sim_shift_odd": 0,
                 "sim_eye_height_even_mv": 120.0, "sim_eye_height_odd_mv": 120.0}
    trips = {"even": 0.003, "odd": -0.003}
    figures = lane.peak_distortion(waves, plan, trips, window, simulated)
    # Lowest one 48 mV and highest zero -50 mV about +-3 mV trips
    assert figures["pd_height_even_mv"] == pytest.approx(90.0, abs=1e-3)
    assert figures["pd_height_odd_mv"] == pytest.approx(94.0, abs=1e-3)
    assert figures["pd_eye_height_mv"] == pytest.approx(90.0, abs=1e-3)
    assert figures["pd_fit_rms_even_mv"] < 1e-3
    assert figures["pd_samples_per_unknown_even"] > lane.MIN_SAMPLES_PER_UNKNOWN

    # A simulated eye below the bound, or labelled a bit apart, fails
    with pytest.raises(lane.spice.SpiceError, match="exceeds"):
        lane.peak_distortion(waves, plan, trips, window, simulated | {"sim_eye_height_odd_mv": 80.0})
    with pytest.raises(lane.spice.SpiceError, match="main cursor"):
        lane.peak_distortion(waves, plan, trips, window, simulated | {"sim_shift_even": -1})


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


def test_peak_distortion_width_of_a_ramped_cursor():
    waves, plan, window, _ = peak_waves({"far": {0: 0.1}}, ramped=True)
    simulated = {"sim_shift_even": 0, "sim_shift_odd": 0,
                 "sim_eye_height_even_mv": 200.0, "sim_eye_height_odd_mv": 200.0}
    figures = lane.peak_distortion(waves, plan, {"even": 0.02, "odd": -0.03}, window, simulated)
    # At an offset of a UI, the cursor is 0.1 (1 - a) and the next bit's 0.1 a
    assert figures["pd_height_even_mv"] == pytest.approx(160.0, abs=0.1)
    assert figures["pd_height_odd_mv"] == pytest.approx(140.0, abs=0.1)
    # Open while 0.1 (1 - 2a) clears 20 mV (|offset| < 31.25 ps) and 30 mV (< 27.3 ps), in 2 ps steps
    assert figures["pd_eye_width_even_ui"] * UI == pytest.approx(60e-12, abs=0.1e-12)
    assert figures["pd_eye_width_odd_ui"] * UI == pytest.approx(52e-12, abs=0.1e-12)
    assert figures["pd_centred_width_even_ui"] * UI == pytest.approx(60e-12, abs=0.1e-12)
    assert figures["pd_centred_width_odd_ui"] * UI == pytest.approx(52e-12, abs=0.1e-12)
    assert figures["pd_eye_width_ui"] * UI == pytest.approx(52e-12, abs=0.1e-12)

    # Instants 6 ps late: open from -36 to 24 ps (even) and -32 to 20 ps (odd)
    waves, plan, window, _ = peak_waves({"far": {0: 0.1}}, ramped=True, late=6e-12)
    figures = lane.peak_distortion(waves, plan, {"even": 0.02, "odd": -0.03}, window, simulated)
    assert figures["pd_height_even_mv"] == pytest.approx(2e3 * (0.1 * (1 - 12e-12 / UI) - 0.02), abs=0.1)
    assert figures["pd_eye_width_even_ui"] * UI == pytest.approx(60e-12, abs=0.1e-12)
    assert figures["pd_eye_width_odd_ui"] * UI == pytest.approx(52e-12, abs=0.1e-12)
    assert figures["pd_centred_width_even_ui"] * UI == pytest.approx(48e-12, abs=0.1e-12)
    assert figures["pd_centred_width_odd_ui"] * UI == pytest.approx(40e-12, abs=0.1e-12)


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
    commands = []

    def fake_step(arguments, log):
        commands.append([str(part) for part in arguments])
        (tmp_path / "codes.json").write_text("{}")
        return {}

    monkeypatch.setattr(lane, "run_step", fake_step)
    lane.train("tt_0p70_25c", tmp_path, tmp_path / "measured.txt")
    lane.train("tt_0p70_25c", tmp_path, tmp_path / "measured.txt", codes_only=True)
    assert "--no-skew" not in commands[0] and "--prbs-words" not in commands[0]
    assert "--no-skew" in commands[1] and "--prbs-words" in commands[1]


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
