.subckt torva_cl_bleed VIN GND VOUT IBIAS RANGE LEAK

* output held at gnd until the bias arrives
* the bias clamp lifts the ota output with VIN, and cc carries that charge onto the output, some
* 0.5 v into c_d that the divider drains only over a few hundred microseconds. a bias unit against
* the leakage of an lvt pmos lets the output go ahead of the clamp's release
xdischarge VOUT unbiased GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy unbiased IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xleak unbiased VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcouple VIN unbiased VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* leakage mirror, one diode to 100 outputs
* the replica finger leaks more than a pass finger at vsg 0, because its drain sees nearly all of
* VIN, so the bleed stays above the pass leakage at fs, 85 c, 1.95 v with room. it is most of the
* pass current at no load at ff_hot, where it holds the output pole. 70 outputs cost the loop 2
* degrees there, and 50 left the output 17 mv high at fs
xdiode LEAK LEAK GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed1 VOUT LEAK GND GND sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbleed2 VOUT LEAK GND GND sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbleed3 VOUT LEAK GND GND sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbleed4 VOUT LEAK GND GND sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbleed5 VOUT LEAK GND GND sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbleed6 VOUT LEAK GND GND sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbleed7 VOUT LEAK GND GND sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbleed8 VOUT LEAK GND GND sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbleed9 VOUT LEAK GND GND sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbleed10 VOUT LEAK GND GND sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* fixed floor, 3 ua eco plus 14 ua fast from the bench current, ten units' width a device
* the floor is most of the pass current at no load, and so sets the output pole there. 3 ua eco
* also drains the charge that the ota output pushes through cc in a power-up into no load
xfloor1 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor2 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor3 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor4 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor5 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor6 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast1 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast2 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast3 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast4 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast5 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast6 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast7 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast8 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast9 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast10 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast11 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast12 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast13 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast14 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast15 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast16 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast17 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast18 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast19 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast20 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast21 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast22 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast23 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast24 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast25 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast26 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast27 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast28 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_switch VOUT RANGE floor_fast GND sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wiring estimates
cw_leak LEAK GND 3f
cw_floor_fast floor_fast GND 3f
.ends torva_cl_bleed
