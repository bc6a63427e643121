"""DCO frequency against code, from block runs at one corner"""

import math

import numpy as np

from . import runs, search, trim

REFERENCE_HZ = 100e6
SEARCH_WINDOW = 2

# Points from below N = 8 to above N = 16 at tt, kept off the extreme currents, where vbp settles slowest
SPAN_POINTS = ((1, 64), (5, 128), (10, 128), (12, 160))
REFINE_ROUNDS = 3
REFINE_STEP = 2


class ModelError(ValueError):
    pass


class Dac:
    """DAC current I(trim, code, v), piecewise linear in the output voltage v between held sweeps."""

    def __init__(self, volts, tables):
        volts = [float(value) for value in volts]
        try:
            tables = np.asarray(tables, dtype=float)
        except ValueError:
            raise ModelError("the DAC tables differ in shape") from None
        if len(volts) < 2 or tables.shape != (len(volts), 16, 256):
            raise ModelError("the DAC needs a table of 16 trims and 256 codes at each of two held voltages or more")
        if any(high <= low for low, high in zip(volts, volts[1:])):
            raise ModelError(f"DAC sweeps held at {volts} V, not in rising order")
        swept = [trim_value for trim_value in range(16) if not np.all(np.isnan(tables[:, trim_value]))]
        if not swept or not np.all(np.isfinite(tables[:, swept])) or np.any(tables[:, swept] <= 0):
            raise ModelError("a swept trim lacks a positive current at some code")
        self.volts = volts
        self.tables = tables
        self.swept = set(swept)

    def current(self, trim_value, code, volts):
        trim.units(trim_value, code)
        if trim_value not in self.swept:
            raise ModelError(f"trim {trim_value} was not swept")
        index = min(max(int(np.searchsorted(self.volts, volts)) - 1, 0), len(self.volts) - 2)
        low, high = self.tables[index:index + 2, trim_value, code]
        share = (volts - self.volts[index]) / (self.volts[index + 1] - self.volts[index])
        return float(low + share * (high - low))


class Ring:
    """The loaded ring's frequency and vring against its supply current, from block runs."""

    def __init__(self, points):
        points = sorted((float(current), float(volts), float(frequency)) for current, volts, frequency in points)
        if len(points) < 2:
            raise ModelError("the ring needs two runs or more")
        if any(not all(map(math.isfinite, point)) or min(point) <= 0 for point in points):
            raise ModelError("a ring run has a current, vring or frequency that is not positive")
        try:
            self.curve = trim.Curve((current, frequency) for current, _, frequency in points)
        except ValueError as error:
            raise ModelError(str(error)) from None
        self.points = points

    def frequency(self, current):
        return self.curve.frequency(current)

    def volts(self, current):
        """vring at current, linear between runs and along the end segments outside them."""
        currents = [point[0] for point in self.points]
        index = min(max(int(np.searchsorted(currents, current)) - 1, 0), len(currents) - 2)
        (i0, v0, _), (i1, v1, _) = self.points[index], self.points[index + 1]
        return v0 + (current - i0) * (v1 - v0) / (i1 - i0)


class Model:
    """f(trim, code) = f_ring(I), where I = I_dac(trim, code, v_ring(I))."""

    def __init__(self, dac, ring):
        self.dac = dac
        self.ring = ring

    def current(self, trim_value, code):
        # Solve I = I_dac(v_ring(I)) by bisection, since the DAC's output conductance can be large in triode
        start = self.dac.current(trim_value, code, self.ring.volts(self.ring.points[0][0]))
        low, high = 0.2 * start, 5 * start
        excess = lambda current: self.dac.current(trim_value, code, self.ring.volts(current)) - current  # noqa: E731
        if not excess(low) > 0 > excess(high):
            raise ModelError(f"no operating point of the DAC and ring at trim {trim_value}, code {code}")
        for _ in range(100):
            middle = (low + high) / 2
            if excess(middle) > 0:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def frequency(self, trim_value, code):
        return self.ring.frequency(self.current(trim_value, code))

    def volts(self, trim_value, code):
        return self.ring.volts(self.current(trim_value, code))

    def error(self, trim_value, code, mult):
        """Free-running error against mult times the reference, positive when fast."""
        return self.frequency(trim_value, code) / (mult * REFERENCE_HZ) - 1

    def search(self, mult, trim_value, win=SEARCH_WINDOW):
        return search.search(lambda code: self.frequency(trim_value, code), mult, win)

    def search_code(self, mult, trim_value, win=SEARCH_WINDOW):
        """Final code of the controller's search on this model; ERR or a code outside 0..255 fails."""
        result = self.search(mult, trim_value, win)
        if result.err:
            raise ModelError(f"the search for N = {mult} at trim {trim_value} ended on code {result.code} with ERR")
        return result.code

    def choose_trim(self, mult):
        """The production trim: the TRIM whose search code lies nearest mid-code."""
        codes = {trim_value: self.search(mult, trim_value).code for trim_value in range(16)}
        return min(codes, key=lambda trim_value: (abs(codes[trim_value] - trim.MID_CODE), trim_value))


