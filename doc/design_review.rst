Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each finding below is kept with
its severity, the fix that the design carries or the reason for none, and the bench or test that covers it. A
second set of cases, found later by reading the plan, follows the first, and the findings met during design come
next. The last two sections hold the reviews of the first cut and of the second landing, both read as netlists
and waveforms.

Severity is *high* where a locked row fails, *medium* where a row fails at some corners or in some samples, and
*low* where only a margin or a budget is hit.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Injection dead zone: N = 8, ff, -40 C, an 80 ps pulse and a search landing 0.1% fast. A pull-down pulse
       inside node 0's low half does nothing, so capture needs up to 54 periods.
     - high
     - The pulse delay is made of replica ring stages on vring, so its width tracks 0.55 to 0.7 of the DCO period
       and acts at any phase.
     - ``lock`` bench at every corner, N = 8 and 16; ``lock_fast`` and ``lock_slow`` of ``make crossings`` at tt,
       half a period off (slow at N = 8 misses ``lock_edge``)
   * - 2
     - The bias is too slow for the start-up row: the DAC gates load vbp with 14 to 29 pF, slewing it in 166 to
       660 ns.
     - high
     - The bias runs whenever IBIAS flows. EN gates only the DAC switches, the ring, the dividers and the
       controller.
     - ``startup`` bench at every corner; ``chain`` bench
   * - 3
     - A lock run of 40 cycles with injection at cycle 10 passes a design that settles in 25 cycles without
       judging it.
     - medium
     - 50 cycles, INJ_IN at cycle 10, the last ten judged.
     - ``lock`` bench
   * - 4
     - At W = 16 the search ends up to 3.1% fast at N = 8, outside a narrow pulse's hold range, and W = 64 costs
       hours of CPU.
     - medium
     - With the tracking pulse the hold range is about -0.4/(N-1) to +0.6/N, so the chain runs at W = 16.
     - ``chain`` bench, N = 8 and 16
   * - 5, 7, 11
     - DAC mismatch at TRIM 0 and with m = 2^k: the kit draws width and length errors once an instance, so bit 7
       as m = 128 moves as one, and about 97% of 30-sample runs fail.
     - high
     - Unit sigma at most 1.5% at TRIM 0 and -40 C. The sources of every group above 16 units are parallel
       instances of m = 16.
     - ``dac`` bench under mismatch at every corner
   * - 6
     - Dead zone worked at N = 8 and 16: about two thirds of start phases fail for a fast ring.
     - high
     - As finding 1.
     - ``lock`` bench; ``lock_fast`` and ``lock_slow`` of ``make crossings``
   * - 8
     - Start-up after EN at TRIM 0: vbp takes about 185 ns, and the first window counts about 1% short.
     - high
     - As finding 2.
     - ``startup`` and ``chain`` benches
   * - 9
     - A 13-bit saturating counter's carry takes 2.05 to 2.3 ns at the slow corner against 2.0 ns.
     - medium
     - No saturation, since the count cannot pass 5120, and the carry is pipelined after the low bits.
     - ``flow`` slack at the slow corner (row ``flow_slack_slow``)
   * - 10, 13
     - CPU time: the chain at 15 s a cycle takes 62 minutes at W = 16, and the benches add to 332 CPU-minutes.
     - low
     - Trim points from a few shared transistor runs and lock runs at a 10 ps maximum step. The minutes of each
       bench are recorded in the README.
     - CPU minutes in the README
   * - 12
     - A pull-down pulse holds a fast ring back by at most its width.
     - medium
     - As findings 1 and 4.
     - ``chain`` bench
   * - 14
     - No headroom margin at ss, -40 C: 1.08 V less 0.30 V leaves 0.78 V exactly, and vring dips with ripple.
     - high
     - vring at most 0.77 V up to code 239 with VDD at 1.075 V. This budget is not met (see the findings met in
       design).
     - ``dac`` bench with the output held at the corner's highest vring
   * - 15
     - TIE residual and pushing: up to 0.48% of residual error, and a dead zone lets the phase integrate the
       ripple to 64 ps.
     - high
     - Every injection resets the phase. The residual is budgeted at 0.5% and pushing at 0.03% per mV.
     - ``tie`` bench at every corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Injection loads vring in lock but not in the search. Stage 0's PMOS fights the injection switch for 0.15
       to 0.3 of a period in each reference period, so the locked ring runs 0.7 to 1.3% slow.
     - high
     - The pulse fires on every REF edge. During the search it drives a dummy load on vring made like the
       injection switch and stage 0, and it moves to node 0 when inj_en is set. Lock runs showed the locked ring
       fast rather than slow, so the dummy PMOS is a sixth of stage 0's width. Without it the N = 16 lock was
       nearly clean but the N = 8 ring locked slow and lost lock, so the residual is kept fast. The row still
       misses (see D2 and the failure notes on the injection dummy).
     - ``lock`` bench (row ``lock_residual``) and ``tie`` bench
   * - R2
     - The first decision is made before the bias settles after a TRIM change: 64 cycles are 0.64 us against a
       0.25 us time constant, so the search ends about 0.7% slow.
     - high
     - The controller waits 256 cycles after RST_N release, and the bias carries sixteen times its first current,
       so vbp settles with a time constant near 0.15 us. The first cut's bias took about 3 us.
     - ``bias`` bench (row ``bias_settle``); RTL tests of the cycle count
   * - R3
     - Switching 64 DAC units disturbs vbp by about 5% of overdrive, and counting starts 40 ns later, so a search
       can end 0.5% slow.
     - high
     - The controller waits 44 cycles before counting for bits 6, 5 and 4, and the stronger bias recovers in
       about 0.15 us. The search takes 2,489 cycles at W = 256.
     - ``bias`` bench (row ``bias_switch``); RTL tests of the cycle count
   * - R4
     - A 127-to-128 step sigma of 0.45 LSB lets about 2% of chips break the step rows, and a passing seed would
       hide it.
     - high
     - The DAC unit is sized for a 127-to-128 step sigma of 0.30 LSB or less, with the width and length errors
       of the m = 16 instances.
     - ``dac`` bench under mismatch (row ``dac_step_sigma``)

