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
likely vring, with the DAC already saturated. In a run of the analog blocks alone at TRIM 10 and code 134, vbp
then stayed within 0.1 mV of its operating point (tt). Where the natural vring lies far from the start value, a
smaller kick remains (see the next note).

## Locked ring faster than the search's ring

With the search code taken from short runs of the analog blocks, the lock runs at tt count 8 and 16 cycles in
every judged period but do not settle in phase. At N = 16 (TRIM 10, code 130) the ring in the lock run runs free
at about 1.72 GHz before injection, 7% above what the short runs gave for that code, and the first output edge
after each injection is still moving by 1 ps a period after 40 periods (edge spread 293 ps, residual -2.0%). At
N = 8 (TRIM 1, code 128) the residual is -1.5% and the edge spread 219 ps. The dummy injection load explains only
part of it. At N = 8 and tt, a full-width dummy PMOS gave a residual of -3.3%, a third-width one -1.95%, a
sixth-width one (the design as it stands) -1.5%, and none at all +0.49% with an edge spread of 378 ps. In every
lock run the free-running counts fall over the first ten periods (12, 10, 9, 9, 9, 8 at N = 8), so the ring is
still slowing when injection starts. The next step is a settling time before the fifty judged cycles and a
dummy sized from settled runs.

The cause is not established. At vring of 0.97 V, where the ring runs near 1.6 GHz at tt, an operating point of
the bias and DAC at TRIM 10 puts 0.21 V across the base sources but only 19 mV across their cascodes, so the
cascodes no longer shield the sources from vring, and the short runs and the lock runs start from different vring
(hand runs, tt). The lock rows are listed with these figures.

## No operating point at ss and -40 C

At ss_cold (1.08 V, -40 C) the operating point of the lock, tie, trim and startup decks does not converge: gmin
and source stepping fail and the transient operating point stops with a time step too small, at the bias input
or at a code input (`make check`, schematic). The same decks converge at ss and 27 C and at the other corners.
The bias has the least headroom there, with the NMOS trim mirror, its switches and the PMOS reference stacked
under 1.08 V, but no cause is established. The rows that need those runs are listed as not measured.

## Chain reader and sigma row

In the full run the chain bench simulated both points to the end and then stopped in its reader, which refused
the repeated time points that ngspice writes where event-driven devices iterate. The reader now keeps the last
sample of each repeated time, and the same waveforms give 0 periods off at N = 8 and 16. The sigma row of the
127-to-128 step was not judged in that run, because the dac bench printed the step at both trims, and a
statistic takes one value a sample. The bench now prints it at TRIM 0 only.

## Planted logic fault that the bench could not see

The first planted logic fault moved the long wait from bits 6, 5 and 4 to bits 5, 4 and 3. The number of long
waits, and so the cycle count, stayed the same, and the logic bench's counter stand-in does not depend on the
wait, so the fault passed. It is replaced by a target shifted one place short, which the logic bench reports as
seven failed cases of ten when the patch is applied by hand.

## Headroom, first attempt with a switch-free DAC unit

The three headroom attempts and the trim, divider and bias notes after them describe earlier versions of the new
cells, built and measured on a copy before the project took them in. That copy, with its benches and block decks,
stands in the project's history at commit 8378691. The cells are now taken in, with the three-device gate drivers,
the charge return and the changes of the last two notes (start-up on the switch-free DAC, injection fight on the new
cells).

The first-cut unit stacked a source, the enable switch, the code switch and a cascode, and at tt the loaded ring
needed 0.934 V for 1.6 GHz, leaving the DAC 0.266 V at 1.2 V and 0.146 V at 1.08 V. The loaded ring needed
1.030 V at ss and 105 C, 1.035 V at ss and -40 C and 0.855 V at ff and -40 C (hand runs of the loaded ring from a
voltage source, counting edges over two REF periods, schematic). At those voltages and the current for 1.6 GHz,
the base cascodes sat 99 mV below saturation at tt, 170 mV below it at tt and 1.08 V, 288 mV and 208 mV below it at
the two ss corners, and 146 mV above it at ff (operating points of the bias and DAC with vring held, schematic).

The unit was made a source and a cascode only. A bit is switched by taking its cascodes' gate from vbc to VDD, and
EN turns the base off the same way. The cascodes are 4 um / 0.3 um (vdsat near 0.11 V), and the cascode gate
diode is the cascode device at 24 times its current density, so the sources keep about 0.13 V at tt and the rest
goes to the cascodes. Sources of 6 um / 3 um, the lowest overdrive tried, gave a unit sigma of 1.9% at ss, -40 C
and 0.1 uA (120 unit instances in one mismatch run) and a 127-to-128 step sigma of 0.37 LSB over 10 samples of the
`dac` bench at ss_cold, against 0.30 LSB. The sources became 4 um / 5 um, with a unit sigma of 1.48% there for
about 12 mV more vdsat (0.134 V at tt and 0.3 uA). At the same first-cut vring the margins became +21 mV at tt,
-85 mV at tt and 1.08 V, -160 and -104 mV at the ss corners and +261 mV at ff. This moves no row on its own at
1.08 V, because the ring still needs the same vring. The `dac` bench at ss_cold gives a largest step of 0.317% and
a smallest of 0.123% over 30 mismatch samples, and a 127-to-128 step sigma of 0.255 LSB (schematic).

The first gate driver pulled an on cascode gate to vbc through an NMOS alone. vbc sits near 0.8 V at tt and low
trim and near 0.53 V at ss and -40 C, so that NMOS, with its body at ground, had almost no gate drive, and in the
`startup` bench at tt the base cascodes never turned on (vring stayed at 0 V for 40 ns after EN). The gate then
reached vbc through a CMOS pair, whose PMOS carries the high vbc and whose NMOS carries the low one. At ss and
-40 C both are barely on, so the pair of the base and of bits 6 and 7 is 10 um wide. There, 40 ns after bit 6
switches on at TRIM 15, its cascode gate is still 2.4 mV above vbc, the DAC current over the next 10 ns is 1.1%
below its value 40 ns later, and the base gate is 73 mV above vbc 50 ns after EN (hand run of the bias and core,
schematic). The `startup` bench at tt then reads 38.8 ns to the first full-swing edge at the lowest current and
12.4 ns at the highest, against 6.3 and 2.1 ns in the first cut (schematic). The cause of the slower start is not
established.

## Headroom, second attempt with forward body bias of the ring well

The PMOS of the ring, of the pulse generator's replica stages and of the injection dummy share one well, held at
0.7 of vring by an rhigh divider with 1 pF from the well to vring. With the first-cut loads the loaded ring then
needed 0.903 V at tt, 0.994 V at ss and 105 C, 1.004 V at ss and -40 C and 0.827 V at ff and -40 C for 1.6 GHz
(same hand runs). At a fixed vring the frequency rose by 9.6 to 11.5% over the four corners, but the steep f(vring)
of the ring turns that into only 30 to 35 mV of vring. A bare 3 um PMOS source junction passes about 0.6 nA at
0.3 V, ss and 105 C, so the eleven well devices draw under 10 nA at the 0.28 V that the divider sets there (hand
operating point). Because the replica PMOS share the well, the pulse stays 0.64 to 0.67 of the DCO period at all
four corners with the ring near 0.7 to 0.8 GHz and near 1.6 to 2.0 GHz (pulse block bench on the final ring,
schematic).

## Headroom, third attempt with the ring loads cut

Every ring stage and replica stage is drawn as two fingers that share the drain, which nearly halves the drain
junction on each ring node. The injection switch stays at 6 um, also as two fingers. Wire loads on the ring nodes
went from 3 fF to 1.5 or 2 fF, and the node 0 hold switch from 0.5 um to 0.3 um. The level-shifter input was left
as it was, because its delay is already over budget at ss. At tt the loaded ring then reached 1.6 GHz at 0.854 V
(hand run from a voltage source), a gain of about 17% of frequency at a fixed vring, far more than the wire loads
alone.

