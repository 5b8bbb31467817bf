.. ---------------------------------------------------------------------------
.. design_notes.rst   Design failures met on the way, with cause and fix
.. ---------------------------------------------------------------------------

====================
Weimod design notes
====================

Each note below is a failure met while sizing the first cut, with its cause and
the fix now in the schematics. Figures name the bench and corner that showed
them. All runs are on the schematic with estimated wire loads. Notes 1 to 5
come from runs under the trapezoidal rule, before the change of note 6; the
README's table holds the figures of the current configuration.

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
======================================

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

The macro's own share at VCTRL 0.15 V is therefore about 1 % from the mirror
plus the comparator's offset and delay. The row stays open: whether it counts
the mismatch of the chip's bias generator, and how that generator is sized,
is a question for the specification, and the bench sink has not been changed.

