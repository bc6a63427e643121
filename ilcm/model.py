"""DCO frequency against code at one corner"""

import math
import os
import re
from dataclasses import dataclass

import numpy as np

from . import measure, runs, search, spice, trim

SEARCH_WINDOW = 2
SOLVE_STEPS = 60


class ModelError(ValueError):
    pass


class Dac:
    """DAC current I(code, v) at one trim, linear in the held vring v between swept points."""

    def __init__(self, volts, currents):
        volts = np.asarray(volts, dtype=float)
        try:
            currents = np.asarray(currents, dtype=float)
        except ValueError:
            raise ModelError("the DAC table is ragged") from None
        if volts.ndim != 1 or volts.size < 2 or currents.shape != (256, volts.size):
            raise ModelError("the DAC needs a current for each of 256 codes at two held vring values or more")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(currents))):
            raise ModelError("the DAC table holds a value that is not finite")
        if np.any(np.diff(volts) <= 0):
            raise ModelError("the held vring values do not rise")
        if np.any(currents <= 0):
            raise ModelError("the DAC gives no positive current at some code")
        if np.any(np.diff(currents, axis=0) <= 0):
            raise ModelError("the DAC current does not rise with the code at every vring")
        self.volts = volts
        self.currents = currents

    def current(self, code, volts):
        if not 0 <= code <= 255:
            raise ModelError(f"code {code} out of range")
        if not self.volts[0] <= volts <= self.volts[-1]:
            raise ModelError(f"vring {volts:.4f} V lies outside the swept {self.volts[0]:g} to {self.volts[-1]:g} V")
        return float(np.interp(volts, self.volts, self.currents[code]))


@dataclass
class RingRun:
    current: float
    volts: float
    frequency: float
    drift: float


class Ring:
    """The loaded ring's frequency and mean vring against the current fed into vring.

    The frequency is interpolated in log-log and vring linearly, each along its end segments outside the runs.
    """

    def __init__(self, runs):
        points = sorted((float(run.current), float(run.volts), float(run.frequency)) for run in runs)
        if len(points) < 2:
            raise ModelError("the ring needs two runs or more")
        if any(not all(map(math.isfinite, point)) or min(point) <= 0 for point in points):
            raise ModelError("a ring run has a current, vring or frequency that is not positive")
        for low, high in zip(points, points[1:]):
            if not (high[0] > low[0] and high[1] > low[1] and high[2] > low[2]):
                raise ModelError(f"vring or the frequency does not rise with the current between "
                                 f"{low[0] * 1e6:.3f} and {high[0] * 1e6:.3f} uA")
        self.points = points
        self.curve = trim.Curve((current, frequency) for current, _, frequency in points)

    def frequency(self, current):
        if not current > 0:
            raise ModelError(f"no frequency at {current!r} A")
        return self.curve.frequency(current)

    def _segment(self, position, column):
        values = [point[column] for point in self.points]
        index = min(max(int(np.searchsorted(values, position)) - 1, 0), len(values) - 2)
        return self.points[index], self.points[index + 1]

    def volts(self, current):
        (i0, v0, _), (i1, v1, _) = self._segment(current, 0)
        return v0 + (current - i0) * (v1 - v0) / (i1 - i0)

    def current(self, volts):
        """The ring's load line, the current it draws at a mean vring."""
        (i0, v0, _), (i1, v1, _) = self._segment(volts, 1)
        return i0 + (volts - v0) * (i1 - i0) / (v1 - v0)


