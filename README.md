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
4.75 µs at tt (drawn core cells, extracted). A SystemVerilog cycle controller
starts each off-time on the clock edge that samples ton_end, ends it on the
trip without waiting for a clock edge, enforces a minimum and a maximum
off-time, and holds gate low until the macro has settled after power-down.
The datasheet (`doc/datasheet.md`) gives the characteristics, curves,
timing and model of the macro.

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
is `rtl/weimod_ctrl.sv`, placed and routed on sky130_fd_sc_hd by the kit's
stock OpenROAD flow (`flow/run_flow.py`). The whole-circuit benches run its
routed netlist in Icarus through ngspice's d_cosim, each cell with the kit's
functional model, in which each flip-flop has 1 ns of delay and the gates
none, with kit cells at its pins (design notes, 20). The real-number model of the core is `model/weimod_core.sv`.

Four cells of the core are drawn, each by one short Magic Tcl script in
`layout/` that places the kit's own devices with `magic::gencell` and wires
them; `make layout` builds them to GDS under `build/`. weimod_drv, the two
inverters after the comparator, is not drawn and stays schematic, as are the
wire loads between blocks (`spice/weimod_core.spice`).

| cell | drawn as | area |
|------|----------|------|
| weimod_mirror | 9 reference, 30 I1 and 1 I2 units of W/L 2/4 in one array, I2 at the centre; the reference units lie 3, 4 and 2 over the three rows, dummies stand only at the row ends, and the reference and I2 cascodes sit in the bias row, so the array is not yet a full common centroid (design review, R13) | 4228 µm² |
| weimod_steer | M1 as two 2/8 units between dummies, the I1 cascode MS as ten fingers | 707 µm² |
| weimod_tcap | four 14.8 µm cap_mim_m3_1 plates, 2 pF with their edges and the pair's gate, and the 2/0.15 reset nfet | 1348 µm² |
| weimod_comp | lvt pair as four 5/2 units a side in two rows (ABBA over BAAB) on a vdd well, dummies at every row end; each resistor load as eight 20 µm res_high_po units, the two loads interleaved between dummies; second stage, reference-current output and inverter in one row | 5289 µm² |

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
| ton_end | input     | one-cycle pulse, registered on clk, that ends the on-time. It is taken only if gate is 1 at the edge that samples it and was 1 at the edge before, where it was registered, and in the first on-time after a wake-up also at the edge before that. The user's timer must restart its count on the rise of gate or at the first edge that sees gate at 1. A timer that restarts later, for example behind a synchroniser of its own, can end the first on-time after a pd pulse with the cut on-time's ton_end, after the rst hold. A ton_end registered at an edge where gate is 0, or at the first edge of the first on-time after a wake-up, is ignored, and that on-time lasts until the next ton_end. |
| gate    | output    | 1 turns the buck switch on, 0 during the off-time |
| ready   | output    | 1 once the 28-clock wake-up count after power-down has ended |
| tmax    | output    | 1 when the last off-time was ended by the 8 µs maximum guard, until the next off-time starts or pd |

## 3. Results

`signoff run signoff/weimod.toml` at commit c9bed4d ended SIGNOFF PASS in
2184 s on 8 cores, which a `make range` run shared, with every binding row
of the specification and of the project met at tt, ss_cold and ff_hot, the
supply-step stretch row met and the offset stretch rows missed, and its six
planted faults caught. Every analog figure is met on the schematic, as
signoff labels it: the four drawn cells are simulated from their extracted
netlists, while weimod_drv and the kit cells stay SPICE and the wiring
between the cells is estimated. The rows that the specification judges on
the extracted layout (off-time at 0.15 V and 1.1 V, wake-up and the supply
step) wait for the drawn driver and the assembled core, which
`signoff/pending` lists. The four drawn cells' own configurations each ended
SIGNOFF PASS at commit 3b609d5, and none of them has changed since. The
table below gives the worst value of each row of the specification in that
run, and the datasheet's section 4 gives each row at each corner, over
mismatch and over the whole specified range.

