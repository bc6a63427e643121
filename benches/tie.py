#!/usr/bin/env python3
"""Locked time-interval error under 10 MHz supply ripple"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, runs  # noqa: E402

INJECTION_CYCLE = 12
RIPPLE_START_NS = 2 + 10 * (INJECTION_CYCLE + 18)
RIPPLE_PERIODS = 3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--error", type=float, help="start from the code nearest this free-running error, in %%")
    args = parser.parse_args()
    mult = round(float(os.environ["SIGNOFF_MULT"]))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Trim and search code at this corner
    chosen, code, ring, predicted = runs.settings(mult, None if args.error is None else args.error / 100)

    # Run free, lock, then put 10 mV peak-to-peak at 10 MHz on VDD for three periods
    rise = 2 + 10 * INJECTION_CYCLE + 5
    inj = f"pwl(0 0 {rise}n 0 {rise + 0.07}n {{vdd}})"
    supply = f"sin({{vdd}} 5m 10meg {RIPPLE_START_NS}n)"
    stop = RIPPLE_START_NS + 100 * RIPPLE_PERIODS + 4
    data, _ = runs.ip_run("tie", stop, mult, chosen, code=code, inj_in=inj, supply=supply, ring=ring)
    (ref, clkout), _ = runs.edges(data, 2, vdd)

    # Report the free-running ring before injection beside the error predicted at its code
    free = runs.free_running(ref, clkout, mult, INJECTION_CYCLE + 1)
    print(f"  free-running error {free * 100:+.3f}% against {predicted * 100:+.3f}% predicted at code {code}",
          flush=True)
    start = int((ref < RIPPLE_START_NS * 1e-9).sum())
    end = start + 10 * RIPPLE_PERIODS
    tie = measure.tie_peak_to_peak(ref[:end + 1], clkout, mult, start)
    print(f"tie_pp_ps = {tie * 1e12:.3f}")


if __name__ == "__main__":
    main()
