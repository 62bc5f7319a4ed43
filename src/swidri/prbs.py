"""PRBS7 data rate of the study's drivers: the pattern, the mux streams, the bit judge and the rate search."""

import math
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

LENGTH = 127
PAIRS_PER_LINE = 6


class PrbsError(Exception):
    pass


@dataclass(frozen=True)
class Verdict:
    verdicts: tuple   # True where the bit passed
    margins: tuple    # V past VDD/2 on the expected side, negative where the bit failed
    failing: tuple

    @property
    def passed(self):
        return not self.failing


@dataclass(frozen=True)
class Latency:
    mean: float
    rising: float
    falling: float


@dataclass(frozen=True)
class Step:
    rate: float
    passed: bool


@dataclass(frozen=True)
class Search:
    rate: float | None      # highest passing rate, None unless found
    status: str             # "found", "below" or "above"
    bracket: tuple | None   # (passing, failing) rates at the end of a found search
    steps: tuple
    record: object          # run's record at the last passing rate, None if none passed


# Checks
def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise PrbsError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise PrbsError(f"{name} is not finite: {value}")
    return float(value)


def _positive(**values):
    for name, value in values.items():
        if _number(name, value) <= 0:
            raise PrbsError(f"{name} must be positive, got {value}")


def _sense(inverting):
    if not isinstance(inverting, (bool, np.bool_)):
        raise PrbsError(f"inverting must be True or False, got {inverting!r}")
    return bool(inverting)


def _bits(bits):
    bits = list(bits)
    if not bits:
        raise PrbsError("no bits given")
    wrong = [bit for bit in bits if bit not in (0, 1)]
    if wrong:
        raise PrbsError(f"bits must be 0 or 1, got {wrong[0]!r}")
    return [int(bit) for bit in bits]


def _waveform(time, out):
    try:
        time = np.asarray(time, dtype=float)
        out = np.asarray(out, dtype=float)
    except (TypeError, ValueError) as error:
        raise PrbsError(f"the waveform is not numeric: {error}") from None
    if time.ndim != 1 or out.ndim != 1:
        raise PrbsError(f"time and OUT must be 1-D, got shapes {time.shape} and {out.shape}")
    if time.size == 0 or out.size == 0:
        raise PrbsError("the waveform is empty")
    if time.size != out.size:
        raise PrbsError(f"the waveform has {time.size} times but {out.size} OUT values")
    if time.size < 2:
        raise PrbsError("the waveform has a single sample")
    for name, values in (("time", time), ("OUT", out)):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise PrbsError(f"{name} is {values[bad[0]]} at sample {bad[0]}")
    backwards = np.flatnonzero(np.diff(time) <= 0)
    if backwards.size:
        index = backwards[0]
        raise PrbsError(f"time does not increase at sample {index + 1}: {time[index]:.6g} s "
                        f"then {time[index + 1]:.6g} s")
    return time, out


def _covers(time, start, stop, what):
    if time[0] > start:
        raise PrbsError(f"{what} starts at {time[0] * 1e12:.1f} ps, after its first window opens "
                        f"at {start * 1e12:.1f} ps")
    if time[-1] < stop:
        raise PrbsError(f"{what} ends at {time[-1] * 1e12:.1f} ps, before its last window closes "
                        f"at {stop * 1e12:.1f} ps, so the waveform is truncated")


