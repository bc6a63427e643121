#!/usr/bin/env python3
"""Controller RTL against the search model, and its reset bench, in Icarus"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import rtl  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)

    # Run the reset bench, with its modes and the INJ_IN phase case
    print("reset bench", flush=True)
    unknowns, failures = rtl.reset_bench(folder)

    # Run every search case against the model
    vvp = rtl.compile_bench(rtl.SEARCH_BENCH, folder / "search_tb.vvp")
    for case in rtl.CASES:
        found = rtl.mismatches(vvp, case, folder)
        print(f"  case N = {case[0]}, win {case[1]}: {'; '.join(found) or 'as the model'}", flush=True)
        failures += bool(found)

    # Raise MANUAL in a search and drop it
    found = rtl.manual_mismatches(vvp, folder)
    print(f"  MANUAL from cycle {rtl.MANUAL_FROM} to {rtl.MANUAL_TO}, N = {rtl.MANUAL_CASE[0]}, "
          f"win {rtl.MANUAL_CASE[1]}: {'; '.join(found) or 'a fresh search, as the model'}", flush=True)
    failures += bool(found)

    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
