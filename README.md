# ILCM: injection-locked clock multiplier on IHP SG13G2

This IP multiplies a 100 MHz reference by N, from 8 to 16, for a serial-link chip. Its DCO is a five-stage
inverter ring on a virtual supply, vring, fed by an 8-bit binary-weighted current DAC of cascoded PMOS units on a
base of 384 units. A 4-bit trim on pins scales the whole DAC bias, which comes from a 20 uA bench current. Lock
comes in two steps. With injection off, the controller counts the DCO divided by 4 over windows of the reference
and sets the DAC code by successive approximation. It then stops the dividers and enables injection: on each
reference rising edge a pulse a little longer than half a DCO period pulls ring node 0 low, so the ring's phase is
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

The figures below come from one `make check` run of the design at commit 87ea0af, on the schematic with
junction areas and estimated wire loads, except the lock rows and the startup row. The cells are unchanged since
that run. The controller now passes INJ_IN through two flops on the falling REF edge, so the lock bench injects one
reference period later. The lock rows come from the lock bench of a `.ci/run` of commit ea5bcbb in a clean clone.
The startup row is timed at the tenth full-swing CLKOUT edge once the period holds
within 3% of its final value, from the startup bench of the same `.ci/run` (tt and ss_hot; ff_cold had not
finished when this was written). Nothing
is extracted yet, and the model does not exist yet. "Open" rows stand in `signoff/pending` with their reasons.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | State |
|---|---|---|---|---|---|---|
| lock_settle (N = 8 / 16) | at most 30 cycles | 0 / 1 | 1 / not reached | no operating point | 0 / 1 | open |
| lock_edge (N = 8 / 16) | at most 10 ps | 456 / 271 | 299 / not reached | no operating point | 276 / 218 | open |
| lock_main (N = 8 / 16) | 0 periods | 0 / 0 | 0 / not reached | no operating point | 0 / 0 | open |
| chain_main (N = 8 / 16) | 0 periods | 0 / 0 (see below) | | | | met |
| dac_step, mismatch | at most 0.4% | 0.25 nominal, 0.29 worst of 120 samples over the corners | | | | met |
| dac_monotonic, mismatch | at least 0 | 0.16 nominal, 0.10 worst of 120 samples over the corners | | | | met |
| trim_code_low / high | 16 to 239 | 76 to 255 | | 43 to 255, none at -40 C | 70 to 197 | open |
| tie (N = 16) | at most 90 ps | 235 | not reached | no operating point | 264 | open |
| power (N = 16) | at most 1.2 mW | 0.89 | | | | met |
| startup (lowest / highest current) | at most 100 ns | 93.3 / 8.7 | 92.5 / 32.7 | no operating point | | open |
| search_cycles, search_error, model_agreement | | model not built | | | | open |
| logic_bench, logic_reset | 0 | 0, 0 | | | | met |
| flow rows | | flow not built | | | | open |

The project's own rows, from the cases of the plan's second review:

| Row | Limit | Worst over the corners | State |
|---|---|---|---|
| bias_settle | at most 0.1% | 0.0007% | met |
| bias_switch | at most 0.1% | 0.016% | met |
| dac_step_sigma | at most 0.30 LSB | 0.15 (ff_cold, TRIM 0) | met |
| lock_residual | within 0.5% | -1.32 to -2.19% (commit ea5bcbb) | open |
| tie_n8 | at most 90 ps | 222 at tt | open |

In that run the chain bench stopped in its own reader, which refused the repeated time points that ngspice writes
where event-driven devices iterate. The reader now keeps the last of them, and the same waveforms, read again,
give 0 periods off in the last ten at N = 8 and 16, with LOCKED at 5.73 us and final codes 139 and 121. The
dac_step_sigma row was not judged in that run, because the bench printed two samples a run; the figure above is
the sigma of the 127-to-128 step at TRIM 0 over the 30 samples of each corner, taken from the same run's logs.

At ss the loaded ring needs vring near 0.95 V for 1.6 GHz, so the DAC's current saturates and N = 15 and 16 are
out of reach at 1.08 V (design review D1). At ss and -40 C the operating point of several benches does not
converge. With the production trim, chosen at 27 C and 1.2 V, the
highest N whose target code stays inside the DAC's range at 1.08 V is 15 at tt (at -40 and 105 C), 11 at ss and
105 C and 16 at ff (at -40 and 105 C), and it was not measured at ss and -40 C, where the operating point fails
(`trim` bench of the `.ci/run` of commit ea5bcbb, schematic, from short free-running runs that estimate their
counts). The lock bench has locked N = 8 at ss_hot, and N = 16 only at tt and ff_cold, where the supply is 1.2 and
1.32 V. A repair of the DAC's headroom (a switch-free DAC unit, a forward-biased ring well and lighter ring
loads) was built and measured but is not yet part of the design, because its runs do not fit the CI time. With it
the DCO reached 2.08, 1.70, 1.68 and 2.41 GHz at TRIM 15, code 239 and 1.08 V at tt, ss_hot, ss_cold and
ff_cold (free-running, schematic, headroom deck run by hand), so N = 16 was within reach at every corner at
1.08 V. The failure notes give its figures.

## Running it

You need the machine's EDA tools (ngspice 45, Icarus Verilog, Yosys, OpenROAD) and the IHP SG13G2 kit under
`$PDK_ROOT`, plus the sign-off command `signoff`, which this project needs and does not contain. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

For a first look, the lock at N = 16 from the search code at the typical corner takes about a quarter of an hour
and prints its progress as it runs:

```
make rtl && signoff sim signoff/ilcm.toml lock --corner tt --at mult=16
```

The main job, the typical chain from reset (REF in, locked CLKOUT out, controller in the loop), takes about an
hour a point:

```
make rtl && signoff sim signoff/ilcm.toml chain --corner tt
```

The tests, which are what continuous integration runs, are run with:

```
make check
```

`make check` builds the RTL, runs `signoff run` on every configuration in `signoff/`, runs the Python tests and
prints `signoff/pending`.

## Benches

Each bench is a plain ngspice deck or a Python command bench under `benches/`, listed in `signoff/ilcm.toml`.
The command benches simulate the blocks themselves through the header and netlist that `signoff` hands them.
The lock, tie and power benches take the production trim and the search code from short transistor runs of the
DCO fed to `ilcm/trim.py` and `ilcm/search.py`, because the model does not exist yet.

CPU minutes of one point of each bench, from the same run on this 8-core machine with all cores busy:

| Bench | Points in CI | CPU minutes a point |
|---|---|---|
| lock | 8 | about 12 |
| chain | 2 | about 65 |
| dac | 124 | about 0.75 |
| trim | 12 | about 5.5 |
| tie | 5 | about 12 |
| power | 1 | about 9 |
| startup | 4 | about 4.5 |
| bias | 4 | under 0.5 |
| logic | 1 | under 1 |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, with the reasons for sizes beside the devices |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice decks and the command benches |
| `ilcm/` | production trim, search and measurements in Python, tested under `tests/` |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the list of open items |
| `doc/` | design review table and failure notes |
