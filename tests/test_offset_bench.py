import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tools import spice

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches/offset.py")
offset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset)
NETLIST = (ROOT / "tests/cases/offset_cells.spice").read_text()


def test_subckt_found_and_missing():
    print("cell extraction")
    text = offset.subckt(NETLIST, "sa_rslatch")
    assert text.startswith(".subckt sa_rslatch") and text.rstrip().endswith(".ends")
    assert "NM13" not in text
    with pytest.raises(spice.SpiceError):
        offset.subckt(NETLIST, "nokit_cell")


def test_offset_lands_on_the_named_device_only():
    text = offset.with_offsets(offset.subckt(NETLIST, "sa_strongarm"), "sa_copy", {"M2": 0.02})
    lines = {line.split()[0]: line for line in text.splitlines() if line.split()}
    assert lines[".subckt"].split()[1] == "sa_copy"
    assert lines["NM2"].endswith("delvtrand=0.02")
    assert "delvtrand" not in lines["NM3"] and "delvtrand" not in lines["NM13"]
    assert "delvtrand" not in lines["C1"]


def test_cases_put_the_offset_on_n_then_p_input():
    cases = dict(offset.cases(NETLIST))
    assert len(cases) == 2 + len(offset.SEEDS)
    assert cases["n_input"]["even"][0] == {"M2": 0.02}
    assert cases["p_input"]["odd"][0] == {"M13": 0.02}


def test_seeds_repeat_and_differ_between_sides():
    first = dict(offset.cases(NETLIST))["seed1"]
    again = dict(offset.cases(NETLIST))["seed1"]
    assert first == again
    assert first["even"][0]["M1"] != first["odd"][0]["M1"]
    assert abs(first["even"][0]["M2"] - 0.02) < 0.1


def test_sampler_cells_call_the_copies():
    text = offset.sampler_cells(NETLIST, "n_input", dict(offset.cases(NETLIST))["n_input"])
    assert ".subckt samplers_n_input " in text
    assert ".subckt sa_strongarm_n_input_even " in text
    assert ".subckt sa_rslatch_n_input_odd " in text
    calls = [line for line in text.splitlines() if line.startswith(("Xsa_", "Xrs_"))]
    assert len(calls) == 4 and all("_n_input_" in line for line in calls)


def test_code_bits_are_least_significant_first():
    assert offset.bits(5, 4) == [1, 0, 1, 0]
    assert offset.code_ties((64, 8)).split() == ["0"] * 6 + ["vdd"] + ["0"] * 3 + ["vdd"]


def test_missing_input_device_fails():
    broken = NETLIST.replace("NM13", "NM99")
    with pytest.raises(spice.SpiceError):
        list(offset.cases(broken))


def test_dc_deck_gives_each_point_its_own_networks():
    print("operating point deck")
    deck = offset.dc_deck("* header", NETLIST, 0.7, [(0.1, (64, 8), (1, 0)), (0.6, (0, 15), (64, 8))])
    assert deck.count("ref_network\n") == 4
    assert "vrep_1 rep_src_1 0 0.600000" in deck
    assert f"rep_odd_0 ibias_0 {offset.code_ties((1, 0))} ref_odd_0 vdd 0 ref_network" in deck
    assert f"rep_even_1 ibias_1 {offset.code_ties((0, 15))} ref_even_1 vdd 0 ref_network" in deck
    assert "Rrep_even_0 rep_src_0 rep_even_0" in deck and "Rrep_odd_0 rep_src_0 rep_odd_0" in deck
    assert " rep_0 " not in deck
    assert deck.count("\nop\n") == 1


def fake_dc_run(missing=None, largest=None):
    """Stands in for ngspice: each network reads back its replica level, plus 0.1 V on the odd side."""
    def run(deck, folder, name="deck"):
        if largest is not None and deck.count("vrep_") > largest:
            raise spice.SpiceError("Error: The operating point could not be simulated successfully.")
        values = {}
        for line in deck.splitlines():
            fields = line.split()
            if fields and fields[0].startswith("vrep_"):
                index = fields[0][5:]
                values[f"even_{index}"] = float(fields[3])
                if index != missing:
                    values[f"odd_{index}"] = float(fields[3]) + 0.1
        return values
    return run


def test_dc_levels_keep_point_order_over_chunks(monkeypatch, tmp_path):
    print("operating points in chunks")
    monkeypatch.setattr(offset.spice, "run", fake_dc_run())
    levels = [0.01 * index for index in range(offset.DC_CHUNK * 2 + 3)]
    values = offset.dc_levels("", NETLIST, 0.7, [(level, (64, 8), (64, 8)) for level in levels], tmp_path, "t")
    assert [even for even, odd in values] == pytest.approx(levels)
    assert [odd - even for even, odd in values] == pytest.approx([0.1] * len(levels))


