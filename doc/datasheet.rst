Torva 1.5 V low-dropout regulator
=================================

Description
-----------

Torva is a 1.5 V low-dropout regulator hard macro on SKY130 for the always-on domain of a
microcontroller. It runs from a 1.7 to 1.95 V battery rail between 0 and 85 C and supplies 0 to
1.1 mA into an external capacitor of 0.47 to 2.2 uF effective with an ESR of 10 to 300 mOhm. A
symmetrical OTA with three current mirrors compares a tap of the output divider with the
platform's 1.2 V reference. It drives the gate of a PMOS pass device (67 fingers of
pfet_01v8_lvt) through a PMOS source follower, which keeps the OTA's high output resistance away
from the pass gate's capacitance. The external capacitor sets the dominant pole. A static RANGE
pin selects eco bias (5.98 uA of quiescent current at tt) or fast bias (23.24 uA at tt), as the
electrical characteristics give them (datasheet, iq), and a static 4-bit trim bus moves the output
in steps of 0.483 to 0.518 % (sign-off, trim_step_min and trim_step_max). The macro contains no
logic.

At no load the pass device can leak more than the divider draws at the fast, hot corners. An
output sink then holds the output. A replica of the follower, with its gate on the OTA output,
detects when the follower cuts off, and its shortfall drives NMOS sinks on VOUT. In regulation
the sink is off, and it also drains the overshoot of a power-up into no load.

Block diagram
-------------

::

     VIN ──┬──────────────┬──────────────────┬───────────────────┐
           │              │                  │                   │
      ┌────┴─────┐  ┌─────┴──────┐   ┌───────┴──────┐   ┌────────┴──────┐
      │torva_bias│  │ torva_ota  │   │ torva_buffer │   │  torva_pass   │
      │ IBIAS    │  │ INN ◄ VREF │OUT│ IN       OUT │GATE│ 67 fingers   │
      │ RANGE    ├──► IOTA   INP ├──►│ IBUF         ├──►│ pfet_01v8_lvt ├──┬── VOUT ── 1 uF + ESR (off chip)
      │          ├─────────────────► │              │   └───────────────┘  │
      └──────────┘  └─────▲──────┘   └──────┬───────┘                      │
                          │                 │ IN, IBUF    ┌────────────┐   │
                          │                 └────────────►│ torva_sink ├───┤
                          │                               └────────────┘   │
                          │ FB     ┌─────────────────────────────┐         │
                          └────────┤ torva_trim  divider, 16 taps├─────────┘
                                   │ 4-level TG tree  TRIM[3:0]  │
                                   └─────────────────────────────┘

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 1.7 to 1.95 V
     - battery rail, source of the pass device
   * - GND
     - ground
     - 0 V
     - ground of every block and every substrate tap
   * - VOUT
     - output
     - 1.5 V
     - regulated output, 0 to 1.1 mA, 0.47 to 2.2 uF effective to GND off chip (1 uF nominal)
   * - SENSE
     - input
     - 1.5 V
     - top of the divider, joined to VOUT at the load
   * - VREF
     - input
     - 1.2 V
     - platform reference, gate load only
   * - IBIAS
     - input
     - 500 nA
     - bias current sunk into the macro
   * - RANGE
     - input
     - 0 or 1.5 V
     - static, high selects fast bias
   * - TRIM[3:0]
     - input
     - 0 or 1.5 V
     - static trim code, code 8 is nominal

The static pins are driven from the domain that VOUT supplies, so their high level is 1.5 V.

SENSE must be joined to VOUT at the load, so that the drop in the output wiring is regulated out.
It carries only the divider's current of about 1 uA. A 30 kOhm resistor inside the macro (five
divider units) joins SENSE to VOUT, so that with SENSE left open the loop stays closed and the
output sits about 2 % high (sign-off, sense_open, below).

Macro outline
-------------

