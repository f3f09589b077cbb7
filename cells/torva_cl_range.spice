.subckt torva_cl_range VIN GND RANGE SLOW IBIAS

* input inverter
* pfet_01v8, because RANGE high sits 0.3 v below VIN, where an lvt pull-up would leak
xp_in inverted RANGE VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_in inverted RANGE GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up reference, one bias unit into a pmos diode
xunit pdiode IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdiode pdiode pdiode VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* current-starved inverter into a gate capacitor
* 50 na into 1 pf moves the switches of the bias and the floor through their threshold over some
* 10 us. at a 1 us edge the floor's 14 ua and the follower's vsg step reached the output faster
* than the light-load loop follows
xp_source pstarved pdiode VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_slow SLOW inverted pstarved VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_slow SLOW inverted nstarved GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_sink nstarved IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap GND SLOW GND GND sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wiring estimates
cw_inverted inverted GND 2f
cw_pdiode pdiode GND 2f
cw_slow SLOW GND 5f
.ends torva_cl_range
