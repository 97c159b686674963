import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wire_study"
SPEC = importlib.util.spec_from_file_location("wire_study", ROOT / "benches" / "wire_study.py")
wire = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wire)

TT, SS, FF = "tt_0p70_25c", "ss_0p665_125c", "ff_0p735_m40c"
ROWS = [
    {"name": "echo_residual", "figure": "echo.residual_mv", "max": 25, "unit": "mV", "corners": [SS], "source": "case"},
    {"name": "echo_every_corner", "figure": "echo.residual_mv", "max": 25, "unit": "mV", "stretch": True,
     "corners": [TT, SS], "source": "case"},
]


def result(bench, corner, scale, **figures):
    return wire.Result(bench, corner, scale, figures=figures)


# Margins

def test_margin_change_of_a_max_limit():
    print("max limit 25: 19.87 to 27.31 loses 7.44, 27.31 to 19.87 gains it")
    assert wire.margin_change(19.87, 27.31, None, 25) == pytest.approx(-7.44)
    assert wire.margin_change(27.31, 19.87, None, 25) == pytest.approx(7.44)


def test_margin_change_of_a_min_limit():
    print("min limit 80: 101.5 to 90 loses 11.5, 90 to 101.5 gains it")
    assert wire.margin_change(101.5, 90.0, 80, None) == pytest.approx(-11.5)
    assert wire.margin_change(90.0, 101.5, 80, None) == pytest.approx(11.5)


def test_margin_with_both_limits_takes_the_nearer_side():
    print("limits 2.8 to 3.2: 3.1 is 0.1 inside, 2.9 is 0.1 inside, 3.3 is 0.1 outside")
    assert wire.margin(3.1, 2.8, 3.2) == pytest.approx(0.1)
    assert wire.margin(2.9, 2.8, 3.2) == pytest.approx(0.1)
    assert wire.margin(3.3, 2.8, 3.2) == pytest.approx(-0.1)
    assert wire.margin_change(3.1, 2.9, 2.8, 3.2) == pytest.approx(0)
    assert wire.margin_change(3.0, 3.15, 2.8, 3.2) == pytest.approx(-0.15)


def test_limit_met_exactly_passes():
    print("254 bits against at least 254 passes, 253 fails")
    assert wire.passes(254, 254, None)
    assert not wire.passes(253, 254, None)
    assert not wire.passes(1, None, 0)


def test_missing_figure_has_no_margin():
    print("a missing or nan figure gives no margin and never passes")
    assert wire.margin(None, None, 25) is None
    assert wire.margin(float("nan"), None, 25) is None
    assert wire.margin_change(None, 20.0, None, 25) is None
    assert wire.margin_change(20.0, float("nan"), None, 25) is None
    assert not wire.passes(None, None, 25)
    assert wire.change_words(None) == "no figure"


def test_limit_words():
    assert wire.limit_words(None, 25, "mV") == "≤ 25 mV"
    assert wire.limit_words(80, None, "ps") == "≥ 80 ps"
    assert wire.limit_words(2.8, 3.2, "dB") == "≥ 2.8 and ≤ 3.2 dB"


# Table lines and verdicts

def test_lines_merge_rows_of_one_limit():
    lines = wire.study_lines(ROWS, [TT, SS, FF], ["echo"])
    print([(line.corner, line.rows, line.binding) for line in lines])
    assert [(line.corner, line.binding) for line in lines] == [(TT, False), (SS, True)]
    assert lines[1].rows == ["echo_residual", "echo_every_corner"]


def test_missing_figure_shows_as_such_and_fails_its_row():
    base = {("echo", SS): result("echo", SS, 1.0, residual_mv=19.87)}
    doubled = {("echo", SS): result("echo", SS, 2.0, bits_checked=63)}
    line = wire.study_lines(ROWS, [TT, SS, FF], ["echo"])[1]
    assert wire.cell(doubled[("echo", SS)], line) == (None, "*not printed*")
    assert wire.cell(None, line) == (None, "*not run*")
    failed = wire.Result("echo", SS, 2.0, fault="the command of bench echo exited with 1")
    assert wire.cell(failed, line) == (None, "*failed*")
    verdicts = wire.row_verdicts(ROWS, ["echo"], base, doubled)
    print(verdicts)
    assert verdicts == [("echo_residual", False, True, [SS], False)]
    text = wire.verdict_paragraph(verdicts)
    print(text)
    assert "``echo_residual`` (ss_0p665_125c)" in text and "counts as a failure" in text


