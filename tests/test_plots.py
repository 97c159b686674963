import numpy as np
import pytest

from tools import margin_scan, plot_lane, plot_training
from tools.plot_lane import PlotError

from pathlib import Path

CASES = Path(__file__).parent / "cases"
UI = plot_lane.UI


# Lane bench command log
def test_read_log_finds_corner_and_figures():
    log = plot_lane.read_log(CASES / "plots_lane_command.log")
    assert log["corner"] == "ss_0p665_125c"
    assert log["vdd"] == pytest.approx(0.665)
    assert log["figures"]["sim_eye_height_even_mv"] == pytest.approx(74.3255)
    assert log["figures"]["sim_eye_height_odd_mv"] == pytest.approx(68.2376)
    assert log["figures"]["phase_miss_odd_ps"] == pytest.approx(-16.1245)


def test_read_log_fails_without_file(tmp_path):
    with pytest.raises(PlotError):
        plot_lane.read_log(tmp_path / "command.log")


def test_read_log_fails_without_an_eye_figure(tmp_path):
    text = (CASES / "plots_lane_command.log").read_text()
    path = tmp_path / "command.log"
    path.write_text("\n".join(line for line in text.splitlines() if "odd_mv" not in line) + "\n")
    with pytest.raises(PlotError, match="sim_eye_height_odd_mv"):
        plot_lane.read_log(path)


def test_read_log_fails_on_a_garbled_figure(tmp_path):
    path = tmp_path / "command.log"
    path.write_text((CASES / "plots_lane_command.log").read_text().replace("= 74.3255", "= 74.3.255"))
    with pytest.raises(PlotError, match="unreadable"):
        plot_lane.read_log(path)


