Trim yield
==========

The trim code of every part is set once in production, from one reading of the untrimmed output at
code 8, 27 C, VIN = 1.8 V, 100 uA and eco bias, and is then held for the life of the part. The
trim yield is the share of parts whose held output stays within 1.5 % of 1.5 V over 1.7 to 1.95 V,
9 uA to 1.1 mA, 0 to 85 C and both speeds. ``make yield`` sweeps it over mismatch on the Verilog-A
model. It is a make target and is not part of CI.

Sweep
-----

``make yield`` runs ``python3 -m torva.trimyield`` from the project's root after it draws the layouts
and builds build/model/torva.osdi. The script works in three steps.

1. Two signoff sim runs of signoff/yield.toml give the mismatch spread of the OTA's input offset and
   of the divider's ratio at code 8 at tt, ss_cold and ff_hot, each corner at its own temperature
   and supply.
2. One signoff sim run of the card testbench characterises a model card for each process at the
   reading point and at each held temperature and supply (21 cards).
3. 1000 parts are drawn at each of the three corners (3000 in all) with numpy's default_rng and the
   constant seed 20171. Each part is read on the model, trimmed by torva.trim.choose_code unchanged,
   and held on the model at its code.

A part's process is that of its corner, passives included (tt typical, ss with high res and cap as
at ss_cold, ff with low res and cap as at ff_hot). Its OTA offset adds to the card's vos_eco and
vos_fast, and its divider error sets the card's ratio_error, at the reading point and at every held
point alike.

=======  ====================================================  =================================
Step     Conditions                                            Card
=======  ====================================================  =================================
Reading  27 C, 1.8 V, 100 uA, eco, code 8                      PROCESS_27c_1v80
Held     0, 27 and 85 C, 1.7 and 1.95 V, 9 uA and 1.1 mA,      PROCESS_TEMPc_VIN, one for each
         eco and fast, at the part's code (24 points)          temperature and supply
=======  ====================================================  =================================

A part passes if all 24 of its held outputs are within 1.5 % of 1.5 V. A reading that
choose_code refuses (implausible, or out of the trim range) is a failed part and is counted. Any
failed simulation, missing output or unreadable value stops the run with a non-zero exit, so that no
part is counted from a simulation that did not finish.

The model deck, benches/yield.sp, holds many parts at once. Its run folder gets a file of parts,
yield_parts.spice, which the script writes and the deck includes: a .model card for each part and,
for each of its instances, a copy of the common fixture (benches/yield_part.spice around
benches/fixture.spice) and a model instance with SENSE joined to VOUT, so one operating point
solves 50 parts at the reading point, or 50 parts at four held points. The script sets the deck's
temperature, supply, reference, bias and pin level by its .param lines, as the model testbench
does, and the decks run two at a time.

Mismatch spread
---------------

The offset is the OTA testbench's offset_mv and the ratio is the divider testbench's ratio, each at
samples 1 to 30 (fixed seeds 1 to 30, mismatch only). The OTA, buffer, bias mirror, pass device
and divider are simulated from their extracted layouts. The commands are:

::

    signoff sim signoff/yield.toml ota --corner tt,ss_cold,ff_hot --samples 30 -j 2 --at fast=0,1 --out build/yield/spread_ota
    signoff sim signoff/yield.toml divider --corner tt,ss_cold,ff_hot --samples 30 -j 2 --out build/yield/spread_divider

The offset deviations are taken about their mean, because the card already carries the systematic
offset. Eco and fast offsets of one sample come from the same devices, so they are drawn together with
their measured correlation. The ratio error is the ratio over its nominal 0.8, less one, and is drawn
with its measured mean and sigma.

=========  ====================  =====================  ===========  ================  =================
Corner     Offset sigma, eco     Offset sigma, fast     Correlation  Ratio error mean  Ratio error sigma
=========  ====================  =====================  ===========  ================  =================
tt         3.683 mV              3.106 mV               0.9921       -0.0034 %         0.0606 %
ss_cold    3.693 mV              3.194 mV               0.9940       -0.0035 %         0.0609 %
ff_hot     3.754 mV              3.057 mV               0.9891       -0.0021 %         0.0601 %
=========  ====================  =====================  ===========  ================  =================

Model cards
-----------

The card testbench (``python3 -m torva.cardbench``, a command bench of signoff/yield.toml) runs the
model testbench's characterisation through signoff's header and netlist and writes
torva_model.card into its run folder. signoff/yield.toml includes signoff/torva.toml, so the drawn
blocks are taken from their extraction by their layout keys, as at sign-off. The script checks
every card run for the extracted OTA, buffer, bias mirror, pass device, sink and divider, every
spread sample for the extracted blocks that its testbench holds (the OTA, buffer, bias mirror and
pass device, or the divider), and each card run's temperature and supply. The command is:

