# Weimod

Weimod is an off-time modulator hard macro in SKY130 for the constant-current
buck LED driver of an optical proximity and heart-rate sensor chip. The error
amplifier's output VCTRL, which arrives through 10 kΩ, sets how long the buck
switch stays off. A 2 pF MIM capacitor is charged by two mirrored currents,
I1 = 30·I2, and a comparator ends the off-time when the ramp reaches a 0.5 V
reference. A long-channel nfet_01v8 (M1) driven by VCTRL takes part of I1 away
from the capacitor, so the charge current falls with the square of M1's
overdrive and the off-time grows hyperbolically.

    T_off = C·V_ref / (I2·(31 − 30·u)) + t_d      u = ((V_CTRL − V_T) / (V_full − V_T))²,  0 ≤ u ≤ 1

Below V_T the ramp runs on 31·I2 and the off-time sits on its floor near
170 ns. Above V_full M1 takes all of I1, and the off-time levels off near
4.8 µs at tt. A SystemVerilog cycle controller starts each off-time on the
clock edge that samples ton_end and ends it on the trip, without waiting for a
clock edge.

## 1. Block diagram

The analog macro is `weimod_core`. The whole circuit `weimod` adds the cycle
controller.

```
                 vdd                                     vdd
                  |                                       |
 ibias (2 uA) --> weimod_mirror  -- vbp, vbc, comparator bias
                  | I1 (30 units)   | I2 (1 unit, cascoded)
                  x                 |
 vctrl --10k--> weimod_steer -------+-----> ramp <------- weimod_tcap (2 pF MIM, reset NMOS) <-- rst
                 (M1, I1 cascode)            |
 vref (0.5 V) -----------------------> weimod_comp --> weimod_drv --> trip
 pd ---------------------------------> mirror, comp                    |
                                                                       v
 clk (20 MHz), ton_end, pd --------------------------------------> weimod_ctrl --> gate, rst, ready, tmax
```

The leaf cells are xschem schematics in `cells/`, written by
`cells/schematics.py`, with the reason for each size beside its device. The
levels above are hand-written SPICE in `spice/`. The controller is
`rtl/weimod_ctrl.sv`, synthesised by Yosys to sky130_fd_sc_hd and simulated in
ngspice as its gate netlist, written by `scripts/gate_netlist.py`.

## 2. Ports

The ports of the whole circuit are listed below. `weimod_core` has vdd, vss,
vctrl, ibias, vref and pd as here, with rst as an input and trip as an output.

| port    | direction | description |
|---------|-----------|-------------|
| vdd     | supply    | 1.62 to 1.98 V |
| vss     | ground    | substrate and ground |
| vctrl   | input     | 0 to 1.2 V from the error amplifier, through 10 kΩ |
| ibias   | input     | 2.0 µA drawn out of the pin by the chip's NMOS bias sink, which may stay on in power-down |
| vref    | input     | 0.5 V from the chip's reference, 1 kΩ source |
| pd      | input     | 1 powers the macro down and resets the controller. It must be 1 while vdd rises and until vdd is in range, because the controller has no other reset. |
| clk     | input     | 20 MHz |
| ton_end | input     | one-cycle pulse, synchronous to clk, that ends the on-time. A ton_end sampled while gate is 0 is ignored. |
| gate    | output    | 1 turns the buck switch on, 0 during the off-time |
| ready   | output    | tied to 0 until the wake-up count is built |
| tmax    | output    | tied to 0 until the maximum off-time guard is built |

## 3. Results

The figures below are from the schematic with junction areas and estimated
wire loads, at the corners tt (1.8 V, 27 °C), ss_cold (1.62 V, −40 °C, res and
cap high) and ff_hot (1.98 V, 85 °C, res and cap low).

All figures below come from one whole run of `signoff run
signoff/weimod.toml` on the schematic (kind models, Gear integration with
trtol 3); each names its bench, and `signoff sim signoff/weimod.toml BENCH
--corner CORNER` reruns one. None is extracted and none comes from the model,
which is not built yet. A dash marks a corner that the row does not name and
that was not run.

