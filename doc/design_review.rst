Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the
plan, and the cases below were then worked through the circuits as built. Each row names the
testbench or test that covers the case and its figure today. Figures come from
``signoff run signoff/torva.toml`` on the schematic netlists at tt, ss_cold and ff_hot, unless the
row names a block testbench. The blocks are not drawn yet, so no figure is from an extracted
layout.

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
     - FB drives INP and VREF drives INN in cells/torva.spice. The planted fault that swaps them
       back is not built yet and is on the pending list.
     - powerup, function_typical: 4.97 mV at tt (eco).
   * - Pass device below threshold. A pfet_01v8 pass device at ss_cold, VSG = 0.8 V and
       VSD = 0.2 V carries about 1.6 uA per 10 um, so it needs about 9 mm and its gate capacitance
       and gm pull the eco phase margin to 17 to 37 degrees.
     - serious
     - pfet_01v8_lvt at L = 0.5 um, 50 fingers of 10 um. It carries 1.49 mA at ss, 0 C,
       VSG = 0.8 V, VSD = 0.2 V (block testbench), and its gate is 1.16 pF at tt.
     - loop, phase_margin: 70.8 deg at ss_cold, eco, 1.1 mA, 10 mOhm. dropout: 1.497 V at
       ss_cold, fast, 0 C.
   * - Pass leakage at ff_hot. An lvt pass device at L = 0.35 um leaks 14 uA at VSG = 0, more than
       the 10 uA that the minimum load and the divider draw, so the output rises at 9 uA.
     - serious
     - L = 0.5 um. The 500 um device leaks 2.9 uA at ff, 85 C, VSG = 0, VSD = 0.45 V (block
       testbench). The OTA output rises until the follower cuts off, and the follower's current
       source lifts the gate to within 65 mV of VIN.
     - powerup, function_corners: 15.3 mV at ff_hot, eco. trim, accuracy_trimmed: 0.97 % at
       ff_hot.
   * - OTA input pair in triode at 1.7 V. Standard-threshold PMOS loads sit near 1.0 V of VSG at
       ss_cold, which leaves the pair -0.3 to +0.1 V of VDS, and the line step grows to about
       23 mV.
     - serious
     - The OTA's PMOS loads and mirrors are pfet_01v8_lvt. The pair's drains sit at 1.11 V at
       ss_cold in eco (OTA testbench), against the 0.75 V that the plan assumed.
     - linestep, line_step: 2.49 mV at ss_cold, eco. dropout: 1.497 V.
   * - Line-step capacitor. A capacitor from VIN to the OTA output adds to the output node's
       capacitance, because VIN is AC ground for the loop. At 100 fF the eco margin falls to
       41 degrees.
     - serious if used
     - Not used. The OTA output follows VIN through the ratio of its output resistances, 0.71 at
       tt in eco (OTA testbench), with a long NMOS sink (l = 8.5 um).
     - linestep and loop together: 2.49 mV and 70.8 deg.
   * - Planted fault in a circuit that the model cannot catch. The model takes its parameters from
       the same faulty blocks, so model and transistors move together.
     - serious
     - The fault is a doubled RANGE leg in the bias mirror, which moves the quiescent current on
       the transistors. It is not built yet and is on the pending list.
     - iq, iq_fast: 27.2 uA at tt today, against 40 uA.
   * - FB floats at power-up. Below a VOUT of about 0.5 V at tt (0.74 V at ss_cold) the tree's
       resistance rises above 1 MOhm (trim testbench). If FB floated above VREF the OTA would hold
       the pass device off.
     - minor
     - The power-up testbench starts a second time with FB charged to VIN and reports the worse
       start.
     - powerup: FB starts at 1.8 V at tt and the output regulates, 4.97 mV.
   * - Quiescent current read low from a ramped transient, because an overshoot drains only
       through the divider.
     - minor
     - The iq transient starts from its operating point and prints the output's drift times 1 uF.
     - iq: drift 0 uA at tt in both speeds. The operating point converged by gmin stepping, with
       no transient fallback.
   * - The trim procedure writes a code that cannot work, for a plausible reading such as 1.40 V.
     - minor
     - An error, and no code, when code 0 or 15 still leaves more than 1.5 %.
     - tests/test_trim.py.
   * - The quiescent-current budget left out the mirrors' reference legs.
     - minor
     - Every leg is counted. The budget is 5.15 uA in eco and 28.3 uA in fast.
     - iq: 5.18 uA in eco and 27.2 uA in fast at tt.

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
     - trim, accuracy_trimmed: 0.97 % at ff_hot. The worst point fell in fast in some samples and
       in eco in others.
   * - No testbench steps through the 16 trim codes, so two swapped taps (steps of 1.0 % and
       -0.5 %) would pass every row and mis-trim a part that needs code 12 or 13.
     - serious
     - The codes testbench steps all 16 codes on the whole regulator at every corner, and three
       rows of the project's own hold the steps and the ratios.
     - codes, trim_step_max: 0.518 %, trim_step_min: 0.482 %, trim_ratio: 0.0061 %.

Block findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, with today's figure
   * - The follower cannot reach the planned 28 uS at 1 uA. It gives 18 uS at tt (22 to 24 uS at
       best, at W = 40 um), so the pass-gate pole sits at 2.3 to 2.7 MHz in eco at 1.1 mA, below
       the planned 3 MHz.
     - minor
     - None. The loop keeps 70.8 deg at its worst point, so the follower's current stays at 1 uA.
     - loop, phase_margin: 70.8 deg.
   * - With no load at ff_hot the pass device's leakage exceeds the divider current, and the
       output rises to 1.90 V.
     - minor
     - None, because the specification's load range starts at 9 uA. The minimum load is stated
       in the README.
     - iq at ff_hot, printed only: 1.897 V in eco.
   * - At ff_hot in eco the buffer's mirror diode sits at 1.72 V, above the compliance window of
       0.9 to 1.5 V assumed for the bias block's IBUF sink.
     - minor
     - None. The sink still delivers its current within 1.6 % there (bias testbench).
     - iq and powerup at ff_hot.
   * - At ff_hot in eco and 9 uA the pass gate must sit within 66 mV of VIN, so the OTA output
       rises to 1.80 V (VIN - 0.15 V). Its PMOS source keeps only 45 mV above its saturation
       voltage there, the loop gain falls, and FB settles 13 mV above VREF.
     - minor
     - None yet. The output is 16 mV high, within the 22.5 mV of the function rows, and the trim
       testbench holds this point in every sample.
     - powerup, function_corners: 15.3 mV at ff_hot, eco. trim, accuracy_trimmed: 0.97 %.
