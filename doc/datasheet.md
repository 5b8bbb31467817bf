# Weimod datasheet

## 1. Description

Weimod is a steep square-law off-time modulator, a hard macro in SKY130 for
the constant-current buck LED driver of an optical proximity and heart-rate
sensor chip. The error amplifier's output VCTRL, which arrives through
10 kΩ, sets how long the buck switch stays off. The off-time is at most
220 ns at VCTRL 0.15 V and at least 3.5 µs at 1.1 V, and it rises
monotonically and steeply between them.

A 2 pF MIM capacitor is charged by two mirrored currents, I1 = 30·I2, and a
comparator ends the off-time when the ramp reaches a 0.5 V reference. A
long-channel nfet_01v8 (M1) driven by VCTRL takes part of I1 away from the
capacitor. The charge current falls with the square of M1's overdrive, so the
off-time grows hyperbolically:

    T_off = C·V_ref / (I2·(31 − 30·u)) + t_d      u = ((V_CTRL − V_T) / (V_full − V_T))²,  0 ≤ u ≤ 1

Below V_T the ramp runs on 31·I2 and the off-time sits on its floor near
170 ns. Above V_full M1 takes all of I1, the ramp runs on I2 alone, and the
off-time levels off near 4.75 µs at tt. The cascode of the I1 branch is also
the steering device, so M1 never discharges the capacitor.

A cycle controller in SystemVerilog starts each off-time at the clock edge
that samples ton_end, ends it on the trip without waiting for a clock edge,
enforces a minimum and a maximum off-time, and holds gate low until the
analog macro has settled after power-down. It is placed and routed on
sky130_fd_sc_hd by the kit's stock OpenROAD flow.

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

## 2. Pins

The pins of the whole circuit `weimod` are listed below. The analog macro
`weimod_core` has vdd, vss, vctrl, ibias, vref and pd as here, with rst as an
input and trip as an output.

| pin     | direction | description |
|---------|-----------|-------------|
| vdd     | supply    | 1.62 to 1.98 V |
| vss     | ground    | substrate and ground |
| vctrl   | input     | 0 V to vdd from the error amplifier, through 10 kΩ |
| ibias   | input     | 2.0 µA drawn out of the pin by the chip's NMOS bias sink, which may stay on in power-down. The pin sits at 0.41 V at ss_cold and 0.98 V at ff_hot when active, and at 0.39 to 1.00 V over the whole range (sf, 1.62 V, −40 °C and fs, 1.98 V, 85 °C), so the sink must hold its current down to 0.38 V. In power-down the pin is open and the sink pulls it to vss. |
| vref    | input     | 0.5 V from the chip's reference, 1 kΩ source |
| pd      | input     | 1 powers the macro down and resets the controller |
| clk     | input     | 20 MHz |
| ton_end | input     | one-cycle pulse from the user's on-time timer, registered on clk, that ends the on-time (section 6) |
| gate    | output    | 1 turns the buck switch on, 0 during the off-time |
| ready   | output    | 1 once the wake-up count after power-down has ended |
| tmax    | output    | 1 when the last off-time was ended by the maximum guard |

## 3. Operating conditions

The macro is specified and simulated under the conditions below.

| quantity | condition |
|----------|-----------|
| supply | 1.62 to 1.98 V |
| temperature | −40 to 85 °C |
| process | every SKY130 corner of nfet and pfet (tt, ss, ff, sf, fs), with MIM capacitance and resistance at their high and low corners |
| VCTRL source | 10 kΩ |
| vref source | 0.5 V behind 1 kΩ |
| ibias | 2.0 µA from one output branch of the chip's bias distribution, a cascoded nfet_01v8 sink whose two devices each keep at least 100 mV of Vds above Vdsat at the pin's lowest voltage (121 and 108 mV at ss_cold, sweep bench) |
| ibias accuracy | about 0.5 % (one sigma) from branch to branch, as the bench's sink; a less accurate generator adds its own sigma to the off-time almost one for one, because the off-time goes as 1/ibias |
| clk | 20 MHz |
| trip load | one standard-cell input and 20 fF of wire |
| power-up | pd must be 1 while vdd rises and until vdd is in range, because pd is the controller's only reset |

