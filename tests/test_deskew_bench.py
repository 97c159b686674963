import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from tools import deskew_meas, spice

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("deskew_bench", ROOT / "benches/deskew.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


deskew = load_bench()


def pwl_level(line, time):
    """Level in units of vdd that a generated PWL source holds at a time."""
    points = re.findall(r"([-+0-9.e]+) \{(\d)\*vdd\}", line)
    times = np.array([float(point[0]) for point in points])
    levels = np.array([int(point[1]) for point in points])
    return levels[np.searchsorted(times, time, side="right") - 1]


def test_runs_cover_every_code_once_without_thermometer_changes():
    print("run layout")
    codes = sorted(code for run in deskew.RUNS for code in run)
    assert codes == list(range(128))
    for run in deskew.RUNS:
        assert len({code >> 4 for code in run}) == 1


def test_two_workers_by_default(monkeypatch):
    print("default worker count")
    monkeypatch.delenv("DESKEW_WORKERS", raising=False)
    assert load_bench().WORKERS == 2


def test_schedule_spacing_and_tail_grow_with_the_slowest_delay():
    print("run end sized from the slowest code")
    change_fast, stop_fast = deskew.schedule(deskew.RUNS[0], 375e-12)
    change_slow, stop_slow = deskew.schedule(deskew.RUNS[0], 730e-12)
    assert np.diff(change_slow) == pytest.approx(deskew.HOLD_PERIODS * deskew.PERIOD)
    assert change_slow == pytest.approx(change_fast)
    for change, stop, slowest in ((change_fast, stop_fast, 375e-12),
                                  (change_slow, stop_slow, 730e-12)):
        # The second edge's input rise lags its launch by up to 30 ps, and its search window
        # of a quarter period must end before the stop
        tail = stop - change[-1]
        assert tail > 1.5 * deskew.PERIOD + 30e-12 + slowest + 0.25 * deskew.PERIOD
        assert tail < slowest + 2.1 * deskew.PERIOD
    assert stop_slow - stop_fast == pytest.approx(730e-12 - 375e-12)


def test_run_end_reaches_the_second_edge_of_the_slowest_code_only():
    print("second edge of the last code against the run end")
    slowest = 762e-12
    change, stop = deskew.schedule(list(range(112, 128)), slowest)
    second = change[-1] + 1.5 * deskew.PERIOD + 26e-12
    found = deskew_meas.last_arrival([second + slowest], second + slowest, deskew.PERIOD / 4, stop)
    assert found == pytest.approx(second + slowest)
    # A line 0.2 period slower than the power-up run timed is not reached
    late = slowest + 0.2 * deskew.PERIOD
    with pytest.raises(deskew_meas.MeasureError, match="before the edge"):
        deskew_meas.last_arrival([second + late], second + late, deskew.PERIOD / 4, stop)


def test_doubled_wire_loads_hold_each_code_a_period_longer(monkeypatch):
    print("code changes a period further apart with doubled wire loads")
    assert deskew.hold_periods(1.0) == deskew.HOLD_PERIODS
    assert deskew.hold_periods(2.0) == deskew.HOLD_PERIODS + 1
    monkeypatch.setattr(deskew, "wire_scale", lambda: 2.0)
    change, _ = deskew.schedule(deskew.RUNS[0], 730e-12)
    assert np.diff(change) == pytest.approx((deskew.HOLD_PERIODS + 1) * deskew.PERIOD)
    # Each change still falls half a period before a rising edge
    launches = (np.array(change) + 0.5 * deskew.PERIOD - deskew.FIRST_RISE) / deskew.PERIOD
    assert launches == pytest.approx(np.round(launches), abs=1e-9)


def test_probe_waits_longer_with_doubled_wire_loads():
    print("probe start and end stretch with the wire scale, never shrink")
    assert deskew.probe_rise(1.0) == pytest.approx(deskew.PROBE_RISE)
    assert deskew.probe_rise(0.5) == pytest.approx(deskew.PROBE_RISE)
    assert deskew.probe_rise(2.0) == pytest.approx(2 * deskew.PROBE_RISE)
    assert deskew.probe_stop(2.0) - deskew.probe_stop(1.0) == pytest.approx(deskew.PROBE_RISE + deskew.PROBE_WINDOW)
    assert f"{deskew.probe_rise(2.0):.4e}" in deskew.probe_source(2.0)


def test_schedule_refuses_a_missing_delay():
    for slowest in (float("nan"), 0.0, -1e-12):
        with pytest.raises(ValueError):
            deskew.schedule(deskew.RUNS[0], slowest)


def test_measured_launch_falls_on_a_rising_edge():
    change, _ = deskew.schedule(deskew.RUNS[5], 700e-12)
    launches = (np.array(change) + 0.5 * deskew.PERIOD - deskew.FIRST_RISE) / deskew.PERIOD
    assert launches == pytest.approx(np.round(launches), abs=1e-9)
    assert launches[0] == pytest.approx(deskew.START_PERIODS)
    assert deskew.START_PERIODS >= 1


def test_code_sources_follow_the_codes():
    print("code sources")
    codes = [5, 6, 3]
    change_times = [10e-12, 1e-9, 2e-9]
    lines = deskew.code_sources(codes, change_times).splitlines()
    sources = {line.split()[0]: line for line in lines if line.startswith("vcode")}
    for index, code in enumerate(codes):
        moment = change_times[index] + 0.5e-9
        read = sum(pwl_level(sources[f"vcode{bit}"], moment) << bit for bit in range(7))
        assert read == code


def test_code_sources_start_from_the_first_code():
    lines = deskew.code_sources([3], [1e-9], first=127).splitlines()
    sources = {line.split()[0]: line for line in lines if line.startswith("vcode")}
    assert sum(pwl_level(sources[f"vcode{bit}"], 0.0) << bit for bit in range(7)) == 127
    assert sum(pwl_level(sources[f"vcode{bit}"], 2e-9) << bit for bit in range(7)) == 3


def test_run_with_mixed_thermometer_bits_fails(tmp_path):
    with pytest.raises(ValueError):
        deskew.measure_chunk([15, 16], tmp_path, 0.7, 500e-12)


def test_initial_conditions_of_circuit_nodes_only():
    print("initial conditions from a solved state")
    values = {"v(xdut.xout.q)": np.array([1.5e-6]), "v(xdut.xout.qb)": np.array([0.699998]),
              "v(n.xdut.xout.nmn3#t)": np.array([0.3]), "i(vdut)": np.array([2e-4])}
    lines = deskew.initial_conditions(values).splitlines()
    assert lines == [".ic v(xdut.xout.q)=1.5e-06", ".ic v(xdut.xout.qb)=0.699998"]


def test_initial_conditions_without_the_latch_or_with_a_bad_value_fail():
    with pytest.raises(spice.SpiceError):
        deskew.initial_conditions({"v(in)": np.array([0.0])})
    with pytest.raises(spice.SpiceError):
        deskew.initial_conditions({"v(xdut.xout.q)": np.array([np.nan])})
    with pytest.raises(spice.SpiceError):
        deskew.initial_conditions({"v(xdut.xout.q)": np.array([0.0, 0.7])})


def test_final_state_takes_the_last_point_of_each_node():
    wave = {"time": np.array([0.0, 1.0]), "clk_rx": np.array([0.7, 0.0]),
            "v(xdut.xout.q)": np.array([0.0, 0.7]), "i(vdut)": np.array([1.0, 2.0]),
            "v(n.xdut.xout.nmn3#t)": np.array([0.0, 0.1])}
    state = deskew.final_state(wave)
    assert set(state) == {"v(clk_rx)", "v(xdut.xout.q)"}
    assert state["v(clk_rx)"] == pytest.approx([0.0])
    assert state["v(xdut.xout.q)"] == pytest.approx([0.7])


def test_run_deck_starts_from_the_state_without_an_operating_point():
    change, stop = deskew.schedule([0, 1], 500e-12)
    text = deskew.deck([0, 1], change, stop, ".ic v(xdut.xout.q)=0")
    assert ".ic v(xdut.xout.q)=0" in text
    assert re.search(r"^\.tran 5p \S+ 0 2p uic$", text, re.MULTILINE)
    options = re.search(r"^\.options method=trap vntol=(\S+)$", text, re.MULTILINE)
    assert options and float(options.group(1)) == pytest.approx(1e-4)
    assert not re.search(r"^\.op\b", text, re.MULTILINE)


def test_supply_current_averaged_from_the_third_input_edge():
    print("power window of a run")
    change, stop = deskew.schedule(list(range(16)), 762e-12)
    text = deskew.deck(list(range(16)), change, stop)
    window = re.search(r"^\.meas tran idut avg i\(vdut\) from=(\S+) to=(\S+)$", text, re.MULTILINE)
    assert float(window.group(1)) == pytest.approx(2 * deskew.PERIOD, rel=1e-4)
    assert float(window.group(2)) == pytest.approx(stop, rel=1e-4)
    # The first measured edge comes a period earlier than the window
    assert change[0] + 0.5 * deskew.PERIOD < float(window.group(1))


def test_power_up_deck_ramps_the_supply():
    text = deskew.probe_deck()
    assert re.search(r"^\.options method=gear$", text, re.MULTILINE)
    assert re.search(r"^vdd vdd 0 pwl\(0 0 1\.0+e-10 \{vdd\}\)$", text, re.MULTILINE)
    assert re.search(r"^\.tran 5p \S+ 0 2p uic$", text, re.MULTILINE)
    assert not re.search(r"^\.op\b", text, re.MULTILINE)


def edges(time, transitions, start):
    """A 0.7 V waveform that starts at a level and toggles at each given time."""
    value = np.full(time.shape, 0.7 * start)
    level = start
    for moment in transitions:
        level = 1 - level
        value[time >= moment] = 0.7 * level
    return value


PROBE_TIME = np.arange(0, deskew.probe_stop(), 1e-12)
PROBE_IN = [deskew.PROBE_RISE, deskew.PROBE_RISE + 78e-12,
            deskew.PROBE_RISE + deskew.PERIOD, deskew.PROBE_RISE + deskew.PERIOD + 78e-12]


def probe(output):
    return deskew.probe_delay(PROBE_TIME, edges(PROBE_TIME, PROBE_IN, 0), output, 0.35,
                              deskew.probe_stop())


def test_probe_delay_from_either_latch_state():
    print("probe of a 640 ps line, latch powered up low and then high")
    delay = 640e-12
    arrivals = [moment + delay for moment in PROBE_IN]
    assert probe(edges(PROBE_TIME, arrivals, 0)) == pytest.approx(delay, abs=2e-12)
    assert probe(edges(PROBE_TIME, arrivals[1:], 1)) == pytest.approx(delay, abs=2e-12)
    assert probe(edges(PROBE_TIME, [200e-12] + arrivals[1:], 0)) == pytest.approx(delay,
                                                                               abs=2e-12)


def test_probe_beyond_the_window_fails():
    print("probe of a line slower than the window")
    slow = deskew.PROBE_WINDOW - 50e-12
    arrivals = [moment + slow for moment in PROBE_IN]
    with pytest.raises(deskew_meas.MeasureError):
        probe(edges(PROBE_TIME, arrivals, 0))
    with pytest.raises(deskew_meas.MeasureError):
        probe(edges(PROBE_TIME, [moment + 640e-12 for moment in PROBE_IN[:2]], 0))


def test_probe_with_a_moving_output_or_a_missing_pulse_fails():
    arrivals = [moment + 640e-12 for moment in PROBE_IN]
    with pytest.raises(deskew_meas.MeasureError):
        probe(edges(PROBE_TIME, [deskew.PROBE_RISE - 50e-12] + arrivals[1:], 0))
    with pytest.raises(deskew_meas.MeasureError):
        deskew.probe_delay(PROBE_TIME, edges(PROBE_TIME, PROBE_IN[:2], 0),
                           edges(PROBE_TIME, arrivals[:2], 0), 0.35, deskew.probe_stop())


def clock_wave(time):
    expression = deskew.clock_source().split("v=", 1)[1]
    expression = expression.replace("{vdd}", "0.7")
    return eval(expression, {"tanh": np.tanh, "sin": np.sin, "pi": np.pi, "time": time})


def test_clock_crossings_and_edges():
    print("forwarded clock: half-supply crossings and 10-90 % edge")
    time = np.arange(0, 8 * deskew.PERIOD, 0.05e-12)
    wave = clock_wave(time)
    rises = deskew_meas.crossings(time, wave, 0.35)
    falls = deskew_meas.crossings(time, wave, 0.35, rising=False)
    assert rises[:3] == pytest.approx(60e-12 + deskew.PERIOD * np.arange(3), abs=0.05e-12)
    assert falls[0] == pytest.approx(60e-12 + deskew.PERIOD / 2, abs=0.05e-12)
    edge = (deskew_meas.crossings(time, wave, 0.63)[0]
            - deskew_meas.crossings(time, wave, 0.07)[0])
    assert edge == pytest.approx(16e-12, abs=1e-12)
    assert wave[0] < 0.01


def test_power_up_window_stretches_with_the_wire_loads(monkeypatch, tmp_path):
    print("deskew: power-up window at doubled wire loads")
    base = deskew.probe_stop()
    assert deskew.probe_stop(2.0) - base == pytest.approx(deskew.PROBE_RISE + deskew.PROBE_WINDOW)
    assert deskew.probe_stop(0.5) == pytest.approx(base)
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.param vdd=0.665\n.param wscale=2.0\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert deskew.wire_scale() == pytest.approx(2.0)
    assert re.search(r"^\.tran 5p (\S+) 0 2p uic$", deskew.probe_deck(), re.MULTILINE).group(1) == \
        f"{deskew.probe_stop(2.0):.4e}"


def probe_wave(widths, lost_after=None):
    """Probe input of two pulses, and on each line node the pulses shrinking by known widths a cell."""
    time = np.arange(0, 2e-9, 0.5e-12)

    def pulses(starts, width):
        value = np.zeros_like(time)
        for start in starts:
            value += np.clip((time - start) / 10e-12 + 0.5, 0, 1) - np.clip((time - start - width) / 10e-12 + 0.5, 0, 1)
        return 0.7 * value

    wave = {"time": time, "v(in)": pulses([700e-12, 856.25e-12], 78e-12)}
    for line, first, width in (("a", 720e-12, widths[0]), ("b", 800e-12, widths[1])):
        for node in range(deskew.LINE_CELLS + 1):
            shrunk = width - node * 1e-12
            starts = [first + node * 20e-12, first + 156.25e-12 + node * 20e-12]
            if lost_after is not None and node > lost_after:
                starts = starts[:1]
            wave[f"v(xdut.{line}{node})"] = pulses(starts, shrunk) if node % 2 else 0.7 - pulses(starts, shrunk)
    return wave


def test_cell_pulses_of_known_widths_on_both_lines():
    print("deskew: pulses of 60 and 50 ps losing 1 ps a cell, either polarity")
    widths = deskew.cell_pulses(probe_wave((60e-12, 50e-12)), 0.7)
    assert widths["a"][0] == pytest.approx(60e-12, abs=0.2e-12)
    assert widths["a"][-1] == pytest.approx(44e-12, abs=0.2e-12)
    assert widths["b"][0] == pytest.approx(50e-12, abs=0.2e-12)
    assert widths["b"][-1] == pytest.approx(34e-12, abs=0.2e-12)
    swapped = deskew.cell_pulses(probe_wave((50e-12, 60e-12)), 0.7)
    assert swapped["a"] == pytest.approx(widths["b"], abs=0.2e-12)


def test_cell_pulses_count_a_lost_pulse_as_zero():
    widths = deskew.cell_pulses(probe_wave((60e-12, 50e-12), lost_after=8), 0.7)
    assert widths["a"][8] > 40e-12 and widths["a"][9] == 0.0 and widths["b"][16] == 0.0


def test_cell_pulses_fail_without_the_probe_or_a_node():
    wave = probe_wave((60e-12, 50e-12))
    broken = dict(wave, **{"v(in)": np.zeros_like(wave["time"])})
    with pytest.raises(deskew_meas.MeasureError, match="not 2"):
        deskew.cell_pulses(broken, 0.7)
    del wave["v(xdut.b16)"]
    with pytest.raises(deskew_meas.MeasureError, match="b16"):
        deskew.cell_pulses(wave, 0.7)
