# Eye and bit measurements on simulated waveforms
import numpy as np

UI = 78.125e-12


def crossings(time, value, level, rising=True):
    """Times at which `value` crosses `level` in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.size < 2 or time.size != value.size:
        raise ValueError("a waveform needs two or more points and equal lengths")
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, value)


def opening(time, value, instants, bits, trip=0.0, offset=0.0):
    """Lowest 1 and highest 0 about the trip level, sampled at instants + offset."""
    bits = np.asarray(bits)
    if bits.size != np.size(instants) or not np.any(bits == 1) or not np.any(bits == 0):
        raise ValueError("an eye needs both ones and zeros, one bit per instant")
    values = sample(time, value, np.asarray(instants) + offset) - trip
    return values[bits == 1].min(), values[bits == 0].max()


def eye(time, value, instants, bits, trip=0.0, step=0.5e-12, span=UI):
    """Eye height about the trip level at the sampling instants, and the eye width there.

    The height is twice the smaller distance of the inner ones and zeros from the trip
    level, so an eye off the trip level reads smaller. The width is the widest run of
    offsets within +-span in which every one lies above the trip level and every zero below.
    """
    low_one, high_zero = opening(time, value, instants, bits, trip)
    height = 2.0 * min(low_one, -high_zero)
    offsets = np.arange(-span, span + step / 2, step)
    run, best = 0, 0
    for offset in offsets:
        first = np.asarray(instants) + offset
        if first.min() < time[0] or first.max() > time[-1]:
            run = 0
            continue
        one, zero = opening(time, value, instants, bits, trip, offset)
        run = run + 1 if (one > 0 and zero < 0) else 0
        best = max(best, run)
    width = max(best - 1, 0) * step
    return height, width


def open_run(time, value, instants, bits, trip, direction, step, span):
    """Steps of `step` from the instants, in one direction, over which the eye stays open."""
    count = 0
    for index in range(1, int(round(span / step)) + 1):
        offset = direction * index * step
        shifted = np.asarray(instants) + offset
        if shifted.min() < time[0] or shifted.max() > time[-1]:
            break
        one, zero = opening(time, value, instants, bits, trip, offset)
        if not (one > 0 and zero < 0):
            break
        count = index
    return count


def centred_width(time, value, instants, bits, trip=0.0, step=0.5e-12, span=UI):
    """Twice the distance from the sampling instants to the nearer edge of the eye.

    The eye is taken at the trip level with the instants as they are, so a sampler that
    samples near an edge of a wide eye reads a narrow width. A closed eye at the
    instants reads zero.
    """
    one, zero = opening(time, value, instants, bits, trip)
    if not (one > 0 and zero < 0):
        return 0.0
    later = open_run(time, value, instants, bits, trip, +1, step, span)
    earlier = open_run(time, value, instants, bits, trip, -1, step, span)
    return 2.0 * min(later, earlier) * step


def phase_in(times, origin, period=UI):
    """Circular mean of the times' phase after origin, in [0, period)."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no times to take a phase from")
    angle = 2 * np.pi * (times - origin) / period
    mean = np.arctan2(np.sin(angle).mean(), np.cos(angle).mean())
    return float((mean / (2 * np.pi) * period) % period)


def phase_spread(times, origin, period=UI):
    """Largest distance of the times' phases from their circular mean."""
    centre = phase_in(times, origin, period)
    distance = (np.asarray(times, dtype=float) - origin - centre + period / 2) % period - period / 2
    return float(np.abs(distance).max())


def worst(figures):
    """The smallest of several samplers' figures, with the index of the sampler that gave it."""
    if not figures:
        raise ValueError("no figures to compare")
    index = int(np.argmin(figures))
    return figures[index], index


def bits_at(time, value, instants, threshold):
    return [int(v > threshold) for v in sample(time, value, instants)]


def mean_power(time, current, supply, start, stop):
    """Mean power drawn from a supply between two times; current flows out of its + node."""
    time = np.asarray(time, dtype=float)
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise ValueError("no samples in the power window")
    return -supply * np.trapezoid(np.asarray(current)[keep], time[keep]) / (time[keep][-1] - time[keep][0])