## 4. Electrical characteristics

The table below gives each figure at the three corners that CI runs: tt
(1.8 V, 27 °C), ss_cold (1.62 V, −40 °C, res and cap high) and ff_hot
(1.98 V, 85 °C, res and cap low). Typical is tt. Minimum and maximum are
taken over the three corners and, where a row names them, over 30 mismatch
samples with fixed seeds. The column "range" gives the least and greatest
value over 19 points of the whole specified range (every process corner at
both supply ends and both temperature ends, and passives crossed against
transistors), where that run exists. The view column gives the label that
signoff prints. Every analog figure is labelled "schematic", because
weimod_drv and the wiring between the cells are not drawn yet: the four
drawn cells are simulated from their Magic extractions (capacitance only),
weimod_drv and the kit cells stay SPICE, and the wires between the cells
are estimated loads. The specification asks for the off-time, wake-up and
supply-step rows on the extracted layout, and those wait for the assembled
core (`signoff/pending`). "logic" means that the controller is its routed
netlist in Icarus, and "model" that the figure comes from the real-number
model.

The runs are named by letter:

| run | command | commit |
|-----|---------|--------|
| A | `signoff run signoff/weimod.toml` (SIGNOFF PASS, 2184 s with `make range` running beside it) | c9bed4d (analog cells as at 3b609d5) |
| B | `make range`, first part: `signoff sim signoff/range/weimod_range.toml sweep offtime wake` at 19 points, nominal | 433598d (analog cells as at 3b609d5) |
| C | `make range`, second part: the sweep with 30 mismatch samples at the two lowest-span and two highest-span points | 433598d |
| D | `make datasheet-runs` (sweep over temperature, sweep and wake at the CI corners, 30 offtime samples, noise) | bd2da5d (cells and benches as at 13fe42a) |
| E | `signoff sim signoff/weimod.toml model --corner tt --samples 0`, then the same at ss_cold and ff_hot | 9840835 (cells as at 3b609d5) |

