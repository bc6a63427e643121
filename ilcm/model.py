"""DCO frequency against code at one corner"""

import math
import os
import re
import resource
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


# Codes swept for each trim: all bits off, each bit alone, and all bits on as a check
BASIS_CODES = (0, *(1 << bit for bit in range(8)), 255)
RANGE_CODES = (0, 255)
ADDITION_TOLERANCE = 1e-4


def superpose(volts, sweeps):
    """The Dac of every code from sweeps at the BASIS_CODES, each bit adding its own current to the base.

    Each bit is a separate branch from VDD to vring under the same vbp and vbc, so at DC the bits add. The sweep
    with every bit on must agree with the sum, or the DAC is not one the model knows.
    """
    volts, sweeps = checked_sweeps(volts, sweeps, BASIS_CODES)
    base, bits, full = sweeps[0], sweeps[1:9] - sweeps[0], sweeps[9]
    codes = np.arange(256)
    table = base + ((codes[:, None] >> np.arange(8)) & 1) @ bits
    gap = np.max(np.abs(table[255] - full) / np.abs(full).clip(min=1e-30))
    if gap > ADDITION_TOLERANCE:
        raise ModelError(f"the bits' currents add up to within {gap * 100:.4f}% of code 255 only")
    return Dac(volts, table)


def span(volts, sweeps):
    """The Dac of every code from sweeps at the RANGE_CODES, linear in the code between them.

    Every unit of the array is the same source and cascode, so the current rises by one unit a code, and this
    holds the superposed table to a few ppm.
    """
    volts, sweeps = checked_sweeps(volts, sweeps, RANGE_CODES)
    codes = np.arange(256)[:, None] / 255
    return Dac(volts, sweeps[0] + codes * (sweeps[1] - sweeps[0]))


def checked_sweeps(volts, sweeps, codes):
    volts = np.asarray(volts, dtype=float)
    try:
        sweeps = np.asarray(sweeps, dtype=float)
    except ValueError:
        raise ModelError("the DAC sweeps are ragged") from None
    if sweeps.shape != (len(codes), volts.size):
        raise ModelError(f"{sweeps.shape} DAC sweep values, where {len(codes)} codes at {volts.size} vring "
                         "values were run")
    if not np.all(np.isfinite(sweeps)):
        raise ModelError("a DAC sweep holds a value that is not finite")
    return volts, sweeps


TABLES = {BASIS_CODES: superpose, RANGE_CODES: span}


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

    def current_for(self, frequency):
        if not frequency > 0:
            raise ModelError(f"no current for {frequency!r} Hz")
        return self.curve.units_for(frequency)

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

    def spread(self, current):
        return spread(current, [point[0] for point in self.points])


def spread(current, currents):
    """Product of the log distances from current to the two run currents that the curve takes it from.

    The interpolation error in log frequency is about half the curve's second derivative times this, and it
    grows past either end run as fast as between two runs far apart.
    """
    currents = sorted(currents)
    if len(currents) < 2:
        return math.inf
    index = min(max(int(np.searchsorted(currents, current)) - 1, 0), len(currents) - 2)
    return abs(math.log(current / currents[index]) * math.log(currents[index + 1] / current))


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

    def volts(self, code):
        return self.operating_point(code)[1]

    def error(self, code, mult):
        """Free-running error against mult times the reference, positive when fast."""
        return self.frequency(code) / (mult * trim.REFERENCE_HZ) - 1

    def code_nearest(self, error, mult):
        """The code whose free-running error lies nearest error, the lower code on a tie."""
        return min(range(256), key=lambda code: (abs(self.error(code, mult) - error), code))

    def search(self, mult, win=SEARCH_WINDOW):
        return search.search(self.frequency, mult, win)

    def search_code(self, mult, win=SEARCH_WINDOW):
        result = self.search(mult, win)
        if result.err:
            raise ModelError(f"the search for N = {mult} ends on code {result.code} with ERR")
        return result.code

    def bracket(self, mult):
        """The codes c and c + 1 whose frequencies lie either side of mult REF, clipped to the code range."""
        goal = mult * trim.REFERENCE_HZ
        low, high = 0, 255
        if self.frequency(low) >= goal:
            return 0, 1
        if self.frequency(high) < goal:
            return 254, 255
        while high - low > 1:
            middle = (low + high) // 2
            if self.frequency(middle) < goal:
                low = middle
            else:
                high = middle
        return low, high


