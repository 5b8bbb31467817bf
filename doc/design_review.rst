.. ---------------------------------------------------------------------------
.. design_review.rst   Review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=====================
Weimod design review
=====================

1. Plan review
==============

The plan was reviewed before design work against the specification and its
limits. The table below keeps each finding with its failing case, its severity,
the fix and the bench or run of this project that covers it. A finding marked
"not yet covered" has no test in the project yet, and its part stands in
``signoff/pending``. The figures come from the whole run of ``signoff run
signoff/weimod.toml`` whose results the README lists; since the four core
cells are drawn, those figures come from their extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The rule that vbc stays above the ramp leaves the mirror no headroom.
     - ss_cold, 1.62 V, VCTRL 0.15 V. vbc of 0.6 V plus a cascode Vsg of
       1.1 V puts node x above vdd, so the I1 units go triode.
     - high
     - vbc comes from a vdd-referenced replica that keeps every top device
       above Vdsat. The ramp may rise above vbc as long as the reversed
       cascode stays off.
     - sweep bench, ``top_margin_mv`` at every corner (127 mV at ss_cold,
       extracted), and its ramp run on at VCTRL = vdd (``rundown_mv``, at
       most 0.12 mV, a single step of comparator kickback at the trip, not a
       discharge; design notes, 15).
   * - 2
     - The comparator's tail has no headroom at 0.5 V inputs.
     - ss_cold. A pfet_01v8 pair needs 1.07 to 1.17 V of Vsg, so the tail
       node sits near vdd at the trip.
     - high
     - pfet_01v8_lvt pair with its n-well on the tail, wide tail on its own
       bias leg.
     - sweep bench, ``tail_margin_mv`` (249 mV at ss_cold, extracted), and
       the offtime and sweep rows at ss_cold.
   * - 3
     - The wake-up gate alone exceeds the 2 µs limit.
     - A 50-clock gate starts the first off-time 2.5 µs after pd falls.
     - high
     - A 28-clock gate, the first off-time at once after it, and the wake row
       on the whole circuit.
     - wake bench on ``weimod`` at every corner with the 28-clock count in
       the loop (1.46 µs at tt, ss_cold and ff_hot, and at every point of
       the specified range), and the controller bench, which checks the
       count, ready and the gate held low through it.
   * - 4
     - A short on-time restarts the ramp on a stale trip.
     - ss_cold, VCTRL 1.1 V, trip 10 ns before the clock edge that samples
       ton_end. rst falls while trip is still high.
     - high
     - rst is held for two clock edges and until the synchronised trip is 0,
       and a ton_end in the hold is kept.
     - loop bench, trips at several clock phases from a phase-modulated
       clock, at VCTRL 0.15 V and 1.1 V, and the controller bench, which
       places a trip 0.2, 0.4, 10, 25, 40, 49.6 and 49.8 ns after a clock
       edge followed by a kept ton_end, on the RTL and the routed netlist.
   * - 5
     - Power-down current relies on ibias stopping.
     - ff_hot, pd = 1, bias generator still sinking 2 µA through vbp.
     - medium
     - A switch opens the ibias path in power-down.
     - supply bench with the bias sink on through power-down (147.6 nA at
       ff_hot).
   * - 6
     - A pd pulse shorter than a clock powers the core down unseen.
     - A 30 ns pd pulse between two clock edges.
     - medium
     - pd acts asynchronously and is released through a two-flop
       synchroniser.
     - ctrlcase logic bench (Icarus, RTL): a 30 ns pd pulse from 10 ns after
       a clock edge forces gate 0 and rst 1 (row ctrl_pd_pulse). The
       controller bench adds pd pulses in an on-time, an off-time and the
       wake-up count, and a stopped clock in power-down and in an off-time,
       on the RTL and on the routed netlist.
   * - 7
     - The CI time was undercounted and the whole-circuit sweep is one long
       serial run.
     - 96 topsweep points hold about 121 µs of off-time.
     - medium
     - ton_end follows gate or is scheduled from the expected off-times,
       fine steps only where steep.
     - loop bench, its time recorded in the README (471 to 510 s a corner,
       one thread, extracted core), the topsweep split into four one-thread
       decks (finding R7 below), and the whole run's and CI's wall times
       recorded there.
   * - 8
     - The model's budget at 300 ns is tighter than stated.
     - 1.85 ns per mV at 300 ns, so 3 mV is 1.8 % of the off-time.
     - low
     - Delay taken at the three points' slopes, fine VCTRL steps near 300 ns.
     - model bench at every corner: the delay is measured at the slopes
       of the 300 ns, 1 µs and 2.5 µs points, the current table in 1 mV
       steps where the off-time is steep (rows ``model_*``).
   * - 9
     - The overdrive target conflicted with the corners.
     - 0.36 V at tt becomes 0.29 V at ss_cold.
     - low
     - V_full − V_T between 0.25 and 0.60 V at every corner, V_full at most
       1.0 V at ss_cold. The second cut centres the span over the whole
       range (finding R4) and lets the overdrive fall to 0.246 V at
       ss_cold; the span row, which the 0.25 V budget stood for, is the
       criterion (design notes, 11).
     - sweep bench, ``vfull_v``, ``overdrive_v`` and ``span_mv`` at every
       corner (0.901 V, 0.246 V and 73.4 mV at ss_cold, extracted).
   * - 10
     - The ramp capacitance left out the MIM edge term and the input pair.
     - cap high, ss_cold. The off-time at 0.15 V rises to 210 to 214 ns.
     - low
     - Plate sized with its edge term, 0.10 pF of parasitics budgeted.
     - offtime bench at ss_cold on the extracted core (199.1 ns; the MIM
       plates' coupling to the metal below is in it, design notes, 13).

2. Second review of the plan
============================

Two more cases were found by reading the plan. Both held for the plan and are
kept below in the same form. A third fault of the same kind, found by a
transistor run of the first controller rather than by reading, is added as
13.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A ton_end kept during an off-time cuts the next on-time short, and the
       error repeats every cycle.
     - VCTRL 1.1 V, the on-time timer sends ton_end 2 µs after each gate
       rise, a short pd pulse at 0.3 µs. The first ton_end lands in an
       off-time, is kept, and ends the following on-time at once. Every
       later one does the same.
     - high
     - The controller discards a ton_end sampled while gate is 0. Only one
       that arrives while gate is 1 is kept through the hold.
     - ctrlcase logic bench (Icarus, RTL) with this sequence, with a pd pulse
       of 30 ns: no on-time after the pulse is shorter than 2 µs (row
       ctrl_stale_ton_end), and the stale ton_end is delivered (row
       ctrl_stale_seen). The planted fault keep_stale_ton_end, the plan's
       rule, makes every later on-time short. The pdpulse bench runs the
       same sequence on the whole circuit at every corner (rows
       ``pdpulse_ontimes`` and ``pdpulse_stale``).
   * - 12
     - The controller has no defined state if the supply rises with pd low.
     - pd held at 0 while vdd rises. The flops power up at random, gate can
       be 1 before the mirror has settled.
     - medium
     - pd is the controller's only reset, so it must be 1 while vdd rises and
       until vdd is in range. The README's port table states this rule.
     - The power-up itself is not simulated. The reset test of the
       controller bench starts from every flop unknown with pd asserted and
       counts unknown outputs at every clock edge and output change, on the
       RTL and on the routed netlist (rows ``controller_reset`` and
       ``controller_netlist_reset``).
   * - 13
     - gate pulses high for one clock between power-down and the first
       off-time.
     - pd falls. At the edge where the pd synchroniser falls, gate rises,
       because the off flip-flop's clear is still held at that edge; the
       first off-time starts one edge later. The buck switch is on for 50 ns
       before the mirror has settled.
     - medium
     - A third synchroniser stage, pd_hold, kept gate low for that edge. With
       the wake-up count, gate is enabled by a flop that follows ready one
       edge late, and pd_hold is gone.
     - wake and loop benches at every corner (rows wake_gate and loop_gate:
       rises of gate with no trip in the 50 ns before), and the ctrlcase
       logic bench (row ctrl_wake_gate). With the first controller the wake
       bench at tt counts 1 and the logic bench 2.


3. Review of the first circuit
==============================

The first circuit's netlists, its waveforms at VCTRL 0.15, 0.9 and 1.1 V at
tt and ss_cold, and its benches at more points of the specified range than
CI runs were reviewed, on the schematic with wire loads. R1 (the sweep
follows the charge equation within 1.5 mV from 300 ns to 2.5 µs) and R8 (the
device margins, the rundown, the comparator delay and nine extra corners of
the off-time bench) held, and the model of the next step rests on R1. The
others are below. The figures after each fix come from the whole run of
``signoff run signoff/weimod.toml`` on the extracted core that the README
lists, or from the run named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2
     - The off-time sigma at VCTRL 0.15 V was over its limit.
     - tt, 30 seeds: σ/mean 5.06 % against 4 %; 200 samples with another
       seed gave 4.08 % at tt, 4.59 % at ss_cold and 3.75 % at ff_hot. Most
       of it was the bench's 1:1 bias sink at W/L 2/2.
     - high
     - The bench sink sized as one branch of the chip's bias distribution:
       a cascoded 6/12 pair, 0.56 % of ibias. The comparator's pair and
       loads enlarged for offset, the tail and second stage widened to keep
       the delay (design notes, 9 and 10).
     - row ``offtime_sigma`` at tt, 30 samples: 0.0136 extracted. The
       stretch row ``comparator_offset``: 2.35 mV.
   * - R3
     - The 220 ns and 3.5 µs limits had no room under mismatch.
     - 200 samples at ss_cold: the slowest took 219.9 ns at 0.15 V, before
       any layout parasitic. At ff_hot the shortest t110 was 3.72 µs.
     - high
     - Smaller spread (R2), a faster comparator, and plates that hold the
       ramp at 2 pF with the pair's gate and the extracted coupling.
     - project rows ``offtime_low_samples`` (30 samples at ss_cold, at most
       205.4 ns) and ``offtime_high_samples`` (30 samples at ff_hot, at
       least 4.37 µs), both on the extracted core.
   * - R4
     - The span was not centred in its band over temperature.
     - ss, 1.62 V, 85 °C, res and cap high: 124.6 mV nominal and 4 of 40
       mismatch samples over 130 mV; ff, 1.62 V, −40 °C: 65.5 mV.
     - medium
     - M1 widened from 2.5/8 to two units of 2/8, which moves the whole
       range down to near the band's centre (design notes, 11 and 12).
     - ``make range`` outside CI, every figure in the design notes (18),
       with 30 samples at the points nearest each end of the band; in CI
       the ``span`` and ``mismatch_span`` rows.
   * - R5
     - The schematics could not be read as circuits.
     - ``cells/schematics.py`` wrote all five ``.sch`` files as a grid of
       devices with a label on every pin; the comparator showed as a row of
       thirteen unconnected transistors.
     - medium
     - Each leaf cell drawn by hand in xschem as a circuit, wired, with each
       size and its reason beside its device; the generator is gone.
     - ``tests/test_schematics.py`` (junction areas that follow each
       device's width, and no net left unnamed by a wire that misses a
       pin), and LVS of the four drawn cells against the netlists that
       xschem writes from them. Whether a drawing reads well is not tested.
   * - R6
     - The README's two commands failed on a fresh machine.
     - A fresh clone: ``make test`` stopped at "No module named pytest",
       and ``make sim`` needed matplotlib.
     - medium
     - ``make sim`` and ``make test`` install ``requirements.txt`` into a
       virtual environment under ``build/``; ``make sim`` writes its plot
       under ``build/``.
     - ``.ci/run`` on a clean clone with an empty HOME, which calls both
       commands as they are.
   * - R7
     - The whole-circuit sweep could time out.
     - ``signoff run`` on a fresh clone: the topsweep at tt had not finished
       after signoff's 30 minutes (1214 s on another machine), SIGNOFF FAIL.
     - high
     - Fine steps only where the curve is steep, 47 levels, run as four
       one-thread decks of one command bench (design notes, 14).
     - rows ``function_sweep_monotonic`` and ``function_sweep_span`` in
       every whole run; 1133 s of CPU and 361 s of wall time at tt on the
       extracted core, recorded in the README.

4. Cases met while building the model, the controller and its flow
==================================================================

The cases below came up while the model, the rest of the controller, its
benches and its flow were built. Each was found by a run, and the run is
named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The controller's gate netlist made the whole-circuit runs too slow
       for CI.
     - With the guards and the wake-up count, one microsecond of the wake
       bench at tt took 106 s of CPU on the Yosys netlist and 221 s on the
       routed one, against 16 s before; a loop run took over 40 minutes a
       corner.
     - high
     - The routed netlist runs in Icarus through ngspice's d_cosim, each
       cell with the kit's functional model (1 ns for each flip-flop, no
       gate delay), with kit
       cells at its pins (design notes, 20).
     - CI's wall time, recorded in the README; the wake, loop, topsweep and
       pdpulse rows at every corner.
   * - 15
     - trip pulses while the comparator's bias settles after pd falls. A
       pulse at the end of the wake-up count would raise ready without an
       off-time and pulse gate.
     - A 14 ns pulse 679 ns after the pd release at tt (8 ns at 758 ns at
       ss_cold, 9 ns at 784 ns at sf, 1.62 V, −40 °C), on transistors, with
       rst high.
     - medium
     - The last step of the count waits until the synchronised trip is 0.
       rst masks the pulse itself.
     - controller bench (trip pulses around the end of the count); wake
       bench, no rise of gate without a trip at 19 points of the range.
   * - 16
     - The wake measurement could not see the first off-time after
       power-down, because gate is already 0 when it starts.
     - With the count, the first wake runs read 1.76 µs at tt and 1.81 µs
       at ss_cold, the start of the second off-time. The earlier figures
       without the count (1.46, 0.91, 1.41 µs) had the same blind spot.
     - low
     - The first off-time is taken to start at the rise of ready.
     - wake measurement tests (known answers, ready late, never, twice, or
       with gate high); wake bench at every corner.
   * - 17
     - The flow's static timing leaves untimed the paths through a flop's
       asynchronous set or clear (trip to gate and rst through off, pd
       through its synchroniser).
     - An OpenSTA session on the routed design with those arcs enabled gave
       2.38 ns from trip to gate and 5.34 ns from clk through pd_sync and
       off's clear to gate at the slow corner.
     - medium
     - None at first, because enabling the arcs also puts many paths from
       pd under the 5 ns bound. Later covered as R18 below: pd forces gate
       and rst through logic, and a second OpenSTA report times the arcs.
     - rows ``controller_trip_gate``, ``controller_trip_rst`` and
       ``controller_pd_gate`` (section 5, R18).
   * - 18
     - The controller bench cannot see a gate taken straight from ready.
     - Ten deliberate RTL faults were run through the bench and nine were
       caught. The one missed drives gate from ready, which switches at the
       same edge as off, a hazard that zero-delay logic does not show.
     - low
     - gate is enabled by a flop that follows ready one edge late.
     - not covered by a test.
   * - 19
     - The model rows pass by construction near their three points.
     - The model bench takes C_eff and the comparator delay from ramp runs
       at the model's own estimates of the 300 ns, 1 µs and 2.5 µs points,
       so the rows cannot see an error in the model's form between them.
     - low
     - The whole curve is compared outside the rows: ``make model-sweep``
       gives the span from 400 ns to 2.5 µs within 0.7 to 1.0 mV of the
       sweep bench at the three corners.
     - superseded by R14 and R15 (section 5): the model now takes every
       parameter from block runs and is compared at every sweep level.
   * - 20
     - The loop bench lost a cycle at 1.1 V at ss_cold.
     - The longer wake-up moved the first 1.1 V off-time into the VCTRL
       step's settling, and two clean ones fitted before the end of the run
       (loop.missed = 1).
     - low
     - The run ends at 30 µs (design notes, 22).
     - row ``function_cycles`` at every corner.