| parameter | condition | min | typ | max | range | limit | view | run |
|-----------|-----------|-----|-----|-----|-------|-------|------|-----|
| off-time at VCTRL 0.15 V | reset release to trip | 153.4 ns | 169.5 ns | 188.3 ns | 150.5 to 189.4 ns | ≤ 220 ns | schematic | A, B |
| off-time at VCTRL 0.15 V, 30 samples | ss_cold | 181.4 ns | | 197.0 ns | | ≤ 220 ns | schematic | A |
| off-time at VCTRL 1.1 V | reset release to trip | 4.26 µs | 4.75 µs | 5.31 µs | 4.24 to 5.33 µs | ≥ 3.5 µs | schematic | A, B |
| off-time at VCTRL 1.1 V, 30 samples | ff_hot | 4.05 µs | | 4.51 µs | | ≥ 3.5 µs | schematic | A |
| off-time sigma/mean at VCTRL 0.15 V | 30 samples at tt, ss_cold and ff_hot | 2.02 % | 2.06 % | 2.37 % | | ≤ 4 % | schematic | A |
| VCTRL span, 400 ns to 2.5 µs | | 67.9 mV | 70.9 mV | 70.9 mV | 51.0 to 94.0 mV | 35 to 130 mV | schematic | A, B |
| VCTRL span, 30 samples | ss_cold | 66.0 mV | | 71.4 mV | 49.0 to 97.1 mV at four points | 35 to 130 mV | schematic | A, C |
| falling sweep steps, missed trips | every corner, and 30 samples at ss_cold | 0 | 0 | 0 | 0 | 0 | schematic | A, B |
| full-diversion VCTRL, V_full | | 0.860 V | 0.887 V | 0.905 V | 0.849 to 0.918 V | | schematic | A, B |
| wake-up, pd release to the first settled off-time | VCTRL 0.15 V, whole circuit | 1.461 µs | 1.462 µs | 1.462 µs | 1.461 to 1.462 µs | ≤ 2 µs | schematic, logic | A, B |
| active supply current | off-time cycles | | 19.0 µA | 20.0 µA | | ≤ 50 µA at tt, ≤ 20 µA at tt (plan) | schematic | A |
| power-down current, ibias sink on | | | 1.60 nA | 2.03 nA | | ≤ 200 nA at ff_hot | schematic | A |
| power-down current, 30 samples | ff_hot | 1.62 nA | | 2.49 nA | | ≤ 200 nA | schematic | A |
| off-time change for a 100 mV supply step | tt, 1 µs off-time | | 0.80 % | | | ≤ 2 % (stretch, met) | schematic | A |
| comparator offset sigma | 30 samples at tt, ss_cold and ff_hot | 7.47 mV | 7.96 mV | 9.13 mV | | ≤ 3 mV at tt (stretch, missed) | schematic | A |
| ramp crossing to trip delay | 3 V/µs ramp | 17.2 ns | 18.0 ns | 19.8 ns | 14.6 to 21.3 ns | budget 20 ns | schematic | A, B |
| smallest saturation margin of the ramp-side pair, 0.05 V to the crossing | VCTRL 0.15 V | 58 mV | 203 mV | 395 mV | −145 to 515 mV | plan: ≥ 0 | schematic | A, B |
| change of the ramp's slope from 0.05 to 0.49 V | VCTRL 0.15 V | −0.95 % | −0.95 % | −0.66 % | −1.05 to 2.05 % | plan: within 2 % | schematic | A, B |
| ibias pin voltage, active | | 0.414 V | 0.704 V | 0.983 V | 0.386 to 0.998 V | | schematic | A, B |
| whole circuit, off-time at VCTRL 0.15 V | gate off to gate on | 155.7 ns | 171.8 ns | 190.7 ns | | ≤ 220 ns | schematic, logic | A |
| whole circuit, off-time at VCTRL 1.1 V | gate off to gate on | 4.26 µs | 4.74 µs | 5.31 µs | | ≥ 3.5 µs | schematic, logic | A |
| whole circuit, VCTRL span | tt, 47 levels | | 72.2 mV | | | 35 to 130 mV | schematic, logic | A |
| off-time jitter at VCTRL 0.15 V, estimate | | 143.6 ps | 150.3 ps | 156.2 ps | | | schematic, .noise | D |
| off-time jitter at VCTRL 1.1 V, estimate | | 2.04 ns | 2.09 ns | 2.18 ns | | | schematic, .noise | D |

The off-time sigma/mean includes the bench's bias sink, whose own spread is
0.56 % of ibias (design notes, 9), and the comparator's offset, which at
7.96 mV is about 1.5 % of the off-time at 0.15 V. The whole-range span runs
from 51.0 mV (ff, 1.98 V, −40 °C) to 94.0 mV (ss, 1.62 V, 85 °C). The delay
misses the plan's 20 ns budget at ss, 1.62 V, 85 °C (21.3 ns) and fs,
1.62 V, 85 °C (20.3 ns), and the ramp-side pair leaves saturation near the
start of the ramp at fs, 1.62 V and 1.98 V, 85 °C and at ff_hot with the
resistors high, where the slope changes by up to 2.05 %. The off-time rows
hold at all of them. These stand in `signoff/pending` (design notes, 34 and
41).

## 5. Typical performance curves

Each curve below is drawn by `scripts/datasheet_plots.py` (`make
datasheet-plots`) from the runs of `make datasheet-runs` at commit bd2da5d,
with the drawn core cells extracted, and names its run at its foot.

Off-time against VCTRL at the three corners, with the charge equation
fitted over each (the floor and the plateau fix C·V_ref/I2 and t_d, and V_T
and V_full are fitted on the steep part):

![Off-time against VCTRL](datasheet_offtime.png)

VCTRL span from 400 ns to 2.5 µs against temperature, at the three process
corners with their supplies and passives:

![Span against temperature](datasheet_span.png)

