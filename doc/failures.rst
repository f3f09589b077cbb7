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
