#!/usr/bin/env python3
"""DAC current settling on the running ring"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, model, runs, spice  # noqa: E402

MULT = 16
CODE = 128
CODE_SWITCHED = 192
TRIM_HIGH = 15
TRIM_CHANGE_NS = 10
CODE_CHANGE_NS = 20
PROBE_NS = 30
REFERENCE_NS = 200
REFERENCE_AVERAGE_NS = 150

# The first count window opens 218 REF cycles after release, and TRIM may fall just before it. The current there
# is taken over the ring cycles of one REF period, because the DAC current swings by about 10% within a cycle.
WINDOW_OPENS_NS = 2180
WINDOW_NS = 10

# A later window opens 48 REF cycles after the code change. The current is read there over one REF period, as where
# the first window opens; a mean over the whole 256-cycle window would be closer to the settled current and took
# 2,560 ns more of the ring.
SWITCH_OPENS_NS = 480

# The DAC has its own supply, so the current of vcore is the DAC current. The replica chain in dco_core sits on
# vring as in the IP, held still with start low, and the level shifter, which also draws from vring there, is left
# out. Bit 7 is on, and bit 6 reaches the DAC in both polarities through kit inverters, as in the IP.
DECK = """
.param ring_start={ring_start:.4f}
vsupply vdd 0 {{vdd}}
iibias vdd ibias 20u
vcore vdd_core 0 {{vdd}}
vlow low 0 0
vhigh high 0 {{vdd}}

* TRIM and code bit 6, each from its first to its second value at {change}n
{trim_sources}
xbias vdd 0 ibias trim0 trim1 trim2 trim3 vbp vbc ilcm_bias
rcode6 code6src code6 1k
vcode6 code6src 0 {code6}
xinv6 cb6 code6 vdd 0 sg13g2_inv_1
xinvd6 cd6 cb6 vdd 0 sg13g2_inv_1

* DAC on code 128 or 192 feeding its ring
xcore vdd_core 0 vbp vbc high low low low low low low low cd6 high high high high high high high cb6 low
+ low vring vring low rep r0 r1 r2 r3 r4 dco_core

* Start the ring on a running pattern
.ic v(vring)={{ring_start}} v(r0)=0 v(r1)={{ring_start}} v(r2)=0 v(r3)={{ring_start}} v(r4)={{ring_start/2}}

.save i(vcore) v(vring) v(r0)
.tran 1n {stop}n {keep}n 10p
.control
set noprintop
set wr_singlescale
run
wrdata {name}.dat i(vcore) v(vring) v(r0)
.endc
"""


def step(first, second, change_ns, vdd):
    """A source's text that moves from level first to level second, in volts, at change_ns."""
    if first == second:
        return f"{first * vdd:g}"
    return f"pwl(0 {first * vdd:g} {change_ns}n {first * vdd:g} {change_ns + 0.07:.2f}n {second * vdd:g})"


def bit(value, number):
    return (value >> number) & 1


def core_run(name, trims, codes, stop_ns, ring_start, vdd, keep_ns=0):
    """Run one DAC and ring, TRIM and code stepping from their first to their second values, and return time,
    DAC current, ring supply and the ring's rising edges from keep_ns on."""
    header, netlist, folder = spice.context()
    change = TRIM_CHANGE_NS if trims[0] != trims[1] else CODE_CHANGE_NS
    trim_lines = []
    for number in range(4):
        levels = [bit(value, number) for value in trims]
        trim_lines += [f"rtrim{number} trim{number}src trim{number} 1k",
                       f"vtrim{number} trim{number}src 0 {step(*levels, change, vdd)}"]
    body = DECK.format(ring_start=ring_start, change=change, trim_sources="\n".join(trim_lines),
                       code6=step(*[bit(value, 6) for value in codes], change, vdd), stop=stop_ns, keep=keep_ns,
                       name=name)
    spice.run(name, body, folder / name, header, netlist, minutes=30)
    time, (current, ring, node) = measure.read_wrdata(folder / name / f"{name}.dat", 3)
    level = float(np.median(ring))
    edges = measure.rising_edges(time, node, level / 2, hysteresis=level / 4)
    # ngspice gives a source's current into its positive node, so the DAC current reads negative
    return time, -current, ring, edges


def averages(run, start_ns, stop_ns):
    """DAC current and ring supply over the whole ring cycles from start_ns to stop_ns."""
    time, current, ring, edges = run
    return [measure.cycle_average(time, value, edges, start_ns * 1e-9, stop_ns * 1e-9) for value in (current, ring)]


