# ILCM: injection-locked clock multiplier on IHP SG13G2

This IP multiplies a 100 MHz reference by N, from 8 to 16, for a serial-link chip. Its DCO is a five-stage
inverter ring on a virtual supply, vring, fed by an 8-bit binary-weighted current DAC of cascoded PMOS units on a
base of 384 units. A 4-bit trim on pins scales the whole DAC bias, which comes from a 20 uA bench current. Lock
comes in two steps. With injection off, the controller counts the DCO divided by 4 over windows of the reference
and sets the DAC code by successive approximation. It then stops the dividers and enables injection: on each
reference rising edge a pulse of about 0.45 of a DCO period pulls ring node 0 low, so the ring's phase is
set again every reference period. The devices are sg13_lv from 1.08 to 1.32 V, over -40 to 105 C.

```
 IBIAS 20uA -> bias + trim --vbp,vbc--> DAC (384 base + 8 bits) --vring--> ring (5 stages) --n0..n4
 TRIM[3:0] ---'                            ^ code[7:0]              |          ^ injection NMOS on n0
                                           |                        v          |
 REF -------------------------+-----> pulse generator (replica stages on vring) <-- inj_en
                              |
                              v                      n2 --> level shifter --> output buffer --> CLKOUT (50 fF)
                      controller (SystemVerilog) <-- cnt_clk <-- div2 <-- div2 <---'
                      code, inj_en, div_en, LOCKED, ERR
```

## Results

The figures below come from `signoff sim` runs of each bench at the named corner, on the schematic with
junction areas and estimated wire loads, with the cells and benches of this commit, except where a row names
another run. The lock, chain, trim and tie rows and lock_residual come from the `.ci/run` of commit 2f6c1ed in a
clean clone. The IP benches do not simulate the extracted core yet, and the model has only its DCO curve and search so far. "Open" rows stand in `signoff/pending`
with their reasons.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|
| lock_settle (N = 8 / 16) | at most 30 cycles | 0 / 3 | 0 / never, locks to 14 REF | 0 / never, locks to 14 REF | 0 / 0 | open |
| lock_edge (N = 8 / 16) | at most 10 ps | 0.038 / 0.044 | 0.083 / 1.017 | 0.035 / 0.344 | 0.031 / 0.018 | met |
| lock_main (N = 8 / 16) | 0 periods | 0 / 0 | 0 / 10 | 0 / 10 | 0 / 0 | open |
| chain_main (N = 8 / 16) | 0 periods | 0 / 0 (final codes 144 and 126, LOCKED at 5.73 us) | | | | met |
| dac_step, mismatch | at most 0.4% | 0.25 nominal, 0.29 worst of 120 samples over the corners (`make check` at commit 87ea0af) | | 0.29 worst of 30 | | met |
| dac_monotonic, mismatch | at least 0 | 0.16 nominal, 0.10 worst of 120 samples over the corners (`make check` at commit 87ea0af) | | 0.10 worst of 30 | | met |
| trim_code_low / high | 16 to 239 | 81 to 200 | | 43 to 255 | 71 to 201 | high open |
| tie (N = 16) | at most 90 ps | 139.0 | 37464, locked to 14 REF | 33716, locked to 14 REF | 152.1 | open |
| power (N = 16) | at most 1.2 mW | 0.888 | | | | met |
| startup (lowest / highest current) | at most 100 ns | 29.1 / 8.2 | 42.1 / 22.7 | 62.0 / 32.5 | 42.7 / 52.3 | met |
| search_cycles, search_error, model_agreement | | model not built | | | | open |
| logic_bench, logic_reset | 0 | 0, 0 | | | | met |
| dac_monotonic, drawn core (TRIM 0 / 15, extracted layout, `signoff run signoff/dco_core.toml`) | at least 0 | 0.146 / 0.050 | 0.067 / 0.028 | 0.022 / 0.010 | 0.161 / 0.112 | met |
| flow rows | | flow not built | | | | open |

The project's own rows, from the cases of the plan's second review:

| Row | Limit | Figure | State |
|---|---|---|---|
| bias_settle | at most 0.1% | 0.00074% at tt, 0.000042% at ss_hot, 0.000029% at ss_cold, 0.00080% at ff_cold (`signoff sim`, each DAC on its running ring) | met |
| bias_switch | at most 0.1% | 0.0052% at tt, 0.0098% at ss_hot, 0.0029% at ss_cold, 0.00017% at ff_cold (same runs) | met |
| dac_step_sigma | at most 0.30 LSB | 0.15 at ss_cold | met |
| chain_edge | at most 10 ps | 0.763 (N = 8) and 0.372 (N = 16) at tt | met |
| lock_residual | within 0.5% | -1.51 / -0.62% at tt, -1.21 / +10.43% at ss_hot, -1.60 / +9.86% at ss_cold, -1.73 / -1.02% at ff_cold (N = 8 / 16) | open |
| tie_n8 | at most 90 ps | 183.6 at tt | open |

