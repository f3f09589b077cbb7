.subckt torva_cl_decap GND VOUT OTA

* output decoupling c_d, 100 pf of thin-oxide gate held in inversion by the output
* l=10 keeps the channel's own delay near 2 ns
xdecap1 GND VOUT GND GND sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xdecap2 GND VOUT GND GND sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xdecap3 GND VOUT GND GND sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xdecap4 GND VOUT GND GND sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xdecap5 GND VOUT GND GND sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xdecap6 GND VOUT GND GND sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xdecap7 GND VOUT GND GND sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xdecap8 GND VOUT GND GND sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xdecap9 GND VOUT GND GND sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xdecap10 GND VOUT GND GND sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xdecap11 GND VOUT GND GND sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xdecap12 GND VOUT GND GND sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58

* miller capacitor cc, 11 pf of mim over c_d, top plate on the ota output
* on the ota output a falling VOUT carries the pass gate down at once. the ota's mirror nodes are
* no low impedance at its 0.1 ua light-load tail, so a current-buffer node would add a pole there
* mim because both plates sit near 1.5 v, where a mos capacitor is depleted
* the bottom plate's capacitance to the substrate lands on VOUT, beside c_d
xcc1 OTA VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 OTA VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3 OTA VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4 OTA VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc5 OTA VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc6 OTA VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wiring estimates
cw_ota OTA GND 20f
.ends torva_cl_decap
