# Skew sweep parsing and table
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import skew_sweep  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "skew_sweep_run.txt").read_text()
CASE_ENDS = ["3f gain_even 0", "5n deskew 127", "9n level_odd 0"]


def replaced(old, new):
    assert old in CASE
    return CASE.replace(old, new)


def test_run_figures_known_answer():
    record = skew_sweep.parse_run(CASE)
    assert record["lanes_trained"] == 15
    assert record["lanes_error_free"] == 15
    assert record["ends_flagged"] == 1
    assert record["eye_width_ui"] == pytest.approx(0.6875)
    assert record["eye_height_mv"] == pytest.approx(111.067)
    assert record["training_us"] == pytest.approx(76.8227)
    assert record["prbs_bits_per_lane"] == 80000
    assert record["codes_at_end"] == CASE_ENDS


@pytest.mark.parametrize("near, far, trained", [("0x16", "0x16", 16), ("0x16", "0x06", 15), ("0x06", "0x16", 15)])
def test_a_lane_needs_both_ends_trained(near, far, trained):
    text = replaced("lane  3 far  status 0x43", "lane  3 far  status 0x16")
    text = text.replace("lane  7 near status 0x16", f"lane  7 near status {near}")
    text = text.replace("lane  7 far  status 0x16", f"lane  7 far  status {far}")
    assert skew_sweep.parse_run(text)["lanes_trained"] == trained


@pytest.mark.parametrize("codes, expected", [
    ("level   0/ 64 gain  8/ 8 delay  8 deskew  64", ["0n level_even 0"]),
    ("level  64/127 gain  8/ 8 delay  8 deskew  64", ["0n level_odd 127"]),
    ("level  64/ 64 gain 15/ 8 delay  8 deskew  64", ["0n gain_even 15"]),
    ("level  64/ 64 gain  8/ 0 delay  8 deskew  64", ["0n gain_odd 0"]),
    ("level  64/ 64 gain  8/ 8 delay 15 deskew  64", ["0n rep_delay 15"]),
    ("level  64/ 64 gain  8/ 8 delay  8 deskew   0", ["0n deskew 0"]),
    ("level 126/  1 gain 14/ 1 delay 14 deskew 126", []),
])
def test_each_code_is_checked_against_its_own_range(codes, expected):
    text = replaced("lane  0 near status 0x16 level  66/ 64 gain  4/ 5 delay  7 deskew  54",
                    f"lane  0 near status 0x16 {codes}")
    assert skew_sweep.parse_run(text)["codes_at_end"] == expected + CASE_ENDS


def test_a_code_beyond_its_range_fails():
    text = replaced("gain  4/ 5 delay  7 deskew  54", "gain 16/ 5 delay  7 deskew  54")
    with pytest.raises(skew_sweep.SweepError):
        skew_sweep.parse_run(text)