def test_paragraph_names_only_rows_that_fail_at_the_doubled_load():
    verdicts = [("echo_residual", False, True, [], True), ("eye_height", True, True, [], True),
                ("deskew_step", False, False, [], False), ("wake", True, False, [], False)]
    text = wire.verdict_paragraph(verdicts)
    print(text)
    assert "1 binding row fails that passes at the base load, with a figure outside its limit: ``echo_residual``." in text
    assert "as well: ``eye_height``." in text
    assert "passing at wscale 2: ``wake``." in text
    assert "deskew_step" not in text
    assert wire.verdict_paragraph([("deskew_step", False, False, [], False)]).startswith("No binding row fails")


def test_verdicts_of_figures_in_both_orders():
    rows = [ROWS[0]]
    low = {("echo", SS): result("echo", SS, 1.0, residual_mv=19.87)}
    high = {("echo", SS): result("echo", SS, 2.0, residual_mv=27.31)}
    print("19.87 mV then 27.31 mV fails at wscale 2 only, the other order at wscale 1 only")
    assert wire.row_verdicts(rows, ["echo"], low, high) == [("echo_residual", False, True, [], True)]
    assert wire.row_verdicts(rows, ["echo"], high, low) == [("echo_residual", True, False, [], False)]


def test_bold_outside_the_limit():
    line = wire.study_lines(ROWS, [TT, SS, FF], ["echo"])[1]
    assert wire.cell(result("echo", SS, 2.0, residual_mv=27.31), line) == (27.31, "**27.31**")
    assert wire.cell(result("echo", SS, 2.0, residual_mv=24.0), line) == (24.0, "24")


# Reading runs and reports

def test_log_figures():
    figures = wire.log_figures("echo: corner tt\nresidual_mv = 19.87\nstep_ps = none\nbits_checked = 63\n")
    assert figures["residual_mv"] == 19.87 and figures["bits_checked"] == 63
    assert figures["step_ps"] != figures["step_ps"]
    with pytest.raises(wire.ReadError):
        wire.log_figures("residual_mv = 19.87\nresidual_mv = 21.0\n")


def test_read_run_at_the_doubled_load():
    found = wire.read_run("echo", SS, 2.0, CASES / "run")
    print(found)
    assert found.unreadable == "" and found.fault == ""
    assert found.figures["residual_mv"] == 27.31
    assert found.cpu == 160.2
    assert wire.read_run("echo", TT, 2.0, CASES / "run") is None


