import gzip
import json

import pytest

from tools import flow_figures

CASES = "tests/cases/"


def read(name):
    with open(CASES + name) as handle:
        return handle.read()


def test_worst_corner_in_both_orders():
    metrics = json.loads(read("flow_route_metrics.json"))
    for name in ("flow_timing_slow_worse.log", "flow_timing_fast_worse.log"):
        values = flow_figures.figures(read(name), metrics)
        assert values["setup_slack_ps"] == pytest.approx(12.5)
        assert values["hold_slack_ps"] == pytest.approx(4.25)
        assert values["route_violations"] == 3


def test_negative_slack_keeps_its_sign():
    log = ("conditions slow supply_v 0.63 temperature_c 100\ncorner slow setup_ps -8.5 hold_ps 2\n"
           "conditions fast supply_v 0.77 temperature_c 0\ncorner fast setup_ps 3 hold_ps -1.5\n")
    values = flow_figures.figures(log, {"detailedroute__route__drc_errors": 0})
    assert values["setup_slack_ps"] == pytest.approx(-8.5)
    assert values["hold_slack_ps"] == pytest.approx(-1.5)


def test_missing_corner_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.corner_slacks(read("flow_timing_one_corner.log"))


def test_garbled_slack_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.corner_slacks(read("flow_timing_garbled.log"))


def test_unconstrained_slack_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.corner_slacks("corner slow setup_ps inf hold_ps 1\ncorner fast setup_ps 1 hold_ps 1\n")


def test_unconstrained_corner_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.corner_slacks("corner slow setup_ps 1e+42 hold_ps 1\ncorner fast setup_ps 1 hold_ps 1\n")


def test_missing_violation_count_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.route_violations({"detailedroute__route__wirelength": 10})


def test_missing_files_fail(tmp_path):
    times = tmp_path / "times.txt"
    times.write_text("0m0.500s 0m0.250s\n20m0.000s 0m30.000s\n")
    status = flow_figures.main(["figures", str(tmp_path / "absent.log"), CASES + "flow_route_metrics.json",
                                "--wall", "812", "--times", str(times)])
    assert status == 1


def test_liberty_header_plain_and_packed(tmp_path):
    assert flow_figures.liberty_header(CASES + "flow_liberty_slow.lib") == ("case_SS_nldm", 0.63, 100.0)
    packed = tmp_path / "fast.lib.gz"
    with gzip.open(packed, "wt") as handle:
        handle.write(read("flow_liberty_fast.lib"))
    assert flow_figures.liberty_header(packed) == ("case_FF_nldm", 0.77, 0.0)


def test_liberty_header_after_cells_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.liberty_header(CASES + "flow_liberty_late_temperature.lib")


def test_liberty_missing_or_not_liberty_fails(tmp_path):
    with pytest.raises(flow_figures.FlowError):
        flow_figures.liberty_header(CASES + "flow_timing_slow_worse.log")
    with pytest.raises(flow_figures.FlowError):
        flow_figures.liberty_header(tmp_path / "absent.lib")


def test_library_conditions_name_each_file():
    lines = flow_figures.library_conditions("slow", [CASES + "flow_liberty_slow.lib"] * 2)
    assert lines[0].startswith("library slow case_SS_nldm supply_v 0.63 temperature_c 100 file ")
    assert lines[-1] == "conditions slow supply_v 0.63 temperature_c 100"
    assert flow_figures.corner_conditions(lines[-1] + "\nconditions fast supply_v 0.77 temperature_c 0\n") == {
        "slow": (0.63, 100.0), "fast": (0.77, 0.0)}


def test_library_conditions_mixed_or_empty_fail():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.library_conditions("slow", [CASES + "flow_liberty_slow.lib", CASES + "flow_liberty_fast.lib"])
    with pytest.raises(flow_figures.FlowError):
        flow_figures.library_conditions("slow", [])


def test_swapped_or_missing_conditions_fail():
    swapped = "conditions slow supply_v 0.77 temperature_c 0\nconditions fast supply_v 0.63 temperature_c 100\n"
    with pytest.raises(flow_figures.FlowError):
        flow_figures.corner_conditions(swapped)
    with pytest.raises(flow_figures.FlowError):
        flow_figures.corner_conditions("conditions slow supply_v 0.63 temperature_c 100\n")
    with pytest.raises(flow_figures.FlowError):
        flow_figures.figures(read("flow_timing_one_corner.log") + "corner fast setup_ps 1 hold_ps 1\n",
                             {"detailedroute__route__drc_errors": 0})


def test_stage_times_in_order():
    stages = flow_figures.stage_times(CASES + "flow_stages")
    assert [stage for stage, _, _ in stages] == ["2_1_floorplan", "5_2_route"]
    assert stages[0][1:] == pytest.approx((10.9, 13.19))
    assert stages[1][1:] == pytest.approx((3723.5, 7005.0))


def test_stage_without_time_fails(tmp_path):
    with pytest.raises(flow_figures.FlowError):
        flow_figures.stage_times(tmp_path)
    (tmp_path / "3_3_place_gp.log").write_text("Running global_place.tcl\n")
    with pytest.raises(flow_figures.FlowError):
        flow_figures.stage_times(tmp_path)
    (tmp_path / "3_3_place_gp.log").write_text("Elapsed time: 0:1x.5[h:]min:sec. CPU time: user 1 sys 0 (99%).\n")
    with pytest.raises(flow_figures.FlowError):
        flow_figures.stage_times(tmp_path)


def test_shell_cpu_adds_shell_and_children():
    assert flow_figures.shell_cpu("0m0.010s 0m0.020s\n12m3.500s 1m0.500s\n") == pytest.approx(784.03)
    with pytest.raises(flow_figures.FlowError):
        flow_figures.shell_cpu("12m3.500s 1m0.500s\n")
    with pytest.raises(flow_figures.FlowError):
        flow_figures.shell_cpu("0m0.010s 0m0.020s\n12m3.5 1m0.500s\n")


def test_main_prints_every_figure(tmp_path, capsys):
    times = tmp_path / "times.txt"
    times.write_text("0m0.500s 0m0.250s\n20m0.000s 0m30.000s\n")
    status = flow_figures.main(["figures", CASES + "flow_timing_slow_worse.log", CASES + "flow_route_metrics.json",
                                "--wall", "812", "--times", str(times)])
    printed = capsys.readouterr().out.splitlines()
    assert status == 0
    assert printed == ["setup_slack_ps = 12.5", "hold_slack_ps = 4.25", "route_violations = 3",
                       "flow_wall_s = 812", "flow_cpu_s = 1230.75"]


def test_main_without_times_fails(tmp_path):
    status = flow_figures.main(["figures", CASES + "flow_timing_slow_worse.log", CASES + "flow_route_metrics.json",
                                "--wall", "812", "--times", str(tmp_path / "absent.txt")])
    assert status == 1
