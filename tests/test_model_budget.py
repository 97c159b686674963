# Eye and echo budgets
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import budget, planned  # noqa: E402

POINTS = planned.POINTS
LENGTH = planned.STEP_POINTS


def ramp_step(values_by_ui, phase=8):
    """A step that takes the listed value from `phase` of each UI on."""
    step = np.zeros(LENGTH)
    for ui, value in enumerate(values_by_ui):
        step[ui * POINTS + phase:] = value
    return step


def flat_params(through, echo=None, replica=None, next_step=None):
    echo = ramp_step([0.5]) if echo is None else echo
    return {
        "vdd": np.array([0.7]), "far_low": np.array([0.125]), "far_high": np.array([0.575]),
        "level_step_mv": np.array([4.0]), "rep_step_ps": np.array([1.0]), "sa_noise_mv": np.array([1.0]),
        "sa_offset_high_mv": np.array([20.0]),
        "echo_step": echo, "replica_step": echo if replica is None else replica,
        "through_step": through, "next_step": np.zeros(LENGTH) if next_step is None else next_step,
    }


def test_inner_eye_takes_the_cursor_less_the_post_cursor():
    print("budget: inner eye of a 0.4 + 0.1 step")
    assert budget.inner_eye(ramp_step([0.4, 0.5])) == pytest.approx(0.3)


def test_inner_eye_picks_the_best_phase_in_either_order():
    early = ramp_step([0.4, 0.5], phase=3)
    late = ramp_step([0.4, 0.5], phase=12)
    assert budget.inner_eye(early) == pytest.approx(0.3)
    assert budget.inner_eye(late) == pytest.approx(0.3)
    assert budget.peak_distortion(early) == pytest.approx(0.5)
    assert budget.peak_distortion(late) == pytest.approx(0.5)


def test_far_eye_scales_with_the_far_swing():
    values = flat_params(ramp_step([0.4, 0.5]))
    eye = budget.eye_budget(values, offset_mv=10.0, echo_total_mv=0.0)
    assert eye["far_inner_eye"] == pytest.approx(0.3 * 450.0)
    assert eye["eye_height"] == pytest.approx(135.0)


def test_echo_and_crosstalk_close_the_eye():
    values = flat_params(ramp_step([0.4, 0.5]), next_step=ramp_step([0.01, 0.0]))
    eye = budget.eye_budget(values, offset_mv=10.0, echo_total_mv=5.0)
    assert eye["residual_echo"] == pytest.approx(-10.0)
    assert eye["next_both"] == pytest.approx(-2 * 0.02 * 700.0)
    assert eye["eye_height"] == pytest.approx(135.0 - 10.0 - 28.0)
    assert eye["margin_per_side"] == pytest.approx(eye["eye_height"] / 2 - 10.0 - 7.0)


def test_a_matched_replica_leaves_only_a_reflection():
    echo = ramp_step([0.5])
    bumped = echo.copy()
    bumped[2 * POINTS + 4] -= 0.01
    items = budget.echo_budget(flat_params(ramp_step([0.5]), echo=bumped, replica=echo * 0.9))
    assert items["reflection"] == pytest.approx(7.0, rel=1e-6)
    assert items["impedance_tail"] == pytest.approx(0.0, abs=1e-9)
    assert items["quantisation"] == pytest.approx(2.0)


def test_missing_and_garbled_inputs_fail(tmp_path):
    values = flat_params(ramp_step([0.5]))
    del values["next_step"]
    with pytest.raises(budget.BudgetError):
        budget.eye_budget(values)
    short = flat_params(ramp_step([0.5]))
    short["through_step"] = short["through_step"][:10]
    with pytest.raises(budget.BudgetError):
        budget.echo_budget(short)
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
    eye = budget.eye_budget(read)
    print(f"budget: planned slow-corner eye {eye['eye_height']:.1f} mV")
    assert 40.0 < eye["eye_height"] < 120.0


def test_measured_file_goes_over_the_planned_figures(tmp_path):
    print("budget: a measured through step over the planned tt figures")
    measured = tmp_path / "measured.txt"
    through = " ".join(f"{value:g}" for value in ramp_step([0.3, 0.4]))
    measured.write_text(f"corner tt_0p70_25c\nsource channel schematic\nthrough_step {through}\n")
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
