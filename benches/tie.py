#!/usr/bin/env python3
"""Locked time-interval error under 10 MHz supply ripple"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, model, runs  # noqa: E402

ACQUIRE = 30
RIPPLE_PERIODS = 3


def main():
    mult = round(float(os.environ["SIGNOFF_MULT"]))

    # Take trim, search code and start from the model
    setup = model.bench_setup(mult)
    print(f"  trim {setup[0]}, code {setup[1]}, vring start {setup[2]:.4f} V", flush=True)

    # Start the ripple ACQUIRE cycles after the latest first pulse that INJ_IN can give
    first = runs.FREE_CYCLES + 2 + ACQUIRE
    start_ns = runs.FIRST_EDGE_NS + runs.REFERENCE_NS * first
    supply = f"sin({{vdd}} 5m 10meg {start_ns}n)"
    ref, clkout, on, _, _ = runs.lock_run("tie", mult, setup, first - runs.FREE_CYCLES - 2 + 10 * RIPPLE_PERIODS,
                                          supply=supply)
    if on + ACQUIRE > first:
        raise measure.MeasureError(f"injection began at reference edge {on}, too late for the ripple at {first}")

    # Judge three ripple periods of locked edges
    print(f"  ripple from {start_ns} ns, reference edges {first} to {first + 10 * RIPPLE_PERIODS}", flush=True)
    tie = measure.tie_peak_to_peak(ref[:first + 10 * RIPPLE_PERIODS + 1], clkout, mult, first)
    print(f"tie_pp_ps = {tie * 1e12:.3f}")


if __name__ == "__main__":
    main()
