# Torva

Torva is a 1.5 V low-dropout regulator hard macro for the always-on domain of a microcontroller on
SKY130. It runs from a 1.7 to 1.95 V battery rail between 0 and 85 C, supplies 0 to 1.1 mA into
an external capacitor of 0.47 to 2.2 uF effective (1 uF nominal, ESR 10 to 300 mOhm), and draws
5.98 uA in eco bias at tt. A symmetrical three-current-mirror OTA compares a tap of the output
divider with the 1.2 V platform reference and drives the gate of a PMOS pass device through a PMOS
source follower, which keeps the OTA's high output resistance away from the pass gate's
capacitance. A static RANGE pin selects eco or fast bias, and a static 4-bit trim bus moves the
output in steps of about 0.5 %.

At no load the pass device can leak more than the divider draws, at the fast and hot corners, and
the output would rise. The output sink (torva_sink) holds a replica of the follower, fed like it
from the buffer's bias, with its gate on the OTA output. Once the OTA output rises far enough to
cut the follower off, the replica's current falls below two thirds of its own, and the shortfall
drives eight NMOS sinks on VOUT, which take 23.1 to 93.2 uA when fully on (sink_on, below). In
regulation the sink is off, and its detector draws 0.06 uA in eco and 0.13 uA in fast at tt (the
datasheet's quiescent current table). It also drains the overshoot of a power-up into no load.

Without the bias current the follower has no pull-up and the OTA no tail, so the pass device
would turn fully on and the output would follow VIN. The bias clamp (torva_clamp) holds the OTA
output and the pass gate at VIN through two small PMOS switches until IBIAS flows. Its detect node
is pulled up by six l = 16 um PMOS in series, switched on by the clamp's own release node, and
pulled down by a copy as wide as the bias input diode, so the clamp lets go between 79 and 186 nA
of IBIAS and then turns its pull-up off. Five lvt PMOS with their gates on VIN leak the node up,
so that the clamp powers up holding with a slow rail and holds again when the bias drops out. The biased OTA pulls its output down from VIN at its own
slew, which is a soft start. In regulation the switches carry only leakage.

```
 VIN ──┬──────────────┬──────────────────┬───────────────────┐
       │              │                  │                   │
  ┌────┴─────┐  ┌─────┴──────┐   ┌───────┴──────┐   ┌────────┴──────┐
  │torva_bias│  │ torva_ota  │   │ torva_buffer │   │  torva_pass   │
  │ IBIAS    │  │ INN ◄ VREF │OUT│ IN       OUT │GATE│ 67 fingers   │
  │ RANGE    ├──► IOTA   INP ├──►│ IBUF         ├──►│ pfet_01v8_lvt ├──┬── VOUT ── 1 uF + ESR (off chip)
  │          ├─────────────────► │              │   └───────────────┘  │
  └──────────┘  └─────▲──────┘   └──────┬───────┘                      │
                      │                 │ IN, IBUF    ┌────────────┐   │
                      │                 ├────────────►│ torva_sink ├───┤
                      │                 │ OTA, GATE   └────────────┘   │
                      │                 │ IBIAS ┌─────────────┐        │
                      │                 └──────►│ torva_clamp │        │
                      │                         └─────────────┘        │
                      │ FB     ┌─────────────────────────────┐         │
                      └────────┤ torva_trim  divider, 16 taps├─────────┘
                               │ 4-level TG tree  TRIM[3:0]  │
                               └─────────────────────────────┘
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.7 to 1.95 V | battery rail, source of the pass device |
| GND | ground | 0 V | |
| VOUT | output | 1.5 V | regulated output, 0 to 1.1 mA, 0.47 to 2.2 uF effective to GND off chip (1 uF nominal) |
| SENSE | input | 1.5 V | top of the divider, joined to VOUT at the load |
| VREF | input | 1.2 V | platform reference, gate load only |
| IBIAS | input | 500 nA | bias current sunk into the macro. The macro stays off until it exceeds 79 to 186 nA, and it must reach its nominal current within some 10 us |
| RANGE | input | 0 or 1.5 V | static, high selects fast bias |
| TRIM[3:0] | input | 0 or 1.5 V | static, code 8 is nominal, one code is about 0.5 % of VOUT |

The static pins come from the domain that VOUT supplies, so their high level is 1.5 V. SENSE is
joined to VOUT at the load, so that the drop in the output wiring is regulated out, and carries
only the divider's 1 uA. Inside the macro five divider units (30 kOhm) join SENSE to VOUT, so that
with SENSE left open the output sits about 2 % high rather than at VIN (the sense_open row below).
torva in cells/torva.spice joins the two pins for the testbenches.

## Macro

torva_core is drawn whole by the layout script (layout/torva_layout.py, with one file a cell beside
it) from its leaf cells, with straight straps and no router. The pass device lies along the bottom
edge with 8 um straps to the VIN and VOUT pins, the buffer abuts the OTA and the sink abuts the
buffer, so the OTA output strap is short, the bias mirror runs along the top and the divider sits in
the lower left corner. VIN, VOUT, SENSE and GND are on met3 at the bottom edge, VREF and TRIM0 to
TRIM3 on met3 at the left edge, and IBIAS and RANGE on met4 at the top edge. The macro is 220.505 by
151.950 um (33,506 um2), with its origin at the lower-left corner, and every shape lies inside the
LEF's outline. The datasheet gives every pin's rectangle.

| View | Where | Made by |
|---|---|---|
| GDS | build/gds/torva_core.gds, with every leaf as build/gds/CELL.gds | `make layout` |
| LEF abstract | build/gds/torva_core.lef (the size, each pin on its metal, the rest as obstruction) | `make layout` |
| SPICE | cells/torva.spice (torva_core and torva) with the leaves' cells/CELL.spice | committed |
| Model | build/model/torva.osdi from model/torva.va, with the pins of torva_core | `make model` |
| Typical model card | model/torva_tt.card, the model's parameters at tt, 27 C, 1.8 V | `make card`, committed |
| Schematic symbol | xschem/torva_core.sym, torva_core with its pins in the subcircuit's order | committed |
| Example testbench | xschem/torva_tb.sch, the macro with 1 uF and 0.1 Ohm of ESR, a 1 mA load and the static pins, on its transistors or on the model (section transistors or model of xschem/torva_core.lib) | committed; `make unit` netlists it with `xschem --rcfile xschem/xschemrc` into build/xschem/ and simulates both views at tt |

Neither the GDS nor the LEF is committed, because the layout script builds both in seconds. In
the example testbench the macro's output reads 1.50068 V on its transistors and 1.50064 V on the
model with the typical card (tests/test_xschem.py, an operating point at tt, the transistors from
their schematics).

## Results

Figures from `make signoff` (`signoff run` on every configuration in the Makefile) at the tt,
ss_cold and ff_hot corners of signoff/corners.toml. Every leaf cell, the divider included, is
simulated from its extracted layout (capacitance only), as the layout keys of
signoff/torva_cells.toml select, and signoff's notes name no cell simulated from its SPICE
netlist. The top level of torva_core is its schematic in cells/torva.spice, without wiring loads,
and the drawn macro's own configuration holds the loop with its straps (below). The worst figure
of every corner and condition is given, from `signoff run signoff/torva.toml` in the fresh-clone
`.ci/run` below.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical | at most 22.5 mV | 4.00 mV | tt, eco | met |
| function_corners | at most 22.5 mV | 11.32 mV | ff_hot, eco, start into 9 uA | met |
| accuracy_trimmed | at most 1.5 % | 0.69 % | ss_cold, mismatch sample 7 | met |
| untrimmed_spread (reported) | none | 3 sigma from -1.00 to +1.31 % | | measured |
| iq_eco | at most 10 uA | 5.98 uA | tt | met |
| iq_eco_stretch | at most 6 uA | 5.98 uA | tt | met (stretch) |
| iq_fast | at most 40 uA | 23.2 uA | tt | met |
| dropout | at least 1.47 V | 1.4954 V | ss_cold, fast, 0 C | met |
| phase_margin | at least 45 deg | 70.5 deg | ss_cold, eco, 1.1 mA, 10 mOhm | met |
| undershoot_fast | at most 10 mV | 3.27 mV | ff_hot, 10 mOhm | met |
| undershoot_eco (stretch) | at most 25 mV | 4.60 mV | ff_hot, 10 mOhm | met |
| line_step | at most 6 mV | 3.07 mV | ss_cold, eco, 10 mOhm | met |
| model_agreement | at most 20 % | 0.72 % | tt, fast | met |
| trim_step_max | at most 0.8 % | 0.518 % | ff_hot | met |
| trim_step_min | at least 0.25 % | 0.483 % | ff_hot | met |
| trim_ratio | at most 0.15 % | 0.0047 % | ff_hot | met |
| noload_settled | at most 22.5 mV | 14.6 mV | ff_hot, eco | met |
| noload_start | at most 22.5 mV | 14.8 mV | ff_hot, eco, 0.47 uF | met |
| phase_margin_light | at least 45 deg | 87.6 deg | ff_hot, fast, 1 uA, 10 mOhm | met |
| phase_margin_capacitor | at least 45 deg | 49.5 deg | tt, eco, 1.1 mA, 10 mOhm, 0.47 uF | met |
| sense_open | at most 1.6 V | 1.541 V | ff_hot, eco, 9 uA | met |
| model_line_agreement | at most 20 % | 9.51 % | ff_hot, eco | met |
| model_noload_agreement | at most 3 mV | 0.37 mV | ff_hot, fast | met |
| model_start_agreement | at most 1 | 1.12 | tt, eco | missed, pending |
| bias_late | at most 22.5 mV | 14.62 mV | ff_hot, eco, no load, 1 uF | met |
| bias_late_peak | at most 1.6 V | 1.543 V | ff_hot, eco, 9 uA, 0.47 uF | met |
| bias_late_off | at most 0.1 V | 2.6 mV | ff_hot, eco, no load, 0.47 uF | met |
| bias_late_rails | at most 22.5 mV | 14.63 mV | ff_hot, VIN in 5 ms, the bias 6 ms after | met |
| bias_late_rails_peak | at most 1.6 V | 1.546 V | ff_hot, VIN in 5 ms, the bias 6 ms after | met |
| bias_late_slow_peak | at most 1.6 V | 1.608 V | ff_hot, IBIAS over 1 ms | missed, pending |
| bias_drop_peak | at most 1.6 V | 1.534 V | ff_hot, eco, VIN sagging 0.95 V | met |
| bias_drop | at most 22.5 mV | 14.56 mV | ff_hot, eco, VIN sagging 0.95 V | met |

The power-up testbench starts four times, three times at 1.1 mA and once into 9 uA from the first
instant, and function_corners is worst on the start into 9 uA.

The last nineteen rows are the project's own. trim_step_max, trim_step_min and trim_ratio step all
16 trim codes on the whole regulator and hold each code's output to the divider's nominal ratio,
which is the ratio that the trim procedure uses. noload_settled holds the settled output at no
load at every corner, and noload_start the output 0.9 and 1.9 ms after a power-up into no load
(VIN from 0 in 50 us) with 0.47 and 1 uF. phase_margin_light holds the loop at no load, 1 uA and
9 uA, across the sink's handover, and phase_margin_capacitor at 0.47 and 2.2 uF, both ESR ends,
both speeds, 9 uA and 1.1 mA. sense_open holds the output with SENSE left open at 9 uA and
1.1 mA. The three model rows compare the model with the transistors on the line step, at no load
and at a power-up into no load (the model section below). model_start_agreement is missed on the
power-up's peak and stands in signoff/pending with its attempts in the design failures. The
bias_late rows power up with IBIAS and VREF arriving 250 us after VIN (VIN from 0 in 50 us, the
bias over 10 us), with 0.47 and 1 uF, no load and 9 uA, both speeds: bias_late_off holds the output
before the bias, bias_late_peak the whole start, and bias_late the output from 1 ms after the bias.
bias_late_rails and its peak row run VIN from 0 in 2 us and in 5 ms, with the bias arriving with
the rail or 6 ms after it, in eco with 0.47 uF. bias_late_slow_peak lets IBIAS rise over 1 ms:
the clamp then lets go at a third of the bias, the pass device turns fully on, and the weakly
biased follower lifts the gate back too slowly, so the output overshoots (signoff/pending, with
the attempts in the design failures). bias_drop_peak and bias_drop take IBIAS and VREF away for
3 ms with VIN up, once alone and once with VIN sagging 0.95 V for 100 us, with 0.47 uF and no
load, both speeds. Everything
not built yet or not met is listed in signoff/pending, which CI prints.

The drawn blocks each have a configuration of kind analog with rows on the block alone from its
block testbench, on its extracted layout, one row each and two for the bias mirror. Each passes DRC
(the kit's KLayout deck and Magic's full rules) and LVS, and ends SIGNOFF PASS.
signoff/torva_core.toml lists torva_core alone, so its row simulates the whole macro extracted flat,
straps and every leaf included, and it also checks the LEF abstract.

| Block | Row | Limit | Worst | Area |
|---|---|---|---|---|
| torva_ota | ota_gain | at least 40 dB | 41.3 dB (ss_cold, eco) | 4018 um2 |
| torva_buffer | buffer_pole | at least 0.8 MHz | 1.51 MHz (ff_hot, eco) | 626 um2 |
| torva_bias | bias_iota_spread | at most 2 % | 0.40 % (ss_cold, eco) | 10365 um2 |
| torva_bias | bias_iota_fast | 1.26 to 1.54 uA | 1.402 to 1.415 uA | |
| torva_pass | pass_on | at least 1.43 mA | 1.48 mA (ss_cold) | 886 um2 |
| torva_sink | sink_on | at least 9 uA | 23.1 uA (ss_cold, eco) | 2488 um2 |
| torva_trim | divider_ratio | at most 0.05 % | 0.0021 % (ff_hot) | 6890 um2 |
| torva_clamp | clamp_release | 50 to 250 nA | 79.0 to 186.0 nA (ss_cold to ff_hot) | 2447 um2 |
| torva_core | phase_margin_macro | at least 45 deg | 45.9 deg (tt, eco, 1.1 mA, 10 mOhm, 0.47 uF) | 33506 um2 |

divider_ratio is the worst distance of the feedback ratio at any code from (208 - code) / 250, on
the divider alone from an ideal 1.5 V source. clamp_release is the bias current at which the clamp
lets go of the OTA output and the pass gate, with IBIAS rising at 0.5 nA/us after the rail. phase_margin_macro is the loop testbench on the
extracted macro at 0.47 and 1 uF, ESR 10 and 300 mOhm, both speeds, 9 uA and 1.1 mA. Its margin is
3.6 deg below that of phase_margin_capacitor at the same point, whose netlist leaves out the
top-level wiring and the couplings between leaves. The clamp abuts the sink, with its OTA switch
over the sink's input, so its strap to the OTA output is 6 um of met4, and it cost 0.8 deg.

Each configuration simulates the netlist below, as the run's cells.spice and the netlist column of
its spec/values.csv show it.

| Configuration | Netlist simulated | signoff's label |
|---|---|---|
| signoff/torva.toml, signoff/torva_skew.toml | every leaf from its own extracted layout, the top level of torva_core from cells/torva.spice | configured |
| signoff/torva_CELL.toml for the seven leaves | the block under test from its extracted layout, with the other blocks that its testbench loads it with from theirs | layout |
| signoff/torva_core.toml | torva_core extracted flat by Magic, straps and every leaf included | layout |
| signoff/torva_cl.toml | the capless variant: torva_ota, torva_clamp and torva_trim from their extracted layouts, the new cells from their schematics with wiring estimates, the top level from cells/torva_cl.spice | schematic |

Five faults are planted as patches in tests/faults/, each applied by signoff to a copy of the
project. Swapping the OTA inputs at the top level fails function_typical, and leaving out the diode
strap of one OTA load in the layout script fails LVS of torva_ota. Holding the bias mirror's
reference-leg range switch on, in the schematic and the layout script, runs the OTA at its fast
current in eco, and iq_eco reads 20.49 uA against 10 uA (the faults check of `signoff run
signoff/torva.toml`). Doubling the fast leg of the bias mirror's reference moves the model's
quiescent current and OTA parameters as well, and raises iq_fast from 23.2 to 37.48 uA (`signoff
sim` of the iq testbench at tt on a patched copy), which the specification's 40 uA does not catch.
That miss is listed in signoff/pending, and the bias mirror's own row bias_iota_fast catches the
same slip. Holding the clamp's OTA-output switch off, in the schematic and the layout script,
leaves the pass-gate switch alone against the follower, and the output reaches 435 mV before the
bias arrives at ff_hot in eco with 0.47 uF, against 0.1 V of bias_late_off, while bias_late and
bias_late_peak still pass. Each patch gives the run behind its figures.

The ranges were also crossed outside CI (slow and cold at both supplies, fast and hot at 1.7 V,
passives against transistors, and the skewed corners), as the crossings document records. At fs,
85 C and 1.95 V with high resistors the lvt pass device leaks most against the least divider
current, and at sf and 0 C with low resistors it carries least. Both cases are rows of
signoff/torva_skew.toml, which CI runs. In `signoff run signoff/torva_skew.toml` the settled
output at 9 uA and 1.1 mA is at worst 16.0 mV from 1.5 V (sf, 0 C, 1.7 V, fast), the dropout
output 1.4840 V, the settled output at no load 18.6 mV and the output after a power-up into no
load 20.3 mV (both fs, 85 C, 1.95 V, eco, the latter with 0.47 uF). With the bias late the
output there is at most 1.555 V, and within 19.7 mV of 1.5 V from 1 ms after the bias (VIN from 0
in 2 us, the bias 6 ms after it, eco, 0.47 uF), and with IBIAS rising over 1 ms it peaks at
1.654 V (pending).

The product datasheet in doc/ gives the electrical characteristics at every corner, with the run
that made each figure, and the typical curves, which `make datasheet` draws.

The trim yield document in doc/ records `make yield`, which trims 3000 mismatch samples of the
Verilog-A model with the production procedure and holds them over line, load, temperature and speed.
Every part stayed within 1.5 %, and the worst ended 0.78 % low (model, one `make yield` run).

## Trim

The trim code is set once, in production, from one reading of the untrimmed output at code 8, 27 C,
VIN = 1.8 V, 100 uA and eco bias.

```
python3 -m torva.trim 1.4912
```

prints the code (here 9) or, for a missing, garbled, non-finite or implausible reading (outside
1.3 to 1.7 V), or a part that code 0 or 15 cannot bring within 1.5 %, an error with a non-zero
exit and no code. Code k sets VOUT to VREF x 250 / (208 - k).

## Model

model/torva.va is a continuous Verilog-A model of the whole regulator with the pins of torva_core,
in its order (VIN GND VOUT SENSE VREF IBIAS RANGE TRIM0 TRIM1 TRIM2 TRIM3). `make model` compiles it
with OpenVAF into build/model/torva.osdi, which a deck loads with `pre_osdi` or an `osdi` line in
.spiceinit. Each block is written as its equations, with one parameter set a speed, blended by the
RANGE pin. The resistor from VOUT to SENSE is inside, as in the macro, and the divider hangs on
SENSE, so a testbench joins SENSE to VOUT as torva does.

```
nmodel VIN GND VOUT SENSE VREF IBIAS RANGE TRIM0 TRIM1 TRIM2 TRIM3 torva_model
```

| Block | Equation | Parameters |
|---|---|---|
| OTA | drive t = tanh(gm (vd - vos) / imax), reaching the output through a mirror lag tmirror; output source 0.5 imax (1 + t) from VIN, which leaves saturation as the output nears VIN (vtop), and output sink 0.5 imax (1 - t) to GND; output conductances gout_vin to VIN and gout_gnd to GND, balanced at ubal below the card's supply vsupply; cout to VIN; soft clamps at the output swing | gm, imax, tmirror, vtop, gout_vin, gout_gnd, ubal, vos, cout, swing_top, swing_bottom, vsupply |
| follower | pull-up ipull tanh((VIN - gate) / vdrop) by its current source, and a pull-down ipull exp(gf (gate - VIN + target) / ipull), whose target follows the OTA output (shift, follow, uref). The target holds the pull-up's drop, so the gate settles at the block's own level and stays below VIN when the follower is nearly cut off | ipull, vdrop, gf, shift, follow, uref |
| gate | pass device capacitance cgs to VIN and cgd to VOUT, the follower and wiring cgate to GND | cgs, cgd, cgate |
| pass device | EKV drain current with source and bulk on VIN (subthreshold, saturation and triode), times 1 + lambda abs(vsd) | ispec, vth, slope, lambda |
| sink | isink / (1 + exp((u - utrip) / wtrip)) from VOUT to GND, in the OTA output's distance u below VIN, times tanh(VOUT / vsink) | isink, utrip, wtrip, vsink |
| divider | FB = SENSE (208 - code) / 250 (1 + ratio_error), SENSE / rdivider of load, and rsense from VOUT to SENSE | rdivider, rsense, ratio_error |
| bias clamp | the OTA output and the gate pulled to VIN through rhold while the current into IBIAS is below release_share of ibias_nominal, blended over hold_width by a logistic function | ibias_nominal, release_share, hold_width, rhold |
| supply | a constant VIN current a speed, which with the OTA's output branch (0.5 imax at balance) and the follower's pull-up (ipull), both drawn from VIN above, gives the blocks' own supply current, and the IBIAS pin as a resistor | iq, rbias |

Every parameter comes from block simulations that the model testbench (torva/modelbench.py, the
model and model_noload benches of signoff/torva.toml) runs at the corner that it is given, on the
blocks' extracted netlists. Its decks are plain ngspice decks, benches/model_*.sp, whose .param
lines the testbench sets for each run.

| Parameters | Block simulation |
|---|---|
| ispec, vth, slope, lambda | pass device alone: a gate sweep at the regulating drain voltage and two drain sweeps, fitted in log current (model_pass.sp) |
| shift, follow, uref | follower, pass device and sink swept together (model_follower.sp): the OTA output levels for 9 uA and 1 mA, and the gate at each, where the pull-down meets the pull-up |
| gf, cgs, cgd, cgate | a current injected into the gate at the 1 mA point (model_follower_ac.sp): the conductance, the whole capacitance and the pass device's currents into its source and drain |
| ipull, vdrop, isink, vsink | gate held and swept with the follower cut off (model_pullup.sp), and the sink fully on at 1.5 V and 0.1 V |
| utrip, wtrip | the sink's current in the same sweep as the follower: its half-current point and a twentieth of it |
| gm, vos, ubal, gout_vin, gout_gnd, vtop | OTA with its real loads and its output held at the 9 uA, 1 mA and no-load levels (model_ota.sp): the balance input at each, so the model's static gain between the three is the block's own. The no-load level is where the pass device carries the divider's current and the sink's. The full-load output with VIN and the output stepped 0.25 V together (model_ota_supply.sp) gives the conductance to GND |
| imax, iq, rbias, cout, tmirror | operating points at 150 mV of input each way and balanced, and the open-loop response fitted with two poles (model_ota_ac.sp). iq is the supply current of the bias mirror, OTA and follower at balance, less 0.5 imax and ipull |
| swing_top, swing_bottom | OTA output at 150 mV of input each way (model_swing.sp) |
| rdivider, rsense | the divider at code 8 and the five divider units of the SENSE resistor from an ideal 1.5 V (model_divider.sp) |

The model testbench then runs each case on the model and on the transistors and prints both, with
every extracted parameter.

| Row | Case | Limit | Worst |
|---|---|---|---|
| model_agreement | load step 9 uA to 1 mA, 1 us edges, 10 and 300 mOhm: undershoot | at most 20 % | 0.72 % (tt, eco) |
| model_line_agreement | VIN up 0.25 V and back, 1 us edges, 1.1 mA: the larger output move | at most 20 % | 9.51 % (ff_hot, eco) |
| model_noload_agreement | settled output at no load, code 8 | at most 3 mV | 0.37 mV (ff_hot, fast) |
| model_start_agreement | power-up into no load, VIN from 0 in 50 us, 0.47 uF: the peak and the output at 0.9 ms, each as a distance from 1.5 V, against 20 % of the transistors' or 1 mV, whichever is larger (1 is the limit) | at most 1 | 1.12 (tt, eco), and 1.20 at fs, 85 C, 1.95 V (eco): pending |

The figures come from `signoff sim` of the model and model_noload benches of signoff/torva.toml at
tt, ss_cold and ff_hot, both speeds, and of the model_noload bench of signoff/torva_skew.toml at fs,
85 C, 1.95 V with high resistors (1.70 mV and 1.20 there, both in eco), each on the model and on the
extracted blocks. On the line step the transistors' output follows VIN only through the OTA's output
conductance to GND, which the model now has, and the move is the static line regulation.

With the bias late, the model holds its pass device off as the transistors' clamp does, and
releases at half the nominal bias, where the transistors release at 79 to 186 nA. In the start of
bias_late at tt with 1 uF, no load and eco, the model peaks at 1.5051 V, sits at 8.2 uV before the
bias and ends 5.08 mV from 1.5 V, against 1.5051 V, 6.8 uV and 5.14 mV on the transistors
(`signoff sim` of the model_bias_late bench of signoff/torva.toml, on the typical card, and of the
bias_late bench on the extracted blocks). The model draws its quiescent current with the bias
absent too, and its OTA and sink are not scaled by the bias current.

At no load the model's gate settles below VIN by the pull-up's drop, as the transistors' does: at
ff_hot in eco 22.6 mV, with the OTA output 219 mV below VIN, against 17 and 224 mV on the
transistors, and at fs, 85 C, 1.95 V in eco 13.9 and 138 mV against 14 and 151 mV (operating points
of the model's no-load testbench and of the iq testbench on the extracted blocks).

`make card` writes model/torva_tt.card, the typical card at tt, 27 C, 1.8 V, from the card
testbench of signoff/yield.toml. With it the model draws 6.07 uA at no load in eco and 23.42 uA in
fast (an operating point at tt, 1.8 V, code 8), against 5.98 and 23.24 uA of iq_eco and iq_fast on
the transistors, because the model leaves out the sink's detector and counts the follower's
nominal current. A deck that includes it, sets `osdi build/model/torva.osdi` in
its .spiceinit and instantiates the line above simulates the typical part.

The model still leaves out:

- part of the power-up overshoot's peak, which the model shows up to 23 % lower than the
  transistors in eco (8.46 against 10.89 mV at tt), because it lacks the large-signal recovery of
  the OTA's mirrors from the rail (model_start_agreement is pending). The output 0.9 ms after the
  power-up agrees within 0.7 mV;
- the sink's slow drive node, so the model's sink follows the OTA output at once;
- the couplings through device capacitance other than the pass gate's, and noise;
- any dependence on temperature or supply beyond that of the pass device and of the OTA output's
  conductances, because each parameter set belongs to one corner;
- mismatch, which the trim yield adds to vos and ratio_error itself.

## Capless variant

torva_cl is a second macro for a load on the same die, with no capacitor on the board and no pad
for one. It has torva_core's pins in the same order, the same divider, trim tree and SENSE
resistor, and torva_core's drawn OTA, and it regulates against its own decoupling C_D (100 pF of
nfet_01v8 gate on VOUT) and up to 100 pF of the load's own capacitance. The loop is compensated
inside by pole splitting, with an 11 pF MIM capacitor Cc from VOUT onto the OTA output, which
also carries a falling output onto the pass gate at once. Without the microfarad the output pole
moves with the load, from below 100 kHz at no load to some 10 MHz at 1.1 mA, so the OTA's tail
and the gate's pull-up follow the pass current. Two replica fingers beside the 72 fingers of the
pass array do this. One feeds the OTA's IOTA diode, which the OTA multiplies by four into its
tail, and one is a diode on the pass gate, whose share of the pass current the follower sinks.
The fixed tail is 0.1 uA in eco and 0.4 uA in fast, and a fixed floor of 3 or 17 uA on VOUT holds
the output pole at no load. A 1 pF MIM capacitor from SENSE to FB carries the output past the
divider's own pole near 2.6 MHz.

The capped macro's output sink stays out, because its slow drive node would sit inside the Cc
loop. A leakage replica finger (gate, source and bulk on VIN) is mirrored 100 times onto VOUT
beside the floor, so that the bleed exceeds the pass device's leakage at fs, 85 C, 1.95 V. RANGE
passes through a current-starved inverter into 1 pF, so the bias and the floor change over some
10 us and the loop follows them.

At light load the pass device must move its VSG by n Ut ln(1 mA / 9 uA), 0.19 to 0.28 V, to carry
a load step, and through Cc the output falls by that swing unless the OTA output moves against
Cc faster than the OTA's light-load current can move it. A path proportional to slope
(torva_cl_slope) does this. A 0.88 pF MIM capacitor from VOUT and a 2 pF one from VIN each feed a
complementary common-gate input (an NMOS and a PMOS sharing one idle current), whose diodes are
copied onto the OTA output, some 38 times for the VOUT input and 8 times for the VIN input: a sink
while the slope falls and a source while it rises, with a share of the source into the pass gate
for the load's release, where the follower is cut off. Each output copy must beat a multiple of
the opposite diode before it conducts, so the outputs idle off in regulation, the loop rows see
the path idle, and mismatch moves the slope at which an output starts rather than adding a
current into the OTA output. The path idles at 1.49 uA at tt. The VIN input's threshold lies below
the 0.04 V/us of a 50 us power-up, so it also lifts the gate while the rail rises.

torva_cl reuses torva_core's bias clamp (torva_clamp), which holds the OTA output and the pass
gate at VIN until IBIAS flows. As the clamp lifts the OTA output with VIN, Cc would carry some
0.2 to 0.5 V onto the output, so the leakage bleed also holds VOUT at GND while the bias is absent,
through an NMOS whose detect (one bias unit against the leakage of an lvt PMOS) lets go at a few
nanoamperes of IBIAS, ahead of the clamp. While VIN is still below some 0.4 V no device can
switch, and at 85 C the pass array's leakage carries the output up with VIN, so cl_bias_late_off
is judged from the end of the rail's ramp.

```
 VIN ──┬───────────────┬────────────────┬──────────────────┬──────────────────────┐
       │               │                │                  │                      │
 ┌─────┴───────┐ ┌─────┴──────┐ ┌───────┴───────┐ ┌────────┴─────────┐            │
 │torva_cl_    │ │ torva_ota  │ │torva_cl_buffer│ │  torva_cl_pass   │            │
 │range, _bias │ │ INN ◄ VREF │OUT IN       OUT │GATE 72 fingers   ├──┬── VOUT ── load on the die
 │ IBIAS RANGE ├─► IOTA   INP ├─┬─►             ├─┬►  gate replica   │  │          (0 to 100 pF)
 └─────────────┘ └──▲───▲─────┘ │ └─────────────┘ │   tail replica ──┼──┼──► IOTA
                    │   │       │ Cc 11 pF        │   leak replica ──┼─┐│
                    │   │       └────────||───────┼──────────────────┼─┼┤ C_D 100 pF
                    │   │                         │                  │ ││ (torva_cl_decap)
                    │   │ ┌──────────────────┐    │ share            │ ││
                    │   │ │ torva_cl_slope   ├────┘ onto the OTA too   ││
                    │   │ └──────────────────┘   ┌───────────────────┐ ││
                    │   │                        │ torva_cl_bleed    ◄─┘│
                    │   │                        │ floor, 100 x leak ├──┤
                    │   │ FB                     └───────────────────┘  │
                    │   │  ┌─────────────────────────────┐    SENSE     │
                    └───┴──┤ torva_trim  divider, 16 taps├──────────────┘
                       FB  └─────────────────────────────┘ 1 pF SENSE to FB
```

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.7 to 1.95 V | battery rail, source of the pass device |
| GND | ground | 0 V | |
| VOUT | output | 1.5 V | regulated output, 0 to 1.1 mA, 0 to 100 pF of the load's own capacitance, no capacitor off chip |
| SENSE | input | 1.5 V | top of the divider, joined to VOUT at the load |
| VREF | input | 1.2 V | platform reference, gate load only |
| IBIAS | input | 500 nA | bias current sunk into the macro. The macro stays off until it exceeds 79 to 186 nA |
| RANGE | input | 0 or 1.5 V | static, high selects fast bias, taking effect over some 10 us |
| TRIM[3:0] | input | 0 or 1.5 V | static, code 8 is nominal, one code is about 0.5 % of VOUT |

cells/torva_cl.spice holds torva_cl_core and torva_cl, which joins SENSE to VOUT for the
testbenches. torva_cl_core instantiates torva_cl_open, whose OTA output and follower input are two
pins, so that the loop testbench can open the Miller capacitor's own loop there. The new blocks
are torva_cl_range, torva_cl_bias, torva_cl_buffer, torva_cl_pass, torva_cl_bleed, torva_cl_decap
and torva_cl_slope, one file each in cells/. None of the new cells is drawn yet.

signoff/torva_cl.toml (kind models, the project's own rows, none of them locked) runs the
variant's testbenches, benches/cl_*.sp with benches/fixture_cl.spice, at tt, ss_cold, ff_hot and
fs, 85 C, 1.95 V with high resistors and capacitors. torva_ota, torva_clamp and torva_trim are
simulated from their extracted layouts and the new cells from their schematics with wiring estimates. The
figures below come from `signoff run signoff/torva_cl.toml` and are schematic figures. 20 of its
36 rows are met, and the 16 missed rows stand in signoff/pending with their figures, so the
configuration ends SIGNOFF OPEN. A row named _mismatch runs 20 mismatch samples at the one corner
and condition where its row is worst.

| Row | Condition | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| cl_function | power-up (VIN from 0 in 50 us) into no load, 9 uA and 1.1 mA, 0 and 100 pF, both speeds; output at 0.9 and 1.9 ms | at most 22.5 mV | 16.57 mV | ss_cold, fast | met |
| cl_peak | the same starts, to 1.7 and to 1.95 V | at most 1.6 V | 1.586 V | tt, eco, 1.95 V, no load | met |
| cl_peak_ramp | VIN from 0 in 2, 20 and 200 us, no load and 9 uA, both speeds | at most 1.6 V | 1.612 V | ff_hot, eco, 20 us, no load | missed, pending |
| cl_peak_ramp_mismatch | the 20 us ramp, eco, no load | at most 1.6 V | 1.631 V | ff_hot, sample 7 | missed, pending |
| cl_bias_late | IBIAS and VREF 250 us after VIN (VIN from 0 in 50 us, the bias over 10 us), no load and 9 uA, 0 and 100 pF, both speeds; output from 1 ms after the bias | at most 22.5 mV | 14.37 mV | ff_hot, eco | met |
| cl_bias_late_peak | the same starts | at most 1.6 V | 1.550 V | ff_hot | met |
| cl_bias_late_off | the same starts, from the end of the rail's ramp to the bias | at most 0.1 V | 7.9 mV | fs, 85 C, 1.95 V | met |
| cl_bias_late_rails | VIN from 0 in 2 us and 5 ms, the bias with the rail or 6 ms after the start, no load, 100 pF, eco | at most 22.5 mV | 14.37 mV | ff_hot | met |
| cl_bias_late_rails_peak | the same starts | at most 1.6 V | 1.551 V | ff_hot, 2 us | met |
| cl_bias_late_rails_off | the same rails with the bias 6 ms after the start | at most 0.1 V | 0.339 V | tt, 2 us | missed, pending |
| cl_noload | settled, no load | at most 22.5 mV | 14.37 mV | ff_hot, eco | met |
| cl_iq_eco | no load, tt, from a transient | at most 10 uA | 9.636 uA | tt | met |
| cl_iq_eco_mismatch | the same, 20 mismatch samples | at most 10 uA | 10.070 uA | tt, sample 10 | missed, pending |
| cl_iq_fast | no load, tt, from a transient | at most 40 uA | 31.69 uA | tt | met |
| cl_dropout | 1.7 V, 1.1 mA | at least 1.47 V | 1.4834 V | ss_cold, fast | met |
| cl_phase_margin | broken at SENSE; 0, 9 uA, 100 uA, 1.1 mA; 0 and 100 pF; the worst crossing | at least 45 deg | 46.4 deg | ff_hot, eco, no load, 100 pF | met |
| cl_phase_margin_inner | broken at the follower's input, which opens the Miller loop too | at least 45 deg | 46.7 deg | ff_hot, eco, no load, 100 pF | met |
| cl_undershoot_fast | 9 uA to 1 mA, 1 us edges, no load capacitance | at most 75 mV | 111.9 mV | ff_hot | missed, pending |
| cl_undershoot_fast_mismatch | the same | at most 75 mV | 122.2 mV | ff_hot, sample 7 | missed, pending |
| cl_undershoot_eco | the same | at most 150 mV | 143.9 mV | ff_hot | met |
| cl_undershoot_eco_mismatch | the same | at most 150 mV | 155.4 mV | ff_hot, sample 20 | missed, pending |
| cl_overshoot_fast | 1 mA to 9 uA, 1 us edges | at most 75 mV | 91.6 mV | ff_hot | missed, pending |
| cl_overshoot_fast_mismatch | the same | at most 75 mV | 112.6 mV | ff_hot, sample 18 | missed, pending |
| cl_overshoot_eco | the same | at most 150 mV | 119.1 mV | ff_hot | met |
| cl_overshoot_eco_mismatch | the same | at most 150 mV | 138.2 mV | ff_hot, sample 18 | met |
| cl_undershoot_noload_fast | no load to 1 mA, 1 us edges | at most 75 mV | 123.0 mV | ff_hot | missed, pending |
| cl_undershoot_noload_eco | the same | at most 150 mV | 166.5 mV | ff_hot | missed, pending |
| cl_overshoot_noload_fast | 1 mA to no load | at most 75 mV | 98.5 mV | ff_hot | missed, pending |
| cl_overshoot_noload_eco | the same | at most 150 mV | 136.7 mV | tt | met |
| cl_line_step | VIN 1.7 to 1.95 V and back in 1 us, 1.1 mA | at most 45 mV | 22.2 mV | fs, 85 C, 1.95 V, eco | met |
| cl_line_step_light | the same at no load, 9 uA and 100 uA | at most 45 mV | 70.1 mV | ff_hot, fast, 9 uA | missed, pending |
| cl_line_step_light_mismatch | the same at 9 uA in fast | at most 45 mV | 113.6 mV | ff_hot, sample 1 | missed, pending |
| cl_line_step_slow | the same with 3 and 10 us edges, no load and 9 uA | at most 45 mV | 52.4 mV | tt, eco, no load, 10 us | missed, pending |
| cl_ripple | 100 mV peak to peak of sine on VIN at 0.3, 1 and 2 MHz, 9 uA; the mean output against 1.5 V | at most 22.5 mV | 89.8 mV | fs, 85 C, 1.95 V, eco, 2 MHz | missed, pending |
| cl_range_switch | RANGE both ways, 1 us edge, at no load, 9 uA and 1.1 mA | at most 45 mV | 36.5 mV | tt, no load | met |
| cl_accuracy_trimmed | the trim procedure, then held over line, 9 uA to 1.1 mA and 0 to 85 C, 20 mismatch samples | at most 1.5 % | 1.256 % | ss_cold, sample 5 | met |

At 1.1 mA the ground current (supply current less the load) is 72.4 uA in eco and 93.5 uA in fast
at tt, and up to 116.7 uA at fs, 85 C, 1.95 V in fast, because the OTA's tail, the gate replica
and the follower follow the load. At no load the leakage bleed raises the quiescent current away
from tt, to 14.8 uA in eco at ff_hot and 33.4 uA at fs, 85 C, 1.95 V (the cl_iq testbench of the
run before the slope path, no row). The light-load edges are set by how soon the slope path
reaches its full current: 0.1 to 0.15 us into a 1 us edge, where a behavioural path without lag
gave 58 mV of fast undershoot and one with 50 ns of lag 78 mV. The fast overshoot forms in the
last 0.2 us of the release, and even a lag-free slope path left it at 92 mV. The VIN input's
threshold must lie below the slope of a 50 us power-up, which keeps its pole near 0.45 MHz and
leaves the light-load line step at 50 to 70 mV, and slower line edges inside its dead band. Its
sink and source halves differ, so a steep supply ripple moves the mean output. The design failures
give every attempt, and the design review of the variant names the runs behind each finding.

The supply rejection has no row. `signoff sim signoff/torva_cl.toml cl_supply` prints it at no
load, 9 uA and 1.1 mA in both speeds: at the four corners 12.3 dB at 1 kHz at ss_cold in fast at
1.1 mA (13.7 dB in eco) and 34.7 to 44.6 dB elsewhere, and a largest supply gain of +2.85 dB near
5.5 MHz at ff_hot in eco at 1.1 mA, and +1.03 dB at light load.

## Running

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, KLayout's Python module (in
`$PYTHON_EXE`, or else in python3) for the layout script, Magic and Netgen for the drawn blocks'
checks, OpenVAF for the model, xschem for the example testbench, python3 with its venv module, and
`signoff`, the project's sign-off tool.

Only the last line SIGNOFF PASS of `signoff run` is a sign-off. SIGNOFF OPEN means that every
failure is on the pending list.

Debian's own python3 refuses pip installs, so every make target that runs the project's Python
modules first makes a virtual environment in build/venv (`python3 -m venv`) and installs the
packages that it uses there from PyPI. The Makefile puts build/venv/bin first on PATH, so signoff's
command benches and post scripts, which call python3, run in the same environment, and so do those
in a fault's copy of the project, which inherits that PATH. A testbench run by hand with
`signoff sim` needs the same PATH (`PATH=$PWD/build/venv/bin:$PATH`). On a fresh Debian machine
`.ci/run` installs make and the venv module with apt-get if either is missing.

| Command | What it does |
|---|---|
| `make sim` | installs numpy and scipy, draws the layouts, compiles the model, then runs the regulator's testbenches at tt, printing every figure |
| `make test` | installs numpy, scipy, pytest and matplotlib, runs the unit tests, draws the layouts, compiles the model and runs `signoff run` on every configuration in CONFIGS |
| `make layout` | writes build/gds/CELL.gds for the OTA, buffer, bias mirror, pass device, output sink, divider, bias clamp and the macro torva_core, and build/gds/torva_core.lef |
| `make model` | compiles model/torva.va into build/model/torva.osdi with OpenVAF |
| `make card` | characterises the blocks at tt, 27 C, 1.8 V with the card testbench of signoff/yield.toml and writes the typical model card, model/torva_tt.card |
| `make figures` | redraws the layout pictures of every leaf and of the macro in doc/ |
| `make datasheet` | installs numpy and matplotlib, draws the layouts, runs the datasheet testbenches of signoff/datasheet.toml one at a time at tt, ss_cold and ff_hot, prints their figures and redraws the datasheet curves in doc/ (about 9 minutes on one core) |
| `make yield` | installs numpy and scipy, draws the layouts, builds the model, runs the mismatch spread and the model cards of signoff/yield.toml, then trims and holds 1000 model parts at each of tt, ss_cold and ff_hot and prints the trim yield, the worst part and the code histogram (15 min 24 s on two cores in the run of the trim yield document) |

`make test` is what CI runs (`.ci/run`). On 8 cores a whole `.ci/run` in a fresh clone, with an
empty HOME and Debian's python3 first on PATH, took 28 min 5 s. The rows of signoff/torva.toml took
564 s and its faults 115 s, signoff/torva_skew.toml 87 s, each leaf's configuration and
signoff/torva_core.toml, whose row simulates the flat macro, under 30 s each in their checks, and
signoff/torva_cl.toml, the capless variant, 808 s. signoff/crossings.toml
is not in CONFIGS, because the crossings are run outside CI, by `signoff run
signoff/crossings.toml`, and neither is signoff/datasheet.toml, which holds only the datasheet's
testbenches, nor signoff/yield.toml, which only `make yield` runs.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, torva.spice, the top level, and torva_cl.spice, the capless variant's top level |
| benches/ | ngspice testbenches, one a figure group, and one a block, those of the capless variant named cl_* |
| layout/ | the klayout.db scripts, one a cell, that draw the seven leaf cells, the macro and its LEF abstract, and their shared drawing primitives |
| model/ | the Verilog-A model of the regulator and its typical card |
| xschem/ | the macro's symbol, an example testbench and the library file that selects transistors or model |
| torva/ | the trim procedure, the trim testbench, the loop-gain reader, the model testbench and its parameter extraction, the trim yield sweep and the datasheet script |
| signoff/ | the sign-off configurations, the locked limits and corners, and the pending list |
| tests/ | unit tests, with their own inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet and its curves, the design review table, the design failures, the crossings, the trim yield and the layout pictures |