5. Review of the whole specification's first build
==================================================

The first build of the whole specification was reviewed by reading every
netlist, layout script, bench, the model, the controller and its benches, and
by running the circuit outside CI with seeds the project never used. Its
findings are kept below with the fix and the row or run that covers each.
Unless another run is named, the figures after each fix come from
``signoff run signoff/weimod.toml`` at commit 13fe42a (SIGNOFF PASS), with
the four drawn cells extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The wiring between blocks was guessed.
     - ramp 30 fF, cmpout, vref and the rails nothing. At ss_cold +100 fF
       on the ramp adds 7.5 ns and +20 fF on cmpout 2.7 ns; the slowest of
       200 samples would reach about 215 ns.
     - medium
     - Worst-case estimates until the core is drawn as one: ramp 100 fF,
       cmpout 20 fF, vref 50 fF (design notes, 27).
     - every core bench; ``offtime_low_samples`` at most 197.3 ns at
       ss_cold. The assembled, extracted core is still to be drawn.
   * - R10
     - The comparator's first stage saturated and loaded the ramp.
     - ss_cold: pair in deep triode through the ramp, slope up 6.6 % from
       0.05 to 0.49 V, 18.9 of 28.3 µA in the comparator, delay over 20 ns
       at sf.
     - high
     - A resistor-loaded lvt preamplifier on a vdd well and a
       reference-current output stage (design notes, 29 and 33).
     - ``sweep.pair_margin_mv`` 203, 394 and 68 mV and
       ``sweep.slope_change_pct`` −0.76, −0.73 and −0.43 % at tt, ss_cold
       and ff_hot; row ``active_current_budget`` 19.0 µA; the comparator's
       own row 17.6, 18.8 and 17.4 ns; the delay over the whole range in
       ``signoff/pending`` or design notes, 34. The offset stretch row is
       missed (7.96 mV).
   * - R11
     - Power-down current was the leakage of two minimum-length standard
       PMOS.
     - ff, 1.98 V, 85 °C: 147.8 nA, and up to 184.7 nA over 30 seeds.
     - medium
     - pfet_01v8_hvt for the driver's output PMOS and the mirror's pd
       inverter (design notes, 25).
     - row ``powerdown_current_samples``, 30 samples at ff_hot: at most
       2.50 nA.
   * - R12
     - The bench sink sat at the edge of saturation at ss_cold.
     - ibias pin at 0.414 V, the sink's bottom device 3 mV from triode.
     - medium
     - The sink's cascode bias lowered; the pin's range stated in the
       datasheet (design notes, 26).
     - sweep bench figures ``sink_margin_mv`` and
       ``sink_cascode_margin_mv``: 121 and 108 mV at ss_cold.
   * - R13
     - The mirror array is not the common-centroid, dummied array
       described.
     - reference units 3/4/2 over the rows, dummies only at row ends,
       edge rows closer to the well edge, I1 mostly in the edge rows.
     - medium
     - Open: redrawn with the assembled core. The README now describes the
       array as drawn.
     - ``signoff/pending`` (mirror_array).
   * - R14
     - The model rows were circular.
     - C and the start delay fitted at the checked points; the model's
       decks copied the core.
     - high
     - Every parameter from block runs at points fixed in advance, the
       runs on weimod_core's own file, and a transistor sweep compared at
       every level (design notes, 32).
     - model rows, at most 0.054 mV and 0.116 %; row
       ``model_sweep_agreement``, at most 0.22 %.
   * - R15
     - The model fault was caught only through a stale copy.
     - the ramp-load fault moved the model rows only because the model's
       decks kept their own 30 fF.
     - medium
     - Fault ``ramp_load_typo``: the core's ramp load typed as 1000 fF,
       seen by the block runs.
     - caught by ``model_view_offtime_low`` (255.2 ns at ss_cold).
   * - R16
     - A stale ton_end still cut an on-time short.
     - a pd pulse 275 to 300 ns into an on-time at off-times of 180 and
       199 ns gave one on-time of 120 to 151 ns.
     - high
     - ton_end counts only if gate was 1 at the edge that registered it
       (design notes, 30).
     - ctrlcase at 80 pulse positions and four off-times, 0 short
       on-times; pdpulse_low at VCTRL 0.15 V at every corner, 0.
   * - R17
     - A sweep point with no trip passed at tt and ff_hot.
     - misses judged only over the ss_cold samples; falls across a miss
       skipped; NaN read as a miss.
     - medium
     - Misses held at 0 at every corner, falls judged between tripped
       points, NaN an error (design notes, 28).
     - row ``sweep_misses``; measurement tests.
   * - R18
     - The asynchronous trip and pd paths to gate were not timed.
     - the flow's STA drops clear arcs; the order of pd's two paths rested
       on reasoning.
     - medium
     - pd forces gate and rst through logic; a second OpenSTA report times
       the set and clear arcs (design notes, 31).
     - rows ``controller_trip_gate`` 4.44 ns, ``controller_trip_rst``
       3.50 ns, ``controller_pd_gate`` 2.65 ns against 5 ns.
   * - R19
     - CI could pass with tests skipped; KLayout was missing from the
       README's tools.
     - four model tests skipped without ``vvp``.
     - low
     - ``.ci/run`` fails on any skipped or erroring test, and the README
       lists every tool.
     - ``.ci/run``.

