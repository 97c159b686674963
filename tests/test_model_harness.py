# Verilator model on an ideal channel
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import planned, run  # noqa: E402

HARNESS = (ROOT / os.environ.get("MODEL_DIR", "build/model")).resolve() / "harness"
POINTS = planned.POINTS


def ideal_params(path, far_low=0.125, far_high=0.575):
    """Planned typical figures with a lossless channel, an exact replica and a quiet sampler."""
    values, notes = planned.parameters("tt_0p70_25c")
    step = [0.0 if point < POINTS // 2 else 0.5 for point in range(planned.STEP_POINTS)]
    values.update({
        "echo_step": step, "echo_step_fall": step, "replica_step": step, "replica_step_fall": step,
        "replica_step_odd": step, "replica_step_odd_fall": step, "through_step": step, "through_step@f": step,
        "next_step": [0.0] * planned.STEP_POINTS,
        "rep_skew_ps": [0.0], "sa_noise_mv": [0.0], "jitter_ps": [0.0],
        "sa_offset_low_mv": [0.0, 0.0], "sa_offset_high_mv": [0.0, 0.0],
        "far_low": [far_low], "far_high": [far_high],
    })
    planned.write(path, "tt_0p70_25c", values, notes, {})


def eye(tmp_path, **levels):
    if not HARNESS.exists():
        pytest.fail("build/model/harness is missing: run make model-build first")
    params = tmp_path / "ideal.txt"
    ideal_params(params, **levels)
    codes = tmp_path / "codes.txt"
    segments = int(planned.parameters("tt_0p70_25c")[0]["segments"][0])
    codes.write_text(f"segments = {segments}\nref_level_even = 64\nref_level_odd = 64\nref_gain_even = 8\n"
                     "ref_gain_odd = 8\nrep_delay = 8\ndeskew = 83\n")
    line = [str(HARNESS), "--params", str(params), "--eye-codes", str(codes), "--eye-bits", "2000",
            "--set", "eye_lane=1", "--set", "launch_phase_ps@1f=0"]
    for end, seed in (("n", 127), ("f", 43)):
        line += ["--set", f"pattern_order@1{end}=7", "--set", f"pattern_seed@1{end}={seed}"]
    print("model: ideal-channel eye run", flush=True)
    result = subprocess.run(line, capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert result.returncode == 0, result.stderr
    return run.parse_figures(result.stdout)


def test_ideal_channel_gives_the_full_far_swing(tmp_path):
    figures = eye(tmp_path)
    # 0.45 V open circuit into a matched line: 225 mV at the pad, echo cancelled exactly
    assert figures["eye_height_mv"] == pytest.approx(225.0, abs=1.0)
    assert 0.85 < figures["eye_width_ui"] <= 1.0
    assert figures["decision_errors"] == 0
    assert figures["eye_bits"] > 1900


def test_swapped_far_levels_close_the_eye(tmp_path):
    figures = eye(tmp_path, far_low=0.575, far_high=0.125)
    assert figures["eye_height_mv"] == pytest.approx(-225.0, abs=1.0)
    assert figures["decision_errors"] > 1900


def stepped(at):
    return [0.0 if point < at else 0.5 for point in range(planned.STEP_POINTS)]


def edge_waves(tmp_path, gain_delay_ps=0.0):
    """Line and references of lane 1 for own bits 0011 repeated and the far end held high.

    The pad rises half a UI into a rising bit's UI and falls a UI later than it would rise,
    the even reference follows the pad, the odd one rises two UI late, and the far end's
    part is doubled in the UI of each own rise and takes 1.5 times in the UI after it, unless
    the own bit falls there.
    """
    if not HARNESS.exists():
        pytest.fail("build/model/harness is missing: run make model-build first")
    params = tmp_path / "edges.txt"
    ideal_params(params)
    values = run.read_parameters([params])
    half = POINTS // 2
    values.update({
        "echo_step": stepped(half), "echo_step_fall": stepped(half + POINTS),
        "replica_step": stepped(half), "replica_step_fall": stepped(half + POINTS),
        "replica_step_odd": stepped(half + 2 * POINTS), "replica_step_odd_fall": stepped(half + POINTS),
        "next_delay_ps": [half * planned.DT_PS], "next_delay_fall_ps": [half * planned.DT_PS],
        "far_gain_rise": [2.0] * POINTS + [1.5] * POINTS + [1.0], "far_gain_fall": [1.0] * (2 * POINTS + 1),
        "far_gain_steady": [1.0, 1.0],
        "ref_gain_delay_ps": [gain_delay_ps if code == 8 else 0.0 for code in range(16)],
    })
    planned.write(params, "tt_0p70_25c", values, [], {})
    zero = run.STREAM_ZERO_UI
    streams = tmp_path / "streams.txt"
    streams.write_text(f"pattern_order@1n 1\nstream_bits@1n {' '.join(['0 0 1 1'] * 100)}\nstream_zero_ui@1n {zero}\n"
                       f"pattern_order@1f 1\nstream_bits@1f {' '.join(['1'] * 500)}\nstream_zero_ui@1f {zero - 50}\n")
    codes = tmp_path / "codes.txt"
    segments = int(values["segments"][0])
    codes.write_text(f"segments = {segments}\nref_level_even = 64\nref_level_odd = 64\nref_gain_even = 8\n"
                     "ref_gain_odd = 8\nrep_delay = 8\ndeskew = 83\n")
    waves = tmp_path / "waves.txt"
    line = [str(HARNESS), "--params", str(params), "--params", str(streams), "--eye-codes", str(codes),
            "--wave-out", str(waves), "--set", "eye_lane=1", "--set", "wave_lane=1",
            "--set", "launch_phase_ps@1f=0", "--set", f"wave_window_ui={zero + 40},{zero + 80}"]
    print("model: own edges and far gains on an ideal channel", flush=True)
    result = subprocess.run(line, capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert result.returncode == 0, result.stderr
    time, line_wave, references, _ = run.read_waves(waves)
    return lambda ui, point: (np.interp((ui + point / POINTS) * planned.UI_PS, time, line_wave),
                              np.interp((ui + point / POINTS) * planned.UI_PS, time, references[0]),
                              np.interp((ui + point / POINTS) * planned.UI_PS, time, references[1]))


def test_each_edge_takes_its_own_step_and_far_gain(tmp_path):
    at = edge_waves(tmp_path)
    far, park, own = 0.1125, 0.175, 0.35

    # UI 42 rises, 43 stays high, 44 falls (late by a UI), 45 stays low
    line, even, odd = at(42, 4)
    assert line == pytest.approx(park + 2 * far, abs=1e-6)
    assert even == pytest.approx(park, abs=1e-6)
    line, even, odd = at(42, 12)
    assert line == pytest.approx(park + 2 * far + own, abs=1e-6)
    assert even == pytest.approx(park + own, abs=1e-6) and odd == pytest.approx(park, abs=1e-6)
    line, even, odd = at(43, 12)
    assert line == pytest.approx(park + 1.5 * far + own, abs=1e-6)
    assert odd == pytest.approx(park, abs=1e-6)
    line, even, odd = at(44, 12)
    assert line == pytest.approx(park + far + own, abs=1e-6)
    assert even == pytest.approx(park + own, abs=1e-6) and odd == pytest.approx(park + own, abs=1e-6)
    line, even, odd = at(45, 12)
    assert line == pytest.approx(park + far, abs=1e-6)
    assert even == pytest.approx(park, abs=1e-6) and odd == pytest.approx(park, abs=1e-6)


def test_steps_that_settle_apart_fail(tmp_path):
    if not HARNESS.exists():
        pytest.fail("build/model/harness is missing: run make model-build first")
    print("model: a falling step that settles 4 % above the rising one", flush=True)
    params = tmp_path / "apart.txt"
    ideal_params(params)
    values = run.read_parameters([params])
    values["echo_step_fall"] = [1.04 * value for value in values["echo_step"]]
    planned.write(params, "tt_0p70_25c", values, [], {})
    codes = tmp_path / "codes.txt"
    codes.write_text("segments = 12\nref_level_even = 64\nref_level_odd = 64\nref_gain_even = 8\n"
                     "ref_gain_odd = 8\nrep_delay = 8\ndeskew = 83\n")
    result = subprocess.run([str(HARNESS), "--params", str(params), "--eye-codes", str(codes), "--eye-bits", "100",
                             "--set", "eye_lane=1"], capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert result.returncode != 0
    assert "echo_step_fall" in result.stdout + result.stderr


def test_the_gain_code_delays_its_reference(tmp_path):
    at = edge_waves(tmp_path, gain_delay_ps=planned.UI_PS)
    park, own = 0.175, 0.35

    # The even reference at gain code 8 rises a UI late, the pad does not
    line, even, odd = at(42, 12)
    assert even == pytest.approx(park, abs=1e-6)
    assert line == pytest.approx(park + 2 * 0.1125 + own, abs=1e-6)
    line, even, odd = at(43, 12)
    assert even == pytest.approx(park + own, abs=1e-6)
