# Model runner and characterisation helpers
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import characterise, planned, run  # noqa: E402


def test_figures_are_read_and_progress_lines_skipped():
    text = "model: lane 0 near status 0x56\nlanes_error_free = 16\ntraining_us = 3.25\n"
    assert run.parse_figures(text) == {"lanes_error_free": 16.0, "training_us": 3.25}


def test_a_garbled_figure_fails():
    with pytest.raises(run.ModelError):
        run.parse_figures("lanes_error_free = sixteen\n")


def test_skew_figure_comes_from_the_skew_run():
    main = {"lanes_error_free": 16.0, "eye_height_mv": 80.0, "assertions": 0.0, "training_us": 80.0,
            "wake_ns": 30.0, "eye_width_centred_ui": 0.7}
    figures = run.combine(main, {"eye_width_centred_ui": 0.35, "lanes_error_free": 15.0})
    assert figures["skew35_eye_width_ui"] == pytest.approx(0.35)
    assert figures["skew35_lanes_error_free"] == 15.0
    assert figures["wake_ns"] == 30.0


def test_an_unfinished_training_reports_the_time_waited():
    main = {"lanes_error_free": 0.0, "eye_height_mv": 0.0, "assertions": 0.0}
    text = "model: training did not finish after 80.000 us\n"
    figures = run.combine(main, {"eye_width_centred_ui": 0.0}, text)
    assert figures["training_us"] == pytest.approx(80.0)
    assert figures["wake_ns"] == pytest.approx(200.0)


def test_a_run_missing_its_figures_fails():
    with pytest.raises(run.ModelError):
        run.combine({"lanes_error_free": 16.0}, {"eye_width_centred_ui": 0.5})
    with pytest.raises(run.ModelError):
        run.combine({"lanes_error_free": 16.0, "eye_height_mv": 80.0, "assertions": 0.0}, {})


def test_skew_settings_split_the_lanes_both_ways():
    settings = run.skew_settings(35.0)
    assert settings[0] == "launch_phase_ps@0n=-35.0"
    assert settings[15] == "launch_phase_ps@15n=35.0"
    assert len(settings) == 16


def test_grid_sampling_has_the_model_spacing():
    time = np.linspace(0, 3e-9, 3001)
    grid = characterise.on_grid(time, time * 1e12, 100e-12)
    assert grid[0] == pytest.approx(100.0)
    assert grid[1] - grid[0] == pytest.approx(planned.UI_PS / 16)
    assert grid.size == planned.STEP_POINTS
    with pytest.raises(characterise.CharacteriseError):
        characterise.on_grid(time[:500], time[:500], 100e-12)


def test_crossings_find_either_edge_at_the_right_time():
    time = np.linspace(0, 100e-12, 1001)
    rising = np.clip((time - 40e-12) / 20e-12, 0, 1)
    assert characterise.crossing(time, rising, 0.5) == pytest.approx(50e-12, abs=1e-15)
    assert characterise.crossing(time, 1 - rising, 0.25) == pytest.approx(55e-12, abs=1e-15)
    assert characterise._rising(time, 1 - rising, 0.5).size == 0
    with pytest.raises(characterise.CharacteriseError):
        characterise.crossing(time, rising, 2.0)


def test_a_missing_level_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise.spice, "cells", lambda: "")
    monkeypatch.setitem(characterise.SOURCES, "channel", ("no_such_level.sp", ["channel"]))
    with pytest.raises(characterise.CharacteriseError, match="no_such_level"):
        characterise.characterise("tt_0p70_25c", tmp_path, only=["channel"])


def test_the_replica_offset_lands_on_one_device():
    cells = ".subckt rep_predriver in park rep_park out_high out_low vdd vss\n" \
            "N1p a in vdd vdd pmos_lvt l=20n nfin=4\nN1n a in vss vss nmos_lvt l=20n nfin=4\n.ends\n"
    changed = characterise.with_replica_offset(cells)
    assert "N1n a in vss vss nmos_lvt l=20n nfin=4 delvtrand=0.02" in changed
    assert changed.count("delvtrand") == 1
    with pytest.raises(characterise.CharacteriseError):
        characterise.with_replica_offset(cells.replace("rep_predriver", "other"))


def test_deskew_codes_are_interpolated_between_the_measured_ones():
    measured = {code: 300.0 + 1.5 * code for code in characterise.DESKEW_CODES}
    measured[64] += 4.0
    delays = characterise.interpolate_codes(measured, 128)
    assert len(delays) == 128
    assert delays[0] == pytest.approx(300.0)
    assert delays[8] == pytest.approx(312.0)
    assert delays[56] == pytest.approx(300.0 + 1.5 * 56 + 2.0)
    assert delays[127] == pytest.approx(300.0 + 1.5 * 127)
    del measured[127]
    with pytest.raises(characterise.CharacteriseError):
        characterise.interpolate_codes(measured, 128)
