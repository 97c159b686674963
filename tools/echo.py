# Echo residual measurement
import numpy as np

HISTORIES = ("00", "01", "10", "11")


class EchoError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise EchoError("a waveform needs matching time and value arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise EchoError("a waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise EchoError("waveform time must rise")
    return time, value


def sample(time, value, instants):
    """Values of a waveform at the given instants, linearly interpolated."""
    time, value = _checked(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise EchoError("no sampling instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise EchoError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, value)


def crossings(time, value, level, start=None):
    """Times at which a waveform crosses a level, with +1 for rising and -1 for falling."""
    time, value = _checked(time, value)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    senses = []
    for i in index:
        fraction = (level - value[i]) / (value[i + 1] - value[i])
        when = time[i] + fraction * (time[i + 1] - time[i])
        if start is not None and when < start:
            continue
        times.append(when)
        senses.append(1 if value[i + 1] > value[i] else -1)
    return np.array(times), np.array(senses)


def edge_times(time, value, level, bits, first_edge):
    """Crossing time of each change of bit, in order; bit k starts at first_edge + k * ui.

    Every change of bit must show as exactly one crossing of the level, in the right sense.
    """
    senses = [1 if bits[k] else -1 for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    if not senses:
        raise EchoError("the bits hold no edge")
    times, seen = crossings(time, value, level, start=first_edge)
    if len(times) != len(senses):
        raise EchoError(f"{len(times)} crossings for {len(senses)} edges")
    if any(sense != found for sense, found in zip(senses, seen)):
        raise EchoError("a crossing has the wrong sense")
    return times


def edge_delay(time, value, level, bits, first_edge, ui):
    """Median delay of a waveform's edges behind the nominal edges of the bits it carries."""
    times = edge_times(time, value, level, bits, first_edge)
    nominal = [first_edge + k * ui for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    return float(np.median(times - np.array(nominal)))


def runs_before(bits):
    """Sense and length of the run before each change of bit, in order."""
    found = []
    length = 1
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            length += 1
            continue
        found.append(("rise" if bits[k] else "fall", length))
        length = 1
    return found


def skews_by_run(bits, line_times, replica_times, long_run=4):
    """Mean replica-to-line skew of rising and falling edges after one bit and after long runs.

    Positive skew is a late replica. Edges after runs of two or three bits are left out. Each
    of the four classes needs one edge or more.
    """
    runs = runs_before(bits)
    line_times = np.asarray(line_times, dtype=float)
    replica_times = np.asarray(replica_times, dtype=float)
    if len(line_times) != len(runs) or len(replica_times) != len(runs):
        raise EchoError(f"{len(runs)} edges, {len(line_times)} line and {len(replica_times)} replica crossings")
    if not np.all(np.isfinite(line_times)) or not np.all(np.isfinite(replica_times)):
        raise EchoError("a crossing time is not a number")
    skews = {}
    for sense in ("rise", "fall"):
        for name, chosen in (("short", lambda length: length == 1), ("long", lambda length: length >= long_run)):
            picked = [replica - line for (edge, length), line, replica in zip(runs, line_times, replica_times)
                      if edge == sense and chosen(length)]
            if not picked:
                raise EchoError(f"no {sense} edge after a {name} run")
            skews[f"{sense}_{name}"] = float(np.mean(picked))
    return skews


def history(classes):
    """Larger of the rising and the falling difference between edges after one bit and after long runs."""
    try:
        gaps = [classes[f"{sense}_short"] - classes[f"{sense}_long"] for sense in ("rise", "fall")]
    except KeyError as missing:
        raise EchoError(f"no figure for {missing}") from None
    if not all(np.isfinite(gap) for gap in gaps):
        raise EchoError("a class figure is not a number")
    return float(max(abs(gap) for gap in gaps))


def spread(values):
    """Largest less smallest of a set of figures."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise EchoError("no usable figure to spread")
    return float(values.max() - values.min())


def zero_code(codes, values):
    """Code at which a figure measured at a few codes crosses zero, by straight lines between them.

    A figure that keeps its sign over the codes is extrapolated along the end pair nearer zero,
    so the answer may lie outside the codes measured.
    """
    pairs = sorted(zip(codes, values))
    if len(pairs) < 2 or len({code for code, _ in pairs}) != len(pairs):
        raise EchoError("a zero needs two or more distinct codes")
    if not all(np.isfinite(value) for _, value in pairs):
        raise EchoError("a figure is not a number")
    for (low, below), (high, above) in zip(pairs, pairs[1:]):
        if below == 0:
            return float(low)
        if (below < 0) != (above < 0) or above == 0:
            return float(low + (high - low) * below / (below - above))
    end = pairs[:2] if abs(pairs[0][1]) < abs(pairs[-1][1]) else pairs[-2:]
    (low, below), (high, above) = end
    if above == below:
        raise EchoError("the figure does not change with the code")
    return float(low + (high - low) * below / (below - above))


def settled_instants(bits, first_edge, ui, delay, long_run=4):
    """Instants near the end of each run of long_run bits or more, high and low apart.

    Each lies half a UI before the waveform, delay behind the bits, crosses out of the run, because
    the driver turns off ahead of that crossing. Runs that end with the bits are left out.
    """
    high, low = [], []
    start = 0
    for k in range(1, len(bits) + 1):
        if k < len(bits) and bits[k] == bits[start]:
            continue
        if k < len(bits) and k - start >= long_run:
            (high if bits[start] else low).append(first_edge + k * ui + delay - ui / 2)
        start = k
    if not high or not low:
        raise EchoError(f"the bits need a high and a low run of {long_run} or more before their end")
    return high, low


def ratio(main, replica, share=1.0):
    """Replica figure against the given share of the main one."""
    if not np.isfinite(main) or not np.isfinite(replica) or main == 0:
        raise EchoError("the main figure must be a number other than zero")
    return float(replica / (main * share))


def centre(time, value, start):
    """Midway between the lowest and highest value of a waveform from start on."""
    time, value = _checked(time, value)
    chosen = value[time >= start]
    if chosen.size < 2:
        raise EchoError("the waveform ends before the settled part begins")
    return float((chosen.max() + chosen.min()) / 2)


def histories(bits, indices):
    """Near-end history of each instant: the bit before it and the bit that it starts."""
    return [f"{bits[k - 1]}{bits[k]}" for k in indices]


def history_means(residuals, labels):
    """Mean residual for each history; a history with no instant is an error."""
    means = {}
    for history in HISTORIES:
        chosen = [r for r, label in zip(residuals, labels) if label == history]
        if not chosen:
            raise EchoError(f"no instant with history {history}")
        means[history] = float(np.mean(chosen))
    return means


def errors(means):
    """Timing, gain and level errors of the reference against the line, from history means.

    Each is the line minus the reference: timing is positive when the replica is late, gain
    when the line's swing is the larger, and level when the line sits above the reference.
    """
    return {
        "timing": means["01"] - means["10"],
        "gain": means["11"] - means["00"],
        "level": (means["00"] + means["11"]) / 2,
    }


def worst(residuals_by_sampler, trips=None):
    """Largest distance of line minus reference from each sampler's trip level.

    Returns the worst figure and the sampler that gave it.
    """
    if not residuals_by_sampler:
        raise EchoError("no sampler")
    best = None
    for name, residuals in residuals_by_sampler.items():
        residuals = np.asarray(residuals, dtype=float)
        if residuals.size == 0 or not np.all(np.isfinite(residuals)):
            raise EchoError(f"sampler {name} has no usable residual")
        trip = 0.0 if trips is None else trips[name]
        value = float(np.max(np.abs(residuals - trip)))
        if best is None or value > best[0]:
            best = (value, name)
    return best


class CodeSearch:
    """The code of a calibration setting whose measured error lies nearest zero.

    The error must be monotonic in the code, rising with it when `rising` is set. The first
    step goes by the expected slope in error per code, later steps by the secant through the
    two samples nearest zero, or inside the tightest pair of codes whose errors differ in
    sign. The search ends at the nearer of two adjacent codes that bracket zero, at a code
    whose error is zero, or at an end of the range when the error asks to go past it.
    """

    def __init__(self, bits, start, slope, rising):
        if bits < 1:
            raise EchoError("a code needs one bit or more")
        self.high = (1 << bits) - 1
        if not 0 <= start <= self.high:
            raise EchoError(f"start code {start} is outside 0 to {self.high}")
        if not np.isfinite(slope) or slope <= 0:
            raise EchoError("the expected slope must be a positive size in error per code")
        self.slope = float(slope)
        self.rising = bool(rising)
        self.samples = {}
        self.code = start
        self.result = None
        self.at_end = False

    @property
    def done(self):
        return self.result is not None

    def record(self, error):
        """Take the error measured at the current code and choose the next code."""
        if self.done:
            raise EchoError("the search has ended")
        error = float(error)
        if not np.isfinite(error):
            raise EchoError(f"error at code {self.code} is not a number")
        self.samples[self.code] = error
        self._advance()
        return self.code

    def _finish(self, code, at_end=False):
        self.result = self.code = code
        self.at_end = at_end

    def _advance(self):
        samples = self.samples
        codes = sorted(samples)

        # Stop on a zero or on adjacent codes of opposite sign
        for code in codes:
            if samples[code] == 0:
                return self._finish(code)
        for low, high in zip(codes, codes[1:]):
            if high == low + 1 and (samples[low] < 0) != (samples[high] < 0):
                return self._finish(low if abs(samples[low]) <= abs(samples[high]) else high)

        # Direction that brings the best sample towards zero
        best = min(codes, key=lambda code: (abs(samples[code]), code))
        upward = (samples[best] < 0) == self.rising
        if (upward and best == self.high) or (not upward and best == 0):
            return self._finish(best, at_end=True)

        # Inside the tightest bracket, when there is one
        brackets = [(low, high) for low, high in zip(codes, codes[1:])
                    if (samples[low] < 0) != (samples[high] < 0)]
        if brackets:
            low, high = min(brackets, key=lambda pair: pair[1] - pair[0])
            guess = self._secant(low, high)
            if guess is None:
                guess = (low + high) / 2
            self.code = int(min(max(round(guess), low + 1), high - 1))
            return None

        # Otherwise extrapolate, by the expected slope until there are two samples
        nearest = sorted(codes, key=lambda code: (abs(samples[code]), code))[:2]
        guess = None
        if len(nearest) == 2:
            guess = self._secant(*sorted(nearest))
            if guess is not None and (guess > best) != upward:
                guess = None
        if guess is None:
            change = abs(samples[best]) / self.slope
            guess = best + change if upward else best - change
        step = round(guess) - best
        if step == 0 or (step > 0) != upward:
            step = 1 if upward else -1
        code = int(min(max(best + step, 0), self.high))

        # Never repeat a code, which an error that is not monotonic could ask for
        while code in samples:
            code += 1 if upward else -1
            if not 0 <= code <= self.high:
                return self._finish(best, at_end=True)
        self.code = code
        return None

    def _secant(self, low, high):
        """Code at which the straight line through two samples crosses zero, or None if flat."""
        rise = self.samples[high] - self.samples[low]
        if rise == 0 or (rise > 0) != self.rising:
            return None
        return low - self.samples[low] * (high - low) / rise
