Design failures
===============

Each entry gives what failed while the design was built, its cause and its fix.

Bias mirror copies off by 6 %
-----------------------------

The eco IOTA current came out 6 % high at tt with an l = 8 um NMOS unit and an l = 4 um PMOS copy.
The drains of the units and of the copy sit up to 0.7 V apart, and the output conductance turned
that into a ratio error. The NMOS unit was lengthened to 16 um and the PMOS copy to 8 um, which
brought the error to 2.2 %.

Trim inverters leaking through an lvt pull-up
---------------------------------------------

With pfet_01v8_lvt pull-ups the complement inverters leaked 3 nA per high bit at tt and 0.3 uA per
bit at ff_hot, which is a third of the divider current. The pull-ups are pfet_01v8.

OTA sink in triode in fast mode
-------------------------------

The NMOS output sink of the OTA at w = 1.5 um and l = 10 um left the fold node at 1.09 V at ss_cold
in fast mode, and the OTA gain fell to 10. The sink and its diode were widened to w = 6 um at
l = 8.5 um, which leaves 65 mV of saturation margin with the output at 0.25 V.

OTA output too slow or gain too low with the PMOS length
--------------------------------------------------------

The OTA's PMOS devices at l = 1 um gave an output resistance of 7 MOhm on the PMOS side and a gain
of 98. At l = 3 um the gain was 300 but the output pole fell to 215 kHz. The devices are l = 1.6 um,
which gives a gain of 147 and a pole of 417 kHz at tt in eco.

Follower at the minimum length turns on backwards at ff_hot
-----------------------------------------------------------

A pfet_01v8_lvt follower at l = 0.35 um has a negative VSG at 1 uA at ff_hot, so the OTA output
would have to rise above the pass gate to hold the gate near VIN at light load. The follower is
l = 0.5 um, at a cost of about 12 % of its transconductance.

Follower mirror out of saturation at light load
-----------------------------------------------

The follower's current source at w = 2 um and l = 2 um had a saturation voltage of 0.26 V in fast
mode against 0.29 V of VSD at tt and light load. The mirror units are w = 4 um and l = 1 um
(0.14 V).

Control-language traps in the testbenches
-----------------------------------------

The power-up testbench first failed on ``max()`` of two scalars, which ngspice's control language
does not have, and then on measured values that lived in the plot of the first transient and were
gone after the second one. The figures are gathered in vectors created before the first analysis,
which stay in the constants plot, and reduced with ``vecmax``. The quiescent-current testbench
printed inner nodes that its ``save`` line had left out, which voided the run. The ``save`` line
names them.

Light-load regime at ff_hot
---------------------------

At ff_hot in eco and 9 uA the pass device leaks 2.9 uA, so its gate must sit 66 mV below VIN. The
l = 0.5 um follower had only 84 mV of VSG there, which put the OTA output at VIN - 0.15 V. The
OTA's lvt PMOS output source loses most of its output resistance below about 0.3 V of VSD (a
single-device sweep at ff and 85 C gives 1.8 MOhm at 0.2 V against 15 MOhm at 0.5 V), so the loop
gain at 9 uA fell to 41 dB and FB settled 12.9 mV above VREF. The OTA output must span about
1.45 V between this point and ss_cold at 1.1 mA, because the follower's VSG moves by about 0.5 V
between the two corners. Four attempts were run with the loop, op and transient testbenches at
tt, ss_cold and ff_hot on the schematic:

1. A w = 20 um, l = 0.8 um follower. Its VSG rose by 64 mV at ff_hot and by 30 mV at ss_cold.
   The loop gain at ff_hot, eco, 9 uA rose only to 48.7 dB and the output still sat 12.4 mV high.
2. A w = 10 um, l = 1 um follower. The loop gain reached 54.9 dB and the light-load error 10.2 mV,
   but at ss_cold in fast the OTA output fell to 0.19 V, into the triode region of its NMOS sink.
   The line step there reached 3.66 mV, against a worst of 2.49 mV before, and the dropout output
   fell to 1.4948 V.
3. The same follower with the OTA sink and its fold diode widened from 6 to 12 um. The dropout
   output recovered to 1.4963 V, but the eco phase margin fell by 2 degrees and the light-load
   error grew back to 11.2 mV, because the fold node moved.
