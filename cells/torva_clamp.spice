.subckt torva_clamp VIN GND IBIAS OTA GATE

* clamp until the bias arrives
* without the bias current the follower has no pull-up and the ota no tail. holding the pass gate
* alone would fight the follower, so its input, the ota output, is held at VIN too
xhold_ota OTA release VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_gate GATE release VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release follows VIN once the bias flows
xinvert_p release unbiased VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_n release unbiased GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias detect
* one bias unit takes 50 na with the bias on and some femtoamperes with it off, against the leakage
* of a pmos with its gate on VIN. the mos capacitor to VIN carries the node up with a ramping rail
xcopy unbiased IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak unbiased VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcouple VIN unbiased VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends torva_clamp
