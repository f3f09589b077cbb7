Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the
plan, and the cases below were then worked through the circuits as built. Each row names the
testbench or test that covers the case and its figure today. Unless a row says otherwise, figures
come from ``make signoff`` (``signoff run signoff/torva.toml`` and the drawn blocks' own
configurations) with every leaf cell, the divider included, simulated from its extracted layout,
at tt, ss_cold and ff_hot.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with today's figure
   * - Loop polarity. VREF on the OTA's INP and FB on INN is positive feedback, because OUT rises
       with INP and the follower and pass device invert once. At tt the output stays near 0 V after
       power-up, 1.5 V away against 22.5 mV.
     - serious
     - FB drives INP and VREF drives INN in cells/torva.spice. The planted fault
       tests/faults/ota_inputs_swapped.patch swaps them back.
     - powerup, function_typical: 4.00 mV at tt (eco). With the fault the output stays at 20 uV,
       an error of 1500 mV, and the faults check of signoff/torva.toml passes.
   * - Pass device below threshold. A pfet_01v8 pass device at ss_cold, VSG = 0.8 V and
       VSD = 0.2 V carries about 1.6 uA per 10 um, so it needs about 9 mm and its gate capacitance
       and gm pull the eco phase margin to 17 to 37 degrees.
     - serious
     - pfet_01v8_lvt, 67 fingers of 10 um at L = 0.6 um. It carries 1.48 mA at ss, 0 C,
       VSG = 0.8 V, VSD = 0.2 V (pass testbench).
     - loop, phase_margin: 70.5 deg at ss_cold, eco, 1.1 mA, 10 mOhm. dropout: 1.4954 V at ss_cold,
       fast, 0 C.
   * - Pass leakage at ff_hot. An lvt pass device at L = 0.35 um leaks 14 uA at VSG = 0, more than
       the 10 uA that the minimum load and the divider draw, so the output rises at 9 uA.
     - serious
     - L = 0.6 um. The device leaks 1.86 uA at ff, 85 C, VSG = 0, VSD = 0.45 V and 6.1 uA at fs,
       85 C, 1.95 V (pass testbench). At ff_hot, eco and 9 uA its gate sits 88 mV below VIN.
     - powerup, function_corners: 11.32 mV at ff_hot, eco. trim, accuracy_trimmed: 0.69 % at
       ss_cold. regulation_skew in signoff/torva_skew.toml at fs, 85 C, 1.95 V.
   * - OTA input pair in triode at 1.7 V. Standard-threshold PMOS loads sit near 1.0 V of VSG at
       ss_cold, which leaves the pair -0.3 to +0.1 V of VDS, and the line step grows to about
       23 mV.
     - serious
     - The OTA's PMOS loads and mirrors are pfet_01v8_lvt. The pair's drains sit at 1.11 V at
       ss_cold in eco (whole-regulator operating point), against the 0.75 V that the plan assumed.
     - linestep, line_step: 3.07 mV at ss_cold, eco. dropout: 1.4954 V.
   * - Line-step capacitor. A capacitor from VIN to the OTA output adds to the output node's
       capacitance, because VIN is AC ground for the loop. At 100 fF the eco margin falls to
       41 degrees.
     - serious if used
     - Not used. The OTA output follows VIN through the ratio of its output resistances, with a
       long NMOS sink (l = 8.5 um).
     - linestep and loop together: 3.07 mV and 70.5 deg.
   * - Planted fault in a circuit that the model cannot catch. The model takes its parameters from
       the same faulty blocks, so model and transistors move together.
     - serious
     - The fault is a doubled fast leg of the bias mirror's reference, which moves the quiescent
       current and the OTA's parameters on the transistors and on the model. iq_fast misses it,
       because the slip reads 37.48 uA against 40 uA (``signoff sim`` of the iq testbench at tt on a patched copy), so it is a listed miss on the pending list (the
       design failures, Doubled RANGE leg not caught by iq_fast). Circuit fault 3 (below) is the
       one that a row of the specification catches.
     - Faults check of signoff/torva.toml (missed under iq_fast), and of
       signoff/torva_bias.toml (caught by bias_iota_fast, 2.62 uA against at most 1.54 uA).
       model_agreement holds at 0.70 % on the patched copy at tt in fast.
   * - FB floats at power-up. Below a VOUT of about 0.5 V at tt (0.74 V at ss_cold) the tree's
       resistance rises above 1 MOhm (trim testbench). If FB floated above VREF the OTA would hold
       the pass device off.
     - minor
     - The power-up testbench starts a second time with FB charged to VIN, and a third time with FB
       charged and the static pins pulled from VOUT and GND through 1 kOhm. In both, FB falls to
       0.47 to 0.50 V within 100 ns, because the lvt PMOS halves of the tree's switches conduct
       with their gates at 0 V and drain FB into the divider. The hazard does not occur in this
       tree. With those PMOS devices removed in a scratch copy, FB floated well above VREF and the
       output stayed at 0 V, so the start-up of the product rests on them.
     - powerup: the worst of these three starts is 4.00 mV at tt and 11.02 mV at ff_hot.
   * - Quiescent current read low from a ramped transient, because an overshoot drains only
       through the divider.
     - minor
     - The iq transient starts from its operating point and prints the output's drift times 1 uF.
     - iq: drift 0 uA at tt in both speeds.
   * - The trim procedure writes a code that cannot work, for a plausible reading such as 1.40 V.
     - minor
     - An error, and no code, when code 0 or 15 still leaves more than 1.5 %.
     - tests/test_trim.py.
   * - The quiescent-current budget left out the mirrors' reference legs.
     - minor
     - Every leg is counted. The budget is 5.15 uA in eco. In fast the follower now takes 4 uA in
       place of 8 uA, which brings the fast budget to 23.3 uA.
     - iq: 5.98 uA in eco and 23.2 uA in fast at tt, with the eco follower at 1.6 uA and the
       output sink, which drains the power-up overshoot below.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with today's figure
   * - Trimmed accuracy checked in one speed only. A part trimmed in eco can sit below 1.4775 V in
       fast at ss_cold, 1.7 V and 1.1 mA, and no row would see it.
     - serious
     - The trim reading is taken in eco. The trim testbench holds the code over both RANGE levels
       at every line, load and temperature point (24 operating points) and returns the worst.
     - trim, accuracy_trimmed: 0.69 % at ss_cold.
   * - No testbench steps through the 16 trim codes, so two swapped taps (steps of 1.0 % and
       -0.5 %) would pass every row and mis-trim a part that needs code 12 or 13.
     - serious
     - The codes testbench steps all 16 codes on the whole regulator at every corner, and three
       rows of the project's own hold the steps and the ratios.
     - codes, trim_step_max: 0.518 %, trim_step_min: 0.483 %, trim_ratio: 0.0047 %.

Review of the first cut
-----------------------

