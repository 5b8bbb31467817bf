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
180 ns. Above V_full M1 takes all of I1, and the off-time levels off near
5.1 µs at tt (drawn core cells, extracted). A SystemVerilog cycle controller starts each off-time on the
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

The leaf cells are xschem schematics in `cells/`, drawn by hand as circuits
(vdd at the top, vss at the bottom, signal from left to right) with the size
and its reason beside each device; `make netlist` writes their netlists with
xschem. The levels above are hand-written SPICE in `spice/`. The controller
is `rtl/weimod_ctrl.sv`, synthesised by Yosys to sky130_fd_sc_hd and
simulated in ngspice as its gate netlist, written by
`scripts/gate_netlist.py`.

Four cells of the core are drawn, each by one short Magic Tcl script in
`layout/` that places the kit's own devices with `magic::gencell` and wires
them; `make layout` builds them to GDS under `build/`. weimod_drv, the two
inverters after the comparator, is not drawn and stays schematic, as are the
wire loads between blocks (`spice/weimod_core.spice`).

| cell | drawn as | area |
|------|----------|------|
| weimod_mirror | 9 reference, 30 I1 and 1 I2 units of W/L 2/4 with their cascodes in one common-centroid array, I2 and the reference units at the centre, dummies at the ends | 4228 µm² |
| weimod_steer | M1 as two 2/8 units between dummies, the I1 cascode MS as ten fingers | 707 µm² |
| weimod_tcap | four 14.8 µm cap_mim_m3_1 plates, 2 pF with their edges and the pair's gate, and the 2/0.15 reset nfet | 1348 µm² |
| weimod_comp | lvt pair as four 5/2 units a side in two rows (ABBA over BAAB), nfet loads as two 2/2 units a side (ABBA), dummies at every row end | 2461 µm² |

The picture below is rendered from the built GDS by `make layout-png`
(`scripts/layout_png.py`, KLayout), at the commit printed in it.

![The four drawn cells](doc/layout.png)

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

All figures in the first table come from one whole run of `signoff run
signoff/weimod.toml` at commit 52d36fe (832 s on 8 cores, SIGNOFF OPEN with
only the rows of `signoff/pending` open; the circuits, layouts and benches
have not changed since). In that run every bench
simulates the four drawn cells from their extracted netlists (Magic, with
their parasitic capacitances) and weimod_drv, the kit cells of the benches
and the controller's gate netlist from SPICE. signoff's table labels the
figures "schematic", because some cells of each bench are not extracted; the
view column below says which cells were. `signoff sim signoff/weimod.toml
BENCH --corner CORNER` reruns one bench. None comes from the model, which is
not built yet. The corners are tt (1.8 V, 27 °C), ss_cold (1.62 V, −40 °C,
res and cap high) and ff_hot (1.98 V, 85 °C, res and cap low). A dash marks a
corner that the row does not name and that was not run.