4. The follower at w = 10 um and l = 1.2 um, with its fast current cut from 8 to 4 uA (15 fast
   units in the bias block's buffer sink in place of 35). The smaller fast current lowers the
   follower's VSG at ss_cold, which keeps the OTA output at 0.23 V or more there. This is the
   design.

With the fourth attempt the loop gain at ff_hot, eco, 9 uA is 55.9 dB against 63.6 dB at tt, and
`signoff run signoff/torva.toml` on the schematic gives function_corners 9.83 mV, undershoot_fast
3.08 mV, dropout 1.4962 V, line_step 2.57 mV and phase_margin 69.1 deg. The fast quiescent current
fell from 27.2 to 23.0 uA.

Bias array out of latch-up reach
--------------------------------

The first bias array was tapped only by its guard ring, and Magic's full rules found 60 places of
N-diffusion more than 15 um from a P-tap contact (LU.2) in the middle of its 185 um rows. A
contacted stripe of tap and local interconnect now runs between the rows inside every guard ring.
The met1 columns of the units cross it without a contact.

Contact spacing lost to rounding
--------------------------------

The contacts along a guard ring were each rounded to the 5 nm grid from a start on the half grid,
and some neighbours came out 0.185 um apart against the 0.19 um minimum for mcon (ct.2 in the
KLayout deck, mcon.2 in Magic). The first contact of a column is rounded and the others follow at
exactly 0.36 um.

OTA output coupled to the fold node
-----------------------------------

In the first OTA layout the trunks ran side by side at 0.7 um pitch over the whole height of the
cell, and the buses of a row lay in neighbouring tracks. The extracted layout had 26 fF of wiring
on OUT against the 3 fF estimate, 11 fF of it to fold, where the sink multiplies it as a Miller
capacitance, and 17 fF between drain_p and drain_n. The groups are now stacked in the order of
their connections (tail, input pair, loads, fold mirror) and right-aligned, a rail or an empty
track lies between every two signal buses, two trunks that overlap in height are never neighbours
at the 1.2 um pitch, and each bus starts at its first via. The extracted layout
(`signoff extract signoff/torva_ota.toml torva_ota`) has 13.2 fF on OUT, 2.3 fF of it to fold,
and 3.8 fF between drain_p and drain_n.

Paired bias rows shorted in their shared channel
------------------------------------------------

The rows of the bias array are paired so that two rows share one channel of source and drain
buses, the lower row flipped. With both rows of a pair at the same x their met1 columns met in the
channel, and LVS found IBIAS and IBUF shorted to GND. The first cure searched for the smallest
shift that cleared the columns, but it moved the grid row paired with the switch row so far that
the IBUF group's centroid lay 1.3 um from the diode group's. The shifts are now fixed per row, 1 um
between the rows of a pair and antisymmetric about the middle row, which keeps the array
point-symmetric. The switch row pairs with the last grid row.

Pass device gate strap too close to the VIN strap
-------------------------------------------------

The first pass device layout ran the 0.33 um met2 GATE strap 0.22 um below the 4.8 um VIN strap.
Met2 wider than 3 um needs 0.28 um of space to its neighbours (m2.3ab in the KLayout deck,
met2.3b in Magic), and both decks flagged the gap along the whole finger row. The VIN strap now
starts 0.1 um above the diffusion edge, which leaves 0.32 um.

Pass device leakage at fs and 85 C
----------------------------------

At fs, 85 C and 1.95 V the lvt pass device at L = 0.5 um leaked 9.1 uA with its gate at VIN,
nearly all of the 10 uA that the minimum load and the divider draw. The gate had to sit 7 mV below
VIN, the OTA output rose to 1.87 V, where the OTA has 9 dB of gain, and the settled output at
9 uA was 31.1 mV from 1.5 V (regulation testbench at that crossing). Longer devices leak less for
the same on-current at ss_cold, but their gate capacitance lowers the pass-gate pole. Each length
was sized for about 1.48 mA at ss, 0 C, VSG = 0.8 V and VSD = 0.2 V and run with the extracted
OTA, buffer and bias mirror:

=========================  ============  ==============================  ===================
Pass device                fs leakage    settled 9 uA error at fs, eco   phase margin at tt
=========================  ============  ==============================  ===================
50 x 10 um, L = 0.5 um     9.10 uA       31.1 mV                         63.5 deg
67 x 10 um, L = 0.6 um     6.15 uA       13.7 mV                         59.2 deg
76 x 10 um, L = 0.65 um    5.41 uA       12.6 mV                         56.8 deg
84 x 10 um, L = 0.7 um     4.82 uA       12.0 mV                         54.6 deg
100 x 10 um, L = 0.8 um    4.07 uA       11.3 mV                         49.9 deg
=========================  ============  ==============================  ===================

The phase margin is the worst case (eco, 1.1 mA, 10 mOhm). L = 0.6 um with 67 fingers takes most
of the gain in accuracy for 4.3 deg of margin, and it is the design. The line step at ss_cold rose
from 2.80 to 3.02 mV with it.

Power-up overshoot into the minimum load
----------------------------------------

A start into 9 uA from the first instant, with VIN ramped from 0 to 1.95 V in 50 us, left the
output too high at ff_hot in eco. The pass device is fully on while the output comes up (55.3 mA
from VIN at ff_hot), and the output rises at about 30 mV/us as it reaches 1.5 V. Once FB crosses
VREF the OTA output rises from 0.15 to 1.7 V within 0.93 us, but the eco follower's 1 uA source
lifts the pass gate slowly, from 0.83 V at that moment to 1.94 V 2.1 us later. The output gains
29 mV from the FB crossing to its peak of 1.5301 V. Only the load and the divider, less the pass
leakage, then drain the 1 uF, at about 8 mV/ms at ff_hot and 3 mV/ms at fs, 85 C and 1.95 V.
These waveform figures come from a copy of the new start below that also saves the gate and the
OTA output, run with ``signoff sim`` at ff_hot on the extracted layouts before the fix.

The power-up testbench did not show it, because its starts all begin at 1.1 mA, which drains the
overshoot. Its 1 us step is also too coarse for this start, which read 24.45 mV with it. The
testbench now has a fourth start into 9 uA with a 0.2 us step ceiling, whose figures move by less
than 0.1 mV against 0.05 us (23.34 and 23.28 mV at ff_hot, 32.08 and 32.17 mV at fs_85c_1v95,
both in eco). Before the fix it read 1.5233 V at 0.9 ms and 1.5153 V at 1.9 ms at ff_hot in eco, an error of
23.3 mV against the specification's 22.5 mV, and 32.1 mV at fs, 85 C and 1.95 V.

The fix gives the eco follower more current. Eco buffer sink units of the bias mirror were moved
from its fast group, which keeps 20 units and 4 uA in fast, where more follower current had pushed
the OTA output into its sink's triode at ss_cold. Each attempt was run with
``signoff sim`` on the power-up testbench in eco at ff_hot and at fs_85c_1v95 of
signoff/crossings.toml, with the OTA, buffer, bias mirror and pass device extracted from their
layouts:

==================  ================  =================================  =================================
Eco and fast units  Eco follower      ff_hot: error, peak                fs_85c_1v95: error, peak
==================  ================  =================================  =================================
5 and 15            1.0 uA            23.3 mV, 1.5301 V                  32.1 mV, 1.5348 V
7 and 13            1.4 uA            15.3 mV, 1.5220 V                  23.3 mV, 1.5258 V
9 and 11            1.8 uA            11.0 mV, 1.5175 V                  18.3 mV, 1.5206 V
11 and 9            2.2 uA            9.07 mV, 1.5149 V                  15.4 mV, 1.5176 V
==================  ================  =================================  =================================

Seven eco units still missed at fs, 85 C and 1.95 V. Nine units leave 4.2 mV of margin there
and 11.5 mV at ff_hot, and they are the design. Each added unit costs about 0.23 uA of eco
quiescent current, so ``signoff run signoff/torva.toml`` reads 6.12 uA in eco against 5.21 uA
before, which misses the 6 uA stretch row (iq_eco_stretch). No bias of the follower reaches 1.8 uA
within 6 uA, because the follower current alone adds 0.8 uA. The same run gives function_corners
11.0 mV at ff_hot in eco and a worst phase margin of 61.9 deg against 59.0 deg. The larger follower
VSG lowers the OTA output at 1.1 mA, and the ss_cold eco error there moved from 2.75 to 3.09 mV.
In ``signoff run signoff/torva_buffer.toml`` the pass-gate pole at ff_hot in eco rose from 1.05 to
1.65 MHz.

Doubled RANGE leg not caught by iq_fast
---------------------------------------

The planted circuit fault doubles the fast leg of the bias mirror's reference (48 fast units in
place of 24, tests/faults/bias_range_leg_doubled.patch). It was meant to be caught by iq_fast, and
it is not. ``signoff run signoff/torva.toml --only spec`` on a patched copy, on the extracted
layouts, read iq_fast 37.3 uA against the specification's 40 uA, and every other row of the
specification was still met. Each fast reference unit costs 0.6 uA in fast, because the OTA's tail
and mirrors carry eleven times the IOTA current, so the 24 extra units add 14.3 uA to 23.0 uA.