# Netlists of the blocks

def logical_lines(text):
    """The lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", " " + raw.strip(), maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError("a netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """The logical lines of subcircuit name, from its .subckt line to its .ends line."""
    lines = logical_lines(text)
    starts = [number for number, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{name}(\s|$)", line)]
    if len(starts) != 1:
        raise ModelError(f"{len(starts)} subcircuits named {name}")
    for number in range(starts[0] + 1, len(lines)):
        if re.match(r"(?i)\.ends\b", lines[number]):
            return lines[starts[0]:number + 1]
        if re.match(r"(?i)\.subckt\b", lines[number]):
            break
    raise ModelError(f"subcircuit {name} has no .ends")


def renamed(lines, name, new):
    head, *body, tail = lines
    return "\n".join([re.sub(rf"(?i)^(\.subckt\s+){name}\b", rf"\g<1>{new}", head), *body, f".ends {new}"])


# ilcm_analog with its bias held off, so that only the fed current runs the ring
BIAS = re.compile(r"^xbias\s+vdd\s+vss\s+ibias\s+trim0\s+trim1\s+trim2\s+trim3\s+vbp\s+vbc\s+ilcm_bias$", re.I)
BIAS_OFF = "vfed_vbp vbp vdd 0\nvfed_vbc vbc vdd 0"


def fed_top(analog):
    """ilcm_analog with the bias taken out and vbp and vbc tied to VDD, as ilcm_fed.

    Every DAC source and cascode is then off, so the DCO core, drawn or not, runs on the current fed into vring
    and keeps the DAC's capacitance there. The code inverters, the enables and the charge return stay as they
    are, so EN held high holds enb low as in the IP.
    """
    lines = subcircuit(analog, "ilcm_analog")
    kept = [lines[0]]
    biases = 0
    for line in lines[1:-1]:
        if line.split()[-1].lower() == "ilcm_bias":
            if not BIAS.match(" ".join(line.split())):
                raise ModelError(f"ilcm_analog's bias block is not wired as the model knows it: {line}")
            kept.append(BIAS_OFF)
            biases += 1
            continue
        kept.append(line)
    if biases != 1:
        raise ModelError(f"ilcm_analog has {biases} bias blocks where the model takes out one")
    if not any(line.split()[0].lower() == "xcore" and line.split()[-1].lower() == "dco_core" for line in lines[1:-1]):
        raise ModelError("ilcm_analog has no dco_core")
    return renamed([*kept, lines[-1]], "ilcm_analog", "ilcm_fed")


# DC sweeps of the bias and DAC

DAC_STEP = 0.025
DAC_LOW = 0.5
DAC_HEADROOM = 0.05

# The DAC's pins driven as in ilcm_analog, each code bit and EN through the kit inverters there. The trim and code
# pins follow two selector sources, so that one DC analysis sweeps vring over several trims or codes. Each DC
# analysis starts from an operating point of its own, which costs as much as tens of swept points.
DAC_DECK = """
vsupply vdd 0 {{vdd}}
iibias vdd ibias 20u
ven en 0 {{vdd}}
vtrimsel trimsel 0 0
vcodesel codesel 0 0
{pins}
xen enb en vdd 0 sg13g2_inv_4
xenp enp enb vdd 0 sg13g2_inv_4
{inverters}
vring vring 0 {start:.4f}
xbias vdd 0 ibias trim0 trim1 trim2 trim3 vbp vbc ilcm_bias
xdac vdd 0 vbp vbc enp enb cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vring dco_dac
"""


def dac_volts(vdd, step=DAC_STEP):
    count = int(round((vdd - DAC_HEADROOM - DAC_LOW) / step)) + 1
    return DAC_LOW + step * np.arange(count)


def selected(name, bit, values):
    """A B-source that puts pin name+bit high while the selector's index picks a value with that bit set."""
    windows = [f"(u(v({name}sel)-{index}+0.5)-u(v({name}sel)-{index}-0.5))"
               for index, value in enumerate(values) if value >> bit & 1]
    return f"b{name}{bit} {name}{bit} 0 v={{vdd}}*({'+'.join(windows) or '0'})"