The first cut was read as a design review would: its netlists, its testbenches and the waveforms
of the load step at ff_hot and the power-up at ss_cold. The repairs below change sizes and bias
ratios only. No branch was added and no block's job changed, so the plan was not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with today's figure
   * - Light-load regime at ff_hot. At 9 uA in eco the OTA output sat at VIN - 0.15 V, where its
       PMOS output source has lost most of its output resistance. The loop gain at 9 uA fell from
       63 dB at tt to 41 dB, FB settled 12.9 mV above VREF, and function_corners read 15.3 mV.
     - serious
     - The follower is l = 1.2 um in place of 0.5 um, which raises its VSG at ff_hot to 0.25 V,
       and its fast current is 4 uA in place of 8 uA, which keeps the OTA output above its sink's
       saturation voltage at ss_cold. The four attempts are in the design failures.
     - loop, dc_gain_db at 9 uA in eco: 58.7 dB at ff_hot against 63.3 dB at tt. function_corners
       11.32 mV (the start into 9 uA), undershoot_fast 3.27 mV.
   * - The load-step undershoot is no droop. In every run the lowest output equals the loaded
       output, so the figure is the static load regulation.
     - minor
     - None in the row. The testbench prints the overshoot above the light-load output before the
       step and the time to return within 1 mV of it after release.
     - loadstep: overshoot at most 0 mV everywhere, recovery at most 43.2 us (ff_hot, eco).
   * - The pins were ideal at 1.5 V from the first instant, so the FB-charged start never showed
       the tree fully off.
     - minor
     - A third power-up start pulls every high pin from VOUT and every low pin to GND through
       1 kOhm, with FB charged. RANGE follows the testbench's speed and code 8 has TRIM3 high.
     - powerup, function_typical and function_corners: the third start gives the same figures as
       the other two (worst 11.02 mV at ff_hot).
   * - The loop reader judged the first unity crossing only. A loop with a resonant peak that
       crosses three times read 88.8 deg at its first crossing and -54.8 deg at its last.
     - minor
     - Every crossing is judged and the smallest margin is reported with its frequency and the
       number of crossings. A sweep that ends above one is refused.
     - tests/test_loopgain.py (known answers at three crossings, worst first and worst last).
       Every loop run today crosses once.
   * - Two tests skipped when ngspice was missing, which passed a check that could not run.
     - minor
     - The skips are gone. Without ngspice those tests fail with a plain message.
     - tests/test_loopgain.py, tests/test_trimbench.py.
   * - The README's test command needed scipy and pytest, which only the CI script installed.
     - minor
     - ``make test`` and ``make sim`` install the Python packages that they use.
     - .ci/run, which calls ``make test`` in a fresh clone with an empty HOME.

Crossings
---------

The block testbenches and the short regulator testbenches were run once at the crossings of the
ranges (signoff/crossings.toml, recorded in the crossings document).

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with today's figure
   * - At fs, 85 C and 1.95 V the lvt pass device leaked 9.1 uA at VSG = 0, nearly all of the
       10 uA that the minimum load and the divider draw. The settled output at 9 uA was 31.1 mV
       from 1.5 V (regulation testbench, from operating points). The power-up testbench read
       only 15.2 mV there, because the loop at 9 uA had a 7 Hz crossover and had not settled
       when it sampled.
     - serious
     - The pass device is L = 0.6 um with 67 fingers in place of L = 0.5 um with 50. It leaks
       6.1 uA there, and the phase margin cost is 4.3 deg (63.5 against 59.2 deg at tt, eco,
       1.1 mA, 10 mOhm, with the pass device still schematic).
     - regulation_skew in signoff/torva_skew.toml: 15.0 mV at fs_85c_1v95 in eco.
   * - At sf and 0 C the pass device carries 0.93 mA at VSG = 0.8 V and VSD = 0.2 V, below the
       1.43 mA that the plan asks for at ss. At 1.7 V in fast the OTA output falls to 0.12 V.
     - minor
     - None. The specification sizes the pass device at the slow corner, and the output still
       holds 1.485 V at 1.1 mA there.
     - dropout_skew in signoff/torva_skew.toml at sf_0c_1v70.
   * - ngspice ties a subcircuit port named GND to global ground, whatever node it is connected
       to, so a meter in series with a block's GND reads nothing and ground resistance is bypassed.
     - minor
     - None. GND is one net at 0 V in the macro, and every testbench measures currents in VIN and
       IBIAS.
     - iq.

Block findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with today's figure
   * - The follower cannot reach the planned 28 uS at 1 uA. It gives 16 uS at tt, and the
       pass-gate pole of the follower driving the 67-finger pass device is 1.05 MHz at ff_hot in
       eco.
     - minor
     - None. The loop keeps 70.5 deg at its worst point at 1 uF and 49.5 deg at 0.47 uF.
     - buffer_pole in signoff/torva_buffer.toml (at least 0.8 MHz): 1.51 MHz at ff_hot in eco,
       with the eco follower at 1.6 uA. loop, phase_margin: 70.5 deg.
   * - With no load at ff_hot the pass device's leakage exceeds the divider current, and the
       output rises.
     - minor
     - The output sink takes the leakage once the follower cuts off (Review of the steps beyond
       the specification, finding 18).
     - iq, noload_settled: 14.6 mV at ff_hot in eco.
   * - At ff_hot in eco the buffer's mirror diode sits at 1.72 V, above the compliance window of
       0.9 to 1.5 V assumed for the bias block's IBUF sink.
     - minor
     - None. The bias testbench sweeps IBUF from 0.95 to 1.80 V, and its current moves by at most
       0.62 %.
     - bias testbench.

Review of the drawn core
------------------------

The drawn core was read as a design review would, by a reviewer with no part in its design. It
read the extracted netlists of the OTA, buffer, bias mirror and pass device, and the waveforms of
the load step, the line step and the power-up at ss_cold and ff_hot (with the gate, OTA output, FB
and supply current saved), and reported only what it could show failing. The runs were
``signoff sim signoff/torva.toml BENCH --corner CORNER`` on the extracted layouts, and copies of
their decks with more nodes saved.

One case failed, and it is the row below. The rest was found sound in those runs. The extracted
capacitance on the OTA output is 13.2 fF and on the pass gate 60 fF to VIN and 34 fF to VOUT, and
the junction areas on the high-impedance nodes equal the schematic's. Every OTA device and the
follower are saturated at 9 uA and 1.1 mA in both speeds at ss_cold and ff_hot. Two points sit near
the edge without missing a row: the OTA sink at ss_cold in fast and 1.1 mA (0.225 V against a vdsat
of 0.186 V, loop gain 46.8 dB), and the follower's current source at ff_hot in fast and 9 uA, which
is in triode. The lowest output of every load step equals the loaded output, and the phase margin
was at least 60.3 deg with one unity crossing in every run, also at 30, 100, 300 and 600 uA. The
review did not cover Iq, dropout, trim, mismatch samples, DRC, LVS, other VIN ramps, RANGE changed
while running, or the 300 mOhm ESR at power-up.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with today's figure
   * - Overshoot at power-up into the minimum load. At ff_hot in eco, code 8 and 10 mOhm, with
       9 uA from the first instant and VIN ramped from 0 in 50 us, the pass device is fully on as
       the output reaches 1.5 V, and the eco follower's 1 uA lifts the pass gate at only about
       0.45 V/us. The output peaked at 1.5301 V and read 1.5233 V at 0.9 ms, an error of 23.3 mV
       against 22.5 mV (32.1 mV at fs, 85 C, 1.95 V). Every power-up start began at 1.1 mA, which
       drained the overshoot.
     - serious
     - Nine eco and eleven fast units in the bias mirror's buffer sink in place of five and
       fifteen, so the eco follower ran at 1.8 uA and the fast one at 4 uA. With the output sink
       the buffer sink has eight eco and twelve fast units (eco follower at 1.6 uA). The attempts
       are in the design failures.
     - powerup, a fourth start into 9 uA with a 0.2 us step ceiling: function_corners 11.32 mV at
       ff_hot in eco. The crossings run read 18.3 mV at fs_85c_1v95 in eco with the follower at
       1.8 uA, and it was not repeated.