Wake-up from power-down at VCTRL 0.15 V, tt, whole circuit. pd falls at
0.5 µs. trip stays low while the comparator's bias settles, and the first
off-time starts when the wake-up count ends, 1.46 µs after pd falls.

![Wake-up](datasheet_wake.png)

Spread of the off-time at VCTRL 0.15 V over 30 mismatch samples at tt:

![Spread at 0.15 V](datasheet_spread.png)

## 6. Cycle controller

The controller is `rtl/weimod_ctrl.sv`. An off-time starts at the clock
edge that samples ton_end. gate and rst fall, and the capacitor ramps. When
trip rises, gate and rst rise asynchronously, without waiting for a clock
edge, because a clocked trip would add up to 50 ns of jitter. The on-time
lasts until the next ton_end. Its functions are listed below.

| function | value | behaviour |
|----------|-------|-----------|
| rst hold | 2 clock edges and the synchronised trip at 0 | a new off-time waits for both; a ton_end that arrives during the hold is kept |
| stale ton_end | ton_end sampled while gate is 0, registered at an edge where gate was still 0, or, in the first on-time after a wake-up, registered at the first edge that sees gate at 1 | discarded |
| minimum off-time | 2 clocks (100 ns) | a trip that rises before it is held, and acts at the second edge |
| maximum off-time | 160 clocks (8.0 µs) | gate and rst rise, tmax is set; tmax clears at the edge that starts the next off-time, or on pd |
| wake-up | 28 clocks after the two-flop pd synchroniser, 1.46 µs after pd falls | gate 0, rst 1, ton_end ignored, ready 0; the count's last step waits for the synchronised trip at 0; ready rises and the first off-time starts at the same edge |
| power-down | pd = 1 | gate 0, rst 1, ready 0, tmax 0, forced asynchronously, so a pulse shorter than a clock or a stopped clock still acts, and any pulse restarts the count |

ton_end must come from an on-time timer that registers it on clk and
restarts its count on the rise of gate or at the first clock edge that sees
gate at 1. A count left running by an on-time that pd cut short then sends
its ton_end no later than that edge, where the controller discards it, and
the new on-time's own ton_end follows at a later edge. Such a stale ton_end
can meet gate at 1 only in the first on-time after a wake-up, because the
restart at the start of that on-time ends every earlier count. The table
below gives what a timer that breaks this gets.

| timer | result |
|-------|--------|
| restarts later than the first edge that sees gate at 1, for example behind a synchroniser of its own | the ton_end of an on-time that pd cut can be taken, and the first on-time after the wake-up ends after the rst hold |
| registers ton_end at the first edge of the first on-time after a wake-up, or at an edge where gate is 0 | the ton_end is ignored, and the on-time lasts until the next one |

gate is enabled by a flop that follows ready one edge late, so gate and the
off flop never switch at the same edge. The maximum is 32 % above the
slowest plateau measured at ss_cold with VCTRL at vdd, 6.06 µs in 30
mismatch samples of the extracted core (σ 0.17 µs), so it acts only when the
ramp fails. The wake-up count was sized from transistor runs of the wake
bench with the controller's gate netlist, in which the first off-time after
the count was within 0.04 to 0.12 % of the settled one at tt, ss_cold,
ff_hot and three more points of the range.

The controller is placed and routed by the kit's stock OpenROAD flow on
sky130hd (`flow/run_flow.py`), with the slow (ss, −40 °C, 1.60 V) and fast
(ff, −40 °C, 1.95 V) Liberty, a 5 % derate on both, and a hold margin of
0.2 ns. The results of run A are given below.

| figure | slow | fast | limit |
|--------|------|------|-------|
| worst setup slack | 2.014 ns | 4.072 ns | ≥ 0 |
| worst hold slack | 0.726 ns | 0.196 ns | ≥ 0 |
| detailed-routing DRC and antenna violations | 0 | | 0 |
| trip rise to gate rise, through the clear of off | 3.781 ns | 1.162 ns | ≤ 5 ns |
| trip rise to rst rise | 3.570 ns | 1.140 ns | ≤ 5 ns |
| pd rise to gate fall, latest path | 2.602 ns | 0.833 ns | ≤ 5 ns |
| pd rise to rst rise, latest path | 5.320 ns | 1.632 ns | figure only |

