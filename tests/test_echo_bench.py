import importlib.util
from pathlib import Path

import pytest

from tools import echo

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
