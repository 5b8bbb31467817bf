.. ---------------------------------------------------------------------------
.. design_notes.rst   Design failures met on the way, with cause and fix
.. ---------------------------------------------------------------------------

====================
Weimod design notes
====================

Each note below is a failure met while sizing and drawing the core, with its
cause and the fix now in the schematics and layouts. Figures name the bench,
the corner and the view that showed them. Notes 1 to 8 come from runs on the
schematic with estimated wire loads, notes 1 to 5 under the trapezoidal rule,
before the change of note 6. Notes 9 to 17 come from the second cut, whose
four core cells are drawn in Magic; where a note says extracted, the bench
ran the cell's extracted netlist. The README's table holds the figures of the
current configuration.

1. Lumped mirror gave a false I1/I2 ratio
=========================================

The first trial drew the 30 I1 units as one pfet of W = 60 µm. Its off-time
plateau and span looked right at tt, but the lumped device has one mismatch
draw and a different edge share from the unit devices, so the ratio it showed
said nothing about the matched array. Every unit is now its own W/L = 2/4
instance (9 reference, 30 I1, 1 I2, 4 comparator bias, 1 vbc leg), so mismatch
runs draw each unit on its own.

2. vbc replica left the top devices 39 mV of margin at ss_cold
==============================================================

With the vbc diode at W/L = 0.5/8 the sweep bench at ss_cold printed a
top-device margin (Vsd above Vdsat of an I1 unit at the trip, VCTRL 0.15 V) of
39 mV, short of the 100 mV budget. The diode ran at too low a Vsg, so vbc sat
high and pushed node x up towards vdd. A weaker diode, W/L = 0.42/16, lowers vbc
and gives 131 mV at ss_cold, 190 mV at tt and 215 mV at ff_hot (sweep bench).

3. Comparator delay of 32 ns at ss_cold
=======================================

With L = 2 µm mirror loads and an 8 µm tail the comparator and driver took 32 ns
from the ramp crossing vref to trip at ss_cold, VCTRL 0.15 V, against a 20 ns
budget. The slow node was the first-stage output with its long-channel load
capacitance. Loads at L = 1 µm and a 12 µm tail bring the delay to 20.0 ns at
ss_cold, 17.5 ns at tt and 14.9 ns at ff_hot (sweep bench, comp_delay_ns).

4. M1 at W = 4 µm left too little overdrive at ss_cold
======================================================

With M1 at W/L = 4/8 full diversion came early, and the overdrive at full
diversion (V_full − V_T) was 0.27 V at tt, so the slow corner would fall below
the 0.25 V floor that keeps the span above 35 mV. W = 2.5 µm gives 0.36 V at tt,
0.29 V at ss_cold and 0.41 V at ff_hot, with V_full at 0.97 V at ss_cold (sweep
bench).

5. Supply step moves the off-time by 3.3 %
==========================================

The psrr bench steps the macro supply by 100 mV in the middle of a 1 µs
off-time, and the off-time moves by 3.26 % at tt (stretch limit 2 %). A static
run at the same VCTRL (0.944 V) with the supply at 1.8, 1.85 and 1.9 V shows
the cause. The mirror unit current rises by 0.72 % for 100 mV, because the ibias
pin follows vdd and the bench's nfet sink has a finite output resistance. The
ramp runs on I2 + I1 − I(M1), and at 1 µs that is about 0.83 µA out of 6.9 µA,
so a 0.7 % change of I1 becomes a 5 % change of the charge current. No fix is
in the first cut. The candidate is a vss-referenced cascode on the ibias path
inside the macro, which holds the sink's drain still. The row stays open.

6. A flip-flop flips between time steps
=======================================

The wake bench at tt, with the controller's gate netlist, showed gate rising
1.2 ns before trip at the end of the first off-time after the pd release. A
rerun that saved the flip-flop's inner nodes showed why: with trip, reset and
clock all still, the master node of the off flip-flop jumped from 0 to 1.1 V
within one time step of 0.45 ns. Before the jump that node and its neighbours
alternated by about ±2 mV from step to step, the ringing of the trapezoidal
rule on nodes that carry only device capacitance (the kit's cell netlists
hold no wiring capacitance). The same deck with the time step capped at 1 ns,
0.5 ns or 0.2 ns, with trtol at 1, or with Gear integration gave gate after
trip.

Gear integration alone was not enough. The first whole run with it counted 11
such rises of gate in the wake bench at ff_hot (stray_rises), each 1.2 to
1.5 ns before trip, and none at tt or ss_cold; there the slave latch of the
same flip-flop flipped within one 0.12 ns step while its clock was low. On
that deck, cut at 1.9 µs, the trapezoidal rule gave 3 such rises, Gear gave 1,
and Gear with trtol 3 or 1, Gear with a 1 ns step cap, or the trapezoidal rule
with trtol 1 gave none; raising itl4 to 40 or 100 changed nothing. Over the
whole wake bench at all three corners both Gear with trtol 3 and the
trapezoidal rule with trtol 1 gave none. The configuration now runs every
bench with method=gear and trtol=3, which takes about 30 % more time points
than Gear with the default trtol (12 177 against 9 801 in the wake bench at
tt). The failure is a simulation artefact, not a fault of the circuit, but it
moves any figure that depends on the controller, so every bench was rerun,
and the wake and loop benches now count such rises at every corner (rows
wake_gate and loop_gate).

7. A gate pulse of one clock at wake-up
=======================================

The first controller released gate at the clock edge where the pd
synchroniser fell, and the first off-time could only start one edge later,
because the off flip-flop's clear was still held at the first. The buck
switch was thus turned on for one clock (50 ns) between power-down and the
first off-time, against the plan's rule that the first off-time follows
wake-up at once. A transistor run of a pd pulse inside an on-time showed it,
and a logic bench in Icarus (ctrlcase) counted two gate rises that ended no
off-time. A third synchroniser stage, pd_hold, now keeps gate low for that
edge, and the logic bench counts none. The wake bench now prints
stray_rises, the rises of gate after the pd release with no rise of trip in
the 50 ns before, and a row of the configuration holds it at 0 at every
corner. At tt it prints 1 with the first controller and 0 with pd_hold
(signoff sim, wake bench, Gear integration with the default trtol).

8. Off-time sigma at VCTRL 0.15 V: the bench bias sink dominates
=================================================================

The whole run gives sigma/mean 0.0506 for the off-time at VCTRL 0.15 V at tt
over 30 samples (offtime bench), against 0.04. Two diagnostic runs in a
scratch copy of the project, whose decks are not part of it, split it up.
First, the offtime deck with the ramp's crossings of 0.1, 0.4 and 0.5 V
measured as well (signoff sim, offtime, tt, 30 samples): of the 8.6 ns sigma,
the time from the reset release to the ramp reaching 0.5 V takes 7.4 ns
(4.9 %), and the time from 0.5 V to the trip, comparator offset and delay,
2.6 ns. With the four MIM plates replaced by ideal 0.5 pF capacitors the
sigmas stay the same (8.3 and 7.4 ns), so the charge current carries the
spread. Second, a DC run of weimod_mirror alone (x held at 1.5 V, ramp at
0.25 V, 30 samples at tt): with the bench's bias sink, a 1:1 nfet_01v8 mirror
at W/L 2/2 fed by an ideal 2 µA, I1 has sigma/mean 5.0 % and I2 5.4 %; with an
ideal 2 µA sink in its place, 1.0 % and 3.6 %. The 30 I1 units and the 9
reference units average out as intended, and the spread of the whole run is
mostly the bench sink's own mismatch, which moves ibias itself.

The macro's own share at VCTRL 0.15 V was therefore about 1 % from the mirror
plus the comparator's offset and delay. Note 9 gives the fix.

9. The bench sink stands for one branch of the chip's bias distribution
=======================================================================

The specification feeds the mirror from a bench reference current, so the
bench's sink stands for one output branch of the chip's bias distribution,
and it is now sized as such a branch would be (``benches/common.spice``): a
sink pair of nfet_01v8 at W/L 6/12, long so that its mismatch stays small,
under L = 1 µm cascodes at W = 8 µm, biased by a W/L 1/12 diode fed 0.5 µA.
Its own spread, from a DC run of the branch alone with the pin held at 0.9 V
over 30 samples at tt (a scratch deck, not part of the project), is 0.56 % of
ibias, against 3.9 % for the old 1:1 sink at W/L 2/2 in an earlier run of the
same kind.

With this sink alone, and the macro unchanged, the off-time sigma/mean at
VCTRL 0.15 V fell from 5.06 % to 2.14 % (``signoff sim signoff/weimod.toml
offtime --corner tt``, 30 samples, schematic); with an ideal sink the same
run gave 0.96 %. With the drawn cells extracted and the comparator of note 10
the whole run at commit 52d36fe gives 1.36 %, and the same offtime run in a
scratch copy with an ideal 2 µA sink in place of the branch gives 0.84 %. The
off-time at 0.15 V goes nearly as 1/ibias (the comparator's delay is about a
tenth of it), so the sink's 0.56 % of ibias should add about 0.5 % in
quadrature; the difference of the two runs, 1.07 % in quadrature, is larger,
but a sigma from 30 samples is itself uncertain by about 13 %, so the two
agree only roughly. The macro thus assumes an ibias accurate to about 0.5 %
(one sigma) from branch to branch; a less accurate bias generator adds its
own sigma to the off-time almost one for one.

