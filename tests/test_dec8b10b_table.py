import shutil
import subprocess
from pathlib import Path

import pytest

import dec8b10b_table as code

ROOT = Path(__file__).resolve().parent.parent


def lookup():
    return {(rd, group): (byte, k, rd_next) for rd, group, byte, k, rd_next in code.table()}


def test_known_code_groups():
    groups = lookup()
    assert groups[(0, "1001110100")] == (0x00, 0, 0)
    assert groups[(0, "1010101010")] == (0xB5, 0, 0)
    assert groups[(1, "1010101010")] == (0xB5, 0, 1)
    assert groups[(0, "1010110001")] == (0xFF, 0, 0)
    assert groups[(1, "1101001000")] == (0xEB, 0, 0)
    assert groups[(0, "1000110111")] == (0xF1, 0, 1)
    assert groups[(0, "0010110111")] == (0xF4, 0, 1)
    assert groups[(0, "0011111010")] == (0xBC, 1, 1)
    assert groups[(1, "1100000101")] == (0xBC, 1, 0)
    assert groups[(0, "1110101000")] == (0xF7, 1, 0)
    assert (0, "1101000111") not in groups
    assert (0, "1000111110") not in groups


def test_counts():
    rows = code.table()
    assert len(rows) == 2 * (256 + 12)
    assert len({group for _, group, *_ in rows}) == 464
    assert sum(k for *_, k, _ in rows) == 24


def test_mistyped_entry_is_rejected():
    rows = code.table()
    rd, group, byte, k, rd_next = rows[5]
    with pytest.raises(ValueError):
        code.check(rows + [(rd, group, byte, k, rd_next)])
    with pytest.raises(ValueError):
        code.check([(0, "1111110000", 0, 0, 1)])
    with pytest.raises(ValueError):
        code.check([(1, "1001110110", 0, 0, 0)])
    with pytest.raises(ValueError):
        code.check([(0, "1001110100", 0, 0, 1)])


def test_committed_table_is_current():
    assert code.TABLE_PATH.read_text() == code.text(code.table())


def run_bench(tmp_path, table):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"missing tool: {tool}")
    binary = tmp_path / "tb_dec8b10b_all"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "tb/tb_dec8b10b_all.sv",
                    "rtl/dec8b10b.sv"], cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+table={table}"], cwd=ROOT,
                            check=True, capture_output=True, text=True)
    return result.stdout.splitlines()


def test_bench_fails_on_missing_table(tmp_path):
    lines = run_bench(tmp_path, tmp_path / "absent.txt")
    assert "FAIL tb_dec8b10b_all" in lines
    assert "PASS tb_dec8b10b_all" not in lines


def test_bench_fails_on_garbled_or_short_table(tmp_path):
    lines = code.TABLE_PATH.read_text().splitlines(keepends=True)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("".join(lines[:10] + [lines[10].replace("0", "2", 1)] + lines[11:]))
    output = run_bench(tmp_path, garbled)
    assert "FAIL tb_dec8b10b_all" in output
    assert any(line.startswith("  unparsed line") for line in output)
    short = tmp_path / "short.txt"
    short.write_text("".join(lines[:-1]))
    assert "FAIL tb_dec8b10b_all" in run_bench(tmp_path, short)