Findings met in design
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - N = 16 at ss, 1.08 V: the loaded ring needs vring of 0.95 to 0.99 V for 1.6 GHz, which leaves the DAC
       0.09 to 0.13 V, so its current saturates and the DCO tops out near 1.44 GHz at -40 C.
     - high
     - None in the first cut. The stage delay at a given vring does not change with width, and the kit has no
       low-threshold device. The rows at N = 16 at the ss corners stay open.
     - ``lock``, ``trim`` and ``dac`` benches at ss_hot and ss_cold
   * - D2
     - Lock at tt: the ring in a lock run runs up to 7% faster than the short runs that gave its code, and the
       locked edge still moves after 40 periods. Near 1.6 GHz vring reaches 0.97 V, where the DAC cascodes keep
       only 19 mV and stop shielding the sources from vring.
     - high
     - None in the first cut. The benches start the ring from a running pattern, which removed a larger kick from
       the metastable start. The cause of the rest is not established.
     - ``lock`` bench (rows ``lock_edge`` and ``lock_residual``)
   * - D3
     - Start-up at ff, -40 C: when EN closes the DAC switches, the sources' drains leave VDD and take 5 to 10 fC a
       unit from vbp, which falls by 19 to 42 mV and recovers over 100 to 150 ns, so the ring's frequency falls
       through the trace and the row reads 102.9 ns.
     - high
     - Capacitors onto vbp, driven from EN, from EN with each trim bit and from code bits 4 to 7, return the
       charge on the same edge. A first build with 34 MOS instances took the chain past the CI time. Each trim
       capacitor is now driven by an inverter of enb supplied from its trim pin, 18 MOS instances in all.
     - ``startup`` bench at every corner, the two crossings that missed; the planted fault ``ring_hold``
   * - D4
     - Lock at tt, N = 8, with the ring 0.14% slow and the first injection half a period off its locked phase: the
       ring settles in a second locked state 0.40 of a period away, with an edge spread of 18.8 ps.
     - medium
     - None yet. The pulse at 0.45 of the period, under the 0.55 to 0.7 it is sized for, is the likely cause.
     - ``lock_slow`` of ``make crossings`` (listed open)
   * - D5
     - Start-up at ss, -40 C and the lowest current on the switch-free DAC: the PMOS passes of the cascode gates,
       with their body at VDD, were nearly off, so the base's cascode gate crept to vbc over about 100 ns as
       vring rose.
     - high
     - Each pass PMOS sits in a well of its own tied to its cascode gate. The cascodes are halved to 2 um, a
       0.6 pF capacitor driven from enb returns the cascode gates' charge to vbc, and vring has 0.5 pF of
       decoupling. Start-up then reads 32.4 / 22.3 ns at tt, 42.2 / 14.9 ns at ss_hot, 55.0 / 32.4 ns at
       ss_cold and 26.4 / 6.5 ns at ff_cold, lowest / highest current (``signoff sim``, schematic).
     - ``startup`` bench at every corner
   * - D6
     - On the switch-free DAC the lone CLKOUT edge that a rising vring makes (finding 21) can come more than a
       reference period before the ring runs. The start-up measurement found a reference period without an
       output edge and stopped with an error.
     - medium
     - A reference period with no output edge counts as not settled, so the start is timed on the running ring.
     - ``test_start_time_passes_a_lone_edge_and_a_gap``; ``startup`` bench
   * - D7
     - The datasheet promised a settled DCO 62 ns after EN. ``startup`` times the tenth edge within 3% of a
       moving period.
     - low
     - The datasheet claims a start within 48 ns, with a 212-cycle wait in MANUAL mode.
     - ``startup`` bench

