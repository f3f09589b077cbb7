.subckt torva_cl_buffer VIN GND IN OUT IBUF

* follower in its own n-well, bulk on the source, four times torva_buffer's width
* in dropout at ss, 0 c the follower carries its own current and the gate replica's, and the ota
* output cannot go below 0.1 v, so its vsg sets how low the gate goes. four units of w=10 also keep
* its transconductance, and with it the gate pole, above the output pole at 1.1 ma
xfollow1 GND IN OUT OUT sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollow2 GND IN OUT OUT sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollow3 GND IN OUT OUT sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollow4 GND IN OUT OUT sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bias mirror, one diode unit to four source units
* w/l of 4 keeps vdsat under 0.14 v in fast, so the source stays saturated at light load
xdiode IBUF IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource0 OUT IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource1 OUT IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource2 OUT IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource3 OUT IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummies
xdummy1 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy2 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wiring estimates
cw_out OUT GND 10f
cw_ibuf IBUF GND 3f
.ends torva_cl_buffer