The cascode also serves the supply-step row (note 5). The ibias current of
the old sink moved by 0.72 % for 100 mV of supply; with the cascode it moves
by 0.44 % when the pin goes from 0.4 to 0.9 V, and psrr.shift_pct fell from
3.26 % to 1.85 % at tt (schematic).

10. Comparator offset sigma of 6 mV
===================================

The offset bench gave a sigma of 6.13 mV over 30 samples at tt, against the
3 mV stretch limit, and the offset feeds the off-time spread at 0.15 V. From
single-device runs the lvt pair at W/L 8/1 has σVgs 3.68 mV (Avt about
10.5 mV·µm) and the nfet load at 2/1 3.0 mV; both need about four times their
area. A trial with the pair at 20/2 and the loads at 4/2 (tail 12/1) gave
2.96 mV, but the bigger pair's capacitance slowed the trip: the off-time at
0.15 V became 205 ns at tt and 228.8 ns at ss_cold, over the 220 ns limit.
A tail of 24/1 and a second stage MP6 of 16/1 brought it back to 183 ns and
204 ns. The pair's gate capacitance now loads the ramp, so the MIM plates
were cut to 14.8 µm to hold the ramp at 2 pF: 167.3 ns and 4.794 µs at tt,
186.4 ns at ss_cold, offset sigma 2.89 mV (mean −0.32 mV), off-time
sigma/mean 1.40 % (schematic). In the drawing the pair became four 5/2 units
a side and the loads two 2/2 units a side, in common centroid.

11. The span crossed the band over temperature
==============================================

With M1 at W/L 2.5/8 the sweep over the whole specified range (outside CI,
``make range``) gave a span from 64.9 mV (ff, 1.98 V, −40 °C) to 124.0 mV (ss,
1.62 V, 85 °C) on the schematic, and in the first circuit's review 4 of 40
mismatch samples at the high end crossed 130 mV. V_full − V_T follows M1's
mobility, so the span grows with temperature and with a slow process. M1 at
W/L 4/8 moves the whole range down by a quarter, to 50.1 mV … 90.6 mV on the
schematic, which sits near the centre of the 35 to 130 mV band at both ends
(note 18 gives the figures with the cells drawn and extracted). The overdrive
at full diversion then falls to 0.24 V at the cold corners, below the first
plan's 0.25 V budget (note 4), but that budget was set only to keep the span
above 35 mV, and the span row itself is the criterion: it keeps 15 mV or more
over its lower limit.

12. Splitting M1 in two moved V_full by 18 mV
=============================================

M1 is drawn as two units of W/L 2/8 between dummies. The first schematic kept
one 4/8 device, and the extracted sweep showed V_full 18 mV higher than the
schematic. The kit's models are binned by W, and a 2 µm unit falls in another
bin than a 4 µm device, with another threshold. The schematic now draws M1 as
the same two units, so schematic and layout use the same bin.

13. The MIM plates couple to the metal below
============================================

The extracted tcap carries about 22 fF per plate more than the schematic,
coupling from the plate's bottom metal (m3 under m4) to the wiring below, which
the kit's extraction rules hold. It is about 4.5 % of the rise of the off-time
at 0.15 V and is kept: the plate size of note 10 holds the limits with it, and
the extracted runs at every corner include it.

14. The whole-circuit sweep split into four runs
================================================

The topsweep ran 53 levels of the whole circuit as one transient of 125 µs
with a 1 ns step ceiling, on one thread: 981 s of CPU and 16:56 of wall time
on this machine, and 1214 s on another, at the edge of signoff's 30 minute
time-out. The schedule (``scripts/topsweep_schedule.py``) now steps finely only
where the curve is steep (0.75 to 0.89 V at tt, from the extracted core
sweep), 47 levels in all, and the bench runs them as four one-thread decks
side by side. At tt with the extracted cells it took 244 s of wall time and
949 s of CPU time, and 361 s and 1133 s in the whole run at commit 52d36fe,
with the 1 ns step ceiling of note 19 and the other benches sharing the
cores. Each level still ends on a real trip, with the same rows.

15. The ramp seemed to run down at VCTRL = vdd
==============================================

The sweep bench's rundown figure, the fall of the ramp after the trip with
VCTRL at vdd, read 0.12 to 0.13 mV on the extracted cells, where the
schematic gave 0. The waveform shows a single step at the trip, not a slope:
it is the comparator's kickback through the pair's gate-drain capacitance,
which the drawn pair carries more of. M1 does not discharge the ramp.

16. Magic can reuse one generated cell for two devices
======================================================

Magic's device generator names each generated cell by a hash of its
parameter values, and two of the comparator's devices, a pfet of W/L 4/1 and
one of two fingers at 8/1, hash to the same name. Placed one after the other,
the second would have drawn the first device again. The device helper in
``layout/weimod_common.tcl`` keeps the parameters of each name it has made,
and when a name is already taken by other parameters it writes the width with
one more trailing zero, which changes the name and not the device.

17. Device margins are read from replicas
=========================================

The sweep bench read the top-device and comparator tail margins from the
devices' own operating points by instance name. The extracted netlists number
their devices anew, so those names were gone. The bench now builds replicas
of the two devices beside the core, biased from the same nodes, and reads the
margins from them, on the schematic and the extracted netlists alike.

18. The whole specified range
=============================

``make range`` (``signoff/range/weimod_range.toml``, outside CI) ran the
sweep, offtime and wake benches with the four drawn cells extracted at every
combination of ss, ff, sf and fs with 1.62 and 1.98 V and −40 and 85 °C, at
the two crossings of passives against transistors (ss with res and cap low,
ff with res and cap high) and at the three CI corners, without mismatch. RC
names the res and cap corner of each point; sf and fs run with typical
passives. The sweep and offtime benches ran at commit 3b4e6d7, the wake
bench after the change of note 19 (commit 52d36fe); the wake bench of the
first run, with a 2 ns step ceiling, gave the same times within 1 ns and the
stray rise that note 19 explains. Every point met the specification's rows:
no falling sweep step and no missed trip anywhere, the off-time at 0.15 V at
most 199.1 ns, at 1.1 V at least 4.60 µs, the wake-up at most 1.56 µs, and
no rise of gate without a trip before it.

.. list-table::
   :header-rows: 1

   * - point
     - span (mV)
     - V_full (V)
     - V_full − V_T (V)
     - top margin (mV)
     - tail margin (mV)
     - delay (ns)
     - t015 (ns)
     - t110 (µs)
     - wake (µs)
   * - tt, 1.8 V, 27 °C
     - 77.0
     - 0.887
     - 0.293
     - 182
     - 600
     - 17.7
     - 179.7
     - 5.09
     - 1.46
   * - ss, 1.62 V, −40 °C, RC high
     - 73.4
     - 0.901
     - 0.246
     - 127
     - 249
     - 19.6
     - 199.1
     - 5.64
     - 0.91
   * - ff, 1.98 V, 85 °C, RC low
     - 75.8
     - 0.863
     - 0.321
     - 205
     - 944
     - 15.3
     - 161.7
     - 4.60
     - 1.41
   * - ss, 1.62 V, 85 °C, RC high
     - 99.8
     - 0.909
     - 0.330
     - 251
     - 416
     - 18.6
     - 196.6
     - 5.61
     - 1.46
   * - ss, 1.98 V, −40 °C, RC high
     - 73.3
     - 0.899
     - 0.245
     - 136
     - 603
     - 19.1
     - 198.3
     - 5.62
     - 1.51
   * - ss, 1.98 V, 85 °C, RC high
     - 99.6
     - 0.909
     - 0.330
     - 261
     - 770
     - 18.5
     - 196.4
     - 5.60
     - 1.46
   * - ff, 1.62 V, −40 °C, RC low
     - 56.5
     - 0.859
     - 0.239
     - 116
     - 420
     - 17.1
     - 164.6
     - 4.63
     - 1.51
   * - ff, 1.62 V, 85 °C, RC low
     - 75.9
     - 0.865
     - 0.322
     - 198
     - 590
     - 15.2
     - 161.9
     - 4.61
     - 1.41
   * - ff, 1.98 V, −40 °C, RC low
     - 56.5
     - 0.859
     - 0.240
     - 124
     - 774
     - 16.8
     - 163.9
     - 4.61
     - 1.21
   * - sf, 1.62 V, −40 °C, RC typical
     - 64.7
     - 0.849
     - 0.241
     - 123
     - 209
     - 20.7
     - 183.4
     - 5.11
     - 1.56
   * - sf, 1.62 V, 85 °C, RC typical
     - 87.9
     - 0.858
     - 0.326
     - 229
     - 381
     - 20.5
     - 181.7
     - 5.09
     - 1.46
   * - sf, 1.98 V, −40 °C, RC typical
     - 64.6
     - 0.849
     - 0.242
     - 133
     - 563
     - 20.2
     - 182.4
     - 5.09
     - 1.26
   * - sf, 1.98 V, 85 °C, RC typical
     - 87.7
     - 0.858
     - 0.327
     - 238
     - 735
     - 20.3
     - 181.3
     - 5.08
     - 1.46
   * - fs, 1.62 V, −40 °C, RC typical
     - 63.7
     - 0.909
     - 0.243
     - 117
     - 461
     - 15.4
     - 178.9
     - 5.12
     - 1.46
   * - fs, 1.62 V, 85 °C, RC typical
     - 87.0
     - 0.918
     - 0.329
     - 212
     - 616
     - 14.6
     - 177.3
     - 5.14
     - 1.41
   * - fs, 1.98 V, −40 °C, RC typical
     - 63.7
     - 0.909
     - 0.244
     - 124
     - 815
     - 15.1
     - 178.3
     - 5.11
     - 1.46
   * - fs, 1.98 V, 85 °C, RC typical
     - 87.1
     - 0.918
     - 0.329
     - 220
     - 970
     - 14.9
     - 177.4
     - 5.13
     - 1.41
   * - ss, 1.62 V, −40 °C, RC low
     - 57.8
     - 0.901
     - 0.246
     - 125
     - 248
     - 18.3
     - 165.3
     - 4.62
     - 1.51
   * - ff, 1.98 V, 85 °C, RC high
     - 96.0
     - 0.863
     - 0.321
     - 207
     - 946
     - 16.3
     - 195.1
     - 5.61
     - 1.41