Review of the first cut
-----------------------

The first cut of the whole circuit was read as netlists and waveforms. Each case below was worked from its runs.
Where the fix is not yet in the design or the benches, the row says so, and the rows it moves stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The loaded ring needs vring of 0.92 to 0.96 V for 1.6 GHz at tt, so at 1.2 V the DAC cascodes keep about
       19 mV and sit in triode, and at 1.08 V the trim row reads code 255 at tt.
     - high
     - A switch-free DAC unit switched at its cascode gate, a ring and replica well held at 0.7 of vring and cut
       ring loads, built and measured in three attempts (failure notes) and taken into the cells with
       three-device gate drivers. At ss and 1.08 V no cascoded DAC fits, as the architecture expects.
     - the ``trim`` and ``lock`` rows, and the project row ``dac_cascode_margin`` of the ``model`` bench
   * - 17
     - Short DCO runs estimate a cycle count from ten periods while the pulse generator swings the period within
       each reference period, so a run reads 50 cycles where 51 are counted and the search code comes out 1.1%
       fast.
     - high
     - The short runs count the cycles between the first output edges after two reference edges
       (``measure.counted_frequency``). At tt the N = 16 search code moved from 130 to 122. The runs are still
       short and start a few nanoseconds before they are counted, so the residual stays open.
     - ``test_counted_frequency_of_a_swinging_ring``; ``lock`` row ``lock_residual`` (open)
   * - 18
     - The edge row is judged from where the counts settle, while the first-edge delay is still settling, so it
       reads 282 ps where the last ten periods move by 4.2 ps.
     - high
     - The ``lock`` bench judges the last ten of its fifty periods, from 30 cycles after injection on.
     - ``test_edge_spread_of_a_settling_edge``; ``lock`` row ``lock_edge``
   * - 19
     - Lock runs start on a moving DCO: the free-running period drifts from 556 to 598 ps over the first 100 ns.
     - high
     - Most of the drift came from the bench. The bridges held the code at 0 through the operating point, so it
       stepped at the first time point and kicked vbp. The ``.ic`` now sets the code inverters' outputs, and vbp
       holds its operating point from the start (failure notes). The ``lock`` bench prints the free-running
       error and drift before injection. Short runs still start unsettled, and REF pulls the ring near a
       multiple of it.
     - the figures printed by ``lock`` before injection (open)
   * - 20
     - A free ring 0.10% fast at N = 16 shows no period off in the last ten for 84% of start phases, so counts
       alone cannot tell lock from a free ring.
     - high
     - ``measure.edge_drift`` gives the move of the first-edge delay, about 10 ps a period for a free ring 0.1%
       off. The ``lock`` bench fails such a ring on ``lock_edge``, and the ``chain`` bench prints the drift
       and the spread of its judged periods.
     - ``test_a_free_ring_passes_counts_but_not_edge_figures``; ``lock_edge``, ``chain_edge``
   * - 21
     - With EN low the level shifter's first stage sits at VDD, so CLKOUT makes one full-swing edge when vring rises
       whether the ring runs or not.
     - high
     - The start-up time is taken at the tenth full-swing edge, and later if the period counted over a reference
       period is not yet within 3% of its final value.
     - ``startup`` bench, the planted fault ``ring_hold`` and the ``test_start_time`` tests
   * - 22
     - The bias bench holds vring with an ideal 0.8 V source, giving the DAC 0.12 to 0.19 V more headroom than it
       has.
     - medium
     - Each DAC now feeds its own running ring at TRIM 0 and at the N = 16 trim, compared with runs that sit at
       the final state, about 23 CPU minutes a corner.
     - ``bias`` rows ``bias_settle`` and ``bias_switch``
   * - 23
     - The residual tests give the periods before the start index the same error as after, and halving the
       1.5-period skip passes them.
     - medium
     - Unequal errors before and after the start index, and a displaced second edge.
     - ``test_locked_residual_start_index``, ``test_locked_residual_skips_a_displaced_second_edge``
   * - 24
     - The trim codes come from a chord over a 5.5 times current range, which reads 0.8% low near N = 8.
     - medium
     - Open. Bracketing runs were built with the settled benches and left out with them.
     - ``trim`` rows ``trim_code_low`` and ``trim_code_high``
   * - 25
     - MANUAL raised during a search leaves the search counting the DCO at CODE_IN, and LOCKED later comes on a
       code 8.6% fast (N = 16, W = 256, MANUAL from cycle 561 to 901).
     - high
     - MANUAL holds the sequencer in reset, so its fall starts a fresh search.
     - ``logic`` bench, MANUAL case (row ``logic_bench``)
   * - 26
     - In MANUAL, inj_en follows INJ_IN at any phase, so INJ_IN raised 200 ps after a REF rise cuts a pulse.
     - medium
     - INJ_IN passes two flops on the falling REF edge.
     - ``logic`` reset bench, INJ_IN case (row ``logic_bench``)
   * - 27
     - No operating point at ss, -40 C with the two TSPC dividers in the deck.
     - high
     - The dividers are stopped by a kit NAND2 of div_en and EN, and every deck holds div_en low through its
       operating point. The startup and trim benches now run at ss_cold.
     - every row at ss_cold
   * - 28
     - A step sigma of 0.45 LSB lets all 30 samples pass only about half the time.
     - medium
     - The budget is 0.30 LSB.
     - ``dac`` row ``dac_step_sigma``
   * - 29
     - A tie code from transistor frequencies leaves out the model's own error, and two settled runs can still
       differ in frequency.
     - high
     - Open, with the model.
     - ``tie`` row (open)
   * - 30
     - Body bias on the ring alone lengthens the pulse to 0.70 to 0.73 of the period at N = 8.
     - medium
     - Open with finding 16. In the new cells the replica PMOS share the ring's well, and the pulse block deck
       gave 0.64 to 0.67 of the period at the four corners near 0.8 and 1.6 GHz (run by hand, schematic).
       That deck's stand-in ring had none of the ring's loads and read the pulse about 0.1 of a period wide;
       the deck now runs the ``dco_ring`` cell with its loads (failure notes, injection pulse width).
     - ``benches/blocks/pulse.sp``, run by hand
   * - 31
     - The budgets: a 3 um injection switch is too slow, the bias draws about 0.3 mW, and the chain runs about 600
       cycles.
     - low
     - The injection switch stays at 6 um, and the power and CPU budgets are those of the plan.
     - ``power`` row, CPU minutes in the README