| figure (bench) | limit | view | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| off-time at VCTRL 0.15 V, core (offtime.t015_ns) | ≤ 220 ns | core extracted | 179.7 ns | 199.1 ns | 161.7 ns | met |
| off-time at VCTRL 1.1 V, core (offtime.t110_us) | ≥ 3.5 µs | core extracted | 5.09 µs | 5.64 µs | 4.60 µs | met |
| off-time at 0.15 V, each of 30 mismatch samples (offtime.t015_ns) | ≤ 220 ns | core extracted | – | 190.4 to 205.4 ns | – | met |
| off-time at 1.1 V, each of 30 mismatch samples (offtime.t110_us) | ≥ 3.5 µs | core extracted | – | – | 4.37 to 4.86 µs | met |
| off-time sigma/mean at VCTRL 0.15 V, 30 samples (offtime.t015_ns) | ≤ 0.04 | core extracted | 0.0136 (mean 180.0 ns) | – | – | met |
| VCTRL span from 400 ns to 2.5 µs, core (sweep.span_mv) | 35 to 130 mV | core extracted | 77.0 mV | 73.4 mV | 75.8 mV | met |
| span, 30 mismatch samples (sweep.span_mv) | 35 to 130 mV | core extracted | – | 71.3 to 76.6 mV | – | met |
| falling sweep steps; trips missed in 30 samples (sweep.drops, sweep.misses) | 0 | core extracted | 0 | 0; 0 | 0 | met |
| V_full, core (sweep.vfull_v) | figure only | core extracted | 0.887 V | 0.901 V | 0.863 V | printed |
| V_full − V_T, core (sweep.overdrive_v) | figure only | core extracted | 0.293 V | 0.246 V | 0.321 V | printed |
| top-device Vsd above Vdsat at the trip (sweep.top_margin_mv) | figure only (budget 100 mV) | core extracted | 182 mV | 127 mV | 205 mV | printed |
| comparator tail Vsd above Vdsat at the trip (sweep.tail_margin_mv) | figure only (budget 50 mV) | core extracted | 600 mV | 249 mV | 944 mV | printed |
| ramp to trip delay (sweep.comp_delay_ns) | figure only (budget 20 ns) | core extracted | 17.7 ns | 19.6 ns | 15.3 ns | printed |
| ramp step after the trip at VCTRL = vdd (sweep.rundown_mv) | figure only | core extracted | 0.08 mV | 0.12 mV | 0 mV | printed; comparator kickback, not discharge (design notes, 15) |
| active supply current (supply.iactive_ua) | ≤ 50 µA at tt | core extracted | 27.2 µA | – | 26.3 µA | met |
| power-down current, ibias sink on (supply.ipd_na) | ≤ 200 nA at ff_hot | core extracted | 0.76 nA | – | 147.5 nA | met |
| pd release to the first settled off-time, whole circuit (wake.t_us) | ≤ 2 µs | core extracted | 1.46 µs | 0.91 µs | 1.41 µs | met |
| rises of gate with no trip before them, wake-up (wake.stray_rises) | 0 | core extracted | 0 | 0 | 0 | met |
| off-time at VCTRL 0.15 V, whole circuit (loop.t015_ns) | ≤ 220 ns | core extracted | 180.3 ns | 200.0 ns | 162.2 ns | met |
| off-time at VCTRL 1.1 V, whole circuit (loop.t110_us) | ≥ 3.5 µs | core extracted | 5.09 µs | 5.64 µs | 4.60 µs | met |
| off-time cycles that fail to complete (loop.missed) | 0 | core extracted | 0 | 0 | 0 | met |
| rises of gate with no trip before them, cycles (loop.stray_rises) | 0 | core extracted | 0 | 0 | 0 | met |
| whole-circuit sweep, falling steps (topsweep.drops) | 0 | core extracted | 0 | – | – | met |
| whole-circuit sweep, span (topsweep.span_mv) | 35 to 130 mV | core extracted | 77.9 mV | – | – | met |
| off-time change for a 100 mV supply step (psrr.shift_pct) | ≤ 2 % (stretch) | core extracted | 1.63 % | – | – | met |
| comparator offset sigma, 30 samples (offset.vos_mv) | ≤ 3 mV (stretch) | core extracted | 2.35 mV (mean 0.01 mV) | – | – | met |
| on-times cut by a stale ton_end after a pd pulse, logic (ctrlcase.short_ontimes) | 0 | RTL | 0 | – | – | met |
| 30 ns pd pulse between clock edges forces gate 0, rst 1, logic (ctrlcase.pd_acted) | 1 | RTL | 1 | – | – | met |

The drawn cells have their own configurations, each of kind analog: zero
DRC errors, an LVS match, and one row on the extracted cell alone at tt,
ss_cold and ff_hot. The figures below are from `signoff run` on each at
commit 52d36fe, where each ended SIGNOFF PASS.

| configuration | DRC, LVS, wiring | row (bench) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| `signoff/weimod_tcap.toml` | 0 errors; 5 devices, 3 ports; 90.3 fF | rst rise to ramp under 5 mV (tcap.clear_ns) | ≤ 20 ns | 8.06 ns | 9.41 ns | 6.75 ns |
| `signoff/weimod_steer.toml` | 0 errors; 3 devices, 6 ports; 59.0 fF | VCTRL of full diversion (steer.vfull_v) | ≤ 1.0 V | 0.882 V | 0.901 V | 0.862 V |
| `signoff/weimod_mirror.toml` | 0 errors; 56 devices, 10 ports; 749.8 fF | I1/I2 (mirror.ratio) | 29.1 to 30.9 | 29.964 | 29.940 | 29.967 |
| `signoff/weimod_comp.toml` | 0 errors; 21 devices, 8 ports; 189.7 fF | ramp crossing to trip (comp.delay_ns) | ≤ 20 ns | 18.21 ns | 19.66 ns | 16.12 ns |

The comparator's configuration also holds the layout fault; in the same run
LVS caught it (8 nfet_01v8 in the layout against 7 in the schematic). The
whole run caught its two faults: the short steering device moves the span to
27.6 mV at ss_cold, and the controller that keeps a stale ton_end cuts 12
on-times short.