The lock bench runs the ring free for ten reference periods before injection and prints its error against N
REF there: -0.09% at N = 8 and +0.17% at N = 16 at tt, with a drift of 0.25% and 0.17% over those periods. Once
injection is on, the ring runs 1.5% and 0.6% fast between injections, so enabling injection changes the ring's
own frequency, and that residual, not the lock, sets the TIE. The injection pulse is 562 ps at N = 8 and 281 ps
at N = 16, 0.45 of the locked period at both, under the 0.55 to 0.7 that the pulse generator is sized for.

With the production trim chosen at 27 C and 1.2 V, the highest N whose target code stays inside the DAC's range
at 1.08 V is 16 at tt and at ff (at -40 and 105 C) and 13 at ss (at -40 and 105 C), from the `trim` bench of
the `.ci/run` of commit 2f6c1ed. At
ss and 1.08 V the lock bench's search for N = 16 ends on code 255, where the ring runs 8 to 9% slow and locks to
14 times REF, so N = 16 does not lock there. A repair of the
DAC's headroom (a switch-free DAC unit, a forward-biased ring well and lighter ring loads) was built and measured
but is not yet part of the design, because its runs do not fit the CI time. With it the DCO reached 2.08, 1.70,
1.68 and 2.41 GHz at TRIM 15, code 239 and 1.08 V at tt, ss_hot, ss_cold and ff_cold (free-running, schematic,
headroom deck run by hand), so N = 16 was within reach at every corner at 1.08 V. The failure notes give its
figures.

## Running it

You need the machine's EDA tools (ngspice 45, Icarus Verilog, Yosys, OpenROAD, Magic, KLayout with its Python
module) and the IHP SG13G2 kit under `$PDK_ROOT`, plus the sign-off command `signoff`, which this project needs and does not contain. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

For a first look, the lock at N = 16 from the search code at the typical corner takes about a quarter of an hour
and prints its progress as it runs:

```
make rtl && signoff sim signoff/ilcm.toml lock --corner tt --at mult=16
```

The main job, the typical chain from reset (REF in, locked CLKOUT out, controller in the loop), takes about 55
CPU-minutes a point on a half-busy machine, and longer with every core busy:

```
make rtl && signoff sim signoff/ilcm.toml chain --corner tt
```

The tests, which are what continuous integration runs, are run with:

```
make check
```

`make check` builds the RTL and the drawn DCO core (`make layout`), runs `signoff run` on every configuration in
`signoff/`, runs the Python tests and prints `signoff/pending`. The `.ci/run` of commit 2f6c1ed in a clean clone took
about 41 minutes on this machine, of which the two chain points took 36 and 39.

The crossings of process, supply, temperature and passives run outside CI. Their last full run took about 40
minutes with four simulations at once, before the bias bench ran its DACs on running rings, which adds about 23
CPU-minutes a corner:

```
make rtl && make crossings
```

Their conditions and results are in the Crossings document. Its lock cases at tt start half an output period off
the locked phase, and with the ring slow at N = 8 they find a second locked state that misses `lock_edge`.

## Benches

Each bench is a plain ngspice deck or a Python command bench under `benches/`, listed in `signoff/ilcm.toml`.
The command benches simulate the blocks themselves through the header and netlist that `signoff` hands them.
The lock, tie and power benches take the production trim and the search code from short transistor runs of the
DCO fed to `ilcm/trim.py` and `ilcm/search.py`, because the model's DCO curve (`ilcm/model.py`, run by hand
with `benches/model_curve.py`) is not yet in any configuration. Those runs count the
DCO's cycles between REF edges, and each starts its ring supply at the value that the runs before it measured.

The table gives the CPU minutes of one point of each bench on this 8-core machine. The command benches were
timed at tt (N = 16 where a bench takes N) with `signoff sim` at commit 2ebb0df, beside other runs on the machine
(load average 4 to 9). The deck benches come from the `make check` run of commit 87ea0af with all cores busy,
before the DAC bench's ring transient went from a 5 ps to a 10 ps step. The charge return onto vbp came into the cells after
those runs and adds about 10% to every run of the analog top level (the lock bench at tt, N = 16, took 499
against 455 CPU-seconds, run side by side).

| Bench | Points in CI | CPU minutes a point |
|---|---|---|
| lock | 8 | 8.3 |
| chain | 2 | 53.9 |
| dac | 124 | about 0.75 |
| trim | 12 | 3.9 |
| tie | 5 | 8.5 |
| power | 1 | 6.4 |
| startup | 4 | 2.4 |
| bias | 4 | about 23, from its own `signoff sim` runs |
| logic | 1 | under 0.1 |
| dac of `signoff/dco_core.toml` | 4 | under 0.5 |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, with the reasons for sizes beside the devices |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice decks and the command benches |
| `ilcm/` | production trim, search and measurements in Python, tested under `tests/` |
| `layout/` | the script that draws the DCO core, and the merge of its extracted fingers |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the list of open items |
| `doc/` | design review table and failure notes |