def dac_deck(start, trims=(0,), codes=(0,)):
    pins = [selected("trim", bit, trims) for bit in range(4)] + [selected("code", bit, codes) for bit in range(8)]
    inverters = [f"xcode{bit} cb{bit} code{bit} vdd 0 sg13g2_inv_1" for bit in range(8)]
    inverters += [f"xcd{bit} cd{bit} cb{bit} vdd 0 sg13g2_inv_1" for bit in range(8)]
    return DAC_DECK.format(pins="\n".join(pins), inverters="\n".join(inverters), start=start)


def dac_sweeps(name, trims, codes=BASIS_CODES, step=DAC_STEP, vdd=None, temp=None):
    """{trim: Dac} from DC sweeps of the bias and DAC over a held vring, at the given codes of each trim."""
    header, netlist, folder = spice.context()
    supply = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
    volts = dac_volts(supply, step)
    trims = sorted(set(trims))
    sweep = f"dc vring {volts[0]:.4f} {volts[-1]:.4f} {step}"

    # Sweep the longer list inside each analysis
    control = [".control", "set appendwrite", "set wr_singlescale"]
    if len(codes) >= len(trims):
        for index in range(len(trims)):
            control += [f"alter vtrimsel dc={index}", f"{sweep} vcodesel 0 {len(codes) - 1} 1",
                        f"wrdata {name}.dat i(vring)", "destroy"]
    else:
        for index in range(len(codes)):
            control += [f"alter vcodesel dc={index}", f"{sweep} vtrimsel 0 {len(trims) - 1} 1",
                        f"wrdata {name}.dat i(vring)", "destroy"]
    control += [f"echo sweeps = {len(trims) * len(codes)}", ".endc"]
    body = "\n".join([runs.conditions(vdd, temp), dac_deck(volts[0], trims, codes), *control])
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    (place / f"{name}.dat").unlink(missing_ok=True)
    spice.run(name, body, place, header, netlist, wants=["sweeps"])
    text = (place / f"{name}.dat").read_text()
    tables = parse_sweeps(text, volts, len(trims), codes, by_code=len(codes) < len(trims))
    return dict(zip(trims, tables))


def parse_sweeps(text, volts, count, codes=BASIS_CODES, by_code=False):
    """Dacs from the sweeps of count trims at codes, as (vring, current) rows over volts, trim by trim, or code by
    code with by_code."""
    if codes not in TABLES:
        raise ModelError(f"no DAC table is built from codes {codes}")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in text.splitlines() if line.strip()])
    except ValueError:
        raise ModelError("a DAC sweep row is not numeric") from None
    sweeps = count * len(codes)
    if rows.shape != (sweeps * len(volts), 2):
        raise ModelError(f"{rows.shape} DAC sweep values, where {count} trims of {len(codes)} codes at "
                         f"{len(volts)} vring values were run")
    held = rows[:, 0].reshape(sweeps, len(volts))
    if not np.allclose(held, volts, atol=1e-6):
        raise ModelError("a DAC sweep was not held at the planned vring values")
    if by_code:
        currents = rows[:, 1].reshape(len(codes), count, len(volts)).transpose(1, 0, 2)
    else:
        currents = rows[:, 1].reshape(count, len(codes), len(volts))
    return [TABLES[codes](volts, table) for table in currents]


