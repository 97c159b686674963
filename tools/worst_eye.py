# Worst-case eye from measured parts
import math

import numpy as np

CLASSES = ("transition", "steady")
MIN_PER_HISTORY = 4
MAX_CONDITION = 100.0


class PartError(ValueError):
    pass


def part(name, values, length=None):
    """A measured part as a float array. A missing, empty, garbled or misshapen part fails."""
    if values is None:
        raise PartError(f"the {name} part is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise PartError(f"the {name} part is not numeric: {error}") from error
    if array.ndim != 1 or array.size == 0:
        raise PartError(f"the {name} part is empty or not one-dimensional")
    if length is not None and array.size != length:
        raise PartError(f"the {name} part holds {array.size} values where {length} are needed")
    if not np.all(np.isfinite(array)):
        raise PartError(f"the {name} part holds a value that is not a number")
    return array


def phase(times, origin, ui):
    """Circular mean of the times' phase after origin, in [0, ui), and the largest distance from it."""
    times = part("instant", times)
    angle = 2 * np.pi * (times - origin) / ui
    mean = float((np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * np.pi) * ui) % ui)
    spread = float(np.abs((times - origin - mean + ui / 2) % ui - ui / 2).max())
    return mean, spread


class Step:
    """One source's step response at the victim's near pad, from a passive run.

    The source sits at its low level until `start` and then ramps to its high level exactly
    as a bit edge of the same source does, so the response of one bipolar bit is half the
    step less half the step one UI later.
    """

    def __init__(self, name, time, wave, start, ui, flat=0.2e-3):
        self.name = name
        self.time = part(f"{name} step time", time)
        self.wave = part(f"{name} step", wave, self.time.size)
        if np.any(np.diff(self.time) <= 0):
            raise PartError(f"the {name} step's time does not rise")
        self.start, self.ui = start, ui
        before = self.wave[self.time <= start]
        after = self.wave[self.time >= self.time[-1] - ui]
        if before.size < 2 or after.size < 2:
            raise PartError(f"the {name} step run does not cover the step and a UI of settling")
        if np.ptp(before) > flat or np.ptp(after) > flat:
            raise PartError(f"the {name} step is not flat before its edge ({np.ptp(before) * 1e3:.2f} mV) "
                            f"or at its end ({np.ptp(after) * 1e3:.2f} mV)")
        self.low, self.high = float(before.mean()), float(after.mean())
        self.mid = (self.low + self.high) / 2
        self.length = self.time[-1] - start

    def rise(self, delay):
        """Step above its low level at `delay` after the edge starts; zero before it."""
        delay = np.asarray(delay, dtype=float)
        if np.any(delay > self.length):
            raise PartError(f"the {self.name} step run ends {self.length * 1e12:.0f} ps after its edge, "
                            f"short of {delay.max() * 1e12:.0f} ps")
        return np.where(delay <= 0, 0.0, np.interp(self.start + np.maximum(delay, 0.0), self.time, self.wave)
                        - self.low)

    def pulse(self, delay):
        return (self.rise(delay) - self.rise(np.asarray(delay, dtype=float) - self.ui)) / 2

    def taps(self, delay, count, first=-2):
        """Pulses of the bits m UI before a bit, m from first to count - 1, at `delay` into that bit.

        Negative m are later bits, which reach the instant only when the delay runs past the
        bit's own slot.
        """
        shifts = np.arange(first, count)
        return shifts, self.pulse(delay + shifts * self.ui)

    def superpose(self, bits, start, instants):
        """The part at each instant about the mid level: every bit's bipolar pulse, summed.

        Bit k starts at start + k*UI. The source holds its first bit before it and its last
        bit after the end, as the bench's sources do.
        """
        instants = part(f"{self.name} instant", instants)
        bits = part(f"{self.name} bit", bits)
        index = np.floor((instants - start) / self.ui).astype(int)
        if index.min() < 0 or index.max() >= bits.size:
            raise PartError(f"the {self.name} bits do not cover every instant")
        total = np.zeros(instants.size)
        for shift in range(-2, int(math.ceil(self.length / self.ui)) - 1):
            sign = 2.0 * bits[np.clip(index - shift, 0, bits.size - 1)] - 1.0
            total += sign * self.pulse(instants - start - (index - shift) * self.ui)
        return total


def peak(taps, shifts, main_shift=None):
    """Main cursor, the sum of every other tap's magnitude, and the main cursor's shift.

    Without main_shift the largest tap is the main cursor, and it must raise the line.
    """
    taps = part("pulse tap", taps)
    shifts = list(shifts)
    index = int(np.argmax(taps)) if main_shift is None else shifts.index(main_shift)
    if main_shift is None and taps[index] <= 0:
        raise PartError("no tap of the pulse raises the line")
    return float(taps[index]), float(np.abs(np.delete(taps, index)).sum()), shifts[index]


def histories(bits, start, instants, ui, length):
    """History of each instant's own bits and its class.

    The own transition nearest the instant lies between bits k - 1 and k, where bit k starts
    at start + k*ui. The history is bits k - length + 1 to k, and the instant is on a
    transition when bits k - 1 and k differ.
    """
    instants = part("instant", instants)
    if length < 2:
        raise PartError("a history needs both bits about the transition")
    index = np.rint((instants - start) / ui).astype(int)
    if index.min() - length + 1 < 0 or index.max() >= len(bits):
        raise PartError("the own bits do not cover every instant's history")
    labels = ["".join(str(int(bits[k])) for k in range(i - length + 1, i + 1)) for i in index]
    return labels, np.array([label[-2] != label[-1] for label in labels])