torva_core is 220.505 um wide and 151.950 um high (33,506 um2), with its origin at the lower
left corner. Every pin is a rectangle on the macro's edge, as the LEF abstract gives it, and
li1, met1 and met2 are obstructed over the whole macro, met3 and met4 where the straps run.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 40

   * - Pin
     - Edge
     - Metal
     - Rectangle (um)
   * - VIN
     - bottom
     - met3
     - 201.820, 0.000 to 209.820, 2.000
   * - VOUT
     - bottom
     - met3
     - 158.140, 0.000 to 166.140, 2.000
   * - SENSE
     - bottom
     - met3
     - 141.785, 0.000 to 142.385, 2.000
   * - GND
     - bottom
     - met3
     - 139.345, 0.000 to 141.345, 2.000
   * - VREF
     - left
     - met3
     - 0.000, 66.385 to 2.000, 66.985
   * - TRIM0
     - left
     - met3
     - 0.000, 48.030 to 2.000, 48.630
   * - TRIM1
     - left
     - met3
     - 0.000, 49.330 to 2.000, 49.930
   * - TRIM2
     - left
     - met3
     - 0.000, 50.630 to 2.000, 51.230
   * - TRIM3
     - left
     - met3
     - 0.000, 56.930 to 2.000, 57.530
   * - RANGE
     - top
     - met4
     - 211.515, 149.950 to 212.115, 151.950
   * - IBIAS
     - top
     - met4
     - 213.685, 149.950 to 214.285, 151.950

VIN and VOUT are 8 um wide for the 1.1 mA load current. ``make layout`` writes the macro's GDS and
LEF abstract (build/gds/torva_core.gds and torva_core.lef).

Absolute maximum ratings
------------------------

No absolute maximum ratings are stated. The specification gives none, and the SKY130 PDK as
installed here ships no device voltage ratings beside its models. Every device in the macro is a
1.8 V device (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt) or res_high_po. The macro has been
simulated only within the recommended operating conditions below, except for power-up, where VIN
ramps from 0 V.

Recommended operating conditions
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Input voltage VIN
     - 1.7
     - 1.8
     - 1.95
     - V
   * - Temperature
     - 0
     - 27
     - 85
     - C
   * - Load current
     - 0
     -
     - 1.1
     - mA
   * - Output capacitor, effective at its bias
     - 0.47
     - 1
     - 2.2
     - uF
   * - ESR of the output capacitor
     - 10
     -
     - 300
     - mOhm
   * - Reference VREF
     -
     - 1.2
     -
     - V
   * - Bias current IBIAS
     -
     - 500
     -
     - nA
   * - High level of RANGE and TRIM[3:0]
     -
     - 1.5
     -
     - V

No minimum load is needed. The output capacitor's effective value must include its tolerance and
its loss at the 1.5 V bias.

Electrical characteristics
--------------------------

The three corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, high resistance and
capacitance) and ff_hot (ff, 1.95 V, 85 C, low resistance and capacitance). Typical values are at
tt. Min and max are taken over the three corners and, where the run has samples, over 20 fixed-seed
mismatch samples at each corner. VREF = 1.2 V, IBIAS = 500 nA and code 8 apply unless stated.

Every figure comes from the extracted layouts of the leaf cells (capacitance only), the divider
and trim tree included. The top level is the schematic of torva_core without wiring loads, except
in "macro, ROW", which is the row ROW of ``signoff run signoff/torva_core.toml`` on the whole
macro extracted flat. No figure of this table comes from the model. The run column names the run
that made the figure:

- "sign-off, ROW" is the row ROW of the specification or of the project in ``make signoff``
  (``signoff run signoff/torva.toml``), as its results table in the README gives it. Only the
  worst case of those runs is quoted, in the column that bounds it. "skew, ROW" is the row ROW of
  ``signoff run signoff/torva_skew.toml`` at fs, 85 C, 1.95 V and sf, 0 C, 1.7 V, and "sink, ROW"
  the row of ``signoff run signoff/torva_sink.toml``.
