#!/usr/bin/env python3
"""Production trim at 27 C and 1.2 V, then the target code at the row's supply and temperature"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import runs, trim  # noqa: E402


def main():
    # Fit the DCO at production conditions, then at the row's own
    production, rings = runs.trim_curve("trim_27c", vdd=1.2, temp=27)
    here, _ = runs.trim_curve("trim_row", rings=rings)

    # Print the code nearest the target for every N
    for mult in range(8, 17):
        chosen = trim.choose_trim(production, mult)
        code = trim.nearest_code(here, chosen, mult)
        print(f"  mult {mult}: trim {chosen}, code {code}", flush=True)
        print(f"code = {code}")


if __name__ == "__main__":
    main()
