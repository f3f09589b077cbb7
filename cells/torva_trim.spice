.subckt torva_trim_unit top bottom GND
* w=0.35 l=5.06 measures 6.0 kohm with the head at tt
xr top bottom GND sky130_fd_pr__res_high_po w=0.35 l=5.06
.ends torva_trim_unit

.subckt torva_trim_string10 top bottom GND
xu1 top n1 GND torva_trim_unit
xu2 n1 n2 GND torva_trim_unit
xu3 n2 n3 GND torva_trim_unit
xu4 n3 n4 GND torva_trim_unit
xu5 n4 n5 GND torva_trim_unit
xu6 n5 n6 GND torva_trim_unit
xu7 n6 n7 GND torva_trim_unit
xu8 n7 n8 GND torva_trim_unit
xu9 n8 n9 GND torva_trim_unit
xu10 n9 bottom GND torva_trim_unit
.ends torva_trim_string10

.subckt torva_trim_dummies13 GND
xd1 GND GND GND torva_trim_unit
xd2 GND GND GND torva_trim_unit
xd3 GND GND GND torva_trim_unit
xd4 GND GND GND torva_trim_unit
xd5 GND GND GND torva_trim_unit
xd6 GND GND GND torva_trim_unit
xd7 GND GND GND torva_trim_unit
xd8 GND GND GND torva_trim_unit
xd9 GND GND GND torva_trim_unit
xd10 GND GND GND torva_trim_unit
xd11 GND GND GND torva_trim_unit
xd12 GND GND GND torva_trim_unit
xd13 GND GND GND torva_trim_unit
.ends torva_trim_dummies13

.subckt torva_trim_mux IN0 IN1 SEL SELB OUT VOUT GND
* minimum devices, the tree carries no dc current and measures 73 kohm at tt
xn0 IN0 SELB OUT GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0 IN0 SEL OUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 IN1 SEL OUT GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 IN1 SELB OUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends torva_trim_mux

.subckt torva_trim_inverter IN OUT VOUT GND
* regular-vt pfet because an lvt one leaks 0.3 ua per high bit at ff_hot
xn OUT IN GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp OUT IN VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends torva_trim_inverter

.subckt torva_trim VOUT GND FB TRIM0 TRIM1 TRIM2 TRIM3

* divider from gnd, tap k sits 208 - k units up
xlow1 n10 GND GND torva_trim_string10
xlow2 n20 n10 GND torva_trim_string10
xlow3 n30 n20 GND torva_trim_string10
xlow4 n40 n30 GND torva_trim_string10
xlow5 n50 n40 GND torva_trim_string10
xlow6 n60 n50 GND torva_trim_string10
xlow7 n70 n60 GND torva_trim_string10
xlow8 n80 n70 GND torva_trim_string10
xlow9 n90 n80 GND torva_trim_string10
xlow10 n100 n90 GND torva_trim_string10
xlow11 n110 n100 GND torva_trim_string10
xlow12 n120 n110 GND torva_trim_string10
xlow13 n130 n120 GND torva_trim_string10
xlow14 n140 n130 GND torva_trim_string10
xlow15 n150 n140 GND torva_trim_string10
xlow16 n160 n150 GND torva_trim_string10
xlow17 n170 n160 GND torva_trim_string10
xlow18 n180 n170 GND torva_trim_string10
xlow19 n190 n180 GND torva_trim_string10
xlow20 n191 n190 GND torva_trim_unit
xlow21 n192 n191 GND torva_trim_unit
xlow22 tap15 n192 GND torva_trim_unit

* tap section
xtap15 tap14 tap15 GND torva_trim_unit
xtap14 tap13 tap14 GND torva_trim_unit
xtap13 tap12 tap13 GND torva_trim_unit
xtap12 tap11 tap12 GND torva_trim_unit
xtap11 tap10 tap11 GND torva_trim_unit
xtap10 tap9 tap10 GND torva_trim_unit
xtap9 tap8 tap9 GND torva_trim_unit
xtap8 tap7 tap8 GND torva_trim_unit
xtap7 tap6 tap7 GND torva_trim_unit
xtap6 tap5 tap6 GND torva_trim_unit
xtap5 tap4 tap5 GND torva_trim_unit
xtap4 tap3 tap4 GND torva_trim_unit
xtap3 tap2 tap3 GND torva_trim_unit
xtap2 tap1 tap2 GND torva_trim_unit
xtap1 tap0 tap1 GND torva_trim_unit