The ibias accuracy that the macro assumes: the bench's bias sink stands for
one output branch of the chip's bias distribution, a cascoded nfet_01v8 pair
at W/L 6/12 (`benches/common.spice`), whose own mismatch is 0.56 % of ibias
(one sigma, 30 samples at tt). The off-time spread at VCTRL 0.15 V is 1.36 %
with it and 0.84 % with an ideal sink in its place (30 samples at tt each,
extracted core), so the macro's own share is near 0.84 % and the sink's,
by the off-time's 1/ibias law, near 0.5 %. A bias generator less accurate
than that adds its own sigma to the off-time almost one for one (design
notes, 9).

Over the whole range that the specification allows, outside CI, `make range`
runs the sweep, offtime and wake benches at every combination of ss, ff, sf
and fs with 1.62 and 1.98 V and −40 and 85 °C, and at the two crossings of
passives against transistors, then 30 mismatch samples of the sweep at the
points nearest each end of the span band. The design notes (18) hold every
figure.

The topsweep, 47 levels of the whole circuit with the controller in the loop,
runs as four one-thread ngspice decks side by side: 273, 278, 291 and 291 s of
CPU (1133 s in all) and 361 s of wall time at tt in the run above, with the
time step capped at 1 ns (design notes, 19). The loop bench took 471 to 510 s
a corner as ngspice reports it. `.ci/run` on a clean clone of commit
24c6dda with an empty HOME took 821 s (13.7 minutes) on 8 cores: `make test`
(112 passed), `make sim`, SIGNOFF OPEN on `signoff/weimod.toml` with only the
rows of `signoff/pending` open, and SIGNOFF PASS on the four cells'
configurations; its topsweep took 1031 s of CPU and 317 s of wall time.

The model rows, the controller's bench, reset test and flow rows, the rest of
the controller and the datasheet are not built yet; `signoff/pending` lists
them.

## 4. Use

The project needs these tools on the PATH: `signoff` (the sign-off command),
xschem, ngspice, Magic, Netgen, Yosys, Icarus Verilog, GNU make and Python 3
with its venv module, and the SKY130 kit under `$PDK_ROOT`. The Python
packages of the plots and tests (`requirements.txt`) are installed by make
into a virtual environment under `build/venv`, so the two commands below work
as the first commands typed on a fresh machine.

| command     | what it does |
|-------------|--------------|
| `make sim`  | builds the netlists, layouts and controller, runs the off-time sweep at tt, prints its figures and writes `build/plots/offtime_tt.png` |
| `make test` | builds, then runs the measurement, schematic and generator tests that CI runs |

More targets: `make layout` builds the four drawn cells to GDS;
`make layout-png` renders them to `doc/layout.png` (it needs a Python with
KLayout's module, `LAYOUT_PY`, default `$PYTHON_EXE`); `make plots` copies
the plot of `make sim` to `doc/offtime_tt.png`; `make range` runs the whole
specified range outside CI (`RANGE_JOBS` runs at once); `make signoff` runs
`signoff run signoff/weimod.toml`, the project's sign-off.

The sign-off's last line is its verdict, and only SIGNOFF PASS is signed
off. While rows and parts stand in `signoff/pending` the verdict of
`signoff/weimod.toml` is SIGNOFF OPEN. CI (`.ci/run`) builds everything from
source, runs `make test` and `make sim`, runs `signoff run` on each
configuration in `signoff/` and prints the pending list.

Besides the specification's rows, the configuration holds rows of the
project's own: 30-sample rows that hold the off-time at 0.15 V under 220 ns
at ss_cold and at 1.1 V over 3.5 µs at ff_hot in every sample, the ctrlcase
logic bench (the controller RTL in Icarus with a modelled ramp) for the
second review's pd-pulse case, and counts of rises of gate that no trip
explains in the wake and loop benches. Three planted faults, each a patch in
`tests/faults/` that `signoff run` applies to a copy, show that the span row
catches a steering device at minimum length (schematic and layout), that the
ctrlcase row catches a controller that keeps a ton_end sampled while gate is
0, and that LVS of the comparator's configuration catches a strap that
leaves one pair and one load drain open.

The benches run with Gear integration and trtol 3: with ngspice's defaults a
flip-flop of the gate netlist flipped within one time step, before the trip
that should have set it (design notes, 6).

The plot below is off-time against VCTRL from the core sweep at tt, made by
`make sim` and copied by `make plots` (`signoff sim signoff/weimod.toml sweep
--corner tt`, drawn core cells extracted; cells and sweep bench as at commit
52d36fe).

![Off-time against VCTRL at tt](doc/offtime_tt.png)

## 5. Documents

| document | content |
|----------|---------|
| `doc/design_notes.rst` | design failures met while sizing and drawing, with cause and fix, and the whole-range runs |
| `doc/design_review.rst` | review findings and the bench or run that covers each |
| `signoff/pending` | every row not yet met and every part not yet built |
