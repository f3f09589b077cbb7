.subckt torva_sink VIN GND VOUT IN IBUF

* replica of the follower, fed like it from the buffer's ibuf diode
* units of w/l 0.105 carry 12 nA each at tt in eco, which keeps the whole sink near 0.06 ua in
* regulation. w=0.63 l=6 halves the trip spread at fs 85 c 1.95 v (sigma 15 mv against 33 mv at
* w=0.42 l=4, 20 mismatch samples). l=8 moved the trip 49 mv nearer vin, and the power-up overshoot
* there then drained too slowly
xsource1 replica IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.63 l=6 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xsource2 replica IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.63 l=6 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xsource3 replica IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.63 l=6 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* same length as the follower, so it cuts off at the same ota output
xreplica detect IN replica replica sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica current against two thirds of its own
* the threshold trips once the follower's source leaves saturation near vin. half tripped too late at
* fs 85 c, and a shorter replica tripped in regulation at ff_hot
xdetect detect detect GND GND sky130_fd_pr__nfet_01v8 w=0.63 l=6 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xcompare excess detect GND GND sky130_fd_pr__nfet_01v8 w=0.63 l=6 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xthreshold1 excess IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.63 l=6 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xthreshold2 excess IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.63 l=6 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* output sinks
* against the l=16 drive diode they take 19 to 114 ua with the replica cut off, against 6.1 ua of pass
* leakage at fs 85 c. a drive of l=8 drained the power-up overshoot too slowly there in eco. l=0.5
* keeps their own leakage near 1 na at ff_hot
xdrive excess excess GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink1 VOUT excess GND GND sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsink2 VOUT excess GND GND sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsink3 VOUT excess GND GND sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsink4 VOUT excess GND GND sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsink5 VOUT excess GND GND sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsink6 VOUT excess GND GND sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsink7 VOUT excess GND GND sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsink8 VOUT excess GND GND sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58

* dummies
xdummy1 GND GND GND GND sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xdummy2 GND GND GND GND sky130_fd_pr__nfet_01v8 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xdummy3 GND GND GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy4 GND GND GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy5 GND GND GND GND sky130_fd_pr__nfet_01v8 w=0.63 l=6 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xdummy6 GND GND GND GND sky130_fd_pr__nfet_01v8 w=0.63 l=6 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xdummy7 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.63 l=6 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xdummy8 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.63 l=6 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
.ends torva_sink
