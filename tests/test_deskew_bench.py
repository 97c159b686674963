import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("deskew_bench", ROOT / "benches/deskew.py")
deskew = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(deskew)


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


def test_schedule_spacing_and_tail_grow_with_the_corner():
    change_ff, stop_ff = deskew.schedule("ff", deskew.RUNS[0])
    change_ss, stop_ss = deskew.schedule("ss", deskew.RUNS[0])
    assert np.diff(change_ss) == pytest.approx(deskew.HOLD_PERIODS * deskew.PERIOD)
    assert change_ss == pytest.approx(change_ff)
    assert stop_ss - change_ss[-1] > deskew.LINE_PS["ss"] * 1e-12 + 1.5 * deskew.PERIOD
    assert stop_ss > stop_ff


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


def test_run_with_mixed_thermometer_bits_fails(tmp_path):
    with pytest.raises(ValueError):
        deskew.measure_chunk("tt", [15, 16], tmp_path, 0.7)