# Cascodes of the base and of each bit, and the sources that feed them
CASCODES = [("b", "xcb")] + [(str(bit), f"xc{bit}") for bit in range(8)]


def cascodes_on(code):
    """(label, device) of the base's cascode and of each bit's that code turns on."""
    if not 0 <= code <= 255:
        raise ModelError(f"code {code} out of range")
    return [(label, device) for label, device in CASCODES if label == "b" or code >> int(label) & 1]


def cascode_margins(name, trim_value, code, volts, vdd=None, temp=None):
    """{cascode: |Vds| less the PSP model's vdss} of the DAC's cascodes that are on, vring held at volts."""
    header, netlist, folder = spice.context()
    on = cascodes_on(code)
    control = [".control", "op"]
    for label, device in on:
        control += [f"let margin_{label} = abs(v(xdac.src_{label}) - v(vring)) - @n.xdac.{device}.nsg13_lv_pmos[vdss]",
                    f"let check_{label} = @n.xdac.{device}.nsg13_lv_pmos[vsat]", f"print margin_{label} check_{label}"]
    control += [".endc"]
    body = "\n".join([runs.conditions(vdd, temp), dac_deck(volts, [trim_value], [code]), *control])
    wants = [f"{kind}_{label}" for label, _ in on for kind in ("margin", "check")]
    found = spice.run(name, body, folder / name, header, netlist, wants=wants)
    return {device: checked_margin(found[f"margin_{label}"], found[f"check_{label}"], device) for label, device in on}


def worst_margin(margins):
    """The cascode with the smallest margin, and that margin, from {cascode: margin}."""
    if not margins:
        raise ModelError("no cascode is on")
    device = min(margins, key=margins.get)
    return device, margins[device]


def checked_margin(margin, vsat, device):
    """The margin, once the device's own vsat, its Vds less vdss with the sign taken care of, agrees with it."""
    if not abs(margin - vsat) <= 1e-4:
        raise ModelError(f"{device}: margin {margin * 1e3:.2f} mV from the node voltages, {vsat * 1e3:.2f} mV from "
                         "the device")
    return margin


# Runs of the ring fed from an ideal current

REF_START_NS = 2
SKIP_REFS = 1
COUNT_REFS = 4
DRIFT_LIMIT = 0.0025
START_TOLERANCE = 0.03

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
xip vdd 0 0 ref en 0 0 0 0 0 0 0 0 0 0 0 0 inj_en div_en clkout cnt_clk slow vring n0 n1 n2 n3 n4 ilcm_fed
xload clkout 0 cap_cmim w=5.77u l=5.77u
.ic v(vring)={{ring_start}} v(n0)=0 v(n1)={{ring_start}} v(n2)=0 v(n3)={{ring_start}} v(n4)={{ring_start/2}}
"""


def ring_runs(name, starts, vdd=None, temp=None):
    """A RingRun for each (current, starting vring), counted over COUNT_REFS reference periods.

    The current is fed into vring from an ideal source, so no bias has to settle. The frequency is counted
    between CLKOUT edges that follow REF edges.
    """
    header, netlist, folder = spice.context()
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    analog = (spice.ROOT / "cells/ilcm_analog.spice").read_text()
    (place / "ilcm_fed.spice").write_text(fed_top(analog) + "\n")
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
    result = []
    for number, (current, _) in enumerate(starts):
        time, (ref, clkout) = measure.read_wrdata(place / f"{name}_{number}.dat", 2)
        ref_edges = measure.rising_edges(time, ref, level)
        frequency, drift = counted_window(ref_edges, measure.rising_edges(time, clkout, level))
        result.append(RingRun(current, found[f"vring{number}"], frequency, drift))
        print(f"  ring at {current * 1e6:.3f} uA: {frequency / 1e9:.5f} GHz, vring {result[-1].volts:.4f} V, "
              f"drift {drift * 100:+.4f}%", flush=True)
    return result


def counted_window(ref_edges, out_edges):
    """Frequency counted over the COUNT_REFS reference periods after SKIP_REFS, and the move of the count between
    the window's halves, against the whole count."""
    first, last = SKIP_REFS, SKIP_REFS + COUNT_REFS
    middle = (first + last) // 2
    frequency = measure.counted_frequency(ref_edges, out_edges, first, last)
    early = measure.counted_frequency(ref_edges, out_edges, first, middle)
    late = measure.counted_frequency(ref_edges, out_edges, middle, last)
    return frequency, (late - early) / frequency


