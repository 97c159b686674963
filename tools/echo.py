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


def edge_delay(time, value, level, bits, first_edge, ui):
    """Median delay of a waveform's edges behind the nominal edges of the bits it carries.

    Bit k starts at first_edge + k * ui. Every change of bit must show as exactly one crossing
    of the level, in the right sense, within half a UI after its nominal edge plus the delay.
    """
    nominal = [(first_edge + k * ui, 1 if bits[k] else -1) for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    if not nominal:
        raise EchoError("the bits hold no edge")
    times, senses = crossings(time, value, level, start=first_edge)
    if len(times) != len(nominal):
        raise EchoError(f"{len(times)} crossings for {len(nominal)} edges")
    for (_, sense), seen in zip(nominal, senses):
        if sense != seen:
            raise EchoError("a crossing has the wrong sense")
    return float(np.median([seen - when for (when, _), seen in zip(nominal, times)]))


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
