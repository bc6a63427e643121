#!/usr/bin/env python3
"""Lock from the search code in MANUAL mode"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, runs  # noqa: E402

REFERENCE_CYCLES = 52
INJECTION_CYCLE = 12
JUDGED = 10
PROBE_LOCKED = 12
PROBES = 3
ERROR_LEAST = 0.001
ERROR_LIMIT = 0.004
CODE_STEP = 0.0017
SAVES = ("v(ref)", "v(clkout)", "v(xip.cnt_clk)", "v(xip.xa.inj)", "v(xip.slow)")
FACTOR_CORNERS = ("tt", "ss_cold")


def divider_slips(ref, clkout, counter):
    """Counter-clock periods, before injection, that do not hold exactly four output edges."""
    before = counter[(counter > ref[1]) & (counter < ref[INJECTION_CYCLE])]
    if before.size < 10:
        raise measure.MeasureError(f"only {before.size} counter edges while free-running")
    held = np.searchsorted(clkout, before[1:]) - np.searchsorted(clkout, before[:-1])
    return int(np.count_nonzero(held != 4))


def lock_run(name, cycles, mult, chosen, code, ring, vdd, reference=None):
    """Run free for INJECTION_CYCLE cycles, raise INJ_IN on a falling REF edge, and return edges, end and the
    waveforms of CLKOUT, the injection pulse and the slow-side detector."""
    rise = 2 + 10 * INJECTION_CYCLE + 5
    inj = f"pwl(0 0 {rise}n 0 {rise + 0.07}n {{vdd}})"
    stop = 2 + 10 * cycles + 4
    data, _ = runs.ip_run(name, stop, mult, chosen, code=code, inj_in=inj, ring=ring, saves=SAVES,
                          reference=reference)
    edges, end = runs.edges(data, 5, vdd)
    time, (_, clkout, _, pulse, slow) = measure.read_wrdata(data, 5)
    return edges[:3], end, time, (clkout, pulse, slow)


def first_pulse(time, pulse):
    starts = measure.rising_edges(time, pulse, pulse.max() / 2)
    if starts.size == 0:
        raise measure.MeasureError("no injection pulse")
    return float(starts[0])


def free_error(ref, clkout, mult):
    return runs.free_running_error(ref, clkout, mult, INJECTION_CYCLE + 1)


def phase_reference(mult, chosen, code, ring, vdd, target, offset):
    """Code and REF that put the first injection offset of an output period off the locked phase, and the
    probe's locked first-edge delay.

    Short lock runs find the phase of the free-running ring at the first pulse. With target, a free-running
    error, the code moves until the ring runs free on the same side of N REF, between ERROR_LEAST and
    ERROR_LIMIT off, because the model misplaces it by a code or two and REF pulls a ring that runs near N REF
    onto it. From the edge that fires the first pulse on, REF is then delayed so that the pulse meets the ring
    offset of a period off. A REF delayed from the start would not do, because REF's own pull on the free ring
    drags the ring's phase along with it.
    """
    period = 10 / mult
    for probe in range(PROBES):
        (ref, clkout, _), _, time, (_, pulse, _) = lock_run(f"phase_probe{probe}", INJECTION_CYCLE + PROBE_LOCKED,
                                                            mult, chosen, code, ring, vdd)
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
    delay = (phase - offset) % 1.0 * period
    print(f"  phase at the first injection {phase:.3f} of a period, REF delayed by {delay:.4f} ns from edge {edge}",
          flush=True)
    return code, runs.stepped_reference(2 + 10 * REFERENCE_CYCLES + 4, edge, delay), locked


def slow_samples(time, slow, ref, first, vdd):
    """Reference periods from index first on whose slow-side detector sample reads high, half a period in."""
    return sum(float(np.interp(edge + 5e-9, time, slow)) > vdd / 2 for edge in ref[first:-1])


def locked_figures(name, mult, chosen, code, ring, vdd, reference=None):
    """Run one lock from code and print its progress; return the run with its judged figures."""
    (ref, clkout, counter), end, time, (wave, pulse, slow) = lock_run(name, REFERENCE_CYCLES, mult, chosen, code,
                                                                      ring, vdd, reference)
    counts = measure.counts_per_period(ref, clkout, mult, end)
    first = INJECTION_CYCLE + 1
    try:
        settled = measure.settle_cycle(counts, mult)
    except measure.MeasureError:
        # The last period is off, so the run never settled
        settled = counts.size
    judged = counts.size - JUDGED
    print(f"  counts per period at code {code}: {' '.join(map(str, counts))}", flush=True)

    # Free-running figures over the ten periods before injection
    free = runs.free_running(ref, clkout, mult, first)
    print(f"  first-edge drift over the judged periods: {measure.edge_drift(ref, clkout, judged, mult) * 1e12:+.2f} ps",
          flush=True)

    # Time the judged injection pulses against the locked period, and the shortest CLKOUT high phase
    kept = time >= ref[judged]
    locked_period = np.median(np.diff(ref)) / mult
    widths = measure.pulse_widths(time[kept], pulse[kept], vdd / 2)
    high = measure.pulse_widths(time[kept], wave[kept], vdd / 2)
    print(f"  injection pulse {widths.mean() * 1e12:.1f} ps, {widths.mean() / locked_period:.3f} of the locked period; "
          f"shortest CLKOUT high phase {high.min() * 1e12:.1f} ps", flush=True)
    print(f"  slow-side detector high in {slow_samples(time, slow, ref, judged, vdd)} of the {JUDGED} judged periods",
          flush=True)
    residual = measure.locked_residual(ref, clkout, mult, judged)
    figures = {"divider_slips": divider_slips(ref, clkout, counter), "settle_cycles": max(0, settled - first),
               "edge_spread_ps": measure.edge_spread(ref, clkout, judged, mult) * 1e12,
               "periods_off": measure.periods_off(counts, mult, JUDGED), "residual_pct": residual * 100,
               "pulse_ratio": widths.mean() / locked_period}
    return figures, free, (ref, clkout, time, pulse, judged)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--power", action="store_true", help="report supply power instead of the lock figures")
    parser.add_argument("--error", type=float, help="start from the code nearest this free-running error, in %%")
    parser.add_argument("--phase", type=float,
                        help="move REF so that the first injection meets the ring this share of a period off its "
                             "locked phase")
    args = parser.parse_args()
    mult = round(float(os.environ["SIGNOFF_MULT"]))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Trim and search code at this corner
    error = None if args.error is None else args.error / 100
    chosen, code, ring, predicted = runs.settings(mult, error)

    if args.power:
        # Lock from the start with the counter stopped, and average the last ten periods
        stop = 2 + 10 * 30
        control = f"meas tran isupply avg i(vsupply) from={stop - 100}n to={stop}n\nprint isupply"
        _, found = runs.ip_run("power", stop, mult, chosen, code=code, inj_in=1, control=control, ring=ring)
        print(f"power_mw = {-found['isupply'] * vdd * 1e3:.4f}")
        return

    # Place the first injection at the phase asked
    reference = None
    if args.phase is not None:
        code, reference, probe_locked = phase_reference(mult, chosen, code, ring, vdd, error, args.phase)

    figures, free, (ref, clkout, time, pulse, judged) = locked_figures("lock", mult, chosen, code, ring, vdd,
                                                                        reference)
    if args.phase is None:
        print(f"  free-running error {free * 100:+.3f}% against {predicted * 100:+.3f}% predicted at code {code}",
              flush=True)
    else:
        # Phase against the probe's lock, as set, and against this run's own lock
        start = first_pulse(time, pulse)
        print(f"probe_phase = {measure.injection_phase(ref, clkout, start, mult, judged, probe_locked):.4f}")
        print(f"injection_phase = {measure.injection_phase(ref, clkout, start, mult, judged):.4f}")
        print(f"free_error_pct = {free * 100:.4f}")
        print(f"code = {code}")
    for name in ("divider_slips", "settle_cycles", "periods_off"):
        print(f"{name} = {figures[name]}")
    for name in ("edge_spread_ps", "residual_pct", "pulse_ratio"):
        print(f"{name} = {figures[name]:.4f}")

    # Compare the locked and free-running errors one code above the search code
    if args.phase is None and args.error is None and os.environ["SIGNOFF_CORNER"] in FACTOR_CORNERS:
        above, free_above, _ = locked_figures("lock_above", mult, chosen, code + 1, ring, vdd)
        for label, value, run in (("search code", free, figures), ("one code above", free_above, above)):
            # The residual is positive when slow, the free-running error when fast
            locked = -run["residual_pct"] / 100
            print(f"  {label}: free-running {value * 100:+.3f}%, locked {locked * 100:+.3f}% between injections, "
                  f"factor {locked / value:.2f}", flush=True)
        print(f"locked_factor = {-above['residual_pct'] / 100 / free_above:.3f}")


if __name__ == "__main__":
    main()
