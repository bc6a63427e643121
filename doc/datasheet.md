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

When EN rises, the DAC's sources leave the supply and take a charge from their gate bias, vbp, that the bias would
take hundreds of nanoseconds to restore. Capacitors driven from EN, from each set trim bit and from code bits 4 to
7 return that charge on the same edge, so the DCO starts within 48 ns of EN at every corner (the start-up row under
Performance). Its frequency has not settled by then, so in MANUAL mode wait as the controller does (212 reference
cycles) before counting CLKOUT or raising INJ_IN.

After EN rises and RST_N is released, the controller applies code 128 and waits 212 reference cycles, so the bias
settles after a TRIM change. It then decides the eight bits from the most significant down. Each decision sets
the trial bit, waits 4 cycles (44 for bits 6, 5 and 4, which switch 64 or more units), counts the DCO divided by 4
over W reference cycles, and clears the bit if the count is above N W / 4. The result is the highest code whose
count does not pass the target, and the final code is one above it: the lowest code whose count passes the
target, so the ring always starts injection on the fast side of N REF. ERR is taken from the result before that
step, 0 (no speed known) or 255 (no code fast enough). A step that carries out of bit 3 switches units that have
no charge return, so the controller then waits 44 cycles before injection. The longest search takes 2,489
reference cycles at W = 256. INJ_EN then rises on a falling REF edge, the dividers stop and LOCKED rises.

The injection pulse fires on every REF rising edge and turns off the lower device of stage 0's pull-up stack
while an NMOS switch holds node 0 low, so the switch never fights the stage and draws nothing from vring. The
pulse's width comes from four small replica stages on vring inside the DCO core, with a ring stage's ratio of load
to drive, so it tracks the DCO period; the AND and the switch driver run on VDD and drive the switch gate to VDD,
and the generator's own switching charge stays off vring. A ring that runs fast between injections is held back
at each pulse. The plan expects the pulse's fight with stage 0 to pull the ring's mean speed toward N REF there;
the lock bench measures the opposite at tt, the locked ring running 3.2 to 4.5 times as far from N REF between
injections as it runs free (`lock_residual`, open). A slow ring would be advanced instead, which the plan avoids: a flop samples node 0 at each pulse start (the slow-side detector),
and node 0 still high there means the pulse is advancing a slow ring. The controller ignores the samples of the
first 32 pulses, while the lock acquires; eight high samples in a row then step the code up by one, drop LOCKED
for a 44-cycle wait, and a step asked at code 255 ends in ERR.

## Production trim

For each N, the TRIM is the one whose search code on the model at 27 C and 1.2 V lies nearest 128, the lower one
on a tie. The model (`ilcm/model.py`) takes the DCO's frequency against the current fed into vring from counted
transistor runs of the ring with its bias held off, and the DAC's current at each code and trim from DC sweeps of
the bias and DAC against vring, both at the process's corner, and runs the controller's search (`ilcm/search.py`,
bit-exact with the RTL) on them.

## Performance

The figures come from the `.ci/run` of commit 16a5dec in a clean clone, on the extracted DCO core and the
schematics of the other cells, and the DAC figures from `signoff sim` runs of its bench with 30 mismatch samples
at each corner on the same cells. The README holds the full table with every corner.

| Figure | Limit | Typical (tt, 1.2 V, 27 C) | Worst corner |
|---|---|---|---|
| Output frequency | 0.8 to 1.6 GHz | N of 8 and 16 locked, TRIM 0 and 8 | N = 16 locked at ss, 1.08 V, -40 and 105 C |
| Reference periods with N cycles, last ten of a lock run | all | all, at N = 8 and 16 | all |
| Locked edge spread | at most 10 ps | 0.018 ps at N = 8, 0.005 ps at N = 16 | 0.33 ps (ss_hot, N = 16) |
| Search from RST_N release, W = 256 | at most 2,500 cycles, 0.4% | 2,447 cycles, 0.152% at N = 16 | 0.246% (tt, N = 8) |
| Time-interval error, 10 mV 10 MHz ripple, N = 16 | at most 90 ps | 96.1 ps (not met) | 217.3 ps at ss_cold (not met) |
| Locked ring between injections against N REF | within 0.5% | -0.705% at N = 16, -1.037% at N = 8 (not met) | -1.038% (ss_cold, N = 8) |
| Largest DAC step, 30 mismatch samples | at most 0.4% | 0.303% | 0.319% (ss_cold) |
| Supply power at 1.6 GHz, locked | at most 1.2 mW | 0.728 mW | |
| Start-up from EN, tenth edge within 3% of the period 100 ns later | at most 100 ns | 32.3 ns at the lowest current, 22.3 ns at the highest | 47.9 ns (ss_cold) |

