.subckt torva_sink VIN GND VOUT IN IBUF

* replica of the follower and its source
* the replica runs at 0.6 of the follower's current density, which the threshold below allows for
xsource1 replica IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource2 replica IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource3 replica IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica detect IN replica replica sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica current against two thirds of its nominal value
xdetect detect detect GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcompare excess detect GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xthreshold1 excess IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xthreshold2 excess IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the shortfall drives the sink
xdrive excess excess GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink1 VOUT excess GND GND sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsink2 VOUT excess GND GND sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsink3 VOUT excess GND GND sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsink4 VOUT excess GND GND sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsink5 VOUT excess GND GND sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsink6 VOUT excess GND GND sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsink7 VOUT excess GND GND sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsink8 VOUT excess GND GND sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
.ends torva_sink