@pytest.mark.parametrize("name", ["eye_width_centred_ui", "eye_height_mv", "lanes_error_free", "prbs_bits_per_lane"])
def test_a_missing_figure_fails(name):
    text = "\n".join(line for line in CASE.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(skew_sweep.SweepError, match=name):
        skew_sweep.parse_run(text)


@pytest.mark.parametrize("old, new", [
    ("eye_height_mv = 111.067", "eye_height_mv = 111.0x7"),
    ("lane  4 near status 0x16 level  67/ 67", "lane  4 near status 0x16 level  67 67"),
    ("lane  4 near status", "lane  4 nera status"),
])
def test_garbled_output_fails(old, new):
    with pytest.raises(skew_sweep.SweepError):
        skew_sweep.parse_run(replaced(old, new))


def test_a_missing_or_repeated_lane_fails():
    line = "model: lane 15 far  status 0x16 level  64/ 64 gain  5/ 5 delay  7 deskew  38"
    with pytest.raises(skew_sweep.SweepError, match="lane 15 far"):
        skew_sweep.parse_run(replaced(line + "\n", ""))
    with pytest.raises(skew_sweep.SweepError, match="twice"):
        skew_sweep.parse_run(replaced(line, line + "\n" + line))


def test_far_phase_and_skew_reach_the_harness():
    extra = skew_sweep.harness_extra(-30.0, 8.5)
    assert extra[extra.index("--skew") + 1] == "-30"
    assert "launch_phase_ps@15f=8.500" in extra
    assert "--no-wake" in extra
    assert skew_sweep.SKEWS_PS == [-50.0, -40.0, -30.0, -20.0, -10.0, 0.0, 10.0, 20.0, 30.0, 40.0, 50.0]


def record(skew, width, height, trained=16, training=70.0, ends=()):
    return {"skew_ps": skew, "log": "x.log", "lanes_trained": trained, "lanes_error_free": trained,
            "ends_flagged": 0, "training_us": training, "eye_width_ui": width, "eye_height_mv": height,
            "prbs_bits_per_lane": 80000, "assertions": 0, "codes_at_end": list(ends)}


def result():
    corners = {}
    for index, corner in enumerate(skew_sweep.CORNERS):
        corners[corner] = {"runs": [record(-10.0, 0.5 + index / 16, 90.0 + index),
                                    record(10.0, 0.625, 80.25, trained=14, training=None,
                                           ends=["3f gain_even 0"])],
                           "far_phase_ps": 8.0}
    return {"command": "python3 model/skew_sweep.py --jobs 2", "commit": "a" * 40, "clean": False,
            "changed": [" M Makefile"], "date": "2026-01-02 03:04 UTC", "seed": 1, "corners": corners,
            "failures": []}


def test_table_known_answer():
    text = skew_sweep.table_text(result())
    lines = text.splitlines()
    assert lines[0].startswith(".. Generated by make skew-sweep")
    assert "commit " + "a" * 40 in lines[1] and "not clean" in lines[1] and "Makefile" in lines[1]
    assert "40,000 bits" in text
    rows = [line.split() for line in lines if line.startswith(("-10 ", "+10 "))]
    assert rows[0] == ["-10", "16/16", "16/16", "70.0", "0.500", "90.0", "0"]
    assert rows[1] == ["+10", "14/16", "14/16", "not", "done", "0.625", "80.2", "1"]
    assert rows[2][4:6] == ["0.562", "91.0"]
    assert rows[4][4:6] == ["0.625", "92.0"]
    assert "- At +10 ps: 3f gain_even 0." in lines
    assert "Corner ss_0p665_125c" in lines


def test_a_table_without_a_figure_or_a_corner_fails():
    broken = result()
    del broken["corners"]["tt_0p70_25c"]["runs"][1]["eye_width_ui"]
    with pytest.raises(skew_sweep.SweepError, match="eye_width_ui"):
        skew_sweep.table_text(broken)
    broken = result()
    del broken["corners"]["ff_0p735_m40c"]
    with pytest.raises(skew_sweep.SweepError, match="ff_0p735_m40c"):
        skew_sweep.table_text(broken)
    broken = result()
    broken["corners"]["ss_0p665_125c"]["runs"][0] = {"skew_ps": -10.0, "error": "the harness stopped with exit 1"}
    with pytest.raises(skew_sweep.SweepError, match="exit 1"):
        skew_sweep.table_text(broken)
    broken = result()
    broken["corners"]["tt_0p70_25c"]["runs"] = []
    with pytest.raises(skew_sweep.SweepError, match="no runs"):
        skew_sweep.table_text(broken)


def test_table_command_refuses_a_garbled_or_missing_result(tmp_path, monkeypatch):
    out = tmp_path / "table.rst"
    monkeypatch.setattr(sys, "argv", ["skew_sweep.py", "--table", "--folder", str(tmp_path), "--out", str(out)])
    assert skew_sweep.main() == 1
    (tmp_path / "sweep.json").write_text('{"corners": ')
    assert skew_sweep.main() == 1
    assert not out.exists()
    (tmp_path / "sweep.json").write_text(json.dumps(result()))
    assert skew_sweep.main() == 0
    assert "Corner tt_0p70_25c" in out.read_text()



def test_plot_reads_every_corner_in_skew_order():
    from tools import plot_skew_sweep

    data = result()
    data["corners"]["ss_0p665_125c"]["runs"].reverse()
    found = plot_skew_sweep.curves(data)
    assert found["ss_0p665_125c"] == [(-10.0, 0.5625, 16), (10.0, 0.625, 14)]
    del data["corners"]["ff_0p735_m40c"]["runs"][0]["eye_width_ui"]
    with pytest.raises(skew_sweep.SweepError):
        plot_skew_sweep.curves(data)


def test_summary_names_the_narrowest_eye_either_way():
    data = result()
    text = skew_sweep.summary(data)
    assert text.startswith("In 3 of the 6 runs all 16 lanes trained and were error-free. In 3 runs a trained code")
    assert text.endswith("0.500 UI, at tt_0p70_25c with -10 ps of skew.")
    data["corners"]["ff_0p735_m40c"]["runs"][1]["eye_width_ui"] = 0.4375
    for entry in data["corners"].values():
        entry["runs"][1]["codes_at_end"] = []
    assert "No trained code ended" in skew_sweep.summary(data)
    assert skew_sweep.summary(data).endswith("0.438 UI, at ff_0p735_m40c with +10 ps of skew.")
