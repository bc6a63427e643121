# ILCM: injection-locked clock multiplier on IHP SG13G2

This IP multiplies a 100 MHz reference by N, from 8 to 16, for a serial-link chip. Its DCO is a five-stage
inverter ring on a virtual supply, vring, fed by an 8-bit binary-weighted current DAC on a base of 384 units. Each
DAC unit is a long-channel source and a cascode, switched at the cascode's gate by a three-device driver, so no
switch sits in the current path; the ring's PMOS sit in a well forward-biased from vring. A 4-bit trim on pins
scales the whole DAC bias, which comes from a 20 uA bench current.

Lock comes in two steps. With injection off, the controller counts the DCO divided by 4 over windows of the
reference and sets the DAC code by successive approximation. The search ends on the fast side: its final code is
the lowest one whose count passes the target. The controller then stops the dividers and enables injection: on
each reference rising edge a pulse turns off the lower device of stage 0's pull-up stack while a switch holds
node 0 low, so the ring's phase is set again every reference period without the switch fighting the stage. The
pulse's width comes from four replica stages on vring drawn beside the ring in the DCO core; the rest of the
pulse generator runs on VDD. A slow-side detector samples node 0 at each pulse start; eight high samples in a row
(the pulse advancing a slow ring) step the code up by one. The devices are sg13_lv from 1.08 to 1.32 V, over -40
to 105 C.

```
 IBIAS 20uA -> bias + trim --vbp,vbc--> DAC (384 base + 8 bits) --vring--> ring (5 stages) --n0..n4
 TRIM[3:0] ---'                            ^ code[7:0]              |  replica   ^ stack cut, switch on n0
                                           |                        |  stages    |
 REF -------------------------+-----> pulse generator (AND and driver on VDD) <-- inj_en
                              |                                      slow-side detector <-- n0, pulse
                              v                      n2 --> level shifter --> output buffer --> CLKOUT (50 fF)
                      controller (SystemVerilog) <-- cnt_clk <-- div2 <-- div2 <---'
                      code, inj_en, div_en, LOCKED, ERR        <-- slow
```

`dco_core` (DAC, ring and replica stages) is drawn and extracted (`layout/dco_core.py`), and every bench that
holds it simulates the extracted core with its fingers merged; the other cells are simulated from their
schematics.

## Results

The figures below come from the `.ci/run` of commit 16a5dec in a clean clone (`signoff run` of both
configurations, all cores busy), except where a row names another run. "Open" rows stand in `signoff/pending` with
their reasons, and `signoff run` ends with `SIGNOFF OPEN` while any row is open. Only `SIGNOFF PASS` is signed off.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|
| lock_settle (N = 8 / 16) | at most 30 cycles | 0 / 0 | 0 / 2 | 0 / 2 | 0 / 0 | met |
| lock_edge (N = 8 / 16) | at most 10 ps | 0.0175 / 0.0049 | 0.0085 / 0.3332 | 0.0398 / 0.0709 | 0.0002 / 0.0087 | met |
| lock_main (N = 8 / 16) | 0 periods | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| chain_main (N = 8 / 16) | 0 periods | 0 / 0 (final codes 163 and 129, LOCKED at 5.29 us) | | | | met |
| search_cycles (N = 8 / 16) | at most 2,500 | 2,447 / 2,447 | 2,447 / 2,447 | 2,447 / 2,447 | 2,447 / 2,447 | met |
| search_error (N = 8 / 16) | at most 0.4% | 0.246 / 0.152 | 0.187 / 0.146 | 0.160 / 0.054 | 0.214 / 0.139 | met |
| model_agreement (N = 8 / 16) | at most 0.3% | 0.091 / 0.002 | 0.033 / 0.134 | 0.089 / 0.150 | 0.060 / 0.002 | met |
| dac_step, nominal / worst of 30 samples | at most 0.4% | 0.250 / 0.303 | 0.250 / 0.291 | 0.250 / 0.319 | 0.250 / 0.316 | met |
| dac_monotonic, nominal / worst of 30 samples | at least 0 | 0.161 / 0.135 | 0.161 / 0.142 | 0.161 / 0.127 | 0.161 / 0.126 | met |
| trim_code_low / high, N = 8 to 16 at 1.08 and 1.32 V, -40 and 105 C | 16 to 239 | 82 to 205 | (one ss process, in the ss_cold column) | 87 to 187 | 36 to 214 | met |
| tie (N = 16) | at most 90 ps | 96.1 | 191.9 | 217.3 | 82.1 | open |
| power (N = 16) | at most 1.2 mW | 0.728 | | | | met |
| startup (lowest / highest current) | at most 100 ns | 32.3 / 22.3 | 33.0 / 13.6 | 47.9 / 15.1 | 23.2 / 12.3 | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | | met |
| flow_routing, flow_slack_slow / fast | 0, at least 0 | 0, 0.272 / 0.116 ns | | | | met |
| dco_core area (`signoff run signoff/dco_core.toml`: DRC, LVS, its DAC row) | | 41,732 um2 | | | | met |
| jitter (stretch) | | not built | | | | open |