::

    signoff sim signoff/yield.toml card --corner tt_27c_1v80,ss_27c_1v80,ff_27c_1v80,tt_0c_1v70,tt_0c_1v95,tt_27c_1v70,tt_27c_1v95,tt_85c_1v70,tt_85c_1v95,ss_0c_1v70,ss_0c_1v95,ss_27c_1v70,ss_27c_1v95,ss_85c_1v70,ss_85c_1v95,ff_0c_1v70,ff_0c_1v95,ff_27c_1v70,ff_27c_1v95,ff_85c_1v70,ff_85c_1v95 -j 2 --out build/yield/cards

Each card is nominal and carries no mismatch.

Results
-------

All figures below come from the model, characterised from the extracted drawn blocks, the
divider included, in one ``make yield`` run on the model with SENSE, the OTA output's conductances
to VIN and GND, the follower's pull-up and the output sink, and the decks of benches/yield.sp. The
script took 920 s on two cores (15 min 24 s for the whole make target) while other runs shared the
machine. It prints the same tables and writes them to build/yield/yield.txt, with every part in
build/yield/parts.csv.

=========  =====  ======  ==================  ==================  =========
Corner     Parts  Passed  Failed at trim      Failed when held    Yield
=========  =====  ======  ==================  ==================  =========
tt         1000   1000    0                   0                   100.00 %
ss_cold    1000   1000    0                   0                   100.00 %
ff_hot     1000   1000    0                   0                   100.00 %
All        3000   3000    0                   0                   100.00 %
=========  =====  ======  ==================  ==================  =========

No part failed. The worst held part of each corner is given below. Every one is lowest at 0 C,
1.7 V, 1.1 mA and fast bias.

=========  ====  =============  ==============  ============  ==========  ====  ========
Corner     Part  Offset, eco    Offset, fast    Ratio error   Reading     Code  Worst
=========  ====  =============  ==============  ============  ==========  ====  ========
tt         44    +8.157 mV      +5.530 mV       +0.0827 %     1.511538 V  6     -0.779 %
ss_cold    83    +1.546 mV      +0.222 mV       -0.0872 %     1.503887 V  7     -0.693 %
ff_hot     712   +5.275 mV      +3.225 mV       -0.0466 %     1.511833 V  6     -0.757 %
=========  ====  =============  ==============  ============  ==========  ====  ========

The worst part of the whole sweep is tt part 44, at -0.779 %, which leaves 0.72 % of the
window. Before trim, the readings lie this far from 1.5 V:

=========  =========  ==========  ==================
Corner     Mean       Sigma       Range
=========  =========  ==========  ==================
tt         +0.182 %   0.319 %     -0.822 to +1.298 %
ss_cold    +0.050 %   0.305 %     -1.109 to +0.982 %
ff_hot     +0.315 %   0.317 %     -0.664 to +1.177 %
All        +0.182 %   0.332 %     -1.109 to +1.298 %
=========  =========  ==========  ==================

The trim codes chosen are given below. Other stands for codes 0 to 4 and 12 to 15 and for parts
with no code.

=========  ====  ====  ====  ====  ====  ====  ====  =====
Corner     5     6     7     8     9     10    11    Other
=========  ====  ====  ====  ====  ====  ====  ====  =====
tt         1     37    366   507   88    1     0     0
ss_cold    0     11    246   584   156   3     0     0
ff_hot     0     89    502   378   31    0     0     0
All        1     137   1114  1469  275   4     0     0
=========  ====  ====  ====  ====  ====  ====  ====  =====

Codes 6 to 9 cover 99.8 % of the parts, and no part needs a code below 5 or above 10.

Limits of the sweep
-------------------

The sweep samples only the OTA offset and the divider ratio, which set the regulated output. The
OTA testbench loads the OTA with the bias mirror, buffer and pass device, so the offset includes the
mismatch of the bias current that feeds it. Mismatch of the buffer and pass device is suppressed by
the loop gain and is not sampled.

Each offset is measured at its corner's own temperature and supply and applied unchanged at every
held point. Its drift with temperature and supply is not sampled, while the systematic drift is
carried by the cards.

The divider error is one factor on every code, as the model's ratio_error is. The codes testbench
holds each code to the divider's nominal ratio at sign-off (the trim_ratio row of
signoff/torva.toml).

No part of this sweep was compared on transistors. The transistor trim testbench (the
accuracy_trimmed row) runs in ``make test``, not in ``make yield``.
