Crossings
=========

The sign-off corners move process, supply, temperature and the passives together, so that ss_cold is
slow, cold, at 1.7 V and with high resistance, and ff_hot is fast, hot, at 1.95 V and with low
resistance. A crossing takes the end of one range against an end of another that those corners never
combine, such as slow transistors at the high supply or fast transistors at the low one. Each block
testbench and each whole-regulator testbench that a block can break is run once at every crossing.
The runs are made by hand and are kept out of CI, because the Makefile's CONFIGS names only
signoff/torva.toml.

signoff/crossings.toml includes signoff/torva.toml, so the cells, the testbenches and the
specification's rows are those of sign-off, and it adds the corners below. Every corner sets VREF =
1.2 V, IBIAS = 500 nA and a static-pin high level of 1.5 V, as the sign-off corners do. Every figure
in this document comes from the schematic netlists. No block is drawn yet, so none comes from an
extracted layout, and the Verilog-A model is not built.

Corners
-------

===============  =======  =======  ===========  =========  ========================================
Corner           Process  VIN (V)  Temperature  res, cap   Crossing
===============  =======  =======  ===========  =========  ========================================
ss_0c_1v70       ss       1.70     0 C          nominal    slow and cold at the low supply
ss_0c_1v95       ss       1.95     0 C          nominal    slow and cold at the high supply
ff_85c_1v70      ff       1.70     85 C         nominal    fast and hot at the low supply
ss_0c_res_low    ss       1.80     0 C          low        slow transistors, low passives
ff_85c_res_high  ff       1.80     85 C         high       fast transistors, high passives
sf_0c            sf       1.80     0 C          nominal    skewed process, cold
sf_85c           sf       1.80     85 C         nominal    skewed process, hot
fs_0c            fs       1.80     0 C          nominal    skewed process, cold
fs_85c           fs       1.80     85 C         nominal    skewed process, hot
sf_0c_1v70       sf       1.70     0 C          nominal    slowest lvt PMOS, cold, low supply
fs_85c_1v95      fs       1.95     85 C         nominal    fastest lvt PMOS, hot, high supply
===============  =======  =======  ===========  =========  ========================================

The only kit passive in the design is the res_high_po divider. The wire loads (cw_*) are plain
capacitors and do not follow the cap corner, so res moves the divider current and cap moves nothing.
Each passive crossing sits at the temperature end that hurts its transistors most, at 1.8 V. Slow
transistors are at 0 C, where headroom is least. Fast transistors are at 85 C, where the pass device
leaks most and a high divider resistance draws the least current to carry that leakage away.

The skewed corners move pfet_01v8_lvt further than ss and ff do. The pass device carries 0.985 mA at
sf and 0 C against 1.488 mA at ss and 0 C, and leaks 9.10 uA at fs and 85 C against 2.91 uA at ff
and 85 C (pass testbench below). For that reason sf_0c_1v70 and fs_85c_1v95 were added, which put
the slowest and the fastest lvt PMOS at the supply end that hurts each.

How the rows apply
------------------

``--corner`` replaces each row's own corners. The iq rows hold at tt alone in the specification,
so at the crossings their limits serve only as a comparison. The dropout row sets VIN = 1.7 V and
both temperature ends itself, so the dropout testbench takes only process and passives from a
crossing, and crossings that differ only in supply or temperature give the same dropout figures.
``--at`` replaces a row's own values of a parameter. The iq testbench is therefore run without it,
so that iq_eco is judged on eco runs and iq_fast on fast runs.

Block testbenches
-----------------

Each block testbench loads its block with its next stage and feeds it through real source
impedances: VIN through 0.1 Ohm, IBIAS from a 500 nA source, RANGE from the static-pin level through
1 kOhm, and gate inputs through 10 kOhm. Where a testbench holds the pass output, a 1.5 V source
holds it through 0.1 Ohm.

==========  ==========================================================  ==========================
Testbench   Conditions                                                   Figures
==========  ==========================================================  ==========================
ota         torva_ota biased by torva_bias, output into torva_buffer     gain_db, offset_mv,
            and torva_pass, with the top-level wire loads. A DC sweep    pole_khz, ugf_khz
            finds the input that puts the output at ``level`` (VIN/2
            unless set), which is the offset, and an AC run at that
            input gives the gain and both frequencies.
