.subckt torva_buffer VIN GND IN OUT IBUF

* follower in its own n-well, bulk on the source
* w 10 gives a gm of 18 uS at 1 uA (tt). l is 0.5 because at 0.35 the vsg turns negative at ff and 85 c,
* and in would have to rise above the gate to reach the light-load gate level of vin - 65 mv
xfollow GND IN OUT OUT sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bias mirror, one diode unit to four source units
* w/l of 4 keeps vdsat at 0.14 v in fast, so the source stays saturated at light load
xdiode IBUF IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource0 OUT IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource1 OUT IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource2 OUT IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource3 OUT IBUF VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wiring and follower well
cw_in IN GND 3f
cw_ibuf IBUF GND 3f
cw_out OUT GND 10f
.ends torva_buffer
