"""Transistor runs shared by the command benches"""

import os
import re

import numpy as np

from . import measure, spice

REFERENCE_NS = 10
FIRST_EDGE_NS = 2
COUNTED = 10
DRIFT_LIMIT = 5e-4
START_TOLERANCE = 1e-3

# Reference periods of settling and of counting in each try of a block run, the first a short scout from a guess
BLOCK_COUNTED = 10
ATTEMPTS = ((2, 2), (3, BLOCK_COUNTED), (6, BLOCK_COUNTED), (12, BLOCK_COUNTED))
BEAT_TOLERANCE = 0.1

# Pins of the analog top level in the search state: injection off, dividers running
ANALOG = """
.param trim=15 code=128 ring_start=0.9 tstop={tstop}n
vsupply vdd 0 {{vdd}}
iibias vdd ibias 20u
rref refsrc ref 50
vref refsrc 0 pulse(0 {{vdd}} {first}n 70p 70p 4.93n 10n)
ren ensrc en 1k
ven ensrc 0 {{vdd}}
{trim_sources}
{code_sources}
vinj inj_en 0 0
vdiv div_en 0 {{vdd}}
xip vdd 0 ibias ref en trim0 trim1 trim2 trim3 code0 code1 code2 code3 code4 code5 code6 code7 inj_en div_en
+ clkout cnt_clk vring n0 n1 n2 n3 n4 ilcm_analog
xload clkout 0 cap_cmim w=5.77u l=5.77u
{ring_start}
"""

# Start the ring on a running pattern at the vring it will run at, so that vbp, which takes about 1 us to
# recover from a kick, is already where the running ring leaves it.
RING_START = """.ic v({prefix}vring)={{{level}}} v({prefix}n0)=0 v({prefix}n1)={{{level}}} v({prefix}n2)=0
+ v({prefix}n3)={{{level}}} v({prefix}n4)={{{level}/2}}"""

# DAC and its bias alone, the output held at a ring supply, over every code
DAC = """
vsupply vdd 0 {{vdd}}
iibias vdd ibias 20u
vtrim tsel 0 0
vcode csel 0 0
{bits}
xbias vdd 0 ibias trim0 trim1 trim2 trim3 vbp vbc ilcm_bias
venb enb 0 0
vhold vring 0 0
{dac}
.control
{sweeps}
.endc
"""

DAC_NETS = {"vdd": "vdd", "vss": "0", "vbp": "vbp", "vbc": "vbc", "enb": "enb", "vring": "vring",
            **{f"cb{bit}": f"cb{bit}" for bit in range(8)}}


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