* upper section, 42 units
xhigh1 n218 tap0 GND torva_trim_string10
xhigh2 n228 n218 GND torva_trim_string10
xhigh3 n238 n228 GND torva_trim_string10
xhigh4 n248 n238 GND torva_trim_string10
xhigh5 n249 n248 GND torva_trim_unit
xhigh6 VOUT n249 GND torva_trim_unit

* select complements
xinv0 TRIM0 trim0_b VOUT GND torva_trim_inverter
xinv1 TRIM1 trim1_b VOUT GND torva_trim_inverter
xinv2 TRIM2 trim2_b VOUT GND torva_trim_inverter
xinv3 TRIM3 trim3_b VOUT GND torva_trim_inverter

* tree, trim0 at the taps
xmux1_0 tap0 tap1 TRIM0 trim0_b sel1_0 VOUT GND torva_trim_mux
xmux1_1 tap2 tap3 TRIM0 trim0_b sel1_1 VOUT GND torva_trim_mux
xmux1_2 tap4 tap5 TRIM0 trim0_b sel1_2 VOUT GND torva_trim_mux
xmux1_3 tap6 tap7 TRIM0 trim0_b sel1_3 VOUT GND torva_trim_mux
xmux1_4 tap8 tap9 TRIM0 trim0_b sel1_4 VOUT GND torva_trim_mux
xmux1_5 tap10 tap11 TRIM0 trim0_b sel1_5 VOUT GND torva_trim_mux
xmux1_6 tap12 tap13 TRIM0 trim0_b sel1_6 VOUT GND torva_trim_mux
xmux1_7 tap14 tap15 TRIM0 trim0_b sel1_7 VOUT GND torva_trim_mux
xmux2_0 sel1_0 sel1_1 TRIM1 trim1_b sel2_0 VOUT GND torva_trim_mux
xmux2_1 sel1_2 sel1_3 TRIM1 trim1_b sel2_1 VOUT GND torva_trim_mux
xmux2_2 sel1_4 sel1_5 TRIM1 trim1_b sel2_2 VOUT GND torva_trim_mux
xmux2_3 sel1_6 sel1_7 TRIM1 trim1_b sel2_3 VOUT GND torva_trim_mux
xmux3_0 sel2_0 sel2_1 TRIM2 trim2_b sel3_0 VOUT GND torva_trim_mux
xmux3_1 sel2_2 sel2_3 TRIM2 trim2_b sel3_1 VOUT GND torva_trim_mux
xmux4 sel3_0 sel3_1 TRIM3 trim3_b FB VOUT GND torva_trim_mux

* divider dummies, both heads and the body on gnd: a row above and below the array
* and one unit at each end of the five active rows
xdummy_top1 GND torva_trim_dummies13
xdummy_top2 GND torva_trim_dummies13
xdummy_top3 GND torva_trim_dummies13
xdummy_top4 GND torva_trim_dummies13
xdummy_bottom1 GND torva_trim_dummies13
xdummy_bottom2 GND torva_trim_dummies13
xdummy_bottom3 GND torva_trim_dummies13
xdummy_bottom4 GND torva_trim_dummies13
xdummy_end1 GND GND GND torva_trim_unit
xdummy_end2 GND GND GND torva_trim_unit
xdummy_end3 GND GND GND torva_trim_unit
xdummy_end4 GND GND GND torva_trim_unit
xdummy_end5 GND GND GND torva_trim_unit
xdummy_end6 GND GND GND torva_trim_unit
xdummy_end7 GND GND GND torva_trim_unit
xdummy_end8 GND GND GND torva_trim_unit
xdummy_end9 GND GND GND torva_trim_unit
xdummy_end10 GND GND GND torva_trim_unit
.ends torva_trim