The project's own rows, from the cases of the plan's reviews:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|
| lock_residual (N = 8 / 16) | within 0.5% | -1.037 / -0.705 | -0.999 / -0.713 | -1.038 / -0.632 | -0.807 / -0.558 | open |
| lock_pulse_ratio (N = 8 / 16) | 0.42 to 0.47 | 0.451 / 0.453 | 0.459 / 0.462 | 0.460 / 0.474 | 0.449 / 0.443 | open at ss_cold, N = 16 |
| tie_n8 | at most 90 ps | 162.4 | | | | open |
| pulse_charge | at most 30 fC | 15.3 to 16.4 over the corners | | | | met |
| chain_edge (N = 8 / 16) | at most 10 ps | 0.001 / 0.002 | | | | met |
| dac_cascode_margin (N = 16) | at least 0 | 70.5 mV | -134.2 mV | -81.8 mV | 302.4 mV | open at ss |
| bias_settle | at most 0.1% | 0.000037% | 0.000003% | 0.000057% | 0.000045% | met |
| bias_switch | at most 0.1% | 0.0062% | 0.0038% | 0.0035% | 0.0042% | met |
| dac_step_sigma (127 to 128) | at most 0.3 LSB | 0.151 | 0.135 | 0.174 | 0.170 | met |

The locked ring runs faster between injections than it ran free: the lock bench's locked error factor, the
locked error against the free-running one at one code above the search code, is 3.23 at N = 16 and 2.72 at N = 8
at tt, and 3.08 and 3.26 at ss_cold. The plan expects it under 1. That residual, not the lock itself, sets the
time-interval error, so `lock_residual`, `tie` and `tie_n8` stay open with three attempts each in the failure
notes.

**Highest N at 1.08 V.** With the production trim chosen at 27 C and 1.2 V, the target code of every N from 8 to
16 stays inside the DAC's range at 1.08 V, at -40 and at 105 C, at tt, ss and ff (trim bench), and the lock bench
locks N = 16 at ss_hot and ss_cold, both at 1.08 V. So the highest N at 1.08 V is 16 at every corner. At ss the
DAC's cascodes are then in triode (`dac_cascode_margin`), which costs supply rejection there (`tie`).

## Running it

