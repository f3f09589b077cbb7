.subckt torva_cl_slope VIN GND VOUT OTA GATE IBIAS

* bias line, one bias unit
xbias_unit bias_p IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_diode bias_p bias_p VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica of the common-gate inputs
* its two gate-source drops stand on a level referred to GND, so the inputs sit where VIN does not
* move them and the VIN capacitor sees the whole input step. a level of nfet_01v8 at w=1 l=2 left
* gate_p at 0.05 v at ss_cold, and the bias-size unit keeps it between 0.19 and 0.56 v
xreplica_source1 gate_n bias_p VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_source2 gate_n bias_p VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_source3 gate_n bias_p VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_n gate_n gate_n middle GND sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica_level middle middle GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica_p gate_p gate_p middle VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreplica_sink gate_p IBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output slope input, 0.88 pf of mim from VOUT
* three times the replica's stack, so some 0.22 ua idles through both directions and the input
* pole sits near 1.7 mhz at tt (1.4 mhz at ss_cold, 2.1 mhz at ff_hot). 0.65 pf met 2 mhz with room
* but left the eco undershoot at 156 mv, and 2.45 pf broke the load step into a relaxation cycle of
* some 0.4 v
xout_cg_n1 out_top gate_n out_input GND sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_cg_n2 out_top gate_n out_input GND sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_cg_n3 out_top gate_n out_input GND sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_cg_p1 out_bottom gate_p out_input VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_cg_p2 out_bottom gate_p out_input VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_cg_p3 out_bottom gate_p out_input VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout_cap out_input VOUT sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* diodes, copies and thresholds
* each copy competes with a multiple of the opposite diode, so an output conducts only once the slope
* has pulled the two diodes apart by that ratio. mismatch then moves the slope at which it starts
* rather than adding an idle current into the ota output, and the loop rows see the path idle. the
* sink's copy needs twice, because at 1.5 times one mismatch sample in 20 held the sink at 0.47 ua
* in regulation. the source keeps 1.5 times, which the load's release needs
xout_top1 out_top out_top VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_top2 out_top out_top VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_bottom1 out_bottom out_bottom GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_bottom2 out_bottom out_bottom GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_sink_copy1 out_sink out_top VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_sink_copy2 out_sink out_top VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_sink_threshold1 out_sink out_bottom GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_sink_threshold2 out_sink out_bottom GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_sink_threshold3 out_sink out_bottom GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_sink_threshold4 out_sink out_bottom GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_source_copy1 out_source out_bottom GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_source_copy2 out_source out_bottom GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_source_threshold1 out_source out_top VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_source_threshold2 out_source out_top VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_source_threshold3 out_source out_top VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* outputs, 38 times the diode
* the sink is lvt for a short turn-on. the source is pfet_01v8, because lvt sources leaked 0.05 to
* 0.47 ua into the ota output at ff_hot and fs, 85 c with their gates 0.1 v below VIN
xout_sink_diode out_sink out_sink GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_sink OTA out_sink GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_source_diode out_source out_source VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_source OTA out_source VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* share into the pass gate
* on the load's release the follower is cut off and the gate rises only at its pull-ups
xout_gate_source GATE out_source VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input slope input, 2 pf of mim from VIN, with its own thresholds and outputs
* a rising or falling VIN must carry the ota output and the gate with it before VOUT moves, which at
* light load it does only at the drain rate. the threshold must lie below the 0.04 v/us of a 50 us
* power-up, so this node runs at 0.16 ua and its pole sits near 0.45 mhz at tt. with 1 pf at 0.17 ua the
* power-up to 1.95 v peaked at 1.611 v at tt
xin_cg_n1 in_top gate_n in_input GND sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_cg_n2 in_top gate_n in_input GND sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_cg_p1 in_bottom gate_p in_input VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_cg_p2 in_bottom gate_p in_input VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_cap in_input VIN sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* units twice the output side's width, so that 1.5 times the opposite diode holds under mismatch
xin_top1 in_top in_top VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.68 l=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xin_top2 in_top in_top VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.68 l=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xin_bottom1 in_bottom in_bottom GND GND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_bottom2 in_bottom in_bottom GND GND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_sink_copy1 in_sink in_top VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.68 l=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xin_sink_copy2 in_sink in_top VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.68 l=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xin_sink_threshold1 in_sink in_bottom GND GND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_sink_threshold2 in_sink in_bottom GND GND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_sink_threshold3 in_sink in_bottom GND GND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_source_copy1 in_source in_bottom GND GND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_source_copy2 in_source in_bottom GND GND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_source_threshold1 in_source in_top VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.68 l=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xin_source_threshold2 in_source in_top VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.68 l=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xin_source_threshold3 in_source in_top VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.68 l=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* outputs, 8 times the diode, and the same share into the pass gate
* 19 times on 1 pf carried the ota output past VIN, and the output fell 96 mv after a rising
* line step at ff_hot
xin_sink_diode in_sink in_sink GND GND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin_sink OTA in_sink GND GND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_source_diode in_source in_source VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin_source OTA in_source VIN VIN sky130_fd_pr__pfet_01v8 w=0.6 l=0.7 ad=0.174 as=0.174 pd=1.78 ps=1.78
xin_gate_source GATE in_source VIN VIN sky130_fd_pr__pfet_01v8 w=0.6 l=0.7 ad=0.174 as=0.174 pd=1.78 ps=1.78

* wiring estimates
cw_out_input out_input GND 20f
cw_in_input in_input GND 20f
cw_out_sink out_sink GND 3f
cw_out_source out_source GND 3f
cw_in_sink in_sink GND 3f
cw_in_source in_source GND 3f
.ends torva_cl_slope