The span runs from 56.5 mV (ff, 1.98 V, −40 °C) to 99.8 mV (ss, 1.62 V,
85 °C), inside 35 to 130 mV with 21 mV and 30 mV to spare. The second part
of ``make range`` ran the sweep with 30 mismatch samples at the two points
nearest each end of the band:

.. list-table::
   :header-rows: 1

   * - point
     - least span (mV)
     - greatest span (mV)
     - mean (mV)
     - sigma (mV)
   * - ff, 1.98 V, −40 °C, RC low
     - 54.5
     - 58.8
     - 56.6
     - 1.07
   * - ff, 1.62 V, −40 °C, RC low
     - 54.8
     - 59.1
     - 56.7
     - 1.08
   * - ss, 1.62 V, 85 °C, RC high
     - 97.2
     - 102.4
     - 100.0
     - 1.01
   * - ss, 1.98 V, 85 °C, RC high
     - 97.1
     - 102.2
     - 99.8
     - 1.00

All 120 samples trip at every level with no falling step, and the span stays
between 54.5 and 102.4 mV, so the band keeps 19.5 mV below and 27.6 mV
above.

One figure misses its budget, not a row. The delay from the ramp crossing
vref to trip, whose plan budget is 20 ns, is 20.2 to 20.7 ns at the four sf
points (slow nfet, fast pfet), and under it at every other point; note 24
follows its cause. The off-time rows it serves still hold at those
points (at most 183.4 ns at 0.15 V), and the comparator's own row, held at
the CI corners, gives 19.66 ns at ss_cold. The miss is listed in
``signoff/pending``.

19. A flip-flop flipped between time steps again, at fs, 1.62 V, 85 °C
======================================================================

The wake bench over the whole range (note 18) counted one rise of gate with
no trip before it at fs, 1.62 V, 85 °C (wake.stray_rises = 1), and none at
the other 18 points. The first off-time after the pd release ended with gate
rising at 1105.13 ns and trip rising only at 1105.85 ns. A rerun of the same
deck that saved the controller's nodes showed the off flip-flop's output
falling from 1.62 V to 0.78 V within one time step of 0.22 ns, at 1104.9 ns,
while its clock was low (the last rising edge at 1060.3 ns, the next at
1110.3 ns), its D input high and its active-low reset still high: the failure of
note 6, on another node. The step before it was 2 ns long, the bench's
ceiling. With the ceiling at 1 ns the same deck gives trip at 1105.91 ns, the
flip-flop's reset at 1105.99 ns, its output at 1106.19 ns and gate at
1106.43 ns, in the order the logic gives. The wake, loop and topsweep
benches, the three that carry the controller's gate netlist, now cap the
time step at 1 ns.

20. The controller's gate netlist made the whole-circuit runs ten times slower
==============================================================================

With the minimum and maximum off-time guards and the wake-up count, the
controller's Yosys netlist grew from 23 to 78 cells and the routed one to
148 instances (46 of them tap cells), and the benches that carried it as kit
transistors slowed down by far more than the cell count. One microsecond of
the wake bench at tt took 16 s of CPU with the old netlist, 106 s with the
new Yosys netlist and 221 s with the routed one (the last 1.4 GB of memory);
the loop bench at tt passed 20 minutes. ngspice's statistics for the first
two show about the same number of time points (3269 against 3955) and a
device load time per iteration of 0.77 ms against 4.3 ms, so the cost sits in
evaluating the cells' transistors at every step. KLU in place of the sparse
solver gave the same time. At that rate the loop bench alone would have
taken over an hour a corner and CI could not finish in 30 minutes.

The whole-circuit benches (wake, loop, topsweep, pdpulse) now run the
controller's routed netlist in Icarus through ngspice's d_cosim, each cell
with the kit's functional model, which gives each flip-flop 1 ns of delay
and the gates none (``mk/ctrl.mk``,
``rtl/weimod_ctrl_cosim.sv``). Its inputs are loaded by one kit cell input
each, and its outputs leave through kit buffers, so rst reaches the core with
a cell's own edge. The wake bench at tt now takes 51 s, the topsweep 108 s of
wall time. The price is that the flip-flops' analog behaviour (the flips of
notes 6 and 19, metastability) is no longer simulated in these runs, and the
trip-to-gate delay is the unit-delay one; the flow's static timing and the
controller's logic bench on the routed netlist stand for it.

21. One ngspice run holds one Icarus simulation
===============================================

The first pdpulse bench drove ton_end and the pd pulse from a second d_cosim
instance in Icarus beside the controller's. ngspice loaded both into one
copy of libvvp and the controller's instance came up with no ports
("mismatched XSPICE/co-simulator input counts: 4/0"). The bench's timer and
pulse now sit in the same Icarus simulation as the routed controller
(``benches/pdpulse_driver.sv``), and reach the core through kit buffers.

22. The loop bench lost a cycle at ss_cold after the longer wake-up
===================================================================

With the wake-up count the first off-time starts near 1.7 µs, and the VCTRL
step of the loop bench moved to 5.0 µs to keep eight cycles at 0.15 V. At
ss_cold the first off-time at 1.1 V then started at 5.017 µs, inside the
step's settling, and only two clean ones followed before the run ended at
28 µs, so loop.missed was 1. The run now ends at 30 µs, and the 1.1 V
section with it; ss_cold gives three clean cycles and missed = 0.

23. Model bench: a long staircase and a negative ramp start
===========================================================

ngspice's ``alter`` refuses a vector of more than about 1000 words ("alter:
too many args") and carries on with the old source, so the current table's
staircase is cut into three runs and the bench's log check looks for that
message. The ramp fit gave a start 0.4 to 0.9 ns before the rst edge, since
the reset device lets go while rst is still falling; the model first turned
it into a delay that never ended. It now starts the ramp with the charge that
it has already taken.

24. The comparator delay at sf: the drawn wiring, and a bias that would cover it
================================================================================

The ramp-crossing-to-trip delay misses the plan's 20 ns budget at the four sf
points of ``make range`` (note 18). A first attempt widened the first
inverter's nfet of weimod_drv from 0.5 to 1 µm to lower its threshold. The
sweep at sf, 1.62 V, −40 °C gave 20.747 ns against 20.75 ns before, and
19.48 ns against 19.6 ns at ss_cold, so the delay sits in the comparator, not
in the driver. The change was not kept.

A second look, in a scratch copy with the cells' schematics in place of
their extractions (``--schematic``), traced the rest. There the delay is
17.5 ns at sf, 1.62 V, −40 °C and 16.7 ns at ss_cold, against 20.75 ns and
19.6 ns extracted, so the comparator's drawn wiring (189.7 fF in all) adds
about 3 ns at both corners. Widening MN2, which sets the bias leg and thus
the tail and second-stage currents, from 2 to 2.5 µm (25 % more current,
about 4.5 µA more supply current) gave 15.5 ns on the schematic at the sf
point, 2.0 ns less. The same change drawn should bring the extracted delay
to about 18.5 ns there, inside the budget, but it was not drawn or run
extracted, and the block's offset and the off-time rows were not rerun with
it.

25. Power-down current was the leakage of two standard-threshold PMOS
=====================================================================

