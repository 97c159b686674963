# Streams file of the lane bench and the eye on the model's waveform
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import planned, run  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_streams.json"
UI = planned.UI_PS


def written(tmp_path, change):
    data = json.loads(CASE.read_text())
    change(data)
    path = tmp_path / "streams.json"
    path.write_text(json.dumps(data))
    return path


def test_the_lane_bench_streams_are_read():
    streams = run.read_streams(CASE)
    assert streams["codes"]["deskew"] == 49 and streams["codes"]["trip_odd_v"] == pytest.approx(-0.0120656)
    assert len(streams["tx_bits"]) == 320 and set(streams["tx_bits"]) == {0, 1}
    assert streams["window_ps"] == [2210.0, 23270.0]
    assert sorted(streams["neighbours"]) == ["n1_far", "n1_near", "n2_far", "n2_near"]


@pytest.mark.parametrize("change", [
    lambda data: data.pop("far_bits"),
    lambda data: data.pop("own_start_ps"),
    lambda data: data.__setitem__("ui_ps", 80.0),
    lambda data: data.__setitem__("edge_ps", None),
    lambda data: data["codes"].pop("trip_even_v"),
    lambda data: data.__setitem__("tx_bits", data["tx_bits"][:100] + [2] + data["tx_bits"][101:]),
    lambda data: data.__setitem__("window_ps", [5000.0, 3000.0]),
    lambda data: data.__setitem__("window_ps", [5000.0]),
    lambda data: data["codes"].__setitem__("deskew", "forty"),
    lambda data: data["codes"].__setitem__("rep_park", 1),
    lambda data: data.__setitem__("far_start_ps", data["far_start_ps"] + 10.0),
    lambda data: data["neighbours"].__setitem__("n3_near", data["neighbours"]["n1_near"]),
    lambda data: data["neighbours"]["n2_far"].pop("start_ps"),
])
def test_a_missing_or_garbled_key_fails(tmp_path, change):
    with pytest.raises(run.ModelError):
        run.read_streams(written(tmp_path, change))


def test_a_file_that_is_not_json_fails(tmp_path):
    path = tmp_path / "streams.json"
    path.write_text(CASE.read_text()[:-40])
    with pytest.raises(run.ModelError):
        run.read_streams(path)


def test_sources_launch_at_their_mid_edge():
    assert run.launch_slot(44.194) == (0, pytest.approx(44.194))
    assert run.launch_slot(100.0) == (1, pytest.approx(100.0 - UI))
    assert run.launch_slot(-10.0) == (-1, pytest.approx(UI - 10.0))
    streams = run.read_streams(CASE)
    values = {"ser_launch_ps": [30.0], "next_delay_ps": [100.0], "rep_delay_ps": [float(code) for code in range(16)],
              "rep_skew_ps": [2.0]}
    lines, sets = run.stream_settings(streams, values)
    assert f"launch_phase_ps@1f={44.194:.4f}" in sets
    assert f"stream_zero_ui@1f {run.STREAM_ZERO_UI}" in lines

    # Own bit 0 reaches the even reference 30 + 8 + 2 ps after its UI starts
    assert f"stream_zero_ui@1n {run.STREAM_ZERO_UI + round((900.0 - 40.0) / UI)}" in lines

    # A near neighbour's pad edge lands on the bench source's mid-edge
    start = streams["neighbours"]["n1_near"][1]
    slot, phase = run.launch_slot(start + 10.0 - 130.0)
    assert f"launch_phase_ps@0n={phase:.4f}" in sets and f"stream_zero_ui@0n {run.STREAM_ZERO_UI + slot}" in lines


def waveform(tmp_path, heights=(0.1, 0.06)):
    """A model waveform whose line follows the far bits with their centres on the instants."""
    streams = run.read_streams(CASE)
    far, start = streams["far_bits"], streams["far_start_ps"]
    rows = []
    for ui in range(run.STREAM_ZERO_UI - 2, run.STREAM_ZERO_UI + 300):
        for point in range(planned.POINTS):
            at = (ui - run.STREAM_ZERO_UI) * UI + point * planned.DT_PS
            bit = far[int(np.floor((at - start) / UI))] if at >= start else 0
            line = 0.3 + (heights[0] / 2 if bit else -heights[0] / 2)
            odd_reference = 0.3 + (heights[0] - heights[1]) / 2 * (1 if bit else -1)
            rows.append(f"w {ui} {point} {line} 0.3 {odd_reference}")
    for index in range(30, 290):
        centre = start + (index + 0.5) * UI + run.STREAM_ZERO_UI * UI
        rows.append(f"i {index % 2} {run.STREAM_ZERO_UI + index} {centre}")
    path = tmp_path / "waves.txt"
    path.write_text("\n".join(rows) + "\n")
    return streams, path


def test_the_stream_eye_is_the_worse_sampler_about_its_trip(tmp_path):
    print("model: a 100 mV far eye on the even sampler and 60 mV on the odd one")
    streams, path = waveform(tmp_path)
    streams["codes"]["trip_even_v"] = 0.0
    streams["codes"]["trip_odd_v"] = 0.0
    found = run.stream_eye(*run.read_waves(path), streams)
    assert found["even"]["height"] == pytest.approx(0.1, abs=1e-6)
    assert found["odd"]["height"] == pytest.approx(0.06, abs=1e-6)
    assert found["even"]["shift"] == 0

    # Moving the trip level by 10 mV takes 20 mV from the eye
    streams["codes"]["trip_even_v"] = 0.01
    found = run.stream_eye(*run.read_waves(path), streams)
    assert found["even"]["height"] == pytest.approx(0.08, abs=1e-6)

    # The other way round
    streams, path = waveform(tmp_path, heights=(0.06, 0.1))
    streams["codes"]["trip_even_v"] = streams["codes"]["trip_odd_v"] = 0.0
    found = run.stream_eye(*run.read_waves(path), streams)
    assert found["even"]["height"] == pytest.approx(0.06, abs=1e-6)
    assert found["odd"]["height"] == pytest.approx(0.1, abs=1e-6)


def test_a_garbled_or_short_wave_file_fails(tmp_path):
    streams, path = waveform(tmp_path)
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:10] + ["w 6000 3 0.3 zero 0.3"] + text[10:]) + "\n")
    with pytest.raises(run.ModelError):
        run.read_waves(path)
    path.write_text("\n".join(text[:20]) + "\n")
    with pytest.raises(run.ModelError):
        run.read_waves(path)
