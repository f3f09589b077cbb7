.subckt torva_cl_bleed GND VOUT IBIAS RANGE LEAK

* leakage mirror, one diode to 100 outputs
* the replica finger leaks what one pass finger does at vsg 0 and more, because its drain sees
* nearly all of VIN. 1.5 times the 67 fingers keeps the bleed above the pass leakage at fs, 85 c, 1.95 v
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

* fixed floor, 1 ua eco plus 4 ua fast from the bench current
* the floor is most of the pass current at no load, and so sets the output pole there
xfloor1 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor2 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor3 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor4 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor5 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor6 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor7 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor8 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor9 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor10 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor11 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor12 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor13 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor14 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor15 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor16 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor17 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor18 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor19 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor20 VOUT IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfloor_fast1 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast2 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast3 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast4 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast5 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast6 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast7 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_fast8 floor_fast IBIAS GND GND sky130_fd_pr__nfet_01v8 w=4.2 l=16 ad=1.218 as=1.218 pd=9.98 ps=9.98
xfloor_switch VOUT RANGE floor_fast GND sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wiring estimates
cw_leak LEAK GND 3f
cw_floor_fast floor_fast GND 3f
.ends torva_cl_bleed