The die is 70 µm by 70 µm. The SDC bounds the paths from trip and pd, and to
gate and rst, at 5 ns, and gives ton_end an input delay of 10 ns and ready
and tmax an output delay of 10 ns. pd forces gate low and rst high through
logic, not through a flop's clear. The slack report leaves the flops'
asynchronous set and clear arcs out, so a second OpenSTA report with those
arcs enabled (`flow/async_delay.tcl`) gives the asynchronous delays in the
table below, each held to the same 5 ns bound except pd to rst, whose latest
path runs through the clear of off and no longer decides when rst rises.

The self-checking controller bench (`benches/ctrl.sv`) runs the controller
with the core model in Icarus, once on the RTL and once on the routed netlist
with the kit's functional cell models. It places trips across the clock phase
(0.2 to 49.8 ns after an edge), pulses pd in an on-time, an off-time and the
wake-up count, stops the clock in power-down and in an off-time, and runs
both guards, the wake-up count and the second review's pd-pulse sequence,
and checks that a ton_end registered before a trip starts no off-time. In
run A it made 627 checks on each view with no failure and no unknown output
after reset from pd asserted. The logic bench ctrlcase places a 30 ns pd
pulse at 80 positions 25 ns apart across the on-time, at modelled off-times
of 180 ns, 199 ns, 400 ns and 4.7 µs, once with a timer that restarts on the
rise of gate and once with one that samples gate on clk. It counted no
on-time cut short with either timer (1920 on-times) in `signoff sim
signoff/weimod.toml ctrlcase --corner tt` at commit 411e09e. There 6 stale
ton_end pulses of the first timer were sampled after gate rose again, and 7
of the second were registered with gate already at 1.

## 7. Model

`model/weimod_core.sv` is a real-number model of weimod_core
(`weimod_core_model`, ports vctrl as a real, pd, rst and trip). From the
release of rst the ramp follows

    C(V_ramp) · dV_ramp/dt = I(V_CTRL, V_ramp)

and trip rises when the ramp crosses vref, after the comparator's delay at
the ramp's slope there. I is a table against VCTRL and the ramp voltage, and
C a table against the ramp voltage. Both are linear between their points,
so the model advances the ramp in closed form from one change of vctrl to
the next, with no time step. The delay is a table against slope, linear in
1/√slope. The ramp starts at the rst edge from the small voltage that the
fall of rst leaves on it. With `PARAMS` empty the model uses typical values,
which `scripts/model_typical.py` writes from the parameter file of the model
bench at tt (`model/weimod_core_tt.params`, from run E). With `PARAMS` naming
a file it reads the parameters that the model bench writes at a corner.

The model bench (`benches/model_run.py`) takes every parameter at its corner
from block runs in which the ramp node is held or driven by a source, so no
run of the core with a free ramp sets a parameter. The block runs
instantiate weimod_core as `spice/weimod_core.spice` defines it, with its
leaf cells and wire loads, and the bench brings the ramp node out as a ninth
pin of a subcircuit that it writes from that file at each run. The
parameters and their block runs are listed below.

| parameter | block run | points |
|-----------|-----------|--------|
| I(V_CTRL, V_ramp) | ramp held by a source, a 20 ns transient from the operating point at each point | VCTRL from 0 V to vdd, 1 mV steps from 0.6 to 1.0 V, at ramp voltages 0 to 0.5 V in 0.1 V steps |
| comparator and driver delay | ramp driven by a source at a fixed slope through 0 V from up to 0.1 V below, VCTRL 0 V, from the ramp crossing 0.5 V to the rise of trip | 0.05 to 6.4 V/µs in steps of 2 |
| C(V_ramp) | the same driven runs: the held ramp's current less the driven ramp's at each ramp voltage, over the slope, fitted through the origin over the eight slopes | 0 to 0.5 V in 0.1 V steps |
| start voltage | ramp held at 0 V through the fall of rst at VCTRL = vdd: the charge into the source less the steady current's, over C at 0 V | 1 run |
| fall of trip | the driven run at 6.4 V/µs, with rst raised 400 ns after the crossing and the ramp driven to 0 V over 1 ns, from the rise of rst to the fall of trip | 1 run |

