#!/usr/bin/env python3
"""Acquisition from RST_N release at W = 16 with the controller in the loop"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, runs, search  # noqa: E402

RELEASE_NS = 21
LOCK_CYCLES = 30
JUDGED = 10


def main():
    mult = round(float(os.environ["SIGNOFF_MULT"]))
    vdd = float(os.environ["SIGNOFF_VDD"])
    chosen, _, _, _ = runs.settings(mult)

    # Release RST_N between REF edges, then run the whole search and thirty locked cycles
    cycles = search.search_cycles(0) + search.SYNC_CYCLES + LOCK_CYCLES
    stop = RELEASE_NS + 10 * cycles + 4
    reset = f"pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.07}n {{vdd}})"
    control = "\n".join([f"meas tran locked_at when v(locked)={vdd / 2} rise=1",
                         "print locked_at"] +
                        [f"meas tran final{bit} find v(code{bit}) at={stop - 1}n\nprint final{bit}" for bit in range(8)])
    # At N = 8 the run from reset stopped with a timestep too small on the supply's branch at 52 ns, the first
    # counter-clock edge after the dividers start, whatever the release time; 1 TOhm from every node to ground,
    # 1.2 pA at VDD against the microamps of the devices, lets it pass.
    data, found = runs.ip_run("chain", stop, mult, chosen, win=0, manual=0, inj_in=0, rst_n=reset,
                              saves=("v(ref)", "v(clkout)"), extra=".options rshunt=1e12", control=control,
                              minutes=110)
    code = sum(1 << bit for bit in range(8) if found[f"final{bit}"] > vdd / 2)
    print(f"  final code {code}, LOCKED at {found['locked_at'] * 1e9:.1f} ns", flush=True)

    (ref, clkout), end = runs.edges(data, 2, vdd)
    counts = measure.counts_per_period(ref, clkout, mult, end)
    print(f"  last counts per period: {' '.join(map(str, counts[-LOCK_CYCLES:]))}", flush=True)
    print(f"periods_off = {measure.periods_off(counts, mult, JUDGED)}")

    # Judge the first-edge delay too, since a free ring a little off N REF can still count N for ten periods
    judged = counts.size - JUDGED
    print(f"  first-edge drift over the judged periods: {measure.edge_drift(ref, clkout, judged, mult) * 1e12:+.2f} ps",
          flush=True)
    print(f"edge_spread_ps = {measure.edge_spread(ref, clkout, judged, mult) * 1e12:.3f}")


if __name__ == "__main__":
    main()