- "datasheet, BENCH" is the testbench BENCH of signoff/datasheet.toml, run by ``make datasheet``
  with ``signoff sim signoff/datasheet.toml BENCH --corner tt,ss_cold,ff_hot -j 1`` and the sweeps
  given in the conditions.

.. list-table::
   :header-rows: 1
   :widths: 24 30 8 8 8 6 16

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Output voltage, untrimmed
     - code 8, 100 uA, eco
     - 1.4983
     - 1.5026
     - 1.5088
     - V
     - datasheet, trim_sweep
   * - Output error, untrimmed, after power-up
     - code 8, 9 uA and 1.1 mA, both speeds
     -
     - 4.00
     - 11.32
     - mV
     - sign-off, function_typical and function_corners
   * - Output spread before trim
     - code 8, 27 C, 1.8 V, mismatch, 3 sigma
     - -1.00
     -
     - +1.31
     - %
     - sign-off, untrimmed_spread
   * - Output error after trim
     - 1.7 to 1.95 V, 9 uA to 1.1 mA, 0 to 85 C, both speeds, mismatch
     -
     -
     - 0.69
     - %
     - sign-off, accuracy_trimmed
   * - Trim step
     - between neighbouring codes, 100 uA, eco
     - 0.483
     -
     - 0.518
     - %
     - sign-off, trim_step_min and trim_step_max
   * - Output at code 0
     - 100 uA, eco
     - 1.4407
     - 1.4448
     - 1.4508
     - V
     - datasheet, trim_sweep
   * - Output at code 15
     - 100 uA, eco
     - 1.5526
     - 1.5571
     - 1.5635
     - V
     - datasheet, trim_sweep
   * - Quiescent current, eco
     - no load, VIN and IBIAS together
     - 5.90
     - 5.98
     - 6.56
     - uA
     - datasheet, iq
   * - Quiescent current, fast
     - no load, VIN and IBIAS together
     - 22.83
     - 23.24
     - 23.24
     - uA
     - datasheet, iq
   * - Output at no load
     - both speeds
     - 1.4991
     - 1.5052
     - 1.5146
     - V
     - datasheet, iq
   * - Output error at no load, settled
     - both speeds
     -
     -
     - 14.6
     - mV
     - sign-off, noload_settled
   * - Output error at no load, settled
     - both speeds, fs, 85 C, 1.95 V
     -
     -
     - 18.6
     - mV
     - skew, noload_settled_skew
   * - Output error 0.9 and 1.9 ms after a power-up into no load
     - VIN from 0 in 50 us, 0.47 and 1 uF, both speeds
     -
     -
     - 14.8
     - mV
     - sign-off, noload_start
   * - Output error 0.9 and 1.9 ms after a power-up into no load
     - as above, fs, 85 C, 1.95 V
     -
     -
     - 20.3
     - mV
     - skew, noload_start_skew
   * - Output with SENSE open
     - 9 uA and 1.1 mA, both speeds
     - 1.525
     - 1.534
     - 1.541
     - V
     - sign-off, sense_open
   * - Output sink current, follower cut off
     - VOUT = 1.5 V, both speeds
     - 23.1
     -
     - 93.2
     - uA
     - sink, sink_on
   * - Output in dropout
     - VIN = 1.7 V, 1.1 mA, both speeds, 0 and 85 C at each corner
     - 1.4954
     -
     -
     - V
     - sign-off, dropout
   * - Output in dropout
     - VIN = 1.7 V, 1.1 mA, both speeds
     - 1.4954
     - 1.4994
     - 1.5035
     - V
     - datasheet, dropout_load
   * - Phase margin
     - 9 uA and 1.1 mA, ESR 10 and 300 mOhm, both speeds
     - 70.5
     -
     -
     - deg
     - sign-off, phase_margin
   * - Phase margin
     - 0.47 and 2.2 uF, 9 uA and 1.1 mA, ESR 10 and 300 mOhm, both speeds
     - 49.5
     -
     -
     - deg
     - sign-off, phase_margin_capacitor
   * - Phase margin
     - 0, 1 and 9 uA, 1 uF, ESR 10 and 300 mOhm, both speeds
     - 87.6
     -
     -
     - deg
     - sign-off, phase_margin_light
   * - Phase margin, whole macro extracted
     - 0.47 and 1 uF, 9 uA and 1.1 mA, ESR 10 and 300 mOhm, both speeds
     - 46.7
     -
     -
     - deg
     - macro, phase_margin_macro
   * - Phase margin
     - 1.1 mA, ESR 100 mOhm, eco
     - 75.0
     - 75.7
     - 77.4
     - deg
     - datasheet, loop
   * - Phase margin
     - 1.1 mA, ESR 100 mOhm, fast
     - 84.4
     - 84.4
     - 89.1
     - deg
     - datasheet, loop
   * - Unity-gain frequency
     - 1.1 mA, ESR 100 mOhm, eco
     - 126
     - 150
     - 150
     - kHz
     - datasheet, loop
   * - Unity-gain frequency
     - 9 uA, ESR 100 mOhm, eco
     - 1.3
     - 2.9
     - 3.0
     - kHz
     - datasheet, loop
   * - Load-step undershoot, fast
     - 9 uA to 1 mA, 1 us edges, ESR 10 and 300 mOhm
     -
     -
     - 3.27
     - mV
     - sign-off, undershoot_fast
   * - Load-step undershoot, eco
     - 9 uA to 1 mA, 1 us edges, ESR 10 and 300 mOhm
     -
     -
     - 4.60
     - mV
     - sign-off, undershoot_eco
   * - Line-step output change
     - VIN 1.7 to 1.95 V and back, 1 us edges, 1.1 mA, both speeds, ESR 10 and 300 mOhm
     -
     -
     - 3.07
     - mV
     - sign-off, line_step
   * - Supply rejection at 1 kHz
     - 1.1 mA, ESR 100 mOhm, eco
     - 37.5
     - 39.2
     - 39.8
     - dB
     - datasheet, supply_rejection
   * - Supply rejection at 1 kHz
     - 1.1 mA, ESR 100 mOhm, fast
     - 29.5
     - 43.0
     - 43.8
     - dB
     - datasheet, supply_rejection
   * - Supply rejection at 100 kHz
     - 1.1 mA, ESR 100 mOhm, eco
     - 38.3
     - 40.0
     - 41.0
     - dB
     - datasheet, supply_rejection
   * - Supply rejection at 100 kHz
     - 1.1 mA, ESR 100 mOhm, fast
     - 35.6
     - 43.5
     - 44.6
     - dB
     - datasheet, supply_rejection
   * - Output noise, 10 Hz to 100 kHz
     - 1.1 mA, eco, .noise
     - 48.1
     - 50.3
     - 55.4
     - uV rms
     - datasheet, noise
   * - Output noise, 10 Hz to 100 kHz
     - 1.1 mA, fast, .noise
     - 29.1
     - 35.5
     - 37.5
     - uV rms
     - datasheet, noise