class Model:
    """f(code) = f_ring(I), where I = I_dac(code, v) = I_ring(v) at the ring's mean supply v."""

    def __init__(self, dac, ring):
        self.dac = dac
        self.ring = ring

    def operating_point(self, code):
        """Current and vring where the DAC's output curve crosses the ring's load line."""
        # Bisect on vring: the DAC current falls and the ring current rises with it, so one crossing at most
        low, high = self.dac.volts[0], self.dac.volts[-1]
        excess = lambda volts: self.dac.current(code, volts) - self.ring.current(volts)  # noqa: E731
        if not excess(low) > 0 > excess(high):
            raise ModelError(f"the DAC and the ring do not meet at code {code} between {low:g} and {high:g} V")
        for _ in range(SOLVE_STEPS):
            middle = (low + high) / 2
            if excess(middle) > 0:
                low = middle
            else:
                high = middle
        volts = (low + high) / 2
        return self.ring.current(volts), volts

    def frequency(self, code):
        return self.ring.frequency(self.operating_point(code)[0])

    def error(self, code, mult):
        """Free-running error against mult times the reference, positive when fast."""
        return self.frequency(code) / (mult * trim.REFERENCE_HZ) - 1

    def search(self, mult, win=SEARCH_WINDOW):
        return search.search(self.frequency, mult, win)

    def search_code(self, mult, win=SEARCH_WINDOW):
        result = self.search(mult, win)
        if result.err:
            raise ModelError(f"the search for N = {mult} ends on code {result.code} with ERR")
        return result.code


# Simulation of the blocks

DAC_STEP = 0.025
DAC_LOW = 0.5
DAC_HEADROOM = 0.05

DAC_SWEEP = """
vsupply vdd 0 {{vdd}}
iibias vdd ibias 20u
{pins}
venb enb 0 0
vring vring 0 {start}
xbias vdd 0 ibias trim0 trim1 trim2 trim3 vbp vbc ilcm_bias
xdac vdd vbp vbc enb cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vring dco_dac
"""


def dac_volts(vdd):
    count = int(round((vdd - DAC_HEADROOM - DAC_LOW) / DAC_STEP)) + 1
    return DAC_LOW + DAC_STEP * np.arange(count)


def dac_sweeps(name, trims, vdd=None, temp=None):
    """{trim: Dac} from DC sweeps of the bias and DAC over a held vring, every code at each trim."""
    header, netlist, folder = spice.context()
    supply = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
    volts = dac_volts(supply)
    trims = sorted(set(trims))
    pins = [f"vtrim{bit} trim{bit} 0 0" for bit in range(4)] + [f"vcb{bit} cb{bit} 0 {supply}" for bit in range(8)]
    control = [".control", "set appendwrite", "set wr_singlescale"]
    for trim_value in trims:
        control += [f"alter vtrim{bit} dc={supply if trim_value >> bit & 1 else 0}" for bit in range(4)]
        for code in range(256):
            # Drive the inverted code, as the kit inverters do, changing only the bits that flip
            flipped = range(8) if code == 0 else [bit for bit in range(8) if (code ^ (code - 1)) >> bit & 1]
            control += [f"alter vcb{bit} dc={0 if code >> bit & 1 else supply}" for bit in flipped]
            control += [f"dc vring {volts[0]:.4f} {volts[-1]:.4f} {DAC_STEP}", f"wrdata {name}.dat i(vring)",
                        "destroy"]
    control += [f"echo sweeps = {len(trims) * 256}", ".endc"]
    body = "\n".join([runs.conditions(vdd, temp), DAC_SWEEP.format(pins="\n".join(pins), start=volts[0]), *control])
    place = folder / name
    (place / f"{name}.dat").unlink(missing_ok=True)
    spice.run(name, body, place, header, netlist, wants=["sweeps"])
    return {trim_value: dac_table for trim_value, dac_table
            in zip(trims, parse_sweeps((place / f"{name}.dat").read_text(), volts, len(trims)))}


def parse_sweeps(text, volts, count):
    """Dac tables from count * 256 appended sweeps of (vring, current) rows over volts."""
    try:
        rows = np.array([[float(field) for field in line.split()] for line in text.splitlines() if line.strip()])
    except ValueError:
        raise ModelError("a DAC sweep row is not numeric") from None
    if rows.shape != (count * 256 * len(volts), 2):
        raise ModelError(f"{rows.shape} DAC sweep values, where {count} trims of 256 codes at {len(volts)} vring "
                         "values were run")
    held = rows[:, 0].reshape(count * 256, len(volts))
    if not np.allclose(held, volts, atol=1e-6):
        raise ModelError("a DAC sweep was not held at the planned vring values")
    currents = rows[:, 1].reshape(count, 256, len(volts))
    return [Dac(volts, table) for table in currents]