def corner():
    return {"vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}


def ports(netlist, cell):
    """Port names of cell in the netlist that signoff hands the bench."""
    text = netlist.read_text()
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+((?:.*\n\+.*)*.*)$", text)
    if not match:
        raise spice.SimulationError(f"{cell} is not in {netlist}")
    return [word for word in match[1].replace("\n+", " ").split() if "=" not in word]


def dac_currents(name, holds, trims=range(16), vdd=None, temp=None):
    """DAC output current in A, as an array [hold][trim][code], with its output held at each of holds volts.

    Trims that are not swept are NaN.
    """
    header, netlist, folder = spice.context()
    nets = []
    for port in ports(netlist, "dco_dac"):
        if port.lower() not in DAC_NETS:
            raise spice.SimulationError(f"dco_dac has a port {port} that the DAC sweep does not drive")
        nets.append(DAC_NETS[port.lower()])
    bits = []
    for bit in range(4):
        bits.append(f"btrim{bit} trim{bit} 0 v=v(vdd)*(floor((v(tsel)+0.5)/{2 ** bit})"
                    f"-2*floor((v(tsel)+0.5)/{2 ** (bit + 1)}))")
    for bit in range(8):
        bits.append(f"bcode{bit} code{bit} 0 v=v(vdd)*(floor((v(csel)+0.5)/{2 ** bit})"
                    f"-2*floor((v(csel)+0.5)/{2 ** (bit + 1)}))")
        bits.append(f"xinv{bit} cb{bit} code{bit} vdd 0 sg13g2_inv_1")
    sweeps = []
    for number, hold in enumerate(holds):
        sweeps.append(f"alter vhold dc = {hold:.6f}")
        for trim_value in trims:
            sweeps += [f"alter vtrim dc = {trim_value}", "dc vcode 0 255 1",
                       f"wrdata hold{number}_trim{trim_value}.dat i(vhold)", "destroy all"]
    body = conditions(vdd, temp) + DAC.format(bits="\n".join(bits), dac=f"xdac {' '.join(nets)} dco_dac",
                                              sweeps="\n".join(sweeps))
    spice.run(name, body, folder / name, header, netlist, minutes=5 + len(holds) * len(trims) // 4)
    current = np.full((len(holds), 16, 256), np.nan)
    for number in range(len(holds)):
        for trim_value in trims:
            data = np.loadtxt(folder / name / f"hold{number}_trim{trim_value}.dat", ndmin=2)
            if data.shape != (256, 2) or np.any(data[:, 0] != np.arange(256)):
                raise spice.SimulationError(f"{name}: the sweep at hold {number}, trim {trim_value} is not codes 0 to 255")
            current[number, trim_value] = data[:, 1]
    swept = current[:, list(trims)]
    if not np.all(np.isfinite(swept)) or np.any(swept <= 0):
        raise spice.SimulationError(f"{name}: the DAC sources no current at some code")
    return current


def block_deck(points, stop_ns, vdd=None, temp=None):
    """Analog blocks run free at each (trim, code, vring start), one wrdata file a point."""
    body = [conditions(vdd, temp),
            ANALOG.format(tstop=stop_ns, first=FIRST_EDGE_NS, trim_sources=bit_sources("trim", 4, "trim"),
                          code_sources=bit_sources("code", 8, "code"),
                          ring_start=RING_START.format(prefix="", level="ring_start")),
            ".save v(ref) v(clkout) v(vring)",
            f".tran 10p {stop_ns}n",
            ".control",
            "set wr_singlescale"]
    for number, (trim_value, code_value, start) in enumerate(points):
        body += [f"alterparam trim={trim_value}", f"alterparam code={code_value}",
                 f"alterparam ring_start={start:.6f}", "reset", "run", f"wrdata point{number}.dat v(ref) v(clkout) v(vring)",
                 "destroy all"]
    body += [".endc"]
    return "\n".join(body)


def mean(time, wave, begin, end):
    """Time average of wave from begin to end."""
    span = (time >= begin) & (time <= end)
    if np.count_nonzero(span) < 2:
        raise measure.MeasureError(f"fewer than two samples from {begin:.4g} s to {end:.4g} s")
    time, wave = time[span], wave[span]
    return float(np.sum((wave[1:] + wave[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]))


def read_block(path, vdd, settle, counted, start):
    """Counted frequency, drift and mean vring over the last counted reference periods of a block run.

    Away from a multiple of REF the pulse generator's load on vring meets the ring at a new phase in each period,
    which moves single-period counts by up to 0.5%. The drift is therefore the change of counted frequency
    between two halves of h periods each, with h chosen so that h times the ratio of ring to REF frequency lies
    within a tenth of a whole number (the largest such h, else the nearest), so both halves meet the same phases
    and only a real trend remains.
    """
    time, (ref_wave, out_wave, vring_wave) = measure.read_wrdata(path, 3)
    if abs(vring_wave[0] - start) > 1e-3:
        raise spice.SimulationError(f"{path.name}: vring started at {vring_wave[0]:.4f} V, not {start:.4f} V")
    ref = measure.rising_edges(time, ref_wave, vdd / 2)
    out = measure.rising_edges(time, out_wave, vdd / 2)
    last = settle + counted
    if ref.size <= last:
        raise measure.MeasureError(f"{path.name}: {ref.size} reference edges, {last + 1} needed")
    ratio = measure.counted_frequency(ref, out, settle, last) * float(np.median(np.diff(ref)))
    offsets = {size: abs(size * ratio - round(size * ratio)) for size in range(1, counted // 2 + 1)}
    matched = [size for size, offset in offsets.items() if offset <= BEAT_TOLERANCE]
    half = max(matched) if matched else min(offsets, key=offsets.get)
    first, middle = last - 2 * half, last - half
    frequency = measure.counted_frequency(ref, out, first, last)
    drift = measure.counted_frequency(ref, out, middle, last) - measure.counted_frequency(ref, out, first, middle)
    return frequency, drift / frequency, mean(time, vring_wave, ref[first], ref[last])


def block_runs(name, points, vdd=None, temp=None, counted=BLOCK_COUNTED, tolerance=START_TOLERANCE):
    """Free-running DCO in the search state at each (trim, code, vring guess), run until settled.

    Returns {(trim, code): (frequency, vring)}. A point is settled when its counted frequency drifts under
    DRIFT_LIMIT over the counted periods and its mean vring there lies within tolerance of the vring it
    started from, since a start off the running vring kicks vbp. Points that are not are run again, longer,
    from the vring that they reached.
    """
    header, netlist, folder = spice.context()
    supply = corner()["vdd"] if vdd is None else vdd
    waiting = {(trim_value, code_value): start for trim_value, code_value, start in points}
    result = {}
    for attempt, (settle, longest) in enumerate(ATTEMPTS):
        if not waiting:
            break
        span = min(counted, longest)
        place = folder / f"{name}_{attempt}"
        todo = [(trim_value, code_value, start) for (trim_value, code_value), start in waiting.items()]
        stop = FIRST_EDGE_NS + REFERENCE_NS * (settle + span) + 2
        spice.run(f"{name}_{attempt}", block_deck(todo, stop, vdd, temp), place, header, netlist,
                  includes=["cells/ilcm_analog.spice"], minutes=10 + 2 * len(todo) * (settle + span) // 10)
        for number, (trim_value, code_value, start) in enumerate(todo):
            frequency, drift, vring = read_block(place / f"point{number}.dat", supply, settle, span, start)
            settled = abs(drift) < DRIFT_LIMIT and abs(vring - start) < tolerance
            print(f"  trim {trim_value} code {code_value}: {frequency / 1e9:.5f} GHz, vring {vring:.4f} V "
                  f"from {start:.4f} V, drift {drift * 100:+.4f}%{'' if settled else ', run again'}", flush=True)
            if settled:
                result[(trim_value, code_value)] = (frequency, vring)
                del waiting[(trim_value, code_value)]
            else:
                waiting[(trim_value, code_value)] = vring
    if waiting:
        raise spice.SimulationError(f"{name}: no settled run at {sorted(waiting)} after {len(ATTEMPTS)} tries")
    return result


# The whole IP with its controller, its pins driven through real impedances
IP = """
vsupply vdd 0 {supply}
iibias vdd ibias 20u
rref refsrc ref 50
vref refsrc 0 pulse(0 {{vdd}} {first}n 70p 70p 4.93n 10n)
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


def saved_name(save):
    """The .save form of a wrdata vector: i(source) is saved as its branch."""
    return re.sub(r"^i\((\w+)\)$", r"\1#branch", save)


def ip_run(name, stop_ns, mult, trim_value, ring_start, win=2, manual=1, code=0, inj_in=1, rst_n=1, supply="{vdd}",
           saves=("v(ref)", "v(clkout)"), outputs=None, control="", minutes=30):
    """Run the whole IP for stop_ns and return the wrdata file of saves with the printed values.

    outputs gives the controller's code, inj_en and div_en at the operating point; by default those of MANUAL
    mode with INJ_IN low.
    """
    header, netlist, folder = spice.context()
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    image = spice.ROOT / "build/rtl/ilcm_ctrl_cosim.vvp"
    if not image.is_file():
        raise spice.SimulationError(f"{image} is missing: run make rtl")
    link = place / "ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)

    # Reach the image through a link beside the deck, because ngspice lowers the case of sim_args
    top = (spice.ROOT / "cells/ilcm.spice").read_text()
    top = top.replace("$ROOT/build/rtl/ilcm_ctrl_cosim.vvp", "./ctrl.vvp")
    top = top.replace(".include ilcm_analog.spice", f".include {spice.ROOT / 'cells/ilcm_analog.spice'}")
    (place / "ilcm_top.spice").write_text(top)

    pins = [pin("en", 1), pin("rst_n", rst_n), pin("manual", manual), pin("inj_in", inj_in)]
    pins += bus("mult", 5, mult) + bus("win", 2, win) + bus("code_in", 8, code) + bus("trim", 4, trim_value)

    # Hold the inverted controller outputs at their first values through the operating point. The bridges drive
    # 0 there whatever the controller will drive, and a DAC that starts on code 0 and switches at once kicks vbp
    # and runs about 10% fast for hundreds of ns. The dividers are held stopped, as before a search, because
    # running TSPC nodes have no DC path and the operating point fails at ss and -40 C.
    first_code, first_inj, first_div = (code, 0, 1) if outputs is None else outputs
    levels = [(f"xip.xa.cb{bit}", 1 - ((first_code >> bit) & 1)) for bit in range(8)]
    levels += [("xip.xa.inj_enb", 1 - first_inj), ("xip.xa.stop", 1)]
    extra = ".ic " + " ".join(f"v({node})={{{level}*vdd}}" for node, level in levels)
    body = "\n".join([f".include {place / 'ilcm_top.spice'}",
                      IP.format(supply=supply, pins="\n".join(pins), first=FIRST_EDGE_NS,
                                ring_start=RING_START.format(prefix="xip.", level=f"{ring_start:.6f}")),
                      extra, f".save {' '.join(map(saved_name, saves))}",
                      f".tran 10p {stop_ns}n", ".control", "set wr_singlescale", "run",
                      f"wrdata {name}.dat {' '.join(saves)}", control, "rusage all", ".endc"])
    found = spice.run(name, body, place, header, netlist, minutes=minutes)
    return place / f"{name}.dat", found


def edges(path, count, vdd):
    """Rising edges at half the supply of each saved wave, and the end of the trace."""
    time, values = measure.read_wrdata(path, count)
    return [measure.rising_edges(time, value, vdd / 2) for value in values], time[-1]


def free_running(ref, out, mult, last, predicted):
    """Print the figures of the free-running part that ends at reference edge last, and return its error."""
    first = last - COUNTED
    if first < 0:
        raise measure.MeasureError(f"only {last} free-running reference periods, {COUNTED} needed")
    drift = measure.frequency_drift(ref, out, first, last)
    frequency = measure.counted_frequency(ref, out, first, last)
    reference = float(np.median(np.diff(ref)))
    error = frequency * reference / mult - 1
    print(f"drift_pct = {drift * 100:.4f}")
    print(f"free_error_pct = {error * 100:.4f}")
    print(f"predicted_error_pct = {predicted * 100:.4f}")
    print(f"prediction_gap_pct = {(error - predicted) * 100:.4f}", flush=True)
    return error


# Settled free-running start, then INJ_IN raised just after this reference edge
FREE_CYCLES = 15
INJ_DELAY_NS = 1


def lock_run(name, mult, setup, locked_cycles, saves=(), supply="{vdd}", minutes=40):
    """Whole IP in MANUAL mode from a settled start, INJ_IN raised after FREE_CYCLES reference periods.

    setup is (trim, code, vring, predicted error) from the model. The run lasts until locked_cycles reference
    periods after the first injection, allowing for the two falling REF edges that INJ_IN passes. Returns the
    reference and output edges, the index of the reference edge of the first pulse, the time axis and every
    saved wave by name.
    """
    trim_value, code, vring, predicted = setup
    vdd = corner()["vdd"]
    rise = FIRST_EDGE_NS + REFERENCE_NS * FREE_CYCLES + INJ_DELAY_NS
    inj = f"pwl(0 0 {rise}n 0 {rise + 0.07}n {{vdd}})"
    stop = FIRST_EDGE_NS + REFERENCE_NS * (FREE_CYCLES + 2 + locked_cycles + 1) + 2
    names = ("v(ref)", "v(clkout)", "v(xip.xa.inj)", "v(xip.vring)") + tuple(saves)
    data, _ = ip_run(name, stop, mult, trim_value, vring, code=code, inj_in=inj, supply=supply, saves=names,
                     minutes=minutes)
    time, waves = measure.read_wrdata(data, len(names))
    waves = dict(zip(names, waves))
    ref = measure.rising_edges(time, waves["v(ref)"], vdd / 2)
    out = measure.rising_edges(time, waves["v(clkout)"], vdd / 2)

    # Find the first pulse on the injection switch gate, which swings to vring
    pulses = measure.rising_edges(time, waves["v(xip.xa.inj)"], vring / 2)
    pulses = pulses[pulses > rise * 1e-9]
    if pulses.size == 0:
        raise measure.MeasureError(f"{name}: no injection pulse after INJ_IN rose")
    on = int(np.searchsorted(ref, pulses[0] - REFERENCE_NS * 1e-9 / 2))
    print(f"  INJ_IN at {rise} ns, first pulse at {pulses[0] * 1e9:.2f} ns (reference edge {on})", flush=True)
    if on < FREE_CYCLES or ref.size < on + locked_cycles + 1:
        raise measure.MeasureError(f"{name}: injection from reference edge {on} leaves too short a run")
    free_running(ref, out, mult, FREE_CYCLES, predicted)
    return ref, out, on, time, waves
