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


def divider_slips(ref, clkout, counter):
    """Counter-clock periods, before injection, that do not hold exactly four output edges."""
    before = counter[(counter > ref[1]) & (counter < ref[INJECTION_CYCLE])]
    if before.size < 10:
        raise measure.MeasureError(f"only {before.size} counter edges while free-running")
    held = np.searchsorted(clkout, before[1:]) - np.searchsorted(clkout, before[:-1])
    return int(np.count_nonzero(held != 4))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--power", action="store_true", help="report supply power instead of the lock figures")
    args = parser.parse_args()
    mult = round(float(os.environ["SIGNOFF_MULT"]))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The search code here comes from search.py on short transistor runs, until the model exists
    chosen, rings = runs.process_trim(mult)
    code, ring = runs.search_code(mult, chosen, rings=rings)

    if args.power:
        # Lock from the start with the counter stopped, and average the last ten periods
        stop = 2 + 10 * 30
        control = f"meas tran isupply avg i(vsupply) from={stop - 100}n to={stop}n\nprint isupply"
        _, found = runs.ip_run("power", stop, mult, chosen, code=code, inj_in=1, control=control, ring=ring)
        print(f"power_mw = {-found['isupply'] * vdd * 1e3:.4f}")
        return

    # Run free for ten cycles, then raise INJ_IN on a falling REF edge
    rise = 2 + 10 * INJECTION_CYCLE + 5
    inj = f"pwl(0 0 {rise}n 0 {rise + 0.07}n {{vdd}})"
    stop = 2 + 10 * REFERENCE_CYCLES + 4
    data, _ = runs.ip_run("lock", stop, mult, chosen, code=code, inj_in=inj, ring=ring,
                          saves=("v(ref)", "v(clkout)", "v(xip.cnt_clk)", "v(xip.xa.inj)"))
    (ref, clkout, counter, _), end = runs.edges(data, 4, vdd)

    counts = measure.counts_per_period(ref, clkout, mult, end)
    first = INJECTION_CYCLE + 1
    try:
        settled = measure.settle_cycle(counts, mult)
    except measure.MeasureError:
        # The last period is off, so the run never settled
        settled = counts.size
    judged = counts.size - JUDGED
    print(f"  counts per period: {' '.join(map(str, counts))}", flush=True)

    # Free-running figures over the periods before injection, the first one left out for the start
    free = measure.period_frequencies(ref, clkout, 2, first)
    print(f"  free-running error against N REF over periods 2 to {first}: "
          f"{(free.mean() / (mult * 1e8) - 1) * 100:+.3f}%, drift {measure.frequency_drift(ref, clkout, 2, first) * 100:.3f}%",
          flush=True)
    print(f"  first-edge drift over the judged periods: {measure.edge_drift(ref, clkout, judged, mult) * 1e12:+.2f} ps",
          flush=True)

    # Time the injection pulses of the judged periods against the locked period; they swing to vring
    time, (*_, pulse) = measure.read_wrdata(data, 4)
    kept = time >= ref[judged]
    widths = measure.pulse_widths(time[kept], pulse[kept], pulse[kept].max() / 2)
    print(f"  injection pulse {widths.mean() * 1e12:.1f} ps, {widths.mean() * mult / np.median(np.diff(ref)):.3f} "
          f"of the locked period", flush=True)

    print(f"divider_slips = {divider_slips(ref, clkout, counter)}")
    print(f"settle_cycles = {max(0, settled - first)}")
    print(f"edge_spread_ps = {measure.edge_spread(ref, clkout, judged, mult) * 1e12:.3f}")
    print(f"periods_off = {measure.periods_off(counts, mult, JUDGED)}")
    residual = measure.locked_residual(ref, clkout, mult, judged)
    print(f"residual_pct = {residual * 100:.4f}")


if __name__ == "__main__":
    main()