| row (bench) | limit | worst | where | datasheet |
|-------------|-------|-------|-------|-----------|
| off-time at VCTRL 0.15 V (offtime.t015_ns) | ≤ 220 ns | 188.3 ns | ss_cold | 4 |
| off-time at VCTRL 1.1 V (offtime.t110_us) | ≥ 3.5 µs | 4.26 µs | ff_hot | 4 |
| falling sweep steps (sweep.drops) | 0 | 0 | every corner | 4 |
| span from 400 ns to 2.5 µs (sweep.span_mv) | 35 to 130 mV | 67.9 mV | ss_cold | 4, 5 |
| 30 samples at ss_cold: trips missed, falling steps, span | 0, 0, 35 to 130 mV | 0, 0, 66.0 mV | ss_cold | 4 |
| off-time sigma/mean at 0.15 V, 30 samples (offtime.t015_ns) | ≤ 0.04 | 0.0206 at tt, 0.0237 at ss_cold | tt, ss_cold | 4, 5 |
| wake-up, pd release to the first settled off-time (wake.t_us) | ≤ 2 µs | 1.462 µs | ff_hot | 4, 5 |
| active supply current (supply.iactive_ua) | ≤ 50 µA | 19.0 µA | tt | 4 |
| power-down current (supply.ipd_na) | ≤ 200 nA | 2.03 nA | ff_hot | 4 |
| model against transistors, VCTRL for 300 ns, 1 µs, 2.5 µs (model.dv*_mv) | ≤ 3 mV | 0.529 mV | ss_cold | 7 |
| model against transistors, off-time at 0.15 V and 1.1 V (model.dt*_pct) | ≤ 5 % | 0.459 % | ss_cold | 7 |
| whole circuit: cycles missed, off-time at 0.15 V and 1.1 V (loop) | 0, ≤ 220 ns, ≥ 3.5 µs | 0, 190.7 ns, 4.26 µs | ss_cold, ff_hot | 4 |
| whole-circuit sweep: falling steps, span (topsweep) | 0, 35 to 130 mV | 0, 72.2 mV | tt | 4 |
| controller bench: failed checks, unknown outputs after reset (ctrl) | 0, 0 | 0, 0 | logic | 6 |
| controller flow: setup slack, hold slack, violations (flow) | ≥ 0, ≥ 0, 0 | 2.014 ns, 0.196 ns, 0 | slow, fast | 6 |
| supply step of 100 mV (psrr.shift_pct), stretch | ≤ 2 % | 0.80 % (met) | tt | 4 |
| comparator offset sigma (offset.vos_mv), stretch | ≤ 3 mV | 7.96 mV (missed); 7.47 and 9.13 mV at ss_cold and ff_hot | tt | 4 |

The project's own rows hold the off-time at 0.15 V under 220 ns in each of
30 samples at ss_cold (at most 197.0 ns) and at 1.1 V over 3.5 µs in each of
30 samples at ff_hot (at least 4.05 µs), the off-time's sigma over mean at
0.15 V under 4 % at ss_cold and ff_hot too (2.37 and 2.02 %), the
power-down current under 200 nA in each of 30 samples at ff_hot (at most
2.49 nA), the active current at tt under the plan's 20 µA budget (19.0 µA),
and missed sweep trips at 0 at every corner. They count rises of gate that
no trip explains in the wake and loop benches (none). They run the pd-pulse
case on the logic at 80 pulse positions and four off-times with two kinds of
user timer, one that restarts on the rise of gate and one that samples gate
on clk (ctrlcase, no on-time cut short by either), and on the whole circuit
at VCTRL 1.1 V and 0.15 V at every corner (pdpulse, pdpulse_low, none). They
hold the flow's asynchronous delays from trip and pd to gate and rst under
5 ns (3.78 ns from trip to gate at the slow corner), run the controller bench
on the routed netlist as well as the RTL, and hold the model's off-time
within 5 % of the transistors' at each of 96 sweep levels (at most 0.46 %).

The six planted faults are patches in `tests/faults/` that `signoff run`
applies to a copy, and each was caught in the run above. A steering device
at minimum length moves the span to 25.1 mV at ss_cold. A ramp wire load
typed as 1000 fF in place of 100 fF failed offtime_low, because the ramp at
1.1 V then ran past the bench's 7 µs window. That window now runs to
8.5 µs, past the controller's 8 µs guard, and in CI at commit 84f4e6a the
fault takes the row to 254.9 ns at ss_cold and 235.8 ns at tt. A model that waits out the comparator's
delay in seconds instead of nanoseconds moves the model's off-time at
0.15 V 10.1 to 10.8 % from the transistors'. A controller that drops its
checks of gate on ton_end cuts 6 on-times short, the same controller
without the first on-time's check cuts 5 short with the synchronous timer,
and a minimum off-time of one clock fails 5 checks of the controller bench.
The fault runs took 714 s of the run. The comparator's configuration holds
the layout fault (a resistor link left out), which LVS caught.

The supply-step stretch row is met: 0.80 % at tt against 2 %, after the
mirror's buses were cut back to their stubs and the ramp laid between two
vss tracks (design review, R26); the ramp's extracted coupling to the nets
that follow vdd is 1.27 fF (`make budgets`). The comparator's offset stretch
row is missed: 7.96 mV at tt against 3 mV. `make budgets` also budgets that
offset device by device from the kit's own mismatch expressions (7.93 mV at
tt on the schematic): it sits behind a first-stage gain of about 4, in the
reference diode MN5 (6.03 mV), its copies MN7 (3.08 mV) and the second-stage
pair (2.82 mV), more than in the input pair (2.44 mV). A folded comparator
that met 2.67 mV tripped early on the ramp and spread the off-time, and was
not adopted (design notes, 35 and 36). The row stands in `signoff/pending`.

