#!/usr/bin/env python3
"""Controller RTL against the search model, and its reset bench, in Icarus"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import rtl  # noqa: E402


def report(label, found, agreed="as the model"):
    print(f"  {label}: {'; '.join(found) or agreed}", flush=True)
    return bool(found)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)

    # Run the reset bench, with its modes and the INJ_IN phase case
    print("reset bench", flush=True)
    unknowns, failures = rtl.reset_bench(folder)

    # Run every search case against the model
    vvp = rtl.compile_bench(rtl.SEARCH_BENCH, folder / "search_tb.vvp")
    print("search cases", flush=True)
    for case in rtl.CASES:
        failures += report(f"case {rtl.describe(case)}", rtl.mismatches(vvp, case, folder))

    # Interrupt a search, and a lock, with MANUAL, EN and RST_N
    print("interrupts", flush=True)
    for interrupt in rtl.INTERRUPTS:
        failures += report(rtl.describe_interrupt(interrupt), rtl.interrupt_mismatches(vvp, folder, interrupt),
                           "a fresh search, as the model")

    # Raise slow after lock
    print("slow-side detector", flush=True)
    for detector in rtl.DETECTORS:
        failures += report(f"{detector.label}, {rtl.describe(detector.case)}",
                           rtl.detector_mismatches(vvp, folder, detector))

    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