Doubling both RANGE legs (the reference's and the buffer sink's fast units together) read 39.7 uA
in ``signoff sim signoff/torva.toml iq --corner tt`` on another patched copy. Before the buffer sink
was re-sized for the power-up overshoot, the same slip read 40.6 uA, which iq_fast caught by
0.6 uA. A slip of one leg can cross 40 uA only if the fast bias already sits near 26 uA, which
would spend current for the sake of the check, so the fault stays in the sign-off as a listed miss
on the pending list.

The bias mirror's configuration (signoff/torva_bias.toml) has a row on its fast IOTA,
bias_iota_fast, which holds it within 10 % of its 1.4 uA design value. The same patch is a fault
there too, and ``signoff run signoff/torva_bias.toml`` catches it with IOTA at 2.60 to 2.62 uA.

No-load sink threshold
----------------------

The sink on VOUT compares a replica of the follower, fed like the follower from the buffer's
IBUF mirror, with a threshold current, and it sinks current from the output once the replica's
current falls below it. The first threshold, half the replica current, tripped too late at fs,
85 C and 1.95 V, and a shorter replica than the follower's l = 1.2 um tripped in regulation at
ff_hot. Two thirds of the replica current, with the replica at the follower's length, hold both.

Sink too weak for the power-up overshoot
----------------------------------------

With its drive diode at l = 8 um the sink drained the power-up overshoot too slowly at fs, 85 C
and 1.95 V in eco with 0.47 uF. The output peaked at 1.5509 V 54 us into the start, fell by only
about 30 mV/ms with the sink fully on, and read 1.5294 V at 0.9 ms, 29.4 mV from 1.5 V against
22.5 mV (``signoff sim signoff/torva_skew.toml iq noload``, extracted blocks). A drive diode at
l = 4 um, tried in a copy of that run's netlist, made it worse (43.1 mV), because a shorter diode
lowers the mirror ratio. At l = 16 um the sink takes 19 to 114 uA with the replica cut off
(``signoff run signoff/torva_sink.toml``), and the skew run then read 17.3 mV.

Phase margin at 0.47 uF
-----------------------

With the OTA's PMOS loads, output source and fold at l = 1.6 um, the loop had 37.0 deg of phase
margin at tt, eco, 1.1 mA and 10 mOhm with 0.47 uF, because the crossing moved to about 335 kHz,
near the OTA's output pole. Shorter PMOS devices lower the OTA's output resistance and move that
pole up. At l = 1.2 um the worst margin at 0.47 uF was 52.4 deg, but the line step grew to 3.25 mV,
more than a tenth above the 2.84 mV before. At l = 1.1 um the OTA's own gain fell below the 40 dB
of ota_gain. At l = 1.3 um the loop holds 45 deg from 0.47 to 2.2 uF and the line step stays within
its tenth. These figures come from ``signoff sim`` of the loop, line-step and OTA testbenches on
the extracted blocks.

Eco quiescent current with the output sink
------------------------------------------

Before the output sink, the eco follower ran at 1.8 uA (nine buffer sink units) so that it lifted
the pass gate in time at power-up into 9 uA, and iq_eco_stretch read 6.12 uA against 6 uA. With
the sink draining what the follower leaves at power-up, the buffer sink has eight eco units and
twelve fast units, so the eco follower runs at 1.6 uA and the fast one stays at 4 uA.

Sink trip spread at fs, 85 C
----------------------------

With every detector device at w = 0.42 um the sink's trip lay 158 to 243 mV below VIN at fs, 85 C
and 1.95 V over 20 mismatch samples (sigma 32.5 mV), while a 9 uA load holds the OTA output about
207 mV below VIN there, so some parts sank up to 3.86 uA in regulation. Larger devices cut the
spread but moved the trip towards VIN, which left the power-up overshoot less time to drain. The
figures below come from the sink testbench and an operating point with a probe in the sink's lead,
each with 20 samples at that corner, and from ``signoff sim`` of the no-load testbenches.

==========================================  ===========  ================================  ======================
Detector sizes                              Trip sigma   Sink current at 9 uA              Worst no-load start
==========================================  ===========  ================================  ======================
units w = 0.42 l = 4, replica w = 0.42      32.5 mV      up to 3.86 uA (10 samples)        17.3 mV (fs, 0.47 uF)
units w = 1.26 l = 12, replica w = 1.68     12.8 mV      at most 0.28 nA                   26.96 mV (ff_hot)
units w = 0.84 l = 8, replica w = 0.42      16.3 mV      at most 0.87 nA                   25.81 mV (fs, 0.47 uF)
units w = 0.63 l = 6, replica w = 0.42      15.3 mV      5 samples at 0.27 to 0.55 uA      20.34 mV (fs, 0.47 uF)
==========================================  ===========  ================================  ======================

The last is the design. The replica keeps the follower's l = 1.2 um, and at w = 0.42 um it alone
gives about 14 mV of the spread. At this corner the pass device is nearly off at 9 uA, so the OTA
output sits close to the trip whatever the spread, and some current in the sink there remains.

Divider layout traps
--------------------

Four faults held up the first drawn divider, each found by ``signoff extract`` or ``signoff run
signoff/torva_trim.toml``:

- The shared transistor drawing puts a gate contact on poly only as wide as the gate, so the tree's
  nfet_01v8 at l = 0.15 um failed Magic's licon.1 and licon.8, which the KLayout deck does not
  check. The divider's drawing adds a poly pad 0.08 um around every 0.17 um gate contact.
