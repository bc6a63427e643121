#!/usr/bin/env python3
"""Lock from the model's search code in MANUAL mode"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, model, runs  # noqa: E402

ACQUIRE = 30
JUDGED = 10


def divider_slips(ref, clkout, counter, last):
    """Counter-clock periods, while free-running, that do not hold exactly four output edges."""
    before = counter[(counter > ref[1]) & (counter < ref[last])]
    if before.size < 10:
        raise measure.MeasureError(f"only {before.size} counter edges while free-running")
    held = np.searchsorted(clkout, before[1:]) - np.searchsorted(clkout, before[:-1])
    return int(np.count_nonzero(held != 4))


def pulse_widths(time, wave, threshold, begin, end):
    """Width of each pulse that rises between begin and end."""
    rises = measure.rising_edges(time, wave, threshold)
    falls = measure.rising_edges(time, -wave, -threshold)
    widths = []
    for rise in rises[(rises >= begin) & (rises < end)]:
        after = falls[falls > rise]
        if after.size == 0:
            raise measure.MeasureError(f"the pulse at {rise:.4g} s never ends")
        widths.append(after[0] - rise)
    if not widths:
        raise measure.MeasureError("no injection pulse in the judged periods")
    return np.array(widths)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--power", action="store_true", help="report supply power instead of the lock figures")
    args = parser.parse_args()
    mult = round(float(os.environ["SIGNOFF_MULT"]))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Take trim, search code and start from the model
    setup = model.bench_setup(mult)
    print(f"  trim {setup[0]}, code {setup[1]}, vring start {setup[2]:.4f} V", flush=True)

    # Run settled and free, then lock for ACQUIRE cycles and judge the ten after them
    saves = ("i(vsupply)",) if args.power else ("v(xip.cnt_clk)",)
    ref, clkout, on, time, waves = runs.lock_run("power" if args.power else "lock", mult, setup, ACQUIRE + JUDGED,
                                                 saves=saves)
    judged = on + ACQUIRE
    window = ref[:judged + JUDGED + 1]

    if args.power:
        current = runs.mean(time, waves["i(vsupply)"], ref[judged], ref[judged + JUDGED])
        print(f"power_mw = {-current * vdd * 1e3:.4f}")
        return

    counts = measure.counts_per_period(ref, clkout, mult, time[-1])[:judged + JUDGED]
    print(f"  counts per period: {' '.join(map(str, counts))}", flush=True)
    try:
        settled = measure.settle_cycle(counts, mult)
    except measure.MeasureError:
        # The last judged period is off, so the run never settled
        settled = counts.size
    counter = measure.rising_edges(time, waves["v(xip.cnt_clk)"], vdd / 2)
    print(f"divider_slips = {divider_slips(ref, clkout, counter, runs.FREE_CYCLES)}")
    print(f"settle_cycles = {max(0, settled - on)}")
    print(f"edge_spread_ps = {measure.edge_spread(window, clkout, judged, mult) * 1e12:.3f}")
    print(f"edge_drift_ps = {measure.edge_drift(window, clkout, judged, mult) * 1e12:.3f}")
    print(f"periods_off = {measure.periods_off(counts, mult, JUDGED)}")
    print(f"residual_pct = {measure.locked_residual(window, clkout, mult, judged) * 100:.4f}")

    # Compare the pulse with the free-running period
    vring = runs.mean(time, waves["v(xip.vring)"], ref[judged], ref[judged + JUDGED])
    widths = pulse_widths(time, waves["v(xip.xa.inj)"], vring / 2, ref[judged] - 1e-9, ref[judged + JUDGED] - 1e-9)
    free = measure.counted_frequency(ref, clkout, runs.FREE_CYCLES - runs.COUNTED, runs.FREE_CYCLES)
    print(f"pulse_width_ratio = {float(np.mean(widths)) * free:.4f}")


if __name__ == "__main__":
    main()