The power-down current at ff_hot was 147.5 nA against 200 nA, and 30
mismatch samples at ff, 1.98 V, 85 °C reached 184.7 nA. Nearly all of it
flowed through two minimum-length pfet_01v8 that sit off between the rails
while pd is 1. These are the driver's output PMOS (95.3 nA) and the mirror's
pd inverter PMOS (52.2 nA). Both are now pfet_01v8_hvt, drawn as such in the
mirror's layout. The supply bench at ff_hot then gives 0.089 nA, and 30
samples give 0.032 to 0.261 nA (``signoff sim signoff/weimod.toml supply
--corner ff_hot --samples 30`` at commit 432ea30). The row
``powerdown_current_samples`` holds every sample. The minimum-length devices
that stay off in power-down are now two hvt PMOS and two nfet_01v8, the
mirror's ibias switch and the driver's first-stage nfet.

26. The bench sink sat at the edge of saturation at ss_cold
===========================================================

At ss_cold the ibias pin sits at 0.413 V, one diode-connected pfet_01v8 below
the 1.62 V supply, and the bench sink's bottom device had 4 mV of Vds above
its Vdsat. Every row was therefore proven with a sink about to lose its
current. The macro's pin cannot rise without a lower-threshold reference, so
the sink's cascode bias was lowered instead. The vcas diode went from W/L
1/12 to 0.65/20, which places the bottom device 121 mV above Vdsat and leaves
the cascode 108 mV at ss_cold. The sweep bench prints both margins and the
pin voltage at every corner. The datasheet states the pin's range.

27. Worst-case wire loads until the core is drawn as one
========================================================

The core's level above the cells carried 30 fF on the ramp and nothing on
cmpout or vref. At ss_cold 100 fF more on the ramp adds about 7.5 ns to the
off-time at 0.15 V, and 20 fF on cmpout about 2.7 ns. The estimates are now
100 fF on the ramp, 20 fF on cmpout and 50 fF on vref. With them, and before
the comparator was redesigned, the off-time at 0.15 V at ss_cold rose from
199.1 to 206.7 ns, 201.4 to 213.9 ns over 30 samples, and the
ramp-crossing-to-trip delay there from 19.7 to 22.5 ns.

28. A sweep point with no trip passed at tt and ff_hot
======================================================

Missed trips were judged only over the 30 samples at ss_cold. The sweep
measurement also skipped every step next to a missed point when it counted
falls, and it read an off-time of NaN as a miss. The row ``sweep_misses``
now holds the misses at 0 at every corner, a fall is judged between each
tripped point and the tripped point before it, and a NaN or infinite entry
is an error. The measurement's tests cover each case.

29. The comparator's first stage in triode, and three trials out of it
======================================================================