- KLayout's ``Region.with_bbox_width(a, b)`` takes its second argument as an inverse flag, not as
  an upper bound, so the first filter for those pads selected nothing without a warning.
- A p-tap ring 0.6 um outside the resistor array's psdm left 0.275 um between the two psdm shapes
  against the 0.38 um of psdm.1. The ring sits 1.0 um out.
- Magic recognises a res_high_po only with poly, the poly resistor marker (66/13), rpm, psdm and
  npc over its body, and it reports the marker's length as l. The marker is drawn 5.06 um long,
  with 2.08 um of poly beyond it at each head for the 0.19 by 2.0 um contact slot.

Long tap wires in the first divider layout
------------------------------------------

The first drawn divider ran its 16 tap wires from the array's middle row to about 40 met1 trunks
at the cell's far right, which took most of its 10,913 um2 and put 28 to 37 fF on each tap node
(``signoff extract signoff/torva_trim.toml torva_trim``). On the drawn macro that loading left the
phase margin at 0.47 uF at 45.15 deg. The tree was folded into two tiers, its first stage beside
the tap band and the later stages and inverters in a second tier, which leaves ten trunks over the
tree's height. The cell is 6,890 um2, the tap nodes carry 8 to 14 fF, and the macro's margin at
0.47 uF is 46.69 deg (``signoff run signoff/torva_core.toml``). Every tap still runs 10 to 30 um,
because the taps lie in the middle columns of the array and the array keeps its common centroid.

Macro straps
------------

The first drawn macro had 42.3 deg of phase margin at 0.47 uF, because the OTA output strap
reached the sink's input on its far side and carried 13.4 fF. The sink is mirrored so that its
input faces the buffer, and the strap is 0.3 um wide, which leaves 5.4 fF. The DRC and LVS faults
below were found in the straps by ``signoff extract`` and ``signoff run signoff/torva_core.toml``:

- A via2 needs more room along a 0.3 um bus than across it. A trunk port hemmed in by buses is
  reached on the net's own met2 through the trunk's vias, with a pad only as a fallback.
- Two via3 cuts overlapped (via3.1_b) where a landing sat 0.03 um off its line. Such a landing
  now widens its pad to the line, and the first version of that fix dropped the via3 onto a met4
  line and opened the pass gate, which LVS caught.
- The sink's output drop landed inside the via2 array of the VOUT edge strap (via2.2). It now ends
  on that strap's met3.
- The 0.3 um line gave a via3 too little enclosure (via3.4, via3.5). A met3 pad sits under each
  jog's via.
- With the compact divider the trim code pins first clashed with each other and with the feedback
  pad on met3, because the code trunks are shorter. Each code trunk is now reached at its own
  height, clear of the last strap and of the feedback pad.

Model peak at a power-up into no load
-------------------------------------

The model's power-up into no load (VIN from 0 in 50 us, 0.47 uF, code 8) peaks lower than the
transistors'. model_start_agreement holds the peak and the output at 0.9 ms, each as a distance
from 1.5 V, to 20 % of the transistors' distance or 1 mV, whichever is larger, and prints the
model's error as a multiple of that allowance, so 1 is the limit. Each attempt below was measured
with the model_noload testbench (``signoff sim signoff/torva.toml model_noload`` at tt, ss_cold and
ff_hot, and of signoff/torva_skew.toml at fs_85c_1v95, both speeds).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Model change
     - tt, eco
     - ff_hot, eco
     - ff_hot, fast
     - fs_85c_1v95, eco
   * - The follower's pull-up limit alone
     - 2.13
     - 1.95
     -
     -
   * - A second OTA pole from its mirrors (1.45 MHz at tt in eco)
     - 1.10
     - 1.49
     - 1.68
     - 2.87
   * - The mirror lag slowed further while a mirror is starved (not kept)
     - 1.14
     - 1.42
     -
     -
   * - The follower's target fitted to hold the pull-up's drop, so the gate settles below VIN
     - 1.10
     - 0.80
     - 0.80 or less
     - 1.13
   * - The OTA's output sink and its conductance to GND faded near GND (not kept)
     - 1.10
     -
     -
     -

At tt in eco the model peaks 8.46 mV above 1.5 V against 10.85 mV on the transistors, and at
fs_85c_1v95 39.2 against 50.7 mV (38.6 mV and 1.20 once the model's supply current was corrected,
below). The output at 0.9 ms agrees within 0.7 mV in every case. The
remaining gap is the large-signal recovery of the OTA's mirrors from the rail after FB crosses
VREF, which a continuous model with one parameter set a speed does not hold. The row stays in
signoff/pending with the fourth attempt's figures. An empty cell was not run for that attempt.

scipy missing on a fresh machine
--------------------------------

``make sim`` and ``make yield`` installed numpy but not scipy, which the model testbench's fit
imports. This went unseen while pyenv's python3, which already had scipy, came first on PATH. Both
targets install scipy into the virtual environment under build/ now.

Model supply current counted twice
----------------------------------

With the OTA's output source and sink and the follower's pull-up drawn from VIN to GND, the model
still took the blocks' whole supply current as its constant iq, so with the first typical card it
drew 8.36 uA at no load in eco and 31.49 uA in fast, against 5.98 and 23.24 uA on the transistors
(an operating point of the model at tt, 1.8 V, code 8, and iq_eco and iq_fast of the fresh-clone
CI run). The regulated figures did not move, because a constant supply current does not reach the
output. The model testbench now sets iq to the blocks' supply current less half the OTA's imax
and the follower's ipull, and the card gives 6.07 and 23.42 uA. model_agreement and the model
rows read as before at tt (``signoff sim signoff/torva.toml model model_noload --corner tt``). At
fs_85c_1v95 in eco the model's power-up peak moved from 39.2 to 38.6 mV above 1.5 V, and
model_start_agreement_skew from 1.13 to 1.20 (``.ci/run`` on a fresh clone), which stays pending.

Capless variant: no-load phase margin with a fixed tail
-------------------------------------------------------