The sign-off rows of the quiescent current (iq_eco and iq_fast) hold at tt only, where they read
5.98 uA and 23.24 uA. The datasheet's iq run repeats the same testbench at every corner, and the
skew configuration at its two crossings (skew, iq). The second column of currents comes from the
same testbench on a copy of the netlist without the output sink (``signoff sim signoff/torva.toml
iq --corner tt,ss_cold,ff_hot``). At tt and ss_cold the difference is the sink's detector
current, because the sink is off. At ff_hot the pass device leaks more than the divider draws, and
the sink takes the excess. The copy without the sink is out of regulation there (1.7965 V in eco),
with its follower cut off, so the difference at ff_hot holds the follower's current as well as the
sink's.

.. list-table::
   :header-rows: 1
   :widths: 18 8 14 14 12 14

   * - Corner
     - Speed
     - Quiescent current (uA)
     - Without the sink (uA)
     - Difference (uA)
     - Output at no load (V)
   * - tt
     - eco
     - 5.98
     - 5.93
     - 0.06
     - 1.5052
   * - tt
     - fast
     - 23.24
     - 23.11
     - 0.13
     - 1.5019
   * - ss_cold
     - eco
     - 5.90
     - 5.85
     - 0.05
     - 1.5008
   * - ss_cold
     - fast
     - 23.17
     - 23.05
     - 0.12
     - 1.4991
   * - ff_hot
     - eco
     - 6.56
     - 3.53
     - 3.03
     - 1.5146
   * - ff_hot
     - fast
     - 22.83
     - 11.50
     - 11.33
     - 1.5086
   * - fs, 85 C, 1.95 V
     - eco
     - 11.74
     -
     -
     - 1.5186
   * - fs, 85 C, 1.95 V
     - fast
     - 28.70
     -
     -
     - 1.5119
   * - sf, 0 C, 1.7 V
     - eco
     - 6.20
     -
     -
     - 1.4999
   * - sf, 0 C, 1.7 V
     - fast
     - 23.59
     -
     -
     - 1.4986