Review of the second landing
----------------------------

The design as landed the second time was read as netlists and waveforms, with the lock deck at tt, N = 16 rerun to
save vring, node 0, node 4 and the injection pulse. A first repair, stage 0 as a NOR of node 4 and the pulse with a
pulse of 0.55 to 0.8 of the period, was worked through the design and rejected by findings 34 to 37. Where a
covering bench or row is not built yet, or its run has not been made, the row says so.

These findings replace some earlier rows. The dummy of R1 is gone (finding 33), the second locked state of D4 is
met by findings 36, 43 and 44, and the headroom cells of findings 16 and 30 are taken in, with the replica PMOS in
the ring's well.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The pulse generator draws 189 fC a reference period from vring in two bursts. vring dips by 25 mV after
       each REF rise and 15 mV after each fall and recovers over about 5 ns, so the ring's period runs from 645
       to 611 ps within every reference period, free-running and locked alike (tt, N = 16). That alone gives
       58 ps of TIE.
     - high
     - Only the replica chain (``dco_replica``, inside ``dco_core``) runs on vring, from a supply pin of its own.
       The level shifter at the chain's end, the AND and the switch driver run on VDD, and the driver takes the
       switch gate to VDD.
     - Row ``pulse_charge`` (``pulse.vring_charge_fc``, at most 30 fC), ``pulse`` bench at every corner: 15.3 to
       16.4 fC over the four corners on the extracted core (``signoff sim``); ``tie``
   * - 33
     - The dummy loads vring in the search and not in lock. Locked, the first period after each injection is
       696 ps against 631 ps free-running, the other fifteen run 0.75% fast, and vring sits 1.6 mV higher than
       free-running.
     - high
     - The dummy and its steering are gone, so the search sees the ring as lock does, and the search ends on the
       fast side (findings 36, 43 and 44).
     - ``lock_residual`` at every corner, N = 8 and 16
   * - 34
     - A fed ring locked by a reset keeps its charge a period, so between injections it runs at e (1 + k) / (1 +
       k r) for a free-running error e, with k near 2.3 and r the fight current over the DAC current. With r = 0
       one code of search error (0.14%) becomes 0.46% in lock, 38 to 53 ps of TIE before ripple, and the W = 16
       chain gains a cycle. The architecture keeps the fight as negative feedback on a fast ring.
     - high
     - Not fixed as the architecture asks. On the new cells the fight itself lost lock at N = 8 (failure
       notes, injection fight on the new cells). Stage 0's pull-up is now a stack whose lower PMOS the pulse
       turns off, so the switch never fights the ring and r = 0. The architecture (section Injection and the
       pulse generator) puts the factor near 3.3 there, against the 0.75 of the TIE budget, and its answer to a
       factor of 1 or more, a detector that steps the code in both directions, is not built.
     - The lock bench at the search code and one code above, at tt and ss_cold, N = 8 and 16, printing both
       errors and ``locked_factor``: 2.5 to 3.4 at tt on the schematic, 3.6 and 4.5 at the search code on the
       extracted core (failure notes).
   * - 35
     - At 0.8 of the period and N = 16, node 0's last high phase before a pulse is 125 ps with no error and under
       20 ps at 0.4% slow, against a level-shifter delay of 122 to 238 ps at ss, so CLKOUT gets a runt or 15
       cycles.
     - high
     - The pulse is 0.42 to 0.47 of the locked period. The replica stages are 0.66 um / 0.44 um, the ring stage
       over 4.5, with about 0.9 fF of drawn wire on each node.
     - Row ``lock_pulse_ratio`` (``lock.pulse_ratio``) and the shortest CLKOUT high phase printed by ``lock``
   * - 36, 43, 44
     - A second locked state at N = 8, with the ring 0.14% slow and the first injection half a period off (edge
       spread 18.8 ps, residual +2.4%), held up by the fight, which draws more from vring while it advances a
       slow ring. A fast ring crosses the dead zone at its error times 10 ns a period, so at a pulse of 0.35,
       N = 8 and 0.048% fast it needs 39 periods against 30, and below 0.4 of the period the forced low does not
       reach node 4 within the pulse. The errors between -0.14% and +0.23% were not tried.
     - high
     - The search ends on the fast side, on the lowest code whose count exceeds the target, and the pulse is 0.42
       to 0.47 of the period (finding 35). The slow-side detector (``ilcm_slow``) reads node 0 through one
       inverter on VDD and samples it in a true single-phase flop clocked by the rising switch gate, so slow is
       high when node 0 is still high at the pulse start, as in a ring that runs slow. After 32 ignored pulses,
       eight high samples in a row step the code up by one with LOCKED low for 44 cycles, and a step asked at
       code 255 is a fault. With no fight (finding 34) nothing holds the slow state up.
     - ``logic`` bench, slow-side detector cases (row ``logic_bench``); the four-phase lock cases
       ``lock_phase`` and ``lock_small`` of ``make crossings`` at tt and ss_cold, N = 8 and 16 (see the Crossings
       document for which were run); the detector's sample printed by the ``lock`` bench for its judged periods.
   * - 37
     - The generator's schematic chain reads 0.45 of the schematic ring's period and 0.63 of the extracted one's
       (ss_hot, N = 16), a ratio of 1.3 to 1.4, more than the pulse window holds.
     - high
     - The replica chain is a subcircuit of ``dco_core``, drawn beside the ring in the ring's well, so the
       extracted core carries both.
     - ``lock_pulse_ratio`` with the extracted core in the IP: 0.451 and 0.453 at tt, N = 8 and 16
   * - 38
     - A NOR stage 0 adds about 7.5 fF to node 4, 6 to 10% of frequency at a given vring, which takes N = 16 out
       of range at ss, -40 C and 1.08 V.
     - medium
     - No NOR. The stack built instead adds no load on node 4, because its pulse-gated PMOS takes its gate from
       the switch gate, and it is drawn in one diffusion with stage 0's PMOS. It costs about 4.6% of frequency
       at a fixed current (1.573 against 1.648 GHz at 130 uA, tt, schematic, a current-fed core deck run by
       hand). A 6 um device in one diffusion cost 7.1%, and the same device with full junctions 9%.
     - ``trim_code_high``; the model's cascode margin row (``dac_cascode_margin``)
   * - 39
     - The first repair's TIE split (40 + 10 + 40 ps) summed to exactly 90 ps and disagreed with the Budgets
       table.
     - low
     - One budget: 30 ps of locked error, 10 ps for the generator, 35 ps of ripple and 15 ps of margin. The
       locked-error share assumes a locked factor of at most 0.75, which finding 34 leaves open.
     - ``tie``; the lock bench's locked error (``residual_pct``)
   * - 40
     - The lock run at tt, N = 16 prints a drift of 0.166% over its ten free periods against 0.05%, because the
       trim and the search code come from short runs and vbp has not settled.
     - high
     - The model's curve gives every trim and code, so each run starts settled near its own vring.
     - The drift and free-running error that each lock and tie run prints before injection, beside the model's
       prediction at its code.
   * - 41
     - The extracted core runs about 30% faster than its schematic. The kit's Magic setup writes pre_layout=0,
       which removes the model's own overlap and contact capacitance, while a capacitance-only extraction adds
       little of it back: ring period 292 ps extracted, 374 ps with pre_layout=1 on the same netlist and 331 ps
       on the schematic.
     - medium
     - The trim and the DAC range must hold N = 8 to 16 with either netlist.
     - A crossing of the extracted core with pre_layout=1 at tt and ss_cold, through trim and lock, recorded in
       the Crossings document (not run yet)
   * - 42
     - With 10 mV of ripple at 0.03% a mV, the ring's error swings by 0.15%, so near zero search error the ring
       runs slower than N REF for part of every ripple period. The phase lags by up to 48 ps at no error (34 ps
       at 0.03%), and past the dead zone (31 ps at N = 16 and a pulse of 0.45) the pulse starts advancing a slow
       ring.
     - medium
     - The slow-side detector (findings 36, 43 and 44), and the pulse at most 0.47 of the period.
     - ``tie`` at the search code, and a ``tie`` run at the smallest fast error the bench accepts (``--error
       0.1``) recorded beside the row in the README
   * - 45
     - A result of 127 becomes 128 after the last count window, 5 ns before inj_en rises. Bits 0 to 3 have no
       charge return, so vbp moves by about 0.6 mV for 100 to 150 ns and the first 10 to 15 injections run 0.6
       to 0.9% slow. One search in 16 ends in binary 1111.
     - medium
     - After a step that carries out of bit 3, the controller waits 44 cycles at the final code before inj_en
       rises. The wait is taken from the settle, now 212 cycles, so a search at W = 256 still takes 2,491 cycles
       from release.
     - ``logic`` bench cases at results 127, 135 and 143 (row ``logic_bench``); ``test_cycle_counts`` and
       ``test_carry_wait_follows_bit_3``. A lock run from a result of 127 has not been run.
   * - 46
     - With MULT 8 on the trim of N = 16 every trial is rejected, the result is 0 and the step gives 1, so ERR
       no longer fires and LOCKED rises on a ring 66% fast. A result of 255 wraps to 0 in the RTL and reads 256
       in ``search.py``.
     - high
     - ERR is taken from the result before the step. A result of 0 means the speed is unknown, and 255 that no
       code reaches the target, and the code is kept.
     - ``logic`` bench case with MULT 8 on a table of 1.4 to 2.4 GHz, every trial rejected (row
       ``logic_bench``); ``test_results_at_the_ends_and_the_carry`` at results 0, 127, 254 and 255