6. Review of the comparator and the supply path
===============================================

The second review traced the comparator's missed stretch rows and range
budgets to five causes (R25 to R29). The rows below give what was built for
each and the run that shows it. Unless another run is named, the figures come
from ``signoff run signoff/weimod.toml`` at commit 3b609d5, with the four
drawn cells extracted. R21 to R24 concern the controller, the model and
the pending list, and section 7 answers them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - The comparator's offset sits in its back end, not its loads.
     - offset sigma 7.96 mV at tt against the 3 mV stretch row; first-stage
       gain about 4.
     - medium
     - An offset budget by device from each device's trip-point
       sensitivity and the kit's own mismatch expressions (design notes,
       35): MN5 6.03, MN7A to MN7D 3.08, MP30 and MP40 2.82, the pair 2.44
       mV at tt, 7.93 mV in all. Design notes 29 and 33 corrected. A folded
       comparator that met 2.67 mV was not adopted, as its neutralizing
       plates tripped it early on the ramp and spread the off-time at
       0.15 V to 6.2 % (design notes, 36). Open.
     - bench ``offset_budget`` (``make budgets``); rows ``comparator_offset``
       and ``comparator_offset_corners`` (stretch, missed); ``signoff/pending``
       (comparator_offset_stretch, comparator_redesign).
   * - R26
     - The supply step reached the ramp through the pair's well and the
       mirror's ramp wiring.
     - 2.19 % at tt, extracted; the ramp 9.8 and 10.0 fF from the vbc and
       y buses.
     - medium
     - Every bus of the mirror cut back to its stubs, the ramp on its own
       track between two vss tracks, xr kept clear of nb and icmp. The
       pair's well stays on vdd with the comparator of design notes 33.
     - row ``supply_step`` 0.80 % at tt (stretch, met); bench
       ``ramp_coupling`` of ``signoff/weimod_mirror.toml``: 1.27 fF from the
       ramp to the nets that follow vdd, 12.27 fF to vss.
   * - R27
     - The comparator's tail is not the current its label says.
     - MT (18/1) in another model bin than MBT (4/1): 3.0 µA, not 4.0 µA.
     - low
     - Open: the tail of units of its reference's size belongs to the
       redesign. The notes state the 25 % error (design notes, 33).
     - ``signoff/pending`` (comparator_redesign).
   * - R28
     - The comparator's layout is matched only at its pair, and no cell is
       ready to abut.
     - loads ABAB, MN5 beside MN7 on one diffusion, ports inside the cell.
     - medium
     - Open, with the redesign.
     - ``signoff/pending`` (comparator_redesign).
   * - R29
     - The comparator's layout script carries its own placer and router.
     - 575 lines with ``place``, ``wire``, ``region_nets`` and
       ``local_path``, and a ``proc join``.
     - low
     - Open, with the redesign. The folded comparator's drawing was a
       299-line script of placed devices and explicit wires (design notes,
       36).
     - ``signoff/pending`` (comparator_redesign).
   * - 37
     - The first off-time after a step into full diversion came out long.
     - whole-circuit sweep at tt: 4762.4 ns at 0.89 V, 4749.1 ns at 1.0 V,
       a falling step of 0.28 %, with the x bus beside y.
     - medium
     - x kept clear of y in the mirror's channels (design notes, 37).
     - rows ``function_sweep_monotonic`` 0 and ``function_sweep_span`` 72.2 mV at tt.