def unsettled(run, start):
    """A run whose mean vring lies more than START_TOLERANCE from its start, or whose count moves by DRIFT_LIMIT.

    vring itself settles within a few ns, but a start 0.15 V off left a tail of 0.1% over the window (tt, 55 uA),
    because the well divider's capacitors do not follow the resistors' ratio exactly, while one 0.06 V off moved
    the count by 0.01% (ss, 117 uA). Between the halves of the
    window a settled count still moves by up to 0.1% where the ring runs between multiples of REF, because each
    half ends on the first edge after a REF edge, at another point of the pulse generator's swing.
    """
    return abs(run.volts - start) > START_TOLERANCE or not abs(run.drift) < DRIFT_LIMIT


# The model at one process, supply and temperature

PRODUCTION_VDD = 1.2
PRODUCTION_TEMP = 27
COARSE_STEP = 0.1

# Place ring runs where the curve must be known
# A current counts as close to the runs when the product of its log distances to the two runs that the curve takes
# it from stays under SPREAD. The log-log interpolation error is about half the curve's second derivative times
# that product, and the fed ring's slope falls from 0.87 to 0.76 over 60 to 165 uA (tt), so SPREAD keeps it near
# 0.006% and COARSE_SPREAD, for choosing a trim, near 0.12% or about a code. Two trims' codes move apart or together
# by that code on either side, so a near tie within TIE_CODES is judged again on close runs. The first runs start
# from a guess of the fed ring at 27 C and 1.2 V, near 1.6 GHz at 130 uA on 0.86 V at tt, or from a prior ring's
# curve.
GUESS_AMPS = 130e-6
GUESS_HZ = 1.6e9
GUESS_SLOPE = 0.8
GUESS_SPAN = 0.1
GUESS_VOLTS = {"tt": 0.86, "ss": 0.92, "ff": 0.78}
GUESS_VOLTS_SLOPE = 0.18
SPREAD = 1e-3
COARSE_SPREAD = 0.02
MERGE = 0.003
BRACKET = 0.004
REFINE_ROUNDS = 5
TIE_CODES = 4


def guess(frequency):
    return GUESS_AMPS * (frequency / GUESS_HZ) ** (1 / GUESS_SLOPE)


def guess_volts(current):
    offset = GUESS_VOLTS.get(os.environ.get("SIGNOFF_PROCESS"), GUESS_VOLTS["tt"])
    return offset + GUESS_VOLTS_SLOPE * math.log(current / GUESS_AMPS)


def clusters(currents):
    """(geometric mean, lowest, highest) of each group of currents that lie within MERGE of the one before."""
    groups = []
    for current in sorted(currents):
        if groups and current <= groups[-1][-1] * (1 + MERGE):
            groups[-1].append(current)
        else:
            groups.append([current])
    return [(float(np.exp(np.mean(np.log(group)))), group[0], group[-1]) for group in groups]