You need the machine's EDA tools (ngspice 45, Icarus Verilog, Yosys, OpenROAD, Magic, KLayout with its Python
module) and the IHP SG13G2 kit under `$PDK_ROOT`, plus the sign-off command `signoff`, which this project needs and
does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`.

For a first look, the model's search at N = 16 on the typical corner, with its counted transistor check and the
DAC's cascode margin, takes about 2 CPU-minutes and prints its progress as it runs:

```
make rtl layout && signoff sim signoff/ilcm.toml model --corner tt --at mult=16
```

The lock from the model's search code at the same point (`lock` in place of `model`) takes about 8 CPU-minutes
at tt, where it locks twice, at the search code and one code above it, for the locked error factor, and about 5
at ss_hot, where it locks once. The main job, the typical chain from reset (REF in, locked CLKOUT out, controller in the loop), takes
about 37 CPU-minutes a point on a lightly loaded machine (N = 8 here, run beside the clean-clone CI):

```
make rtl layout && signoff sim signoff/ilcm.toml chain --corner tt
```

The tests, which are what continuous integration runs, are run with:

```
make check
```

`make check` builds the RTL and the drawn DCO core (`make layout`), runs `signoff run` on every configuration in
`signoff/`, runs the Python tests and prints `signoff/pending`. The `.ci/run` of commit 497c424 in a clean clone
took 67 minutes on this 8-core machine, with the chain at N = 8 stopping early and the DAC bench's sweeps in gmin
stepping at -40 C; the `.ci/run` of commit 16a5dec took 48 minutes (2,897 s) and ended `SIGNOFF OPEN`, every row
that failed standing in `signoff/pending`. On a host whose cores run at 2.0 GHz, the `.ci/run` of commit 556100a
took 1 hour 47 minutes (6,441 s), with every point about twice as long, so the configuration doubles every time-out
(`patience = 2`). With it, the `.ci/run` of commit 39bffaf on that host exited 0 in 1 hour 45 minutes (6,273 s),
`SIGNOFF OPEN` as before.

The crossings of process, supply, temperature and passives run outside CI (`make rtl layout && make crossings`).
Their conditions are in the Crossings document; they have not been run on the present cells.

## Benches

Each bench is a plain ngspice deck or a Python command bench under `benches/`, listed in `signoff/ilcm.toml`.
The command benches simulate the blocks themselves through the header and netlist that `signoff` hands them.
The lock, tie, power, bias, trim and chain benches take the production trim and the search code from
`ilcm/model.py`: counted runs of the ring fed from an ideal current source and DC sweeps of the bias and DAC, at
the corner, with the controller's search from `ilcm/search.py` on them. Every lock and tie run starts on the
model's vring for its code and prints its free-running error beside the model's prediction.

The table gives the wall minutes of one point of each bench in the `.ci/run` of commit 16a5dec (ten workers on
eight cores, the chain at normal priority and the rest at nice 10), and the CPU minutes of single points run with
`signoff sim` on the same benches where they were taken.

| Bench | Points in CI | Wall minutes a point in CI, mean (longest) | CPU minutes of one point run alone |
|---|---|---|---|
| lock | 8 | 8.1 (10.9) | 4.6 (ss_hot, N = 16; tt and ss_cold add a second lock run for the factor) |
| chain | 2 | 40.2 (42.3) | 36.7 (N = 8, beside another clean-clone run) |
| model | 8 | 4.6 (7.9) | 4.3 (ss_cold, N = 8) |
| trim | 12 | 9.1 (9.6) | 7.4 (tt, 1.08 V, -40 C) |
| tie | 5 | 6.3 (6.9) | |
| power | 1 | 4.8 | |
| startup | 4 | 2.6 (2.8) | |
| bias | 4 | 11.0 (11.3) | 9.6 (tt), 11.2 (ss_cold) |
| dac | 124 | 0.19 (0.25) | 0.25 to 0.3 (each corner) |
| pulse | 4 | 0.3 | |
| flow | 1 | 4.8 | |
| logic | 1 | 0.05 | |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, with the reasons for sizes beside the devices |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice decks and the command benches |
| `ilcm/` | the model, the search, the production trim and the measurements in Python, tested under `tests/` |
| `layout/` | the script that draws the DCO core, and the merge of its extracted fingers |
| `signoff/` | the sign-off configurations, the copies of the locked limits and the list of open items |
| `doc/` | datasheet, design review, Crossings document and failure notes |