def fit(values, far, crosstalk, transition, labels, minimum=MIN_PER_HISTORY):
    """Far gain on transition and steady own bits, and own echo by history, by least squares.

    values = gain[class] * (far + crosstalk) + echo[history] at each instant, where far and
    crosstalk are the passive runs' parts about their quiet levels. The crosstalk reaches the
    near pad through the same termination as the far end's signal, so it takes the same gain.
    The covariance takes each history's own residual spread.
    """
    values = part("line minus reference", values)
    count = values.size
    incoming = part("far", far, count) + part("crosstalk", crosstalk, count)
    transition = np.asarray(transition, dtype=bool)
    if transition.shape != (count,) or len(labels) != count:
        raise PartError("the classes and histories must give one entry per instant")
    known = sorted(set(labels))
    classes = {}
    for label in known:
        chosen = transition[[k for k, given in enumerate(labels) if given == label]]
        if chosen.min() != chosen.max():
            raise PartError(f"history {label} falls in both classes")
        classes[label] = CLASSES[0] if chosen[0] else CLASSES[1]
    sizes = {label: labels.count(label) for label in known}
    if min(sizes.values()) < minimum:
        small = min(sizes, key=sizes.get)
        raise PartError(f"history {small} holds {sizes[small]} instants, fewer than {minimum}")
    for name in CLASSES:
        if name not in classes.values():
            raise PartError(f"no instant falls in the {name} class")

    # Build the design matrix, two gains and then one echo level per history
    matrix = np.zeros((count, 2 + len(known)))
    matrix[:, 0] = np.where(transition, incoming, 0.0)
    matrix[:, 1] = np.where(transition, 0.0, incoming)
    column = {label: 2 + k for k, label in enumerate(known)}
    for row, label in enumerate(labels):
        matrix[row, column[label]] = 1.0
    scaled = matrix / np.linalg.norm(matrix, axis=0)
    singular = np.linalg.svd(scaled, compute_uv=False)
    condition = singular[0] / singular[-1] if singular[-1] > 0 else math.inf
    if condition > MAX_CONDITION:
        raise PartError(f"the parts fit is ill-conditioned (condition {condition:.3g})")
    solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
    residual = values - matrix @ solution

    # Weigh the covariance by the spread inside each history
    spread = {}
    weights = np.zeros(count)
    for label in known:
        rows = np.array([given == label for given in labels])
        spread[label] = float(np.sqrt((residual[rows] ** 2).sum() / (sizes[label] - 1)))
        weights[rows] = spread[label] ** 2
    inverse = np.linalg.inv(matrix.T @ matrix)
    covariance = inverse @ (matrix.T * weights) @ matrix @ inverse
    return {"gains": {CLASSES[0]: float(solution[0]), CLASSES[1]: float(solution[1])},
            "echo": {label: float(solution[column[label]]) for label in known},
            "classes": classes, "sizes": sizes, "spread": spread, "column": column,
            "covariance": covariance, "condition": condition,
            "rms": float(np.sqrt(np.mean(residual ** 2))), "largest": float(np.abs(residual).max())}


def levels(result, main, isi, crosstalk, trip):
    """Lowest one and highest zero about the trip level, worst over both classes.

    In each class the far part gives gain * (main - ISI - crosstalk) and the echo its lowest
    (for ones) or highest (for zeros) history mean in that class. The ones' lowest and the
    zeros' highest are then taken over the classes. The noise is the standard error of the
    level that sets the height, doubled as the height is.
    """
    opening = main - isi - crosstalk
    sides = {}
    for name in CLASSES:
        labels = [label for label, given in result["classes"].items() if given == name]
        low = min(labels, key=lambda label: result["echo"][label])
        high = max(labels, key=lambda label: result["echo"][label])
        gain = result["gains"][name]
        sides[name] = {"one": gain * opening + result["echo"][low] - trip, "low": low,
                       "zero": -gain * opening + result["echo"][high] - trip, "high": high}
    one_class = min(CLASSES, key=lambda name: sides[name]["one"])
    zero_class = max(CLASSES, key=lambda name: sides[name]["zero"])
    one, zero = sides[one_class]["one"], sides[zero_class]["zero"]

    # Take each worst level's standard error from the covariance
    def error(name, label, sign):
        vector = np.zeros(result["covariance"].shape[0])
        vector[CLASSES.index(name)] = sign * opening
        vector[result["column"][label]] = 1.0
        return float(math.sqrt(max(vector @ result["covariance"] @ vector, 0.0)))

    one_error = error(one_class, sides[one_class]["low"], 1.0)
    zero_error = error(zero_class, sides[zero_class]["high"], -1.0)
    limited_by_one = one <= -zero
    return {"one": one, "zero": zero, "height": 2 * min(one, -zero), "sides": sides,
            "one_class": one_class, "zero_class": zero_class,
            "noise": 2 * (one_error if limited_by_one else zero_error)}


def widths(opened, step):
    """Width of the widest run of open offsets, and the centred width about the middle offset.

    `opened` holds one flag for each offset from -n to n steps. A run of k open offsets spans
    k - 1 steps. The centred width is twice the distance from the middle offset to the last
    open offset before the nearer closed one, and zero when the middle offset is closed.
    """
    opened = [bool(flag) for flag in opened]
    if len(opened) % 2 != 1:
        raise PartError("the offsets must run symmetrically about the instants")
    middle = len(opened) // 2
    run, best = 0, 0
    for flag in opened:
        run = run + 1 if flag else 0
        best = max(best, run)
    later = next((k for k in range(middle + 1) if not opened[middle + k]), middle + 1)
    earlier = next((k for k in range(middle + 1) if not opened[middle - k]), middle + 1)
    centred = 2 * (min(later, earlier) - 1) * step if opened[middle] else 0.0
    return max(best - 1, 0) * step, centred