def plan(wanted, currents, limit):
    """Run currents that bring every current of wanted within limit of the runs, beside the runs at currents.

    Each step serves the current farthest from the runs: a run at the middle of its group of close currents, or,
    where a run already lies within MERGE of it, a run BRACKET beyond it on the other side.
    """
    taken = list(currents)
    planned = []
    groups = clusters(wanted)
    for _ in range(2 * len(wanted) + 2):
        worst = max(wanted, key=lambda current: spread(current, taken))
        if spread(worst, taken) <= limit:
            return planned
        close = [current for current in taken if abs(math.log(current / worst)) <= MERGE]
        if close:
            placed = worst * (1 + BRACKET) if close[0] <= worst else worst * (1 - BRACKET)
        else:
            placed = next(middle for middle, low, high in groups if low <= worst <= high)
        planned.append(placed)
        taken.append(placed)
    raise ModelError(f"no plan of runs brings {len(wanted)} currents within {limit:g} of the runs")


class Conditions:
    """Ring runs and DAC sweeps at one supply and temperature of the corner's process, added as they are needed.

    The ring's curve does not depend on the trim, so the models of every trim read the same runs.
    """

    def __init__(self, name, vdd=None, temp=None, prior=None):
        self.name = name
        self.vdd, self.temp = vdd, temp
        self.supply = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
        self.prior = prior
        self.runs = []
        self.dacs = {}
        self.coarse = {}
        self.batches = 0

    def label(self, kind):
        self.batches += 1
        return f"{self.name}_{kind}{self.batches}"

    def start(self, current):
        """vring to start a run at current from: the runs' own curve, or the prior ring's or the guess, shifted by
        what a first run found."""
        if len(self.runs) >= 2:
            volts = self.ring().volts(current)
        else:
            base = self.prior.volts if self.prior is not None else guess_volts
            shift = float(np.mean([run.volts - base(run.current) for run in self.runs])) if self.runs else 0.0
            volts = base(current) + shift
        return float(np.clip(volts, DAC_LOW, self.supply - 2 * DAC_HEADROOM))

    def add(self, currents):
        """Run the ring at each of currents not run yet, once more from its own vring where it did not settle.

        The first run of all goes alone, so that the others start from what it found.
        """
        todo = []
        for current in sorted(currents):
            if all(abs(current / other - 1) > 1e-6 for other in [run.current for run in self.runs] + todo):
                todo.append(current)
        if not todo:
            return
        if not self.runs and len(todo) > 1:
            self.add(todo[:1])
            todo = todo[1:]
        starts = [(current, self.start(current)) for current in todo]
        found = ring_runs(self.label("ring"), starts, self.vdd, self.temp)
        again = [number for number, (run, (_, start)) in enumerate(zip(found, starts)) if unsettled(run, start)]
        if again:
            print(f"  {len(again)} ring runs again from their own vring", flush=True)
            starts = [(found[number].current, found[number].volts) for number in again]
            for number, run, (_, start) in zip(again, ring_runs(self.label("ring"), starts, self.vdd, self.temp),
                                               starts):
                if unsettled(run, start):
                    raise ModelError(f"the ring at {run.current * 1e6:.3f} uA has not settled: vring "
                                     f"{run.volts:.4f} V from {start:.4f} V, count moved by {run.drift * 100:+.4f}%")
                found[number] = run
        self.runs += found

    def ring(self):
        return Ring(self.runs)

    def sweep(self, trims):
        todo = sorted(set(trims) - set(self.dacs))
        if todo:
            self.dacs.update(dac_sweeps(self.label("dac"), todo, vdd=self.vdd, temp=self.temp))

    def sweep_coarse(self):
        """Every trim's DAC from codes 0 and 255 on a coarse vring grid, to choose a trim from."""
        if not self.coarse:
            self.coarse = dac_sweeps(self.label("dac"), range(16), RANGE_CODES, COARSE_STEP, self.vdd, self.temp)

    def model(self, trim_value):
        self.sweep([trim_value])
        return Model(self.dacs[trim_value], self.ring())

    def reach(self, frequencies, starts=None):
        """Two runs or more: at starts, currents, or at the guesses for the lowest and highest frequencies, spread
        apart around their middle where they lie close together.

        With a prior ring and one frequency, a single start is run first, and the second run aims at the frequency
        along the prior's slope there.
        """
        if len(self.runs) >= 2:
            return
        if self.prior is not None and len(frequencies) == 1 and starts is not None and len(starts) == 1:
            self.add(starts)
            first = self.runs[0]
            slope = math.log(self.prior.frequency(first.current * (1 + GUESS_SPAN))
                             / self.prior.frequency(first.current)) / math.log(1 + GUESS_SPAN)
            step = math.log(frequencies[0] / first.frequency) / slope
            self.add([first.current * math.exp(math.copysign(max(abs(step), BRACKET), step))])
            return
        if starts is None:
            starts = [guess(min(frequencies)), guess(max(frequencies))]
        if max(starts) < min(starts) * (1 + 2 * GUESS_SPAN):
            middle = math.sqrt(min(starts) * max(starts))
            starts = [middle * (1 - GUESS_SPAN), middle * (1 + GUESS_SPAN)]
        self.add(starts)

    def refine(self, wanted, what, limit=SPREAD):
        """Add ring runs until the curve is close at every current that wanted() gives on the present runs."""
        for _ in range(REFINE_ROUNDS):
            placed = plan(wanted(), [run.current for run in self.runs], limit)
            if not placed:
                return
            self.add(placed)
        raise ModelError(f"the ring's curve is still not close at {what} after {REFINE_ROUNDS} rounds of runs")

    def crossings(self, goals, limit=SPREAD):
        """Ring currents at each frequency of goals, with runs close to each."""
        self.reach(goals)
        self.refine(lambda: [self.ring().current_for(goal) for goal in goals], "the target frequencies", limit)
        ring = self.ring()
        return [ring.current_for(goal) for goal in goals]

    def search(self, mult, trim_value, win=SEARCH_WINDOW):
        """The model's search, once runs lie close to the two codes that decide its result.

        Those are the result before the step to the fast side and the code above it, or the end of the range
        after a search that ends with ERR.
        """
        self.reach([search_goal(mult, win)])

        def wanted():
            model = self.model(trim_value)
            low = min(model.search(mult, win).result, 254)
            return [model.operating_point(low)[0], model.operating_point(low + 1)[0]]

        self.refine(wanted, f"the search code for N = {mult}, trim {trim_value}")
        return self.model(trim_value).search(mult, win)

    def nearest_code(self, mult, trim_value):
        """The code whose frequency lies nearest mult REF, from the two codes either side of it, with runs close to
        both, and the real-valued code between them."""
        self.reach([mult * trim.REFERENCE_HZ])

        def wanted():
            model = self.model(trim_value)
            return [model.operating_point(code)[0] for code in model.bracket(mult)]

        self.refine(wanted, f"the target code for N = {mult}, trim {trim_value}")
        model = self.model(trim_value)
        low, high = model.bracket(mult)
        return trim.nearest_code(low, model.frequency(low), model.frequency(high), mult * trim.REFERENCE_HZ)


