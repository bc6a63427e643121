"""Transistor runs shared by the command benches"""

import os
import re

import numpy as np

from . import spice, trim

START_NS = 20
WINDOW_REFS = 3

# Pins of the analog top level, driven as the controller and the bench drive them
ANALOG = """
.param trim=15 code=128 tstop={tstop}n
vsupply vdd 0 {{vdd}}
iibias vdd ibias 20u
rref refsrc ref 50
vref refsrc 0 pulse(0 {{vdd}} 2n 70p 70p 4.93n 10n)
ren ensrc en 1k
ven ensrc 0 {{vdd}}
{trim_sources}
{code_sources}
vinj inj_en 0 0
rdiv divsrc div_en 1k
vdiv divsrc 0 pwl(0 0 1n 0 1.07n {{vdd}})
xip vdd 0 ibias ref en trim0 trim1 trim2 trim3 code0 code1 code2 code3 code4 code5 code6 code7 inj_en div_en
+ clkout cnt_clk slow vring n0 n1 n2 n3 n4 ilcm_analog
xload clkout 0 cap_cmim w=5.77u l=5.77u
{ring_start}
"""

# Start the ring from a running pattern on a likely vring. From its metastable operating point it starts with a
# kick that moves vbp by about 8 mV, which the 250 pF of DAC and reference gates take hundreds of ns to recover.
RING_LEVEL = "{min(0.9, vdd-0.25)}"
RING_START = """.param ring_start={level}
.ic v({prefix}vring)={{ring_start}} v({prefix}n0)=0 v({prefix}n1)={{ring_start}} v({prefix}n2)=0
+ v({prefix}n3)={{ring_start}} v({prefix}n4)={{ring_start/2}}"""


def bit_sources(name, count, param):
    lines = []
    for bit in range(count):
        level = f"{{vdd*(floor({param}/{2 ** bit})-2*floor({param}/{2 ** (bit + 1)}))}}"
        lines.append(f"r{name}{bit} {name}{bit}src {name}{bit} 1k")
        lines.append(f"v{name}{bit} {name}{bit}src 0 {level}")
    return "\n".join(lines)


def conditions(vdd=None, temp=None):
    """Lines that move a run off the corner's own supply and temperature."""
    lines = []
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    if temp is not None:
        lines.append(f".temp {temp}")
    return "\n".join(lines)


def dco_frequencies(name, points, vdd=None, temp=None, rings=None):
    """Free-running DCO frequency and mean vring, in the search's state, at each (trim, code) point.

    The frequency is counted between the REF edges of the last WINDOW_REFS reference periods, from the
    first CLKOUT edge after each, because the pulse generator swings the ring's period within a period.
    With rings, (units, vring) pairs of earlier runs, each run starts its ring supply where they put it,
    because a ring supply that steps at the start kicks vbp through the DAC.
    """
    from . import measure

    header, netlist, folder = spice.context()
    place = folder / name
    first = START_NS // 10
    stop = START_NS + 2 + 10 * WINDOW_REFS
    body = [conditions(vdd, temp),
            ANALOG.format(tstop=stop + 4, trim_sources=bit_sources("trim", 4, "trim"),
                          code_sources=bit_sources("code", 8, "code"), ring_start=RING_START.format(prefix="", level=RING_LEVEL)),
            ".save v(ref) v(clkout) v(vring)",
            ".tran 10p {tstop}",
            ".control",
            "set wr_singlescale"]
    for number, (trim_value, code_value) in enumerate(points):
        body += [f"alterparam trim={trim_value}", f"alterparam code={code_value}"]
        if rings:
            start = np.interp(trim.units(trim_value, code_value), *zip(*sorted(rings)))
            body += [f"alterparam ring_start={start:.4f}"]
        body += ["reset", "run",
                 f"wrdata {name}_{number}.dat v(ref) v(clkout)",
                 f"meas tran vring{number} avg v(vring) from={START_NS + 2}n to={stop}n", f"print vring{number}"]
    body += [".endc"]
    found = spice.run(name, "\n".join(body), place, header, netlist, includes=["cells/ilcm_analog.spice"],
                      wants=[f"vring{number}" for number in range(len(points))])
    level = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"]) / 2
    result, supplies = {}, {}
    for number, point in enumerate(points):
        time, (ref, clkout) = measure.read_wrdata(place / f"{name}_{number}.dat", 2)
        ref_edges = measure.rising_edges(time, ref, level)
        out_edges = measure.rising_edges(time, clkout, level)
        result[point] = measure.counted_frequency(ref_edges, out_edges, first, first + WINDOW_REFS)
        supplies[point] = found[f"vring{number}"]
        print(f"  trim {point[0]} code {point[1]}: {result[point] / 1e9:.4f} GHz, vring {supplies[point]:.3f} V",
              flush=True)
    return result, supplies


