#!/usr/bin/env python3
"""Locked time-interval error under 10 MHz supply ripple"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, runs  # noqa: E402

RIPPLE_START_NS = 302
RIPPLE_PERIODS = 3
INJECTION_CYCLE = 10


def main():
    mult = round(float(os.environ["SIGNOFF_MULT"]))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The search code here comes from search.py on short transistor runs, until the model exists
    chosen, rings = runs.process_trim(mult)
    code, ring = runs.search_code(mult, chosen, rings=rings)

    # Run free for ten cycles, lock, then put 10 mV peak-to-peak at 10 MHz on VDD for three periods
    rise = 2 + 10 * INJECTION_CYCLE + 5
    inj = f"pwl(0 0 {rise}n 0 {rise + 0.07}n {{vdd}})"
    supply = f"sin({{vdd}} 5m 10meg {RIPPLE_START_NS}n)"
    stop = RIPPLE_START_NS + 100 * RIPPLE_PERIODS + 4
    data, _ = runs.ip_run("tie", stop, mult, chosen, code=code, inj_in=inj, supply=supply, ring=ring)
    (ref, clkout), _ = runs.edges(data, 2, vdd)

    # Report the free-running ring before injection
    runs.free_running(ref, clkout, mult, INJECTION_CYCLE + 1)
    start = int((ref < RIPPLE_START_NS * 1e-9).sum())
    end = start + 10 * RIPPLE_PERIODS
    tie = measure.tie_peak_to_peak(ref[:end + 1], clkout, mult, start)
    print(f"tie_pp_ps = {tie * 1e12:.3f}")


if __name__ == "__main__":
    main()