def search_goal(mult, win=SEARCH_WINDOW):
    """The frequency above which a window counts past the target, at the counter phase the search runs at."""
    width = search.window_cycles(win)
    return (search.target(mult, win) + 0.5) * 4 / (width * search.REF_PERIOD)


def production_trims(conditions, mults, win=SEARCH_WINDOW):
    """{mult: TRIM} whose model search code lies nearest mid-code at these conditions, the lower trim on a tie.

    Every trim is judged on a DAC table from codes 0 and 255 and runs near the target. Where the best two trims lie
    within TIE_CODES of a tie, both are judged again on their full tables with runs close to their codes.
    """
    goals = [search_goal(mult, win) for mult in mults]
    conditions.crossings(goals, COARSE_SPREAD)
    conditions.sweep_coarse()
    ring = conditions.ring()
    chosen = {}
    for mult in mults:
        codes = {}
        for trim_value, dac in conditions.coarse.items():
            try:
                result = Model(dac, ring).search(mult, win)
            except ModelError as error:
                print(f"  trim {trim_value} left out for N = {mult}: {error}", flush=True)
                result = None
            codes[trim_value] = None if result is None or result.err else result.code
        best, *others = trim.ranked(codes)
        close = [value for value in others if codes[best] is not None and codes[value] is not None
                 and abs(codes[value] - trim.MID_CODE) - abs(codes[best] - trim.MID_CODE) <= TIE_CODES]
        if close:
            # Judge a near tie on the full tables
            for value in [best, *close]:
                result = conditions.search(mult, value, win)
                codes[value] = None if result.err else result.code
            ring = conditions.ring()
        chosen[mult] = trim.choose(codes)
        shown = ", ".join(f"{value}: {codes[value]}" for value in trim.ranked(codes)[:3])
        print(f"  production trim for N = {mult}: {chosen[mult]} (search codes by trim {shown})", flush=True)
    return chosen