Review of the steps beyond the specification
--------------------------------------------

The drawn core, the model and the datasheet were read again after the specification was met, and
the plan's steps beyond it (no minimum load, the capacitor range, the whole macro drawn, the
model's supply path and circuit fault 3) were given, with the specification and the design as
built, to a reviewer with no part in them. Its findings are numbered as in the plan's review. The
figures in the last column come from ``signoff run signoff/torva.toml`` (9.5 min on six workers)
and ``signoff run signoff/torva_skew.toml`` on the extracted blocks, unless the row names another
run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with today's figure
   * - (17) The loop at a derated capacitor. At tt, eco, 1.1 mA and 10 mOhm the margin was
       63 deg at 1 uF but 37.0 deg at 0.47 uF, because the crossing moved to about 335 kHz, near
       the OTA's output pole.
     - serious
     - The OTA's PMOS loads, output source and fold are l = 1.3 um in place of 1.6 um, which
       lowers the OTA's output resistance and moves its pole up (the design failures, Phase margin
       at 0.47 uF).
     - loop, phase_margin_capacitor (0.47 and 2.2 uF, both ESR ends, both speeds, 9 uA and
       1.1 mA): 49.5 deg at tt, eco, 1.1 mA, 10 mOhm, 0.47 uF. phase_margin at 1 uF: 70.5 deg.
   * - (18) No load. The output rose to 1.796 V at ff_hot and 1.94 V at fs, 85 C, 1.95 V with
       high resistors, because the pass device leaks more than the divider draws.
     - serious
     - torva_sink, a sink on VOUT driven from the loop. A replica of the follower detects the
       follower's cut-off, and its shortfall drives eight NMOS sinks.
     - iq, noload_settled: 14.6 mV at ff_hot in eco. noload_settled_skew: 18.6 mV at
       fs_85c_1v95 in eco. sink_on in signoff/torva_sink.toml: 23.1 uA at ss_cold in eco.
   * - (19) The model's supply path. On a line step at tt (eco, 1.1 mA, 100 mOhm) the model moved
       0.24 mV and the transistors 2.34 mV, because the model's OTA output follows VIN exactly.
     - serious
     - The model's OTA output has its conductances to VIN and to GND apart, from an OTA run with
       VIN and the output stepped together, so on a line step it follows VIN only in their ratio.
       At tt the model now moves 2.84 mV in eco against 2.61 mV on the transistors, and 1.78
       against 1.76 mV in fast (model bench).
     - model, model_line_agreement (the line step on model and transistors, at most 20 %): 9.51 %
       at ff_hot in eco.
   * - (20) Circuit fault 2, the doubled fast reference leg, is seen by no locked row
       (37.5 uA against the 40 uA of iq_fast).
     - minor
     - Kept as a listed miss, and circuit fault 3 added, which iq_eco sees.
     - Faults check of signoff/torva.toml: fault 2 missed and listed, fault 3 caught.
   * - (21) The skew corners set no resistor corner, so fs, 85 C, 1.95 V ran typical resistors,
       while a high-resistance divider draws least against the leakage.
     - minor
     - fs_85c_1v95 has high resistors and capacitors, and sf_0c_1v70 low ones, which lowers the
       divider's load at the leaky corner and the pass gate's load at the weak one.
     - noload_settled_skew and noload_start_skew: 18.6 and 20.3 mV at fs_85c_1v95 in eco.
   * - (22) The datasheet's description gave the eco quiescent current as about 5 uA, against
       6.12 uA in its own table.
     - minor
     - Every figure in the datasheet's prose and in the README is taken from their tables and
       names its run.
     - Reading of the datasheet and README.
   * - (23) The model testbench wrote its six characterisation decks from Python strings with
       format fields, where every other testbench is a plain deck.
     - minor
     - The decks are benches/model_*.sp, each with a title line and .param or .csparam lines,
       which torva/modelbench.py sets ahead of the control block. It includes the header and
       netlist through SIGNOFF_HEADER and SIGNOFF_NETLIST.
     - model, model_agreement: 0.69 % in eco and 0.72 % in fast at tt, the same figures as the
       Python decks gave on the same netlists (``signoff sim signoff/torva.toml model --corner tt``
       with each version of the module).
   * - (24) Power-up into no load. At ff_hot in eco with 0.47 uF the output overshot, only the
       divider drained it, and it read 44.6 mV high at 0.9 ms and was still rising.
     - serious
     - The sink drains the overshoot as well as the leakage, because the follower is cut off
       while the output is high. Its drive diode is l = 16 um, so it takes 23 to 93 uA once on
       (the design failures, Sink too weak for the power-up overshoot).
     - noload, noload_start (0.9 and 1.9 ms, 0.47 and 1 uF, both speeds): 14.8 mV at ff_hot,
       eco, 0.47 uF. noload_start_skew: 20.3 mV at fs_85c_1v95, eco, 0.47 uF.
   * - (25) Circuit fault 3 as first written strapped a switch in the netlist alone, so every row
       ran on the drawn bias mirror and only LVS failed.
     - minor
     - The reference leg's range switch has its gate on VIN in the schematic and in the layout
       script (tests/faults/bias_range_switch_on.patch), and the fault builds with
       ``make layout``.
     - Faults check of signoff/torva.toml: iq_eco reads 20.49 uA against 10 uA on the patched
       copy (``signoff sim signoff/torva.toml iq --corner tt``), and the check passes.
   * - (26) Order of work. A macro drawn before the sink would be drawn twice, and a replica pass
       finger away from the pass array matches only in simulation.
     - minor
     - The sink was drawn before the macro, and the macro was drawn once from the final leaves.
       The sink holds no replica of a pass finger, because it senses the follower, so its replica
       sits in its own cell beside the detector.
     - signoff/torva_sink.toml (DRC, LVS, sink_on) and signoff/torva_core.toml.
   * - (27) Top-level wiring once the macro is drawn. 5 to 10 fF more on the OTA output costs 3 to
       5 deg at 0.47 uF.
     - minor
     - The buffer abuts the OTA and the sink abuts the buffer, with the sink mirrored so that its
       input faces the buffer. The OTA output strap is 0.3 um wide and carries 5.4 fF. torva_core
       lost its cw_* estimates, and its own configuration simulates the whole macro extracted
       flat.
     - phase_margin_macro in signoff/torva_core.toml (0.47 and 1 uF, both ESR ends, both speeds,
       9 uA and 1.1 mA): 46.7 deg at tt, eco, 1.1 mA, 10 mOhm, 0.47 uF, against 49.5 deg for
       phase_margin_capacitor at the same point without the top-level wiring.
   * - (28) SENSE left open. FB falls through the lower divider and VOUT goes to VIN.
     - minor
     - Five divider units (30 kOhm) from VOUT to SENSE inside the macro. With SENSE open the
       output sits about 2 % high, and the units track the divider at every resistor corner.
     - sense_open (benches/sense_open.sp): at most 1.541 V at ff_hot, eco, 9 uA, against 1.6 V.
   * - (29) Quiescent current at hot. A leakage bleed would draw 1.5 to 2 times the leakage at
       every load.
     - minor
     - The sink is driven from the loop, so it draws only what the leakage needs at no load. The
       datasheet gives the quiescent current at no load at every corner.
     - Datasheet, iq: 5.98 uA at tt and 6.56 uA at ff_hot in eco, and 11.74 uA at fs, 85 C,
       1.95 V (``signoff run signoff/torva_skew.toml``).