Near full diversion the charge current settles over microseconds after a
step of VCTRL. For that reason each point of the current table starts from
its own operating point, not from the previous point.

The bench then runs the model in 1 mV steps from 0 V to vdd and compares it
with weimod_core at the same corner. It runs the transistors at the sweep
bench's 96 levels from 0.15 to 1.1 V, and searches them for the VCTRL of
300 ns, 1 µs and 2.5 µs. Each search ends with a run whose off-time lies
within 0.01 % of the target, at most five runs, and the bench reports that
run's VCTRL. It also prints the model's own off-times and span, which the
project's rows hold to the limits of section 4. The results of run E are
given below, and run A gave the same figures.

| figure | tt | ss_cold | ff_hot | limit |
|--------|----|---------|--------|-------|
| VCTRL for 300 ns, model against transistors | 0.401 mV | 0.529 mV | 0.383 mV | ≤ 3 mV |
| VCTRL for 1 µs | 0.054 mV | 0.078 mV | 0.059 mV | ≤ 3 mV |
| VCTRL for 2.5 µs | 0.026 mV | 0.035 mV | 0.033 mV | ≤ 3 mV |
| off-time at 0.15 V | 0.427 % | 0.459 % | 0.443 % | ≤ 5 % |
| off-time at 1.1 V | 0.040 % | 0.114 % | 0.065 % | ≤ 5 % |
| worst off-time error over the 96 levels | 0.43 % at 0.39 V | 0.46 % at 0.47 V | 0.45 % at 0.39 V | ≤ 5 % |
| model's own off-time at 0.15 V | 170.2 ns | 189.2 ns | 154.1 ns | ≤ 220 ns |
| model's own off-time at 1.1 V | 4.75 µs | 5.31 µs | 4.26 µs | ≥ 3.5 µs |
| model's own span from 400 ns to 2.5 µs | 71.9 mV | 68.9 mV | 70.9 mV | 35 to 130 mV |
| falling 1 mV steps of the model | 0 | 0 | 0 | |

At tt the ramp capacitance rises from 2.085 pF at 0 V to 2.105 pF at 0.5 V,
and at each ramp voltage the eight slopes agree within 0.6 %. The current
changes by less than 0.2 % between ramp voltages of 0 and 0.5 V at every
VCTRL of the three corners. The fall of rst leaves −2.22 fC on the held
ramp at tt (−1.07 mV). The model runs long at every corner, by 0.72 ns at
0.15 V and by 1.9 ns at 1.1 V at tt (design notes, 40). The model does not
include the bias settling after a pd release.

## 8. Off-time jitter

ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter below is an estimate from `.noise` at held
operating points (`benches/noise.sp`, `measure/weimod_jitter.py`), run D.
The charge current's noise density is taken with the ramp held at 0.25 V
and integrated over the ramp's time to vref through |H(f)|² = T²·sinc²(πfT).
The comparator's input-referred noise, taken at its trip point with a DC
servo, is integrated up to 1/(2π·t_d), the bandwidth that it has while the
ramp crosses, and divided by the ramp's slope. Both integrals start at
1 kHz, because slower noise is wander that the driver's current loop
corrects. The ramp's slope and time use the capacitor alone, 10 to 12 %
less capacitance than the ramp node holds (the model bench's ramp
capacitance at vref, run A), so the comparator's part reads 10 to 12 % low
and the charge part about 5 % low.

| corner | VCTRL 0.15 V: charge, comparator, total | VCTRL 1.1 V: charge, comparator, total |
|--------|------------------------------------------|-----------------------------------------|
| tt | 144, 44, 150 ps | 1.85, 0.97, 2.09 ns |
| ss_cold | 151, 38, 156 ps | 1.94, 0.65, 2.04 ns |
| ff_hot | 135, 49, 144 ps | 1.76, 1.28, 2.18 ns |