def judged_frequency(ref_edges, out_edges, count):
    """Frequency counted between the last count + 1 reference edges, and its drift there: the move of the count
    from the first half of those periods to the second, against the whole count, magnitude.

    A peak-to-peak of the single periods' counts would also hold the pulse generator's swing within each reference
    period, which moves a one-period count by up to 0.1% at N = 8 in a ring that holds still (tt, code 159), while
    a count of several periods between edges at the same reference phase sees a real drift only.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < count + 1 or count < 2:
        raise ModelError(f"{ref_edges.size} reference edges, where {count} periods are judged")
    last = ref_edges.size - 1
    first = last - count
    middle = first + count // 2
    frequency = measure.counted_frequency(ref_edges, out_edges, first, last)
    early = measure.counted_frequency(ref_edges, out_edges, first, middle)
    late = measure.counted_frequency(ref_edges, out_edges, middle, last)
    return frequency, abs(late - early) / frequency


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def at_production():
    return (float(os.environ["SIGNOFF_VDD"]) == PRODUCTION_VDD
            and float(os.environ["SIGNOFF_TEMP"]) == PRODUCTION_TEMP)


@dataclass
class Start:
    """Where a bench starts the DCO for mult at the corner: trim, search and what the model predicts there."""

    mult: int
    trim: int
    result: search.SearchResult
    frequency: float
    error: float
    vring: float
    model: Model
    conditions: Conditions
    cpu_minutes: float

    @property
    def code(self):
        return self.result.code


def bench_start(mult, win=SEARCH_WINDOW):
    """The production trim for mult on this corner's process, and the model's search at the corner's own supply and
    temperature on it."""
    began = cpu_seconds()
    production = Conditions("production", PRODUCTION_VDD, PRODUCTION_TEMP)
    chosen = production_trims(production, [mult], win)[mult]

    # Run the ring at the corner from the production run's current, unless the corner is production
    if at_production():
        here = production
    else:
        here = Conditions("corner", prior=production.ring())
        here.reach([search_goal(mult, win)], [production.ring().current_for(search_goal(mult, win))])
    result = here.search(mult, chosen, win)
    model = here.model(chosen)
    current, volts = model.operating_point(result.code)
    start = Start(mult, chosen, result, model.frequency(result.code), model.error(result.code, mult), volts, model,
                  here, (cpu_seconds() - began) / 60)
    state = "ERR" if result.err else "no ERR"
    print(f"  model search for N = {mult} at trim {chosen}: code {result.code} ({state}), {result.release_cycles} "
          f"cycles, {start.frequency / 1e9:.5f} GHz, {start.error * 100:+.3f}% against N REF, "
          f"{current * 1e6:.3f} uA, vring {volts:.4f} V, {len(here.runs)} ring runs, "
          f"{start.cpu_minutes:.2f} CPU-minutes", flush=True)
    return start