# The analog top level with the DAC, the bias and the charge return taken out
DROPPED = re.compile(r"x(bias|code\d|enp|cen|tp\d|tn\d|ct\d|cp\d|cc\d)$", re.I)
BIAS_SIDE = re.compile(r"\b(vbp|vbc|cb\d|enp|tp\d|cp\d|ibias|trim\d|code\d)\b", re.I)


def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not found:
        raise ModelError(f"no subcircuit {name}")
    return found[0]


def fed_core(netlist):
    """dco_core from the handed netlist without its DAC, as dco_core_fed."""
    core = subcircuit(netlist, "dco_core")
    lines = core.splitlines()
    kept = [line for line in lines if not re.match(r"xdac\s", line.strip(), re.I)]
    if len(kept) != len(lines) - 1:
        raise ModelError("dco_core has no single DAC instance to take out")
    return re.sub(r"(?im)^(\.subckt\s+|\.ends\s+)dco_core\b", r"\1dco_core_fed", "\n".join(kept))


def fed_top(analog):
    """ilcm_analog without the bias, the code inverters and the charge return, on dco_core_fed, as ilcm_fed."""
    top = subcircuit(analog, "ilcm_analog")
    lines = top.splitlines()
    kept = []
    for line in lines:
        words = line.split()
        if words and DROPPED.match(words[0]):
            continue
        if words and words[0].lower() == "xcore":
            if words[-1].lower() != "dco_core":
                raise ModelError("xcore of ilcm_analog is no longer a dco_core")
            line = line.rstrip() + "_fed"
        elif words and words[0][0].lower() == "x" and BIAS_SIDE.search(line):
            raise ModelError(f"ilcm_analog has an instance on the bias side that the model does not know: {words[0]}")
        kept.append(line)
    return re.sub(r"(?im)^(\.subckt\s+|\.ends\s+)ilcm_analog\b", r"\1ilcm_fed", "\n".join(kept))


REF_START_NS = 2
SKIP_REFS = 2
COUNT_REFS = 8

RING_FED = """
.param current=100u ring_start=0.9 tstop={tstop}n
vsupply vdd 0 {{vdd}}
rref refsrc ref 50
vref refsrc 0 pulse(0 {{vdd}} {ref_start}n 70p 70p 4.93n 10n)
ren ensrc en 1k
ven ensrc 0 {{vdd}}
vinj inj_en 0 0
rdiv divsrc div_en 1k
vdiv divsrc 0 pwl(0 0 1n 0 1.07n {{vdd}})
iring vdd vring {{current}}
xip vdd 0 0 ref en 0 0 0 0 0 0 0 0 0 0 0 0 inj_en div_en clkout cnt_clk vring n0 n1 n2 n3 n4 ilcm_fed
xload clkout 0 cap_cmim w=5.77u l=5.77u
.ic v(vring)={{ring_start}} v(n0)=0 v(n1)={{ring_start}} v(n2)=0 v(n3)={{ring_start}} v(n4)={{ring_start/2}}
"""


