# Crossings

The ILCM is signed off at four locked corners: tt at 1.2 V and 27 C, ss at 1.08 V and 105 C, ss at 1.08 V and
-40 C, and ff at 1.32 V and -40 C, with resistors, capacitors and bipolars at the corner on the transistors' side
(wcs with ss, bcs with ff). The specification's ranges also allow crossings of those conditions. Each block's
shortest bench is run once at each crossing, and the lock bench is run at tt at the worst injection phase with the
ring a little fast and a little slow. None of this runs in CI.

## Conditions

| Corner | Transistors | Supply | Temperature | Resistors, capacitors, bipolars |
|---|---|---|---|---|
| `ss_cold_rc_typ` | ss | 1.08 V | -40 C | typical |
| `ff_hot_low` | ff | 1.08 V | 105 C | typical |
| `ss_hot_rc_bcs` | ss | 1.08 V | 105 C | bcs |
| `ss_cold_rc_bcs` | ss | 1.08 V | -40 C | bcs |
| `ff_cold_rc_wcs` | ff | 1.32 V | -40 C | wcs |

Slow and cold at low supply is already the locked `ss_cold` corner, so `ss_cold_rc_typ` differs from it only in its
passives, which are left at the kit's typical models. The three corners with passives opposite the transistors take
the supply and temperature of the locked corner of the same process.

## Running them

The crossings have their own configuration, `signoff/crossings/ilcm_crossings.toml`. It includes
`signoff/ilcm.toml`, so it runs exactly the benches that CI runs, and adds the crossing corners, the two block
decks on current-fed rings and the two lock cases, with the three lock rows of the specification for each of those
cases. It sits outside `signoff/*.toml`, so `make check` does not pick it up. You run everything with:

```
make rtl && make crossings
```

Four simulations run at once (set `CROSSING_JOBS` to change it), the lock cases first. Each case is one `signoff
sim` run, such as `signoff sim signoff/crossings/ilcm_crossings.toml dac --corner ff_hot_low --samples 0`, with its
log in `build/crossings/CASE.log` and its run folder beside it. The target prints every figure at the end and fails
if any case missed a row or could not run. On this machine, shared with other work, each lock case took 14 to 20
minutes of wall time, each startup case 6 to 8 and each other block case a few, so the whole set takes about 40
minutes with four runs at once.

The shortest bench of each block is the one below. Every bench holds the named block with its real next stage.

| Block | Bench | Why it is the shortest |
|---|---|---|
| `ilcm_bias` | `bias` | The only bench of the bias with its DAC, each DAC on a running ring, about 23 CPU minutes |
| `dco_dac` | `dac` | DC sweep of codes 16 to 239 at TRIM 0 and 15, about a CPU minute |
| `ilcm_pulse` | `benches/blocks/pulse.sp` | 45 ns of the pulse generator on the DCO ring with its loads in the IP, against the 500 ns lock run |
| `ilcm_level`, `ilcm_outbuf`, `ilcm_div2` | `benches/blocks/clock.sp` | 66 ns of the clock path on a stand-in ring |
| `dco_ring`, `dco_core` | `startup` | The ring's start-up is its own row, and this deck of the analog top level is shorter than any run that locks |

## Block results

Every figure comes from the schematic with junction areas and estimated wire loads, from the run `signoff sim
signoff/crossings/ilcm_crossings.toml BENCH --corner CORNER --samples 0` with the cells and benches of this commit.
Mismatch samples were not run. The pulse and clock decks feed their rings from ideal current sources (100 uA for the
pulse deck, 150 uA for the clock deck), so their ring frequencies are not the locked ones and are given for
reference only. The pulse deck runs the `dco_ring` cell with the injection switch's drain, the dummy and the level
shifter on its nodes, because a bare stand-in ring runs faster than the DCO and read the pulse 0.1 of a period
too wide. Its pulse is that of the free ring, about 0.04 of a period above the pulse in lock. Those decks have no row of the specification, so they are held to the design targets of their
blocks. The bias figures in the table below come from the earlier deck, which held the DAC's output at 0.8 V with a
source, so they do not show the DAC compressing at low headroom. The bias bench now runs each DAC on a running ring
and was not run again at the crossings.

### Bias, DAC and start-up

