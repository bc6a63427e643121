#!/usr/bin/env python3
"""Lock from the search code in MANUAL mode"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, runs  # noqa: E402

REFERENCE_CYCLES = 50
INJECTION_CYCLE = 10
JUDGED = 10
PROBE_LOCKED = 12
PROBES = 3
ERROR_LEAST = 0.001
ERROR_LIMIT = 0.004
CODE_STEP = 0.0017
SAVES = ("v(ref)", "v(clkout)", "v(xip.cnt_clk)", "v(xip.xa.inj)")


def divider_slips(ref, clkout, counter):
    """Counter-clock periods, before injection, that do not hold exactly four output edges."""
    before = counter[(counter > ref[1]) & (counter < ref[INJECTION_CYCLE])]
    if before.size < 10:
        raise measure.MeasureError(f"only {before.size} counter edges while free-running")
    held = np.searchsorted(clkout, before[1:]) - np.searchsorted(clkout, before[:-1])
    return int(np.count_nonzero(held != 4))


def lock_run(name, cycles, mult, chosen, code, ring, vdd, reference=None):
    """Run free for ten cycles, raise INJ_IN on a falling REF edge, and return edges, end and injection pulse."""
    rise = 2 + 10 * INJECTION_CYCLE + 5
    inj = f"pwl(0 0 {rise}n 0 {rise + 0.07}n {{vdd}})"
    stop = 2 + 10 * cycles + 4
    data, _ = runs.ip_run(name, stop, mult, chosen, code=code, inj_in=inj, ring=ring, saves=SAVES,
                          reference=reference)
    edges, end = runs.edges(data, 4, vdd)
    time, (*_, pulse) = measure.read_wrdata(data, 4)
    return edges, end, time, pulse


def first_pulse(time, pulse):
    starts = measure.rising_edges(time, pulse, pulse.max() / 2)
    if starts.size == 0:
        raise measure.MeasureError("no injection pulse")
    return float(starts[0])


def free_error(ref, clkout, mult):
    return runs.free_running_error(ref, clkout, mult, INJECTION_CYCLE + 1)


def worst_phase(mult, chosen, code, ring, vdd, target):
    """Code and REF that put the first injection half an output period off the locked phase, and the probe's
    locked first-edge delay.

    Short lock runs find the phase of the free-running ring at the first pulse. With target, a free-running
    error, the code moves until the ring runs free on the same side of N REF, between ERROR_LEAST and
    ERROR_LIMIT off, because the short-run curve misplaces it by a code or two and REF pulls a ring that runs
    near N REF onto it. From the edge that fires the first pulse on, REF is then delayed so that the pulse meets
    the ring half a period off. A REF delayed from the start would not do, because REF's own pull on the free
    ring drags the ring's phase along with it.
    """
    period = 10 / mult
    for probe in range(PROBES):
        (ref, clkout, _, _), _, time, pulse = lock_run(f"phase_probe{probe}", INJECTION_CYCLE + PROBE_LOCKED, mult,
                                                       chosen, code, ring, vdd)
        error = free_error(ref, clkout, mult)
        print(f"  probe at code {code}: free-running error {error * 100:+.3f}%", flush=True)
        if target is None or (error * target > 0 and ERROR_LEAST <= abs(error) <= ERROR_LIMIT):
            break
        step = max(1, round(abs(target - error) / CODE_STEP))
        code += step if target > error else -step
    else:
        raise measure.MeasureError(f"no code within {PROBES} probes runs free {ERROR_LEAST * 100}% to "
                                   f"{ERROR_LIMIT * 100}% off on the side of {target * 100:+.2f}%")

    start = first_pulse(time, pulse)
    locked = measure.locked_delay(ref, clkout, ref.size - 6, mult)
    phase = measure.injection_phase(ref, clkout, start, mult, ref.size - 6, locked)
    edge = int(np.searchsorted(ref, start)) - 1
    delay = (phase - 0.5) % 1.0 * period
    print(f"  phase at the first injection {phase:.3f} of a period, REF delayed by {delay:.4f} ns from edge {edge}",
          flush=True)
    return code, runs.stepped_reference(2 + 10 * REFERENCE_CYCLES + 4, edge, delay), locked


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--power", action="store_true", help="report supply power instead of the lock figures")
    parser.add_argument("--error", type=float, help="start from the code nearest this free-running error, in %%")
    parser.add_argument("--worst-phase", action="store_true",
                        help="move REF so that the first injection meets the ring half a period off its locked phase")
    args = parser.parse_args()
    mult = round(float(os.environ["SIGNOFF_MULT"]))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The search code here comes from search.py on short transistor runs, until the model exists
    chosen, rings = runs.process_trim(mult)
    error = None if args.error is None else args.error / 100
    code, ring = runs.search_code(mult, chosen, rings=rings, error=error)

    if args.power:
        # Lock from the start with the counter stopped, and average the last ten periods
        stop = 2 + 10 * 30
        control = f"meas tran isupply avg i(vsupply) from={stop - 100}n to={stop}n\nprint isupply"
        _, found = runs.ip_run("power", stop, mult, chosen, code=code, inj_in=1, control=control, ring=ring)
        print(f"power_mw = {-found['isupply'] * vdd * 1e3:.4f}")
        return

    # Place the first injection at the worst phase
    reference = None
    if args.worst_phase:
        code, reference, probe_locked = worst_phase(mult, chosen, code, ring, vdd, error)

    (ref, clkout, counter, _), end, time, pulse = lock_run("lock", REFERENCE_CYCLES, mult, chosen, code, ring, vdd,
                                                           reference)

    counts = measure.counts_per_period(ref, clkout, mult, end)
    first = INJECTION_CYCLE + 1
    try:
        settled = measure.settle_cycle(counts, mult)
    except measure.MeasureError:
        # The last period is off, so the run never settled
        settled = counts.size
    judged = counts.size - JUDGED
    print(f"  counts per period: {' '.join(map(str, counts))}", flush=True)

    # Free-running figures over the periods before injection
    runs.free_running(ref, clkout, mult, first)
    print(f"  first-edge drift over the judged periods: {measure.edge_drift(ref, clkout, judged, mult) * 1e12:+.2f} ps",
          flush=True)

    # Time the injection pulses of the judged periods against the locked period; they swing to vring
    kept = time >= ref[judged]
    widths = measure.pulse_widths(time[kept], pulse[kept], pulse[kept].max() / 2)
    print(f"  injection pulse {widths.mean() * 1e12:.1f} ps, {widths.mean() * mult / np.median(np.diff(ref)):.3f} "
          f"of the locked period", flush=True)

    if args.worst_phase:
        # Phase against the probe's lock, as set, and against this run's own lock
        start = first_pulse(time, pulse)
        print(f"probe_phase = {measure.injection_phase(ref, clkout, start, mult, judged, probe_locked):.4f}")
        print(f"injection_phase = {measure.injection_phase(ref, clkout, start, mult, judged):.4f}")
        print(f"free_error_pct = {free_error(ref, clkout, mult) * 100:.4f}")
        print(f"code = {code}")
    print(f"divider_slips = {divider_slips(ref, clkout, counter)}")
    print(f"settle_cycles = {max(0, settled - first)}")
    print(f"edge_spread_ps = {measure.edge_spread(ref, clkout, judged, mult) * 1e12:.3f}")
    print(f"periods_off = {measure.periods_off(counts, mult, JUDGED)}")
    residual = measure.locked_residual(ref, clkout, mult, judged)
    print(f"residual_pct = {residual * 100:.4f}")


if __name__ == "__main__":
    main()
