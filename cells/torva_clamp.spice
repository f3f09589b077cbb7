.subckt torva_clamp VIN GND IBIAS OTA GATE

* clamp until the bias arrives
* without the bias current the follower has no pull-up and the ota no tail. holding the pass gate
* alone would fight the follower, so its input, the ota output, is held at VIN too
xhold_ota OTA release VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_gate GATE release VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release follows VIN once the bias flows
xinvert_p release unbiased VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_n release unbiased GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias copy, two fingers as wide as the bias input diode's ten units, so one to one
xcopy1 unbiased IBIAS GND GND sky130_fd_pr__nfet_01v8 w=2.1 l=16 ad=0.609 as=0.609 pd=4.78 ps=4.78
xcopy2 unbiased IBIAS GND GND sky130_fd_pr__nfet_01v8 w=2.1 l=16 ad=0.609 as=0.609 pd=4.78 ps=4.78

* pull-up that needs no bias
* six l=16 pmos in series with their gates on release give some 100 na, so the copy takes over
* between 79 and 186 na of IBIAS at tt, ss_cold and ff_hot. the pull-up turns itself off once
* released and costs nothing in regulation
xpull1 unbiased release pull1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull2 pull1 release pull2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull3 pull2 release pull3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull4 pull3 release pull4 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull5 pull4 release pull5 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull6 pull5 release VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-on state and bias loss
* the pull-up is off while release follows a slow rail and once released, so five lvt pmos with
* their gates on VIN leak the node up ahead of the bias copy's own leakage. they also bring the
* clamp back within some 100 us when the bias drops out at ff_hot, at the cost of their leakage in
* regulation. the mos capacitor carries the node with a fast rail
xleak1 unbiased VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleak2 unbiased VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleak3 unbiased VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleak4 unbiased VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleak5 unbiased VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcouple VIN unbiased VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends torva_clamp
