#!/usr/bin/env python3
"""Search codes from the DCO model at the row's corner"""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import model, search  # noqa: E402

PHASES = (0.0, 0.25, 0.5, 0.75, 0.99)


def pairs(words):
    """(mult, trim) pairs from words such as 16:10."""
    found = []
    for word in words:
        mult, _, trim_value = word.partition(":")
        found.append((int(mult), int(trim_value)))
    if not found:
        raise SystemExit("usage: model_curve.py MULT:TRIM ...")
    return found


def main():
    asked = pairs(sys.argv[1:])

    # Sweep the DAC at each trim and run the ring over their currents
    corner = model.Corner("model", sorted({trim_value for _, trim_value in asked}))

    # Search on the model, refining the ring's curve around each search code
    for mult, trim_value in asked:
        result = corner.search(mult, trim_value)
        code = result.code
        found = corner.model(trim_value)
        if result.err:
            print(f"  the search for N = {mult} ends on code {code} with ERR", flush=True)
        current, volts = found.operating_point(code)
        print(f"  search code for N = {mult} at trim {trim_value}: {code}, {found.frequency(code) / 1e9:.5f} GHz, "
              f"{found.error(code, mult) * 100:+.3f}% against N REF, {current * 1e6:.3f} uA, vring {volts:.4f} V",
              flush=True)
        for near in range(max(code - 3, 0), min(code + 4, 256)):
            print(f"    code {near}: {found.error(near, mult) * 100:+.3f}%", flush=True)
        print(f"code_n{mult} = {code}")
        print(f"err_n{mult} = {int(result.err)}")

        # Show how the counter's phase moves the final code at each window
        for win in range(len(search.WINDOWS)):
            codes = [search.search(found.frequency, mult, win, phase).code for phase in PHASES]
            print(f"  window of {search.WINDOWS[win]}: codes {' '.join(map(str, codes))} at counter phases "
                  f"{' '.join(map(str, PHASES))}", flush=True)

    # Report the ring runs and the CPU they took
    for run in sorted(corner.runs, key=lambda run: run.current):
        print(f"  ring run {run.current * 1e6:.3f} uA: {run.frequency / 1e9:.5f} GHz, vring {run.volts:.4f} V, "
              f"drift {run.drift * 100:+.4f}%")
    print(f"drift_pct = {max(abs(run.drift) for run in corner.runs) * 100:.4f}")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.2f}")


if __name__ == "__main__":
    main()
