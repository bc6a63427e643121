#!/usr/bin/env python3
"""Start-up from EN at the lowest and highest DAC current"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilcm import measure, spice  # noqa: E402

ENABLE_NS = 20
# The row's 100 ns after EN, and 15 ns more for the periods after the tenth edge. A ring that has not started by
# then reads the trace's 115 ns after EN, over the limit, as before.
STOP_NS = 135
EDGE = 10

DECK = """
.include {top}

* Supply, bias and reference
vsupply vdd 0 {{vdd}}
iibias_low vdd ibias_low 20u
iibias_high vdd ibias_high 20u
rref refsrc ref 50
vref refsrc 0 pulse(0 {{vdd}} 2n 70p 70p 4.93n 10n)

* Raise EN, then the code, as the controller follows EN
ren ensrc en 1k
ven ensrc 0 pwl(0 0 {enable}n 0 {enable_edge}n {{vdd}})
rcode codesrc codeon 1k
vcode codesrc 0 pwl(0 0 {code}n 0 {code_edge}n {{vdd}})
rhigh highsrc high 1k
vhigh highsrc 0 {{vdd}}

* Lowest current, TRIM 0 and code 16
xlow vdd 0 ibias_low ref en 0 0 0 0 0 0 0 0 codeon 0 0 0 0 high
+ clk_low cnt_low slow_low vring_low l0 l1 l2 l3 l4 ilcm_analog
xload_low clk_low 0 cap_cmim w=5.77u l=5.77u

* Highest current, TRIM 15 and code 239
xhigh vdd 0 ibias_high ref en high high high high codeon codeon codeon codeon 0 codeon codeon codeon 0 high
+ clk_high cnt_high slow_high vring_high h0 h1 h2 h3 h4 ilcm_analog
xload_high clk_high 0 cap_cmim w=5.77u l=5.77u

.save v(ref) v(clk_low) v(clk_high)
.tran 10p {stop}n
.control
run
wrdata startup.dat v(ref) v(clk_low) v(clk_high)
.endc
"""


def main():
    header, netlist, folder = spice.context()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Run both currents in one deck
    deck = DECK.format(top=spice.ROOT / "cells/ilcm_analog.spice", enable=ENABLE_NS, enable_edge=ENABLE_NS + 0.07,
                       code=ENABLE_NS + 0.3, code_edge=ENABLE_NS + 0.37, stop=STOP_NS)
    spice.run("startup", deck, folder, header, netlist, minutes=20)
    time, (ref, *waves) = measure.read_wrdata(folder / "startup.dat", 3)
    ref_edges = measure.rising_edges(time, ref, vdd / 2)

    # Time the tenth full-swing edge once the period holds
    for label, wave in zip(("lowest", "highest"), waves):
        edges = measure.rising_edges(time, wave, 0.9 * vdd, hysteresis=0.8 * vdd)
        start = measure.start_time(ref_edges, edges, ENABLE_NS * 1e-9, count=EDGE)
        if math.isinf(start):
            # A ring that never settles is reported at the trace's length, a bound it exceeds
            start = time[-1] - ENABLE_NS * 1e-9
            print(f"  {label} current: {edges.size} full-swing edges, no settled tenth edge "
                  f"within {start * 1e9:.1f} ns of EN", flush=True)
        else:
            print(f"  {label} current: {edges.size} full-swing edges, tenth settled edge "
                  f"{start * 1e9:.2f} ns after EN", flush=True)
        print(f"start_ns = {start * 1e9:.3f}")


if __name__ == "__main__":
    main()