With those shares added back, the jitter stays below 0.1 % of the off-time at
0.15 V and below 0.05 % at 1.1 V.

## 9. Layout

The mirror, steering cell, capacitor and comparator are drawn by one short
Magic Tcl script each (`layout/`), placing the kit's own devices with
`magic::gencell`. The mirror's 9 reference, 30 I1 and 1 I2 units sit in one
array with I2 at its centre, but the reference units lie 3, 4 and 2 over
its rows and dummies stand only at the row ends, so it is not yet a full
common centroid (design review, R13). M1 is split into two units in a row
between dummies. The comparator's lvt pair sits in two rows in common
centroid on a vdd well, and its two resistor loads are interleaved between
dummies. Each drawn cell has its own configuration of kind analog, and each
ended SIGNOFF PASS at commit 3b609d5 with the results below.

| cell | area | DRC | LVS | wiring capacitance | row | tt | ss_cold | ff_hot |
|------|------|-----|-----|--------------------|-----|----|---------|--------|
| weimod_mirror | 4313 µm² | 0 | 56 devices, 10 ports | 690.9 fF | I1/I2, 29.1 to 30.9 | 29.964 | 29.940 | 29.967 |
| weimod_steer | 707 µm² | 0 | 3 devices, 6 ports | 59.0 fF | V_full, ≤ 1.0 V | 0.882 V | 0.901 V | 0.862 V |
| weimod_tcap | 1348 µm² | 0 | 5 devices, 3 ports | 90.3 fF | reset clear, ≤ 20 ns | 8.06 ns | 9.41 ns | 6.75 ns |
| weimod_comp | 5289 µm² | 0 | 54 devices, 8 ports | 315.4 fF | ramp crossing to trip, ≤ 20 ns | 17.61 ns | 18.76 ns | 17.39 ns |

Every figure of the table comes from that cell's own `signoff run` at
commit 3b609d5; the wiring capacitance is the sum of the extracted
capacitors.

![The four drawn cells](layout.png)

## 10. Not verified

The items below were not run or are not covered, and each figure above
should be read with them.

- weimod_drv and the level above the cells are not drawn, so the wire loads
  between blocks are worst-case estimates (ramp 100 fF, cmpout 20 fF, vref
  50 fF). The extraction is capacitance only, with no wire resistance, and
  no density check was run beyond signoff's DRC of each cell.
- The kit's antenna rules are checked on each drawn cell alone (`make
  antenna` at commit c5fd5cd), not on the assembled core. Two nets break
  the metal3 rule there, pd in weimod_mirror (ratio 586.9 against 400) and
  pdb in weimod_comp (1005.6), and are left to the assembled core's pin
  diode and to the mirror's inverter (design notes, 39).
- In the whole-circuit benches the controller is its routed netlist in
  Icarus with 1 ns per flip-flop and no gate delay, so the flip-flops'
  analog behaviour and the real trip-to-gate delay are not simulated there.
  The flow times the asynchronous paths statically (section 6).
- The controller bench does not see a hazard in which gate would be taken
  straight from ready (design review, 18).
- The stale ton_end rule assumes that the user's timer sees each rise of
  gate at the same clock edge as the controller. When gate rises within the
  flops' setup and hold window, the controller can take the rise at an edge
  where a timer that samples gate misses it. If the count of an on-time
  that pd cut runs out at the timer's late restart, that ton_end ends the
  first on-time after the wake-up (section 6).
- Mismatch is not simulated in the drawn cells' own configurations, and
  the whole-range run ran mismatch for the span only, at four points.
- The power-up with pd held low is not simulated; pd must be 1 while vdd
  rises.
- The jitter is an estimate from `.noise`, not a transient noise run.
- The offset stretch row is missed: the comparator's offset sigma is
  7.96 mV at tt (section 4).
- Run D was made before the mirror's buses changed (commits 2bc613c and
  3b609d5) and was not run again, so the curves of section 5 and the
  jitter estimate are those of the earlier mirror wiring.
