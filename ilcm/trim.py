"""Production trim and the DCO's frequency against DAC current"""

import math

TRIM_OFFSET = 6
BASE_UNITS = 384
REFERENCE_HZ = 100e6
MID_CODE = 128


def units(trim, code):
    """DAC current in trim-scaled units: (6 + TRIM) (384 + code)."""
    if not 0 <= trim <= 15 or not 0 <= code <= 255:
        raise ValueError(f"trim {trim} or code {code} out of range")
    return (TRIM_OFFSET + trim) * (BASE_UNITS + code)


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


def target_code(curve, trim, mult):
    """The code, as a real number, at which the DCO runs at mult times the reference."""
    return curve.units_for(mult * REFERENCE_HZ) / (TRIM_OFFSET + trim) - BASE_UNITS


def nearest_code(curve, trim, mult):
    """The whole code whose frequency lies nearest the target."""
    goal = mult * REFERENCE_HZ
    low = max(0, min(255, math.floor(target_code(curve, trim, mult))))
    high = min(255, low + 1)
    return min((low, high), key=lambda code: abs(curve.frequency(units(trim, code)) - goal))


def choose_trim(curve, mult):
    """The TRIM whose target code lies nearest mid-range."""
    return min(range(16), key=lambda trim: abs(target_code(curve, trim, mult) - MID_CODE))