Review of the output sink
-------------------------

The output sink was reviewed before the macro is drawn, by a reviewer with no part in its design,
with the specification and the plan. It read the sink's netlist and layout and ran the regulator's
testbenches and its own copies of them (with a probe in the sink's VOUT lead, a load of 0 added to
the trim testbench, and the corners fs, 85 C, 1.95 V and ff, 85 C, 1.7 V added) on the extracted
blocks, about 190 runs in all, with the sink's drive diode still at l = 8 um. It reported only what
it could show failing. The resized detector was then run again through the rows it touches.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with today's figure
   * - The sink conducts in regulation at fs, 85 C, 1.95 V in eco. The trip lay 158 to 243 mV
       below VIN over 20 mismatch samples (sigma 32.5 mV), because every detector device was of
       minimum width, and at 9 uA the loop holds the OTA output about 207 mV below VIN. The sink
       drew 0.52 uA at 9 uA without mismatch and up to 3.86 uA over 10 samples.
     - medium
     - The detector's mirror units are w = 0.63 um, l = 6 um in place of 0.42 um and 4 um, which
       halves the trip spread. It is not closed, because at that corner the pass device is nearly
       off at 9 uA and the OTA output sits near the trip whatever the spread. A trip moved further
       from VIN drained the power-up overshoot too slowly there (attempts in the design
       failures).
     - Review runs with 20 mismatch samples at fs, 85 C, 1.95 V (outside CI): trip sigma
       15.3 mV, and at 9 uA 15 samples under 1.7 nA and 5 at 0.27 to 0.55 uA. At 30 uA at most
       0.32 nA.
   * - The load-step testbench gives no figure at fs, 85 C, 1.95 V, because the output needs 466 us
       (eco) and 356 us (fast) to return within 1 mV after the release, past the testbench's
       window. The loop's gain at no load there is 45.3 dB in eco.
     - medium
     - None in this cut. The corner lies outside the specification's three, and the undershoot
       itself (6.59 mV in fast and 7.65 mV in eco, from the run's log) is inside both limits. It
       is the light-load regime of the first cut's review, at the leakiest corner.
     - Review run of the load-step testbench at fs_85c_1v95 with a 3 ms window (outside CI).
   * - Accuracy at no load at fs, 85 C, 1.95 V under mismatch. The worst trimmed output over
       10 samples was 1.363 % from 1.5 V (20.4 mV), against 0.82 % at 9 uA and above.
     - medium
     - The tighter trip spread above removes the late-tripping tail that set it. Not run again
       after the resize.
     - Review run of the trim testbench with a load of 0, 10 samples (outside CI).
   * - sink_on missed under mismatch at ss_cold, where the sink is not needed. The least of
       20 samples was 8.26 uA in eco against the row's 9 uA.
     - low
     - The drive diode at l = 16 um doubled the sink current, for the power-up at fs, 85 C.
     - sink_on in signoff/torva_sink.toml: 23.1 uA at ss_cold in eco, without samples.
   * - The current that the macro takes when VOUT is held above its set point was not given.
     - low
     - The datasheet gives the sink's current with the follower cut off, which is what a source
       holding VOUT high draws.
     - Datasheet, output sink current (sink, sink_on).
   * - signoff/pending still listed iq_eco_stretch as missed at 6.12 uA, and the bias mirror's
       comment gave the eco follower 1.8 uA.
     - low
     - The pending row is gone and the comment gives 1.6 uA.
     - iq_eco_stretch: 5.98 uA at tt.

The reviewer found no fault in these runs, on the design with the drive diode at l = 8 um: the
loop across the sink's handover at fs, 85 C, 1.95 V in eco at 0, 2, 4 and 9 uA with 0.47 and 1 uF
(phase margin 89.0 to 90.3 deg, one crossing), the loop at 0.47 uF at 0, 1 and 9 uA at ff_hot and
fs (88.8 to 90.1 deg), load steps from 1.1 mA to 0 and back with 0.47 uF (no ringing, the output
never above its settled no-load level), line steps at no load with 0.47 uF at ff, 85 C, 1.7 V and
fs (at most 3.56 mV), line_step at 0.47 uF and 300 mOhm (1.86 to 3.16 mV), RANGE switched at no
load (no overshoot), power-up into no load with 2.2 uF (0.64 to 17.2 mV), VIN at 1.5 V with VOUT
held at 1.4 to 1.5 V (at most 0.7 nA of sink current), the sink's off current over 20 samples
(at most 1.16 nA), and the trip at tt over 20 samples (401 to 487 mV below VIN, against 697 mV in
regulation at no load). It did not run the whole macro extracted, DRC and LVS of the sink, start-up
or load steps with mismatch, mismatch in fast at fs, the sf, 0 C, 1.7 V corner, trim codes 0 and
15, slow VIN ramps, VOUT above VIN, disturbances on the OTA output or IBUF, or the model.

Top-level wiring of the drawn macro
-----------------------------------

The estimated wire loads of torva_core's schematic were replaced by the extraction of the drawn
macro. The figures below are the sum of every capacitor on each net in ``signoff extract
signoff/torva_core.toml torva_core``, less the leaves' own capacitance on their ports in
``signoff extract signoff/torva.toml`` of the six leaves, so they hold the top-level straps alone.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Net
     - Old estimate (fF)
     - Extracted straps (fF)
     - Whole net in the macro (fF)
   * - fb
     - 5
     - 8.5
     - 26.3
   * - OTA output
     - 5
     - 5.4
     - 20.8
   * - pass gate
     - 20
     - 1.6
     - 121.6
   * - VOUT
     - 50
     - 8.7
     - 171.5

The OTA output and FB came close to their estimates, and the pass gate and VOUT carry much less,
because the pass gate is a drop of about 5 um from the buffer and the VOUT strap runs straight
from the pass device to the pin.

Review of the model's supply path, a fresh machine and the macro's views
------------------------------------------------------------------------

The plan's sections on model fidelity and the capless variant were given, with the specification
and the design as built, to a reviewer with no part in them, who worked by reading and hand
calculation. Findings 30 to 33, 35 and 36 concern the capless variant, and the review of its
first cut below gives the run that covers each. The landed sink, capacitor range and drawn macro were
read again with a fresh-clone ``.ci/run``. The figures in the last column come from the runs that
each row names.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with today's figure
   * - (34) The model's gate has no ceiling at VIN. With the gate a level shift above the OTA
       output and the output free up to 50 mV below VIN, the gate can settle 0.2 to 0.3 V above
       VIN at no load, the leakage falls by about e^-5, and the model holds no load for the wrong
       reason, with no sink current in its Iq.
     - serious
     - The follower is a pull-up current source beside an exponential pull-down, about a target
       that holds the pull-up's drop, so the gate settles where the block's own does and stays
       below VIN. The sink trips on the OTA output's distance below VIN, fitted to the block. At
       no load in eco the model's gate sits 22.6 mV below VIN at ff_hot (17 mV on the
       transistors) and 13.9 mV below at fs, 85 C, 1.95 V (14 mV).
     - model_noload, model_noload_agreement: 0.37 mV at ff_hot in fast, and
       model_noload_agreement_skew 1.70 mV at fs_85c_1v95 in eco, against 3 mV.
       model_start_agreement misses on the power-up's peak (1.12 at tt in eco and 1.20 at
       fs_85c_1v95 in eco, against 1) and is listed in signoff/pending.
   * - (37) The model comparisons named no tolerance, so they could not fail.
     - minor
     - Three rows of the project's own hold them: 20 % on the line step, 20 % or 1 mV on the
       power-up into no load, and 3 mV at no load, at tt, ss_cold and ff_hot in both speeds, and
       the no-load and power-up rows at fs_85c_1v95 too.
     - model and model_noload benches of signoff/torva.toml and signoff/torva_skew.toml.
   * - (38) A fresh machine whose python3 is the system's own (Debian 13, externally managed).
       ``.ci/run`` with the standard PATH (no pyenv shims) stopped at its first pip install with
       "externally-managed-environment", so neither ``make sim`` nor ``make test`` set itself up.
     - serious
     - Every make target that runs the project's Python makes build/venv with the system's
       python3 and puts its bin/ first on PATH, which signoff's command benches, post scripts and
       fault copies inherit. ``.ci/run`` installs make and the venv module with apt-get when
       either is missing. ``make sim`` and ``make yield`` also install scipy, which the model
       testbench's fit imports and which only pyenv's python3 had.
     - ``.ci/run`` on a fresh clone with the locked files beside it, an empty HOME and the standard PATH,
       so that Debian's python3 3.13 made the environment: green in 11 min 13 s on 8 cores.
   * - (39) The README's table of configurations ran into the next paragraph with no blank line
       and rendered as one broken table, and the crossings were said to be run once by hand.
     - minor
     - A blank line after the table, and the crossings named by their command,
       ``signoff run signoff/crossings.toml``, run outside CI.
     - Reading of the README.
   * - (40) The layout script was 1,177 lines in one file (the divider alone 327) where the
       netlists hold one block a file, so a change to the OTA's drawing meant reading the
       divider's.
     - minor
     - One file a cell under layout/, the macro and its LEF in one file, and the shared drawing
       primitives in one module, with ``make layout`` still the one command. A KLayout XOR of
       every cell's GDS from the old script and the new found no difference on any layer, and the
       files were byte-identical. The planted faults' layout hunks were moved onto the new files.
     - tests/test_layout.py rebuilds every cell and compares it, layer by layer, with committed
       fingerprints of its merged geometry and labels (tests/cases/layout/, written by the script
       beside them), and names each cell and layer that moves. It is not an XOR of two GDS files,
       because no GDS is committed.
   * - (41) The trim testbench and the trim yield sweep wrote their ngspice decks from Python
       strings.
     - minor
     - benches/trim.sp is a plain deck whose held code the command bench sets by .csparam lines,
       and which loops over line, load, temperature and speed itself. The trim yield sweep's deck is benches/yield.sp, which includes a file of parts that the sweep writes into its run folder, and gave the same outputs as the old deck on the same card and parts.
     - ``signoff sim signoff/torva.toml trim --corner tt --samples 3`` printed the same figures
       before and after (accuracy_trimmed 0.589 %, untrimmed -0.303 %). tests/test_trimbench.py
       checks that the deck holds the points that the bench names. ``make yield`` on the new model: 3000 of 3000 parts within 1.5 %, the worst 0.779 % low (the trim yield document).
   * - (42) The macro's GDS spanned x = -0.3 to 220.505 um while the LEF's SIZE was 221.505 um
       from an origin at 0, so the TRIM and VREF straps and their obstructions stood 0.3 um
       outside the abstract and the last micron was empty. The README and datasheet gave two
       areas (33,658 and 33,551 um2).
     - serious for an integrator
     - The left-edge straps end at x = 0 and the outline ends at the rightmost leaf, so the macro
       is 220.505 by 151.950 um (33,506 um2), the one area that the README, the datasheet and
       signoff give. The layout script refuses a macro whose drawing differs from its outline.
       The right edge now has no margin: the substrate ring's implant reaches the outline and its
       met1 stands 0.125 um inside.
     - tests/test_layout.py (the GDS's bounding box equals the LEF's ORIGIN and SIZE, and every
       LEF shape lies inside it). ``signoff run signoff/torva_core.toml``: LEF, DRC and LVS pass,
       33,506 um2, phase_margin_macro 46.7 deg.
   * - (43) Stale figures. The README gave the sink detector's fast current as 0.14 uA against
       0.13 uA in the datasheet's table, the CI and ``make yield`` times of an earlier run, one
       row for the bias mirror's configuration (it has two), ``make sim`` as printing every
       figure while it left out the no-load and SENSE-open testbenches, and model figures in the
       fault patches with no run named.
     - minor
     - Each figure is taken from its table or its run, which is named beside it. ``make sim``
       runs the no-load and SENSE-open testbenches as well.
     - Reading of the README, the datasheet and the fault patches.

