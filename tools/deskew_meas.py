# Deskew line measurements
import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def code_delays(input_edges, output_edges, launches, deadlines):
    """Delay of the input edge launched at each code, tracked from code to code.

    The first code pairs edges by count, which holds when the output starts
    settled and low. Every later code takes the output edge nearest to its
    launch plus the previous delay, so delays longer than a period stay
    unambiguous while steps stay well below half a period.
    """
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if len(launches) == 0 or len(launches) != len(deadlines):
        raise MeasureError("launch and deadline lists must be equal and not empty")
    if input_edges.size == 0 or output_edges.size == 0:
        raise MeasureError("no edges")
    delays = []
    previous = None
    for launch, deadline in zip(launches, deadlines):
        later = np.nonzero(input_edges >= launch)[0]
        if later.size == 0:
            raise MeasureError(f"no input edge after {launch:.4g} s")
        start = input_edges[later[0]]
        if previous is None:
            if later[0] >= output_edges.size:
                raise MeasureError("output has fewer edges than the input")
            arrival = output_edges[later[0]]
        else:
            arrival = output_edges[np.argmin(np.abs(output_edges - start - previous))]
        if arrival <= start:
            raise MeasureError(f"output edge at {arrival:.4g} s precedes its input edge")
        if arrival > deadline:
            raise MeasureError(f"edge launched at {start:.4g} s arrived after the next code change")
        previous = arrival - start
        delays.append(previous)
    return np.array(delays)


def summary(delays):
    """Largest step between adjacent codes, range, and the codes that step backwards."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise MeasureError("need two finite delays or more")
    steps = np.diff(delays)
    return {
        "step": float(np.max(np.abs(steps))),
        "range": float(delays[-1] - delays[0]),
        "nonmonotonic": [int(code) + 1 for code in np.nonzero(steps < 0)[0]],
    }


def duty(rises, falls):
    """Mean high time over mean period, from a rising edge to the next."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2 or falls.size < 1:
        raise MeasureError("need two rising edges and a falling edge")
    highs = []
    for rise in rises[:-1]:
        after = falls[falls > rise]
        if after.size:
            highs.append(after[0] - rise)
    if not highs:
        raise MeasureError("no falling edge after a rising edge")
    return float(np.mean(highs) / np.mean(np.diff(rises)))


def next_edge(edges, after, deadline):
    """The first edge after a time and before a deadline."""
    edges = np.asarray(edges, dtype=float)
    found = edges[(edges > after) & (edges < deadline)]
    if found.size == 0:
        raise MeasureError(f"no edge between {after:.4g} s and {deadline:.4g} s")
    return float(found[0])


def nearest(edges, time, window):
    """The edge nearest to a time, which must lie within the window."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasureError("no edges")
    found = float(edges[np.argmin(np.abs(edges - time))])
    if abs(found - time) > window:
        raise MeasureError(f"no edge within {window:.3g} s of {time:.4g} s")
    return found


def instant_offset(rises, falls, rises_b, falls_b, rise, period):
    """The odd sampler's instant less the even one's, less half a period.

    A sampler's instant is taken as the mean of its clock's rising crossing and
    its complement's falling crossing, because the StrongARM's NMOS half fires on
    the one and its PMOS half on the other. The even sampler fires on the rise
    given, the odd one on the next fall of the clock and rise of the complement.
    """
    window = period / 4
    rise = nearest(rises, rise, window / 4)
    fall_b = nearest(falls_b, rise, window)
    fall = next_edge(falls, rise, rise + period)
    rise_b = nearest(rises_b, fall, window)
    even = (rise + fall_b) / 2
    odd = (fall + rise_b) / 2
    return float(odd - even - period / 2)


def last_arrival(edges, expected, window, stop):
    """The edge nearest to its expected time, which with its window must lie before the stop."""
    if expected + window >= stop:
        raise MeasureError(f"the run ends at {stop:.4g} s, before the edge expected at "
                           f"{expected:.4g} s: its window is too short for this line")
    return nearest(edges, expected, window)


def pulse_widths(time, value, level, after, stop):
    """Widths of the pulses that leave the node's level at a given time and return before the stop.

    A pulse that leaves and has not come back by the stop fails, because the line has stuck.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    crossings(time, value, level)
    if not time[0] <= after < stop <= time[-1]:
        raise MeasureError(f"window {after:.4g} s to {stop:.4g} s lies outside the waveform")
    high = np.interp(after, time, value) > level
    leave = crossings(time, value, level, rising=not high)
    back = crossings(time, value, level, rising=high)
    leave = leave[(leave > after) & (leave < stop)]
    widths = []
    for start in leave:
        end = back[back > start]
        if end.size == 0 or end[0] >= stop:
            raise MeasureError(f"a pulse leaving at {start:.4g} s has not returned by {stop:.4g} s")
        widths.append(float(end[0] - start))
    return widths
