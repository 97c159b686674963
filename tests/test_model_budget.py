# Eye and echo budgets
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import budget, planned  # noqa: E402

POINTS = planned.POINTS
LENGTH = planned.STEP_POINTS
DT = planned.DT_PS
UI = planned.UI_PS


def ramp_step(values_by_ui, phase=8):
    """A step that takes the listed value from `phase` of each UI on."""
    step = np.zeros(LENGTH)
    for ui, value in enumerate(values_by_ui):
        step[ui * POINTS + phase:] = value
    return step


def linear_step(start=20, points=10, final=0.5):
    """A step rising linearly from `start` over `points` grid points to `final`."""
    index = np.arange(LENGTH)
    return final * np.clip((index - start) / points, 0.0, 1.0)


def echo_params(echo=None, replica=None, gain_step_mv=6.0, widest_step_mv=10.0):
    """Parameters whose echo rows are known: a 50 ohm driver, so the own launch is 0.35 V."""
    echo = linear_step() if echo is None else echo
    gain_high = 0.3 + np.arange(16) * gain_step_mv * 1e-3
    gain_high[9:] += (widest_step_mv - gain_step_mv) * 1e-3
    return {
        "vdd": np.array([0.7]), "far_low": np.array([0.125]), "far_high": np.array([0.575]),
        "segments": np.array([10.0]), "segment_ohm": np.array([500.0]),
        "level_step_mv": np.array([4.0]), "rep_step_ps": np.array([1.5]), "sa_noise_mv": np.array([1.0]),
        "ref_gain_low": np.zeros(16), "ref_gain_high": gain_high,
        "echo_step": echo, "replica_step": linear_step() if replica is None else replica,
        "through_step": ramp_step([0.4, 0.5]), "next_step": np.zeros(LENGTH),
    }


# Slope of linear_step() for a 0.35 V launch: 0.05 of 2 x 0.35 V a grid point
SLOPE_MV_PER_PS = 0.05 * 0.7 / DT * 1e3


def test_echo_rows_of_a_known_step():
    print("budget: echo rows of a linear edge with a bump after it and a slow tail")
    echo = linear_step()
    echo[20 + 2 * POINTS] -= 0.01
    echo[20 + 6 * POINTS] += 0.002
    rows, detail = budget.echo_budget(echo_params(echo=echo), step_ps=1.0, spread_ps=0.6)
    assert detail["slope_mv_per_ps"] == pytest.approx(SLOPE_MV_PER_PS)
    assert rows["gain_quantisation"] == pytest.approx(5.0)
    assert rows["level_quantisation"] == pytest.approx(2.0)
    assert rows["replica_timing"] == pytest.approx(0.8 * SLOPE_MV_PER_PS)
    assert rows["reflection"] == pytest.approx(7.0)
    assert rows["line_tail"] == pytest.approx(1.4)
    assert rows["total"] == pytest.approx(5.0 + 2.0 + 0.8 * SLOPE_MV_PER_PS + 7.0 + 1.4)


def test_replica_skew_is_left_to_the_timing_row():
    late = linear_step(start=23)
    rows, _ = budget.echo_budget(echo_params(replica=late), step_ps=1.0, spread_ps=0.0)
    assert rows["reflection"] == pytest.approx(0.0, abs=1e-9)
    assert rows["replica_timing"] == pytest.approx(0.5 * SLOPE_MV_PER_PS)


def test_timing_falls_back_on_the_parameter_step():
    rows, detail = budget.echo_budget(echo_params())
    assert detail["code_step_ps"] == pytest.approx(1.5)
    assert detail["skew_spread_ps"] == 0.0
    assert rows["replica_timing"] == pytest.approx(0.75 * SLOPE_MV_PER_PS)


@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_echo_rows_take_the_worse_edge_in_either_order(larger):
    small, large = linear_step(), linear_step()
    small[20 + 2 * POINTS] -= 0.004
    large[20 + 2 * POINTS] -= 0.01
    steep = linear_step(points=5)
    values = echo_params(echo=large if larger == "rise" else small)
    values["echo_step_fall"] = small if larger == "rise" else large
    values["replica_step_fall"] = linear_step()
    rows, detail = budget.echo_budget(values, step_ps=1.0, spread_ps=0.0)
    assert rows["reflection"] == pytest.approx(7.0)

    # The steeper edge sets the slope, whichever it is
    values["echo_step_fall" if larger == "rise" else "echo_step"] = steep
    values["replica_step_fall" if larger == "rise" else "replica_step"] = steep.copy()
    _, detail = budget.echo_budget(values, step_ps=1.0, spread_ps=0.0)
    assert detail["slope_mv_per_ps"] == pytest.approx(2 * SLOPE_MV_PER_PS)