Review of the capless variant's first cut
-----------------------------------------

torva_cl was given, once it regulated at tt, to a reviewer with no part in it, with the
specification, the plan's section on the capless variant, findings 30 to 36 above and the design
as built. The reviewer ran the variant's testbenches at the four corners of signoff/torva_cl.toml
and fourteen scratch decks of its own, on the schematics, and did not run the extracted layout,
mismatch on the load, line and range steps, the trim at fs_85c_1v95, a late VREF, overload or
noise. The design then changed as the third column says. The last column gives the figures of
``signoff run signoff/torva_cl.toml`` on the design as it stands (5 min 58 s on 8 cores), on the
schematics of the new cells and the extracted layouts of torva_ota and torva_trim.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with today's figure
   * - (30) Power-up into no load: the OTA's floor-limited tail moves Cc too slowly once FB
       crosses VREF, and the output follows VIN.
     - serious
     - The tail follows a replica of the pass current, which is large while the gate is low, and
       the eco floor of 3 uA drains the charge that the OTA output pushes through Cc. The slew
       boost pulls the pass gate up (7 uA) instead of driving the OTA output, because a source
       onto the OTA output lands on VOUT through Cc and latched (the design failures).
     - cl_peak: 1.596 V at tt, eco, to 1.95 V, against 1.6 V. The load-step half of the finding
       is not answered: cl_undershoot_fast 148.3 mV at ff_hot against 75 mV, pending.
   * - (31) The Miller Cc encloses the pass-gate pole, a lightly damped inner loop at 1.1 mA and
       no load capacitance.
     - serious
     - A gate replica of w = 8 um (a diode on the gate) and a follower of four units of w = 10 um
       keep the gate pole above the output pole. torva_cl_open brings the OTA output and the
       follower's input out as two pins, so that the loop testbench opens the inner loop too.
     - cl_phase_margin_inner (cl_loop_inner, opened at the follower's input): 46.5 deg at
       ff_hot, eco, no load, 100 pF, and 47.4 deg at 1.1 mA there.
   * - (32) The capless line step at 1.1 mA is about (dVIN/dt) / (2 pi f_u).
     - serious
     - The tail replica gives a crossing of 2.6 MHz at 1.1 mA.
     - cl_line_step: 29.5 mV at ss_cold, fast, against 45 mV. At light load the finding holds
       (finding 47 below).
   * - (33) torva_sink inside the capless loop.
     - serious
     - No loop-driven sink: a leakage replica finger mirrored 1:100 onto VOUT, and the fixed
       floor.
     - cl_noload: 14.3 mV at ff_hot and 13.3 mV at fs_85c_1v95, both eco. cl_phase_margin at
       fs_85c_1v95: 55.3 deg at worst.
   * - (35) A nulling resistor flattens the loop at 1.1 mA.
     - minor
     - None is used. The right-half-plane zero sits about ten times above the crossing at no load.
     - cl_phase_margin and cl_phase_margin_inner, which include it.
   * - (36) RANGE switched at light load moves the follower's VSG, which Cc carries to VOUT.
     - minor
     - Found serious in the review (44). RANGE passes through torva_cl_range, a current-starved
       inverter into 1 pF, so the bias and the floor change over some 10 us.
     - cl_range_switch, extended to no load: 36.5 mV at tt, no load, against 45 mV.
   * - (44) RANGE switched at 9 uA moved the output 275 mV at tt and 296 mV at ff_hot. The floor's
       14 uA switched onto VOUT within the edge, and the boost's sink onto the OTA output then
       overshot the gate.
     - serious
     - The current-starved inverter above, and the boost's sink removed. No load was added to the
       row.
     - cl_range_switch: 36.5 mV at worst.
   * - (45) The inner Miller loop, opened at the follower's input: 36.1 deg at ff_hot, eco,
       1.1 mA, 100 pF, and a 5 % step at 1.1 mA rang back 30 %. The break at SENSE read 53 deg.
     - serious
     - As finding 31.
     - cl_phase_margin_inner: 46.5 deg.
   * - (46) Load steps missed at every corner (undershoot in fast 113 to 141 mV, in eco 171 to
       200 mV, overshoot in fast 88 to 97 mV), and the load testbench's 50 ns step read the
       undershoot 13 mV low.
     - serious
     - The testbench steps at 10 ns. Four attempts on the undershoot and six on the overshoot
       are in the design failures. The undershoot is set by the pass device's VSG swing through
       Cc within the first 0.25 us, before a comparator can act.
     - With the comparator (the run of that time): cl_undershoot_fast 148.3 mV, cl_undershoot_eco
       218.4 mV, cl_overshoot_fast 81.9 mV. Today, with the slope path, finding 57 below.
   * - (47) The line step at no load and 9 uA moved 164 to 204 mV, at 100 uA 57 to 128 mV, with the
       boost's sink overshooting on the falling edge.
     - serious
     - The boost's sink is removed, and a row holds the light loads. The falling edge still lands
       on the pass device's VSG, which the OTA's light-load current cannot move in time.
     - cl_line_step_light: 206.0 mV at ss_cold, eco, 9 uA with the comparator, 70.1 mV today
       (finding 65 below).
   * - (48) The boost's dead band under mismatch: its centre spread 8.3 mV (sigma), one sample's
       band was 1.8 mV wide, one closed-loop sample drew 9.78 uA with the pull-up on, and a
       band moved 22 to 25 mV limit-cycled at no load.
     - serious
     - An input pair of w = 4 um, l = 2 um and loads of w = 2 um, l = 4 um. A row holds the
       band with mismatch.
     - cl_boost_band read 16.3 mV at worst over 20 samples at tt. The comparator and its row
       are gone (finding 58 below).
   * - (49) The power-up peak was 1.6077 V at tt to 1.95 V, a supply that no corner ran, and it
       rises with faster rail ramps (1.73 V at 20 us, 1.79 V at 10 us, tt, 1.95 V).
     - serious at 1.95 V, minor for the ramp
     - cl_peak runs to 1.7 and 1.95 V at every corner. The 50 us ramp is the condition of the
       rows, and faster ramps were not run again.
     - cl_peak: 1.586 V today, and cl_peak_ramp holds the faster ramps (finding 60 below).
   * - (50) Trimmed accuracy at ss_cold 1.80 %, at the edge of dropout (0 C, 1.7 V, 1.1 mA).
     - serious
     - 72 pass fingers and the wider follower.
     - cl_accuracy_trimmed: 1.256 % at ss_cold today.
   * - (51) No-load margin in eco with 100 pF 43.6 deg at tt and ff_hot, and the design failures
       still gave 49.7 deg.
     - serious
     - Cc 11 pF, an eco floor of 3 uA and the leakage mirror at 1:100. The design failures give
       the history.
     - cl_phase_margin: 46.2 deg at ff_hot.
   * - (52) Quiescent current away from tt: 13.3 uA in eco at ff_hot, 31.6 and 56.6 uA at fs, 85 C,
       1.95 V, mostly the leakage bleed.
     - minor
     - A mirror of 1:70 left the output 15 mV high at fs and cost the no-load margin 2 deg, so
       1:100 stays. The figures are given with the variant's results.
     - cl_iq at every corner: 14.8 uA at ff_hot and 33.4 uA at fs_85c_1v95 in eco.
   * - (53) Ground current at 1.1 mA 67 to 112 uA, against the plan's 2 % of the load.
     - minor
     - Given with the variant's results.
     - cl_iq (ground_ua): 72.4 uA at tt in eco.
   * - (54) The boost testbench timed its pull-up to 20 uA, which it never reaches, so the run
       was void.
     - minor
     - It times the rise to 5 uA.
     - cl_boost: runs at every corner.
   * - (55) With IBIAS arriving 200 us after the rail, VOUT sat near 1.72 V until the bias came.
     - minor
     - Answered later by the bias clamp (finding 61 in the section on the bias clamp below).
     - cl_bias_late_off: 7.9 mV before the bias at worst (fs_85c_1v95).
   * - (56) cl_function at ss_cold in fast was 22.38 mV against 22.5 mV, mostly load regulation.
     - minor
     - None needed beyond the wider follower and the 72 fingers.
     - cl_function: 16.6 mV at ss_cold, fast.

The reviewer found no problem with the static pins driven from VOUT at power-up (1.591 V in eco
and 1.536 V in fast at tt). A stimulus that forced FB high charged VOUT through the divider and
was not taken as a finding.

The bias clamp
--------------

The plan's section on holding both macros off until their bias arrives was reviewed with the
specification before design work (findings 59 to 69 of that review, of which the rows below are
those on the bias). The clamp as built was then given to a reviewer with no part in it, with the
specification, that section and those findings. The reviewer ran the bias_late, iq and clamp
testbenches and some forty scratch decks of its own on the extracted leaves (bias drop-outs and
brown-outs, slow bias ramps, an idle bias block's leakage, VREF before and after IBIAS, the clamp
testbench at the crossings and 12 mismatch seeds), and did not run noise, the load and line steps
with the clamp, fast mode or 1 uF in the drop-out cases, or mismatch on the whole macro. Its
findings are R1 to R5. The last column gives ``signoff sim`` of the bias_late and bias_drop
testbenches of signoff/torva.toml and signoff/torva_skew.toml and ``signoff run
signoff/torva_clamp.toml`` and ``signoff/torva_core.toml`` on the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with today's figure
   * - (59) With IBIAS arriving 250 us after VIN (VIN from 0 in 50 us, 9 uA, 1 uF) the follower
       has no pull-up and the OTA no tail, the pass device is fully on and VOUT follows VIN, to
       1.800 V at tt and 1.950 V at ff_hot, still 1.768 and 1.913 V 850 us after the bias came.
     - serious
     - torva_clamp holds the OTA output and the pass gate at VIN through two PMOS switches until
       IBIAS flows, and the biased OTA then pulls its output down.
     - bias_late_off: 2.6 mV before the bias, bias_late_peak: 1.543 V, bias_late: 14.6 mV from
       1 ms after the bias (ff_hot, eco, 0.47 uF). At fs, 85 C, 1.95 V: 8.5 mV, 1.550 V and
       19.3 mV.
   * - (61) torva_cl regulates without the bias from its tail replica, but with VREF present and
       the bias late its power-up into no load peaked at 1.725 V at tt.
     - serious
     - torva_cl reuses torva_clamp on its OTA output and pass gate. The clamp alone left 0.51 V
       on the output at tt, because Cc carries the OTA output's rise onto C_D, so torva_cl_bleed
       also holds VOUT at GND until the bias flows (design failures).
     - cl_bias_late_off: 7.9 mV at fs_85c_1v95, cl_bias_late_peak: 1.5525 V at ff_hot,
       cl_bias_late: 14.3 mV at ff_hot, on the schematics of the new cells.
   * - (63) A clamp on the pass gate alone fights the follower, whose input sits low without
       the bias, and at release the follower drops the gate in nanoseconds.
     - serious
     - One detect node drives both switches. The planted fault
       tests/faults/clamp_ota_switch_off.patch holds the OTA-output switch off.
     - bias_late_off: with the fault the output reaches 435 mV before the bias at ff_hot (eco,
       0.47 uF) against 0.1 V, and the faults check of signoff/torva.toml passes.
   * - (67) The clamp changes a drawn cell, so LVS fails and the extracted macro has no clamp
       unless the changed cell and torva_core are drawn again.
     - serious
     - The clamp is a new drawn leaf, torva_clamp, placed in torva_core on top of the sink with
       its OTA switch over the sink's input. The macro keeps its outline.
     - signoff/torva_clamp.toml and signoff/torva_core.toml: DRC and LVS clean, SIGNOFF PASS.
       phase_margin_macro 45.9 deg (was 46.7 deg).
   * - (69) A pull-down with its gate on VIN carries microamperes and would never release.
     - minor
     - The detect node is pulled up by six l = 16 um PMOS in series, on only while the clamp
       holds (some 100 nA), and pulled down by a copy as wide as the bias input diode, so the
       release follows a ratio of strong-inversion currents.
     - clamp_release: 79.0 to 186.0 nA at ss_cold, tt and ff_hot (limits 50 and 250 nA).
       iq_eco_stretch 5.98 uA at tt.
   * - (own) With VIN from 0 in 5 ms and the bias 6 ms after the start, the latch powered up
       open at ff_hot and fs, 85 C, 1.95 V, and the output went to VIN.
     - serious
     - lvt PMOS with their gates on VIN leak the node up while the latch is off. The design
       failures give the case.
     - bias_late_rails_peak: 1.546 V at ff_hot and 1.555 V at fs, 85 C, 1.95 V. bias_late_rails:
       14.6 and 19.7 mV.
   * - (R1) Once released, the clamp did not hold again when the bias dropped out with VIN up:
       1.950 V at ff_hot, and 1.886 V after a brown-out to 1.0 V that reset the bias.
     - serious
     - Five lvt PMOS (w = 2 um, l = 2 um) leak the detect node up, which returns the clamp
       within some 100 us at ff_hot. The reviewer's always-on pull-up of 5 to 10 nA would need
       some 100 l = 16 um units and was not built.
     - bias_drop_peak: 1.534 V at ff_hot and 1.551 V at fs, 85 C, 1.95 V. bias_drop: 14.6 mV
       from 1 ms after the bias returns.
   * - (R2) The release is a hard start. With IBIAS rising over 1 ms the clamp lets go at a
       third of the bias, the pass device draws 60 to 100 mA, and the output peaked at 1.611 V
       at ff_hot and 1.669 V at fs, 85 C, 1.95 V.
     - serious
     - Not fixed. A later release was tried and rejected (design failures). A soft start of the
       reference inside the macro is the fix that remains.
     - bias_late_slow_peak: 1.608 V at ff_hot, 1.654 V at fs, 85 C, 1.95 V, against 1.6 V, both
       in signoff/pending.
   * - (R3) An idle bias block's leakage of some nanoamperes decides the state at power-up with a
       slow rail: 1.4 nA at tt left the clamp open, and the output reached 107 mV before the
       bias.
     - minor
     - Not fixed. With a slow rail the threshold at power-up is the leakage of the five lvt
       PMOS, not the release current. With the clamp open and VREF early the weakly biased loop
       still regulates (1.539 V at tt, 1.560 V at ff_hot in the reviewer's runs).
     - The reviewer's scratch runs only.
   * - (R4) With the rail up for 6 ms before the bias, the output reaches 173 mV at fs, 85 C,
       1.95 V and 55 mV at ff_hot, from the pass device's own leakage, and no row judges it.
     - minor
     - None in the design. The datasheet gives the figures.
     - The unbiased_v figure of the bias_late_rails runs, no row.
   * - (R5) The netlist's release range of 80 to 180 nA did not hold at the crossings: 68.0 nA
       at ss, 85 C, 1.7 V and 212.0 nA at ff, 0 C, 1.95 V.
     - minor
     - The comment now gives the figures of the three corners only. Both are inside the row's
       50 to 250 nA.
     - clamp_release at tt, ss_cold and ff_hot.

The capless variant's transient path
------------------------------------

The plan's transient path and fast rails were reviewed with the specification before design work
(findings 57 to 70 of that review; those on the bias clamp are in the section above). The path
as built (torva_cl_slope in place of the level comparator torva_cl_boost) was then given to a
reviewer with no part in it, with the specification, the plan and those findings. The reviewer
ran eight ``signoff sim`` commands of signoff/torva_cl.toml and some 150 scratch decks of its own
on the schematics (idle points at the four corners, load steps of other sizes and edges, a 1 MHz
load pulse train, line steps with 100 ns to 20 us edges, supply ripple, brown-outs, RANGE inside
an edge, the late bias with a 2 us rail, AC runs of the path's input nodes), and did not run
mismatch beyond the rows, the loop gain while the path conducts, or the ripple at fs, 85 C,
1.95 V. Its findings are R1 to R9. The last column gives ``signoff run signoff/torva_cl.toml`` on
the design as it stands, on the schematics of the variant's new cells and the extracted layouts
of torva_ota, torva_clamp and torva_trim, unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with today's figure
   * - (57) Light-load edges: 148 and 218 mV undershoot (fast, eco, ff_hot), 82 mV overshoot
       (fast), 206 mV line step at 9 uA (ss_cold, eco), against 75, 150, 75 and 45 mV.
     - serious
     - torva_cl_slope: 0.88 pF of MIM from VOUT and 2 pF from VIN into complementary
       common-gate inputs, mirrored onto the OTA output both ways behind current thresholds,
       with a share of the source into the pass gate. The attempts of both design rounds are in
       the design failures.
     - cl_undershoot_eco 143.9 mV and cl_overshoot_eco 119.1 mV (ff_hot): met.
       cl_undershoot_fast 111.9 mV, cl_overshoot_fast 91.6 mV (ff_hot): pending.
   * - (58) The comparator's pull-up chattered for some 6 us after a rising line step at 9 uA.
     - minor
     - The comparator is removed. Its dead-band row cl_boost_band went with it.
     - cl_line_step_light and cl_line_step_slow run the line step at 9 uA. Their waveforms were
       not read for chatter.
   * - (60) Power-up peak with fast rails: 1.787 V at ff_hot for a 2 us ramp, 1.687 V for 20 us.
     - serious
     - The VIN input sources into the OTA output and the gate while VIN rises. The path had no
       attempt of its own on this row.
     - cl_peak_ramp: 1.612 V at ff_hot in eco for a 20 us ramp into no load, 1.598 V at fs,
       85 C, 1.95 V, and 1.527 V at ff_hot for 2 us: pending.
   * - (62) Supply rejection near the crossing.
     - minor
     - No row. The cl_supply testbench prints the curve's figures for the variant's datasheet.
     - ``signoff sim signoff/torva_cl.toml cl_supply`` at the four corners: 12.3 dB at 1 kHz at
       ss_cold in fast at 1.1 mA (13.7 dB in eco), 34.7 to 44.6 dB elsewhere, and a largest
       supply gain of +2.85 dB at 5.5 MHz (ff_hot, eco, 1.1 mA) and +1.03 dB at light load.
   * - (64) A pull-up into the gate alone only adds to the follower's current.
     - serious
     - The path drives the OTA output both ways. Only the source has a share into the gate,
       which acts while the follower is cut off on a load's release.
     - cl_overshoot_fast 91.6 mV at ff_hot, pending (a doubled share read 90.9 mV, design
       failures).
   * - (65) After a falling VIN at light load VOUT falls only at the drain rate.
     - serious
     - The VIN input carries the OTA output and the gate with VIN. Its threshold lies below the
       0.04 V/us of a 50 us power-up, which keeps its pole near 0.45 MHz at tt.
     - cl_line_step_light 70.1 mV at ff_hot in fast at 9 uA (55.4 mV at worst in eco): pending.
   * - (66) Eco budget: the path's idle and the comparator's 1.1 uA pass the 0.75 uA left.
     - serious
     - The comparator is gone, and the path idles at 1.49 uA at tt (operating points with and
       without the cell). Its outputs idle off, so mismatch moves the slope at which an output
       starts rather than adding a current into the OTA output.
     - cl_iq_eco 9.636 uA at tt: met. cl_iq_eco_mismatch 10.070 uA in sample 10, 2 of 20
       samples over 10 uA: pending.
   * - (68) The sink half seen from VOUT is a negative capacitance of about K Cf.
     - minor
     - The outputs idle off behind their thresholds, so the loop rows see the path idle, and
       2.45 pF from VOUT broke the load step into a relaxation cycle (design failures).
     - cl_phase_margin 46.4 deg and cl_phase_margin_inner 46.7 deg (ff_hot, eco, no load,
       100 pF): met.
   * - (70) Twenty mismatch samples on every transient row at every corner would add about an
       hour of CI.
     - minor
     - Each transient row has one sibling with 20 samples at the corner and condition where the
       row is worst on the schematics.
     - The six _mismatch rows: undershoot 122.2 (fast) and 155.4 mV (eco), overshoot 112.6 (fast)
       and 138.2 mV (eco), line step 113.6 mV, peak 1.631 V, each at ff_hot. Only the eco
       overshoot is met. The configuration took 808 s of a 28 min 5 s ``.ci/run`` on 8 cores
       in a fresh clone.
   * - (R1) 50 mV of sine ripple on VIN at 1 MHz, 9 uA, moved the mean output by -23.3 mV at tt in
       eco and -26.6 mV at ff_hot in fast, against -1.3 mV with the path removed. The path
       rectifies the ripple, because its sink and source halves differ in threshold and size.
     - serious
     - None yet. A row holds it.
     - cl_ripple: 89.8 mV from 1.5 V at fs, 85 C, 1.95 V in eco with 2 MHz ripple, 18.2 mV at
       worst at 1 MHz: pending.
   * - (R2) A step from no load to 1 mA: 160.9 mV undershoot in eco at tt and 166.4 mV at
       ff_hot, against 150 mV. The rows began at 9 uA, where the variant's load range begins
       at 0.
     - serious
     - None yet. The load-step testbench takes the light load as a parameter, and four rows
       hold the steps from and back to no load.
     - cl_undershoot_noload_fast 123.0 mV, _eco 166.5 mV, cl_overshoot_noload_fast 98.5 mV
       (ff_hot): pending. cl_overshoot_noload_eco 136.7 mV: met.
   * - (R3) signoff/pending gave the first cut's figures for the mismatch rows, and
       cl_undershoot_eco_mismatch, missed in 4 of 20 samples (155.4 mV), was not listed.
     - minor
     - signoff/pending is written from the run in the last column.
     - signoff/pending
   * - (R4) A line step with 10 us edges at no load in eco moved 52.4 mV at tt, where the row's
       1 us edge read 44.2 mV: a slope of 0.025 V/us lies inside the VIN input's dead band.
     - serious
     - None yet. The line-step testbench takes the edge time as a parameter, and a row holds 3
       and 10 us edges.
     - cl_line_step_slow: 52.4 mV at tt in eco at no load with 10 us edges: pending.
   * - (R5) 100 ns line edges at 9 uA moved 95 to 126 mV (ss_cold and ff_hot, eco).
     - minor
     - No row. The variant's datasheet will give the line step against edge time.
     - The reviewer's scratch runs only.
   * - (R6) A 1 MHz train of 9 uA to 1 mA load pulses lifted the mean output 71 mV at tt in eco
       (105 mV with the path removed), and single 10 ns and 100 ns load edges undershot 277 to
       349 mV. The path is not the cause, and the output returned after the train.
     - serious
     - No row. The variant's datasheet will state a shortest load edge and a pulse train limit.
     - The reviewer's scratch runs only.
   * - (R7) VIN from 1.95 to 1.3 V and back in 1 us at 9 uA (ff_hot, eco) peaked at 1.601 V on the
       return, 1.893 V with the path removed.
     - minor
     - None yet. The variant has no brown-out row, as the capped macro's bias_drop testbench is
       not run on it.
     - The reviewer's scratch runs only.
   * - (R8) With a 2 us rail and the bias late, the output reached 0.255 V before the bias at
       ff_hot with 100 pF (0.344 V with the path removed). During the ramp the clamp's weak switch
       cannot lift the OTA output against Cc, so the follower pulls the gate some 0.2 V below VIN
       and the pass array conducts (0.456 V on VOUT when VIN is at 0.975 V, a scratch run of the
       cl_bias_late deck). The output hold brings it back within about 1 us of the ramp's end.
     - serious
     - None yet. Three rows run the late bias with 2 us and 5 ms rails, as bias_late_rails does
       for the capped macro.
     - cl_bias_late_rails_off: 0.339 V at tt, 0.310 V at fs, 85 C, 1.95 V with the 2 us rail,
       7.6 mV at worst with 5 ms: pending. cl_bias_late_rails 14.4 mV and _peak 1.551 V: met.
   * - (R9) The cell's comments gave the VOUT input's pole as 1.8 MHz at tt and the VIN input's as
       0.6 MHz, where AC runs of the input nodes read 1.69 and 0.45 MHz.
     - minor
     - The comments give the AC runs' figures (1.7, 1.4 and 2.1 MHz at tt, ss_cold and ff_hot,
       and 0.45 MHz).
     - cells/torva_cl_slope.spice
