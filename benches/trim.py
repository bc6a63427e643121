#!/usr/bin/env python3
"""Production trim at 27 C and 1.2 V, then the target code at the row's supply and temperature"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import model, trim  # noqa: E402

MULTS = range(8, 17)


def main():
    # Choose each N's trim on the model at production conditions
    production = model.Conditions("production", model.PRODUCTION_VDD, model.PRODUCTION_TEMP)
    chosen = model.production_trims(production, MULTS)

    # Run the ring at the row's conditions near every target, starting from the production currents
    ring = production.ring()
    here = model.Conditions("row", prior=ring)
    goals = [mult * trim.REFERENCE_HZ for mult in MULTS]
    here.reach(goals, [ring.current_for(min(goals)), ring.current_for(max(goals))])
    here.crossings(goals)
    here.sweep(chosen.values())

    # Print the code nearest the target for every N, from the two codes either side of it
    for mult in MULTS:
        code = here.nearest_code(mult, chosen[mult])
        found = here.model(chosen[mult])
        print(f"  code {code} for N of {mult} at trim {chosen[mult]}, {found.error(code, mult) * 100:+.3f}% against "
              "N REF", flush=True)
        print(f"code = {code}")
    print(f"  {len(production.runs)} production and {len(here.runs)} row ring runs", flush=True)
    print(f"cpu_minutes = {model.cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    main()