def test_dc_levels_split_a_failed_chunk(monkeypatch, tmp_path):
    print("failed operating point solved in halves")
    monkeypatch.setattr(offset.spice, "run", fake_dc_run(largest=3))
    levels = [0.02 * index for index in range(offset.DC_CHUNK + 5)]
    values = offset.dc_levels("", NETLIST, 0.7, [(level, (64, 8), (64, 8)) for level in levels], tmp_path, "t")
    assert [even for even, odd in values] == pytest.approx(levels)


def test_dc_levels_single_failed_point_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(offset.spice, "run", fake_dc_run(largest=0))
    with pytest.raises(spice.SpiceError):
        offset.dc_levels("", NETLIST, 0.7, [(0.1, (64, 8), (64, 8))] * 3, tmp_path, "t")


def test_dc_levels_missing_point_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(offset.spice, "run", fake_dc_run(missing="2"))
    with pytest.raises(spice.SpiceError):
        offset.dc_levels("", NETLIST, 0.7, [(0.1, (64, 8), (64, 8))] * 4, tmp_path, "t")


def test_fine_window_covers_both_samplers():
    print("fine ramp window")
    goal = {"low": 0.175, "high": 0.525}
    expected = {("low", "even"): -0.002, ("low", "odd"): 0.004, ("high", "even"): -0.003, ("high", "odd"): -0.003}
    window, cycles = offset.fine_window(goal, expected, margin=0.004, resolution=0.0005)
    assert window["low"] == pytest.approx((0.176, 0.007))
    assert window["high"] == pytest.approx((0.522, 0.004))
    assert cycles == 28
    swapped = {("low", "even"): 0.004, ("low", "odd"): -0.002, ("high", "even"): -0.003, ("high", "odd"): -0.003}
    assert offset.fine_window(goal, swapped, margin=0.004, resolution=0.0005) == (window, cycles)


def test_fine_window_missing_or_garbled_fails():
    goal = {"low": 0.175, "high": 0.525}
    expected = {("low", "even"): 0.0, ("low", "odd"): 0.0, ("high", "even"): 0.0}
    with pytest.raises(offset.trip.TripError):
        offset.fine_window(goal, expected)
    expected[("high", "odd")] = float("nan")
    with pytest.raises(offset.trip.TripError):
        offset.fine_window(goal, expected)


def test_refined_errors_take_the_trim_move_out():
    print("retrim: error at mid codes from a trimmed trip point")
    errors = {("low", "even"): 0.010, ("high", "odd"): -0.006}
    expected = {("low", "even"): 0.0005, ("high", "odd"): -0.001}
    residuals = {("low", "even"): 0.003, ("high", "odd"): 0.002}
    refined = offset.refined_errors(residuals, errors, expected)
    assert refined[("low", "even")] == pytest.approx(0.0125)
    assert refined[("high", "odd")] == pytest.approx(-0.003)


def test_refined_errors_missing_or_garbled_fails():
    errors = {("low", "even"): 0.010, ("high", "odd"): -0.006}
    expected = {("low", "even"): 0.0005, ("high", "odd"): -0.001}
    with pytest.raises(offset.trip.TripError):
        offset.refined_errors({("low", "even"): 0.003}, errors, expected)
    with pytest.raises(offset.trip.TripError):
        offset.refined_errors({("low", "even"): 0.003, ("high", "odd"): float("nan")}, errors, expected)


def test_ramp_window_widens_at_the_same_slope(monkeypatch, tmp_path):
    print("ramp widening")
    calls = []

    def ramp_trips(header, cells, case, vdd, plan, cycles, folder, steps=None):
        calls.append((plan, cycles, folder))
        if len(calls) == 1:
            raise offset.trip.OutsideError("every decision is 1")
        return {"done": True}

    monkeypatch.setattr(offset, "ramp_trips", ramp_trips)
    window = {"low": (0.2, 0.01), "high": (0.5, 0.02)}
    result = offset.ramp_window("", "", "case", 0.7, {"low": 0.1, "high": 0.6}, {}, window, 20, tmp_path / "fine")
    assert result == {"done": True}
    first, second = calls
    assert first[0]["low"][2:] == pytest.approx((0.19, 0.21)) and first[1] == 20
    assert second[0]["low"][2:] == pytest.approx((0.175, 0.225)) and second[1] == 50
    assert second[0]["high"][2:] == pytest.approx((0.45, 0.55))
    assert first[2].name == "fine" and second[2].name == "fine_wide1"


def test_ramp_window_gives_up(monkeypatch, tmp_path):
    def ramp_trips(*arguments):
        raise offset.trip.OutsideError("every decision is 0")

    monkeypatch.setattr(offset, "ramp_trips", ramp_trips)
    with pytest.raises(offset.trip.TripError):
        offset.ramp_window("", "", "case", 0.7, {"low": 0.1}, {}, {"low": (0.2, 0.01)}, 20, tmp_path / "fine")