The sweep bench now prints the smallest saturation margin of a ramp-side pair
unit (Vsd − Vdsat, from a replica on the unit's terminals) between 0.05 V of
ramp and the crossing, and the change of the ramp's slope from a 20 mV window
at 0.05 V to one ending at 0.49 V. With the comparator as drawn
(``signoff sim signoff/weimod.toml sweep --corner tt,ss_cold,ff_hot`` with
the bench of commit 21ccd7e, extracted), the pair sits deep in triode and the ramp
steepens by almost 6 %, as the table below shows.

.. list-table::
   :header-rows: 1

   * - corner
     - pair margin (mV)
     - slope change (%)
     - delay (ns)
     - tail margin (mV)
   * - tt
     - −454
     - 5.84
     - 20.3
     - 601
   * - ss_cold
     - −420
     - 5.86
     - 22.5
     - 249
   * - ff_hot
     - −483
     - 5.71
     - 18.4
     - 945

The headroom for the pair's loads is set at a ramp of 0.05 V, where the tail
sits one pair Vsg above the ramp. Single-device operating points of a 20/2
pfet_01v8_lvt at 3 µA with its gate at 0.05 V put the tail at 0.82 V at
ss_cold, 0.61 V at tt, 0.42 V at ff_hot and 0.37 V at fs, 1.98 V, 85 °C with
the n-well on the source. A wide nfet_01v8_lvt diode (40/0.5) at the same
current needs 0.49, 0.42, 0.36 and 0.40 V there, so with the well on the
common source no NMOS diode load holds the pair in saturation at the fast
PMOS corners. With the well on vdd the body effect lifts the tail to 0.94,
0.81, 0.71 and 0.69 V, which leaves 0.17 V or more. Every trial below
therefore has the pair's well on vdd.

Loads that fit this headroom are in weak inversion, where their mismatch
reaches the input about one for one. At ss_cold an 8/2 nfet_01v8_lvt diode
at 1.5 µA has a gm/I of 24 /V against 16 /V for the pair at 3 µA. An
operating-point run of 40 mismatched instances at tt gave an Avt of about
5.7 mV·µm for nfet_01v8_lvt at 2/2, 3.8 mV·µm for nfet_01v8 at 2/2 and
9.8 mV·µm for the 5/2 lvt pair unit, whose 40 µm² a side alone give about
2.2 mV of the 3 mV offset limit.

The three trials share one topology. The o1b diode and an equal mirror on o1
form a mirror-loaded first stage, one diode unit of the load size on each of
o1 and o1b clamps o1 and keeps the stage symmetric, and the output compares
an nfet on o1 against a copy of the o1b current through an nfet and a pfet
mirror, so the output stage draws no current until the crossing. They ran in
scratch decks: the sweep bench's headroom run and the offset bench as
generated by signoff at commit 44b0461, with the comparator replaced by a
hand netlist without wiring and the other drawn cells extracted, and 30
seeds of the offset bench at tt. The same harness gave the drawn comparator
an offset sigma of 3.64 mV against 2.83 mV from signoff, so its sigmas are
uncertain by that much.

.. list-table::
   :header-rows: 1

   * - trial
     - delay (ns), ss_cold / tt / ff_hot
     - pair margin (mV), ss_cold / tt / ff_hot
     - offset sigma (mV)
     - supply (µA), tt
   * - loads 2 × 2/1 lvt a side, tail 3.6 µA, 3:1 output mirror
     - 25.1 / 20.3 / 19.2
     - 230 / 126 / 32
     - 5.00
     - 14.5
   * - loads 2 × 4/2 lvt a side, tail 3.6 µA, 3:1 output mirror
     - 66.0 / 52.9 / 48.2
     - 261 / 153 / 57
     - 3.10
     - not run
   * - loads 2 × 2/2 nfet_01v8 a side, tail 5.3 µA, 2:1 output mirror
     - 33.5 / 28.2 / 27.4
     - 86 / −31 / −137
     - 4.34
     - not run

The first trial's offset also had a mean of −18 mV, because its output nfet
was a third of the size that balances the 3:1 mirror at the crossing. The
slope change lay between −0.84 % and −0.64 % at every point where the pair
stayed in saturation, and rose to between 1.6 % and 6.6 % where the margin
fell below −90 mV (ff_hot in the third trial, and fs, 1.62 V, 85 °C in the
second and third).

None of the trials meets the delay and the offset together. From the Avt
above, the o1b mirror holds its share of the offset under 1.2 mV only with
about 45 µm² of lvt load a side, and the second trial, with 16 µm², was
already about 30 ns slower than the first. The comparator as drawn is
therefore unchanged. A folded first stage, whose pair drains sit on
strong-inversion nfet_01v8 sinks near 0.2 V, keeps both the headroom and
the load matching at about three times the tail current, and a
resistor-loaded preamplifier removes the load's threshold mismatch. Neither
has been tried.

Two figures of this note were wrong. The slope of 9.8 mV·µm for the lvt pair
unit came from 40 instances and is low, because the kit's own parameter
(sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt) is 10.89 mV·µm over √(W·L), and
the budget of note 35 uses the kit's parameters throughout. The conclusion
that no load holds the pair in saturation with its well on the common
source holds for diode loads only. The folded first stage of note 36 kept
the pair's drains near 0.2 V and held it in saturation with the well on
the tail at every point of the range, on its schematic.

30. A ton_end registered while gate was 0 cut an on-time short
==============================================================

The user's timer counts 40 clocks from each rise of gate and keeps counting
when a pd pulse cuts the on-time short. The wake-up after a pulse takes 30
clocks, so a pulse that ends 10 clocks after the first off-time started
makes the next off-time start exactly 40 clocks after that one. gate then
rises again in the clock period after the edge where the timer registers the
ton_end of the cut on-time, whatever the off-time. The controller sampled
that ton_end at the next edge with gate already 1, kept it through the rst
hold and started an off-time two or three clocks into the new on-time. The
pulse must also fall inside the on-time, so only off-times under about
0.5 µs show it. Every pd-pulse case before ran at VCTRL 1.1 V, where that
ton_end always arrives while gate is 0.

The logic bench ctrlcase now places the pulse at 80 positions 25 ns apart
over the first on-time after a wake-up, at modelled off-times of 180 ns,
199 ns, 400 ns and 4.7 µs, and checks the three on-times after each pulse.
With the first controller it counted six short on-times of 960, listed
below. The whole-circuit bench pdpulse_low runs the same case at VCTRL
0.15 V with the pulse at edge 10 of the first off-time, and gave one on-time
of 118.0 ns at tt, 148.6 ns at ss_cold and 136.1 ns at ff_hot.

.. list-table::
   :header-rows: 1

   * - off-time
     - pulse into the on-time
     - short on-time
   * - 180 ns
     - 305 and 330 ns
     - 120 ns
   * - 199 ns
     - 286 and 311 ns
     - 151 ns
   * - 400 ns
     - 85 and 110 ns
     - 150 ns
   * - 4.7 µs
     - none
     - none

The controller now takes ton_end only if gate was already 1 at the edge
that registered it. A flop, gate_seen, samples gate at every edge, and
ton_end counts only with gate and gate_seen both at 1. A trip just before an
edge can leave gate_seen metastable, but it is next read a full period
later, where the rst hold keeps the start condition at 0, and either value
is right for a ton_end registered as gate rose. With the change ctrlcase
counts no short on-time (six of its ton_end pulses are sampled after gate
rose again), and pdpulse_low gives on-times of 2018.0, 2048.6 and 2036.1 ns
at tt, ss_cold and ff_hot. The controller bench's trip-phase cases had sent
a ton_end that rose after the trip and was sampled at the first edge after
it, which the new rule discards. They now register it at that edge, or one
edge later for a trip within 5 ns of it, and a new case checks that a
ton_end registered before the trip starts no off-time.

31. pd's two paths to gate, and clear arcs left untimed
=======================================================

gate was taken from idle and armed alone, so at power-down pd cleared armed to force gate
low, while pd_sync's set and off's clear raised idle. That gate did not
pulse rested on the first path being the faster, which logic runs with one
delay for every flop could not show, and the flow's timing could not either,
because OpenSTA leaves set and clear arcs out by default. Timed with the
arcs on, the routed netlist of that controller gave 2.13 ns from pd to gate
through armed at the slow corner, and 5.16 ns for the path through pd_sync
and off that would raise it.

pd now also enters the gate that drives gate, so it forces gate low through
logic alone, and armed holds it low once pd has fallen. After the corner
slacks, the flow turns on sta_preset_clear_arcs_enabled and reports the
latest arrival of each asynchronous path at the slow and fast corners
(``flow/async_delay.tcl``), and rows hold the worst of the two within the
SDC's 5 ns bound on the asynchronous inputs. The table below gives the slow
corner, which is the worst for every path, before and after the change.

.. list-table::
   :header-rows: 1

   * - path
     - before
     - after
   * - trip rise to gate rise
     - 3.71 ns
     - 4.05 ns
   * - trip rise to rst rise
     - 3.61 ns
     - 3.73 ns
   * - pd rise to gate fall, latest path
     - 2.13 ns
     - 2.61 ns
   * - pd rise to rst rise
     - 5.06 ns
     - 5.55 ns

pd's path through logic alone takes 1.24 ns (0.42 ns at the fast corner).
The latest pd-to-gate path is still the one through armed, which no longer
decides when gate falls. pd to rst passes pd_sync's set and off's clear and
is over 5 ns, so it is printed without a row. Setup slack went from 2.08 to
1.66 ns and hold slack from 0.193 to 0.204 ns.

The kit's functional models give only flops the 1 ns unit delay, so in the
whole-circuit runs pd now moves gate with no delay at all. The pdpulse
driver therefore passes pd to the controller 1 ns late, for the 0.42 to
1.24 ns of that path in the flow's timing. Without that, gate fell as pd
rose, and the measurement could not see that the pulse started inside an
on-time.

rst now takes pd the same way (rst is the inverse of off, or pd), so the
capacitor is held discharged through one gate from pd and no longer waits for
pd_sync's set and off's clear. The flow still prints the latest pd-to-rst
path (5.37 ns at the slow corner after the change), which is the one through
the clear and no longer decides when rst rises, so that figure keeps no row.
With the change the flow gives a setup slack of 1.35 ns, a hold slack of
0.194 ns and 4.44 ns from trip to gate at the slow corner, the controller
bench passes its 627 checks on the RTL and the routed netlist, and ctrlcase
counts no short on-time (``signoff sim signoff/weimod.toml flow ctrl
ctrlcase``).

32. Model rows fitted at the points they checked
================================================

The first model bench fitted the ramp capacitance and the start of the ramp
by least squares to ramp runs at the five VCTRLs that the model rows check,
and took the comparator delay at the slopes of those same points. Its decks
wired the blocks again by hand, with their own copy of the wire loads. The
rows could not see a model that was wrong between its fitting points, and a
change of the core's loads reached the transistor runs but not the model.
When the core's ramp load went from 30 to 100 fF, the copy kept 30 fF, and
the model's VCTRL for 300 ns moved 6.4 mV from the transistors' at tt.

The bench now takes every parameter from block runs at points fixed in
advance (datasheet, section 7). The block runs instantiate weimod_core from
its own file, and where the ramp must be held or driven the bench writes a
copy of the subcircuit with the ramp brought out as a pin, at each run. It
also runs the transistors at the sweep bench's 96 levels and prints the
worst off-time error of the model.

The first cut of this bench still took the current table from a staircase
of VCTRL, each level held for 300 ns. Near full diversion the charge current
settles over microseconds, so the table read a current that had not yet
fallen, and the model's off-time ran short by 5.0 % at 0.90 V at ss_cold and
by 6.1 % at 0.86 V at ff_hot. The current at ramp voltages from 0 to 0.5 V
differed by less than 0.2 %, so the ramp's own voltage was not the cause.
Each point of the table now gets a 20 ns transient from its own operating
point, and the worst error fell to 0.20 % at ss_cold and 0.18 % at ff_hot.

33. A resistor-loaded preamplifier and a reference-current output stage
=======================================================================

The comparator is now a resistor-loaded preamplifier followed by a second
stage that compares currents. The lvt pair keeps its eight 5/2 units in
common centroid, now on a vdd well, and its loads are two res_high_po_0p35
resistors of 180 kΩ, each drawn as eight interleaved 20 µm units between
dummies. The whole 4.0 µA tail drops about 0.72 V across one load, which
stays under the tail at a ramp of 0.05 V at every corner, so the pair never
leaves saturation, and the preamplifier's gain is about 3. The second stage is an
lvt 2/1 pair on a 1.8 µA tail with lvt diode loads, also on a vdd well. Four
copies of the n3 diode pull m down against a reference of twice the
second-stage tail and five copies of n3's standing current, so m falls when
the currents balance, and an inverter with an hvt pull-up drives cmpout.
Before the crossing the ramp-side copies are off and the output stage
carries almost no current.

The first drawing of the preamplifier kept the folded PMOS mirror of the
trials in note 29 as its output stage. It met the delay on the schematic
(13.4, 13.1 and 15.9 ns in the comparator bench at tt, ss_cold and ff_hot),
but once drawn the wiring doubled it to 28.3, 28.3 and 32.1 ns. The node m
carried 7.8 fF of wire and slewed on about 1 µA, so each fF cost about 1 ns,
and the preamplifier outputs carried 21 fF each behind their 224 kΩ loads.
A compacted drawing brought m to 3.3 fF and o1 and o1b to 15 to 17 fF, and
the delay to 22.0, 21.9 and 24.8 ns. The reference-current stage replaced
the mirror, which removes the folded mirror's slow turn-off and the standing
current of its extra leg and spends that current on the four copies, so m
slews about four times faster.

Two corrections followed on the schematic. With the second-stage pair's well
on its source, its drains sat 0.13 V below its tail at ff_hot, so the pair
was close to triode, its gain fell, and the 7 % that the copies carry above
the n3 diode at mid-rail (their drain-induced barrier lowering) showed as a
trip 9.0 mV early. The well on vdd lifts tail2 and halves that error, and a
fifth copy of the standing current in the reference cancels most of the rest
(−0.5, 1.1 and −2.2 mV at tt, ss_cold and ff_hot). The offset sigma over 30
samples at tt is 9.1 mV on the schematic, against 2.83 mV for the previous
comparator. Loads matched well enough for 3 mV would need several times the
area and current that the delay and supply budgets leave (note 29), so the
stretch row stays missed and is listed in ``signoff/pending``.

That last reason was wrong. The review's budget of the same comparator
(design review, R25), each device's trip-point sensitivity times the kit's
mismatch slope, gave 7.4 mV rss at tt on the schematic, and the loads
carried only 0.28 mV each. The offset sat in the back end behind a
first-stage gain of about 4.2: the single 0.5/0.75 lvt diode MN5 5.58 mV
(its error repeated by MN7's four copies), MN7 2.84 mV, MP30 and MP40
1.82 mV each and MT2 1.22 mV, against 1.72 mV for each half of the pair.
The tail MT (18/1) also sat in another model bin than its reference MBT
(4/1), and at a lower Vsd (design review, R27), so it carried 3.0 µA at tt
rather than the 4.0 µA stated above, and the standing currents were
0.17 µA rather than 0.1 µA. The headroom figures of this note and of note
34 are therefore about 25 % off. Note 35 budgets this comparator with the
kit's full mismatch terms, and note 36 records a redesign that was not
adopted.

34. The whole specified range with the new comparator
=====================================================

``make range`` ran again at commit 13fe42a with the resistor-loaded
comparator, the worst-case wire loads, the hvt leakage paths and the new
bench sink, the four drawn cells extracted. Every point met the
specification's rows: no falling sweep step and no missed trip anywhere, the
off-time at 0.15 V at most 189.6 ns, at 1.1 V at least 4.23 µs, the wake-up
at most 1.462 µs, and no rise of gate without a trip before it. The table
below gives the comparator's figures and the span at each point.

.. list-table::
   :header-rows: 1

   * - point
     - span (mV)
     - delay (ns)
     - pair margin (mV)
     - slope change (%)
     - t015 (ns)
     - t110 (µs)
   * - tt, 1.8 V, 27 °C
     - 70.9
     - 18.0
     - 203
     - −0.76
     - 169.7
     - 4.75
   * - ss_cold
     - 67.9
     - 19.8
     - 394
     - −0.73
     - 188.6
     - 5.30
   * - ff_hot
     - 70.1
     - 17.2
     - 68
     - −0.43
     - 153.6
     - 4.26
   * - ss, 1.62 V, 85 °C
     - 94.1
     - 21.3
     - 55
     - −0.33
     - 189.6
     - 5.30
   * - ss, 1.98 V, −40 °C
     - 67.1
     - 17.4
     - 415
     - −0.63
     - 186.0
     - 5.26
   * - ss, 1.98 V, 85 °C
     - 93.0
     - 19.6
     - 88
     - −0.50
     - 187.8
     - 5.27
   * - ff, 1.62 V, −40 °C
     - 51.2
     - 16.4
     - 345
     - −0.95
     - 152.9
     - 4.26
   * - ff, 1.62 V, 85 °C
     - 70.6
     - 18.1
     - 21
     - −0.05
     - 154.9
     - 4.28
   * - ff, 1.98 V, −40 °C
     - 51.1
     - 14.6
     - 372
     - −0.84
     - 150.8
     - 4.23
   * - sf, 1.62 V, −40 °C
     - 58.9
     - 18.5
     - 487
     - −0.77
     - 170.8
     - 4.78
   * - sf, 1.62 V, 85 °C
     - 81.2
     - 19.7
     - 175
     - −0.76
     - 171.5
     - 4.77
   * - sf, 1.98 V, −40 °C
     - 58.5
     - 16.3
     - 515
     - −0.66
     - 168.3
     - 4.74
   * - sf, 1.98 V, 85 °C
     - 80.4
     - 18.5
     - 208
     - −0.73
     - 170.1
     - 4.74
   * - fs, 1.62 V, −40 °C
     - 59.0
     - 18.1
     - 237
     - −0.90
     - 170.2
     - 4.76
   * - fs, 1.62 V, 85 °C
     - 82.8
     - 20.3
     - −121
     - 2.09
     - 173.6
     - 4.81
   * - fs, 1.98 V, −40 °C
     - 58.5
     - 15.8
     - 260
     - −0.82
     - 167.6
     - 4.73
   * - fs, 1.98 V, 85 °C
     - 81.6
     - 18.5
     - −87
     - 1.53
     - 171.2
     - 4.77
   * - ss, 1.62 V, −40 °C, RC low
     - 53.0
     - 18.5
     - 514
     - −0.84
     - 155.0
     - 4.30
   * - ff, 1.98 V, 85 °C, RC high
     - 90.9
     - 18.7
     - −145
     - 2.22
     - 189.2
     - 5.32

Thirty mismatch samples of the sweep at the two lowest-span points (ff,
1.98 V and 1.62 V, −40 °C) and the two highest (ss, 1.62 V and 1.98 V,
85 °C) missed no trip, fell at no step, and kept the span between 49.0 and
97.1 mV. The span band is therefore narrower than before (51.1 to 94.1 mV
nominal, against 56.5 to 99.8 mV), because the comparator no longer adds
its triode pair's capacitance to the ramp.

Two budgets of the plan are missed at a few points, where every row of the
specification still holds. The delay exceeds 20 ns at ss, 1.62 V, 85 °C
(21.3 ns) and fs, 1.62 V, 85 °C (20.3 ns), the two hot points at the low
supply whose PMOS is slow. The cause within the comparator was not traced
further. The ramp-side
pair leaves saturation near the start of the ramp at fs, 1.62 V and 1.98 V,
85 °C and at ff, 1.98 V, 85 °C with the resistors high, because there the
whole tail current across one load exceeds the headroom under the tail at a
ramp of 0.05 V, and the slope changes by up to 2.2 %. A smaller load would
cost gain, and so delay at the first two points. Both stand in
``signoff/pending``.

35. The comparator's offset, budgeted device by device
======================================================

The bench ``offset_budget`` of ``signoff/weimod_comp.toml`` (``make
budgets``) budgets the comparator's untrimmed offset device by device. It
places a 0 V source in the gate of every transistor and in series with every
resistor unit, finds the trip point by a DC sweep, and takes each source's
small-signal gain to the output there over the input's. That ratio is the
trip shift for a threshold change of the device, and times a resistor
unit's drop it is the shift for a relative change of its resistance. Each
shift is multiplied by the kit's sigma for the unit and the products are
summed as rss. A transistor's sigma is the change of the kit's own delvto
expression for one sigma of its mismatch term, which holds the matching
constant ``sw_mm_vth0_<model>`` over √(W·L·mult) and, for nfet_01v8 alone,
the geometry terms that multiply it (1.05 at 3/8, 1.23 at 1.5/1, 1.99 at
0.5/0.5 and 3.6 at 0.5/0.15). A resistor's is ``sw_mm_<model>`` over
√(W·L·mult). The heads' own mismatch is left out, as the heads carry about
2 % of a unit's resistance.

The table below gives the groups of the drawn comparator (note 33) on its
schematic (``signoff sim signoff/weimod_comp.toml offset_budget
--schematic`` at commit 069ca39), as the offset that each adds at the input.

.. list-table::
   :header-rows: 1

   * - group
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - MN5, the single 0.5/0.75 lvt diode of the reference
     - 6.03
     - 5.46
     - 7.10
   * - MN7A to MN7D, its four copies
     - 3.08
     - 2.79
     - 3.65
   * - MP30 and MP40, the second-stage pair, lvt 2/1
     - 2.82
     - 2.51
     - 3.22
   * - MP1A to MP2D, the input pair, four lvt 5/2 units a side
     - 2.44
     - 2.44
     - 2.44
   * - MT2A, MT2B and MT3A to MT3D, the second-stage tail and copies
     - 1.62
     - 1.55
     - 1.81
   * - MS3, MS4 and MSRA to MSRE, the standing currents
     - 0.61
     - 0.62
     - 0.68
   * - R1A to R1H and R2A to R2H, the first-stage loads
     - 0.24
     - 0.20
     - 0.27
   * - every other device
     - 0.26
     - 0.25
     - 0.37
   * - all, rss
     - 7.93
     - 7.26
     - 9.16

The budget agrees with the 7.96 mV of 30 mismatch samples of the extracted
comparator at tt (row ``comparator_offset``). The offset sits in the back
end, behind a first-stage gain of about 4, and MN5 alone holds more than
half of its variance. The input pair's share, 2.44 mV from 40 µm² a side,
is already close to the plan's 2.0 mV for the whole pair.

A first cut of the bench took the matching constant alone, without
nfet_01v8's geometry terms, and for the folded comparator of note 36 it
came 10 to 20 % under mismatch runs of that comparator's schematic
(2.58 mV against 3.10 mV from 100 seeds at tt).

36. A folded comparator that met the offset and was not adopted
===============================================================

A redesign kept the lvt pair but gave it four 4/7.5 units a side
(120 µm²) in common centroid, on a well tied to its tail. Its drains fold
at about 0.2 V into sinks of five 3/8 nfet_01v8 units a side, through
nfet_01v8_lvt cascodes and nfet fold devices, into loads of twelve 40 µm
res_high_po_0p35 units a side. A resistor-loaded second stage and a
push-pull third stage follow, every tail and sink is a unit of its
reference's size (nfet 3/8 on vbn, pfet 1/2 on vbp), and two 10.5 µm MIM
plates couple each input to the opposite fold node. With its 0.89 µA bias
it drew 7.87 µA at tt. On its schematic, in the whole-range run of the
core (the other cells extracted), it met every row, its ramp-side device
kept at least 23.5 mV of saturation margin from 0.05 V of ramp, and the
ramp's slope changed by at most 1.18 %. Its drawing was a 299-line script
of 7757 µm² with every port at the edge. It is kept in the history from
commit 2b18ae2 to 4452634.

Its offset budget on the schematic (the bench of note 35) was 2.93, 2.48
and 3.64 mV at tt, ss_cold and ff_hot: the sinks 1.54 mV, the pair 1.41 mV,
the third stage's 0.5/0.5 nfets 1.33 mV and its lvt pfets 1.13 mV at tt.
The pair met the plan's 2.0 mV, but the first stage's gain was 4.8 at tt
against the plan's 8, and everything behind the pair summed to 2.57 mV
against the plan's 1 mV. Trials toward that 1 mV showed the cost of each
step. Sinks in strong inversion (every vbn unit 1/16) left the ramp-side
device 47 to 131 mV short of saturation at the five points of the ff and
fs corners at 85 °C, third-stage devices of 1/1, second-stage pairs of 2/2 or 4/1 and
first-stage loads of 16 units each took the delay over 20 ns at ff_hot on
the schematic, and loads of 20 units pulled the sinks into triode at
ss_cold. Loads of res_xhigh_po, which met the delay once drawn, were given
up because the kit's model scales their body by
``1 − bp2 + bp2·√(1 + (bq2·abs(V)·Efac)²)`` with bp2 = −0.1228. That factor turns
negative above about 270 V across a 39 µm, 0.69 µm unit, and ngspice's
operating point overflowed that expression in 11 of 19 sweep runs of a
whole-range run and settled once on a false solution with 410 V on a unit
and 42 mA from vdd.

The whole run of ``signoff run signoff/weimod.toml`` with it drawn
(commit 4452634, SIGNOFF FAIL) met the offset stretch row at 2.67 mV at tt
(2.32 and 3.21 mV at ss_cold and ff_hot), the supply step at 0.21 % and
the comparator's own row at 13.3, 4.4 and 19.1 ns. It failed the off-time
spread: sigma over mean at 0.15 V was 6.2 % at tt and 11.2 % at ss_cold
against 4 %, with single samples at 103 and 123 ns. The model bench found a
trip about 30 ns into each driven ramp, before the ramp reached vref, and
the whole-circuit sweep fell at one step. The drawn comparator tripped the
core at a ramp of 0.460 V at ss_cold, 40 mV early. The MIM plates inject
C·dV/dt, 0.66 µA at 3 V/µs, into the reference side's fold node during the
whole ramp, and the drawn tail carries 178 fF (104 fF of it the pair's well
to substrate) beside the pair's own gate-to-well capacitance. While the
tail follows the ramp, that capacitance takes about half the tail current
(o1 reached its balance level with the ramp still 0.2 V below vref).
Both push o1 and o1b together long before the crossing, so the first stage has little gain left there and a sample's mismatch moves
the trip by tens of mV. Without the plates the extracted core tripped at
0.605 V (35 ns late) and the comparator's bench gave 25.6, 20.7 and 29.3 ns
with 7.5 µm plates, so the plates had hidden a delay that comes from the
0.49 MΩ loads and from the pair's gate and well capacitance on 1.8 µA of
tail. More tail current would be needed, which the comparator's 8 µA does
not leave, so the resistor-loaded comparator of note 33 stays in the core.

37. The first off-time after a step into full diversion came out long
=====================================================================

With the mirror's buses reordered for the supply step (xr kept clear of nb
and icmp), the whole-circuit sweep at tt (``signoff sim signoff/weimod.toml
topsweep --corner tt`` at commit 069ca39) fell at one step: 4762.4 ns at
0.89 V, then 4749.1 ns at 1.0 V, a fall of 0.28 % against the 0.1 % that
counts as a drop. With VCTRL held at 0.89 V from the start, every off-time
was 4749.1 ns, so the steady curve was flat and the long off-time was the
first one after the step from 0.875 V.

Cause: once the long-channel device takes all of I1, x falls from about
1.32 V, where MS still conducts, to 0.31 V, where the device sits in triode.
Near full diversion only a small excess of its current over I1 discharges
x, so the fall took about 1.2 µs and most of it fell inside the off-time
that started 0.2 µs after the step. The reordered channel below the second
row of the array had put the x bus beside y, the source of I2's cascode,
and the extracted coupling between them had risen from 0.16 fF to 5.1 fF.
A fall of x pulls y down, the cascode passes less current until y recovers,
and the ramp loses about C·ΔV of charge. Taking that capacitor out of the
extracted netlist turned the ramp's deficit against the steady run from
−1.40 mV to +0.47 mV just before the trip; taking out the 6.9 fF between x
and icmp changed it by 0.02 mV.

Fix: each channel of the array now names its bus order, and the second
row's reads x, xr, y, so xr, which follows vdd as y does, lies between x and
y. The extracted coupling between x and y is below 0.1 fF. The sweep at tt
gives 4744.4 ns at 0.89 V against 4748.3 ns at 1.0 V, no falling step and a
span of 72.2 mV, and the supply step stays at 0.80 % (``signoff sim
signoff/weimod.toml psrr --corner tt``). The ramp's own coupling is
unchanged (``ramp_coupling``: 1.27 fF to the nets that follow vdd, 12.27 fF
to vss). The first off-time after a step into full diversion still differs
from the steady one by the direct coupling of x to the ramp inside the
steering cell (3.75 fF, mostly between MS's fingers), now −0.08 % at 0.89 V.

38. A timer that samples gate on clk cut the first on-time short
================================================================

The rule of note 30 was checked with a user's timer that restarts on the
rise of gate. A timer that samples gate on clk restarts at the first edge
that sees gate at 1 and keeps counting when gate falls early, so after a pd
pulse it can register the ton_end of the cut on-time at that same edge. gate
was 1 there, gate_seen let the ton_end through, and the first on-time after
the wake-up ended after the rst hold. ctrlcase now runs every pulse position
with both timers. With the controller of note 30 the synchronous timer cut 5
of its 960 on-times short, listed below, and the other timer none
(``signoff sim signoff/weimod.toml ctrlcase --corner tt`` at commit
114dd02).

.. list-table::
   :header-rows: 1

   * - off-time
     - pulse into the on-time
     - short on-time
   * - 180 ns
     - 255 and 280 ns
     - 120 ns
   * - 199 ns
     - 236 and 261 ns
     - 151 ns
   * - 400 ns
     - 60 ns
     - 150 ns
   * - 4.7 µs
     - none
     - none

Cause: gate_seen shows only that gate was 1 at the edge that registered
ton_end, and the synchronous timer's restart edge is such an edge. Checking
gate one edge further back in every on-time would also drop a ton_end
registered at the first edge of an on-time, which the rst hold must keep,
and the controller bench then failed 12 checks. A stale ton_end can meet
gate at 1 only in the first on-time after a wake-up, because the timer's
restart at the start of that on-time ends the cut count.

Fix: gate_before holds gate_seen one edge later, and first_ontime, set by pd
and cleared by the first start with ready at 1, marks the first on-time
after a wake-up. In that on-time ton_end is taken only with gate_before at 1
as well. ctrlcase then counts no short on-time with either timer in 1920
on-times, with 7 ton_end pulses of the synchronous timer registered with
gate already at 1 again (ctrl_sync_stale_gate_high), and the controller
bench passes its 627 checks on the RTL and on the routed netlist. The flow
gives a setup slack of 2.014 ns at the slow corner and a hold slack of
0.196 ns at the fast corner, and 3.78, 3.57 and 2.60 ns from trip to gate,
trip to rst and pd to gate at the slow corner (benches ctrlcase, ctrl and
flow, ``signoff sim signoff/weimod.toml NAME --corner tt`` at commit
411e09e). The whole-circuit bench pdpulse_low now runs the synchronous
timer with its pulse at edge 9 of the first off-time. At tt its stale
ton_end rose 27.9 ns after gate rose again, and the three on-times after
the pulse lasted 2027.9, 2028.3 and 2028.3 ns (``signoff sim
signoff/weimod.toml pdpulse_low --corner tt`` at commit 411e09e).

The rule still assumes that the timer sees each rise of gate at the same
edge as the controller. A rise within the flops' setup and hold window can
reach gate_seen and miss the timer, which then restarts one edge late. A cut
count that runs out at that edge is taken. The datasheet states this in
section 10, Not verified.

39. Ports that reach only gates had no antenna check
====================================================

Signoff's analog kind checks DRC and LVS but no antenna rules, and several
leaf-cell ports reach only transistor gates, with no diffusion to drain the
charge that the etch puts on their wiring (design review, R30). ``make
antenna`` now runs the kit's antenna rules, as written in its Magic tech
file, on each drawn cell. The cell is read from its GDS, flattened and
extracted, and Magic's ``antennacheck`` reports each gate net that breaks
its limit on a wiring plane or on the cuts above it (Magic's planes
``locali contact``, ``metal1 contact`` and so on). The limit is 400 for a
net with no diffusion, and Magic scales the ratios of li and the cuts to
that limit. Magic prints a ratio only for a violation, so a second run
divides every rule by 10⁶. The effective ratio is unchanged by a common
factor, so that run reports every gate net on every plane it reaches, and
it must find exactly the first run's violations or the check fails.

The cells were checked by ``make antenna`` at commit c5fd5cd, with the
results below.

.. list-table::
   :header-rows: 1

   * - cell
     - violations
     - worst ratio
     - plane
     - net
   * - weimod_tcap
     - 0
     - 40.0
     - metal1 contact
     - rst
   * - weimod_steer
     - 0
     - 9.6
     - locali contact
     - vctrl
   * - weimod_mirror
     - 1
     - 586.9
     - metal3
     - pd
   * - weimod_comp
     - 1
     - 1005.6
     - metal3
     - pdb

The ports that reach only gates in the same run are listed below. Areas
are drawn, and metal is metal1 to metal5 without li.

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - gate (µm²)
     - metal (µm²)
     - worst ratio
     - plane
   * - weimod_tcap
     - rst
     - 0.300
     - 0.68
     - 40.0
     - metal1 contact
   * - weimod_steer
     - vbc
     - 60.0
     - 6.20
     - 2.6
     - locali contact
   * - weimod_steer
     - vctrl
     - 32.0
     - 17.66
     - 9.6
     - locali contact
   * - weimod_mirror
     - pd
     - 0.300
     - 46.50
     - 586.9
     - metal3
   * - weimod_comp
     - inm
     - 40.0
     - 20.16
     - 3.1
     - locali contact
   * - weimod_comp
     - inp
     - 40.0
     - 22.27
     - 3.1
     - locali contact
   * - weimod_comp
     - pd
     - 0.075
     - 2.18
     - 160.0
     - metal1 contact
   * - weimod_comp
     - pdb
     - 0.150
     - 46.72
     - 1005.6
     - metal3

Both violations are small gates on long metal3 buses. In the mirror, pd
reaches three minimum-length devices, the power-down inverter among them
(0.3 µm² of gate), and runs across the array on metal3. In the comparator,
pdb reaches two minimum pfets (0.15 µm²) over 46.7 µm² of metal. Every other
port of the mirror, pdb included, reaches diffusion.

No diode is drawn inside the cells. The assembled core places a kit
antenna diode (sky130_fd_pr__diode_pw2nd_05v5) on each macro pin that
reaches only gates: vctrl, vref (the comparator's inm) and pd. The other
gate-only ports are driven from diffusion once the core is assembled: rst
by the controller's output buffer, pdb by the mirror's inverter, vbc by the
mirror's diode MB4 and inp by the ramp, which reaches the reset switch's
drain. A diode or a driver protects a gate during the etch of a layer only
through wiring on that layer or below, so pd and pdb must reach their
diode and their driver on metal3 or lower, or the mirror's pd bus and the
comparator's pdb bus stay in violation. ``make antenna`` checks the leaf
cells alone and is to be run on the assembled core as well.

40. Model rows that repeated the free ramps they were fitted to
===============================================================

The model bench of note 32 took the ramp capacitance and the start of the
ramp from two free ramps of the whole core, at VCTRL 0 V and at vdd. The
charge current there equals the current at 0.15 V and at 1.1 V to five
digits, so the model's off-times at those two points reproduced the
transistors' by construction (0.009 % and 0.039 % at tt in run A of the
datasheet), and only the delay table was tested there (design review, R22).
The planted ramp-load fault was caught only by the view row that repeats the
transistors' own off-time row.

Cause: C and the start were fitted to runs whose currents are those of the
checked points, so any error of the model that scales with C, or that sits in
the start of the ramp, was fitted away at exactly those points.

Fix: no run of the core with a free ramp sets a parameter (datasheet,
section 7). The delay runs now drive the ramp at VCTRL 0 V through 0 V from
up to 0.1 V below, and at each ramp level and each of the eight slopes the
held ramp's current less the driven ramp's, over the slope, gives C. C is
their fit through the origin. At each level the eight slopes agree within
0.6 % at tt and within 0.8 % at every corner, and at tt C runs from 2.085 pF at 0 V to
2.105 pF at 0.5 V, against 2.092 and 2.104 pF from the free ramp. The ramp
is held at 0 V through the fall of rst, and the charge that the fall adds
(−2.22 fC at tt), over C at 0 V, is the ramp's voltage at the rst edge. The
start delay is gone from the model, and the fall of trip comes from the
fastest driven run. Each search for a VCTRL now ends with a transistor run
at the VCTRL that the bench reports, within 0.01 % of the target off-time.

The model rows before (run A, free ramps) and after (run E, driven and held
ramps) are given below.

.. list-table::
   :header-rows: 1

   * - row
     - tt, A
     - tt, E
     - ss_cold, A
     - ss_cold, E
     - ff_hot, A
     - ff_hot, E
   * - VCTRL for 300 ns (mV)
     - 0.012
     - 0.401
     - 0.054
     - 0.529
     - 0.002
     - 0.383
   * - VCTRL for 1 µs (mV)
     - 0.028
     - 0.054
     - 0.054
     - 0.078
     - 0.019
     - 0.059
   * - VCTRL for 2.5 µs (mV)
     - 0.023
     - 0.026
     - 0.034
     - 0.035
     - 0.022
     - 0.033
   * - off-time at 0.15 V (%)
     - 0.009
     - 0.427
     - 0.004
     - 0.459
     - 0.010
     - 0.443
   * - off-time at 1.1 V (%)
     - 0.039
     - 0.040
     - 0.116
     - 0.114
     - 0.018
     - 0.065
   * - worst of the 96 levels (%)
     - 0.12
     - 0.43
     - 0.22
     - 0.46
     - 0.08
     - 0.45

The model now runs long at every corner, by 0.72 ns at 0.15 V and 1.91 ns at
1.1 V at tt, 0.86 and 6.04 ns at ss_cold, and 0.68 and 2.77 ns at ff_hot.
At each corner both errors are matched by a ramp that starts 0.61 to
0.69 ns earlier than the model's, with 0.27 to 1.19 fC more charge. A reset
device that lets go gradually would give both: on the free ramp its
resistance rises through the fall of rst, so the ramp begins to charge before
the rst edge and part of the fall's charge goes to ground, and a held ramp
sees neither. The errors stay below a fifth of the rows' limits, so no start
delay was added back.

The model's planted fault is now a slip in its own source
(``model_delay_unit``): the comparator's delay is waited out in seconds
where the model's time unit is the nanosecond. Only the model changes, and
its view rows still pass. In the model bench at tt on a copy with the patch
applied (``signoff sim signoff/weimod.toml model --corner tt`` at commit
fb3f136, 533 s with one ngspice run at a time), the model's off-time at
0.15 V came out 152.1 ns against the transistors' 169.5 ns, so
``model_offtime_low`` read 10.2 % and ``model_vctrl_300ns`` 9.3 mV, while
the view rows passed. The fault's run in CI still runs the whole model bench
at each corner, as the ramp-load fault did, because the rows that compare
the model with the transistors all come from that bench.

The typical values of the model are now written by
``scripts/model_typical.py`` from the parameter file of run E at tt, which
is committed beside the model, with every point of the current table. The
values they replace came from commit 7aeae28, before the comparator changed,
with C from 2.34 to 2.19 pF against 2.09 to 2.10 pF now.

The ramp-load fault stays as the second circuit fault. Its run in
``signoff run signoff/weimod.toml`` at commit c9bed4d failed
``offtime_low`` only because the ramp at 1.1 V ran past the off-time
bench's 7 µs window and the bench gave no value. That window now runs to
8.5 µs, past the controller's 8 µs guard, so that any off-time the
controller waits for is measured, and with the fault the row reads
235.8 ns at tt and 254.9 ns at ss_cold (the fault run of ``.ci/run`` at
commit 84f4e6a). In that run the model's fault moved
``model_offtime_low`` to 10.1 to 10.8 % at the three corners, and the six
fault runs took 714 s. The typical values sit in
``model/weimod_core_typical.svh``, which the model includes, so that the
model's own source holds only its equations.

41. The whole specified range with the mirror's new buses
=========================================================

``make range`` was run again at commit 433598d, whose analog cells are
those of commit 3b609d5 (the mirror's buses cut back, the ramp between vss
tracks and x clear of y). Every row held at all 19 points, and every one of
the 120 mismatch samples at the four span ends tripped at every level and
rose monotonically. The table below gives each figure's least and greatest
value over the 19 points against the run at commit 13fe42a of note 34.

.. list-table::
   :header-rows: 1

   * - figure
     - 13fe42a
     - 433598d
   * - off-time at 0.15 V
     - 150.8 to 189.6 ns
     - 150.5 to 189.4 ns
   * - off-time at 1.1 V
     - 4.23 to 5.32 µs
     - 4.24 to 5.33 µs
   * - span, nominal
     - 51.1 to 94.1 mV
     - 51.0 to 94.0 mV
   * - span, 120 samples
     - 49.0 to 97.1 mV
     - 49.0 to 97.1 mV
   * - wake-up
     - 1.461 to 1.462 µs
     - 1.461 to 1.462 µs
   * - ramp crossing to trip
     - 14.6 to 21.3 ns
     - 14.6 to 21.3 ns
   * - ramp-side pair's saturation margin
     - −145 to 515 mV
     - −145 to 516 mV
   * - change of the ramp's slope
     - −0.95 to 2.22 %
     - −1.05 to 2.05 %

The comparator's delay still misses its 20 ns budget at ss, 1.62 V, 85 °C
(21.3 ns) and fs, 1.62 V, 85 °C (20.3 ns), and its ramp-side device still
leaves saturation at fs, 1.62 and 1.98 V, 85 °C and at ff, 1.98 V, 85 °C
with the passives high. There the ramp's slope now changes by 1.89, 1.33
and 2.05 %, against 2.1, 1.5 and 2.2 % before the mirror's ramp was laid
between vss tracks. The cause of that change was not traced. Only the last
point misses the plan's 2 %. Both budgets stay in ``signoff/pending``.