7. Review of the controller, the model and the pending list
===========================================================

The same review ran the controller with a second kind of user timer, read
the model's parameter extraction line by line, checked the pending list
against the labels that signoff prints and looked for antenna checks. The
rows below give the fix and the run or row that covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 24 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - A synchronous user timer still got a stale ton_end taken.
     - a timer that samples gate on clk registered the cut on-time's
       ton_end at the edge where it restarted: 5 of 960 on-times cut to
       120 to 151 ns in ctrlcase at commit 114dd02.
     - high
     - In the first on-time after a wake-up, ton_end is taken only if gate
       was 1 at the two edges before the one that samples it (design notes,
       38). The timer's contract is stated in the port tables.
     - rows ``ctrl_sync_stale_ton_end`` 0 and ``ctrl_sync_stale_gate_high``
       7; ``controller_bench`` and ``controller_netlist_bench`` 0 of 627;
       pdpulse_low on the synchronous timer, 0 short on-times; fault
       ``sync_timer_stale_ton_end``.
   * - R22
     - The model's two off-time rows were circular.
     - C and the start delay came from free ramps at VCTRL 0 V and vdd,
       whose currents equal those at 0.15 V and 1.1 V to five digits: the
       off-time rows read 0.009 and 0.039 % at tt by construction, and the
       ramp-load fault was caught only by a view row that repeats
       ``offtime_low``.
     - high
     - C from the driven ramps of the delay runs, the start from a ramp
       held through the fall of rst, and every search ended by a transistor
       run at the VCTRL it reports (design notes, 40). The model's fault is
       now a slip in its own source, and the ramp-load fault stays as a
       circuit fault on the transistors' own row.
     - model rows at most 0.53 mV and 0.46 % (run E of the datasheet);
       faults ``model_delay_unit`` (``model_offtime_low``) and
       ``ramp_load_typo`` (``offtime_low``).
   * - R23
     - The model's built-in typical values came from an earlier comparator.
     - ``typical()`` held C of 2.34 to 2.19 pF from before the comparator
       changed, against 2.09 to 2.10 pF now.
     - medium
     - ``scripts/model_typical.py`` writes the typical values into
       ``model/weimod_core_typical.svh`` from the committed parameter file of
       the model bench at tt.
     - test ``test_typical_values_are_the_tt_run``; the controller bench,
       0 of 627 checks failed on them.
   * - R24
     - The pending list called every binding row met while its extracted
       half is not built.
     - signoff labels every analog figure "schematic", and no pending row
       named the driver's layout or the assembled core; the offset row was
       called "extracted".
     - medium
     - Pending rows ``driver_layout`` and ``core_assembly`` name the rows
       that the specification judges extracted; the README, the datasheet
       and the pending list give each figure the label that signoff prints.
     - ``signoff/pending``.
   * - R30
     - Gate-only ports had no antenna protection and nothing checked
       antennas.
     - signoff's analog kind checks no antenna rules.
     - medium
     - ``make antenna`` runs the kit's rules through Magic on each drawn
       cell in CI (design notes, 39). pd in weimod_mirror (586.9) and pdb
       in weimod_comp (1005.6) break the metal3 rule against 400, and are
       left to the assembled core's pin diodes and wiring.
     - ``make antenna``; ``signoff/pending`` (antenna_rules, antenna_pd_pdb).
