import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import channel, channel_fir, spice

CASES = Path(__file__).parent / "cases"
UI = 78.125e-12


def trapezoid(time, start=20e-12, edge=10e-12, width=UI):
    """One UI pulse of 1 V with linear edges, width at half height."""
    corners_t = [0, start, start + edge, start + width, start + width + edge, 1]
    corners_v = [0, 0, 1, 1, 0, 0]
    return np.interp(time, corners_t, corners_v)


def gaussian(time, centre=100e-12, sigma=15e-12):
    return np.exp(-0.5 * ((time - centre) / sigma) ** 2)


def ramp_through_rc(time, tau):
    """Response of an RC low-pass to a unit ramp starting at 0, per second of ramp."""
    time = np.maximum(time, 0)
    return time - tau * (1 - np.exp(-time / tau))


def sweep(step=20e6, stop=100e9):
    return np.arange(0, stop + step / 2, step)


# Tables

def test_read_table_complex_pairs():
    freq, columns = channel.read_table(CASES / "channel_ac_small.txt", complex_values=True)
    assert list(freq) == [0, 3.2e9, 6.4e9]
    assert columns["v(af)"][1] == pytest.approx(0.3 - 0.2j)
    assert columns["v(cn)"][2] == pytest.approx(0.01j)


def test_read_table_missing_file():
    with pytest.raises(channel.ChannelError):
        channel.read_table(CASES / "no_such_table.txt", complex_values=True)


def test_read_table_garbled_number():
    with pytest.raises(channel.ChannelError):
        channel.read_table(CASES / "channel_ac_garbled.txt", complex_values=True)


def test_read_table_short_row():
    with pytest.raises(channel.ChannelError):
        channel.read_table(CASES / "channel_ac_short_row.txt", complex_values=True)


def test_missing_vector_fails():
    _, columns = channel.read_table(CASES / "channel_ac_small.txt", complex_values=True)
    with pytest.raises(channel.ChannelError):
        channel.column(columns, "v(bf)")


def test_frequency_outside_sweep_fails():
    freq, columns = channel.read_table(CASES / "channel_ac_small.txt", complex_values=True)
    with pytest.raises(channel.ChannelError):
        channel.at_frequency(freq, columns["v(af)"], 10e9)


# Loss and crosstalk

def test_loss_of_series_resistor():
    # 50 ohm in series between two 50 ohm ports: S21 = 2/3, 3.52 dB
    v_out = 50 / 150
    assert -channel.db(channel.transmission(v_out)) == pytest.approx(3.5218, abs=1e-3)
    assert channel.reflection(100 / 150) == pytest.approx(1 / 3)


def test_loss_interpolates_between_points():
    freq, columns = channel.read_table(CASES / "channel_ac_small.txt", complex_values=True)
    s21 = channel.transmission(columns["v(af)"])
    assert -channel.db(channel.at_frequency(freq, s21, 6.4e9)) == pytest.approx(6.0206, abs=1e-3)
    middle = channel.at_frequency(freq, s21, 4.8e9)
    assert middle == pytest.approx(0.55 - 0.2j)


@pytest.mark.parametrize("levels, worse", [
    ({"first": -36.0, "second": -34.0}, "second"),
    ({"first": -34.0, "second": -36.0}, "first"),
])
def test_worst_crosstalk_either_order(levels, worse):
    assert channel.worst_crosstalk(levels) == (worse, -34.0)


def test_worst_crosstalk_rejects_nan_and_empty():
    with pytest.raises(channel.ChannelError):
        channel.worst_crosstalk({"first": math.nan, "second": -34.0})
    with pytest.raises(channel.ChannelError):
        channel.worst_crosstalk({})


# Impedance

def line_sparameters(freq, z0, delay, shunt_c, reference=50.0):
    """S-parameters of a lossless line between two shunt capacitors."""
    result = []
    for omega in 2 * np.pi * np.atleast_1d(freq):
        theta = omega * delay
        line = np.array([[math.cos(theta), 1j * z0 * math.sin(theta)],
                         [1j * math.sin(theta) / z0, math.cos(theta)]])
        pad = np.array([[1, 0], [1j * omega * shunt_c, 1]])
        a, b, c, d = (pad @ line @ pad).ravel()
        den = a + b / reference + c * reference + d
        result.append(((a + b / reference - c * reference - d) / den, 2 / den,
                       2 * (a * d - b * c) / den, (-a + b / reference - c * reference + d) / den))
    return [np.array(values) for values in zip(*result)]


def test_impedance_of_lossless_line_with_pads():
    s11, s21, s12, s22 = line_sparameters(6.4e9, 60.0, 30e-12, 150e-15)
    z0 = channel.line_impedance(6.4e9, s11, s21, s12, s22, shunt_c=150e-15)
    assert z0[0] == pytest.approx(60.0, abs=1e-6)


