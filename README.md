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

RESULTS_TABLE

## Running it

You need the machine's EDA tools (ngspice 45, Icarus Verilog, Yosys, OpenROAD) and the IHP SG13G2 kit under
`$PDK_ROOT`, plus the sign-off command `signoff`, which this project needs and does not contain. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

The main job, the typical chain from reset (REF in, locked CLKOUT out, controller in the loop), is run on a fresh
machine with:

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

CPU_TABLE

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, with the reasons for sizes beside the devices |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice decks and the command benches |
| `ilcm/` | production trim, search and measurements in Python, tested under `tests/` |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the list of open items |
| `doc/` | design review table and failure notes |