def ring_runs(name, starts, vdd=None, temp=None):
    """A RingRun for each (current, starting vring), counted over COUNT_REFS reference periods.

    The current is fed into vring from an ideal source, so no bias has to settle. The frequency is counted
    between CLKOUT edges that follow REF edges, and the drift compares the first and second half of the window.
    """
    header, netlist, folder = spice.context()
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    analog = (spice.ROOT / "cells/ilcm_analog.spice").read_text()
    (place / "ilcm_fed.spice").write_text(fed_core(netlist.read_text()) + "\n\n" + fed_top(analog) + "\n")
    first, last = SKIP_REFS, SKIP_REFS + COUNT_REFS
    window = (REF_START_NS + 10 * first, REF_START_NS + 10 * last)
    body = [runs.conditions(vdd, temp), f".include {place / 'ilcm_fed.spice'}",
            RING_FED.format(tstop=window[1] + 4, ref_start=REF_START_NS),
            ".save v(ref) v(clkout) v(vring)", ".tran 10p {tstop}", ".control", "set wr_singlescale"]
    for number, (current, start) in enumerate(starts):
        body += [f"alterparam current={current:.6e}", f"alterparam ring_start={start:.4f}", "reset", "run",
                 f"wrdata {name}_{number}.dat v(ref) v(clkout)",
                 f"meas tran vring{number} avg v(vring) from={window[0]}n to={window[1]}n", f"print vring{number}"]
    body += [".endc"]
    found = spice.run(name, "\n".join(body), place, header, netlist,
                      wants=[f"vring{number}" for number in range(len(starts))])
    level = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"]) / 2
    middle = (first + last) // 2
    result = []
    for number, (current, _) in enumerate(starts):
        time, (ref, clkout) = measure.read_wrdata(place / f"{name}_{number}.dat", 2)
        ref_edges = measure.rising_edges(time, ref, level)
        out_edges = measure.rising_edges(time, clkout, level)
        frequency = measure.counted_frequency(ref_edges, out_edges, first, last)
        early = measure.counted_frequency(ref_edges, out_edges, first, middle)
        late = measure.counted_frequency(ref_edges, out_edges, middle, last)
        run = RingRun(current, found[f"vring{number}"], frequency, (late - early) / frequency)
        print(f"  ring at {current * 1e6:.3f} uA: {frequency / 1e9:.5f} GHz, vring {run.volts:.4f} V, "
              f"drift {run.drift * 100:+.4f}%", flush=True)
        result.append(run)
    return result


# The model at one corner

SPAN_CODES = (16, 90, 165, 239)
REFINE_STEP = 2
REFINE_ROUNDS = 3


class Corner:
    """Ring runs and DAC sweeps at one supply and temperature, shared by the trims asked for.

    The ring's curve does not depend on the trim, so every trim's model reads the same runs.
    """

    def __init__(self, name, trims, vdd=None, temp=None):
        self.name = name
        self.vdd, self.temp = vdd, temp
        self.supply = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
        self.dacs = dac_sweeps(f"{name}_dac", trims, vdd, temp)
        self.runs = []

        # Span the currents of the trims' codes with the ring's load held near its usual supply
        held = self.supply - 0.3
        currents = sorted({self.dacs[trim_value].current(code, held) for trim_value in self.dacs
                           for code in SPAN_CODES})
        self.add(currents)

    def start(self, current):
        if len(self.runs) < 2:
            return min(0.9, self.supply - 0.25)
        return Ring(self.runs).volts(current)

    def add(self, currents):
        todo = [current for current in currents if all(abs(current / run.current - 1) > 1e-6 for run in self.runs)]
        if todo:
            label = f"{self.name}_ring{len(self.runs)}"
            self.runs += ring_runs(label, [(current, self.start(current)) for current in todo], self.vdd, self.temp)

    def model(self, trim_value):
        if trim_value not in self.dacs:
            raise ModelError(f"trim {trim_value} was not swept")
        return Model(self.dacs[trim_value], Ring(self.runs))

    def search(self, mult, trim_value, win=SEARCH_WINDOW):
        """The search's result, once ring runs at the currents of codes REFINE_STEP either side of its code bracket it.

        Within about 0.1% of a multiple of REF the pulse generator pulls the ring towards it, so the pair is kept
        a few codes away from the search code rather than on its neighbours. A search that ends on code 0 or 255
        with ERR stands once runs lie beside that code.
        """
        result = self.model(trim_value).search(mult, win)
        for _ in range(REFINE_ROUNDS):
            model = self.model(trim_value)
            code = result.code
            low, high = max(code - REFINE_STEP, 0), min(code + REFINE_STEP, 255)
            self.add([model.operating_point(low)[0], model.operating_point(high)[0]])
            result = self.model(trim_value).search(mult, win)
            if low < result.code < high or result.err and result.code == code:
                return result
        raise ModelError(f"the search code for N = {mult} still moves after {REFINE_ROUNDS} rounds")