def test_read_run_with_a_wrong_wire_scale(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    header = next((tmp_path / "run").rglob("header.spice"))
    header.write_text(header.read_text().replace("wscale=2.0", "wscale=1.0"))
    found = wire.read_run("echo", SS, 2.0, tmp_path / "run")
    print(found.unreadable)
    assert "wscale 2" in found.unreadable


def test_read_run_with_a_garbled_record(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    (tmp_path / "run" / "echo" / f"{SS}_w2.json").write_text('{"code": ')
    found = wire.read_run("echo", SS, 2.0, tmp_path / "run")
    print(found.unreadable)
    assert found.unreadable.startswith("JSONDecodeError")


def test_summary_and_log_must_agree(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    logged = next((tmp_path / "run").rglob("command.log"))
    logged.write_text(logged.read_text().replace("residual_mv = 27.31", "residual_mv = 13.65"))
    found = wire.read_run("echo", SS, 2.0, tmp_path / "run")
    print(found.unreadable)
    assert "residual_mv" in found.unreadable


def test_read_base_report():
    base = wire.read_base(CASES / "report" / "report.json", ROWS, ["echo"], [TT, SS, FF])
    assert base[("echo", SS)].figures["residual_mv"] == 19.87
    assert base[("echo", TT)].figures["residual_mv"] == 12.1
    assert base[("echo", FF)].fault.startswith("the report's run has no command log")
    assert all(found.source == "report" for found in base.values())


def test_garbled_report_fails():
    with pytest.raises(wire.ReadError):
        wire.read_base(CASES / "report_garbled.json", ROWS, ["echo"], [TT, SS, FF])
    with pytest.raises(wire.ReadError):
        wire.read_base(CASES / "no_such_report.json", ROWS, ["echo"], [TT, SS, FF])


def test_report_without_spec_items_fails(tmp_path):
    shutil.copytree(CASES / "report", tmp_path / "report")
    path = tmp_path / "report" / "report.json"
    report = json.loads(path.read_text())
    del report["checks"]
    path.write_text(json.dumps(report))
    with pytest.raises(wire.ReadError, match="no figures or no spec items"):
        wire.read_base(path, ROWS, ["echo"], [TT, SS, FF])


def test_report_figure_that_no_value_gives_fails(tmp_path):
    shutil.copytree(CASES / "report", tmp_path / "report")
    path = tmp_path / "report" / "report.json"
    path.write_text(path.read_text().replace('"spec.echo_residual": 19.87', '"spec.echo_residual": 9.93'))
    with pytest.raises(wire.ReadError, match="spec.echo_residual"):
        wire.read_base(path, ROWS, ["echo"], [TT, SS, FF])


def test_report_log_that_disagrees_with_values(tmp_path):
    shutil.copytree(CASES / "report", tmp_path / "report")
    logged = tmp_path / "report" / "spec" / "echo" / TT / "command.log"
    logged.write_text(logged.read_text().replace("residual_mv = 12.1", "residual_mv = 24.2"))
    base = wire.read_base(tmp_path / "report" / "report.json", ROWS, ["echo"], [TT, SS, FF])
    print(base[("echo", TT)].unreadable)
    assert "values.csv" in base[("echo", TT)].unreadable
    assert base[("echo", SS)].unreadable == ""


def test_garbled_values_fail(tmp_path):
    shutil.copytree(CASES / "report", tmp_path / "report")
    (tmp_path / "report" / "spec" / "values.csv").write_text("row,where,value\necho_residual,ss_0p665_125c,abc\n")
    with pytest.raises(wire.ReadError, match="value not understood"):
        wire.read_base(tmp_path / "report" / "report.json", ROWS, ["echo"], [TT, SS, FF])


def test_limits_of_the_project():
    rows, corners = wire.read_limits(ROOT / wire.CONFIG)
    names = {row["name"]: row for row in rows}
    assert corners == [TT, SS, FF]
    assert names["echo_residual"]["max"] == 25 and names["echo_residual"]["corners"] == [SS]
    assert names["model_assertions"]["source"] == wire.CONFIG
    assert names["skew_recovery"]["stretch"]


def test_fault_names_the_reason_from_its_log(tmp_path):
    (tmp_path / "characterise.log").write_text("characterise: txfront\ncharacterise: failed: setting 92 still moves\n\n")
    detail = wire.fault_detail(f"model/characterise.py stopped with exit 1, see {tmp_path}/characterise.log; see x")
    print(detail)
    assert detail == " (its last line: characterise: failed: setting 92 still moves)"
    assert wire.fault_detail(f"exit 1, see {tmp_path}/missing.log") == ""
    assert wire.fault_detail(f"characterise: failed: setting 92 still moves; see {tmp_path}/characterise.log") == ""


def test_paths_outside_the_repository_are_not_shown(tmp_path):
    print("wire study: no machine folder in the table")
    checkout = tmp_path / "clone"
    (checkout / ".git").mkdir(parents=True)
    report = checkout / "build" / "report.json"
    assert wire.shown(str(report)) == "CHECKOUT/build/report.json"
    assert wire.shown(str(wire.ROOT / "build" / "run" / "wire")) == "build/run/wire"
    assert wire.shown("build/run/wire") == "build/run/wire"
    assert wire.shown_command(f"python3 x.py --base {report} --slots 4") == \
        "python3 x.py --base CHECKOUT/build/report.json --slots 4"
