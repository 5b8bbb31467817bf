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
     - wake bench on ``weimod`` at every corner. The count itself is not yet
       built, so the bench measures the controller without it. The
       controller bench that checks the count is not yet covered (pending).
   * - 4
     - A short on-time restarts the ramp on a stale trip.
     - ss_cold, VCTRL 1.1 V, trip 10 ns before the clock edge that samples
       ton_end. rst falls while trip is still high.
     - high
     - rst is held for two clock edges and until the synchronised trip is 0,
       and a ton_end in the hold is kept.
     - loop bench, trips at several clock phases from a phase-modulated
       clock, at VCTRL 0.15 V and 1.1 V. The controller bench sweep of the
       trip across the clock phase is not yet covered (pending).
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
       a clock edge forces gate 0 and rst 1 (row ctrl_pd_pulse). The stopped
       clock and the gate netlist are not yet covered; they go into the
       controller bench, which is pending.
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
     - not yet covered. The model and its bench are pending.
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
       rule, makes every later on-time short. On transistors the case waits
       for the wake-up count, because without it the off-time after a pd
       pulse ends before the stale ton_end arrives (pending, ctrl_wakeup).
   * - 12
     - The controller has no defined state if the supply rises with pd low.
     - pd held at 0 while vdd rises. The flops power up at random, gate can
       be 1 before the mirror has settled.
     - medium
     - pd is the controller's only reset, so it must be 1 while vdd rises and
       until vdd is in range. The README's port table states this rule.
     - not simulated. The Icarus reset test, which is pending, starts from
       pd asserted.
   * - 13
     - gate pulses high for one clock between power-down and the first
       off-time.
     - pd falls. At the edge where the pd synchroniser falls, gate rises,
       because the off flip-flop's clear is still held at that edge; the
       first off-time starts one edge later. The buck switch is on for 50 ns
       before the mirror has settled.
     - medium
     - A third synchroniser stage, pd_hold, keeps gate low for that edge, so
       the first off-time follows power-down at once.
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