The first torva_cl had torva_core's bias ratios less three quarters of the tail (0.2 uA eco, 1 uA
fast), a floor of 1 uA eco and 5 uA fast and Cc = 20 pF. At no load with 100 pF on the output the
loop crossed at 112 kHz in fast with 35.4 degrees, and at 34 kHz in eco with 41.7 degrees, because
the pass device's transconductance at 2 to 6 uA puts the output pole within a factor of two of the
crossing (scratch runs of the loop testbench's injections at tt). A floor of 2 uA eco and 14 uA
fast and a fast tail of 0.8 uA gave 49.7 and 56.6 degrees. Each later change of Cc, the tail and
its replica moved this margin again (43.6 degrees at tt with Cc = 11 pF and the tail replica at
w = 1.8 um, in ``signoff run signoff/torva_cl.toml``). In the design as it stands the fixed tail
is 0.1 uA eco and 0.4 uA fast, Cc is 11 pF, the eco floor is 3 uA, and the leakage mirror's 1:100
holds the output pole at ff_hot, where 1:70 cost 2 degrees. The worst margin is 46.2 degrees at
ff_hot, eco, no load, 100 pF (cl_phase_margin).

Capless variant: divider pole at full load
------------------------------------------

At ff_hot, 1.1 mA and 100 pF the loop crossed at 1.35 MHz with 43.4 degrees. The divider's tap
and the tree leave about 310 kOhm at FB against the OTA's input gates, a pole near 2.6 MHz. A
1 pF MIM capacitor from SENSE to FB carries the output onto FB above 0.5 MHz, and the margin
there rose to 62.0 degrees (scratch runs of the loop injections at ff_hot).

Capless variant: dropout with an adaptive follower
--------------------------------------------------

With the follower's replica at w = 5 um and torva_buffer's follower, the output at ss_cold,
1.7 V and 1.1 mA was 1.4534 V in eco and 1.4403 V in fast. In dropout the replica carries its
saturated current into the follower, whose VSG then held the gate at 0.94 V with the OTA output at
0.1 V. A replica of w = 3 um and a follower of twice the width gave 1.4828 and 1.4771 V (scratch
operating points at ss_cold). The trimmed accuracy at ss_cold still reached 1.80 % on mismatch
sample 2 (``signoff run signoff/torva_cl.toml``), at 0 C, 1.7 V and 1.1 mA in fast, where the OTA
output sat in its sink's triode region and the loop gain had fallen. 72 pass fingers and a
follower of four units (torva_cl_buffer) give 1.4862 and 1.4834 V with the replica at w = 8 um,
which the Miller loop needs (below), and 1.30 % after trim (cl_dropout, cl_accuracy_trimmed).

Capless variant: the Miller loop at full load
---------------------------------------------

Opened at the follower's input, where the Miller capacitor's own loop through the follower and the
pass device opens too, the loop had 36.1 degrees at ff_hot, eco, 1.1 mA and 100 pF, and a 5 %
load step at 1.1 mA rang back 30 %, while the break at SENSE read 53 degrees or more. With the
gate replica at w = 2 um the margin there was 30.4 degrees. The gate pole must stay above the
output pole, so the replica is w = 8 um and the follower four units of w = 10 um, which give
47.4 degrees at that point and 46.5 degrees at worst (cl_phase_margin_inner, a row since).

Capless variant: power-up peak into no load
-------------------------------------------

The output must not pass 1.6 V in a power-up into no load. Through the Miller capacitor every
charge that moves the OTA output lands on VOUT, which at no load only the floor drains, so the
OTA output's climb from its dropout level to its no-load level (about 0.7 V) lifts the output by
that climb times Cc / (Cc + C_D). Every attempt was run with the power-up testbench at tt in eco,
to 1.8 V, with no load and no load capacitance.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Peak
   * - Cc 20 pF, no slew boost
     - 1.647 V
   * - the boost's first cut, comparators driving a 52 uA source and a 100 uA sink onto the OTA
       output: a source lifted the output through Cc, which kept FB high, so the boost latched,
       and the output went into a relaxation cycle between 1.47 V and VIN
     - 1.88 to 1.95 V
   * - Cc 11 pF, tail and its replica halved to keep the no-load margin
     - 1.633 V
   * - a 24 uA sink onto the OTA output and a 7 uA pull-up onto the pass gate
     - 1.616 V
   * - tail replica back to w = 1.8 um, so the OTA climbs faster while the gate is still low
     - 1.591 V, and 1.611 V once Cc was raised to 13 pF for the no-load margin
   * - Cc back to 11 pF and an eco floor of 3 uA, which drains the charge faster
     - 1.579 V, and 1.596 V to 1.95 V (cl_peak, which the design review extended to 1.95 V)
   * - the comparator boost replaced by the slope path, with its VIN capacitor on the VOUT input's
       node, to 1.95 V
     - 1.610 V (cl_peak, signoff run). A 50 us rail rises at 0.04 V/us, below the node's threshold
   * - a separate VIN input of 2 pF whose threshold lies below 0.04 V/us, with a share into the
       pass gate, to 1.95 V
     - 1.586 V (cl_peak, signoff run)

Faster rails were run with a copy of the power-up testbench outside the repository (VIN from 0 in
2, 20 and 200 us, no load and 9 uA, both speeds, every corner, plain ngspice on the schematics).
With the comparator boost the output peaked at 1.787 V at ff_hot for 2 us and 1.687 V for 20 us
(eco, no load). With the slope path every case stays at or below 1.598 V except 20 us at ff_hot in
eco with no load, 1.612 V, where the rail's 0.1 V/us still carries the output past regulation
before the OTA output has climbed. 2 us peaks at 1.527 V there and 200 us at 1.532 V.

Capless variant: the level comparator boost
-------------------------------------------

The first transient aid compared FB with VREF. Its source onto the OTA output lifted the output
through Cc, which at light load only the floor and the load drain, so the comparator held itself
on (the latch above). A 24 uA sink onto the OTA output released 0.15 us late, and the output then
rose 119 mV above its light-load level during the load's rise (a scratch load step at tt). What
remained, a 7 uA pull-up onto the pass gate outside a dead band of some 16 mV, drew 1.1 uA in eco,
chattered for some 6 us after a rising line step and left every light-load edge missed. The
slope-driven path of torva_cl_slope replaced it, and its dead-band row went with it.

Capless variant: the slope path's bias and idle
-----------------------------------------------

Each input of torva_cl_slope is a complementary common-gate pair whose gates come from a replica
stack standing on a level referred to GND. Each output conducts only once its copy beats a
multiple of the opposite diode of the same stack, so the outputs idle off and the loop rows see
the path idle. The figures below come from the schematics.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Figure (run)
     - Cause and fix
   * - thresholds copied from bias units, 1.25 times the nominal stack current
     - at ff_hot, fast and 9 uA the source output idled at 1.39 uA into the OTA output and the
       output sat at 1.437 V (scratch operating point)
     - the copies' drain-induced current (24 % at lvt, l = 2 um) and the replica's spread passed
       the threshold. Each threshold now copies the opposite diode of the same stack
   * - replica level of nfet_01v8, w = 1 um, l = 2 um
     - gate_p at 0.05 V at ss_cold, the replica's sink out of saturation (scratch operating point)
     - a level of the bias unit's size, 0.19 to 0.56 V over the corners
   * - lvt source outputs on a gate 0.1 V below VIN
     - 0.05 to 0.47 uA into the OTA output at ff_hot and fs, 85 C, 1.95 V, by size, and with
       0.22 uA the output sat 8.5 mV lower at fs, 85 C, 1.95 V and no load than with the path
       removed (scratch operating points)
     - pfet_01v8 source outputs, which leak a few femtoamperes there
   * - mirror units at l = 1 um
     - the copies carried 26 to 32 % more than their diodes, and the sink idled at the edge of
       conduction at ff_hot (scratch operating points)
     - units at l = 2 um, whose copies carry 12 to 20 % more (l = 4 um delayed the copies, below)
   * - the sink's copy against 1.5 times the opposite diode
     - cl_accuracy_trimmed 2.288 % at ff_hot, sample 4, where the sink held 0.47 uA in regulation at
       0 C, 1.95 V, 9 uA in eco (signoff run, then the sample's operating point)
     - twice the opposite diode. Over 20 samples at that point the output then lies within 3 mV of
       the output with the path removed

The path as built idles at 1.49 uA in both speeds at tt (operating points with and without the
cell), and cl_iq_eco reads 9.64 uA (signoff run).

Capless variant: undershoot of a light-load step
------------------------------------------------

At 9 uA the pass device must move its VSG by n Ut ln(1 mA / 9 uA), about 190 mV, to carry 1 mA.
Through Cc the gate follows the output one to one, so the output falls that far within the first
0.25 us of the 1 us edge unless the OTA output moves against Cc. The comparator boost's sink took
the undershoot at tt from 216 to 175 mV in eco and from 139 to 123 mV in fast, late and with a
rebound (above). Attempts with the slope path, each a scratch run of the load-step testbench at
ff_hot in fast, where the figure is worst:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Undershoot
     - Cause and fix
   * - one input fed from VOUT (0.63 pF) and VIN, outputs of w = 40 um, l = 1 um
     - 148.4 mV
     - the outputs' gate area took 0.3 us to reach threshold. Outputs of W/L 4 on a diode of
       w = 0.42 um, l = 4 um (gain 38) gave 134.7 mV
   * - mirror units at l = 4 um, then at l = 1 um
     - 140.7 and 80.6 mV
     - the long units' gate area delays the copies, the short units idle at the edge of conduction
       (previous section). Units at l = 2 um gave 97.9 mV
   * - 1.25 pF and 2.45 pF from VOUT at the same gain
     - 104.4 mV, and a relaxation cycle of 238 mV under and 427 mV over the light-load level
     - a larger charge with a delayed, thresholded path overshoots and retriggers
   * - a behavioural path of 25 pF of K Cf above 0.1 V/us, with a first-order lag of 0, 50 and
       100 ns in place of the cell
     - 58, 78 and 94 mV
     - the transistor path reaches its full current some 0.1 to 0.15 us into the edge, behind the
       input pole (near 1.8 MHz), the mirror nodes and the threshold, and that delay alone costs
       the 75 mV
   * - the sink's threshold raised to twice the opposite diode for mismatch
     - 98 to 120 mV in fast and 156 mV in eco, at worst at ff_hot (signoff run)
     - 0.88 pF from VOUT in place of 0.65 pF: 111.9 mV in fast and 143.9 mV in eco at worst, both
       at ff_hot (signoff run), which meets cl_undershoot_eco

Fast has some 8 uA of cl_iq_fast left, so the second round spent current in fast only. Each
attempt below is a scratch run of the load-step deck that signoff generates, at ff_hot in fast,
with the one change made to the schematics (the design as it stood read 111.8 mV under and
91.8 mV over in the same deck):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Undershoot, overshoot
     - Cause
   * - the slope path's bias line and replica sink at three units in fast, switched by RANGE
     - 131.1 and 116.9 mV
     - each threshold is a ratio of the stack's idle current, so the slope at which an output
       comes on rises with the bias as fast as the input pole does. Not kept
   * - 12 and 24 more fast units in the follower's bias, some 3 and 6 uA
     - 107.8 and 91.4 mV, 106.0 and 91.3 mV
     - a faster follower moves neither edge by more than 6 mV. Not kept
   * - 14 more fast floor devices, some 7 uA
     - 104.8 and 89.5 mV
     - the gate swing to 1 mA shrinks only with the logarithm of the light-load pass current.
       Not kept, because it spends most of cl_iq_fast's room

cl_undershoot_fast stays in signoff/pending with the last figure.

Capless variant: overshoot of the load's release
------------------------------------------------

The gate rises only at its pull-ups, the follower's fixed current, the gate replica and whatever
lifts the OTA output. With the comparator boost, attempts at ff_hot in fast gave 144 mV without
it, 75.1 mV with a 7 uA pull-up onto the gate, 76.0 mV with 14 uA, 78.6 mV with 4 uA and 79.2 mV
with 7 uA and 40 % more fast follower current, and its larger pair and the gate replica raised the
worst to 81.9 mV at fs, 85 C, 1.95 V. The release is slow in its first half (VOUT rises at 0.05
to 0.3 V/us), so a slope path acts late. Attempts, scratch runs of the load-step testbench in
fast:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Overshoot
     - Cause and fix
   * - the slope path onto the OTA output alone
     - 117 mV at ff_hot
     - the follower is cut off while the OTA output rises, and the gate follows at its pull-ups. A
       share of the source output into the gate gave 95 mV at ff_hot and 91.6 mV at fs, 85 C,
       1.95 V, at 0.5, 1 and 2 times the OTA output's share alike
   * - lvt source outputs
     - 88.7 mV at ff_hot
     - they leaked into the OTA output (bias and idle, above)
   * - a behavioural path of 25 pF above 0.1 V/us with no lag, with 0 and 10 pF into the gate
     - 92.4 and 90.5 mV at fs, 85 C, 1.95 V
     - even an ideal slope path misses this row. A pull-up that acts on level, or a faster
       follower pull-up in fast, is still needed
   * - the source's threshold at twice the opposite diode, as the sink's
     - 117 mV at ff_hot (signoff run)
     - 1.5 times on the source side and 0.88 pF from VOUT: 91.6 mV at worst, at ff_hot (signoff
       run), above the comparator boost's 81.9 mV

In the same deck at ff_hot in fast the overshoot forms at the end of the release. Over the first
0.8 us the gate climbs at some 0.17 V/us and the output stays within 38 mV of its loaded level,
but the pass current follows the gate exponentially, and with 0.2 us of the edge left the pass
device's VSG still stands 0.136 V above its light-load value. The output peaks 91.8 mV high at
41.04 us, 0.04 us after the edge, where the gate reaches its light-load level. Doubling the VOUT source's share into
the gate (w = 4 um) read 90.9 mV there, and the larger follower bias and fast floor of the
undershoot's table 91.3 and 89.5 mV, so neither a larger share nor a faster follower pull-up
answers this row.

cl_overshoot_fast stays in signoff/pending with the last figure. In eco the worst is 119.1 mV
against 150 mV.

Capless variant: line step at light load
----------------------------------------

A falling input lands on the pass device's VSG while Cc holds the gate to VOUT, and VOUT then
falls only at the drain rate, too slowly for the VOUT input. The VIN input must carry the OTA
output, and through the follower the gate, with the input. Attempts, scratch runs of the
line-step testbench unless noted:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Deviation
     - Cause and fix
   * - 0.24 pF from VIN on the VOUT input's node
     - 81 mV at ss_cold, eco, 9 uA, and 111 mV at no load
     - 0.06 uA at 0.25 V/us lies below the node's threshold. A separate VIN input with its own
       thresholds and outputs
   * - a separate input of 1 pF at 0.09 uA, gain 19
     - 98 mV at ff_hot, fast, 9 uA
     - the input's pole near 0.7 MHz lagged the edge, so the OTA output fell behind during the
       edge and, with that gain, ran past VIN after it. 0.5 pF at 0.17 uA with gain 38 gave 86 mV
       at ss_cold, where the pfet_01v8 source needs some 0.9 V of gate swing
   * - 1 pF at 0.17 uA with gain 19 and a share into the gate
     - 47 mV at ss_cold, eco, 9 uA
     - its threshold of some 0.1 V/us lies above a 50 us power-up's slope, and the power-up peak
       read 1.611 V at tt to 1.95 V (scratch run, power-up peak above). 2 pF with gain 8 and a
       threshold of 1.5 times on units of twice the width: 70.1 mV at ff_hot, fast, 9 uA, and
       52.5 mV at ss_cold at worst (signoff run)

At ff_hot in fast and 9 uA the 70.1 mV came after the rising edge. The VIN input lagged during
the edge, so the output rose 31 mV and the loop lifted the OTA output as well, and once VIN had
stopped the path went on lifting the gate (VSG 0.110 V at 11.2 us against 0.153 V settled), and
the output fell 70 mV below its level at 11.5 us. The falling edge read 46 mV low within the edge
and 40 mV high after it. In eco at ff_hot and 9 uA the rising edge was the worst as well, 55.3 mV
low after it. The second round's attempts, scratch runs of the signoff line-step deck with the
cell changed, on the schematics:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Deviation
     - Cause and fix
   * - 1, 2, 3, 4, 5, 6, 10 and 16 more p-side common-gate units of the VIN input, switched in by
       RANGE, fast, ff_hot, 9 uA
     - 60.8, 54.1, 48.6, 49.2, 51.4, 53.6, 63.8 and 81.1 mV
     - the wider p side raises the node's current, and with it its pole and its threshold. Beyond
       four units the higher threshold leaves the sink less of the falling edge's current (81.1 mV
       low within that edge at 16 units). Three units were chosen, in fast only
   * - the three fast units switched at the drain alone
     - 61.1 mV in eco at ff_hot and 9 uA (signoff run), 55.3 mV without the units (scratch run)
     - in eco the units' channels stayed on the VIN input's node. Their gates were then switched
       as well and pulled to VIN in eco, which reads 56.3 mV there (scratch run)
   * - the VIN input's gate share halved (w = 0.42 um, l = 1 um), eco, ff_hot, 9 uA
     - 65.3 mV
     - the rising edge's early lag grew, and the drop after the edge grew with it. The drop is
       the loop's recovery from the early rise, not an excess of the share
   * - the VIN sink 1.5 times as wide, eco, ff_hot, 9 uA
     - 89.0 mV
     - the sink over-corrects the falling edge, and the output rose 89 mV after it
   * - three units always on, eco
     - 52.4 mV at ff_hot and 48.6 mV at fs, 85 C, 1.95 V, both at 9 uA
     - the falling edge's lag within the edge is left, and the eco quiescent current rose from
       9.64 to 9.94 uA at tt (scratch run of the cl_iq deck), too near cl_iq_eco's 10 uA for its
       mismatch row, so the units were left to fast only

With three fast units the fast line step at 9 uA and no load read 47.5 to 50.2 mV over the four
corners (scratch runs), from 51.6 to 70.1 mV, and the signoff run with the units switched at gate
and drain gave 56.4 mV at worst for cl_line_step_light, in eco at ff_hot and 9 uA. The same run
failed cl_range_switch, which the design meets, so the units were taken out again:

- cl_range_switch read 171.5 mV at ff_hot at no load. While range_slow passes through the middle
  of its swing, the gate switch and the pull-up onto VIN conduct together and pull the replica's
  gate_p line, which moves both inputs' nodes. A pull-up of l = 20 um in place of l = 0.5 um read
  34.9 mV there and 28.6 to 35.9 mV at ff_hot, fs, 85 C, 1.95 V and tt at no load and 9 uA
  (scratch runs of the cl_range deck), but at ss_cold its model rejects the size (a negative
  pclm), and one of l = 4 um read 59.2 mV at ff_hot, so a stack of short pull-ups is still to be
  tried.
- cl_iq_eco_mismatch read 10.052 uA in sample 10 (9.306 uA at best), while the eco quiescent
  current at tt stayed at 9.636 uA (10.111 uA in the run with the drain switch alone). The design
  without the units misses it too, with 10.070 uA in sample 10 (signoff run after the units were
  taken out), so the eco idle has no margin under mismatch with or without them.

The fast units with a weak pull-up are the candidate for the next attempt, once the eco idle has
room under mismatch.

cl_line_step_light stays in signoff/pending with the last figure.

Capless variant: RANGE switched at light load
---------------------------------------------

With RANGE driving the bias and floor switches directly, switching it at 9 uA with a 1 us edge
moved the output by 146 mV at tt and 296 mV at ff_hot (``signoff run signoff/torva_cl.toml``),
because the floor's 14 uA and the follower's VSG step reached the output faster than the
light-load loop follows. A weak inverter of l = 20 um into 2 pF still switched within 2 us. RANGE
now passes through a current-starved inverter (torva_cl_range), whose 50 nA move 1 pF over some
10 us, and the output moves at most 36.5 mV, at tt and no load (cl_range_switch).

Bias clamp: detect node lifted by a copy of the buffer's bias
-------------------------------------------------------------

The first clamp lifted its detect node with a pfet_01v8_lvt copy (w = 0.42 um, l = 1 um) of the
follower's current source, against a pull-down of nfet_01v8 (w = 0.42 um, l = 1 um) with its gate
on GND and a MOS capacitor. Without the bias at ff_hot the source's gate line IBUF sits only 2 mV
below VIN, and the lvt copy's leakage beat the pull-down, so the clamp let go and the output rose to
1.95 V (VIN from 0 in 50 us, the bias 250 us later, 0.47 uF, eco, on the schematics). The node is
now pulled down by a copy of the bias input diode itself, whose current falls by some six decades
without the bias.

Bias clamp: release set by leakage
----------------------------------

The second clamp pulled its detect node down with one l = 16 um bias unit (50 nA with the bias
on) against the leakage of an lvt PMOS with its gate on VIN. It passed every bias_late row on the
schematics, but the clamp testbench found that it let go at 45 pA of IBIAS at tt and 18 nA at
ff_hot, and at ss_cold it was already open with no bias at all, so an idle bias block's leakage
would have released it. The pull-up is now six l = 16 um PMOS in series, about 100 nA, switched
on by the clamp's own release node, so that it acts only while the clamp holds, against a copy as
wide as the bias input diode. The clamp lets go between 80 and 181 nA of IBIAS (clamp_release on
the extracted clamp), and in regulation the pull-up is off and costs nothing.

Bias clamp: latch powered up open with a slow rail
--------------------------------------------------

Without the lvt leak beside it, the latched pull-up lost the race at power-up when VIN rose
slowly. With VIN from 0 in 5 ms and the bias 6 ms after the start, at ff_hot and at fs, 85 C,
1.95 V, the inverter's output followed VIN from the first millivolts while the detect node lagged,
which switched the pull-up off for good, and the output rose to 1.95 V and was still 0.38 V
above 1.5 V 1 to 2 ms after the bias came (scratch runs of the bias_late testbench on the extracted layout). A
50 us rail did not show it, because the MOS capacitor to VIN carried the node. An lvt PMOS with its
gate on VIN (w = 2 um, l = 5 um) now leaks the node up ahead of the bias copy's own leakage, and
the rows bias_late_rails and bias_late_rails_peak hold rails of 2 us and 5 ms with the bias with
the rail or 6 ms after it.

Bias clamp: hard start with a slowly rising bias
------------------------------------------------

With IBIAS rising over 1 ms (VREF over 10 us), the clamp lets go at 36 % of the nominal bias at
ff_hot. The OTA output then falls within some 0.35 us, the pass device turns fully on and draws
60 to 100 mA into the capacitor, and the follower's pull-up, still at a third of its current, lifts
the gate back too slowly. The output peaked at 1.608 V at ff_hot and 1.654 V at fs, 85 C, 1.95 V
against 1.6 V (bias_late_slow_peak and its skew row). A pull-up chain of half the length released
later and gave 1.561 and 1.597 V (scratch runs with the clamp's schematic), but it let go only at
some 70 % of the nominal bias at ff_hot, so a bias near the low end of its tolerance would have been
held off, and it was not kept. Both rows stand in signoff/pending. A soft start of the reference
inside the macro would bound the output's slope instead.

Bias clamp: no return after the bias dropped out
------------------------------------------------

Once released, the latched pull-up is off, and only one lvt PMOS (w = 2 um, l = 5 um) lifted the
detect node. With the bias dropping out for 3 ms while VIN stayed up, the clamp held again only
after some 0.55 ms at ff_hot, when the output had already reached 1.95 V, and a brown-out to 1.0 V
that reset the bias left the output at 1.886 V (scratch runs of the design review). Five lvt PMOS of
w = 2 um, l = 2 um now leak the node up, with a smaller MOS capacitor, and bias_drop_peak reads
1.534 V at ff_hot and 1.551 V at fs, 85 C, 1.95 V.

Capless variant: output lifted through Cc while the bias is absent
------------------------------------------------------------------

With torva_clamp alone in torva_cl, the output sat at 0.506 V before the bias at tt and 0.542 V
at ff_hot (eco, no load, no load capacitance). As the clamp lifts the OTA output with VIN, Cc
carries some 0.2 V onto C_D, and below 0.7 V of VIN the clamp cannot switch, so the follower keeps
the gate some 0.2 V below VIN and the pass device conducts. A discharge NMOS of lvt, w = 10 um,
on the clamp's detect left 0.198 V at tt, because the node lagged VIN and the device was weak at
low VIN. One of w = 20 um with a MIM coupling capacitor gave 58 mV at tt but 0.315 V at ff_hot and
0.415 V at fs, 85 C, 1.95 V, from the pass array's leakage while VIN is below some 0.4 V, which no
device can hold. torva_cl_bleed now holds VOUT at GND through an nfet_01v8 of w = 4 um with its own
detect, and cl_bias_late_off is judged from the end of the rail's ramp (scratch runs of the
cl_bias_late testbench on the schematics).