def test_impedance_needs_the_pads_taken_off():
    s11, s21, s12, s22 = line_sparameters(6.4e9, 60.0, 30e-12, 150e-15)
    z0 = channel.line_impedance(6.4e9, s11, s21, s12, s22, shunt_c=0.0)
    assert abs(abs(z0[0]) - 60.0) > 3.0


def test_impedance_of_lower_line():
    s11, s21, s12, s22 = line_sparameters(6.4e9, 40.0, 20e-12, 0.0)
    assert channel.line_impedance(6.4e9, s11, s21, s12, s22)[0] == pytest.approx(40.0, abs=1e-6)


# Pulse against the inverse FFT

def test_predicted_pulse_through_lossless_delay():
    # A smooth pulse, so that the sweep's 100 GHz holds all of its spectrum
    freq = sweep()
    delay = 100e-12
    transfer = 0.5 * np.exp(-2j * np.pi * freq * delay)
    source_time = np.arange(2000) * 1e-12
    time, predicted = channel.predicted_response(freq, transfer, source_time, gaussian(source_time), 1e-12)
    assert np.max(np.abs(predicted[:2000] - 0.5 * gaussian(time[:2000] - delay))) < 1e-3
    assert time[np.argmax(predicted)] == pytest.approx(200e-12, abs=1e-12)


def test_pulse_error_of_exact_response_is_small():
    freq = sweep()
    transfer = 0.5 * np.exp(-2j * np.pi * freq * 100e-12)
    time = np.arange(2000) * 1e-12
    simulated = 0.5 * gaussian(time - 100e-12)
    assert channel.pulse_error_pct(freq, transfer, time, gaussian(time), time, simulated) < 0.2


@pytest.mark.parametrize("scale, least", [(2.0, 99.0), (-1.0, 199.0)])
def test_pulse_error_catches_gain_and_sign(scale, least):
    freq = sweep()
    transfer = 0.5 * np.exp(-2j * np.pi * freq * 100e-12)
    time = np.arange(2000) * 1e-12
    simulated = scale * 0.5 * gaussian(time - 100e-12)
    assert channel.pulse_error_pct(freq, transfer, time, gaussian(time), time, simulated) > least


def test_pulse_error_catches_late_pulse():
    freq = sweep()
    transfer = 0.5 * np.exp(-2j * np.pi * freq * 100e-12)
    time = np.arange(2000) * 1e-12
    simulated = 0.5 * gaussian(time - 110e-12)
    assert channel.pulse_error_pct(freq, transfer, time, gaussian(time), time, simulated) > 30.0


def test_pulse_through_rc_low_pass():
    # RC of 20 ps: the response is the sum of the ramp responses at the four corners
    tau = 20e-12
    freq = sweep()
    transfer = 1 / (1 + 2j * np.pi * freq * tau)
    time = np.arange(2000) * 1e-12
    start, edge = 20e-12, 10e-12
    corners = [(start, 1), (start + edge, -1), (start + UI, -1), (start + UI + edge, 1)]
    exact = sum(sign * ramp_through_rc(time - at, tau) for at, sign in corners) / edge
    _, predicted = channel.predicted_response(freq, transfer, time, trapezoid(time), 1e-12)
    assert np.max(np.abs(predicted[:2000] - exact)) < 0.01
    assert np.max(exact) == pytest.approx(1 - math.exp(-UI / tau), abs=0.02)
    assert channel.pulse_error_pct(freq, transfer, time, trapezoid(time), time, exact) < 1.0


def test_sweep_must_start_at_dc():
    freq = sweep()[1:]
    time = np.arange(1000) * 1e-12
    with pytest.raises(channel.ChannelError):
        channel.predicted_response(freq, np.ones(len(freq)), time, trapezoid(time), 1e-12)


def test_sweep_beyond_the_time_step_fails():
    freq = sweep(stop=100e9)
    time = np.arange(1000) * 1e-12
    with pytest.raises(channel.ChannelError):
        channel.predicted_response(freq, np.ones(len(freq)), time, trapezoid(time), 10e-12)


# ngspice tables and the pulse-response writer

def test_lossless_line_sweep_from_ngspice(tmp_path):
    deck = """* matched delay
v1 s 0 dc 0 ac 1
r1 s a 50
t1 a 0 b 0 z0=50 td=100p
r2 b 0 50
.control
set wr_vecnames
set wr_singlescale
ac lin 101 0 10g
wrdata line.txt v(b)
.endc
.end
"""
    spice.run(deck, tmp_path)
    freq, columns = channel.read_table(tmp_path / "line.txt", complex_values=True)
    s21 = channel.transmission(columns["v(b)"])
    assert np.allclose(np.abs(s21), 1.0, atol=1e-6)
    # Phase of 100 ps at 2.5 GHz is a quarter turn late
    assert channel.at_frequency(freq, s21, 2.5e9) == pytest.approx(-1j, abs=1e-6)


