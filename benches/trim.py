#!/usr/bin/env python3
"""Production trim at 27 C and 1.2 V, then the target code at the row's supply and temperature"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import model, runs, trim  # noqa: E402

MULTS = range(8, 17)
COUNTED = 4

# A code is 0.2% of current, so a start within 3 mV of the running vring is close enough here
START_TOLERANCE = 3e-3
HALF_BRACKET = 3
BRACKET_ROUNDS = 3


def target_code(made, trim_value, mult):
    """Highest code whose model frequency is not above the target, or -1 when even code 0 is."""
    goal = mult * trim.REFERENCE_HZ
    return max([code for code in range(256) if made.frequency(trim_value, code) <= goal], default=-1)


def main():
    # Choose each trim on the model at production conditions
    production = model.Corner("production", **model.PRODUCTION, trims=range(16))
    production.add(model.SPAN_POINTS)
    chosen = {mult: production.model.choose_trim(mult) for mult in MULTS}
    print(f"  production trims: {', '.join(f'N = {mult}: {chosen[mult]}' for mult in MULTS)}", flush=True)

    # Predict the codes at the row's conditions from a coarse model there
    here = model.Corner("row", trims=set(chosen.values()))
    here.add(model.SPAN_POINTS)
    brackets = {}
    for mult in MULTS:
        middle = target_code(here.model, chosen[mult], mult)
        brackets[mult] = (max(middle - HALF_BRACKET, 0), min(middle + HALF_BRACKET + 1, 255))

    # Measure the bracketing codes of every N in shared runs, widening a bracket that misses its target
    found = {}
    codes = {}
    for _ in range(BRACKET_ROUNDS):
        todo = {(chosen[mult], code) for mult, pair in brackets.items() for code in pair} - set(found)
        if todo:
            start = [(trim_value, code, here.model.volts(trim_value, code)) for trim_value, code in sorted(todo)]
            found.update(runs.block_runs(f"bracket{len(found)}", start, counted=COUNTED, tolerance=START_TOLERANCE))
        for mult, (low, high) in list(brackets.items()):
            goal = mult * trim.REFERENCE_HZ
            below, above = found[(chosen[mult], low)][0], found[(chosen[mult], high)][0]
            if below <= goal <= above or (low == 0 and goal < below) or (high == 255 and goal > above):
                codes[mult] = (low, high)
                del brackets[mult]
            elif goal < below:
                brackets[mult] = (max(low - 4 * HALF_BRACKET, 0), low)
            else:
                brackets[mult] = (high, min(high + 4 * HALF_BRACKET, 255))
        if not brackets:
            break
    if brackets:
        raise SystemExit(f"no bracket of the target after {BRACKET_ROUNDS} rounds for N = {sorted(brackets)}")

    # Interpolate between the two measured codes only
    for mult in MULTS:
        low, high = codes[mult]
        pair = trim.Curve((trim.units(chosen[mult], code), found[(chosen[mult], code)][0]) for code in (low, high))
        code = trim.nearest_code(pair, chosen[mult], mult)
        code = min(max(code, low), high)
        note = ""
        if code in (0, 255) and not low < trim.target_code(pair, chosen[mult], mult) < high:
            note = f", target outside the codes, end code {code} printed"
        print(f"  N = {mult}: trim {chosen[mult]}, codes {low} and {high}, code {code}{note}", flush=True)
        print(f"code = {code}")


if __name__ == "__main__":
    main()