| figure (bench) | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| off-time at VCTRL 0.15 V, core (offtime.t015_ns) | ≤ 220 ns | 169.6 ns | 196.5 ns | 147.2 ns | met |
| off-time at VCTRL 1.1 V, core (offtime.t110_us) | ≥ 3.5 µs | 4.79 µs | 5.55 µs | 4.17 µs | met |
| VCTRL span from 400 ns to 2.5 µs, core (sweep.span_mv) | 35 to 130 mV | 92.6 mV | 90.0 mV | 90.0 mV | met |
| falling sweep steps, core (sweep.drops) | 0 | 0 | 0 | 0 | met |
| V_full, core (sweep.vfull_v) | figure only | 0.979 V | 0.970 V | 0.978 V | printed |
| V_full − V_T, core (sweep.overdrive_v) | figure only | 0.359 V | 0.295 V | 0.405 V | printed |
| top-device Vsd above Vdsat at the trip (sweep.top_margin_mv) | figure only (budget 100 mV) | 190 mV | 131 mV | 215 mV | printed |
| comparator tail Vsd above Vdsat at the trip (sweep.tail_margin_mv) | figure only (budget 50 mV) | 640 mV | 279 mV | 991 mV | printed |
| ramp to trip delay (sweep.comp_delay_ns) | figure only (budget 20 ns) | 17.4 ns | 20.0 ns | 14.8 ns | printed |
| ramp discharge through M1 at VCTRL = vdd (sweep.rundown_mv) | figure only | 0 mV | 0 mV | 0 mV | printed |
| span, 30 mismatch samples (sweep.span_mv) | 35 to 130 mV | – | 79.5 to 97.2 mV | – | met |
| trips missed and falling steps, 30 samples (sweep.misses, sweep.drops) | 0 | – | 0, 0 | – | met |
| off-time sigma/mean at VCTRL 0.15 V, 30 samples (offtime.t015_ns) | ≤ 0.04 | 0.0506 | – | – | missed, pending; mostly the bench bias sink (design notes, 8) |
| active supply current (supply.iactive_ua) | ≤ 50 µA at tt | 19.6 µA | – | 19.6 µA | met |
| power-down current, ibias sink on (supply.ipd_na) | ≤ 200 nA at ff_hot | 0.70 nA | – | 147.6 nA | met |
| pd release to the first settled off-time, whole circuit (wake.t_us) | ≤ 2 µs | 1.06 µs | 1.41 µs | 1.21 µs | met |
| rises of gate with no trip before them, wake-up (wake.stray_rises) | 0 | 0 | 0 | 0 | met |
| off-time at VCTRL 0.15 V, whole circuit (loop.t015_ns) | ≤ 220 ns | 170.2 ns | 197.5 ns | 147.6 ns | met |
| off-time at VCTRL 1.1 V, whole circuit (loop.t110_us) | ≥ 3.5 µs | 4.79 µs | 5.55 µs | 4.17 µs | met |
| off-time cycles that fail to complete (loop.missed) | 0 | 0 | 0 | 0 | met |
| rises of gate with no trip before them, cycles (loop.stray_rises) | 0 | 0 | 0 | 0 | met |
| whole-circuit sweep, falling steps (topsweep.drops) | 0 | 0 | – | – | met |
| whole-circuit sweep, span (topsweep.span_mv) | 35 to 130 mV | 93.0 mV | – | – | met |
| off-time change for a 100 mV supply step (psrr.shift_pct) | ≤ 2 % (stretch) | 3.26 % | – | – | missed, pending |
| comparator offset sigma, 30 samples (offset.vos_mv) | ≤ 3 mV (stretch) | 6.13 mV | – | – | missed, pending |
| on-times cut by a stale ton_end after a pd pulse, logic (ctrlcase.short_ontimes) | 0 | 0 of 8 | – | – | met |
| 30 ns pd pulse between clock edges forces gate 0, rst 1, logic (ctrlcase.pd_acted) | 1 | 1 | – | – | met |

The model rows, the controller's bench, reset test and flow rows, and the
drawn blocks are not built yet; `signoff/pending` lists them. The loop bench,
the longest run of one corner after the topsweep, took 290 s at tt as ngspice
reports it (59 094 time points, one thread, while the other benches shared the
remaining cores). The topsweep, 53 levels at tt with the controller in the loop, took 1214 s
and is the longest run; the whole run took 24 minutes on 8 cores. `.ci/run`
on a clean clone with an empty HOME took 1368 s (22.8 minutes) on 8 cores and
ended SIGNOFF OPEN.

## 4. Use

The project needs these tools on the PATH: `signoff` (the sign-off command),
xschem, ngspice, Yosys, Icarus Verilog, GNU make and Python 3 with pytest and
matplotlib, and the SKY130 kit under `$PDK_ROOT`. Two commands do all the
set-up.

| command     | what it does |
|-------------|--------------|
| `make sim`  | builds the netlists and the controller, runs the off-time sweep at tt, prints its figures and writes `doc/offtime_tt.png` |
| `make test` | builds, then runs the measurement and generator tests that CI runs |

`make signoff` runs `signoff run signoff/weimod.toml`, the project's sign-off.
Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows
and parts stand in `signoff/pending` the verdict is SIGNOFF OPEN. CI
(`.ci/run`) builds everything from source, runs `make test`, runs
`signoff run` on each configuration in `signoff/` and prints the pending list.

Besides the specification's rows, the configuration holds rows of the
project's own: the ctrlcase logic bench (the controller RTL in Icarus with a
modelled ramp) runs the second review's pd-pulse case, and the wake and loop
benches count rises of gate that no trip explains. Two planted faults, each a
patch in `tests/faults/` that `signoff run` applies to a copy, show that the
span row catches a steering device at minimum length and that the ctrlcase row
catches a controller that keeps a ton_end sampled while gate is 0.

The benches run with Gear integration and trtol 3: with ngspice's defaults a
flip-flop of the gate netlist flipped within one time step, before the trip
that should have set it (design notes, 6).

The plot below is off-time against VCTRL from the core sweep at tt, made by
`make sim` (`signoff sim signoff/weimod.toml sweep --corner tt`, schematic).

![Off-time against VCTRL at tt](doc/offtime_tt.png)

## 5. Documents

| document | content |
|----------|---------|
| `doc/design_notes.rst` | design failures met while sizing, with cause and fix |
| `doc/design_review.rst` | review findings and the bench or run that covers each |
| `signoff/pending` | every row not yet met and every part not yet built |
