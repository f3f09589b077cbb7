Crossings
=========

The sign-off corners move process, supply, temperature and the passives together, so that ss_cold is
slow, cold, at 1.7 V and with high resistance, and ff_hot is fast, hot, at 1.95 V and with low
resistance. A crossing takes the end of one range against an end of another that those corners never
combine, such as slow transistors at the high supply or fast transistors at the low one. Each block
testbench and each whole-regulator testbench that a block can break is run once at every crossing.
The runs are made by hand and are kept out of CI, because the Makefile's CONFIGS does not name
signoff/crossings.toml.

signoff/crossings.toml includes signoff/torva.toml, so the cells, the testbenches and the
specification's rows are those of sign-off, and it adds the corners below. Every corner sets VREF =
1.2 V, IBIAS = 500 nA and a static-pin high level of 1.5 V, as the sign-off corners do. The OTA,
the buffer and the bias mirror are drawn, and signoff/torva_cells.toml gives them layout keys, so every
figure in this document comes from their extracted netlists (``make layout`` builds the GDS first)
together with the schematic netlists of the pass device and the divider. The Verilog-A model is not
built.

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

The skewed corners move pfet_01v8_lvt further than ss and ff do. The pass device carries 0.931 mA at
sf and 0 C against 1.480 mA at ss and 0 C, and leaks 6.15 uA at fs and 85 C against 1.86 uA at ff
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
            (inside the OTA's output range of 0.59 to 1.02 V at tt),
            driving torva_pass.
            gm is the gain times the conductance at the gate, from a
            second AC run with the input held, which is exact at low
            frequency because the follower's bulk is on its source.
bias        torva_bias alone. IOTA is swept from 0.50 to 0.80 V and      iota_ua, ibuf_ua,
            IBUF from 0.95 to 1.80 V, with 0.625 V and 1.375 V as the    iota_spread_pct,
            nominal points. The ranges cover the nodes that the OTA      ibuf_spread_pct
            and the buffer present at tt, ss_cold, ff_hot and every
            crossing (0.52 to 0.75 V and 1.00 to 1.77 V, iota_v and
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
OTA output pole              R_oe with the 25 to 30 fF of the follower's  0.61, 2.05 MHz
                             gate, the OTA output and its wires, of
                             which the extracted OTA output holds 13 fF,
                             about 0.6 MHz in eco and 3 to 7 times that
                             in fast
OTA unity gain               set by the fold mirror's pole near 3 MHz,    14.1, 54.7 MHz
                             which halves the gain above it, and by
                             the load mirror's pole near 10 MHz, 20 to
                             30 MHz in eco
Follower gm                  1 uA at gm/Id of 17 (moderate inversion at   16.0, 46.2 uS
                             W/L = 8.3) in eco, 4 uA at 11 in fast
Follower gain                gm / (gm + gds), about 0.96                  0.966, 0.966
Pass-gate pole               gm / (2 pi 1.87 pF), 1.4 MHz in eco          1.85, 6.69 MHz
IOTA, IBUF                   4 and 28 units of 50 nA for IOTA, 5 and 20   0.204, 1.41 uA
                             for IBUF                                     0.253, 1.00 uA
Pass on-current, leakage     1.48 mA at ss and 0 C, 1.9 uA at ff and      2.94 mA, 6.0 nA
                             85 C (the cell's own sizing)
Divider ratio, current       200 / 250 units, 1.5 V / 1.5 MOhm            0.79999, 1.000 uA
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
tt               eco   43.34      1.985        608.1              14140
tt               fast  47.52      0.619        2047               54740
ss_0c_1v70       eco   42.99      1.515        626.3              15060
ss_0c_1v70       fast  47.10      0.342        2011               59920
ss_0c_1v95       eco   43.21      2.313        641.6              15370
ss_0c_1v95       fast  47.37      0.849        2141               60070
ff_85c_1v70      eco   43.35      1.952        534.1              12220
ff_85c_1v70      fast  47.45      0.528        1778               47010
ss_0c_res_low    eco   43.08      1.839        633.4              15180
ss_0c_res_low    fast  47.23      0.546        2088               59930
ff_85c_res_high  eco   43.44      2.258        534.1              12290
ff_85c_res_high  fast  47.64      0.718        1736               47080
sf_0c            eco   42.83      2.189        670.9              15800
sf_0c            fast  46.97      0.753        2140               63620
sf_85c           eco   42.94      2.490        563.0              12770
sf_85c           fast  47.11      0.823        1919               51550
fs_0c            eco   43.78      1.615        607.7              14420
fs_0c            fast  47.93      0.452        2023               53150
fs_85c           eco   43.63      1.927        509.9              11840
fs_85c           fast  47.85      0.525        1614               44410
sf_0c_1v70       eco   42.74      1.862        659.3              15680
sf_0c_1v70       fast  46.84      0.544        1987               63840
fs_85c_1v95      eco   43.76      2.373        512.9              11940
fs_85c_1v95      fast  48.09      0.797        1587               44540
===============  ====  =========  ===========  =================  ================

The offset is systematic, with no mismatch. The next table takes the OTA to the output levels that
the dropout and regulation testbenches find at the crossings where it is pushed to either end.

| ``signoff sim signoff/crossings.toml ota --corner ss_0c_1v70 -j 2 --at fast=0 --at level=0.3161``
| ``signoff sim signoff/crossings.toml ota --corner ss_0c_1v70 -j 2 --at fast=1 --at level=0.2250``
| ``signoff sim signoff/crossings.toml ota --corner sf_0c_1v70 -j 2 --at fast=0 --at level=0.2100``
| ``signoff sim signoff/crossings.toml ota --corner sf_0c_1v70 -j 2 --at fast=1 --at level=0.1219``
| ``signoff sim signoff/crossings.toml ota --corner fs_85c_1v95 -j 2 --at fast=0 --at level=1.7744``
| ``signoff sim signoff/crossings.toml ota --corner fs_85c_1v95 -j 2 --at fast=1 --at level=1.7003``

===========  ====  ================  =========  ===========
Corner       Bias  Output level (V)  Gain (dB)  Offset (mV)
===========  ====  ================  =========  ===========
ss_0c_1v70   eco   0.316             42.8       -2.22
ss_0c_1v70   fast  0.225             33.2       -3.15
sf_0c_1v70   eco   0.210             40.4       -2.85
sf_0c_1v70   fast  0.122             13.3       -11.95
fs_85c_1v95  eco   1.774             25.4       11.07
fs_85c_1v95  fast  1.700             25.1       7.99
===========  ====  ================  =========  ===========

Buffer
~~~~~~

| ``signoff sim signoff/torva.toml buffer --at fast=0,1 --corner tt -j 2``
| ``signoff sim signoff/crossings.toml buffer --at fast=0,1 --corner ss_0c_1v70,ss_0c_1v95,ff_85c_1v70,ss_0c_res_low,ff_85c_res_high,sf_0c,sf_85c,fs_0c,fs_85c,sf_0c_1v70,fs_85c_1v95 -j 2``

===============  ====  ======  =======  =======  ===============
Corner           Bias  Gain    gm (uS)  VSG (V)  Gate pole (MHz)
===============  ====  ======  =======  =======  ===============
tt               eco   0.9662  15.95    0.4768   1.847
tt               fast  0.9661  46.22    0.5731   6.685
ss_0c_1v70       eco   0.9627  15.55    0.6054   2.652
ss_0c_1v70       fast  0.9577  47.55    0.6947   8.015
ss_0c_1v95       eco   0.9631  15.51    0.6025   2.644
ss_0c_1v95       fast  0.9582  47.47    0.6921   8.005
ff_85c_1v70      eco   0.9689  16.18    0.3007   1.004
ff_85c_1v70      fast  0.9699  43.49    0.4079   2.972
ss_0c_res_low    eco   0.9629  15.53    0.6042   2.648
ss_0c_res_low    fast  0.9579  47.52    0.6936   8.011
ff_85c_res_high  eco   0.9690  16.17    0.2996   1.056
ff_85c_res_high  fast  0.9701  43.48    0.4068   3.039
sf_0c            eco   0.9596  15.03    0.6552   2.527
sf_0c            fast  0.9484  46.90    0.7431   7.727
sf_85c           eco   0.9658  14.71    0.5091   1.962
sf_85c           fast  0.9630  43.10    0.6114   6.641
fs_0c            eco   0.9682  17.28    0.3892   1.253
fs_0c            fast  0.9695  47.59    0.4843   4.102
fs_85c           eco   0.9702  16.66    0.2458   1.023
fs_85c           fast  0.9713  43.15    0.3546   2.786
sf_0c_1v70       eco   0.9594  15.04    0.6564   2.528
sf_0c_1v70       fast  0.9481  46.93    0.7442   7.730
fs_85c_1v95      eco   0.9704  16.65    0.2442   1.062
fs_85c_1v95      fast  0.9715  43.13    0.3531   2.832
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
tt               2.945            0.005958
ss_0c_1v70       1.480            6.474e-5
ss_0c_1v95       1.480            6.474e-5
ff_85c_1v70      4.386            1.863
ss_0c_res_low    1.480            6.474e-5
ff_85c_res_high  4.386            1.863
sf_0c            0.9310           3.621e-5
sf_85c           2.185            0.009008
fs_0c            4.268            0.05919
fs_85c           4.744            6.150
sf_0c_1v70       0.9310           3.621e-5
fs_85c_1v95      4.744            6.150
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
ss_0c_1v70       eco   1.4972           0.934            0.316                  1.5001            1.058             0.596
ss_0c_1v70       fast  1.4961           0.935            0.225                  1.4986            1.058             0.489
ss_0c_1v95       eco   1.4972           0.934            0.316                  1.5001            1.058             0.596
ss_0c_1v95       fast  1.4961           0.935            0.225                  1.4986            1.058             0.489
ff_85c_1v70      eco   1.5004           1.103            0.655                  1.5031            1.224             0.931
ff_85c_1v70      fast  1.4991           1.103            0.560                  1.5005            1.225             0.821
ss_0c_res_low    eco   1.4972           0.934            0.316                  1.5001            1.058             0.596
ss_0c_res_low    fast  1.4961           0.935            0.225                  1.4986            1.058             0.489
ff_85c_res_high  eco   1.5004           1.103            0.655                  1.5031            1.224             0.931
ff_85c_res_high  fast  1.4991           1.103            0.560                  1.5005            1.225             0.821
sf_0c            eco   1.4965           0.884            0.210                  1.4996            1.010             0.492
sf_0c            fast  1.4851           0.885            0.122                  1.4981            1.010             0.388
sf_85c           eco   1.4965           0.884            0.210                  1.4996            1.010             0.492
sf_85c           fast  1.4851           0.885            0.122                  1.4981            1.010             0.388
fs_0c            eco   1.5010           1.155            0.767                  1.5035            1.274             1.037
fs_0c            fast  1.4994           1.155            0.669                  1.5007            1.275             0.926
fs_85c           eco   1.5010           1.155            0.767                  1.5035            1.274             1.037
fs_85c           fast  1.4994           1.155            0.669                  1.5007            1.275             0.926
sf_0c_1v70       eco   1.4965           0.884            0.210                  1.4996            1.010             0.492
sf_0c_1v70       fast  1.4851           0.885            0.122                  1.4981            1.010             0.388
fs_85c_1v95      eco   1.5010           1.155            0.767                  1.5035            1.274             1.037
fs_85c_1v95      fast  1.4994           1.155            0.669                  1.5007            1.275             0.926
===============  ====  ===============  ===============  =====================  ================  ================  ======================

Quiescent current
~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings.toml iq --corner ss_0c_1v70,ss_0c_1v95,ff_85c_1v70,ss_0c_res_low,ff_85c_res_high,sf_0c,sf_85c,fs_0c,fs_85c,sf_0c_1v70,fs_85c_1v95 -j 2``

===============  ========  =========  =============  ==============  ==========
Corner           Eco (uA)  Fast (uA)  VOUT, eco (V)  VOUT, fast (V)  Drift (uA)
===============  ========  =========  =============  ==============  ==========
ss_0c_1v70       5.24      23.1       1.501          1.499           0
ss_0c_1v95       5.28      23.2       1.503          1.501           0
ff_85c_1v70      3.31      13.2       1.626          1.625           0
ss_0c_res_low    5.44      23.3       1.502          1.500           0
ff_85c_res_high  3.02      11.3       1.735          1.734           0
sf_0c            5.26      23.3       1.501          1.500           0
sf_85c           5.20      23.1       1.505          1.502           0
fs_0c            5.12      22.4       1.506          1.502           0
fs_85c           3.25      11.3       1.785          1.785           0
sf_0c_1v70       5.24      23.2       1.500          1.499           0
fs_85c_1v95      3.37      11.4       1.934          1.933           0
===============  ========  =========  =============  ==============  ==========

The regulator needs its 9 uA minimum load. With no load at the hot crossings with a fast lvt PMOS
the pass device leaks more than the divider draws and the output rises (1.63 to 1.93 V), so the
quiescent current there is not a regulating figure.

Loop
~~~~

``signoff sim signoff/crossings.toml loop --at iload=9e-6,1.1e-3 --at esr=0.01 --at fast=0,1 --corner ss_0c_1v70,ss_0c_1v95,ff_85c_1v70,ss_0c_res_low,ff_85c_res_high,sf_0c,sf_85c,fs_0c,fs_85c,sf_0c_1v70,fs_85c_1v95 -j 2``

===============  ====  ====================  =======================  ====================  ======================  =========================  ======================
Corner           Bias  Margin at 9 uA (deg)  Crossover at 9 uA (kHz)  DC gain at 9 uA (dB)  Margin at 1.1 mA (deg)  Crossover at 1.1 mA (kHz)  DC gain at 1.1 mA (dB)
===============  ====  ====================  =======================  ====================  ======================  =========================  ======================
ss_0c_1v70       eco   89.5                  3.67                     63.0                  60.9                    168                        56.0
ss_0c_1v70       fast  89.7                  5.84                     67.1                  87.1                    59.5                       46.8
ss_0c_1v95       eco   89.5                  3.77                     67.0                  58.0                    198                        68.9
ss_0c_1v95       fast  89.7                  6.16                     71.3                  70.6                    314                        72.7
ff_85c_1v70      eco   89.8                  1.71                     57.0                  65.8                    128                        49.8
ff_85c_1v70      fast  90.0                  1.96                     58.4                  74.8                    214                        54.5
ss_0c_res_low    eco   89.5                  3.77                     65.2                  59.0                    189                        64.6
ss_0c_res_low    fast  89.7                  6.12                     69.4                  76.1                    229                        66.0
ff_85c_res_high  eco   89.8                  1.58                     59.0                  62.3                    146                        60.0
ff_85c_res_high  fast  90.0                  1.76                     60.1                  72.2                    244                        64.6
sf_0c            eco   89.5                  3.67                     65.0                  60.3                    182                        64.2
sf_0c            fast  89.7                  5.81                     69.0                  86.2                    74.3                       56.1
sf_85c           eco   89.5                  3.13                     64.9                  60.3                    160                        62.1
sf_85c           fast  89.7                  5.15                     69.3                  73.1                    245                        65.7
fs_0c            eco   89.5                  3.43                     64.6                  59.0                    180                        63.2
fs_0c            fast  89.7                  5.28                     68.4                  70.0                    304                        67.7
fs_85c           eco   90.4                  0.239                    42.7                  64.0                    137                        59.1
fs_85c           fast  90.5                  0.195                    41.0                  74.1                    223                        63.5
sf_0c_1v70       eco   89.5                  3.61                     62.7                  65.2                    133                        54.3
sf_0c_1v70       fast  89.7                  5.34                     66.2                  92.0                    6.13                       28.4
fs_85c_1v95      eco   90.6                  0.143                    39.8                  63.1                    143                        66.7
fs_85c_1v95      fast  90.7                  0.118                    38.2                  73.6                    233                        70.9
===============  ====  ====================  =======================  ====================  ======================  =========================  ======================

Power-up
~~~~~~~~

``signoff sim signoff/crossings.toml powerup --at fast=0,1 --corner ss_0c_1v70,ss_0c_1v95,ff_85c_1v70,ss_0c_res_low,ff_85c_res_high,sf_0c,sf_85c,fs_0c,fs_85c,sf_0c_1v70,fs_85c_1v95 -j 2``

This table was run after the power-up overshoot into 9 uA was fixed (Torva design failures, Power-up
overshoot into the minimum load), with the eco follower at 1.8 uA. The other tables of this
document were run before that fix, with the eco follower at 1 uA, and have not been run again.
The first three starts begin at 1.1 mA, and the fourth starts into 9 uA with a 0.2 us step ceiling.
The voltages are those of the normal start, the 9 uA start column is that start's own error, and
the error and peak are the worst of the four starts.

===============  ====  ==================  ================  =================  ==========  ========
Corner           Bias  VOUT at 1.1 mA (V)  VOUT at 9 uA (V)  9 uA start (mV)    Error (mV)  Peak (V)
===============  ====  ==================  ================  =================  ==========  ========
ss_0c_1v70       eco   1.4969              1.4997            0.35               3.09        1.4996
ss_0c_1v70       fast  1.4961              1.4987            1.26               3.90        1.4987
ss_0c_1v95       eco   1.4993              1.5019            1.91               1.91        1.5023
ss_0c_1v95       fast  1.4985              1.5002            0.17               1.46        1.5002
ff_85c_1v70      eco   1.5028              1.5066            6.58               6.59        1.5066
ff_85c_1v70      fast  1.5005              1.5032            3.18               3.18        1.5032
ss_0c_res_low    eco   1.4979              1.5006            0.57               2.07        1.5006
ss_0c_res_low    fast  1.4976              1.4993            0.68               2.44        1.4993
ff_85c_res_high  eco   1.5038              1.5075            7.52               7.52        1.5102
ff_85c_res_high  fast  1.5011              1.5038            3.80               3.80        1.5038
sf_0c            eco   1.4973              1.5000            0.01               2.72        1.5000
sf_0c            fast  1.4964              1.4989            1.06               3.57        1.4989
sf_85c           eco   1.5002              1.5033            3.32               3.32        1.5033
sf_85c           fast  1.4989              1.5008            0.81               1.12        1.5008
fs_0c            eco   1.5016              1.5043            4.31               4.31        1.5080
fs_0c            fast  1.5000              1.5017            1.71               1.71        1.5017
fs_85c           eco   1.5042              1.5098            10.5               10.5        1.5118
fs_85c           fast  1.5014              1.5070            7.42               7.42        1.5074
sf_0c_1v70       eco   1.4960              1.4990            0.96               4.01        1.4990
sf_0c_1v70       fast  1.4851              1.4983            1.70               14.9        1.4983
fs_85c_1v95      eco   1.5054              1.5116            18.3               18.3        1.5206
fs_85c_1v95      fast  1.5021              1.5085            9.29               9.29        1.5093
===============  ====  ==================  ================  =================  ==========  ========

Regulation
~~~~~~~~~~

| ``signoff sim signoff/torva.toml regulation --at fast=0,1 --corner tt,ss_cold,ff_hot -j 2``
| ``signoff sim signoff/crossings.toml regulation --at fast=0,1 --corner ss_0c_1v70,ss_0c_1v95,ff_85c_1v70,ss_0c_res_low,ff_85c_res_high,sf_0c,sf_85c,fs_0c,fs_85c,sf_0c_1v70,fs_85c_1v95 -j 2``

===============  ====  ==============  ================  =============  ===============  ========  ========  ==========
Corner           Bias  VOUT, 9 uA (V)  VOUT, 1.1 mA (V)  OTA, 9 uA (V)  OTA, 1.1 mA (V)  IOTA (V)  IBUF (V)  Error (mV)
===============  ====  ==============  ================  =============  ===============  ========  ========  ==========
tt               eco   1.5036          1.5007            1.024          0.692            0.586     1.377     3.56
tt               fast  1.5009          1.4992            0.924          0.593            0.705     1.288     0.916
ss_cold          eco   1.5000          1.4972            0.629          0.316            0.623     1.139     2.75
ss_cold          fast  1.4987          1.4961            0.537          0.225            0.737     1.055     3.90
ff_hot           eco   1.5093          1.5054            1.603          1.215            0.528     1.717     9.33
ff_hot           fast  1.5047          1.5019            1.508          1.104            0.660     1.620     4.65
ss_0c_1v70       eco   1.5000          1.4972            0.629          0.316            0.623     1.139     2.76
ss_0c_1v70       fast  1.4987          1.4961            0.536          0.225            0.737     1.055     3.90
ss_0c_1v95       eco   1.5022          1.4996            0.896          0.587            0.623     1.389     2.23
ss_0c_1v95       fast  1.5002          1.4985            0.803          0.496            0.738     1.305     1.46
ff_85c_1v70      eco   1.5071          1.5031            1.332          0.931            0.528     1.468     7.07
ff_85c_1v70      fast  1.5032          1.5005            1.234          0.821            0.660     1.370     3.18
ss_0c_res_low    eco   1.5009          1.4982            0.736          0.428            0.623     1.239     1.76
ss_0c_res_low    fast  1.4993          1.4976            0.643          0.336            0.738     1.155     2.44
ff_85c_res_high  eco   1.5080          1.5041            1.443          1.053            0.528     1.568     8.01
ff_85c_res_high  fast  1.5038          1.5011            1.346          0.942            0.660     1.470     3.80
sf_0c            eco   1.5003          1.4976            0.626          0.321            0.573     1.184     2.39
sf_0c            fast  1.4989          1.4964            0.534          0.231            0.686     1.101     3.57
sf_85c           eco   1.5037          1.5006            0.963          0.609            0.516     1.344     3.69
sf_85c           fast  1.5008          1.4989            0.857          0.504            0.649     1.249     1.12
fs_0c            eco   1.5047          1.5019            1.213          0.882            0.636     1.469     4.65
fs_0c            fast  1.5017          1.5000            1.116          0.784            0.749     1.381     1.71
fs_85c           eco   1.5113          1.5045            1.602          1.162            0.578     1.625     11.3
fs_85c           fast  1.5076          1.5014            1.524          1.050            0.712     1.526     7.60
sf_0c_1v70       eco   1.4994          1.4965            0.518          0.210            0.573     1.084     3.53
sf_0c_1v70       fast  1.4983          1.4851            0.427          0.122            0.686     1.001     14.9
fs_85c_1v95      eco   1.5137          1.5058            1.774          1.325            0.579     1.775     13.7
fs_85c_1v95      fast  1.5099          1.5021            1.700          1.212            0.712     1.676     9.89
===============  ====  ==============  ================  =============  ===============  ========  ========  ==========

Misses
------

No row of the specification is missed at any crossing. The closest figures are the power-up error
of 18.3 mV at fs_85c_1v95 in eco from the start into 9 uA, and 14.9 mV at sf_0c_1v70 in fast
(function_corners, at most 22.5 mV), the dropout output of 1.4851 V
at sf and 0 C in fast (dropout, at least 1.47 V) and the phase margin of 58.0 degrees at ss_0c_1v95
in eco at 1.1 mA (phase_margin, at least 45 degrees). Against the block rows of the drawn cells,
taken as a comparison, the OTA gain is at least 42.74 dB, the gate pole at least 1.004 MHz and the
IOTA spread at most 0.411 %.

**Settled output at 9 uA at fs, 85 C, 1.95 V.** While the pass device had L = 0.5 um it leaked
9.10 uA at VSG = 0 here, close to the 10 uA that the minimum load and the divider draw, and the
regulation testbench settled 31.1 mV above 1.5 V, beyond the 22.5 mV of function_corners. At
L = 0.6 um it leaks 6.15 uA. The OTA output at 9 uA sits at 1.774 V in eco and 1.700 V in fast,
where the OTA keeps 25.4 dB and 25.1 dB of gain, and the output settles at 1.5137 V and 1.5099 V,
an error of 13.7 mV and 9.89 mV. The loop at 9 uA has a DC gain of 39.8 dB and a crossover of
143 Hz in eco. The case is kept as rows of the project's own, regulation_skew and dropout_skew in
signoff/torva_skew.toml, which hold the settled error and the dropout output to the limits of
function_corners and dropout at fs_85c_1v95 and sf_0c_1v70 and are run in CI.

**Pass device at sf and 0 C.** This is a block figure at a skew corner, and no row's limit is
missed. The pass device carries 0.931 mA at VSG = 0.8 V and VSD = 0.2 V, below the 1.43 mA that
Torva architecture (Blocks) sets at ss_cold. Torva specification (the list of blocks) sizes it at
the slow corner, where it carries 1.480 mA and the dropout testbench puts the gate at 0.935 V. In
the dropout testbench at sf, 0 C, 1.7 V and 1.1 mA the gate sits at 0.884 V (eco) and 0.885 V
(fast), and the output at 1.4965 V and 1.4851 V, which meets the dropout row with 15 mV to spare. In
fast the OTA output falls to 0.122 V, where the OTA's gain is 13.3 dB and its offset -11.9 mV. At
sf_0c_1v70 the loop at 1.1 mA in fast has a DC gain of 28.4 dB and a crossover of 6.1 kHz.

**Pass leakage at fs and 85 C.** This is also a block figure at a skew corner. The pass device leaks
6.15 uA at VSG = 0 and VSD = 0.45 V, against the 3 uA that Torva architecture (Blocks) allows at
ff_hot, where it leaks 1.86 uA. It sets the settled error at fs_85c_1v95 above.

Not run
-------

The loadstep, linestep, codes and trim testbenches were not run at the crossings, and neither was
the loop at 300 mOhm. No crossing was run with mismatch. The OTA's output-level table comes from
single runs at the levels named, not from a sweep.
