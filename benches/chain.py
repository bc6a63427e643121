#!/usr/bin/env python3
"""Acquisition from RST_N release at W = 16 with the controller in the loop"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, model, runs, search  # noqa: E402

RELEASE_NS = 21
WINDOW = 0
ACQUIRE = 30
JUDGED = 10


def main():
    mult = round(float(os.environ["SIGNOFF_MULT"]))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Take the trim and the W = 16 search from the model, and start the ring settled on the reset code
    chosen, made = model.production(mult)
    if made.vdd is not None or made.temp is not None:
        made = model.Corner("corner")
        made.add([(chosen, code) for code in (16, 128, 239)])
    expected = made.refined_code(mult, chosen, WINDOW)
    start = made.model.volts(chosen, 0)
    print(f"  trim {chosen}, model search code {expected}, vring start {start:.4f} V at code 0", flush=True)

    # Release RST_N between REF edges, then run the whole search and the locked cycles
    cycles = search.search_cycles(WINDOW) + search.SYNC_CYCLES + 3 + ACQUIRE + JUDGED
    stop = RELEASE_NS + runs.REFERENCE_NS * cycles + 4
    reset = f"pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.07}n {{vdd}})"
    control = "\n".join([f"meas tran final{bit} find v(code{bit}) at={stop - 1}n\nprint final{bit}" for bit in range(8)])
    saves = ("v(ref)", "v(clkout)", "v(xip.xa.inj)") + tuple(f"v(code{bit})" for bit in range(8))
    data, found = runs.ip_run("chain", stop, mult, chosen, start, win=WINDOW, manual=0, inj_in=0, rst_n=reset,
                              saves=saves, outputs=(0, 0, 0), control=control, minutes=110)
    code = sum(1 << bit for bit in range(8) if found[f"final{bit}"] > vdd / 2)

    time, waves = measure.read_wrdata(data, len(saves))
    ref = measure.rising_edges(time, waves[0], vdd / 2)
    clkout = measure.rising_edges(time, waves[1], vdd / 2)
    pulses = measure.rising_edges(time, waves[2], start / 2)
    if pulses.size == 0:
        raise measure.MeasureError("the controller never enabled injection")
    on = int(np.searchsorted(ref, pulses[0] - runs.REFERENCE_NS * 1e-9 / 2))
    print(f"  final code {code}, first pulse at {pulses[0] * 1e9:.1f} ns (reference edge {on})", flush=True)

    # The last trial holds bit 0 set until the decision on the edge before the first pulse
    trial = code | 1
    runs.free_running(ref, clkout, mult, on - 1, made.model.error(chosen, trial, mult))
    print(f"  the ten periods before the decision ran at the trial code {trial}", flush=True)

    # Judge the ten periods from ACQUIRE cycles after the first pulse
    judged = on + ACQUIRE
    if ref.size < judged + JUDGED + 1:
        raise measure.MeasureError(f"{ref.size} reference edges, {judged + JUDGED + 1} needed")
    window = ref[:judged + JUDGED + 1]
    counts = measure.counts_per_period(ref, clkout, mult, time[-1])[:judged + JUDGED]
    print(f"  last counts per period: {' '.join(map(str, counts[-ACQUIRE - JUDGED:]))}", flush=True)
    print(f"periods_off = {measure.periods_off(counts, mult, JUDGED)}")
    print(f"edge_spread_ps = {measure.edge_spread(window, clkout, judged, mult) * 1e12:.3f}")
    print(f"edge_drift_ps = {measure.edge_drift(window, clkout, judged, mult) * 1e12:.3f}")


if __name__ == "__main__":
    main()