def ring_supply(name, trim_value, code, guess, vdd):
    """The settled ring supply at one state, by a secant step over two short runs.

    A run's ring settles within a few ns to a supply set by its start, because vbp follows over hundreds of ns.
    The settled supply is where that supply equals the start.
    """
    starts, supplies = [], []
    start = guess
    for number in range(2):
        run = core_run(f"{name}{number}", (trim_value, trim_value), (code, code), PROBE_NS, start, vdd)
        _, ring = averages(run, PROBE_NS / 3, PROBE_NS)
        starts.append(start)
        supplies.append(ring)
        start = ring
    offsets = [ring - begin for begin, ring in zip(starts, supplies)]
    settled = supplies[-1]
    if abs(offsets[1] - offsets[0]) > 1e-4:
        settled = starts[1] - offsets[1] * (starts[1] - starts[0]) / (offsets[1] - offsets[0])
    print(f"  ring supply at trim {trim_value}, code {code}: {settled:.4f} V, from {supplies[0]:.4f} V at "
          f"{starts[0]:.4f} V and {supplies[1]:.4f} V at {starts[1]:.4f} V", flush=True)
    return settled


def settled_run(name, trim_value, code, ring_start, vdd):
    """Settled DAC current at one state, started on its own ring supply, with the drift between the halves of
    the average."""
    begin = REFERENCE_NS - REFERENCE_AVERAGE_NS
    middle = REFERENCE_NS - REFERENCE_AVERAGE_NS / 2
    run = core_run(name, (trim_value, trim_value), (code, code), REFERENCE_NS, ring_start, vdd)
    current, ring = averages(run, begin, REFERENCE_NS)
    early, _ = averages(run, begin, middle)
    late, _ = averages(run, middle, REFERENCE_NS)
    drift = measure.settling_error(late, early)
    print(f"  settled at trim {trim_value}, code {code}: {current * 1e6:.4f} uA, vring {ring:.4f} V, "
          f"drift {drift * 100:.4f}% over the last {REFERENCE_AVERAGE_NS} ns", flush=True)
    return current


def main():
    corner = runs.corner()
    vdd = corner["vdd"]

    # Take the N = 16 trim from the model's production trim, and each state's ring supply from the model
    point = model.bench_start(MULT)
    chosen = point.trim
    conditions = point.conditions
    states = [(0, CODE), (chosen, CODE_SWITCHED), (TRIM_HIGH, CODE), (chosen, CODE)]
    conditions.sweep({trim_value for trim_value, _ in states})
    # The states' ring supplies only start the secant steps below, so a state whose ring runs cannot be counted
    # starts from the curve of the runs already made. At ss and -40 C, TRIM 0 and code 128 give 46 uA and 0.61 GHz,
    # where the model's counted ring run moved by 8% between the halves of its window and stopped the bench.
    try:
        conditions.refine(lambda: [conditions.model(trim_value).operating_point(code)[0]
                                   for trim_value, code in states], "the bias bench's states", model.COARSE_SPREAD)
    except model.ModelError as error:
        print(f"  ring supplies start from the present curve: {error}", flush=True)

    def ring_guess(trim_value, code):
        return conditions.model(trim_value).volts(code)

    # Settle each final state from its own ring supply
    low_ring = ring_supply("supply_trim", 0, CODE, ring_guess(0, CODE), vdd)
    low_current = settled_run("settled_trim", 0, CODE, low_ring, vdd)
    switched_ring = ring_supply("supply_code", chosen, CODE_SWITCHED, ring_guess(chosen, CODE_SWITCHED), vdd)
    switched_current = settled_run("settled_code", chosen, CODE_SWITCHED, switched_ring, vdd)

    # Drop TRIM from 15 to 0 and read the current where the first window opens
    opens = WINDOW_OPENS_NS + TRIM_CHANGE_NS
    run = core_run("trim_change", (TRIM_HIGH, 0), (CODE, CODE), opens + WINDOW_NS, ring_guess(TRIM_HIGH, CODE),
                   vdd, keep_ns=opens - WINDOW_NS)
    current, _ = averages(run, opens, opens + WINDOW_NS)
    settle = measure.settling_error(current, low_current)
    print(f"  trim 15 to 0: {current * 1e6:.4f} uA {WINDOW_OPENS_NS} ns after the change against "
          f"{low_current * 1e6:.4f} uA settled", flush=True)

    # Switch 64 units on from a settled start and read the current where the window opens
    start = ring_supply("supply_before", chosen, CODE, ring_guess(chosen, CODE), vdd)
    first, last = CODE_CHANGE_NS + SWITCH_OPENS_NS, CODE_CHANGE_NS + SWITCH_OPENS_NS + WINDOW_NS
    run = core_run("code_change", (chosen, chosen), (CODE, CODE_SWITCHED), last, start, vdd,
                   keep_ns=first - WINDOW_NS)
    current, ring = averages(run, first, last)
    switch = measure.settling_error(current, switched_current)
    print(f"  code 128 to 192 at trim {chosen}: {current * 1e6:.4f} uA from {first} to {last} ns against "
          f"{switched_current * 1e6:.4f} uA settled, vring {ring:.4f} V", flush=True)

    print(f"settle_error_pct = {settle * 100:.6f}")
    print(f"switch_error_pct = {switch * 100:.6f}")


if __name__ == "__main__":
    main()