def trim_curve(name, vdd=None, temp=None, rings=None):
    """Frequency against DAC units over the whole trim range, from a few runs, and the (units, vring) pairs."""
    points = [(0, 16), (5, 128), (10, 128), (15, 239)]
    found, supplies = dco_frequencies(name, points, vdd, temp, rings)
    curve = trim.Curve((trim.units(*point), frequency) for point, frequency in found.items())
    return curve, [(trim.units(*point), supply) for point, supply in supplies.items()]


def process_trim(mult):
    """The production trim for mult: chosen at 27 C and 1.2 V on this corner's process."""
    curve, rings = trim_curve("trim_27c", vdd=1.2, temp=27)
    chosen = trim.choose_trim(curve, mult)
    print(f"  trim for N = {mult}: {chosen}", flush=True)
    return chosen, rings


def corner():
    return {"vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}


REFERENCE = "pulse(0 {vdd} 2n 70p 70p 4.93n 10n)"


def stepped_reference(stop_ns, edge, delay_ns):
    """REF as REFERENCE, with rising edge number edge and every later edge delayed by delay_ns."""
    points = []
    for number in range(int((stop_ns - 2) // 10) + 1):
        start = 2 + 10 * number + (delay_ns if number >= edge else 0)
        points += [(start, "0"), (start + 0.07, "{vdd}"), (start + 5.0, "{vdd}"), (start + 5.07, "0")]
    lines = [" ".join(f"{time:.4f}n {level}" for time, level in points[index:index + 4])
             for index in range(0, len(points), 4)]
    return "pwl(0 0 " + "\n+ ".join(lines) + ")"


# The whole IP with its controller, its pins driven through real impedances
IP = """
vsupply vdd 0 {supply}
iibias vdd ibias 20u
rref refsrc ref 50
vref refsrc 0 {reference}
{pins}
xip vdd 0 ibias ref en rst_n mult0 mult1 mult2 mult3 mult4 win0 win1 manual
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 code_in7 inj_in trim0 trim1 trim2 trim3
+ clkout locked err code0 code1 code2 code3 code4 code5 code6 code7 ilcm
xload clkout 0 cap_cmim w=5.77u l=5.77u
{ring_start}
"""


def pin(name, level):
    """A pin held at level (a number or a source's text) through 1 kOhm."""
    text = level if isinstance(level, str) else f"{{{level}*vdd}}"
    return f"r{name} {name}src {name} 1k\nv{name} {name}src 0 {text}"


def bus(name, width, value):
    return [pin(f"{name}{bit}", (value >> bit) & 1) for bit in range(width)]


def ip_run(name, stop_ns, mult, trim_value, win=2, manual=1, code=0, inj_in=1, rst_n=1, supply="{vdd}",
           saves=("v(ref)", "v(clkout)"), extra="", control="", minutes=30, ring=None, reference=None):
    """Run the whole IP for stop_ns and return the wrdata file of saves with the printed values.

    reference, the text of a source, replaces the steady 100 MHz REF."""
    header, netlist, folder = spice.context()
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    image = spice.ROOT / "build/rtl/ilcm_ctrl_cosim.vvp"
    if not image.is_file():
        raise spice.SimulationError(f"{image} is missing: run make rtl")
    link = place / "ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    # ngspice lowers the case of sim_args, so the image is reached through a link beside the deck
    top = (spice.ROOT / "cells/ilcm.spice").read_text()
    top = top.replace("$ROOT/build/rtl/ilcm_ctrl_cosim.vvp", "./ctrl.vvp")
    top = top.replace(".include ilcm_analog.spice", f".include {spice.ROOT / 'cells/ilcm_analog.spice'}")
    (place / "ilcm_top.spice").write_text(top)

    pins = [pin("en", 1), pin("rst_n", rst_n), pin("manual", manual), pin("inj_in", inj_in)]
    pins += bus("mult", 5, mult) + bus("win", 2, win) + bus("code_in", 8, code) + bus("trim", 4, trim_value)
    # Set the DAC on its code through the operating point
    # The bridges hold the controller's outputs low there whatever an .ic asks, and a code that steps at the start
    # kicks vbp, which takes microseconds to recover, so the .ic goes on the outputs of both code inverters instead. The
    # dividers are stopped there by the low div_en, as before a search.
    if manual == 1:
        levels = [(f"xip.xa.cb{bit}", 1 - ((code >> bit) & 1)) for bit in range(8)]
        levels += [(f"xip.xa.cd{bit}", (code >> bit) & 1) for bit in range(8)]
        extra += "\n.ic " + " ".join(f"v({node})={{{level}*vdd}}" for node, level in levels)
    body = "\n".join([f".include {place / 'ilcm_top.spice'}",
                      IP.format(supply=supply, pins="\n".join(pins), reference=reference or REFERENCE,
                                ring_start=RING_START.format(prefix="xip.", level=ring or RING_LEVEL)), extra,
                      save_line(saves, control),
                      f".tran 10p {stop_ns}n", ".control", "set wr_singlescale", "run",
                      f"wrdata {name}.dat {' '.join(saves)}", control, ".endc"])
    found = spice.run(name, body, place, header, netlist, minutes=minutes)
    return place / f"{name}.dat", found


VECTOR = re.compile(r"\b[vi]\([^()]+\)", re.I)


def save_line(saves, control=""):
    """A .save of the written vectors and of every v() or i() that the control lines read.

    Every other vector is dropped, because keeping all 760 of them takes 3.7 GB over a chain run and
    6 to 8% more CPU. A control line must not read a node by its bare name, such as vdd in an expression.
    """
    vectors = dict.fromkeys(vector.lower() for vector in [*saves, *VECTOR.findall(control)])
    return ".save " + " ".join(re.sub(r"^i\((\w+)\)$", r"\1#branch", vector) for vector in vectors)


def edges(path, count, vdd):
    """Rising edges at half the supply of each saved wave, and the end of the trace."""
    from . import measure

    time, values = measure.read_wrdata(path, count)
    return [measure.rising_edges(time, value, vdd / 2) for value in values], time[-1]


def free_running_error(ref, clkout, mult, last):
    """The free-running ring's error against N REF (positive is fast) over reference periods 2 to last, the
    first left out for the start."""
    from . import measure

    return measure.period_frequencies(ref, clkout, 2, last).mean() / (mult * trim.REFERENCE_HZ) - 1


def free_running(ref, clkout, mult, last):
    """Print and return the free-running error, with the ring's drift over the same periods."""
    from . import measure

    error = free_running_error(ref, clkout, mult, last)
    print(f"  free-running error against N REF over periods 2 to {last}: {error * 100:+.3f}%, "
          f"drift {measure.frequency_drift(ref, clkout, 2, last) * 100:.3f}%", flush=True)
    return error


def search_code(mult, trim_value, win=2, rings=None, error=None):
    """The search's final code, from search.py on short runs of the DCO at this corner, and the ring supply
    interpolated there, which a run at that code can start from. With error, a fraction, the code is instead
    the one whose frequency on the same curve lies nearest that error against N REF (positive is fast)."""
    from . import search

    codes = [16, 90, 165, 239]
    found, supplies = dco_frequencies("search_points", [(trim_value, code) for code in codes], rings=rings)
    curve = trim.Curve((trim.units(trim_value, code), found[(trim_value, code)]) for code in codes)
    result = search.search(lambda code: curve.frequency(trim.units(trim_value, code)), mult, win)
    # Run on from the code where the controller would stop, so that a DCO out of range still gives its figures
    if result.err:
        print(f"  the search for N = {mult} ends on code {result.code} with ERR, and the run goes on from there",
              flush=True)
    errors = {value: curve.frequency(trim.units(trim_value, value)) / (mult * trim.REFERENCE_HZ) - 1
              for value in range(256)}
    code = result.code
    if error is not None:
        code = min(errors, key=lambda value: abs(errors[value] - error))
        print(f"  code {code} runs {errors[code] * 100:+.3f}% against N REF on the short-run curve, "
              f"beside the search's {result.code} at {errors[result.code] * 100:+.3f}%", flush=True)
    ring = float(np.interp(code, codes, [supplies[(trim_value, code)] for code in codes]))
    predicted = errors[code]
    print(f"  {'search ' if error is None else ''}code for N = {mult} at trim {trim_value}: {code}, "
          f"vring near {ring:.3f} V, predicted free-running error against N REF {predicted * 100:+.3f}%", flush=True)
    return code, ring


def settings(mult, error=None):
    """Production trim, code, starting vring and the free-running error predicted at that code."""
    chosen, rings = process_trim(mult)
    code, ring = search_code(mult, chosen, rings=rings, error=error)
    return chosen, code, ring, float("nan")
