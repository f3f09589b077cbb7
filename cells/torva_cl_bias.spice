.subckt torva_cl_bias_unit d g s
* the unit of torva_bias, 50 na at the bench current
xm d g s s sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends torva_cl_bias_unit

.subckt torva_cl_bias VIN GND IBIAS RANGE IOTA IBUF

* input diode, ten units
xdiode1 IBIAS IBIAS GND torva_cl_bias_unit
xdiode2 IBIAS IBIAS GND torva_cl_bias_unit
xdiode3 IBIAS IBIAS GND torva_cl_bias_unit
xdiode4 IBIAS IBIAS GND torva_cl_bias_unit
xdiode5 IBIAS IBIAS GND torva_cl_bias_unit
xdiode6 IBIAS IBIAS GND torva_cl_bias_unit
xdiode7 IBIAS IBIAS GND torva_cl_bias_unit
xdiode8 IBIAS IBIAS GND torva_cl_bias_unit
xdiode9 IBIAS IBIAS GND torva_cl_bias_unit
xdiode10 IBIAS IBIAS GND torva_cl_bias_unit

* reference leg, 1 unit eco plus 3 fast
* without the microfarad the output pole at no load sits near 50 khz, and the crossing must stay
* below half of it, so the fixed tail is far below torva_core's
xref1 pref IBIAS GND torva_cl_bias_unit
xref2 ref_fast IBIAS GND torva_cl_bias_unit
xref3 ref_fast IBIAS GND torva_cl_bias_unit
xref4 ref_fast IBIAS GND torva_cl_bias_unit
xref_switch pref RANGE ref_fast GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference diode of two units and iota mirror of one
* halves the reference into iota, so the fixed tail is 0.1 ua eco and 0.4 ua fast
xpref1 pref pref VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpref2 pref pref VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiota IOTA pref VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer sink, 8 units eco plus 12 fast, as in torva_bias
xbuf1 IBUF IBIAS GND torva_cl_bias_unit
xbuf2 IBUF IBIAS GND torva_cl_bias_unit
xbuf3 IBUF IBIAS GND torva_cl_bias_unit
xbuf4 IBUF IBIAS GND torva_cl_bias_unit
xbuf5 IBUF IBIAS GND torva_cl_bias_unit
xbuf6 IBUF IBIAS GND torva_cl_bias_unit
xbuf7 IBUF IBIAS GND torva_cl_bias_unit
xbuf8 IBUF IBIAS GND torva_cl_bias_unit
xbuf9 buf_fast IBIAS GND torva_cl_bias_unit
xbuf10 buf_fast IBIAS GND torva_cl_bias_unit
xbuf11 buf_fast IBIAS GND torva_cl_bias_unit
xbuf12 buf_fast IBIAS GND torva_cl_bias_unit
xbuf13 buf_fast IBIAS GND torva_cl_bias_unit
xbuf14 buf_fast IBIAS GND torva_cl_bias_unit
xbuf15 buf_fast IBIAS GND torva_cl_bias_unit
xbuf16 buf_fast IBIAS GND torva_cl_bias_unit
xbuf17 buf_fast IBIAS GND torva_cl_bias_unit
xbuf18 buf_fast IBIAS GND torva_cl_bias_unit
xbuf19 buf_fast IBIAS GND torva_cl_bias_unit
xbuf20 buf_fast IBIAS GND torva_cl_bias_unit
xbuf_switch IBUF RANGE buf_fast GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummies
xdummy1 GND GND GND torva_cl_bias_unit
xdummy2 GND GND GND torva_cl_bias_unit
xdummy3 GND GND GND torva_cl_bias_unit
xdummy4 GND GND GND torva_cl_bias_unit
xdummy5 GND GND GND torva_cl_bias_unit
xdummy6 GND GND GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy7 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wiring estimates
cw_pref pref GND 3f
cw_iota IOTA GND 3f
cw_ibuf IBUF GND 5f
.ends torva_cl_bias