| Corner | `bias_settle` (at most 0.1%) | `bias_switch` (at most 0.1%) | `dac_step` (at most 0.4%) | `dac_monotonic` (at least 0%) | `startup` (at most 100 ns), lowest / highest current | Works |
|---|---|---|---|---|---|---|
| `ss_cold_rc_typ` | 0.0000065 | 0.0064 | 0.249 | 0.159 | 92.3 / 22.7 | yes |
| `ff_hot_low` | 0.000015 | 0.0148 | 0.247 | 0.158 | 92.9 / 12.2 | yes |
| `ss_hot_rc_bcs` | 0.000023 | 0.0163 | 0.249 | 0.160 | 82.2 / 32.1 | yes |
| `ss_cold_rc_bcs` | 0.0000071 | 0.0064 | 0.249 | 0.159 | 42.2 / 32.6 | yes |
| `ff_cold_rc_wcs` | 0.00074 | 0.0052 | 0.250 | 0.161 | 33.8 / 22.1 | yes |

The DAC figures are the worse of TRIM 0 and TRIM 15. The DAC held its output at the corner's highest ring supply,
0.990, 0.923, 0.968, 0.989 and 1.081 V in the order of the table.

### Clock path and pulse generator

| Corner | Level shifter delay, rise / fall (target: under 100 ps) | Duty | Buffer 20 to 80%, rise / fall | Division, first / second release (4) | Stand-in ring | Pulse width over the free period (target: 0.55 to 0.7) | DCO ring | Works |
|---|---|---|---|---|---|---|---|---|
| `ss_cold_rc_typ` | **146 / 149 ps** | 0.505 | 71 / 67 ps | 4.003 / 4.000 | 1.568 GHz | **0.506 (593 ps)** | 0.853 GHz | yes, shifter slow, pulse short |
| `ff_hot_low` | 95 / **108 ps** | 0.525 | 53 / 49 ps | 4.000 / 4.000 | 1.831 GHz | **0.488 (458 ps)** | 1.066 GHz | yes, shifter slow, pulse short |
| `ss_hot_rc_bcs` | **140 / 147 ps** | 0.509 | 74 / 69 ps | 4.002 / 4.000 | 1.622 GHz | **0.501 (547 ps)** | 0.916 GHz | yes, shifter slow, pulse short |
| `ss_cold_rc_bcs` | **145 / 148 ps** | 0.506 | 67 / 64 ps | 4.002 / 4.000 | 1.588 GHz | **0.518 (598 ps)** | 0.867 GHz | yes, shifter slow, pulse short |
| `ff_cold_rc_wcs` | 65 / 83 ps | 0.533 | 36 / 33 ps | 4.000 / 4.000 | 1.711 GHz | **0.489 (521 ps)** | 0.938 GHz | yes, pulse short |

The dividers restarted within 1.7 to 2.4 input periods of div_en rising at every corner, and they were still while
stopped (under 0.21 mV). The level shifter misses its 100 ps target at all three ss crossings and on its falling
edge at `ff_hot_low`, as it does at the locked ss corners. Its delay is a fixed offset of CLKOUT against the ring
and enters no row of the specification.

The injection pulse is 0.49 to 0.52 of the free ring's period at every crossing, under its 0.55 target, as it is
at the locked corners with the same deck (0.495 at tt, 0.488 at `ss_hot` and 0.506 at `ff_cold`). The cause and
the attempts to widen it are in the failure notes (injection pulse width).

### Start-up

The first run of the crossings, before the DAC's switch-on charge was returned onto vbp, read 102.2 ns at
`ss_cold_rc_bcs` (lowest current) and 102.1 ns at `ff_cold_rc_wcs` (highest current), over the 100 ns row, with the
ring's frequency still falling through the trace while vbp recovered. With the charge return in the cells (failure
notes, start-up at ff and -40 C) those two cases read the figures in the table above (`signoff sim
signoff/crossings/ilcm_crossings.toml startup --corner CORNER`, schematic). The other three crossings' start-up
figures in the table come from the cells without the return and were not run again.

## Lock at the worst injection phase

The lock bench, `benches/lock.py`, runs the whole IP in MANUAL mode from the search code: ten reference periods
free, INJ_IN raised on a falling REF edge, fifty periods in all, the last ten judged. Its phase at the first
injection is whatever the free ring has reached by then. With `--worst-phase` the bench sets that phase itself, and
with `--error` it starts a little off N REF on the side that you ask for:

1. The code is chosen from the same short runs that give the search code, as the code whose frequency on their
   curve lies nearest the asked error (+0.25% for `lock_fast`, -0.25% for `lock_slow`).
2. A 22-period probe of the lock run measures the ring's free-running error over periods 2 to 11. The code moves
   and the probe runs again (at most three probes) until the ring runs 0.1 to 0.4% off on the asked side.