buffer      torva_buffer biased by torva_bias, input at VIN - 1 V        gain, gm_us, vsg, pole_mhz
            (inside the OTA's output range of 0.60 to 1.04 V at tt),
            driving torva_pass.
            gm is the gain times the conductance at the gate, from a
            second AC run with the input held, which is exact at low
            frequency because the follower's bulk is on its source.
bias        torva_bias alone. IOTA is swept from 0.50 to 0.80 V and      iota_ua, ibuf_ua,
            IBUF from 0.95 to 1.80 V, with 0.625 V and 1.375 V as the    iota_spread_pct,
            nominal points. The ranges cover the nodes that the OTA      ibuf_spread_pct
            and the buffer present at tt, ss_cold, ff_hot and every
            crossing (0.52 to 0.75 V and 1.00 to 1.78 V, iota_v and
            ibuf_v of the regulation testbench). The spread is the
            worst relative change from the nominal point.
pass        torva_pass alone at VSG = 0.8 V, VSD = 0.2 V and at          ion_ma, ioff_ua
            VSG = 0, VSD = 0.45 V.
divider     torva_trim at code 8 from a held 1.5 V output, trim pins     ratio, current_ua
            from 1.5 V through 1 kOhm, FB into the OTA's input. The
            current includes the complement inverters.
regulation  the whole regulator at 9 uA and at 1.1 mA from operating     vout_light, vout_full,
            points. The error is the worst distance from 1.5 V, the      ota_light, ota_full,
            settled counterpart of the powerup figure.                   iota_v, ibuf_v, error_mv
==========  ==========================================================  ==========================

Hand estimates against the figures at tt:

===========================  ===========================================  =================
Figure                       Estimate                                     tt, eco and fast
===========================  ===========================================  =================
OTA gain                     B gm R_oe = 1.5 x 10.8 uS x 9 MOhm,          43.3, 47.5 dB
                             about 43 dB in both speeds
OTA output pole              R_oe with the 15 to 20 fF of the follower's  0.93, 3.07 MHz
                             gate, the OTA output and its wire, about
                             1 MHz in eco and 3 to 7 times that in fast
OTA unity gain               set by the fold mirror's pole near 3 MHz,    17.5, 65.3 MHz
                             which halves the gain above it, and by
                             the load mirror's pole near 10 MHz, 20 to
                             30 MHz in eco
Follower gm                  1 uA at gm/Id of 17 (moderate inversion at   16.0, 46.2 uS
                             W/L = 8.3) in eco, 4 uA at 11 in fast
Follower gain                gm / (gm + gds), about 0.96                  0.966, 0.966
Pass-gate pole               gm / (2 pi 1.16 pF), 2.2 MHz in eco          2.73, 9.96 MHz
IOTA, IBUF                   4 and 28 units of 50 nA for IOTA, 5 and 20   0.204, 1.41 uA
                             for IBUF                                     0.253, 1.00 uA
Pass on-current, leakage     1.49 mA at ss and 0 C, 2.9 uA at ff and      2.82 mA, 9.2 nA
                             85 C (the cell's own sizing)
Divider ratio, current       200 / 250 units, 1.5 V / 1.5 MOhm            0.80000, 1.000 uA
===========================  ===========================================  =================

The OTA gain in fast is 4 dB above the estimate, which holds in eco. The fast pass-gate pole is
higher than the eco one by more than the follower's gm, because the larger follower VSG in fast
lifts the gate and the pass device's gate capacitance falls with its inversion.

Block figures
-------------

OTA
~~~

| ``signoff sim signoff/torva.toml ota --at fast=0,1 --corner tt -j 2``
| ``signoff sim signoff/crossings.toml ota --at fast=0,1 --corner ss_0c_1v70,ss_0c_1v95,ff_85c_1v70,ss_0c_res_low,ff_85c_res_high,sf_0c,sf_85c,fs_0c,fs_85c,sf_0c_1v70,fs_85c_1v95 -j 2``

===============  ====  =========  ===========  =================  ================
Corner           Bias  Gain (dB)  Offset (mV)  Output pole (kHz)  Unity gain (kHz)
===============  ====  =========  ===========  =================  ================
tt               eco   43.34      1.985        927.9              17460
tt               fast  47.52      0.619        3072               65280
ss_0c_1v70       eco   42.99      1.515        942.7              18710
ss_0c_1v70       fast  47.10      0.342        2923               71800
ss_0c_1v95       eco   43.21      2.313        975.6              19130
ss_0c_1v95       fast  47.37      0.849        3212               72000
ff_85c_1v70      eco   43.35      1.952        792.5              14840
ff_85c_1v70      fast  47.45      0.528        2553               55320
ss_0c_res_low    eco   43.08      1.839        957.9              18880
ss_0c_res_low    fast  47.23      0.546        3091               71810
ff_85c_res_high  eco   43.44      2.258        794.4              14930
ff_85c_res_high  fast  47.64      0.718        2500               55400
sf_0c            eco   42.83      2.189        1022               19760
sf_0c            fast  46.97      0.753        3156               76940
sf_85c           eco   42.94      2.490        860.8              15710
sf_85c           fast  47.11      0.823        2873               61650
fs_0c            eco   43.78      1.615        906.2              17630
fs_0c            fast  47.93      0.452        2957               62560
fs_85c           eco   43.63      1.927        752.1              14260
fs_85c           fast  47.85      0.525        2309               52050
sf_0c_1v70       eco   42.74      1.862        998.7              19600
sf_0c_1v70       fast  46.84      0.544        2845               77240
fs_85c_1v95      eco   43.76      2.373        759.2              14400
fs_85c_1v95      fast  48.09      0.797        2278               52220
===============  ====  =========  ===========  =================  ================

The offset is systematic, with no mismatch. The next table takes the OTA to the output levels that
the dropout and regulation testbenches find at the crossings where it is pushed to either end.

| ``signoff sim signoff/crossings.toml ota --corner ss_0c_1v70 -j 2 --at fast=0 --at level=0.3195``
| ``signoff sim signoff/crossings.toml ota --corner ss_0c_1v70 -j 2 --at fast=1 --at level=0.228``
| ``signoff sim signoff/crossings.toml ota --corner sf_0c_1v70 -j 2 --at fast=0 --at level=0.215``
| ``signoff sim signoff/crossings.toml ota --corner sf_0c_1v70 -j 2 --at fast=1 --at level=0.127``
| ``signoff sim signoff/crossings.toml ota --corner fs_85c_1v95 -j 2 --at fast=0 --at level=1.8695``
| ``signoff sim signoff/crossings.toml ota --corner fs_85c_1v95 -j 2 --at fast=1 --at level=1.8098``

===========  ====  ================  =========  ===========
Corner       Bias  Output level (V)  Gain (dB)  Offset (mV)
===========  ====  ================  =========  ===========
ss_0c_1v70   eco   0.320             42.8       -2.19
ss_0c_1v70   fast  0.228             33.8       -3.08
sf_0c_1v70   eco   0.215             40.6       -2.81
sf_0c_1v70   fast  0.127             14.1       -10.90
fs_85c_1v95  eco   1.869             9.4        25.02
fs_85c_1v95  fast  1.810             12.3       21.82
===========  ====  ================  =========  ===========

Buffer
~~~~~~

| ``signoff sim signoff/torva.toml buffer --at fast=0,1 --corner tt -j 2``
| ``signoff sim signoff/crossings.toml buffer --at fast=0,1 --corner ss_0c_1v70,ss_0c_1v95,ff_85c_1v70,ss_0c_res_low,ff_85c_res_high,sf_0c,sf_85c,fs_0c,fs_85c,sf_0c_1v70,fs_85c_1v95 -j 2``

===============  ====  ======  =======  =======  ===============
Corner           Bias  Gain    gm (uS)  VSG (V)  Gate pole (MHz)
===============  ====  ======  =======  =======  ===============
tt               eco   0.9662  15.95    0.4768   2.727
tt               fast  0.9661  46.22    0.5731   9.963
ss_0c_1v70       eco   0.9627  15.55    0.6054   4.097
ss_0c_1v70       fast  0.9577  47.55    0.6947   12.41
ss_0c_1v95       eco   0.9631  15.51    0.6025   4.085
ss_0c_1v95       fast  0.9582  47.47    0.6921   12.39
ff_85c_1v70      eco   0.9689  16.18    0.3007   1.547
ff_85c_1v70      fast  0.9699  43.49    0.4079   4.546
ss_0c_res_low    eco   0.9629  15.53    0.6042   4.092
ss_0c_res_low    fast  0.9579  47.52    0.6936   12.40
ff_85c_res_high  eco   0.9690  16.17    0.2996   1.641
ff_85c_res_high  fast  0.9701  43.48    0.4068   4.675
sf_0c            eco   0.9596  15.03    0.6552   3.921
sf_0c            fast  0.9484  46.90    0.7431   11.99
sf_85c           eco   0.9658  14.71    0.5091   2.919
sf_85c           fast  0.9630  43.10    0.6114   10.02
fs_0c            eco   0.9682  17.28    0.3892   1.925
fs_0c            fast  0.9695  47.59    0.4843   6.134
fs_85c           eco   0.9702  16.66    0.2458   1.592
fs_85c           fast  0.9713  43.15    0.3546   4.326
sf_0c_1v70       eco   0.9594  15.04    0.6564   3.923
sf_0c_1v70       fast  0.9481  46.93    0.7442   12.00
fs_85c_1v95      eco   0.9704  16.65    0.2442   1.663
fs_85c_1v95      fast  0.9715  43.13    0.3531   4.414
===============  ====  ======  =======  =======  ===============

Bias mirror
~~~~~~~~~~~

| ``signoff sim signoff/torva.toml bias --at fast=0,1 --corner tt -j 2``
| ``signoff sim signoff/crossings.toml bias --at fast=0,1 --corner ss_0c_1v70,ss_0c_1v95,ff_85c_1v70,ss_0c_res_low,ff_85c_res_high,sf_0c,sf_85c,fs_0c,fs_85c,sf_0c_1v70,fs_85c_1v95 -j 2``

===============  ====  =========  ===============  =========  ===============
Corner           Bias  IOTA (uA)  IOTA spread (%)  IBUF (uA)  IBUF spread (%)
===============  ====  =========  ===============  =========  ===============
tt               eco   0.2041     0.3474           0.2525     0.6035
tt               fast  1.407      0.1799           1.003      0.1553
ss_0c_1v70       eco   0.2025     0.3988           0.2520     0.5247
ss_0c_1v70       fast  1.402      0.2070           1.002      0.1350
ss_0c_1v95       eco   0.2042     0.3866           0.2520     0.5247
ss_0c_1v95       fast  1.407      0.1885           1.002      0.1350
ff_85c_1v70      eco   0.2050     0.2990           0.2528     0.6150
ff_85c_1v70      fast  1.411      0.1762           1.005      0.1584
ss_0c_res_low    eco   0.2032     0.3927           0.2520     0.5247
ss_0c_res_low    fast  1.404      0.1971           1.002      0.1350
ff_85c_res_high  eco   0.2056     0.2925           0.2528     0.6150
ff_85c_res_high  fast  1.412      0.1611           1.005      0.1584
sf_0c            eco   0.2033     0.4048           0.2528     0.6455
sf_0c            fast  1.405      0.2015           1.004      0.1661
sf_85c           eco   0.2038     0.3306           0.2524     0.5286
sf_85c           fast  1.408      0.1744           1.004      0.1359
fs_0c            eco   0.2048     0.3372           0.2525     0.6483
fs_0c            fast  1.407      0.1758           1.002      0.1671
fs_85c           eco   0.2059     0.2837           0.2521     0.5293
fs_85c           fast  1.411      0.1587           1.002      0.1363
sf_0c_1v70       eco   0.2025     0.4108           0.2528     0.6455
sf_0c_1v70       fast  1.403      0.2109           1.004      0.1661
fs_85c_1v95      eco   0.2068     0.2773           0.2521     0.5293
fs_85c_1v95      fast  1.413      0.1454           1.002      0.1363
===============  ====  =========  ===============  =========  ===============

Pass device
~~~~~~~~~~~

| ``signoff sim signoff/torva.toml pass --corner tt -j 2``
| ``signoff sim signoff/crossings.toml pass --corner ss_0c_1v70,ss_0c_1v95,ff_85c_1v70,ss_0c_res_low,ff_85c_res_high,sf_0c,sf_85c,fs_0c,fs_85c,sf_0c_1v70,fs_85c_1v95 -j 2``

===============  ===============  ============
Corner           On-current (mA)  Leakage (uA)
===============  ===============  ============
tt               2.821            0.009167
ss_0c_1v70       1.488            7.228e-5
ss_0c_1v95       1.488            7.228e-5
ff_85c_1v70      4.051            2.906
ss_0c_res_low    1.488            7.228e-5
ff_85c_res_high  4.051            2.906
sf_0c            0.9853           3.138e-5
sf_85c           2.119            0.01332
fs_0c            4.003            0.09504
fs_85c           4.326            9.097
sf_0c_1v70       0.9853           3.139e-5
fs_85c_1v95      4.326            9.097
===============  ===============  ============

Divider
~~~~~~~

| ``signoff sim signoff/torva.toml divider --corner tt -j 2``
| ``signoff sim signoff/crossings.toml divider --corner ss_0c_1v70,ss_0c_1v95,ff_85c_1v70,ss_0c_res_low,ff_85c_res_high,sf_0c,sf_85c,fs_0c,fs_85c,sf_0c_1v70,fs_85c_1v95 -j 2``

===============  =======  ============
Corner           Ratio    Current (uA)
===============  =======  ============
tt               0.79999  1.000
ss_0c_1v70       0.79999  1.045
ss_0c_1v95       0.79999  1.045
ff_85c_1v70      0.80000  0.940
ss_0c_res_low    0.79999  1.222
ff_85c_res_high  0.80000  0.827
sf_0c            0.79999  1.012
sf_85c           0.79999  0.972
fs_0c            0.79999  1.012
fs_85c           0.80004  0.972
sf_0c_1v70       0.79999  1.012
fs_85c_1v95      0.80004  0.972
===============  =======  ============

Whole-regulator figures
-----------------------

Dropout
~~~~~~~

``signoff sim signoff/crossings.toml dropout --at fast=0,1 --corner ss_0c_1v70,ss_0c_1v95,ff_85c_1v70,ss_0c_res_low,ff_85c_res_high,sf_0c,sf_85c,fs_0c,fs_85c,sf_0c_1v70,fs_85c_1v95 -j 2``

===============  ====  ===============  ===============  =====================  ================  ================  ======================
Corner           Bias  VOUT at 0 C (V)  Gate at 0 C (V)  OTA output at 0 C (V)  VOUT at 85 C (V)  Gate at 85 C (V)  OTA output at 85 C (V)
===============  ====  ===============  ===============  =====================  ================  ================  ======================
ss_0c_1v70       eco   1.4973           0.938            0.320                  1.5001            1.060             0.597
ss_0c_1v70       fast  1.4962           0.938            0.228                  1.4986            1.060             0.491
ss_0c_1v95       eco   1.4973           0.938            0.320                  1.5001            1.060             0.597
ss_0c_1v95       fast  1.4962           0.938            0.228                  1.4986            1.060             0.491
ff_85c_1v70      eco   1.5005           1.109            0.662                  1.5032            1.228             0.934
ff_85c_1v70      fast  1.4991           1.110            0.567                  1.5005            1.229             0.825
ss_0c_res_low    eco   1.4973           0.938            0.319                  1.5001            1.059             0.597
ss_0c_res_low    fast  1.4962           0.938            0.228                  1.4986            1.060             0.491
ff_85c_res_high  eco   1.5005           1.109            0.662                  1.5032            1.228             0.935
ff_85c_res_high  fast  1.4991           1.110            0.567                  1.5005            1.229             0.825
sf_0c            eco   1.4965           0.889            0.215                  1.4996            1.013             0.496
sf_0c            fast  1.4864           0.890            0.127                  1.4981            1.014             0.391
sf_85c           eco   1.4965           0.889            0.215                  1.4996            1.013             0.496
sf_85c           fast  1.4864           0.890            0.127                  1.4981            1.014             0.391
fs_0c            eco   1.5010           1.159            0.771                  1.5035            1.274             1.038
fs_0c            fast  1.4995           1.160            0.674                  1.5008            1.276             0.927
fs_85c           eco   1.5010           1.159            0.771                  1.5035            1.274             1.038
fs_85c           fast  1.4995           1.160            0.674                  1.5008            1.276             0.927
sf_0c_1v70       eco   1.4965           0.889            0.215                  1.4996            1.013             0.496
sf_0c_1v70       fast  1.4864           0.890            0.127                  1.4981            1.014             0.391
fs_85c_1v95      eco   1.5010           1.159            0.771                  1.5035            1.274             1.038
fs_85c_1v95      fast  1.4995           1.160            0.674                  1.5008            1.276             0.927
===============  ====  ===============  ===============  =====================  ================  ================  ======================

Quiescent current
~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings.toml iq --corner ss_0c_1v70,ss_0c_1v95,ff_85c_1v70,ss_0c_res_low,ff_85c_res_high,sf_0c,sf_85c,fs_0c,fs_85c,sf_0c_1v70,fs_85c_1v95 -j 2``

===============  ========  =========  =============  ==============  ==========
Corner           Eco (uA)  Fast (uA)  VOUT, eco (V)  VOUT, fast (V)  Drift (uA)
===============  ========  =========  =============  ==============  ==========
ss_0c_1v70       5.23      23.1       1.501          1.499           0
ss_0c_1v95       5.27      23.2       1.503          1.501           0
ff_85c_1v70      3.21      12.4       1.658          1.657           0
ss_0c_res_low    5.43      23.3       1.502          1.500           0
ff_85c_res_high  3.02      11.2       1.762          1.761           0
sf_0c            5.25      23.2       1.501          1.500           0
sf_85c           5.19      23.1       1.505          1.502           0
fs_0c            5.07      22.2       1.506          1.503           0
fs_85c           3.25      11.3       1.789          1.789           0
sf_0c_1v70       5.23      23.2       1.500          1.499           0
fs_85c_1v95      3.37      11.4       1.938          1.937           0
===============  ========  =========  =============  ==============  ==========

The regulator needs its 9 uA minimum load. With no load at the hot crossings with a fast lvt PMOS
the pass device leaks more than the divider draws and the output rises (1.66 to 1.94 V), so the
quiescent current there is not a regulating figure.

Loop
~~~~

``signoff sim signoff/crossings.toml loop --at iload=9e-6,1.1e-3 --at esr=0.01 --at fast=0,1 --corner ss_0c_1v70,ss_0c_1v95,ff_85c_1v70,ss_0c_res_low,ff_85c_res_high,sf_0c,sf_85c,fs_0c,fs_85c,sf_0c_1v70,fs_85c_1v95 -j 2``

===============  ====  ====================  =======================  ====================  ======================  =========================  ======================
Corner           Bias  Margin at 9 uA (deg)  Crossover at 9 uA (kHz)  DC gain at 9 uA (dB)  Margin at 1.1 mA (deg)  Crossover at 1.1 mA (kHz)  DC gain at 1.1 mA (dB)
===============  ====  ====================  =======================  ====================  ======================  =========================  ======================
ss_0c_1v70       eco   89.7                  3.69                     61.5                  69.5                    161                        54.3
ss_0c_1v70       fast  89.8                  5.89                     65.7                  87.5                    59.9                       45.6
ss_0c_1v95       eco   89.6                  3.80                     65.8                  67.8                    194                        66.8
ss_0c_1v95       fast  89.8                  6.23                     70.1                  75.8                    302                        70.6
ff_85c_1v70      eco   90.0                  1.41                     53.7                  74.4                    118                        48.1
ff_85c_1v70      fast  90.0                  1.51                     54.5                  79.8                    196                        52.7
ss_0c_res_low    eco   89.6                  3.80                     63.8                  68.5                    184                        62.5
ss_0c_res_low    fast  89.8                  6.18                     68.0                  79.2                    224                        64.2
ff_85c_res_high  eco   90.0                  1.24                     55.3                  71.6                    137                        57.8
ff_85c_res_high  fast  90.0                  1.28                     55.7                  77.7                    227                        62.3
sf_0c            eco   89.7                  3.70                     63.6                  68.9                    179                        62.2
sf_0c            fast  89.8                  5.89                     67.6                  86.3                    81.6                       55.3
sf_85c           eco   89.7                  3.12                     63.3                  69.8                    154                        60.0
sf_85c           fast  89.8                  5.12                     67.7                  77.8                    234                        63.7
fs_0c            eco   89.7                  3.39                     63.0                  69.0                    173                        61.1
fs_0c            fast  89.8                  5.15                     66.7                  76.0                    287                        65.6
fs_85c           eco   92.6                  0.0467                   26.8                  72.9                    128                        56.8
fs_85c           fast  92.9                  0.0422                   26.0                  79.1                    206                        61.2
sf_0c_1v70       eco   89.7                  3.64                     61.2                  70.8                    130                        52.8
sf_0c_1v70       fast  89.8                  5.45                     64.8                  92.3                    6.39                       27.3
fs_85c_1v95      eco   103                   0.00735                  12.7                  72.1                    136                        64.4
fs_85c_1v95      fast  101                   0.00911                  14.5                  78.7                    217                        68.6
===============  ====  ====================  =======================  ====================  ======================  =========================  ======================

Power-up
~~~~~~~~

``signoff sim signoff/crossings.toml powerup --at fast=0,1 --corner ss_0c_1v70,ss_0c_1v95,ff_85c_1v70,ss_0c_res_low,ff_85c_res_high,sf_0c,sf_85c,fs_0c,fs_85c,sf_0c_1v70,fs_85c_1v95 -j 2``

===============  ====  ==================  ================  ==========  ========
Corner           Bias  VOUT at 1.1 mA (V)  VOUT at 9 uA (V)  Error (mV)  Peak (V)
===============  ====  ==================  ================  ==========  ========
ss_0c_1v70       eco   1.4973              1.5001            2.72        1.5001
ss_0c_1v70       fast  1.4962              1.4988            3.81        1.4988
ss_0c_1v95       eco   1.4997              1.5024            2.35        1.5024
ss_0c_1v95       fast  1.4986              1.5002            1.42        1.5002
ff_85c_1v70      eco   1.5032              1.5074            7.42        1.5074
ff_85c_1v70      fast  1.5005              1.5035            3.49        1.5035
ss_0c_res_low    eco   1.4983              1.5010            1.71        1.5010
ss_0c_res_low    fast  1.4976              1.4994            2.40        1.4994
ff_85c_res_high  eco   1.5042              1.5084            8.43        1.5084
ff_85c_res_high  fast  1.5012              1.5042            4.18        1.5042
sf_0c            eco   1.4977              1.5004            2.32        1.5004
sf_0c            fast  1.4966              1.4990            3.40        1.4990
sf_85c           eco   1.5006              1.5038            3.84        1.5038
sf_85c           fast  1.4989              1.5009            1.08        1.5009
fs_0c            eco   1.5020              1.5048            4.80        1.5082
fs_0c            fast  1.5000              1.5018            1.81        1.5018
fs_85c           eco   1.5046              1.5127            12.7        1.5129
fs_85c           fast  1.5014              1.5090            9.01        1.5092
sf_0c_1v70       eco   1.4965              1.4995            3.47        1.4995
sf_0c_1v70       fast  1.4864              1.4984            13.6        1.4984
fs_85c_1v95      eco   1.5059              1.5152            15.2        1.5222
fs_85c_1v95      fast  1.5022              1.5111            11.1        1.5114
===============  ====  ==================  ================  ==========  ========

Regulation
~~~~~~~~~~

| ``signoff sim signoff/torva.toml regulation --at fast=0,1 --corner tt,ss_cold,ff_hot -j 2``
| ``signoff sim signoff/crossings.toml regulation --at fast=0,1 --corner ss_0c_1v70,ss_0c_1v95,ff_85c_1v70,ss_0c_res_low,ff_85c_res_high,sf_0c,sf_85c,fs_0c,fs_85c,sf_0c_1v70,fs_85c_1v95 -j 2``

===============  ====  ==============  ================  =============  ===============  ========  ========  ==========
Corner           Bias  VOUT, 9 uA (V)  VOUT, 1.1 mA (V)  OTA, 9 uA (V)  OTA, 1.1 mA (V)  IOTA (V)  IBUF (V)  Error (mV)
===============  ====  ==============  ================  =============  ===============  ========  ========  ==========
tt               eco   1.5037          1.5008            1.040          0.700            0.586     1.377     3.70
tt               fast  1.5010          1.4992            0.941          0.601            0.705     1.288     1.00
ss_cold          eco   1.5001          1.4973            0.641          0.320            0.623     1.139     2.72
ss_cold          fast  1.4988          1.4962            0.548          0.228            0.737     1.055     3.81
ff_hot           eco   1.5098          1.5055            1.636          1.228            0.528     1.717     9.83
ff_hot           fast  1.5051          1.5020            1.546          1.117            0.660     1.620     5.12
ss_0c_1v70       eco   1.5001          1.4973            0.640          0.320            0.623     1.139     2.72
ss_0c_1v70       fast  1.4988          1.4962            0.548          0.228            0.737     1.055     3.81
ss_0c_1v95       eco   1.5024          1.4997            0.910          0.596            0.623     1.389     2.35
ss_0c_1v95       fast  1.5002          1.4986            0.818          0.504            0.738     1.305     1.42
ff_85c_1v70      eco   1.5074          1.5032            1.358          0.934            0.528     1.468     7.42
ff_85c_1v70      fast  1.5035          1.5005            1.264          0.825            0.660     1.370     3.49
ss_0c_res_low    eco   1.5010          1.4983            0.748          0.434            0.623     1.239     1.71
ss_0c_res_low    fast  1.4994          1.4976            0.656          0.342            0.738     1.155     2.40
ff_85c_res_high  eco   1.5084          1.5042            1.472          1.062            0.528     1.568     8.43
ff_85c_res_high  fast  1.5042          1.5012            1.380          0.951            0.660     1.470     4.18
sf_0c            eco   1.5004          1.4977            0.639          0.329            0.573     1.184     2.32
sf_0c            fast  1.4990          1.4966            0.548          0.239            0.686     1.101     3.40
sf_85c           eco   1.5038          1.5006            0.979          0.617            0.516     1.344     3.84
sf_85c           fast  1.5009          1.4989            0.873          0.511            0.649     1.249     1.08
fs_0c            eco   1.5048          1.5020            1.231          0.890            0.636     1.469     4.80
fs_0c            fast  1.5018          1.5001            1.135          0.792            0.749     1.381     1.81
fs_85c           eco   1.5163          1.5046            1.665          1.168            0.578     1.625     16.3
fs_85c           fast  1.5136          1.5014            1.597          1.056            0.712     1.526     13.6
sf_0c_1v70       eco   1.4995          1.4965            0.530          0.215            0.573     1.084     3.47
sf_0c_1v70       fast  1.4984          1.4864            0.439          0.127            0.686     1.001     13.6
fs_85c_1v95      eco   1.5311          1.5059            1.869          1.335            0.579     1.775     31.1
fs_85c_1v95      fast  1.5271          1.5022            1.810          1.223            0.712     1.676     27.1
===============  ====  ==============  ================  =============  ===============  ========  ========  ==========

Misses
------

No row of the specification is missed by the testbench that it names. The crossings show the
following, each with its figure.

**Settled output at 9 uA at fs, 85 C, 1.95 V.** The regulation testbench settles at 1.5311 V in eco
and 1.5271 V in fast, an error of 31.1 mV and 27.1 mV against the 22.5 mV of function_corners. The
powerup testbench reports 15.2 mV and 11.1 mV there, because it samples the 9 uA output 0.9 ms after
the load step and the loop at 9 uA has a crossover of 7.4 Hz (eco) and a DC gain of 12.7 dB. At
fs_85c (1.8 V) the settled error is 16.3 mV against the 12.7 mV that powerup reports. The cause is
the pass device's leakage of 9.10 uA at VSG = 0, which is close to the 10 uA that the minimum load
and the divider draw. The gate must sit within 7 mV of VIN, which takes the OTA output to 1.87 V
(VIN - 0.08 V). There the OTA's gain is 9.4 dB and its input-referred offset 25.0 mV, which is 31 mV
at the output through the divider.

**Pass device at sf and 0 C.** It carries 0.985 mA at VSG = 0.8 V and VSD = 0.2 V, less than the
1.1 mA for which Torva specification (the list of blocks) sizes it (at the slow corner, 1.7 V and
cold, with its gate at or above 0.9 V) and less than the 1.43 mA of Torva architecture (Blocks). In
the dropout testbench at sf, 0 C, 1.7 V and 1.1 mA the gate sits at 0.889 V (eco) and 0.890 V
(fast). In fast the OTA output falls to 0.127 V, where the OTA's gain is 14.1 dB and its offset
-10.9 mV, and the output falls to 1.4864 V. The dropout row is met with 16 mV to spare. At
sf_0c_1v70 the loop at 1.1 mA in fast has a DC gain of 27.3 dB and a crossover of 6.4 kHz, and the
power-up error is 13.6 mV.

**Pass leakage at fs and 85 C.** The pass device leaks 9.10 uA at VSG = 0 and VSD = 0.45 V, against
the 3 uA that Torva architecture (Blocks) allows at ff_hot. It sets the first miss above.

Not run
-------

The loadstep, linestep, codes and trim testbenches were not run at the crossings, and neither was
the loop at 300 mOhm. No crossing was run with mismatch. The OTA's output-level table comes from
single runs at the levels named, not from a sweep.