At ss and 1.08 V the N = 16 code needs vring near 0.95 to 0.97 V, which leaves the DAC's cascodes 82 to 134 mV
into triode, so supply ripple reaches vring there and the time-interval error doubles.

![DCO frequency against code](plots/dco_curve.png)

The plot is made by `doc/plots/dco_curve.py` from the short transistor runs that the lock bench printed at tt before the model took their place, on the first cut's cells and schematic. It is not yet redrawn from the model's curve on the present cells.

## Layout of the DCO core

The DCO core (`dco_core`) is the drawn block of the IP. It holds the DAC, the five-stage ring, the injection
switch and its dummy, as the cells `dco_core`, `dco_dac` and `dco_ring` describe them, with every device at its
schematic size. `layout/dco_core.py` places the kit's KLayout PCells one at a time and draws the wiring between
them. You build the GDS with `make layout`, which writes `build/gds/dco_core.gds` and the two netlists below, and
you sign the block off with `signoff run signoff/dco_core.toml`. The block measures 261.5 um by 242.0 um.

![Layout of the DCO core](plots/dco_core_layout.png)

The picture is made from the GDS by `make layout-plot`.

### Floorplan

The DAC sources fill a common-centroid array on the right. It has 43 rows of 2 um / 8 um fingers, eighteen to a
row and seventeen in the row of bits 3 to 0. Each working row is one group of 16 sources of the schematic, with a
dummy finger at each end. The centre row holds bit 4 and the row above it holds bits 3 to 0, drawn side by side as
four devices of 8, 4, 2 and 1 fingers between two dummies. The row below the centre and the top and bottom rows are dummy rows. The base (24 rows), bit 7 (8 rows),
bit 6 (4 rows) and bit 5 (2 rows) fill the remaining rows in pairs mirrored about the centre row, so every bit of
16 units and above has its centroid at the centre of the array. Bits 3 to 0 do not share a centroid, which costs
little because their errors are small against one unit of bit 4. Every dummy has its gate, source and drain on
VDD, and a well tap runs under the supply bar of every row.

The enable switches, code switches and cascodes sit to the left of the array in 13 stacks. A stack is a column of
three multi-finger devices that share the bars between them, with a well tap row below it. The base fills four
stacks of 96 fingers without a code switch, bit 7 two stacks of 64, and bits 6 to 0 one stack each. Metal2 straps
join the inner nodes of a bit from stack to stack, so every src, en and cas node of the schematic is one net.
Vertical Metal3 buses carry the bit sources and vbp between the stacks and the array, and cb0 to cb7, vbc, enb and
vring to the left of the stacks.

The ring lies below the stacks. From left to right it holds the vring and node 0 hold switches, the injection
switch (three 2 um fingers), the five stages and the dummy injection load. The stage PMOS (3 um) and the dummy
PMOS sit in their own well on vring, and a substrate tap runs under the ground bar. The 32 um by 32 um MIM
decoupling capacitor lies below the ring.

| Port | Layer | Place |
|---|---|---|
| vdd | Metal1 | supply trunk on the right of the array |
| vss | Metal1 | ground bar of the ring |
| vbp | Metal3 | bus between the stacks and the array |
| vbc, enb, vring, cb0 to cb7 | Metal3 | buses left of the stacks |
| n0 to n4 | Metal1 | output strip of each ring stage |
| inj, injd | Metal1 | gate contacts of the injection switch and of its dummy |

### Netlists

LVS compares the layout with `build/lvs/dco_core.spice`, which is the three cell files without their estimated
wire loads, because LVS cannot match an ideal element. The cells themselves are unchanged.

Magic extracts one device for every finger, 2,326 MOS devices, the MIM capacitor and 347 wiring capacitors
(3,906 fF in all). `layout/merge_parallel.py` merges the fingers that share all four nets, width and length into
one instance and drops the 134 dummies whose terminals are all on VDD. The simulated netlist,
`build/extracted/dco_core_merged.spice`, holds 50 MOS instances, the MIM capacitor and the same 347 capacitors,
and `signoff run` checks it against the schematic as well. A DC sweep of codes 126 to 129 at tt at both trims
gave the same DAC current on both netlists to within 1 part in 10^6, in 1 s of CPU on the merged netlist and 35 s
on Magic's (the `dac` deck that `signoff sim` wrote, run by hand with its sweep shortened). Note that every bit's sources then share one instance
and one mismatch draw, whereas the schematic keeps every group of 16 as an instance of its own, so this netlist
is for nominal runs only.