The quiescent current is the mean current of VIN and IBIAS over the last 0.5 ms of a 1 ms transient
started from the operating point, and the output is read at its end. In every run the output
drifted by less than 1 nA times 1 uF, so the transient held its operating point. Noise
figures are small-signal estimates from .noise, because the devices of ngspice make no noise in a
transient. They include 3.8 to 5.5 uV rms from the 10 kOhm source resistance of the testbench's
VREF, and the reference's own noise is not included. The rest is almost all flicker noise of the
OTA below 1 kHz.

Power-up and bias sequencing
----------------------------

The macro may see VIN before its bias. A clamp (torva_clamp) holds the pass gate and the OTA
output at VIN while no bias current flows, so the pass device stays off and the output carries
only its leakage. The clamp lets go once IBIAS exceeds a threshold of 79 to 186 nA (clamp_release,
tt, ss_cold and ff_hot, on the extracted clamp), and the biased OTA then pulls its output down from
VIN at its own slew. If the bias drops out while VIN stays up, the clamp holds again within some
100 us at ff_hot, and its switches carry only leakage in regulation. The bias must reach its
nominal current within some 10 us of its start: with IBIAS rising over 1 ms the clamp lets go at a
third of the bias, the pass device turns fully on, and the output overshoots beyond 1.6 V at ff_hot
and at fs, 85 C, 1.95 V (bias_late_slow_peak below, pending). The run column reads as in the
electrical characteristics, with typical values from the same runs at tt, and "clamp, ROW" is the
row of ``signoff run signoff/torva_clamp.toml``.

.. list-table::
   :header-rows: 1
   :widths: 34 30 8 8 8 6 16

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Clamp release, IBIAS
     - IBIAS rising at 0.5 nA/us
     - 79.0
     - 118.5
     - 186.0
     - nA
     - clamp, clamp_release
   * - Output before the bias arrives
     - VIN from 0 in 50 us, IBIAS and VREF 250 us later over 10 us, 0.47 and 1 uF, no load and
       9 uA, both speeds
     -
     -
     - 2.6
     - mV
     - sign-off, bias_late_off
   * - Highest output
     - as above
     -
     - 1.512
     - 1.543
     - V
     - sign-off, bias_late_peak
   * - Output error from 1 ms after the bias
     - as above
     -
     - 6.6
     - 14.6
     - mV
     - sign-off, bias_late
   * - Highest output
     - as above, fs, 85 C, 1.95 V
     -
     -
     - 1.550
     - V
     - skew, bias_late_peak_skew
   * - Output error from 1 ms after the bias
     - as above, fs, 85 C, 1.95 V
     -
     -
     - 19.3
     - mV
     - skew, bias_late_skew
   * - Highest output
     - VIN from 0 in 2 us and in 5 ms, the bias with the rail or 6 ms after it, 0.47 uF, no load,
       eco, fs, 85 C, 1.95 V included
     -
     - 1.512
     - 1.555
     - V
     - sign-off and skew, bias_late_rails_peak
   * - Output error from 1 ms after rail and bias
     - as above
     -
     - 6.6
     - 19.7
     - mV
     - sign-off and skew, bias_late_rails
   * - Highest output
     - IBIAS rising over 1 ms, VREF over 10 us, 0.47 uF, no load, eco, fs, 85 C, 1.95 V included
     -
     - 1.554
     - 1.654
     - V
     - sign-off and skew, bias_late_slow_peak (pending)
   * - Highest output
     - IBIAS and VREF out for 3 ms with VIN up, and with VIN sagging 0.95 V for 100 us as they
       leave, 0.47 uF, no load, both speeds, fs, 85 C, 1.95 V included
     -
     - 1.513
     - 1.551
     - V
     - sign-off and skew, bias_drop_peak
   * - Output error from 1 ms after the bias returns
     - as above, fs excluded
     -
     - 6.5
     - 14.6
     - mV
     - sign-off, bias_drop