# Pattern
def prbs7(count=LENGTH):
    """The first count bits of x^7 + x^6 + 1 from the all-ones seed."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise PrbsError(f"count must be a whole number, got {count!r}")
    bits = [1] * 7
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return bits[:count]


def split(bits):
    """(A0, A1): the even bits and the odd bits."""
    bits = _bits(bits)
    return bits[0::2], bits[1::2]


# Sources at the mux
def _stream(changes, edge):
    """Points of a level that takes each value at its time, ramping over edge."""
    (_, level), *rest = changes
    points = [(0.0, level)]
    for time, value in rest:
        if value != level:
            points += [(time, level), (time + edge, value)]
            level = value
    return tuple(points)


def sources(bits, period, edge, select_a0=0, skew=0.0):
    """{"A0", "A1", "S"}: (time, level) points at the mux inputs, levels 0 and 1.

    A0 takes bit 2j at (2j - 1) T and A1 bit 2j + 1 at 2j T, each held for 2 T, and S selects A0
    for even k and A1 for odd k, changing at every k T. Each change ramps over edge."""
    bits = _bits(bits)
    if len(bits) < 2:
        raise PrbsError("the streams need at least 2 bits")
    _positive(period=period, edge=edge)
    if _number("skew", skew) < 0:
        raise PrbsError(f"skew must not be negative, got {skew}")
    if select_a0 not in (0, 1):
        raise PrbsError(f"select_a0 is the S level that selects A0, 0 or 1, got {select_a0!r}")

    # A data input must settle before S selects it again
    if skew + edge > period:
        raise PrbsError(f"skew {skew * 1e12:.1f} ps and edge {edge * 1e12:.1f} ps do not fit in "
                        f"the period of {period * 1e12:.1f} ps")

    # The data edges sit on the S edge that deselects them. Where S reaches the mux later than
    # the data, the old input changes while still selected, and skew moves the data edges later.
    even, odd = split(bits)
    a0 = [((2 * j - 1) * period + skew, bit) for j, bit in enumerate(even)]
    a1 = [(2 * j * period + skew, bit) for j, bit in enumerate(odd)]
    select = [(k * period, select_a0 if k % 2 == 0 else 1 - select_a0) for k in range(len(bits))]
    return {"A0": _stream(a0, edge), "A1": _stream(a1, edge), "S": _stream(select, edge)}


def pwl(name, node, points, vdd="{vdd}", inverted=False):
    """An ngspice PWL source on node, level 1 written as vdd (a number or an expression)."""
    if not points:
        raise PrbsError(f"v{name} has no points")
    if not isinstance(vdd, str):
        _positive(vdd=vdd)
        vdd = f"{vdd:g}"
    inverted = _sense(inverted)
    pairs = []
    last = -math.inf
    for time, level in points:
        if _number(f"a time of v{name}", time) <= last:
            raise PrbsError(f"v{name}: time {time:.6g} s does not follow {last:.6g} s")
        if level not in (0, 1):
            raise PrbsError(f"v{name}: level {level!r} at {time:.6g} s is neither 0 nor 1")
        last = time
        pairs.append(f"{time:.9g} {vdd if level != inverted else 0}")
    lines = [" ".join(pairs[index:index + PAIRS_PER_LINE]) for index in range(0, len(pairs), PAIRS_PER_LINE)]
    return f"v{name} {node} 0 pwl(" + "\n+ ".join(lines) + ")"


# Judge
def judge(time, out, bits, period, latency, vdd, inverting):
    """Verdict of every bit: OUT reaches its side of VDD/2 somewhere in k T + L to (k + 1) T + L (DR21)."""
    time, out = _waveform(time, out)
    bits = _bits(bits)
    _positive(period=period, vdd=vdd)
    if _number("latency", latency) < 0:
        raise PrbsError(f"latency must not be negative, got {latency}")
    inverting = _sense(inverting)
    _covers(time, latency, len(bits) * period + latency, "the PRBS7 run")

    # Window extremes, the window edges interpolated
    half = vdd / 2
    margins = []
    for k, bit in enumerate(bits):
        start = k * period + latency
        stop = start + period
        inside = out[np.searchsorted(time, start, "right"):np.searchsorted(time, stop, "left")]
        levels = np.concatenate((np.interp((start, stop), time, out), inside))
        high = bool(bit) != inverting
        margins.append(float(levels.max() - half if high else half - levels.min()))

    verdicts = tuple(margin >= 0 for margin in margins)
    failing = tuple(k for k, passed in enumerate(verdicts) if not passed)
    return Verdict(verdicts=verdicts, margins=tuple(margins), failing=failing)


# Latency
def _crossings(time, out, level, rising):
    above = out >= level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    before, after = out[index], out[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def latency(time, out, bits, period, vdd, inverting):
    """Latency of OUT's VDD/2 crossings from the bit boundaries, rising and falling apart (DR22).

    Run on the first 16 bits of the pattern at a quarter of the rate of (8). Each crossing must
    come before the next boundary of the same direction, or it answers that boundary instead."""
    time, out = _waveform(time, out)
    bits = _bits(bits)
    _positive(period=period, vdd=vdd)
    inverting = _sense(inverting)
    _covers(time, 0.0, len(bits) * period, "the latency run")

    # Boundaries where OUT should move
    expected = [bool(bit) != inverting for bit in bits]
    boundaries = {"rise": [], "fall": []}
    for k in range(1, len(bits)):
        if expected[k] != expected[k - 1]:
            boundaries["rise" if expected[k] else "fall"].append(k)
    for edge, found in boundaries.items():
        if not found:
            raise PrbsError(f"the bits give OUT no {edge}, and the latency needs both edges")

    # First crossing after each boundary
    means = {}
    for edge, found in boundaries.items():
        crossings = _crossings(time, out, vdd / 2, edge == "rise")
        delays = []
        for k, following in zip(found, found[1:] + [None]):
            start = k * period
            stop = following * period if following is not None else math.inf
            after = crossings[(crossings >= start) & (crossings < stop)]
            if not after.size:
                raise PrbsError(f"OUT does not {edge} through VDD/2 after the boundary of bit {k} "
                                f"at {start * 1e12:.1f} ps")
            delays.append(after[0] - start)
        means[edge] = float(np.mean(delays))
    return Latency(mean=(means["rise"] + means["fall"]) / 2, rising=means["rise"], falling=means["fall"])


# Rate search
def _passed(record, rate):
    passed = record.get("passed") if isinstance(record, Mapping) else getattr(record, "passed", None)
    if not isinstance(passed, (bool, np.bool_)):
        raise PrbsError(f"the run at {rate:.6g} returned no boolean passed, got {passed!r}")
    return bool(passed)


def search(run, low, high, tolerance=0.02, max_steps=12, bracket=None):
    """Highest rate in low to high at which run(rate) passes, bisected geometrically to tolerance.

    Both ends of the range, or of a starting bracket, are run first. A range that fails at its low
    end is "below" and one that passes at its high end is "above", and neither has a rate (DR25)."""
    _positive(low=low, high=high, tolerance=tolerance)
    if low >= high:
        raise PrbsError(f"low {low:.6g} is not below high {high:.6g}")
    if isinstance(max_steps, bool) or not isinstance(max_steps, int) or max_steps < 2:
        raise PrbsError(f"max_steps must be a whole number of at least 2 runs, got {max_steps!r}")
    if bracket is not None:
        if len(bracket) != 2:
            raise PrbsError(f"bracket must be a (low, high) pair, got {bracket!r}")
        _positive(bracket_low=bracket[0], bracket_high=bracket[1])
        if not low <= bracket[0] < bracket[1] <= high:
            raise PrbsError(f"bracket {bracket[0]:.6g} to {bracket[1]:.6g} is not inside "
                            f"{low:.6g} to {high:.6g}")

    steps = []
    last = None

    def attempt(rate, lower, upper):
        nonlocal last
        if len(steps) == max_steps:
            raise PrbsError(f"max_steps {max_steps} used up with the rate still between "
                            f"{lower:.6g} and {upper:.6g}")
        record = run(rate)
        passed = _passed(record, rate)
        steps.append(Step(rate=rate, passed=passed))
        if passed:
            last = record
        return passed

    def ended(status):
        return Search(rate=None, status=status, bracket=None, steps=tuple(steps), record=last)

    # Both ends first
    lower, upper = (low, high) if bracket is None else (float(bracket[0]), float(bracket[1]))
    lower_passed = attempt(lower, low, high)
    upper_passed = attempt(upper, low, high)
    if upper_passed and not lower_passed:
        raise PrbsError(f"the run passes at {upper:.6g} but fails at {lower:.6g}")

    # A starting bracket that missed is widened to the range end beyond it
    if not lower_passed:
        if lower == low:
            return ended("below")
        lower, upper = low, lower
        if not attempt(lower, low, upper):
            return ended("below")
    elif upper_passed:
        if upper == high:
            return ended("above")
        lower, upper = upper, high
        if attempt(upper, lower, high):
            return ended("above")

    # Geometric bisection
    while upper / lower > 1 + tolerance:
        middle = math.sqrt(lower * upper)
        if attempt(middle, lower, upper):
            lower = middle
        else:
            upper = middle
    return Search(rate=lower, status="found", bracket=(lower, upper), steps=tuple(steps), record=last)