`.ci/run` on a clean clone of commit 84f4e6a with an empty HOME took 1780 s
(29.7 minutes) on 8 cores: `make test` (264 passed), `make sim` beside the
macro's sign-off, SIGNOFF PASS on `signoff/weimod.toml` (spec 1117 s, faults
510 s) and on the four cells' configurations, and `make antenna`. Every
figure of `signoff/weimod.toml` equalled the run above, and the ramp-load
fault failed offtime_low at 254.9 ns at ss_cold. The run leaves less than a
minute of the 30 minutes that CI aims at.

`signoff/pending` lists the missed offset stretch rows, the comparator's
delay budget and first-stage saturation at a few points of the whole range,
the comparator's redesign and redrawing, and the mirror array still to be
redrawn.

Over the whole range that the specification allows, outside CI, `make range`
runs the sweep, offtime and wake benches at every combination of ss, ff, sf
and fs with 1.62 and 1.98 V and −40 and 85 °C, and at the two crossings of
passives against transistors, then 30 mismatch samples of the sweep at the
points nearest each end of the span band. The design notes (18, 34 and 41)
and the datasheet hold its figures, from a run at commit 433598d, whose
analog cells are those of the signed run.

## 4. Use

The project needs these tools on the PATH: `signoff` (the sign-off command),
xschem, ngspice with its d_cosim code model and Icarus library (ivlng),
Magic, Netgen, KLayout (signoff's DRC deck, and its Python module for
`make layout-png`), Yosys, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME` (default `/opt/orfs/flow`), Icarus Verilog (`iverilog` and
`vvp`), GNU make, GNU patch (signoff applies the planted faults with it) and
Python 3 with its venv module, and the SKY130 kit under `$PDK_ROOT`. The Python
packages of the plots and tests (`requirements.txt`) are installed by make
into a virtual environment under `build/venv`, so the two commands below work
as the first commands typed on a fresh machine.

| command     | what it does |
|-------------|--------------|
| `make sim`  | builds the netlists, layouts and the routed controller, runs the off-time sweep at tt, prints its figures and writes `build/plots/offtime_tt.png` |
| `make test` | builds, then runs the measurement, model, flow, plot and schematic tests that CI runs |

More targets are listed below.

| target | what it does |
|--------|--------------|
| `make layout` | builds the four drawn cells to GDS |
| `make antenna` | runs the kit's antenna rules on the four drawn cells through Magic and prints each cell's violations, its worst ratio and the ports that reach only gates (design notes, 39) |
| `make layout-png` | renders them to `doc/layout.png` (it needs a Python with KLayout's module, `LAYOUT_PY`, default `$PYTHON_EXE`) |
| `make flow`, `make flow-cdl` | runs the controller through the OpenROAD flow under `build/flow`, the second also writing a CDL netlist |
| `make plots` | copies the plot of `make sim` to `doc/offtime_tt.png` |
| `make range` | runs the whole specified range outside CI (`RANGE_JOBS` runs at once) |
| `make budgets` | budgets the comparator's offset device by device (`BUDGET_VIEW=--schematic` for its schematic) and prints the ramp's extracted coupling in the mirror, outside CI |
| `make model-sweep` | runs the model bench at each CI corner, then the model from 0 V to vdd in 1 mV steps, and prints a summary |
| `make model-typical` | runs the model bench at tt and writes the model's typical values from its parameter file (`model/weimod_core_tt.params`) |
| `make datasheet-runs`, `make datasheet-plots` | makes the datasheet's runs under `build/datasheet` and draws its curves into `doc/` |
| `make signoff` | runs `signoff run signoff/weimod.toml`, the project's sign-off |

The sign-off's last line is its verdict, and only SIGNOFF PASS is signed
off. CI (`.ci/run`) builds everything from source, runs `make test` and
`make sim`, runs `signoff run` on each configuration in `signoff/`, runs
`make antenna` and prints the pending list.

The benches run with Gear integration and trtol 3, and the whole-circuit
benches cap the time step at 1 ns: with ngspice's defaults a flip-flop of the
controller's transistor-level gate netlist flipped within one time step
(design notes, 6 and 19). The kit flip-flops of the bench's own on-time block
are still transistors.

The plot below is off-time against VCTRL from the core sweep at tt, made by
`make sim` and copied by `make plots` (`signoff sim signoff/weimod.toml sweep
--corner tt`, drawn core cells extracted, at commit 6eb7bc2).

![Off-time against VCTRL at tt](doc/offtime_tt.png)

## 5. Documents

The project's documents are listed below.

| document | content |
|----------|---------|
| `doc/datasheet.md` | the datasheet: pins, operating conditions, characteristics, curves, controller, model, jitter and layout |
| `doc/design_notes.rst` | design failures met while sizing, drawing and building, with cause and fix, and the whole-range runs |
| `doc/design_review.rst` | review findings and the bench or run that covers each |
| `signoff/pending` | every row not yet met and every part not yet built |