def fake_ramp_run(trips, vdd=0.7, stop_early=False, fail_first=None):
    """Stands in for ngspice: writes clocks and decisions of samplers with known trip points."""
    runs = []

    def run(deck, folder, name="deck"):
        runs.append(deck)
        if fail_first and len(runs) == 1:
            Path(folder).mkdir(parents=True, exist_ok=True)
            (Path(folder) / f"{name}.log").write_text(fail_first)
            raise spice.SpiceError("ngspice exit 1")
        period = offset.PERIOD
        stop = spice.spice_number(deck.split(".tran ")[1].split()[1])
        line = [value for value in deck.splitlines() if value.startswith("vline_low")][0]
        points = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
        time = np.arange(0, stop * (0.5 if stop_early else 1) + 0.5e-12, 1e-12)
        line_level = np.interp(time, points[0::2], points[1::2])
        phase = np.mod(time, period)
        clk = np.where(phase < period / 2, vdd, 0.0)
        clkb = vdd - clk
        columns = [time, clk, clkb]
        for side, delay in (("even", 0.0), ("odd", period / 2)):
            edge = np.floor((time - delay) / period) * period + delay
            decided = np.interp(edge, time, line_level) > trips[side]
            columns.append(np.where((edge >= 0) & decided, vdd, 0.0))
        np.savetxt(Path(folder) / "ramp.txt", np.column_stack(columns), header="time v(clk) ...", comments="")
        return {}
    return run, runs


def ramp_plan():
    return {"low": (0.1, {"even": (64, 8), "odd": (64, 8)}, 0.10, 0.20)}


def test_ramp_trips_known_trip_points(monkeypatch, tmp_path):
    print("ramp trip points of known samplers")
    run, runs = fake_ramp_run({"even": 0.143, "odd": 0.171})
    monkeypatch.setattr(offset.spice, "run", run)
    trips = offset.ramp_trips("", "", "case", 0.7, ramp_plan(), 20, tmp_path)
    assert trips[("low", "even")] == pytest.approx(0.143, abs=0.0026)
    assert trips[("low", "odd")] == pytest.approx(0.171, abs=0.0026)
    assert f" 0 {offset.MAX_STEP}\n" in runs[0]


def test_ramp_trips_again_at_the_safe_step(monkeypatch, tmp_path):
    run, runs = fake_ramp_run({"even": 0.171, "odd": 0.143},
                              fail_first="doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    monkeypatch.setattr(offset.spice, "run", run)
    trips = offset.ramp_trips("", "", "case", 0.7, ramp_plan(), 20, tmp_path)
    assert trips[("low", "even")] == pytest.approx(0.171, abs=0.0026)
    assert trips[("low", "odd")] == pytest.approx(0.143, abs=0.0026)
    assert len(runs) == 2 and f" 0 {offset.SAFE_STEP}\n" in runs[1]


def test_ramp_trips_stay_at_the_safe_step(monkeypatch, tmp_path):
    print("ramp: later ramps of a case start at the safe step")
    run, runs = fake_ramp_run({"even": 0.171, "odd": 0.143},
                              fail_first="doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    monkeypatch.setattr(offset.spice, "run", run)
    steps = {"safe": False}
    offset.ramp_trips("", "", "case", 0.7, ramp_plan(), 20, tmp_path, steps)
    assert steps["safe"]
    trips = offset.ramp_trips("", "", "case", 0.7, ramp_plan(), 20, tmp_path, steps)
    assert trips[("low", "odd")] == pytest.approx(0.143, abs=0.0026)
    assert len(runs) == 3 and f" 0 {offset.SAFE_STEP}\n" in runs[2]


def test_ramp_trips_fail_after_the_last_step(monkeypatch, tmp_path):
    print("ramp: a stop at every step fails")
    runs = []

    def run(deck, folder, name="deck"):
        runs.append(deck)
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 2e-9")
        raise spice.SpiceError("ngspice exit 1")

    monkeypatch.setattr(offset.spice, "run", run)
    with pytest.raises(spice.SpiceError):
        offset.ramp_trips("", "", "case", 0.7, ramp_plan(), 20, tmp_path)
    assert len(runs) == 3 and f" 0 {offset.LAST_STEP}\n" in runs[2]


def test_ramp_trips_other_failures_and_short_runs_fail(monkeypatch, tmp_path):
    run, runs = fake_ramp_run({"even": 0.15, "odd": 0.15}, fail_first="Error: unknown subckt: nokit")
    monkeypatch.setattr(offset.spice, "run", run)
    with pytest.raises(spice.SpiceError):
        offset.ramp_trips("", "", "case", 0.7, ramp_plan(), 20, tmp_path)
    run, runs = fake_ramp_run({"even": 0.15, "odd": 0.15}, stop_early=True)
    monkeypatch.setattr(offset.spice, "run", run)
    with pytest.raises(spice.SpiceError):
        offset.ramp_trips("", "", "case", 0.7, ramp_plan(), 20, tmp_path)


def test_ramp_trips_outside_the_ramp(monkeypatch, tmp_path):
    run, runs = fake_ramp_run({"even": 0.25, "odd": 0.15})
    monkeypatch.setattr(offset.spice, "run", run)
    with pytest.raises(offset.trip.OutsideError):
        offset.ramp_trips("", "", "case", 0.7, ramp_plan(), 20, tmp_path)

