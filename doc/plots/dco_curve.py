#!/usr/bin/env python3
"""DCO frequency against DAC code, from the short runs that a lock bench prints"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINT = re.compile(r"^\s+trim (\d+) code (\d+): ([\d.]+) GHz$")


def points(log):
    found = [tuple(map(float, match.groups())) for match in map(POINT.match, log.read_text().splitlines()) if match]
    if not found:
        raise SystemExit(f"no DCO points in {log}")
    return found


def main():
    # Read the spec folder of a signoff run, e.g. build/signoff/ilcm/spec
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ilcm/spec")
    logs = sorted(spec.glob("lock/tt_mult_*/command.log"))
    if not logs:
        raise SystemExit(f"no lock runs at tt under {spec}")

    # Plot every trim's points, one line a trim
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    by_trim = {}
    for log in logs:
        for trim, code, frequency in points(log):
            by_trim.setdefault(int(trim), {})[int(code)] = frequency
    for trim, curve in sorted(by_trim.items()):
        codes = sorted(curve)
        axes.plot(codes, [curve[code] for code in codes], marker="o", label=f"TRIM {trim}")
    axes.set_xlabel("DAC code")
    axes.set_ylabel("DCO frequency (GHz)")
    axes.set_title("Free-running DCO in the search state, tt, schematic")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    output = Path(__file__).with_name("dco_curve.png")
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