### Sign-off results

The figures below come from `make layout` and `signoff run signoff/dco_core.toml` in a clean clone of commit
81f49b5, on the extracted layout (the merged netlist). The run ends with `SIGNOFF PASS`.

| Check | Result |
|---|---|
| DRC, kit KLayout deck | no violation (density and antenna rules are not run) |
| LVS | match, 62 devices and 21 ports |
| Wiring capacitance | 3,906 fF |
| Planted fault `split_enable` (bit 7 left with two enable nodes) | caught by LVS |

The `dac` bench of this configuration holds the extracted core with its ring as the only load on vring and sweeps
the code from 16 to 239 in DC at TRIM 0 and 15. The figure is the smallest step from code c to c + 1, in percent
of the current at code c. Because the configuration holds the drawn core alone, vbp and vbc come from a bias on
the bench that uses the IP's own PMOS reference devices, fed by the currents of the trim mirrors (8 uA for each
step of 6 + TRIM). No mismatch is simulated.

| Corner | Smallest step, TRIM 0 | Smallest step, TRIM 15 | Limit |
|---|---|---|---|
| tt, 1.2 V, 27 C | 0.146% | 0.050% | at least 0 |
| ss, 1.08 V, 105 C | 0.067% | 0.028% | at least 0 |
| ss, 1.08 V, -40 C | 0.022% | 0.010% | at least 0 |
| ff, 1.32 V, -40 C | 0.161% | 0.112% | at least 0 |

In DC the ring sits at its metastable operating point, where it draws less current than a running ring at the
same vring. vring therefore stands higher in this bench than while the ring runs, and the DAC has less headroom.
The same run prints the running ring at code 239 and TRIM 15 for comparison.

| Corner | vring in DC | vring running | DAC current in DC | DAC current running |
|---|---|---|---|---|
| tt | 1.138 V | 1.112 V | 146 uA | 230 uA |
| ss, 105 C | 1.051 V | 1.027 V | 67 uA | 136 uA |
| ss, -40 C | 1.075 V | 1.045 V | 17 uA | 127 uA |
| ff, -40 C | 1.183 V | 1.137 V | 254 uA | 324 uA |

A DAC in saturation gains 56% of current from code 16 to code 239 (623 against 400 units), as it does here at
TRIM 0 at tt and ff. At TRIM 15 at tt and at both ss corners it gains only 4 to 26%, so there the DAC is out of
saturation and its steps are compressed. Those figures show monotonic steps of a DAC in triode rather than at its
working point, where vring sits 24 to 46 mV lower and leaves the DAC more headroom.

### In the IP

The IP benches still simulate the schematic core, because `signoff/ilcm.toml` has no layout key for `dco_core`.
With the key set in a copy of that file, the `startup` bench at tt (`signoff sim ... startup --corner tt`, layout
of commit 81f49b5) took 282 s of CPU against 314 s with the schematic core on the shared machine, and read 92.2 ns at the lowest current
and 12.2 ns at the highest, against 93.3 and 8.7 ns on the schematic. The extracted DCO runs faster. Over the last
30 ns of that run CLKOUT runs at 0.78 and 2.87 GHz, against 0.60 and 2.21 GHz with the schematic core, about 30%
more at both currents. The start time at the lowest current is the tenth edge whose period has settled near the
final one, and it moves with small changes. An earlier layout, whose only difference was the place of four ring
input contacts, read 103.2 ns there with the same final frequencies, in 314 s of CPU. The extracted ring nodes carry 1.5 to 3.6 fF of wiring against the schematic's estimate of 3 fF, and vring
carries 215 fF against 5 fF. The larger part of the difference comes from the device model. Magic's netlist sets
`pre_layout=0` on every transistor, which drops the model's allowance for gate overlap and fringe capacitance that
an extractor is expected to add, and a capacitance-only extraction of the wiring may not add all of it. The `dac`
deck's ring run at code 239 and TRIM 15 at tt (run by hand with the cells that `signoff sim` wrote) gives these
periods at the same DAC current of 230 uA:

| Netlist | Ring period |
|---|---|
| extracted, `pre_layout=0` as Magic writes it | 292 ps |
| schematic without wire loads (`pre_layout=1`) | 331 ps |
| extracted, set to `pre_layout=1` | 374 ps |

Which of the two extracted figures is nearer silicon is not settled, and you should keep this in view before the
IP benches move to the extracted core.

The `dac` bench of this configuration at tt takes 28 s of CPU on the extracted core and 24 s on the schematic
without its wire loads (`--schematic`).
