"""Transistor runs shared by the command benches"""

import os
import re

from . import spice, trim

# Start the ring from a running pattern on a likely vring. From its metastable operating point it starts with a
# kick that moves vbp by about 8 mV, which the 250 pF of DAC and reference gates take hundreds of ns to recover.
RING_LEVEL = "{min(0.9, vdd-0.25)}"
RING_START = """.param ring_start={level}
.ic v({prefix}vring)={{ring_start}} v({prefix}n0)=0 v({prefix}n1)={{ring_start}} v({prefix}n2)=0
+ v({prefix}n3)={{ring_start}} v({prefix}n4)={{ring_start/2}}"""


def conditions(vdd=None, temp=None):
    """Lines that move a run off the corner's own supply and temperature."""
    lines = []
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    if temp is not None:
        lines.append(f".temp {temp}")
    return "\n".join(lines)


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


def settings(mult, error=None):
    """Production trim, code, starting vring and the free-running error that the model predicts at that code.

    The code is the model's search code at the corner, or with error, a fraction, the code whose model frequency
    lies nearest that error against N REF (positive is fast). A search that ends with ERR runs on from its code,
    so that every corner prints its figures.
    """
    from . import model

    start = model.bench_start(mult)
    code = start.code if error is None else start.model.code_nearest(error, mult)
    if start.result.err:
        print(f"  the search for N = {mult} ends on code {code} with ERR, and the run goes on from there", flush=True)
    predicted = start.model.error(code, mult)
    ring = start.model.volts(code)
    print(f"  code for N = {mult} at trim {start.trim}: {code}, vring near {ring:.4f} V, predicted free-running "
          f"error against N REF {predicted * 100:+.3f}%", flush=True)
    return start.trim, code, ring, predicted
