# Channel measurements
import math
from pathlib import Path

import numpy as np


class ChannelError(RuntimeError):
    pass


def read_table(path, complex_values=False):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns the scale and a dict of columns. With complex_values, each vector is a pair of
    columns (real, imaginary) under one name, as wrdata writes an ac analysis.
    """
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise ChannelError(f"{path}: no data")
    names = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise ChannelError(f"{path}: unreadable number ({error})") from None
    if any(len(row) != len(names) for row in rows):
        raise ChannelError(f"{path}: a row does not have {len(names)} columns")
    data = np.array(rows)
    columns = {}
    if complex_values:
        if (len(names) - 1) % 2 or any(names[k] != names[k + 1] for k in range(1, len(names), 2)):
            raise ChannelError(f"{path}: columns are not real and imaginary pairs")
        for k in range(1, len(names), 2):
            columns[names[k]] = data[:, k] + 1j * data[:, k + 1]
    else:
        for k in range(1, len(names)):
            columns[names[k]] = data[:, k]
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise ChannelError(f"{path}: the scale does not rise")
    return scale, columns


def column(columns, name, path="table"):
    if name not in columns:
        raise ChannelError(f"{path}: no vector {name}")
    return columns[name]


def at_frequency(freq, values, target):
    """Value at one frequency, interpolated linearly between the two nearest points."""
    if not freq[0] <= target <= freq[-1]:
        raise ChannelError(f"{target:g} Hz lies outside the sweep")
    return np.interp(target, freq, values.real) + 1j * np.interp(target, freq, values.imag)


def db(value):
    return 20 * math.log10(abs(value))


def transmission(v_port, source=1.0):
    """S21 or NEXT from the voltage at a 50 ohm load, with the source behind 50 ohm."""
    return 2 * np.asarray(v_port) / source


def reflection(v_port, source=1.0):
    return 2 * np.asarray(v_port) / source - 1


def line_impedance(freq, s11, s21, s12, s22, shunt_c=0.0, reference=50.0):
    """Characteristic impedance of a line between two shunt capacitors, from its S-parameters.

    The capacitors are taken off both ends of the ABCD matrix, and what remains gives
    Z0 = sqrt(B / C). The root with a positive real part is returned.
    """
    freq, s11, s21, s12, s22 = map(np.atleast_1d, (freq, s11, s21, s12, s22))
    if np.any(s21 == 0):
        raise ChannelError("S21 is zero, so the line has no ABCD matrix")
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = reference * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21) / reference
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    result = []
    for k, omega in enumerate(2 * np.pi * freq):
        pad = np.array([[1, 0], [-1j * omega * shunt_c, 1]])
        line = pad @ np.array([[a[k], b[k]], [c[k], d[k]]]) @ pad
        z0 = np.sqrt(line[0, 1] / line[1, 0])
        result.append(z0 if z0.real >= 0 else -z0)
    return np.array(result)


def worst_crosstalk(levels_db):
    """The neighbour with the largest crosstalk in dB, and its level."""
    if not levels_db:
        raise ChannelError("no crosstalk levels")
    for name, level in levels_db.items():
        if not math.isfinite(level):
            raise ChannelError(f"crosstalk of {name} is {level}")
    name = max(levels_db, key=levels_db.get)
    return name, levels_db[name]


def predicted_response(freq, transfer, source_time, source_volts, step):
    """Response to a source waveform from a transfer function sampled from dc on an even grid.

    The source is resampled at the given step over the period 1 / df, and the product of its
    spectrum and the transfer is brought back to time. Above the sweep the product is set to 0.
    """
    freq = np.asarray(freq)
    spacing = freq[1] - freq[0]
    if freq[0] != 0 or not np.allclose(np.diff(freq), spacing, rtol=1e-6):
        raise ChannelError("the sweep must start at dc with an even step")
    points = int(round(1 / (spacing * step)))
    if 1 / (2 * step) < freq[-1]:
        raise ChannelError("the time step is too long for the sweep")
    time = np.arange(points) * step
    if source_time[-1] > time[-1]:
        raise ChannelError("the source waveform is longer than one period of the sweep")
    source = np.interp(time, source_time, source_volts, right=source_volts[-1])
    spectrum = np.fft.rfft(source)
    bins = np.arange(len(spectrum)) * spacing
    inside = bins <= freq[-1] * (1 + 1e-9)
    gain = np.zeros(len(spectrum), complex)
    gain[inside] = np.interp(bins[inside], freq, transfer.real) + 1j * np.interp(bins[inside], freq, transfer.imag)
    return time, np.fft.irfft(spectrum * gain, points)


def pulse_error_pct(freq, transfer, source_time, source_volts, out_time, out_volts, step=1e-12):
    """Largest difference of a simulated response from the one predicted by the transfer, in % of its peak."""
    if out_time[-1] <= out_time[0]:
        raise ChannelError("the transient holds no time")
    time, predicted = predicted_response(freq, transfer, source_time, source_volts, step)
    window = time <= out_time[-1]
    simulated = np.interp(time[window], out_time, out_volts)
    peak = np.max(np.abs(predicted[window]))
    if peak == 0:
        raise ChannelError("the predicted response is zero")
    return 100 * np.max(np.abs(simulated - predicted[window])) / peak
