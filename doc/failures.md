# Design failures

Each note gives what failed, its cause and the fix or the state it was left in.

## Ring too slow for the DAC's headroom at ss

A five-stage ring of 3 um / 2 um stages at 0.13 um needs vring near 0.74 V for 1.6 GHz at tt, but 0.91 V at ss and
105 C and 0.94 V at ss and -40 C (unloaded ring fed from a voltage source, hand runs at the four corners). With VDD
at 1.08 V the DAC is left 0.13 to 0.17 V, against the 0.30 V that a cascoded unit needs, so the plan's budget of
vring at most 0.77 V up to code 239 cannot hold at ss. The intrinsic stage delay at a given vring does not change
with width, and the kit has no low-threshold device, so sizing alone does not recover it. The first cut keeps the
plan's ring and DAC, and the rows at N = 16 at the ss corners are listed as open with their measured figures.

## Bias too slow after a TRIM change

The first bias carried (6 + TRIM) times 0.4 uA into a reference of 24 DAC units. The vbp node holds about 170 pF
of DAC gates, so after TRIM fell from 15 to 0 the DAC current took about 3 us to settle, and 2.63 us after the
change it was still 0.75% high (`bias` bench, tt). Switching 64 units on moved it by 2.3% for several hundred
nanoseconds. The bias branch now carries sixteen times the current into a reference of 384 units, so the unit
current is unchanged and vbp settles with a time constant near 0.15 us. The `bias` bench then gives 0.0012% at
the first count window after a TRIM change and 0.016% over the first production window after 64 units switch
on (tt, schematic).

## Level shifter slower than its budget

The AC-coupled level shifter meets its 100 ps delay at tt above about 1.6 GHz and at ff, -40 C, but takes 122 to
238 ps at both ss corners and 146 ps at tt near 0.8 GHz (block benches, stand-in ring). A larger first stage
reached 100 ps at tt but slowed the ring by 11%. The delay is a fixed offset of CLKOUT against the ring and enters
no locked row, so the first cut keeps the smaller stage.

## Simulation time of the DAC

The first DAC had a source, two switches and a cascode for every group of 16 units, 148 devices, and the whole IP
ran at about 2.4 s of CPU a nanosecond. The base, which takes no part in any step, now shares one instance, and
each bit has one switch pair and one cascode, while every group of 16 sources stays an instance of its own for
mismatch. The DAC has 46 devices.

## Lock runs that started on a moving bias

The first lock runs at tt missed every lock row. The ring started from its metastable operating point, with vring
near 1.07 V, and the start kicked vbp down by about 8 mV. The 250 pF of DAC and reference gates then took
hundreds of nanoseconds to recover, so the DCO slowed by more than 4% during the run, and the short runs from
which the search code was taken had measured it while still fast. At N = 8 the ring held eight cycles a period
for 20 periods after injection and then fell to seven. The benches now start the ring from a running pattern on a
likely vring, with the DAC already saturated, and vbp then stays within 0.1 mV of its operating point.
