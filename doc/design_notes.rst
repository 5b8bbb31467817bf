.. ---------------------------------------------------------------------------
.. design_notes.rst   Design failures met on the way, with cause and fix
.. ---------------------------------------------------------------------------

====================
Weimod design notes
====================

Each note below is a failure met while sizing the first cut, with its cause and
the fix now in the schematics. Figures name the bench and corner that showed
them. All runs are on the schematic with estimated wire loads.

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