def test_read_log_fails_without_corner(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("\n".join((CASES / "plots_lane_command.log").read_text().splitlines()[1:]) + "\n")
    with pytest.raises(PlotError, match="corner"):
        plot_lane.read_log(path)


# Folding and labels
def test_fold_samples_each_instant_plus_offset():
    time = np.linspace(0, 1e-9, 1001)
    value = 2.0 * time + 0.5e-9 * (time > 0.6e-9)
    folded = plot_lane.fold(time, value, [0.2e-9, 0.7e-9], [-10e-12, 0.0, 10e-12])
    assert folded.shape == (2, 3)
    assert folded[0] == pytest.approx([0.38e-9, 0.40e-9, 0.42e-9])
    assert folded[1] == pytest.approx([1.88e-9, 1.90e-9, 1.92e-9])


def test_fold_fails_past_the_waveform():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        plot_lane.fold(time, time, [0.995e-9], [0.0, 10e-12])
    with pytest.raises(PlotError):
        plot_lane.fold(time, time, [], [0.0])


def test_far_labels_take_the_bit_under_each_instant_and_the_shift():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    start = 5e-12
    instants = [start + 2.5 * UI, start + 4.5 * UI]
    assert list(plot_lane.far_labels(instants, bits, start, 0)) == [1, 1]
    assert list(plot_lane.far_labels(instants, bits, start, -1)) == [1, 0]
    assert list(plot_lane.far_labels(instants, bits, start, 1)) == [0, 0]
    with pytest.raises(PlotError):
        plot_lane.far_labels(instants, bits, start, 4)


# Margin scan
def test_clean_span_is_the_error_free_run_about_zero():
    offsets = [-3, -2, -1, 0, 1, 2, 3, 4]
    errors = [5, 0, 0, 0, 0, 0, 2, 0]
    assert margin_scan.clean_span(offsets, errors) == (-2, 2)
    assert margin_scan.clean_span(offsets[::-1], errors[::-1]) == (-2, 2)
    assert margin_scan.clean_span(offsets, [0, 0, 0, 0, 1, 0, 0, 0]) == (-3, 0)
    assert margin_scan.clean_span(offsets, [0, 0, 1, 0, 0, 0, 0, 0]) == (0, 4)


def test_clean_span_is_none_when_the_trained_codes_fail():
    assert margin_scan.clean_span([-1, 0, 1], [0, 3, 0]) is None


def test_clean_span_fails_without_zero_or_on_a_repeat():
    with pytest.raises(PlotError):
        margin_scan.clean_span([-1, 1], [0, 0])
    with pytest.raises(PlotError):
        margin_scan.clean_span([0, 0, 1], [0, 0, 0])


def test_shifted_moves_both_levels_and_stays_in_range():
    codes = {"deskew": 60.0, "ref_level_even": 74.0, "ref_level_odd": 70.0}
    moved = margin_scan.shifted(codes, "level", -5)
    assert (moved["ref_level_even"], moved["ref_level_odd"], moved["deskew"]) == (69, 65, 60.0)
    assert margin_scan.shifted(codes, "level", 54) is None
    assert margin_scan.shifted(codes, "level", -70) == {**codes, "ref_level_even": 4, "ref_level_odd": 0}
    assert margin_scan.shifted(codes, "level", -71) is None
    offsets = margin_scan.offsets_of(codes, "deskew", 1)
    assert (offsets[0], offsets[-1], len(offsets)) == (-60, 67, 128)
    assert 0 in margin_scan.offsets_of(codes, "deskew", 7)
    with pytest.raises(PlotError):
        margin_scan.shifted({"deskew": 1.0}, "level", 0)


def test_table_span_reads_the_table_at_both_ends():
    table = [10.0 + 1.5 * code for code in range(128)]
    assert margin_scan.table_span(table, 60, (-4, 6)) == pytest.approx(15.0)


def test_point_figures_need_every_figure():
    good = {"eye_height_mv": 120.0, "eye_bits": 4000.0, "decision_errors": 0.0, "eye_width_ui": 0.8,
            "eye_height_odd_mv": 125.0}
    assert margin_scan.point_figures(good) == {"eye_height_mv": 120.0, "eye_width_ui": 0.8, "eye_bits": 4000.0,
                                               "decision_errors": 0.0}
    with pytest.raises(PlotError, match="decision_errors"):
        margin_scan.point_figures({"eye_height_mv": 120.0, "eye_bits": 4000.0})
    with pytest.raises(PlotError):
        margin_scan.point_figures({**good, "eye_bits": 0.0})


# Training trace
def test_read_trace_gives_columns():
    columns = plot_training.read_trace(CASES / "plots_trace.csv")
    assert columns["tick"] == [10, 30000, 30010, 60000, 60010, 90000]
    assert columns["time_ns"][2] == pytest.approx(2344.53)
    assert columns["level_even"] == [64, 64, 70, 70, 70, 70]
    assert columns["level_odd"] == [64, 64, 66, 66, 66, 66]
    assert columns["gain_odd"][-1] == 9 and columns["gain_even"][-1] == 7
    assert columns["deskew"][-2:] == [60, 60]
    assert columns["trained"] == [0, 0, 0, 0, 0, 1]


def test_state_spans_follow_the_state_column():
    spans = plot_training.state_spans(plot_training.read_trace(CASES / "plots_trace.csv"))
    assert [span[0] for span in spans] == ["LATENCY", "ECHO_CAL", "DESKEW", "ACTIVE"]
    assert spans[1][1:] == pytest.approx((2343.75, 4687.5))


def test_read_trace_fails_on_garbled_missing_or_short(tmp_path):
    with pytest.raises(PlotError, match=":4:"):
        plot_training.read_trace(CASES / "plots_trace_garbled.csv")
    with pytest.raises(PlotError):
        plot_training.read_trace(tmp_path / "trace.csv")
    lines = (CASES / "plots_trace.csv").read_text().splitlines()
    (tmp_path / "headless.csv").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(PlotError, match="header"):
        plot_training.read_trace(tmp_path / "headless.csv")
    (tmp_path / "short.csv").write_text("\n".join(lines[:2] + [lines[2][:-3]]) + "\n")
    with pytest.raises(PlotError, match="fields"):
        plot_training.read_trace(tmp_path / "short.csv")
    (tmp_path / "backwards.csv").write_text("\n".join([lines[0], lines[2], lines[1]]) + "\n")
    with pytest.raises(PlotError, match="backwards"):
        plot_training.read_trace(tmp_path / "backwards.csv")
    (tmp_path / "state.csv").write_text("\n".join(lines[:2] + [lines[2].replace(",2,0,", ",14,0,")]) + "\n")
    with pytest.raises(PlotError, match="state"):
        plot_training.read_trace(tmp_path / "state.csv")


def test_summary_gives_spans_in_codes_ps_and_mv():
    rows = [{"knob": "deskew", "offset": offset, "eye_height_mv": 100.0 - 10 * abs(offset),
             "decision_errors": 0.0 if -2 <= offset <= 1 else 7.0} for offset in range(-3, 4)]
    rows += [{"knob": "level", "offset": offset, "eye_height_mv": 50.0 + offset,
              "decision_errors": 0.0 if offset >= -1 else 3.0} for offset in range(-2, 3)]
    codes = {"deskew": 10.0, "ref_level_even": 60.0, "ref_level_odd": 62.0}
    parameters = {"dl_delay_ps": [2.0 * code for code in range(128)], "level_step_mv": [2.5]}
    found = margin_scan.summary(rows, codes, parameters)
    assert found["deskew"]["clean_span"] == (-2, 1)
    assert found["deskew"]["clean_span_ps"] == pytest.approx(6.0)
    assert found["deskew"]["eye_at_ends_mv"] == [80.0, 90.0]
    assert found["level"]["clean_span"] == (-1, 2)
    assert found["level"]["clean_span_mv"] == pytest.approx(7.5)
    assert found["level"]["eye_at_ends_mv"] == [49.0, 52.0]
    assert found["level"]["trained"] == [60, 62]
    with pytest.raises(PlotError):
        margin_scan.summary([row for row in rows if row["knob"] == "deskew"], codes, parameters)