With the real bias and DAC feeding the ring, the `headroom` bench (schematic, hand runs of the deck with each
corner's model header) gives at the N = 16 code:

| Corner | TRIM, code | Frequency | vring | DAC headroom | Cascode margin | Source margin |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 10, 117 | 1.595 GHz | 0.850 V | 350 mV | 112 mV | -6 mV |
| tt, 1.08 V, 27 C | 11, 125 | 1.599 GHz | 0.856 V | 224 mV | -11 mV | -11 mV |
| ss, 1.08 V, 105 C | 15, 140 | 1.598 GHz | 0.932 V | 148 mV | -115 mV | -45 mV |
| ss, 1.08 V, -40 C | 15, 173 | 1.597 GHz | 0.960 V | 120 mV | -62 mV | -32 mV |
| ff, 1.32 V, -40 C | 8, 123 | 1.597 GHz | 0.784 V | 536 mV | 339 mV | -1 mV |

An earlier run at tt landed on TRIM 9 and code 141 with 97 mV on the cascodes and 8 mV on the sources, so the
split between source and cascode moves by about 15 mV from one trim step to the next. At tt and 1.2 V the cascodes
therefore keep 97 to 112 mV above saturation. At 1.08 V no cascoded DAC fits at ss, and at tt the DAC sits at the
edge of saturation. The DAC then runs compressed and the trim makes up the current. With the first, NMOS-only gate
drivers the same bench gave only 1.581 GHz at ss and -40 C, at TRIM 15 and code 255.

At TRIM 15 and code 239 and 1.08 V the DCO reaches 2.08 GHz at tt, 1.70 GHz at ss and 105 C, 1.68 GHz at ss and
-40 C and 2.41 GHz at ff and -40 C (same bench with TRIM and code fixed). N = 16 is therefore within reach
free-running at every corner at 1.08 V, with 5% to spare at ss and -40 C, but on a compressed DAC. Whether the
production trim, chosen at 27 C and 1.2 V, keeps the code under 239 at 1.08 V is for the `trim` bench to show. The
IP draws 0.87 mW at tt free-running at 1.6 GHz with the dividers running and 50 fF on CLKOUT.

## Trim range after the headroom changes

The faster ring needs less current, so the trim was moved down. The input diode was given 53 devices and the fixed
part of the trim mirror 5.5 units, so the unit current is (5.5 + TRIM) times 15.7 nA nominally and the largest step
is 18%. N = 16 then falls at TRIM 9 or 10 at tt and TRIM 8 at ff and -40 C. N = 8 falls at TRIM 0, with code 64 at
tt and code 57 at ff and -40 C (`headroom` bench with a 0.8 GHz target, run before the gate drivers became CMOS
pairs). The trim has no step left below N = 8, but every code there stays well above 16. A lower unit current would
center N = 8 and cost about 9% of frequency at the top of the range, where the ss corners at 1.08 V keep only
about 5%, so the range was left here.

## No operating point with the dividers running

With div_en high at the operating point, the dividers run, and their dynamic nodes have no path to a rail. Once
EN is high the AC-coupled level shifter also rests at its trip point, so they see a clock at mid-supply. Gmin and
source stepping then fail at ss and -40 C, and the transient operating point stops on a time step too small (hand
runs of ilcm_analog, schematic). The dividers were then stopped by a NAND of div_en and EN, so they sat in their
stopped state whenever EN was low. With div_en low, the operating point of ilcm_analog converges at ss and -40 C in
2 s, and the `headroom` bench, which starts the dividers stopped and releases div_en after 1 ns, converges there
too. With EN and div_en both high at the operating point it still fails, so a deck must hold div_en low until its
operating point is found, as the controller does before a search.

## Bias bench on the running ring

The `bias` bench held vring with an ideal 0.8 V source, which gave the DAC 0.12 to 0.19 V more headroom than it
has. A first ring version of the deck was built on the headroom repair's cells (history at 8ef2f8d). Each DAC drove
its own running ring, with TRIM falling from 15 to 0 on one core and 64 units switching on at the N = 16 trim on the
other, one core at a time, in about 38 CPU minutes a corner. At tt it gave 0.040% after the TRIM change and
0.0029% over the count window after the code change, and at ss and -40 C, where the ring sat at 1.01 V and the DAC
was compressed, 0.170% and 0.147% (hand runs of the deck, schematic).

The bench is now a command bench on the cells as they are. Each DAC feeds its own `dco_core` from a supply of its
own, whose current is the DAC current, with injection and the dummy held off. The pulse generator and the level
shifter, which also draw from vring in the IP, are left out. One core runs at code 128 while TRIM falls from 15 to
0, and its current is read over the first reference period of the count window, 2.62 us after the change. The
other runs at the N = 16 production trim, taken from the same short runs at 27 C and 1.2 V as the lock bench, and
its current is averaged over REF cycles 48 to 304 after code 128 becomes 192. Each figure is held against a 200 ns
run that sits at the final state from its start. The step is at most 10 ps throughout.

Two effects that the first ring deck did not allow for were found while porting it, and the bench avoids both.

The DAC supply current swings by about 10% within a ring cycle, from 65.6 to 77.5 uA at TRIM 0 and tt, because
vring ripples on the cascodes' drains. A mean over 10 ns then moves by up to 0.08% with the ring's phase at its
start (settled run, tt). Every current is therefore averaged over whole ring cycles, from one rising edge of node 0
to another.

A ring that starts away from its settled supply kicks vbp through the DAC's gate and channel charge, and vbp takes
hundreds of ns to recover. Started 45 mV below its supply, the settled run at TRIM 10 and code 192 at tt still
drifted by 0.019% between the halves of its last 150 ns after 400 ns. Started 7 mV below it, on the supply of one
40 ns run, it drifted by 0.028% within 200 ns, and at TRIM 15 at ss and -40 C by 0.20% from 7 mV above (earlier
versions of this bench, `signoff sim`, schematic). Each settled run and the code change now start on a supply
found by a secant step over two 30 ns runs, and the settled runs then drift by at most 0.0064% (ss_hot, code 192).

| Corner | N = 16 trim | bias_settle | bias_switch | vring at code 128 / 192 | Minutes |
|---|---|---|---|---|---|
| tt | 10 | 0.00074% | 0.0052% | 0.973 / 1.003 V | 23.1 wall |
| ss_hot | 15 | 0.000042% | 0.0098% | 0.984 / 0.994 V | 21.5 CPU |
| ss_cold | 15 | 0.000029% | 0.0029% | 1.002 / 1.010 V | 22.2 wall |
| ff_cold | 8 | 0.00080% | 0.00017% | 0.894 / 0.922 V | 23.4 CPU |

The figures come from `signoff sim signoff/ilcm.toml bias --corner CORNER` (schematic), two corners at a time
beside other simulations on the eight cores. The bench runs one ngspice process at a time, so its wall time is
close to its CPU time. Both rows are met at the four corners with a margin of ten or more. At tt the switched
core's current over the last 2 us of the window stays 0.0047% above the settled run (its saved trace), so most of `bias_switch`
there is the gap between two runs of the same state, not the switching itself.

## REF pulls the free-running ring

The pulse generator's replica stages toggle on every REF edge, also during the search, and draw their charge from
vring. Near a whole multiple of REF this pulls the free-running ring. With the first-cut cells at tt
(`signoff sim` of a settled lock bench, schematic), the ring at N = 8, TRIM 1 and code 133 ran at 0.8001 GHz,
locked to eight times REF, while at code 135 its counted frequency swung from 0.803 to 0.811 GHz with a beat of
about 15 reference periods. At N = 16 two codes one step apart near the target read 1.60053 and 1.60022 GHz, so
the frequency did not rise with the current. With the new cells at tt, the ring at TRIM 1 and code 64 runs near
six times REF (0.607 GHz) and its counted frequency moved by +0.22% and then -0.17% between two settled runs.
Within about 0.1% of a multiple of REF the free-running frequency is therefore not well defined, which bounds
how closely a model can predict it and how still a free-running period can be. The search's own counts are
pulled the same way. This is open. More vring decoupling, or replica stages whose charge is drawn from a
separate node, are the candidates.

## Benches too slow for continuous integration

Lock, tie and trim benches that start every run settled, take the trim and the search code from a model of the
DCO built from counted block runs, and refine it with runs that bracket the search code, were built and run at
tt. Each block run is repeated, up to four times, until its counted frequency drifts under 0.05% and its mean
vring stays within 1 mV of its start. On the first-cut cells the lock bench took 30 CPU-minutes a point (22 of
them in the block runs and DAC sweeps), the tie bench 32 and the trim bench over 60, against 8 to 12 for the
benches they replace. On the first-cut cells the lock at N = 16 then met the settle, edge and main rows (edge
spread 0.03 ps against 282 ps before), but its residual was -0.52%, the drift before injection 0.115% and the
gap to the model 0.055%, both against 0.05%, because of the pulling above. At N = 8 no block run near the target
settled. The whole set would have needed about four hours of CI on eight cores, so the project keeps the
first-cut benches until the runs are cheaper. Those benches, with the DCO curve of the model that they use,
stand in the project's history at commit 11c53e4.

## Simulation cost of the switch-free DAC

The switch-free DAC has a gate driver a bit (a NOR of the bit and EN, an inverter, and a CMOS pass pair to vbc
beside a pull-up to VDD), so it holds 106 devices against 46. Device evaluation dominates the run time, and the
analog blocks run at about 0.9 s of CPU a simulated ns against 0.55 s before (the same 20 ns deck at tt with each
set of cells, 17.8 s of transient analysis against 10.9 s). A driver of three devices a bit, taking EN from the code lines, which the
controller already holds at 0 while EN is low, would bring the DAC back near 56 devices. In a full CI run with every core busy, the lock runs of the new cells
took 7 to 16 minutes for 508 ns of the whole IP, so the chain bench, 6.1 us a point, would not finish inside the
two hours that CI allows.

A full `.ci/run` of the new cells with the first-cut benches (clean clone, stopped after its lock bench, schematic)
showed the other half of the problem. The benches take their search code from short runs that start unsettled, and
on the new cells the DCO still slows over the first 100 ns, so the code came out slow. At tt and at ss and 105 C,
N = 8, the locked ring held seven cycles in each of the last ten periods (settle 39 cycles, residual +6.5%), and at
ss and 105 C, N = 16, six of the last ten periods held 17. The new cells therefore need the settled, counted benches,
and those need cheaper runs, before either can be taken in. The `startup` bench on the new cells at tt read 83.8 ns at the lowest current and
102.1 ns at the highest to the tenth settled edge, against 93.3 and 8.7 ns on the first-cut cells (`signoff sim`,
schematic), so the slow settling at the highest current is open as well.

## Estimated counts in the short runs

The short free-running runs behind the trim and the search code estimated a cycle count from the first ten
periods, while the pulse generator swings the ring's period within every reference period, so a run could lose a
whole cycle. The runs now save REF and CLKOUT and count the cycles between the first CLKOUT edges after REF edges 2
and 5. At tt, TRIM 10 and code 128 the counted frequency is 1.6152 GHz where the estimate gave 1.5813 GHz, and
the search code for N = 16 moved from 130 to 122 (`signoff sim` of the lock bench, schematic), against 121 from
the chain's own search in the first cut.

## Code step at the start of the lock runs

The lock, tie and power runs held the DCO at code 0 through the operating point, because the bridges that carry
the controller's outputs drive them low there whatever an `.ic` on those nodes asks. The code then stepped to
its value at the first time point. At tt and N = 8 vring jumped from 0.755 to 0.84 V and vbp fell by 7 mV, which
the DAC and reference gates take microseconds to recover, so before injection the ring ran 6.3% fast with a
drift of 5.6% over nine reference periods, and the first edge after injection still moved by 1.3 ps a period
over the judged periods (edge spread 13.1 ps). The `.ic` now goes on the outputs of the code inverters, which a
MOS inverter cannot override, and vbp then holds 0.75168 V from the first time point (hand run of the lock deck,
tt, N = 8, 60 ns, schematic). This was the cause of the lock runs' fast start in the note above. The short runs
drive the code pins from sources, so they never had the step, but they still start vring at 0.9 V. Each now
starts at the vring that the runs before it measured at the nearest DAC currents (the production trim's runs for
the search's runs), since a vring far from its running value kicks vbp too.

## No operating point at ss and -40 C, taken in

The dividers of the first-cut design are now stopped by a kit NAND2 of div_en and EN, as in the second note
above, and every deck of the whole IP holds the dividers stopped through its operating point. At ss_cold the
startup bench now converges and meets its row, 92.0 ns at the lowest current and 22.5 ns at the highest, and
the trim bench runs at -40 C (codes 193 to 255 at 1.08 V and 55 to 154 at 1.32 V, `signoff sim`, schematic).

## Start-up at ff and -40 C

At ff_cold the startup bench reads 102.1 ns at the highest current and 102.9 ns at the lowest, over the 100 ns
row. The ring starts at once, but its frequency keeps falling through the whole 150 ns trace, from 33 to 27 cycles
a reference period at the highest current, so the period reaches 3% of its final value late in the trace. The
DAC switches on with EN and pulls vbp, which recovers over microseconds, as at the start of the lock runs. The
figure also depends on the trace's length, because the final period is taken at its end. This is open, with the
headroom repair and a bias that recovers faster as the candidates.

Probes of vbp, vbc, vring and the base sources' drain, in a copy of the bench's deck run by hand with the corner's
`signoff` header (schematic), place the cause on vbp. While EN is low the enb switches are open and the drains of
the DAC sources sit at VDD. When EN rises they fall to 1.02 to 1.08 V at tt, and the channel charge that the
sources give up on leaving the linear region is taken from vbp. Within 10 ns of EN, vbp falls by 21 mV at TRIM 0
and code 16 and by 42 mV at TRIM 15 and code 239 at tt, and by 19 and 38 mV at ff_cold. The reference restores it
with a time constant of 100 to 150 ns, so vbp is still 7 mV short 150 ns after EN at tt and 0.8 mV short 380 ns
after EN at ff_cold. The cascode sources kick vbc up by 47 and 113 mV (tt), but vbc settles within about 40 ns.
Holding one node at a time with a 1 uF probe capacitor in a copy of `ilcm_analog` separates the two.

| Run (probe deck, start_time of the bench) | Lowest current | Highest current |
|---|---|---|
| tt, before the mend | 93.34 ns | 8.69 ns |
| tt, vbp held | 32.05 ns | 8.35 ns |
| tt, vbc held | 103.34 ns | 12.15 ns |
| ff_cold, before the mend | 102.92 ns | 102.12 ns |
| ff_cold, vbp held | 26.77 ns | 22.08 ns |

With vbp held the ring settles within about 30 ns at 0.528 and 2.14 GHz at tt and at 0.573 and 2.605 GHz at
ff_cold. Without it, the last three reference periods of the trace, which the bench takes as the final value, run
15% and 3% fast at tt and 13% and 6% fast at ff_cold. The figures that meet the row at tt and ss are therefore
flattered by the trace's length as well, and the lowest current is the case that misses by most.

The charge that each switched unit takes from vbp was measured with vbp held, as the integral of the current into
the DAC gates over the 40 ns after EN.

| Corner | TRIM 0, code 16 | TRIM 3, code 16 | TRIM 7, code 16 | TRIM 15, code 239 |
|---|---|---|---|---|
| tt | 5.57 fC | 6.92 fC | 8.39 fC | 9.16 fC |
| ff_cold | 5.33 fC | 6.59 fC | 7.96 fC | 10.15 fC |

The charge grows with the square root of the unit current (within 2% at ff_cold) and moves by under 5% between
tt and ff_cold. At TRIM 0 and ff_cold the ring moves by about 1.5% per mV of vbp, so the row needs vbp within about 2 mV
of its final value 80 ns after EN, a tenth of the kick. These mends were tried in copies of `ilcm_analog`.

| Attempt | tt lowest / highest | ff_cold lowest / highest | Kept |
|---|---|---|---|
| MIM capacitors onto vbp from EN and from code bits 4 to 7, each through a kit inverter, 6 fF a unit | 62.33 / 8.35 ns | 73.02 / 72.17 ns | no |
| PMOS gate capacitors on vbp, 100 units of 2 um by 8 um, source and drain driven from EN | charge arrives over more than 50 ns | not run | no |
| The same with 4 um by 1 um | 0.74 and 1.09 pC at TRIM 0 and 15 | 0.78 and 1.12 pC | no |
| The MIM capacitors with the base's share split over the trim bits | 29.12 / 8.34 ns | 42.71 / 52.11 ns | yes |

The first capacitors pass the bench, but a capacitor returns C times VDD at every trim while the sources take 1.7
to 1.9 times more charge a unit at TRIM 15 than at TRIM 0. Sized at 6 fF a unit, they leave vbp 5 mV high at TRIM
0, where the ring runs at 0.487 GHz 42 ns after EN, 8% under its settled frequency, and is still 4% under it 132
ns after EN (tt). At TRIM 15 vbp is still 6 mV (tt) and 11 mV (ff_cold) short 10 ns after EN. The bench takes that
as settled, so they were not kept. The gate capacitors track the trim better but only by 1.45 to 1.5 times, and
the long ones deliver their charge more slowly than the kick. A stronger reference was not built. Clearing 20 mV
to 2 mV within 80 ns needs a time constant under 35 ns, so three to four times the branch current. At the `power`
row's TRIM 10 that adds 0.3 to 0.46 mW to its 0.888 mW.

The last mend, made in `ilcm_analog`, returns the base's charge in five parts. A 1.67 pF capacitor driven from EN
through a kit inverter carries the TRIM 0 share, 4.34 fF a unit times VDD for the 384 base units. Each trim bit
adds a capacitor driven by a kit NAND2 of EN and the bit and a kit inverter, at 0.31 fF a unit for each TRIM step
of bits 0 to 2 and 1.15 fF a unit for bit 3, because the charge grows more slowly above TRIM 7. Code bits 4 to 7
drive 6 fF a unit through kit inverters from cb4 to cb7, and bits 0 to 3 (15 units) are left out. When EN falls
the drains return to VDD and the drivers fall with them, so the two charges cancel again. The `startup` bench
(`signoff sim signoff/ilcm.toml startup --corner CORNER`, schematic) then gives these figures.

| Corner | Lowest current | Highest current | Before |
|---|---|---|---|
| tt | 29.12 ns | 8.34 ns | 93.34 / 8.69 ns |
| ss_hot | 42.13 ns | 13.48 ns | 92.5 / 32.7 ns |
| ss_cold | 72.27 ns | 13.22 ns | 92.0 / 22.5 ns |
| ff_cold | 42.71 ns | 52.11 ns | 102.92 / 102.12 ns |

In the probe deck at tt, vbp stays within 1 mV of its operating point at TRIM 0 and within 2 mV at TRIM 15 from 10
ns after EN, and the lowest current runs at 0.530 GHz against the 0.528 GHz of the run with vbp held. At ff_cold
and TRIM 15, vbp is 7.5 mV short 2 ns after EN and 1.2 mV short 142 ns after, because 6 fF a unit on the code bits
is under the 7.7 fF that TRIM 15 needs, so the highest current settles last there.

The return is a match of two charges that follow different laws, so it is not exact away from the points that set
it. With vbp held, the charge left over 40 ns after EN is -0.17 pC at TRIM 0 and -1.5 pC at TRIM 15 at ss_cold,
where the DAC takes less than the capacitors return, so vbp ends about 1 and 9 mV high and the lowest current rises
by 6% over the trace (0.379 to 0.402 GHz), which puts its settled edge at 72 ns. At tt it is +0.28 pC at TRIM 3 and
code 16 and +0.51 pC at TRIM 7 and code 136, 10 to 12% of the kick, or about 2 and 3 mV short. The bench runs
TRIM 0 and 15 only, so those trims are not judged by the row.

Two costs come with the capacitors. While a trim or code bit is low, its capacitor ties vbp to VSS instead of VDD,
up to 2.7 pF against about 170 pF on vbp, so up to 1.6% of the supply ripple reaches the gate-source voltage of the
DAC sources. The thirteen kit cells add 34 MOS instances to the analog blocks, about 18%, which every transient of
the whole IP pays.

The other rows were run once on these cells (`signoff sim`, schematic, tt). The `lock` bench at N = 16 gives 3
settle cycles, an edge spread of 0.044 ps, 0 periods off and a residual of -0.616%, against 3, 0.043 ps, 0 and
-0.62% before, with the free-running error before injection at +0.172% and its drift at 0.166%. The `power` bench
gives 0.888 mW. The `bias` bench gives 0.00057% of settling error after the TRIM change and 0.0095% after 64 units
switch on, and the `dac` bench a largest step of 0.249% and a smallest of 0.160%, with 0.286%, 0.112% and a step
sigma of 0.138 LSB over 30 mismatch samples. Those two decks do not include `ilcm_analog`. The planted fault
`ring_hold`, applied to a copy, gives 150 ns at both currents at tt.

The mend was then taken out again, and it stands in the project's history at commit 46fd13c. In a clean-clone
`.ci/run` of commit 245ad73, which held it, the chain bench at N = 8 took 97 CPU-minutes, against about 72 for
the cells without it, and the one at N = 16 reached the bench's 110-minute limit and was stopped, so that run
failed (chain_main and chain_edge gave no value at N = 16) and CI would have passed its 120-minute limit. The startup row and the planted fault `ring_hold` stay open until the charge return costs fewer devices
(the trim bits' gating, 24 of its 34 MOS instances, is the first candidate) or the chain costs less.

The return was then built again at about half the devices. Each trim capacitor is driven by an inverter of enb
whose PMOS takes its source from the trim pin itself, so the bit gates the capacitor at two devices where a NAND2
and an inverter took six. Trim pins are static, and a low pin leaves its capacitor's plate at VSS, as before. The
base and code-bit parts and every capacitor are unchanged. The return adds 18 MOS instances to `ilcm_analog` in
place of 34. The `startup` bench (`signoff sim signoff/ilcm.toml startup --corner CORNER`, schematic) gives these
figures.

| Corner | Lowest current | Highest current | Six-device gating |
|---|---|---|---|
| tt | 29.13 ns | 8.24 ns | 29.12 / 8.34 ns |
| ss_hot | 42.13 ns | 22.71 ns | 42.13 / 13.48 ns |
| ss_cold | 62.04 ns | 32.49 ns | 72.27 / 13.22 ns |
| ff_cold | 42.71 ns | 52.26 ns | 42.71 / 52.11 ns |

The highest current at the ss corners settles later than with the six-device gating, and the cause was not looked
into, since both meet the row. The `lock` bench at tt, N = 16 gives the same figures as without the return (3
settle cycles, an edge spread of 0.044 ps, 0 periods off, a residual of -0.6162%) and took 499 CPU-seconds against
455 for the cells without it, run side by side on the shared machine (+10%).

## CI time with ten workers

A clean-clone CI run took 118 minutes, against a limit of 120. Ten workers shared eight cores, so each run was
time-sliced, and the chain bench, a 6 us run of the whole IP at about 0.7 CPU-seconds a simulated ns, took most of
that time. Eight runs at once are already 1.25 times slower each than one alone (20 ns lock deck, tt). The chain
now runs at normal priority and every other command bench at a lower one, so the chain keeps whole cores, and the
DAC bench finds its ring supply with a 10 ps step over 40 ns instead of 5 ps over 30 ns (at ss_cold the
mean vring over ring cycles 20 to 40 reads 0.98993 V against 0.98972 V before).
A longer maximum step is no way out: at 20 ps the ring's frequency reads 0.52% low against a 5 ps run, and at 10
ps 0.16% low (free-running DCO deck, tt, TRIM 10, code 130).

## Locked ring faster between injections

With the lock runs starting on their code, the ring at tt runs free before injection at -0.09% (N = 8) and
+0.17% (N = 16) from N REF, and locks at once with an edge spread of 0.04 ps, but `lock_residual` reads -1.51%
and -0.62%. Averaged over the last ten reference periods, the ring's periods swing within each reference period
in both states, from about +3% after a REF edge to -2.5% before the next (N = 16, free-running). The replica
stages of the pulse generator toggle on both REF edges and draw their charge from vring, so the ring slows after
each edge and speeds up as vring recovers. Locked, the first period after injection is 9.3% long at N = 8 (0.5%
free-running) and periods 3 to 8 run about 1.2% shorter than free-running, so enabling injection changes the
ring's own frequency by about 1%, and the residual measurement, which skips 1.5 periods after each injection,
also reads part of the swing. Both are open: the dummy path that stands in for the injection switch while
injection is off, and a residual measured over whole reference periods, are the candidates.

## Cheaper gate drivers for the switch-free DAC

The switch-free DAC of the headroom repair made every transient of the whole IP slower, because ngspice spends
most of a run in the model loads, one for each MOS instance, and the repair's gate drivers took the DAC from 46
instances to 106. The gate driver is now three devices a bit. A pull-up to VDD and an NMOS pass to vbc are gated by
the code bit itself, and a PMOS pass to vbc is gated by the inverted bit that the kit inverters already make. The
NOR with EN is gone, because the controller holds the code at 0 while EN is low. The base keeps its own switch, now
gated by EN and its inverse directly. The DAC holds 56 instances, with the unit sizes, pass widths, well bias and
ring of the repair unchanged. Two small cuts elsewhere take four more. The pulse generator uses the full-swing
inj_en in place of its own inverted copy, and the two dividers share one kit inverter for their run signal. The
cells changed their ports as follows, and the ports of `ilcm_analog` and `ilcm` are unchanged.

| Cell | Ports added |
|---|---|
| `dco_dac`, `dco_core` | en, code0 to code7 (beside enb and cb0 to cb7) |
| `ilcm_pulse` | inj_en |
| `ilcm_div2` | run |

The cost was taken from one deck of the whole IP with its controller (MANUAL, code 128, TRIM 10, N = 16, injection
off, dividers running, tt, `.tran 10p 100n`, ngspice `rusage all`). The decks of two sets of cells were run side by
side on the shared machine, so that both saw the same load.

| Cells | MOS instances | Transient CPU for 100 ns | Newton iterations |
|---|---|---|---|
| First cut | 183 | 72.6 to 94.1 s, 342.9 s over four runs | 38,250 |
| Headroom repair | 244 | 108.9 s, beside 77.9 s for the first cut | 37,755 |
| These cells | 190 | 70.6 to 97.8 s, 348.2 s over the same four runs | 37,761 |

The ratio to the first cut varied from 0.96 to 1.10 between runs and came to 1.016 over the four. The figures that
the cells must keep did not move. The `headroom` bench (`signoff sim`, schematic) gave these margins at the
N = 16 code.

| Corner | TRIM, code | Cascode margin | Source margin |
|---|---|---|---|
| tt, 1.2 V, 27 C | 10, 117 | 112 mV | -6 mV |
| tt, 1.08 V, 27 C | 11, 125 | -11 mV | -11 mV |
| ss, 1.08 V, 105 C | 15, 140 | -115 mV | -45 mV |
| ss, 1.08 V, -40 C | 15, 173 | -62 mV | -32 mV |
| ff, 1.32 V, -40 C | 8, 123 | 339 mV | -1 mV |

At TRIM 15, code 239 and 1.08 V the DCO reaches 2.081, 1.702, 1.682 and 2.413 GHz at tt, ss and 105 C, ss and
-40 C, and ff and -40 C (the same deck with TRIM and code fixed, run by hand, schematic). The `dac` bench at tt
gives a largest step of 0.250%, a smallest of 0.161% and a 127 to 128 step of 1.000 LSB (schematic). Its ring run
was cut to 25 ns at 10 ps steps, with vring averaged from the tenth to the thirtieth rise. That moved the averaged
vring by 1 mV (1.0045 against 1.0034 V) and the step figures by under 0.0001%. Over 30 mismatch samples
(`signoff sim`, fixed seeds, schematic) the largest step was 0.273% at tt and 0.333% at ss and -40 C, the smallest
0.093% and 0.076%, and the sigma of the 127 to 128 step 0.174 and 0.214 LSB.
The `bias` bench at tt (the deck that `signoff sim` wrote, run by hand because it takes 29 CPU-minutes against
the bench's 10, schematic) gives 0.040% of settling error after the TRIM change and 0.006% after 64 units switch on.

The `startup` bench at tt (`signoff sim`, schematic) still reads 83.8 ns at the lowest current and 102.1 ns at
the highest, as with the repair's cells, so that row stays missed. At the highest current the ring runs at 2.75 GHz
40 ns after EN and then slows steadily, to 2.47 GHz 140 ns after EN, still falling when the run ends. A well that
settles late would make the ring faster, not slower, so the drift comes from the DAC current after EN. A well
divider made flat with 0.4 pF from well to ground was tried in a copy of the cells and showed the same fall, so it
was not kept.

These cells stand in the project's history at commit 05aa1ae and are not yet taken in, because the lock, tie,
trim and chain benches have not run on them. Two points remain before they are: the code bits reach the DAC's
gate drivers straight from the controller's bridges, not through the kit inverters, and the lock runs set the
starting code on the inverters' outputs only.

## Injection dummy and the pulse generator's charge

Two attempts at `lock_residual` and `tie` were run at tt on 200 ns runs of the whole IP from the search code, once
free-running and once with INJ_IN high from the start, with the trim and the search code from the same short runs
as the lock bench (scratch scripts around `ilcm/runs.py`, run by hand, schematic, not committed). The period of
every output cycle was averaged by its place within the last ten reference periods, and the time-interval error is
taken against the best straight line through those edges, without supply ripple.

| Case | vring | Free-running error | Locked: first period after REF | Locked TIE |
|---|---|---|---|---|
| N = 16, cells as they are, code 119 | 0.9359 V free, 0.9379 V locked | +0.13% | +11.3% | 92 ps |
| N = 16, no dummy PMOS, code 110 from its own search | 0.9333 V locked | | +1.7% | 44 ps |
| N = 8, cells as they are, code 130 | 0.7550 V free, 0.7570 V locked | +0.76% | +9.3% | 172 ps |
| N = 8, no dummy PMOS, code 117 from its own search | 0.7423 V locked | | -26.6% | 831 ps, not locked |

The dummy PMOS (0.5 um, gate on node 4) alone moves the free-running ring by 1.6% at N = 16 (code 119: +0.13%
with it, -1.49% without), because it draws crowbar current from vring through the 6 um dummy NMOS on every pulse.
Locked, vring sits 2 mV higher than free-running, so the search state draws more from vring than the locked one,
and the locked ring runs about 0.8% fast and is held back by 70 ps at every injection. Without the dummy PMOS the
N = 16 lock is nearly clean, but at N = 8 the ring then locks slow, and a pull-down pulse that advances a slow
ring fights stage 0's PMOS and draws more from vring, which slows the ring further: the run did not hold lock.
The asymmetry is the one of the plan's second review (R1): a fast ring is held back cheaply and a slow one is
advanced at a cost. The dummy stays at 0.5 um, and the residual stays biased fast.
A dummy PMOS of 0.3 um (cells of commit 88bff55, dummy changed in a copy) moved little: `lock` at tt gave a
residual of -0.588% at N = 16 and -1.457% at N = 8, and the slow worst-phase case at N = 8 (`lock_slow`, crossings
configuration) still found the second locked state, with an edge spread of 34.5 ps (`signoff sim`, schematic).

The pulse generator draws 119 fC from vring within 2 ns of each REF rise and 68 fC after each fall, 189 fC a
reference period against about 3 pC for the ring at N = 16 (a 0 V source in its vring pin, same runs). Those
bursts are the swing of the ring's period within each reference period, +3.5% to -2% at N = 16 and +6.4% to
-3.6% at N = 8 free-running, which alone gives 58 and 117 ps of TIE against the best line. Replica stages d1 to d4
at a third of the ring stage, with wire loads of 0.7 fF, cut the charge to 145 fC a period and the free-running
TIE at N = 16 from 58 to 50 ps, and raise vring by 7 mV at the same code. That is too little to meet `tie`, so
the generator was not changed. Meeting `tie` needs the pulse to draw its charge elsewhere than from vring, or a
residual that does not depend on the injection's own load, and both are open.

## Pulse generator on a filtered supply

A third attempt at `tie` and `lock_residual` kept the pulse generator's bursts off the ring's supply. In copies of
`ilcm_analog` with the charge return, the generator's vring pin was fed from its own node through an rppd resistor
and held up by a MIM capacitor to ground, and in a fourth copy vring itself got more decoupling. The `tie` bench
(`signoff sim signoff/ilcm.toml tie --corner tt --at mult=16`) and the `startup` bench at ss_cold gave these
figures (schematic).

| Case | `tie`, tt, N = 16 | `startup`, ss_cold, lowest current |
|---|---|---|
| Cells as they are | 140.9 ps | 62.04 ns |
| Generator through 1 kOhm, 10 pF on its supply | 69.7 ps | 2 full-swing edges in 150 ns |
| Generator through 5 kOhm, 2 pF on its supply | 18,729 ps, lock lost | period still falling from 5 to 2.4 ns at 170 ns, no value |
| 3.5 pF more on vring | 125.6 ps | no output edge for a whole reference period after 72 ns, no value |

Smoothed over 10 ns, the generator's 189 fC a reference period leave the ring's period nearly flat, and the TIE
halves. Any capacitor that follows vring within a reference period must be charged from the DAC when EN rises,
though, and at the lowest current even 2 pF slows the start by tens of ns, so the start-up row is lost. With 5
kOhm the generator's mean current of about 19 uA (189 fC a reference period) sets it about 95 mV below vring, an
estimate that was not probed, and the lock was lost.
None was kept. A filter that is charged before EN, or a generator whose delay tracks the ring without drawing
from vring, is still open.

## Extracted core in the IP benches

With the drawn core's extracted netlist in place of the `dco_core` schematic (a `[[cell]]` entry with the layout
and `extracted` in a copy of `signoff/ilcm.toml`, every other block still on its schematic, cells of commit
2f6c1ed), the lock and tie benches gave these figures (`signoff sim`, extracted core).

| Bench | Extracted core | Schematic core, `.ci/run` of 2f6c1ed |
|---|---|---|
| lock, tt, N = 16 | settle 1, edge 0.046 ps, 0 off, residual -0.349% | 3, 0.044 ps, 0, -0.616% |
| lock, tt, N = 8 | settle 3, edge 0.094 ps, 0 off, residual -1.212% | 0, 0.038 ps, 0, -1.514% |
| tie, tt, N = 16 | 152.2 ps | 139.0 ps |
| lock, ss_hot, N = 16 | trim 7, code 147, settle 39, 10 off, residual +2.64% | trim 15, code 255, 39, 10, +10.43% |

Magic's netlist carries `pre_layout=0`, as the kit's extraction setup writes it, and the extracted ring runs about
30% faster than the schematic ring, so at ss_hot the N = 16 search code comes inside the DAC's range. The lock there
still fails, for two reasons. The short runs behind the search code predicted the ring within 0.002% of N REF, but
in the lock run it ran 1.69% slow before injection, and the pulse generator, still a schematic with
`pre_layout=1` replicas, now makes a pulse of 0.63 of the faster ring's period, where the crowbar against stage 0
slows the locked ring further, so it locked at 15 cycles a period. The extracted core is therefore not taken in
until the pulse generator is drawn and extracted with it and the search code comes from settled runs.

## Drawn core refused by LVS for its wire loads

The first LVS run of the drawn core stopped before matching, because the schematic holds the estimated wire loads
(`cparasitic` on the ring nodes, on vring and on the dummy node), which are ideal elements that no layout can
draw. The cells keep their wire loads, because the schematic runs of the IP need them. `make layout` writes the
view that LVS compares, `build/lvs/dco_core.spice`, which is the three cell files with those lines removed.

## First DRC run of the drawn core

The first drawing gave 87 Metal1 and 3 Metal2 minimum-area errors and 39 latch-up errors (`signoff run --only
drc`). The via landings were 0.29 um squares, under the 0.09 um2 of Metal1 and the 0.144 um2 of Metal2 where a
landing stands alone. The switch and cascode stacks, 57 um wide, had no well tap, so their PMOS lay more than
20 um from a tie. The landings are now 0.33 um by 0.29 um on Metal1 and 0.4 um square on a lone Metal2, and
a tap row runs under every stack. To make room for it the stacks went from two to three array rows apart, with
the base in four stacks of 96 fingers in place of six of 64.

## Dummies and split bit nodes in the first LVS match

The second LVS run found 52 PMOS classes in the layout against 41 in the schematic and 53 nets against 48.
The dummy sources had their gates on vbp, so LVS kept them as devices that the schematic does not have, and the
base and bit 7, which are drawn as several stacks, had an enable or cascode node in each stack. Every dummy now has
its own gate segment tied to the supply strip beside it, so its four terminals are one net and LVS drops it, and
one Metal2 strap joins the inner nodes of a bit from stack to stack.

## Extracted core too large to simulate

Magic extracts one device for every finger, 2,326 MOS devices for the core, and the first run of the DAC bench on
that netlist had not left its first operating point after 5 minutes at tt (`signoff sim`, extracted). The
simulated netlist is now a copy in which `layout/merge_parallel.py` merges the fingers that share all four nets,
width and length into one instance, and drops the 134 dummies whose terminals are all on VDD. It holds 50 MOS
instances, the MIM capacitor and all 347 wiring capacitors, and the same bench takes 24 s at tt.

## Schematic bias in the drawn core's configuration

The first full run of `signoff/dco_core.toml` took vbp and vbc from the schematic `ilcm_bias`, listed as a
cell with no layout. `signoff run` counted the row as met on the schematic only and failed it, because a block
without a layout is not extracted. The bench now builds the bias from the IP's own PMOS reference devices, fed
by the currents of the trim mirrors, 8 uA for each step of (6 + TRIM).

## Second locked state from the worst injection phase

At tt and N = 8, with the ring running 0.14% slow at code 129 and the first injection half a period from the phase
at which the ring locks from its own start, the ring did not pull back to that phase. It locked 0.40 of a period
away and stayed there. Every reference period still held eight cycles, but the first output edge after each
injection alternated between 729 and 748 ps from one period to the next (edge spread 18.8 ps against the 10 ps of
lock_edge). Between injections the ring ran 2.4% slow, where it runs 1.4 to 1.9% fast in the usual state, and the
injection pulse grew from 0.45 to 0.51 of the locked period. The pulse swings to vring, and its peak sat 20 mV
lower than in the usual state, so each pulse now pulls node 0 low early and draws down vring (`signoff sim
signoff/crossings/ilcm_crossings.toml lock_slow --corner tt --at mult=8 --samples 0`, schematic). The same start
half a period off with the ring 0.23% fast (N = 8) or 0.37% fast (N = 16) locked in the usual state within three
periods, and with the ring 0.32% slow at N = 16 it reached the usual state after 17 periods. The cause is not
established. The likely one is the pulse width, 0.45 of the period where the pulse generator is sized for 0.55 to
0.7, because a pulse shorter than half a period leaves phases at which it does not reset the ring. The case stands
as a row of the crossings record.

## Injection pulse width

The injection pulse is 0.45 of the locked period at tt (561.5 ps at N = 8, `signoff sim signoff/ilcm.toml lock
--corner tt --at mult=8`, schematic), where the sizing of the pulse generator expected about 0.6. The replica stages
are not loaded like the ring. A ring node carries 3 fF of wire besides the next stage, and node 0 also holds the 6
um injection switch's drain and the hold switch, node 2 the level shifter's input and node 4 the dummy PMOS, while a
replica node carries only the next replica and 2 fF. In a hand deck of the pulse generator on the `dco_ring` cell
with those loads, fed from a current source (tt, schematic, hand run, not committed), a replica stage took 162 ps
against 176 ps for a ring stage at 0.57 GHz, and 67 against 72 ps at 1.40 GHz. The end of the pulse through the NAND
and the driver came only 48 and 21 ps later than its start, about 0.3 of a stage delay, where the sizing assumed
1.1. The pulse on the dummy path was 0.488 and 0.497 of the free period there. The lock's pulling is small, because
the locked ring runs only 1.5% off its own period at N = 8. Why the pulse in lock is another 0.04 shorter than on
the free ring was not found. The pulse block bench had read 0.60 at tt, because its stand-in ring carried none of
the ring's extra loads. The bench now runs the `dco_ring` cell with those loads and reads 0.495 at tt, 0.488 at
`ss_hot` and 0.506 at `ff_cold` (`signoff sim signoff/crossings/ilcm_crossings.toml pulse --corner CORNER --samples
0`, schematic).

Three widths were tried by narrowing the five replica stages, which adds no MOS instance. Each row below is from
`signoff sim` at tt on the schematic: the lock bench at N = 8 and 16, the tie bench at N = 16, and `lock_slow` of
`signoff/crossings/ilcm_crossings.toml` at N = 8 with `--samples 0`. The lock columns give settle cycles, edge
spread in ps, periods off and residual in %.

| Replica stages, PMOS / NMOS | Pulse over period, N = 8 / 16 | lock, N = 8 | lock, N = 16 | tie, N = 16 | lock_slow, N = 8 |
|---|---|---|---|---|---|
| 3 / 2 um, as built | 0.449 / 0.45 | 0, 0.038, 0, -1.51 | 3, 0.043, 0, -0.62 | 140.9 ps | 0, 18.8, 0, +2.37 |
| 2 / 1.4 um | 0.511 / 0.504 | 0, 0.045, 0, -1.54 | 4, 0.054, 0, -0.64 | 142.9 ps | 38, 395, 4, +3.04 |
| 1.6 / 1.1 um | 0.592 / 0.575 | 0, 0.074, 0, -1.02 | 2, 0.081, 0, -0.45 | 149.1 ps | 39, 0.015, 10, +2.83 |
| 1.5 / 1 um, last 1.2 / 0.8 um | 0.697 / 0.665 | 39, 0.019, 10, +2.60 | 39, 14.1, 10, +1.72 | not run | not run |

In the first row, the lock at N = 16 and the tie figure come from the clean-clone CI runs at commits eca58d5 and
0ea758d, and lock_slow from the crossings record. Above half a period a pull-down pulse overlaps node 0's high half
at any phase, but it also holds node 0 low after stage 0's PMOS has turned on, so every injection draws crowbar
current from vring that the search, with its 0.5 um dummy PMOS, does not. At 0.67 to 0.70 of the period the locked
ring ran 2.3% (N = 16) and 4.1% (N = 8) slower than with the pulse as built and locked at N - 1 cycles a period. At
0.58 to 0.59 the residual moved by +0.2% (N = 16) and +0.5% (N = 8) and met its limit at N = 16, but tie rose to 149
ps, and from the worst phase with the ring slow the first pulse met node 0 high, vring sagged, the pulse (whose
replicas run on vring) grew to 0.64 and the ring locked at seven cycles a period. At 0.51 the same case alternated
between seven and eight cycles. A wider pulse therefore does not remove the second locked state, and each width made
`tie` and `lock_slow` worse, so the replica stages stay at full size. Narrower replicas did cut the generator's own
draw from vring, 13.9 to 11.4 uA at 0.57 GHz in the hand deck with 1.6 / 1.1 um stages. A wider pulse needs the
search to see the locked ring's crowbar, through a dummy PMOS sized for it, or a stage 0 whose PMOS is cut off
during the pulse. Both change `dco_core` and were not tried.

## Where the whole-IP transient spends its time

The cost was taken from the lock deck of tt at N = 16 (TRIM 10, code 119, injection from 107 ns), as `signoff sim
signoff/ilcm.toml lock --corner tt --at mult=16` wrote it, cut to 200 ns. Every variant kept `.tran 10p`, gear,
reltol 1e-3 and xtrtol 7, and printed `rusage all`. Two variants at a time ran side by side, beside other runs on
the machine (load average 5 to 8 on the eight cores, except for the last pair), so only the figures of one pair
compare directly.

The run takes 20,256 time points, exactly the 10 ps maximum step apart except at breakpoints (1.3% more points),
with none rejected, and 73,264 Newton iterations (3.6 a point). Device load takes 90% of the transient analysis,
matrix factoring 3%, solving 1% and the truncation error 1.5%. A perf profile of the same deck over 40 ns puts 64%
of the CPU in the PSP 103 model (`psp103.osdi`), 17% in libm (pow, log and exp, mostly called by that model) and
13% in ngspice itself. Icarus (`libvvp`) takes 0.14% and the bridges (`digital.cm`) 0.09%. The cost of a run is
therefore the number of MOS instances (185 in `ilcm_analog`) times the iterations, and the time points are pinned
by the maximum step.

| Variant | CPU of the run, s | Beside | Peak memory | Result |
|---|---|---|---|---|
| Every vector kept, as before | 105.6 | `.save` | 155 MB | |
| `.save` of the four written vectors | 99.8 | every vector | 34 MB | bit-identical waveforms |
| Every vector kept, as before | 101.8 | `.save` | 155 MB | |
| `.save` of the four written vectors | 94.4 | every vector | 34 MB | bit-identical waveforms |
| Every vector kept, as before, machine otherwise idle | 80.8 | `.save` | 155 MB | |
| `.save` of the four written vectors, machine otherwise idle | 76.7 | every vector | 33 MB | bit-identical waveforms |
| Sparse 1.3, the solver this build selects | 85.7 | KLU | 155 MB | |
| KLU (`.options klu`) | 86.2 | Sparse | 154 MB | the same 73,264 iterations |
| Controller outputs from PWL sources, no d_cosim | 116.9 | the chain | 30 MB | 20,260 points, 73,438 iterations |

The build has KLU compiled in, but a deck without `.options klu` prints "Using SPARSE 1.3 as Direct Linear Solver".
With 759 equations the solver takes 4% of the run either way, so KLU is not used. The controller and its bridges
add no time points and no iterations, so the event loop costs nothing worth cutting (that run shared the machine
with a chain point, so its CPU seconds do not compare with the pairs). The kit's digital cells hold 24 of the 185
MOS instances (ten inverters and a NAND), about 13% of the model load, and stay as they are because the code
inverters and the divider gate are needed.

The cut that stays is a `.save` of only the vectors that a run writes or measures. It cuts 5.1 to 7.3% of CPU in
the pairs above and the memory of a run by 120 MB for every 200 ns. The deck holds 760 vectors, and ngspice sets
aside room for every time point of each, so a chain point that keeps them all takes 3.7 GB over its 6.1 us. The
chain's `LOCKED` threshold is now a number, because a bare `vdd` in a measure reads the node's vector, which is no
longer kept. An earlier attempt was withdrawn for exactly that reason. The lock bench at tt and N = 16 gave the
same figures with the cut as without it (settle 3 cycles, edge spread 0.043 ps, 0 periods off, residual -0.6162%),
with bit-identical waveform files of all nine runs (`signoff sim`, schematic). The chain at tt and N = 16 gave 0
periods off, an edge spread of 0.099 ps, final code 121 and LOCKED at 5727.1 ns, and the power, tie and startup
benches at tt gave 0.8878 mW, 140.892 ps and 93.34 / 8.686 ns, and the trim bench codes 81 to 200, all as in the
results table (`signoff sim`, schematic). The chain point took 53.9 CPU-minutes and about 90 MB, beside other runs
at a load average of 4 to 9. No MOS instance was added or removed.

The clean-clone `.ci/run` of commit 2f6c1ed, which has the cut and also the charge return onto vbp (18 more MOS
instances), took about 41 minutes, against 93 for the run of commit 9821c47 without either. Its chain points took
36 minutes (N = 8) and 39 minutes (N = 16) of wall time, against about 90 before. The CPU that the cut saves does
not explain that much, so most of the gain is taken to be the memory: two chain points that kept every vector held
about 7 GB between them beside the other benches. That was not measured on this machine.

## DCO model from a DAC sweep and a current-fed ring

`ilcm/model.py` takes the DCO's frequency against code at one corner from two kinds of run that need no settling.
The bias and DAC are swept at DC at the production trim, every code at a vring held from 0.5 V to 50 mV under VDD
in 25 mV steps. The ring runs as in `ilcm_analog`, with the pulse generator (REF running, injection off), the
level shifter, the output buffer and the running dividers, but the bias, the DAC, the code inverters and the charge
return are taken out and an ideal current is fed into vring, so there is no vbp to settle. Each ring run lasts 106
ns and is counted between the CLKOUT edges that follow REF edges 2 and 10. A code's operating point is where the
DAC's output curve crosses the ring's load line, and `ilcm/search.py` runs on the frequency there. Ring runs at the
currents of codes 16, 90, 165 and 239 span the curve, and pairs two codes either side of the search code are added
until they bracket it. The figures below come from `signoff sim` of `benches/model_curve.py 16:10 8:1` at tt,
through a configuration outside `signoff/` with the cells and options of `signoff/ilcm.toml` (schematic).

Both points together took 4.75 and 4.84 CPU-minutes in two runs (one sweep of two trims, about 0.9 minutes, and
14 ring runs), and N = 16 alone 2.13. The short runs of `ilcm/runs.py` that the lock bench uses took 3.5
CPU-minutes for the production trim's four runs and both searches, and the earlier settled model 30 CPU-minutes a lock point. No MOS instance was added to the cells.

The model was held against runs of the analog top level that settle, the short runs' deck run for 806 ns from the
model's vring, counted over REF periods 60 to 80 with vring averaged from 202 ns (scratch script around `ilcm/runs.py`, schematic, not
committed), and against the short runs themselves (54 ns, the lock bench's path at tt).

| TRIM, code | Model | Settled run | Short run |
|---|---|---|---|
| 10, 118 | 1.60032 GHz, 0.9359 V | 1.60000 GHz, 0.9359 V | |
| 10, 160 | 1.70046 GHz, 0.9572 V | 1.70000 GHz, 0.9572 V | |
| 1, 133 | 0.80050 GHz, 0.7551 V | 0.80000 GHz, 0.7551 V | |
| 1, 100 | 0.75486 GHz, 0.7437 V | 0.75514 GHz, 0.7439 V | |
| 10, 128 | 1.62210 GHz, 0.9405 V | | 1.6152 GHz, 0.939 V |
| 10, 239 | 1.87437 GHz, 0.9940 V | | 1.8633 GHz, 0.992 V |
| 1, 16 | 0.62254 GHz, 0.7094 V | | 0.6211 GHz, 0.709 V |

Three of the settled runs counted exactly 16, 17 and 8 times REF, because the free ring is pulled onto a multiple
that it runs within about 0.1% of (see the note on REF pulling), and the model put them 0.020 to 0.063% away. The
fourth lies 0.04% above the model, and its count rose by 0.03% between REF periods 10 to 20 and 60 to 80. vring
agrees within 0.3 mV in all four. The short runs read up to 0.59% slower than the model at the higher codes of TRIM 10, with 1.5 to 2
mV less vring, 0.23% slower at code 16 of TRIM 1 and within 0.08% at its codes 90 to 239. That gap is taken to be the short runs' unsettled
start, since the settled runs agree with the model, but it was not traced.

| Search | Model, counter phase 0.5 | Model, phases 0 to 0.99 | Short runs | Chain |
|---|---|---|---|---|
| N = 16, TRIM 10, W = 256 | 118 | 117 to 119 | 119 | |
| N = 8, TRIM 1, W = 256 | 133 | 132 to 134 | 130 | |
| N = 16, TRIM 10, W = 16 | 124 | 117 to 129 | | 126 |
| N = 8, TRIM 1, W = 16 | 140 | 132 to 148 | | 144 |

At W = 256 the model ends one code under the short runs at N = 16 and three codes above them at N = 8. Near 8 REF
the model's curve rises by only 0.07% a code from code 130 to 133, against about 0.2% elsewhere, because its ring
runs there are pulled, while the short runs interpolate between codes 90 and 165. At W = 16, which the chain bench
uses, one count is 1.6% of the frequency at N = 16 and 3.1% at N = 8, so the final code depends on where the first
cnt_clk edge falls in the window. The chain's final codes in the clean-clone run of 2f6c1ed, 126 and 144, both lie
in the model's range and both match it at phase 0.75.

The drift of a ring run, its count over REF periods 6 to 10 against 2 to 6, was at most 0.14% away from a multiple
of REF. A four-period count can be off by that much through the period's swing within each REF period where the
cycles a period are not whole, so the figure bounds settling only above about 0.1%. Next to 8 REF it reached 0.23%,
where the ring is being pulled.

At N = 16 the model also ran at two other corners, with the trims that the short runs chose there (`signoff sim` of
`benches/model_curve.py 16:15` at ss_cold and `16:8` at ff_cold, schematic, 2.04 and 2.17 CPU-minutes). The DC
sweeps converged at ss_cold. There the search ends on code 255 with ERR, where the model puts the ring 8.56% slow
at 1.007 V of vring, as the lock bench finds it 8 to 9% slow at code 255. The DAC is compressed there and gains only
0.03% a code from code 252 up. At ff_cold the search ends on code 116 at W = 256 and on 115 to 126 at W = 16, which
were not compared with any run. The production trim is still taken from the short runs, because
choosing it needs a sweep at all 16 trims (about 0.45 CPU-minutes each), and the lock, tie and trim benches keep
their short runs until the model has been held against them at the other corners.

## Start-up on the switch-free DAC

At ss, -40 C and the lowest current the switch-free DAC started too slowly. The PMOS that pass vbc to each cascode
gate had their body at VDD, and there both passes of a gate were nearly off, so the base's cascode gate crept to
vbc over about 100 ns as vring rose and pulled it up. Each pass PMOS now sits in a well of its own tied to its
cascode gate. The cascodes were halved to 2 um / 0.3 um, which halves their gate and drain charge. A 0.6 pF
capacitor driven from enb returns to vbc the charge that the cascode gates bring as they leave VDD, about 3.5 fF
a unit over 0.4 V, and vring has 0.5 pF of decoupling. The `startup` bench (`signoff sim signoff/ilcm.toml startup
--corner CORNER`, schematic) then gives these figures.

| Corner | Lowest current | Highest current |
|---|---|---|
| tt | 32.4 ns | 22.3 ns |
| ss_hot | 42.2 ns | 14.9 ns |
| ss_cold | 55.0 ns | 32.4 ns |
| ff_cold | 26.4 ns | 6.5 ns |

On these cells the lone CLKOUT edge that a rising vring makes before the ring runs can come more than a reference
period before the ring's first edge. The start-up measurement then found a reference period with no output edge
and stopped with an error. Such a period now counts as not settled, so the start is timed on the running ring
(`test_start_time_passes_a_lone_edge_and_a_gap`).

## Injection fight on the new cells

With the headroom cells, no dummy and the search ending on the fast side, the lock bench at tt (`signoff sim
signoff/ilcm.toml lock --corner tt --at mult=N`, schematic, codes from the short runs) did not keep the ring on
the holding side. At N = 16, from code 119 (free-running +0.094%), the ring locked but ran 0.37% slow between
injections, and the pulse advanced node 0 in every period. At N = 8, from code 102 (+0.188%), it held eight cycles
for nine periods after injection. The first-edge delay then grew by 20 to 55 ps a period, node 4 was low at the
pulse start from the sixth period on, vring fell from 0.709 to 0.697 V, and the ring locked to 7 REF (residual
+5.8%).

The pull-down holds node 0 against stage 0's PMOS for the part of the pulse after node 4 has fallen, and that
fight current, about three times the DAC current at N = 8, comes out of vring. A hold therefore costs at least
part of a stage delay of fight in every period. That slows the locked ring by more than the 0 to 0.4% that the
fast-side search leaves, so the ring cannot stay on the holding side. Once node 4 is low at the pulse start, the
fight lasts most of the pulse and the ring collapses.

The fix turns stage 0's pull-up off during the pulse with a PMOS in series whose gate is the switch gate. It was
tried on either side of the pull-up and at several widths. Every figure is from the schematic at tt, the lock figures from the lock bench and the
costs at a fixed current from a current-fed core deck at 130 uA run by hand.

| PMOS in series with stage 0's pull-up | Frequency cost | Lock |
|---|---|---|
| 12 um, between vring and the pull-up's source | 0.7% at a fixed code | both N lock, but the node between the two devices is emptied into node 0 every pulse and refilled from vring, so the locked ring runs 2.28% slow at N = 8 (free-running +0.321%) and 0.19% slow at N = 16 (free-running +0.126%, one period of 15 cycles) |
| 6 um, between the pull-up's drain and node 0, full junctions | 9% at a fixed current | both N lock with no slip: settle 0, edge spreads of 0.026 and 0.027 ps, residual -0.53% at N = 16 from +0.181% free-running and -0.21% at N = 8 from +0.117% |
| 6 um, the same place, in one diffusion with the pull-up | 7.1% at a fixed current | no lock run recorded |
| 3 um, the same place, in one diffusion with the pull-up | 4.6% at a fixed current (1.573 against 1.648 GHz) | kept |

The 3 um stack is the one in the cells. Its middle node is a shared diffusion with no contact, and node 4 carries
no more load than before, because the new device takes its gate from the switch gate. With no fight the locked ring
loses the negative feedback that the architecture relied on, and a free-running error grows in lock (design review
of the plan, finding 34). The lock bench runs the search code and one code above it at tt and ss_cold and prints
both errors.

| Lock at tt, codes from | N | Free-running error | Locked error between injections | Factor |
|---|---|---|---|---|
| short runs, schematic, before the wire loads of the drawn core | 16 | +0.175% (code 118) / +0.351% (119) | +0.599% / +0.993% | 3.41 / 2.83 |
| short runs, schematic, before the wire loads of the drawn core | 8 | +0.205% (125) / +0.419% (126) | +0.601% / +1.053% | 2.93 / 2.51 |
| the model, extracted core | 16 | +0.155% (code 126, +0.152% predicted) | +0.705% | 4.5 |
| the model, extracted core | 8 | +0.291% (code 159, +0.246% predicted) | +1.037% | 3.6 |

Every run settled in 0 cycles with an edge spread under 0.03 ps and no period off, and the slow-side detector read
low in every judged period. The factor is above 1 everywhere it was measured, so `lock_residual`, `tie` and
`tie_n8` stand on the fast-side search error times three to four. Three designs of the injection have been
recorded against those rows: the fight of the first cut with its dummy (a locked ring 0.6 to 1.5% fast), the fight
with no dummy (lock lost at N = 8), and the stack above (a locked ring 0.6 to 1.0% fast at tt). The architecture's
answer to a factor of 1 or more, a slow-side detector that steps the code both ways while locked, is not built, and
it would act only with the controller in the loop, not in the lock and tie benches, which run in MANUAL mode from
the search code.

## Pulse width with the generator on VDD

The generator's delay is four replica stages on vring, and its level shifter, AND and driver run on VDD, so the
pulse is the chain's delay plus a fixed part. With replica stages at a third of a ring stage the pulse was 0.56 of
the period. Lighter and narrower replicas brought it to 0.43 to 0.46, but every load added to the switch gate, first
stage 0's stacked PMOS and then the detector's clock, moved it by 0.03 to 0.05, and the fixed part moved the width
apart between N = 8 and N = 16. The replicas are 0.66 um / 0.44 um, and the AND and driver are sized so that the
fixed part nearly cancels. A current-fed core deck with the free period measured before injection (schematic, run
by hand) gave 0.444 / 0.454 at tt, 0.450 / 0.446 at ss_cold and 0.440 / 0.453 at ff_cold (near 0.75 / 1.5 GHz), and
the lock bench on the extracted core at tt gave 0.451 at N = 8 and 0.453 at N = 16.

## Slow-side detector on node 4

The detector first sampled node 4 through two inverters, because the switch does not reach node 4 for four
stages. On the fast side of a lock held by the pulse's end, node 0 falls only 0.04 to 0.06 of a period before the
pulse and node 4 rises a stage before that, so at N = 8 the two inverters, about 100 ps at vring 0.73 V, still read
node 4 low at the pulse start. The lock bench at tt, N = 8 (schematic) read the detector high in all ten judged
periods of a lock 0.6% fast. It now reads node 0 through one inverter whose PMOS turns fully on as node 0 falls, and
read low in every judged period of the fast locks at tt, N = 8 and 16, schematic and extracted.

## CI over its time limit with the extracted core in every IP bench

The clean-clone `.ci/run` of commit 2e575c0, the first with the extracted core in every IP bench, did not finish
within CI's 120 minutes. `signoff sim` at tt of each command bench, ten at once on the eight cores, gave these
CPU minutes a point: chain 68.3 (N = 16), bias 30.3, lock 16.2 (with its run one code above), tie 10.5, trim 7.7,
power 6.6, startup 5.5 and model 4.9 (N = 16). The model bench at N = 8 did not finish in its 10 minutes: its
transistor check read a drift of 0.106% over 150 ns and went on to 300 and 600 ns. A 60 ns cut of the lock deck
with `rusage all` took 6,086 time points, all at the 10 ps maximum step, and 3.8 Newton iterations a point, with
device load 89% of the run, as in the note on where the whole-IP transient spends its time.

Cause: the extracted core's devices and capacitors, and the runs that the model adds to every point, on benches
whose time points are pinned by the maximum step.

What was tried and dropped: a maximum step of 20 ps, in copies of the lock and tie benches at tt, N = 16. It cut
the tie run from about 470 to 210 CPU-seconds, but the free-running error at the search code read -0.384% against
+0.155% at 10 ps, and the lock residual moved from -0.705% to +0.600%. The ring's frequency depends on the step
by more than the search resolves, so every bench keeps 10 ps, and the model's runs with them. Raising abstol to
1e-10 A and vntol to 1e-5 V cut the Newton iterations by under 5% (22,589 and 21,945 against 23,102) and was
dropped as well.

Fix: the bias bench reads the current after 64 units switch on where the count window opens, over one REF
period, as it already did for the first window after TRIM falls; the mean over the whole 256-cycle window took
2,560 ns more of the ring (at tt: 0.0062% at the opening, against 0.00017% as the window's mean in the earlier
run). The DAC bench finds its highest ring supply over ten ring periods in an 8 ns run instead of twenty in 25 ns.
The model bench's drift is the move of the count between the two halves of its judged periods, as the model's own
ring runs judge it, so the pulse generator's swing within each period no longer reads as drift. Its time-out is
20 minutes.

## Trim bench hung on one ring run at 1.08 V and -40 C

Seen: `signoff sim signoff/ilcm.toml trim --corner tt --at vdd=1.08 --at temp=-40` had not finished after its 20
minutes, with 172 CPU-seconds used. The model's fifth batch of fed-ring runs at the row's conditions stopped on the
run at 89.49 uA started from vring 0.8169 V: dynamic gmin, true gmin and source stepping all failed, and ngspice
went on to its transient operating point, whose default is a 10 us transient. A ring that runs does not settle, so
that transient steps at the ring's own time scale for 10 us. The same deck alone hung the same way; from 0.8200 V
it converged by source stepping (vring 0.8252 V over the count window).

Cause: ngspice's fallback for an operating point that stepping misses is built for circuits that come to rest.

Fix: every run takes `optran 1 1 1 10p 1n 0` in its start-up lines: the first iteration, gmin and source stepping
are tried as before, and the transient fallback runs 1 ns. Runs whose operating point converged before are
unchanged (the trim point's codes and ring runs up to the hung run read the same), and the hung run ended with
vring 0.8251 V, within 0.2 mV of the converged start beside it. The whole trim point then took 7.43 CPU-minutes.

## Chain from reset at N = 8 stopped on a timestep too small

Seen: the `.ci/run` of commit 497c424 in a clean clone failed the chain at tt, N = 8: ngspice stopped at 52 ns
with "Timestep too small ... trouble with node vsupply#branch", at the REF edge where the first counter-clock edge
comes after the dividers start (code 128 applied near 42 ns, div_en high). N = 16 ran on. The same deck cut to
60 ns stopped the same way alone, with RST_N released at 21.3 instead of 21 ns, and without the transient
operating-point line, so neither the release time nor that line causes it.

Cause: not found to the device. The matrix goes singular on the supply's branch at that edge, which points at a
node held only through capacitance or a device that is off at that instant.

Fix: the chain's deck gives every node 1 TOhm to ground (`.options rshunt=1e12`), 1.2 pA at VDD against the
microamps of the devices; the 60 ns deck then ran to its end. The lock, tie and power benches, which start with
the code already set, do not stop there and keep their decks as they were.

## DAC bench at ss and ff, -40 C: a short ring run and a code sweep that jumped

Seen: in the `.ci/run` of commit 497c424, the DAC bench's nominal run and all its 30 samples failed at ss_cold and
ss_hot: the 8 ns ring run ended before the twentieth crossing that closes the average of vring ("out of
interval"). The ss_cold and ff_cold runs also took 145 and 128 s a sample against 8 s at tt, because nearly every
point of the code sweep took gmin stepping, and with the ring run long enough (16 ns), the sweep at ss_cold,
TRIM 15 read -2.0 uA at codes 18, 56 and 82 (a second solution, with vbp at 1.07 V and the bias off), a step of
-6,833%.

Cause: the ring at ss is slower than at tt, where the 8 ns run was tried. In the sweep, the core's ring sat at
its DC point, and each code step flips the code inverters and gate drivers between one Newton solve and the next;
at -40 C Newton then fell back on gmin stepping, which now and then settled on the bias's off state. A fresh
operating point at TRIM 15 did the same in 16 of 30 samples at ss_cold (vbp 1.07, 0.81 or 0.69 V against 0.58 V).

What was tried and dropped: code bits that move over the middle half of a quarter-code step. At ss_cold, TRIM 15
it read no second solution, but at TRIM 0 it took gmin stepping at most points, at tt too, and a run took 181 s.

Fix: the ring run is 16 ns. Before the code sweep the core's enable falls, so its ring stops (it shares only gates
with the DAC under test). The bias is found at TRIM 0 and followed to TRIM 15 by a DC sweep of the trim switches'
gate drive in steps of 0.05, each from the one before, as the bias moves when TRIM changes in the IP, and vbp and
vbc are then held there through 1 kS during the code sweep; the DAC draws no DC current from either, so a held bias
reads the same currents. Runs took 15 to 18 s at every corner, and at ss_cold all 30 samples read vbp at TRIM 15
from 0.5825 to 0.5859 V, with steps from 0.1268 to 0.3186% (`signoff sim signoff/ilcm.toml dac --corner ss_cold
--samples 30`). The step from code 127 to 128 at tt reads 0.99985 LSB against 1.0411 in the old sweep, whose
solve at that step, where every bit flips, took gmin stepping.

## Bias bench at ss and -40 C stopped in the model's refinement

Seen: in the `.ci/run` of commit 497c424 the bias bench at ss_cold stopped with "the ring at 45.968 uA has not
settled: count moved by +8.0220%": the model's refinement around the bench's states asked for a counted ring run
at TRIM 0 and code 128, which at ss, 1.08 V and -40 C is 46 uA and 0.61 GHz, below the range the IP is trimmed
for, and the run's count moved by 8% between the halves of its window twice.

Cause: the bench asked the model for a frequency that it only uses as the start of its own secant steps on vring.

Fix: where that refinement fails, the states' ring supplies start from the curve of the runs already made, and the
bench says so; the secant steps settle each state as before. At ss_cold the bench then read a settle error of
0.000057% and a switch error of 0.0035% (`signoff sim signoff/ilcm.toml bias --corner ss_cold`, 11.2 CPU-minutes).
The other corners, where the refinement succeeds, run as before.

## CI time after the bench repairs

The clean-clone `.ci/run` of commit 497c424 took 67 minutes with the chain at N = 8 stopping early, and the DAC
bench's 124 runs spent about 155 worker-minutes, most of them in gmin stepping at ss_cold and ff_cold. With the
repairs above (the bounded transient operating point, the held bias and stopped core in the DAC sweep, the chain's
node shunts), the clean-clone `.ci/run` of commit 16a5dec ran every point to its end in 48 minutes (2,897 s), the
chains at 40 and 42 minutes of wall time the longest path. No row's measurement was shortened for it.

## Trim and flow benches over their time-outs on a slower host

Seen: the clean-clone `.ci/run` of commit 556100a, on a host whose eight cores run at 2.0 GHz, took 1 hour 47
minutes (6,441 s) and ended `SIGNOFF FAIL` for ilcm. The trim bench at tt, 1.08 V and -40 C had not finished after
its 20 minutes, and the flow had not finished after its 8. Every point ran about twice as long as in the run of
16a5dec. The trim points took 16.4 to 19.9 minutes against a longest of 9.6, the bias points 23 to 24 against 11.3,
and the chains 86 and 97 against 42. The trim log showed the bench still stepping through its ring runs. The
detailed router reached one violation at its third iteration and was still clearing it at the sixteenth when it was
stopped. Run alone afterwards (`signoff sim signoff/ilcm.toml flow --corner tt`), the flow took the same path and
cleared it at the nineteenth iteration, in 333 s of routing and 6.6 minutes in all, with no violation left.

Cause: the time-outs were set with about twice the longest wall time seen on a faster host. Neither bench had hung.

Fix: `patience = 2` in `signoff/ilcm.toml` doubles every bench's time-out. No row's measurement and no limit
changed. The clean-clone `.ci/run` of commit 39bffaf on the same host then exited 0 in 1 hour 45 minutes (6,273
s), with `SIGNOFF OPEN` for ilcm, the same five rows failing and standing in `signoff/pending`. Its trim points
took 18.5 to 21.0 minutes and the flow 10.2.