3. From the probe, the bench takes the phase of the free ring at the first injection against the phase at which
   it locks (`measure.injection_phase`). It then delays every REF edge from the one that fires the first pulse
   by the rest of the distance to half an output period, and runs the full lock from that REF.

The REF step has to come at the first injection. Delaying all of REF does not move the phase: REF's pulse generator
loads the free ring on every edge and drags it along. In four earlier runs that delayed the whole of REF by 0.29 to
0.73 ns (0.46 to 0.92 of an output period), the phase at the first injection moved by no more than 0.05 of a
period.

Every lock figure below is from the schematic at tt, from these runs with N of 8 and 16:

```
signoff sim signoff/crossings/ilcm_crossings.toml lock_fast --corner tt --at mult=N --samples 0
signoff sim signoff/crossings/ilcm_crossings.toml lock_slow --corner tt --at mult=N --samples 0
```

| Case | Code | Free-running error | Phase at first injection | `lock_settle` (at most 30) | `lock_edge` (at most 10 ps) | `lock_main` (0) | `lock_residual` (within 0.5%) | Pulse over period | Works |
|---|---|---|---|---|---|---|---|---|---|
| `lock_fast`, N = 8 | 134 | +0.229% | 0.500 / 0.500 | 3 | 0.039 | 0 | **-1.90** | 0.449 | locks, residual misses |
| `lock_slow`, N = 8 | 129 | -0.138% | 0.457 / 0.059 | 0 | **18.8** | 0 | **+2.37** | 0.513 | no, second locked state |
| `lock_fast`, N = 16 | 121 | +0.365% | 0.474 / 0.475 | 3 | 0.046 | 0 | **-0.80** | 0.451 | locks, residual misses |
| `lock_slow`, N = 16 | 115 | -0.321% | 0.486 / 0.511 | 17 | 0.244 | 0 | -0.20 | 0.458 | locks, slowly |

The phase column gives the phase at the first injection against the probe's locked edge (`probe_phase`) and against
the run's own locked edge (`injection_phase`). The configuration judges the settle, edge and main rows in the same
runs, and only `lock_slow_edge` misses (at N = 8). The residual is held to its limit in this table only. The step
of REF stretches reference period 11, which the settle count includes. Only in `lock_fast` at N = 16 did that
period hold an extra cycle (17 in 10.58 ns), and the settle figure there is set by period 13. The trim was 1 at N =
8 and 10 at N = 16, and the search code from the same short runs was 130 and 119.

When the ring runs fast, the first injection half a period off pulls it into the usual locked state within three
periods at both N. The residual then misses as it does at every locked corner (`lock_residual` stands in the open
items), since the locked ring runs fast between injections.

When the ring runs slow at N = 8, it does not come back to the usual state. It locks 0.40 of a period away (first
edge 738 ps after REF against 241 ps in the probe) and stays there for the 38 periods that follow. Each period holds
eight cycles, so `lock_settle` and `lock_main` are met, but the first edge alternates between 729 and 748 ps from
one period to the next, so `lock_edge` misses at 18.8 ps. In that state the ring runs 2.4% slow between injections
and the pulse is 0.51 of the period. The pulse swings to vring, and its peak is 20 mV lower than in the usual state,
so each pulse pulls node 0 low early and draws vring down. The pulse is 0.45 of the period in the usual state, under
the 0.55 to 0.7 of its target (an open item), but a wider pulse does not remove this state. With the replica stages
narrowed so that the usual lock at N = 8 held a pulse of 0.51 of the period, the same case locked in neither state
(seven and eight cycles alternating, edge spread 395 ps), and with a pulse of 0.59 it locked at seven cycles a
period (failure notes, injection pulse width).

When the ring runs slow at N = 16, the first edge sits near 450 ps for about six periods and then slides to 306 ps
over about fifteen more, so the lock settles in 17 periods against the 30 allowed. The count of that run has one 17
in period 27, where no cycle was gained: the locked first edge lies 6 to 9 ps from the start of the counting window
(half an output period, 312.5 ps, after REF), so an edge that drifts across it moves a cycle from one window to the
next. At N = 16 and tt the settle count of the lock bench can therefore include a few periods in which the edge
only crossed that boundary.

## Not run

Mismatch samples were left out of every crossing run. The lock bench ran at tt only, so the worst injection phase
was not tried at the other corners or at the crossing corners, and the tie, trim, power and chain benches did not
run at the crossings. Every case ran on the cells of this commit, not on the headroom repair that the failure notes
describe.