def test_eye_rows_of_a_known_far_pulse():
    print("budget: eye rows of a 0.4 + 0.1 far pulse with gains in the lane")
    values = echo_params()
    values["next_step"] = ramp_step([0.01, 0.0])
    values["far_gain_steady"] = np.array([1.2, 1.1])
    values["far_gain_rise"] = np.full(17, 1.3)
    values["far_gain_fall"] = np.full(17, 1.15)
    rows, detail = budget.eye_budget(values, echo_total_mv=5.0, offset_mv=10.0, miss_ps=0.0)
    assert detail["far_passive_mv"] == pytest.approx(0.3 * 450.0)
    assert detail["far_gain_lowest"] == pytest.approx(1.1)
    assert rows["far_inner_eye"] == pytest.approx(0.3 * 450.0 * 1.1)
    assert rows["residual_echo_twice"] == pytest.approx(-10.0)
    assert rows["next_both"] == pytest.approx(-2 * 0.02 * 700.0)
    assert rows["eye_height"] == pytest.approx(148.5 - 10.0 - 28.0)
    assert rows["margin_per_side"] == pytest.approx(rows["eye_height"] / 2 - 10.0 - 7.0)


@pytest.mark.parametrize("order", [(1.3, 0.9), (0.9, 1.3)])
def test_far_gain_takes_the_smallest_in_either_order(order):
    values = echo_params()
    values["far_gain_steady"] = np.array(order)
    values["far_gain_rise"] = np.full(17, 1.0)
    values["far_gain_fall"] = np.full(17, 1.0)
    assert budget.far_gain(values) == pytest.approx((0.9, 1.3))


def test_far_eye_within_a_miss_of_its_best_phase():
    # A step that ramps over one UI: the eye is 0.5 at its best phase and 0.5 (1 - 2 m / UI) m ps from it
    ramp = np.clip(np.arange(LENGTH) / POINTS, 0.0, 1.0) * 0.5
    assert budget.inner_eye_near_best(ramp, 0.0) == pytest.approx(0.5)
    assert budget.inner_eye_near_best(ramp, 5.0) == pytest.approx(0.5 * (1 - 10.0 / UI), rel=1e-6)


def test_far_eye_prefers_the_far_ends_own_step():
    values = echo_params()
    values["through_step@f"] = ramp_step([0.3, 0.5])
    _, detail = budget.eye_budget(values, echo_total_mv=0.0, miss_ps=0.0)
    assert detail["far_passive_mv"] == pytest.approx(0.1 * 450.0)


def write_figures(path, skews, extra=""):
    lines = ["echo: progress line", "replica_skew_ps = 0.40"]
    for code, by_edge in skews.items():
        for (edge, run), value in by_edge.items():
            lines.append(f"rep_pad_skew_code{code}_{edge}_{run}_ps = {value}")
    path.write_text("\n".join(lines) + "\n" + extra)


def four(base, spread):
    return {("rise", "short"): base, ("rise", "long"): base + spread, ("fall", "short"): base + spread / 2,
            ("fall", "long"): base + spread / 4}


@pytest.mark.parametrize("wide_code", [0, 15])
def test_skews_give_the_worst_spread_and_step_in_either_order(tmp_path, wide_code):
    print(f"budget: echo bench skews with the widest spread at code {wide_code}")
    skews = {0: four(-8.0, 0.4), 8: four(0.0, 0.4), 15: four(8.4, 0.4)}
    skews[wide_code] = four(skews[wide_code][("rise", "short")], 1.2)
    path = tmp_path / "echo.txt"
    write_figures(path, skews)
    found = budget.skews_by_code(budget.read_figures(path))
    assert sorted(found) == [0, 8, 15]
    spread, step = budget.skew_timing(found)
    assert spread == pytest.approx(1.2)
    means = {code: np.mean(list(value.values())) for code, value in skews.items()}
    assert step == pytest.approx(max((means[8] - means[0]) / 8, (means[15] - means[8]) / 7))


def test_skews_missing_or_garbled_fail(tmp_path):
    path = tmp_path / "echo.txt"
    short = {0: four(-8.0, 0.4), 8: four(0.0, 0.4)}
    del short[8][("fall", "long")]
    write_figures(path, short)
    with pytest.raises(budget.BudgetError):
        budget.skews_by_code(budget.read_figures(path))
    write_figures(path, {8: four(0.0, 0.4)})
    with pytest.raises(budget.BudgetError):
        budget.skews_by_code(budget.read_figures(path))
    write_figures(path, {0: four(-8.0, 0.4), 8: four(0.0, 0.4)}, "rep_pad_skew_code15_rise_short_ps = fast\n")
    with pytest.raises(budget.BudgetError):
        budget.read_figures(path)


