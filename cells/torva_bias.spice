.subckt torva_bias_unit d g s
* 50 na a unit, l=16 holds it within 1 % from 0.62 v to 1.28 v drain
xm d g s s sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends torva_bias_unit

.subckt torva_bias VIN GND IBIAS RANGE IOTA IBUF

* input diode, ten units
xdiode1 IBIAS IBIAS GND torva_bias_unit
xdiode2 IBIAS IBIAS GND torva_bias_unit
xdiode3 IBIAS IBIAS GND torva_bias_unit
xdiode4 IBIAS IBIAS GND torva_bias_unit
xdiode5 IBIAS IBIAS GND torva_bias_unit
xdiode6 IBIAS IBIAS GND torva_bias_unit
xdiode7 IBIAS IBIAS GND torva_bias_unit
xdiode8 IBIAS IBIAS GND torva_bias_unit
xdiode9 IBIAS IBIAS GND torva_bias_unit
xdiode10 IBIAS IBIAS GND torva_bias_unit

* reference leg, 4 units eco plus 24 fast
xref1 pref IBIAS GND torva_bias_unit
xref2 pref IBIAS GND torva_bias_unit
xref3 pref IBIAS GND torva_bias_unit
xref4 pref IBIAS GND torva_bias_unit
xref5 ref_fast IBIAS GND torva_bias_unit
xref6 ref_fast IBIAS GND torva_bias_unit
xref7 ref_fast IBIAS GND torva_bias_unit
xref8 ref_fast IBIAS GND torva_bias_unit
xref9 ref_fast IBIAS GND torva_bias_unit
xref10 ref_fast IBIAS GND torva_bias_unit
xref11 ref_fast IBIAS GND torva_bias_unit
xref12 ref_fast IBIAS GND torva_bias_unit
xref13 ref_fast IBIAS GND torva_bias_unit
xref14 ref_fast IBIAS GND torva_bias_unit
xref15 ref_fast IBIAS GND torva_bias_unit
xref16 ref_fast IBIAS GND torva_bias_unit
xref17 ref_fast IBIAS GND torva_bias_unit
xref18 ref_fast IBIAS GND torva_bias_unit
xref19 ref_fast IBIAS GND torva_bias_unit
xref20 ref_fast IBIAS GND torva_bias_unit
xref21 ref_fast IBIAS GND torva_bias_unit
xref22 ref_fast IBIAS GND torva_bias_unit
xref23 ref_fast IBIAS GND torva_bias_unit
xref24 ref_fast IBIAS GND torva_bias_unit
xref25 ref_fast IBIAS GND torva_bias_unit
xref26 ref_fast IBIAS GND torva_bias_unit
xref27 ref_fast IBIAS GND torva_bias_unit
xref28 ref_fast IBIAS GND torva_bias_unit
* switch settles as a cascode, the fast units keep 0.65 v of drain at ss_cold
xref_switch pref RANGE ref_fast GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference diode and iota mirror
* l=8 holds the copy within 1.5 % at 0.7 v drain spread, vdsat 0.29 v at 1.4 ua
xpref pref pref VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiota IOTA pref VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer sink, 8 units eco plus 12 fast
* eco gives the follower 1.6 ua, because at 1 ua it lifted the pass gate too slowly at power-up and the
* output overshot by 30 mv at ff_hot into 9 ua. the output sink drains what is left at no load. fast
* stays at 4 ua, because more vsg at ss_cold pushed the ota output into its sink's triode
xbuf1 IBUF IBIAS GND torva_bias_unit
xbuf2 IBUF IBIAS GND torva_bias_unit
xbuf3 IBUF IBIAS GND torva_bias_unit
xbuf4 IBUF IBIAS GND torva_bias_unit
xbuf5 IBUF IBIAS GND torva_bias_unit
xbuf6 IBUF IBIAS GND torva_bias_unit
xbuf7 IBUF IBIAS GND torva_bias_unit
xbuf8 IBUF IBIAS GND torva_bias_unit
xbuf9 buf_fast IBIAS GND torva_bias_unit
xbuf10 buf_fast IBIAS GND torva_bias_unit
xbuf11 buf_fast IBIAS GND torva_bias_unit
xbuf12 buf_fast IBIAS GND torva_bias_unit
xbuf13 buf_fast IBIAS GND torva_bias_unit
xbuf14 buf_fast IBIAS GND torva_bias_unit
xbuf15 buf_fast IBIAS GND torva_bias_unit
xbuf16 buf_fast IBIAS GND torva_bias_unit
xbuf17 buf_fast IBIAS GND torva_bias_unit
xbuf18 buf_fast IBIAS GND torva_bias_unit
xbuf19 buf_fast IBIAS GND torva_bias_unit
xbuf20 buf_fast IBIAS GND torva_bias_unit
xbuf_switch IBUF RANGE buf_fast GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummies
xdummy1 GND GND GND torva_bias_unit
xdummy2 GND GND GND torva_bias_unit
xdummy3 GND GND GND torva_bias_unit
xdummy4 GND GND GND torva_bias_unit
xdummy5 GND GND GND torva_bias_unit
xdummy6 GND GND GND torva_bias_unit
xdummy7 GND GND GND torva_bias_unit
xdummy8 GND GND GND torva_bias_unit
xdummy9 GND GND GND torva_bias_unit
xdummy10 GND GND GND torva_bias_unit
xdummy11 GND GND GND torva_bias_unit
xdummy12 GND GND GND torva_bias_unit
xdummy13 GND GND GND torva_bias_unit
xdummy14 GND GND GND torva_bias_unit
xdummy15 GND GND GND torva_bias_unit
xdummy16 GND GND GND torva_bias_unit
xdummy17 GND GND GND torva_bias_unit
xdummy18 GND GND GND torva_bias_unit
xdummy19 GND GND GND torva_bias_unit
xdummy20 GND GND GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy21 GND GND GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy22 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy23 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends torva_bias
