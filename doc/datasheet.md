# ILCM datasheet

The ILCM multiplies a 100 MHz reference by N, from 8 to 16, on IHP SG13G2 sg13_lv devices from 1.08 to 1.32 V and
-40 to 105 C. It locks in two steps. A successive-approximation search sets the 8-bit code of the current DAC
that feeds the ring's supply, and pulse injection on every reference rising edge then holds the ring's phase.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | input | 20 uA sunk into the IP. The bias runs whenever it flows. |
| REF | input | 100 MHz reference, CMOS level |
| EN | input | Low switches the DAC off, holds the ring and resets the dividers and the controller |
| RST_N | input | Release starts a new search. Change MULT, TRIM and WIN only while it is low. |
| MULT[4:0] | input | N, 8 to 16. Another value sets ERR, and no search runs. |
| TRIM[3:0] | input | Range trim, chosen in production at 27 C and 1.2 V for each N |
| WIN[1:0] | input | Search window of 16, 64, 256 or 1024 reference cycles. Production uses 256. |
| MANUAL, CODE_IN[7:0], INJ_IN | input | Bring-up mode: the code comes from CODE_IN and injection from INJ_IN, and the dividers run while INJ_IN is low |
| CLKOUT | output | N times REF into 50 fF |
| LOCKED | output | Search done and injection on |
| ERR | output | MULT out of range, or the search ended on code 0 or 255 |
| CODE[7:0] | output | The DAC code, read by the production trim |

## Operation

After EN rises and RST_N is released, the controller applies code 128 and waits 256 reference cycles, so the bias
settles after a TRIM change. It then decides the eight bits from the most significant down. Each decision sets
the trial bit, waits 4 cycles (44 for bits 6, 5 and 4, which switch 64 or more units), counts the DCO divided by 4
over W reference cycles, and clears the bit if the count is above N W / 4. The search takes 2,489 reference
cycles at W = 256. INJ_EN then rises on a falling REF edge, the dividers stop and LOCKED rises.

The injection pulse fires on every REF rising edge. Its width is set by five replica ring stages on vring, so it
stays between 0.55 and 0.7 of the DCO period. During the search it drives a dummy load on vring that draws the
charge that the injection switch draws in lock, so the search sees the ring as it will run when locked.

## Production trim

For each N, the TRIM is the one whose search code at 27 C and 1.2 V lies nearest 128. `ilcm/trim.py` finds it
from a few transistor runs of the DCO, taking the frequency as a function of the DAC current in units of
(6 + TRIM) (384 + code).

## Performance

The figures come from one `make check` run of the design at commit 87ea0af, on the schematic. The README holds
the full table with every corner.

| Figure | Limit | Typical (tt, 1.2 V, 27 C) |
|---|---|---|
| Output frequency | 0.8 to 1.6 GHz | N of 8 and 16 reached, TRIM 1 and 10 |
| Reference periods with N cycles, last ten of a lock run | all | all, at N = 8 and 16 |
| Locked edge spread | at most 10 ps | 209 ps at N = 8, 282 ps at N = 16 (not met) |
| Time-interval error, 10 mV ripple | at most 90 ps | 235 ps at N = 16 (not met) |
| Largest DAC step, 30 mismatch samples | at most 0.4% | 0.29% worst over the corners |
| Supply power at 1.6 GHz, locked | at most 1.2 mW | 0.89 mW |
| Start-up from EN | at most 100 ns | 6.3 ns |

At ss and 1.08 V the DCO tops out near 1.44 GHz (hand runs of the DCO core at ss and -40 C), so N = 15 and 16
are not reached there.

![DCO frequency against code](plots/dco_curve.png)

The plot is made by `doc/plots/dco_curve.py` from the lock bench's short runs at tt.
