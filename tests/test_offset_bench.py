import importlib.util
from pathlib import Path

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
