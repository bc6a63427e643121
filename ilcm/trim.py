"""Production trim and the DCO's frequency against DAC current"""

import math

TRIM_OFFSET = 5.5
BASE_UNITS = 384
REFERENCE_HZ = 100e6
MID_CODE = 128


def units(trim, code):
    """DAC current in trim-scaled units: (5.5 + TRIM) (384 + code)."""
    if not 0 <= trim <= 15 or not 0 <= code <= 255:
        raise ValueError(f"trim {trim} or code {code} out of range")
    return (TRIM_OFFSET + trim) * (BASE_UNITS + code)


def ranked(codes):
    """Trims from {trim: search code, or None after ERR}, nearest mid-code first, the lower trim first on a tie."""
    if not codes:
        raise ValueError("no trim to choose from")
    for trim, code in codes.items():
        if not 0 <= trim <= 15 or code is not None and not 0 <= code <= 255:
            raise ValueError(f"trim {trim} or code {code} out of range")
    return sorted(codes, key=lambda trim: (codes[trim] is None, abs((codes[trim] or 0) - MID_CODE), trim))


def choose(codes):
    """The production trim: the one whose search code lies nearest mid-code, from {trim: code or None}."""
    best = ranked(codes)[0]
    if codes[best] is None:
        raise ValueError("every trim's search ends with ERR")
    return best


def nearest_code(low, low_hz, high_hz, goal_hz):
    """Of codes low and low + 1, the one whose frequency lies nearest goal_hz, the lower one on a tie."""
    if not 0 <= low < 255:
        raise ValueError(f"code {low} has no code above it")
    if not 0 < low_hz < high_hz or not goal_hz > 0:
        raise ValueError(f"frequencies {low_hz!r} and {high_hz!r} do not rise, or the goal {goal_hz!r} is not positive")
    return low if abs(goal_hz - low_hz) <= abs(high_hz - goal_hz) else low + 1


class Curve:
    """Frequency against DAC units, interpolated in log-log between measured points."""

    def __init__(self, points):
        points = sorted((float(x), float(f)) for x, f in points)
        if len(points) < 2:
            raise ValueError("a curve needs two points or more")
        for (x0, f0), (x1, f1) in zip(points, points[1:]):
            if not (x1 > x0 > 0 and f1 > f0 > 0):
                raise ValueError(f"frequency does not rise with current between {x0:g} and {x1:g}")
        self.points = points

    def _segment(self, index):
        (x0, f0), (x1, f1) = self.points[index], self.points[index + 1]
        slope = math.log(f1 / f0) / math.log(x1 / x0)
        return x0, f0, slope

    def frequency(self, x):
        xs = [point[0] for point in self.points]
        index = min(max(sum(value <= x for value in xs) - 1, 0), len(xs) - 2)
        x0, f0, slope = self._segment(index)
        return f0 * (x / x0) ** slope

    def units_for(self, frequency):
        fs = [point[1] for point in self.points]
        index = min(max(sum(value <= frequency for value in fs) - 1, 0), len(fs) - 2)
        x0, f0, slope = self._segment(index)
        return x0 * (frequency / f0) ** (1 / slope)
