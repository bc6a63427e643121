#!/usr/bin/env python3
"""Model search, its agreement with the transistors and the DAC's cascode margin"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import model, runs, spice  # noqa: E402

JUDGED_REFS = 10
DRIFT_LIMIT = 0.0005
RUN_NS = (150, 300, 600)

# The analog top level on the search code, free-running as during the search
DECK = """
vsupply vdd 0 {{vdd}}
iibias vdd ibias 20u
rref refsrc ref 50
vref refsrc 0 pulse(0 {{vdd}} 2n 70p 70p 4.93n 10n)
{pins}
rinj injsrc inj_en 1k
vinj injsrc 0 0
rdiv divsrc div_en 1k
vdiv divsrc 0 pwl(0 0 1n 0 1.07n {{vdd}})
xip vdd 0 ibias ref en trim0 trim1 trim2 trim3 code0 code1 code2 code3 code4 code5 code6 code7 inj_en div_en
+ clkout cnt_clk slow vring n0 n1 n2 n3 n4 ilcm_analog
xload clkout 0 cap_cmim w=5.77u l=5.77u

* Start the ring on a running pattern at the model's vring
.ic v(vring)={ring:.4f} v(n0)=0 v(n1)={ring:.4f} v(n2)=0 v(n3)={ring:.4f} v(n4)={half:.4f}

* Hold the DAC on its code through the operating point
* A code that steps at the start kicks vbp, which takes microseconds to recover, so both code inverters start on it.
.ic {levels}

.save v(ref) v(clkout) v(vring)
.tran 10p {stop}n
.control
set wr_singlescale
run
wrdata {name}.dat v(ref) v(clkout)
meas tran vring_mean avg v(vring) from={judged}n to={stop}n
print vring_mean
.endc
"""


def transistor_run(name, trim_value, code, ring, stop_ns):
    """Counted frequency and drift over the last JUDGED_REFS reference periods of the DCO at code, and mean vring."""
    header, netlist, folder = spice.context()
    levels = [f"v(xip.cb{bit})={{{1 - (code >> bit & 1)}*vdd}}" for bit in range(8)]
    levels += [f"v(xip.cd{bit})={{{code >> bit & 1}*vdd}}" for bit in range(8)]
    pins = [runs.pin("en", 1), *runs.bus("trim", 4, trim_value), *runs.bus("code", 8, code)]
    last = (stop_ns - 4) // 10
    deck = DECK.format(pins="\n".join(pins), ring=ring, half=ring / 2, levels=" ".join(levels), stop=stop_ns,
                       name=name, judged=2 + 10 * (last - JUDGED_REFS))
    found = spice.run(name, deck, folder / name, header, netlist, includes=["cells/ilcm_analog.spice"],
                      wants=["vring_mean"], minutes=60)
    (ref, clkout), _ = runs.edges(folder / name / f"{name}.dat", 2, float(os.environ["SIGNOFF_VDD"]))
    frequency, drift = model.judged_frequency(ref, clkout, JUDGED_REFS)
    return frequency, drift, found["vring_mean"]


def main():
    mult = round(float(os.environ["SIGNOFF_MULT"]))

    # Trim and search on the model
    start = model.bench_start(mult)
    result = start.result
    print(f"search_cycles = {result.release_cycles}")
    print(f"search_error_pct = {abs(start.error) * 100:.4f}")
    print(f"search_code = {result.code}")
    print(f"trim = {start.trim}")
    print(f"model_cpu_minutes = {start.cpu_minutes:.2f}")

    # Count the transistors at the search code, longer until the last periods hold still
    for stop in RUN_NS:
        frequency, drift, ring = transistor_run(f"check_{stop}ns", start.trim, result.code, start.vring, stop)
        print(f"  transistors at code {result.code} over {stop} ns: {frequency / 1e9:.5f} GHz, drift "
              f"{drift * 100:.4f}% over the last {JUDGED_REFS} REF periods, vring {ring:.4f} V against the "
              f"model's {start.vring:.4f} V", flush=True)
        if drift < DRIFT_LIMIT:
            break
    agreement = start.frequency / frequency - 1
    print(f"  model {start.frequency / 1e9:.5f} GHz against the transistors' {frequency / 1e9:.5f} GHz: "
          f"{agreement * 100:+.4f}%", flush=True)
    print(f"freq_drift_pct = {drift * 100:.4f}")
    if drift < DRIFT_LIMIT:
        print(f"freq_error_pct = {abs(agreement) * 100:.4f}")
    else:
        print(f"  no agreement is given, because the transistors still drift after {RUN_NS[-1]} ns", flush=True)

    # Read the DAC's cascodes with vring held at the model's operating point
    margins = model.cascode_margins("cascodes", start.trim, result.code, start.vring)
    for device, margin in margins.items():
        print(f"  {device}: {margin * 1e3:.2f} mV above saturation", flush=True)
    device, margin = model.worst_margin(margins)
    print(f"  smallest margin on {device}", flush=True)
    print(f"cascode_margin_mv = {margin * 1e3:.2f}")
    print(f"cpu_minutes = {model.cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    main()
