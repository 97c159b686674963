import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tools import echo, spice

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("echo_bench", ROOT / "benches" / "echo.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CELLS = """.subckt rep_delay in b0 b1 b2 b3 out vdd vss
N1n x in vss vss nmos_lvt l=20n nfin=4
.ends
.subckt rep_predriver in park rep_park out_high out_low vdd vss
N1p a in vdd vdd pmos_lvt l=20n nfin=4
N1n a in vss vss nmos_lvt l=20n nfin=4
.ends
"""


def test_replica_offset_lands_on_one_device():
    print("replica offset: only the pre-driver's first NMOS")
    marked = bench.with_replica_offset(CELLS)
    lines = [line for line in marked.splitlines() if "delvtrand" in line]
    assert len(lines) == 1
    assert lines[0].startswith("N1n a in")
    assert f"delvtrand={bench.REPLICA_OFFSET}" in lines[0]


def test_replica_offset_needs_the_cell():
    with pytest.raises(SystemExit):
        bench.with_replica_offset(CELLS.replace("rep_predriver", "other_cell"))


def test_replica_offset_needs_the_device():
    with pytest.raises(SystemExit):
        bench.with_replica_offset(CELLS.replace("N1n a in", "N9n a in"))


def test_windows_cover_every_history():
    print("search and final windows: every history at each sampler")
    for count in (bench.SEARCH_BITS, bench.FINAL_BITS):
        bits = bench.window(count)
        assert len(bits) == len(bench.LEAD_IN) + count
        first = len(bench.LEAD_IN) + 1
        for parity in (0, 1):
            labels = echo.histories(bits, [k for k in range(first, len(bits)) if k % 2 == parity])
            for history in echo.HISTORIES:
                assert labels.count(history) >= 2


def test_start_codes_cover_every_process():
    print("search start: every process has a code for every setting, inside its range")
    widths = {"rep_delay": 4, "level_even": 7, "gain_even": 4, "level_odd": 7, "gain_odd": 4}
    assert set(bench.START_CODES) == set(bench.planned.CORNERS)
    for codes in bench.START_CODES.values():
        assert set(codes) == set(bench.RESET_CODES)
        assert all(0 <= codes[key] < 1 << width for key, width in widths.items())


def test_unknown_start_process_fails(monkeypatch, tmp_path):
    print("search start: a process without start codes stops the bench before any run")
    (tmp_path / "header.sp").write_text("* nokit\n")
    (tmp_path / "cells.sp").write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.sp"))
    monkeypatch.setitem(bench.planned.CORNERS, "no", {"segments": 12})

    def no_run(*arguments):
        raise AssertionError("a deck ran")

    monkeypatch.setattr(bench, "simulate", no_run)
    with pytest.raises(SystemExit, match="no start codes for process no"):
        bench.main()


def test_code_ties_lsb_first():
    assert bench.ties(4, 8) == "0 0 0 vdd"
    assert bench.ties(7, 64) == "0 0 0 0 0 0 vdd"
    assert bench.ties(4, 1) == "vdd 0 0 0"


def test_replica_offset_reads_renamed_devices():
    renamed = CELLS.replace("N1n a in", "NM1n a in").replace("N1p a in", "NM1p a in")
    lines = [line for line in bench.with_replica_offset(renamed).splitlines() if "delvtrand" in line]
    assert len(lines) == 1 and lines[0].startswith("NM1n")


def test_deck_saves_the_even_replica_copy():
    print("deck: replica edge read from the even network's copy")
    text = bench.deck(dict(bench.RESET_CODES), bench.LEAD_IN, "* header", "* cells", 14)
    assert "v(xfront.rep_even)" in text
    assert "v(xfront.rep)" not in text


def test_run_tail_grows_with_the_wire_loads():
    print("echo: run tail at unit and doubled wire loads")
    assert bench.tail_ui(".param vdd=0.7\n") == 1
    assert bench.tail_ui(".param vdd=0.7\n.param wscale=1.0\n") == 1
    assert bench.tail_ui(".param vdd=0.665\n.param wscale=2.0\n") == 3


def test_skew_pattern_holds_every_class_twice():
    print("skew pattern: two edges of each class after the opening bits")
    runs = echo.runs_before(bench.SKEW_BITS)
    for sense in ("rise", "fall"):
        assert sum(1 for edge, length in runs if edge == sense and length == 1) >= 2
        assert sum(1 for edge, length in runs if edge == sense and length >= bench.LONG_RUN) >= 2
    assert bench.SKEW_BITS[:len(bench.LEAD_IN)] == bench.LEAD_IN
    assert 8 in bench.SKEW_CODES and 0 in bench.SKEW_CODES and 15 in bench.SKEW_CODES


def test_deck_saves_the_device_waves():
    print("deck: saves segment 0 and its replica copy")
    text = bench.deck(dict(bench.RESET_CODES), bench.SKEW_BITS, "* header", "* cells", 12)
    for saved in ("v(xfront.xseg0.o)", "v(xfront.xrep0.o_even)", "@r.xfront.xseg0.rs[i]", "@r.xfront.xrep0.rse[i]"):
        assert text.count(saved) == 2


def synthetic_waves(bits, replica_current=25e-6, replica_drop=0.05):
    """Waves of a run whose replica device carries the given current at the given drain drop."""
    time, pad = ramp_like(bits)
    high = pad > 0.35
    waves = {"time": time, "v(pad)": pad, "v(ref_even)": pad, "v(ref_odd)": pad, "v(xfront.rep_even)": pad,
             "v(vdd)": np.full_like(time, 0.7),
             "v(xfront.xseg0.o)": np.where(high, 0.65, 0.05),
             "v(xfront.xrep0.o_even)": np.where(high, 0.7 - replica_drop, replica_drop),
             "i(@r.xfront.xseg0.rs[i])": np.where(high, 100e-6, -100e-6),
             "i(@r.xfront.xrep0.rse[i])": np.where(high, replica_current, -replica_current)}
    return waves


def ramp_like(bits):
    step = bench.UI / 250
    time = np.arange(0, bench.FIRST_EDGE + (len(bits) + 1) * bench.UI, step)
    value = np.full_like(time, 0.175)
    for k, bit in enumerate(bits):
        start = bench.FIRST_EDGE + k * bench.UI
        value[time >= start - step / 2] = 0.525 if bit else 0.175
    # Straight 10 ps edges
    kernel = np.ones(32) / 32
    padded = np.concatenate([np.full(16, value[0]), value, np.full(15, value[-1])])
    return time, np.convolve(padded, kernel, mode="valid")


def test_device_ratios_known_answer():
    print("devices: a quarter of the current and the same drain drop read 1")
    run = bench.Run(synthetic_waves(bench.SKEW_BITS), bench.SKEW_BITS)
    found = run.devices()
    assert found["current_high"] == pytest.approx(1.0, rel=1e-3)
    assert found["current_low"] == pytest.approx(1.0, rel=1e-3)
    assert found["drain_high"] == pytest.approx(1.0, rel=1e-3)
    assert found["drain_low"] == pytest.approx(1.0, rel=1e-3)
    half = bench.Run(synthetic_waves(bench.SKEW_BITS, 12.5e-6, 0.1), bench.SKEW_BITS).devices()
    assert half["current_high"] == pytest.approx(0.5, rel=1e-3)
    assert half["drain_low"] == pytest.approx(2.0, rel=1e-3)


def test_device_ratios_need_the_waves():
    waves = synthetic_waves(bench.SKEW_BITS)
    del waves["i(@r.xfront.xrep0.rse[i])"]
    with pytest.raises(echo.EchoError):
        bench.Run(waves, bench.SKEW_BITS).devices()


def test_skews_of_a_run_read_zero_on_one_wave():
    print("skews: a replica equal to the pad reads no skew")
    run = bench.Run(synthetic_waves(bench.SKEW_BITS), bench.SKEW_BITS)
    for value in run.skews().values():
        assert value == pytest.approx(0.0, abs=1e-15)


def test_histories_of_a_run_read_zero_on_straight_edges():
    print("histories: edges of one shape behind the source read no history")
    run = bench.Run(synthetic_waves(bench.SKEW_BITS), bench.SKEW_BITS)
    for value in run.histories().values():
        assert value == pytest.approx(0.0, abs=1e-15)


# Far-end gain block of the driver deck, fed with pads of known shape
CROSSINGS = {"pad_rise_run8": 400, "pad_rise_run4": 500, "pad_rise_run1": 600, "pad_rise_run1_after4": 700,
             "pad_fall_run8": 800, "pad_fall_run4": 900, "pad_fall_run1": 1000, "pad_fall_run1_after8": 1100}


def far_gain_figures(tmp_path, bumps, bottom=True):
    """Run the driver deck's far-gain block on a flat far share of 0.2 V with triangular bumps,
    each given as (peak time in ps, peak share in V)."""
    text = (ROOT / "benches" / "drv.sp").read_text()
    start = text.index("* Far end's gain at the pad")
    block = text[start:text.index("* Figures", start)]
    points = ["0 0.3"]
    for peak, share in sorted(bumps):
        points += [f"{peak - 5}p 0.3", f"{peak}p {0.1 + share}", f"{peak + 5}p 0.3"]
    points.append("2500p 0.3")
    lets = "\n".join(f"let {name} = {time}p" for name, time in CROSSINGS.items())
    deck = f"""Far-gain block on known pads
Vtop pad_top 0 PWL({' '.join(points)})
Rtop pad_top 0 1k
{'Vbottom pad_bottom 0 0.1' if bottom else ''}
.tran 1p 2500p
.control
set num_threads=1
run
{lets}
{block}
print far_gain_rise far_gain_fall far_gain_transition
.endc
.end
"""
    (tmp_path / "gain.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "gain.sp"], cwd=tmp_path, capture_output=True, text=True)
    return spice.figures(result.stdout)


def test_far_gain_known_answer(tmp_path):
    print("far gain: 1.5 near a rising crossing, 1.3 near a falling one")
    figures = far_gain_figures(tmp_path, [(608, 0.3), (1095, 0.26)])
    assert figures["far_gain_rise"] == pytest.approx(1.5, abs=0.02)
    assert figures["far_gain_fall"] == pytest.approx(1.3, abs=0.02)
    assert figures["far_gain_transition"] == pytest.approx(1.5, abs=0.02)


def test_far_gain_worst_in_both_orders(tmp_path):
    print("far gain: the worst is the falling edge's when it is larger")
    figures = far_gain_figures(tmp_path, [(608, 0.26), (1095, 0.3)])
    assert figures["far_gain_rise"] == pytest.approx(1.3, abs=0.02)
    assert figures["far_gain_transition"] == pytest.approx(1.5, abs=0.02)


def test_far_gain_ignores_bumps_away_from_edges(tmp_path):
    print("far gain: a bump 30 ps past a crossing is outside every window")
    figures = far_gain_figures(tmp_path, [(630, 0.4)])
    assert figures["far_gain_transition"] == pytest.approx(1.0, abs=0.02)


def test_far_gain_needs_both_pads(tmp_path):
    print("far gain: no bottom pad, no figure or a failing one")
    figures = far_gain_figures(tmp_path, [(608, 0.3)], bottom=False)
    assert figures.get("far_gain_transition", 99) >= 99