With the rail up for 6 ms before the bias, the pass device's leakage lifts the output against the
divider to 55 mV at ff_hot and 173 mV at fs, 85 C, 1.95 V, with no load and 0.47 uF (the
unbiased_v figure of the bias_late_rails runs, no row), and the output then starts from there. VREF
may arrive with the bias or before it.

Trim
----

Code k sets VOUT to VREF x 250 / (208 - k), so code 8 gives 1.5 V and every code moves the output
by about 0.5 %. The code is set once in production from one reading of the untrimmed output at
code 8, 27 C, VIN = 1.8 V, 100 uA and eco bias, by ``python3 -m torva.trim READING``, and is then
held. The README's trim section describes the procedure and its errors.

Behavioural model
-----------------

model/torva.va is a continuous Verilog-A model of the macro with the pins of torva_core, SENSE
and the resistor from VOUT to SENSE included, compiled with OpenVAF (``make model``). The README's
model section gives its equations, and model/torva_tt.card holds its typical parameters. Its
parameters are taken at each corner from block simulations of the extracted OTA, buffer, bias
mirror, pass device, output sink and divider, by the model testbenches of signoff/torva.toml
(model and model_noload), which then run the same cases on the model and on the transistors. The
figures below come from those testbenches in the fresh-clone ``.ci/run`` of the README. The
load-step error is that of the larger of the 10 mOhm and 300 mOhm undershoots, the line-step
error that of the larger output move for VIN stepped 0.25 V up and back at 1.1 mA, the no-load
figure the distance between the two settled outputs, and the start-up figure the error of the
peak and of the output at 0.9 ms after a power-up into no load with 0.47 uF, as a multiple of
their allowance (20 % of the transistors' distance from 1.5 V, or 1 mV).

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 16 16 16

   * - Corner
     - Bias
     - Load step error (%)
     - Line step error (%)
     - No load (mV)
     - Start-up (allowances)
   * - tt
     - eco
     - 0.72
     - 8.66
     - 0.05
     - 1.12
   * - tt
     - fast
     - 0.72
     - 1.48
     - 0.04
     - 0.04
   * - ss_cold
     - eco
     - 0.28
     - 7.69
     - 0.06
     - 0.06
   * - ss_cold
     - fast
     - 0.65
     - 2.22
     - 0.22
     - 0.22
   * - ff_hot
     - eco
     - 0.09
     - 9.51
     - 0.23
     - 0.80
   * - ff_hot
     - fast
     - 0.49
     - 3.79
     - 0.37
     - 0.21
   * - fs, 85 C, 1.95 V
     - eco
     -
     -
     - 1.70
     - 1.20
   * - fs, 85 C, 1.95 V
     - fast
     -
     -
     - 0.61
     - 0.70

The limits are 20 % on the load step (model_agreement, the specification's) and, as rows of the
project's own, 20 % on the line step, 3 mV at no load and 1 allowance at start-up. The start-up
row is missed at tt in eco and at fs, 85 C, 1.95 V in eco, where the model's peak is 8.46 mV above
1.5 V against 10.89 mV on the transistors and 38.6 against 50.7 mV, because the model lacks the
large-signal recovery of the OTA's mirrors from the rail. The output at 0.9 ms agrees within
0.7 mV. The fs rows come from signoff/torva_skew.toml, which does not run the load and line steps.
The trim yield document records ``make yield``, which runs the production trim procedure on 1000
model parts at each corner.

Typical characteristics
-----------------------

The curves below are written by ``make datasheet`` (``python3 -m torva.datasheet``), which runs
each testbench of signoff/datasheet.toml through ``signoff sim`` on one core and draws the PNG
files in doc/. Every curve is simulated on the extracted layouts of the leaf cells, at tt, ss_cold
and ff_hot. In the legends, solid lines are eco and
dashed lines fast. The output capacitor has 100 mOhm of ESR unless a curve says otherwise. None
of the curves is read from signoff's spec/values.csv.

Load transient
~~~~~~~~~~~~~~

The load steps from 9 uA to 1 mA and back with 1 us edges (datasheet, load_transient). The output
change is measured from the output at 9 uA before the step. The lowest output equals the loaded
output, so the undershoot is the static load regulation, and the return to the light-load level
after release is set by the slow loop at 9 uA.

.. image:: load_transient_eco.png

.. image:: load_transient_fast.png

Line transient
~~~~~~~~~~~~~~

VIN steps from 1.7 to 1.95 V and back with 1 us edges at 1.1 mA (datasheet, line_transient).

.. image:: line_transient.png

Loop gain
~~~~~~~~~

Loop gain and phase from Tian's two injections at the top of the divider (datasheet, loop, the
sign-off loop testbench). The legend gives each phase margin.

.. image:: loop_gain_9ua.png

.. image:: loop_gain_1ma1.png

Supply rejection
~~~~~~~~~~~~~~~~

Small-signal rejection of VIN at VOUT, 1.1 mA (datasheet, supply_rejection). The rejection is flat
up to the unity-gain frequency, because the pass device's output conductance and the loop gain
share the output pole, and then rises as the output capacitor takes over.

.. image:: supply_rejection.png

Output noise
~~~~~~~~~~~~

Output noise density from .noise at 1.1 mA (datasheet, noise). It is a small-signal estimate,
because ngspice devices are silent in a transient.

.. image:: output_noise.png

Output against trim code
~~~~~~~~~~~~~~~~~~~~~~~~

The output at each of the 16 codes on an untrimmed part at 100 uA in eco (datasheet, trim_sweep),
with the divider's nominal ratio through the 1.2 V reference.

.. image:: trim_codes.png

Dropout
~~~~~~~

The output against load current at VIN = 1.7 V and code 8 (datasheet, dropout_load), from a DC
sweep of the load from 9 uA to 2 mA.

.. image:: dropout.png

Layout
------

The macro and its six leaf cells, written by ``make figures`` from the layout script. Each passes
DRC (the kit's KLayout deck and Magic's full rules) and LVS (``make signoff``, each cell's own
configuration), and the macro's LEF abstract passes signoff's LEF check.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Block
     - Area (um2)
   * - torva_ota
     - 4018
   * - torva_buffer
     - 626
   * - torva_bias
     - 10365
   * - torva_pass
     - 886
   * - torva_sink
     - 2488
   * - torva_trim
     - 6890
   * - torva_core, the macro
     - 33506

.. image:: layout_torva_ota.png

.. image:: layout_torva_buffer.png

.. image:: layout_torva_bias.png

.. image:: layout_torva_pass.png

.. image:: layout_torva_sink.png

.. image:: layout_torva_trim.png

.. image:: layout_torva_core.png