def test_channel_fir_on_tiny_channel(tmp_path):
    samples, responses = channel_fir.pulse_responses((CASES / "channel_tiny.sp").read_text(), tmp_path, length=4)
    assert len(samples) == 64
    assert samples[1] == pytest.approx(UI / 16)
    through = responses["through"]
    # Half the open-circuit pulse, 8 samples late, falling one UI after it rose
    assert np.max(through) == pytest.approx(0.5, abs=1e-3)
    assert through[7] == pytest.approx(0.0, abs=1e-3)
    assert np.argmax(through > 0.25) == 10
    assert np.argmax((through < 0.25) & (np.arange(64) > 10)) == 26
    # Only the first neighbour couples, and it pushes the victim up on a rising edge
    assert np.max(responses["next_first"]) > 0.01
    assert np.max(np.abs(responses["next_second"])) < 1e-6
    assert responses["next_first"][1] > 0
    assert np.allclose(responses["reflection"], responses["near_pad"] - 0.5 * trapezoid(samples, start=0), atol=1e-3)


def test_channel_fir_writes_table(tmp_path):
    code = channel_fir.main([str(tmp_path), "--netlist", str(CASES / "channel_tiny.sp"), "--length", "2"])
    assert code == 0
    lines = (tmp_path / "channel_pulses.csv").read_text().splitlines()
    assert lines[0] == "time_ps,through,next_first,next_second,near_pad,reflection"
    assert len(lines) == 33


def test_channel_fir_missing_netlist(tmp_path):
    assert channel_fir.main([str(tmp_path), "--netlist", str(CASES / "no_such_channel.sp")]) == 1


def test_channel_fir_garbled_netlist(tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(".subckt channel near far n1_near n1_far n2_near\nTv near 0 far 0 z0=50\n.ends\n")
    assert channel_fir.main([str(tmp_path / "out"), "--netlist", str(garbled), "--length", "2"]) == 1


# Bench figures

def write_bench_tables(folder, tran_scale=1.0):
    """Sweep and pulse tables of a matched-pad 50 ohm line with known crosstalk, as the deck writes them."""
    freq = sweep()
    s11, s21, s12, s22 = line_sparameters(freq, 50.0, 30e-12, 150e-15)
    columns = {"v(an)": (s11 + 1) / 2, "v(af)": s21 / 2, "v(bn)": s12 / 2, "v(bf)": (s22 + 1) / 2,
               "v(cn)": np.full(len(freq), 0.01 + 0j), "v(dn)": np.full(len(freq), 0.02j)}
    rows = [freq] + [part for values in columns.values() for part in (values.real, values.imag)]
    header = " frequency " + " ".join(f"{name} {name}" for name in columns)
    np.savetxt(folder / "channel_ac.txt", np.column_stack(rows), header=header, comments="", fmt="%.12e")
    time = np.arange(3001) * 1e-12
    _, response = channel.predicted_response(freq, columns["v(af)"], time, gaussian(time), 1e-12)
    np.savetxt(folder / "channel_tran.txt", np.column_stack([time, gaussian(time), tran_scale * response[:3001]]),
               header=" time v(sa) v(af)", comments="", fmt="%.12e")
    return 20 * math.log10(abs(np.interp(6.4e9, freq, np.abs(s21))))


def run_post(folder):
    script = Path(__file__).parent.parent / "benches" / "channel_post.py"
    done = subprocess.run([sys.executable, str(script)], env=os.environ | {"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)
    return done.returncode, spice.figures(done.stdout)


def test_bench_figures_of_known_line(tmp_path):
    gain_db = write_bench_tables(tmp_path)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["loss_db"] == pytest.approx(-gain_db, abs=0.01)
    assert figures["z0_ohm"] == pytest.approx(50.0, abs=0.01)
    # The second neighbour, 0.04, is the worse: -27.96 dB
    assert figures["next_db"] == pytest.approx(-27.96, abs=0.01)
    assert figures["pulse_error_pct"] < 0.5


def test_bench_catches_doubled_pulse(tmp_path):
    write_bench_tables(tmp_path, tran_scale=2.0)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["pulse_error_pct"] > 95.0


def test_bench_fails_without_tables(tmp_path):
    code, figures = run_post(tmp_path)
    assert code != 0
    assert "loss_db" not in figures