def test_missing_and_garbled_parameters_fail(tmp_path):
    values = echo_params()
    del values["replica_step"]
    with pytest.raises(budget.BudgetError):
        budget.echo_budget(values)
    values = echo_params()
    del values["ref_gain_high"]
    with pytest.raises(budget.BudgetError):
        budget.echo_budget(values)
    short = echo_params()
    short["through_step"] = short["through_step"][:10]
    with pytest.raises(budget.BudgetError):
        budget.eye_budget(short, echo_total_mv=0.0)
    half = echo_params()
    half["echo_step_fall"] = linear_step()
    with pytest.raises(budget.BudgetError):
        budget.echo_budget(half)
    flat = echo_params(echo=np.zeros(LENGTH))
    with pytest.raises(budget.BudgetError):
        budget.echo_budget(flat)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("vdd 0.7\nthrough_step 0.1 zero 0.3\n")
    with pytest.raises(budget.BudgetError):
        budget.read_params(garbled)


def test_planned_slow_corner_reads_back_from_a_file(tmp_path):
    values, notes = planned.parameters("ss_0p665_125c")
    path = tmp_path / "ss.txt"
    planned.write(path, "ss_0p665_125c", values, notes, {"channel": "planned"})
    read, sources = budget.read_params(path)
    assert sources == {"channel": "planned"}
    echo, _ = budget.echo_budget(read)
    eye, _ = budget.eye_budget(read, echo["total"])
    print(f"budget: planned slow-corner echo {echo['total']:.1f} mV, eye {eye['eye_height']:.1f} mV")
    assert 10.0 < echo["total"] < 40.0
    assert 30.0 < eye["eye_height"] < 120.0


def test_measured_file_goes_over_the_planned_figures(tmp_path):
    print("budget: a measured through step over the planned tt figures")
    measured = tmp_path / "measured.txt"
    through = " ".join(f"{value:g}" for value in ramp_step([0.3, 0.4]))
    measured.write_text(f"corner tt_0p70_25c\nsource channel schematic\nthrough_step {through}\n"
                        f"through_step@f {through}\n")
    values, sources = budget.measured_over_planned(measured, "tt_0p70_25c")
    planned_values, _ = planned.parameters("tt_0p70_25c")
    assert values["vdd"][0] == pytest.approx(planned_values["vdd"][0])
    assert budget.inner_eye(values["through_step"]) == pytest.approx(0.2)
    assert sources["channel"] == "schematic"
    assert sources["driver"] == "planned"


def test_measured_file_of_another_corner_fails(tmp_path):
    measured = tmp_path / "measured.txt"
    measured.write_text("corner ss_0p665_125c\nlevel_step_mv 2.0\n")
    with pytest.raises(budget.BudgetError):
        budget.measured_over_planned(measured, "tt_0p70_25c")
    measured.write_text("level_step_mv 2.0\n")
    with pytest.raises(budget.BudgetError):
        budget.measured_over_planned(measured, "tt_0p70_25c")


def run_budget(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"), *arguments], capture_output=True,
                          text=True)


def test_command_line_says_when_the_slow_echo_needs_a_finer_step(tmp_path):
    print("budget: planned ss with a 2 ps skew spread")
    done = run_budget("--corner", "ss_0p665_125c", "--skew-spread-ps", "2.0")
    assert done.returncode == 0, done.stderr
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()
               if " = " in line}
    assert figures["echo_total_mv"] > budget.ECHO_FINER_STEP_MV
    assert "makes the replica delay step finer" in done.stdout
    assert figures["echo_total_mv"] == pytest.approx(sum(figures[f"echo_{name}_mv"] for name in (
        "gain_quantisation", "level_quantisation", "replica_timing", "reflection", "line_tail")), abs=0.01)


def test_command_line_fails_on_a_missing_or_garbled_input(tmp_path):
    assert run_budget("--params", str(tmp_path / "none.txt"), "--corner", "tt_0p70_25c").returncode == 1
    garbled = tmp_path / "echo.txt"
    garbled.write_text("rep_pad_skew_code0_rise_short_ps = -\n")
    done = run_budget("--corner", "ss_0p665_125c", "--echo", str(garbled))
    assert done.returncode == 1
    assert "not a number" in done.stderr