def ring_points(dac, runs_found):
    """(current, vring, frequency) of each block run, its current read from the DAC at the vring it ran at."""
    return [(dac.current(trim_value, code, volts), volts, frequency)
            for (trim_value, code), (frequency, volts) in runs_found.items()]


class Corner:
    """A model that runs its own block simulations at one supply and temperature, and grows as it is refined.

    The DAC is swept at the vring of each of the first runs, over trims (by default the trims of those runs).
    """

    def __init__(self, name, vdd=None, temp=None, trims=None):
        self.name = name
        self.trims = trims
        self.vdd, self.temp = vdd, temp
        self.supply = runs.corner()["vdd"] if vdd is None else vdd
        self.found = {}
        self.dac = None
        self.first = set()
        self.model = None

    def guess(self, trim_value, code):
        if self.model is None:
            return min(0.95, self.supply - 0.2)
        return self.model.volts(trim_value, code)

    def add(self, points):
        """Run the (trim, code) points not run yet and rebuild the model from the first runs and these."""
        todo = sorted({point for point in points if point not in self.found})
        if todo:
            print(f"  {self.name}: block runs at {', '.join(f'trim {t} code {c}' for t, c in todo)}", flush=True)
            label = f"{self.name}_runs{len(self.found)}"
            start = [(t, c, self.guess(t, c)) for t, c in todo]
            self.found.update(runs.block_runs(label, start, self.vdd, self.temp))
        if self.dac is None:
            holds = sorted({round(value, 3) for _, value in self.found.values()})
            if len(holds) < 2:
                holds = [holds[0] - 0.01, holds[0] + 0.01]
            trims = sorted({trim_value for trim_value, _ in self.found} | set(self.trims or ()))
            self.dac = Dac(holds, runs.dac_currents(f"{self.name}_dac", holds, trims, self.vdd, self.temp))
            self.first = set(self.found)
        used = {point: self.found[point] for point in self.first | set(points)}
        self.model = Model(self.dac, Ring(ring_points(self.dac, used)))
        return self.model

    def refined_code(self, mult, trim_value, win=SEARCH_WINDOW):
        """The search code, once it lies between the last pair of codes run on either side of it.

        Only the last pair of codes joins the first runs. Within about 0.1% of a multiple of REF the pulse
        generator's load on vring pulls the ring towards it, so runs one code apart there need not rise with
        current, and the pair is taken REFINE_STEP codes away from the search code on either side.
        """
        code = self.model.search_code(mult, trim_value, win)
        for _ in range(REFINE_ROUNDS):
            low, high = max(code - REFINE_STEP, 0), min(code + REFINE_STEP, 255)
            self.add([(trim_value, low), (trim_value, high)])
            code = self.model.search_code(mult, trim_value, win)
            if low < code < high:
                break
        else:
            raise ModelError(f"the search code for N = {mult} still moves after {REFINE_ROUNDS} refinements")
        print(f"  {self.name}: search code {code} for N = {mult} at trim {trim_value}, "
              f"{self.model.error(trim_value, code, mult) * 100:+.4f}% at that code", flush=True)
        return code


PRODUCTION = {"vdd": 1.2, "temp": 27}


def production(mult):
    """Production trim for mult at 27 C and 1.2 V on this corner's process, and the model that chose it."""
    here = runs.corner()
    model = Corner("production", **{key: None if here[key] == value else value for key, value in PRODUCTION.items()},
                   trims=range(16))
    model.add(SPAN_POINTS)
    chosen = model.model.choose_trim(mult)
    print(f"  production trim for N = {mult}: {chosen}", flush=True)
    return chosen, model


def bench_setup(mult, win=SEARCH_WINDOW):
    """Trim, search code, vring and predicted error for a bench at its own corner, from the model."""
    chosen, made = production(mult)
    if made.vdd is not None or made.temp is not None:
        made = Corner("corner")
        made.add([(chosen, code) for code in (16, 128, 239)])
    code = made.refined_code(mult, chosen, win)
    return chosen, code, made.model.volts(chosen, code), made.model.error(chosen, code, mult)
