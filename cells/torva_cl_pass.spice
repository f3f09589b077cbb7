.subckt torva_cl_pass VIN GATE VOUT TAIL LEAK

* 72 fingers of torva_pass's size
* five more than torva_pass, because the follower's adaptive current raises its vsg in dropout,
* and at ss_cold, 1.7 v and 1.1 ma the ota output then sat in its sink's triode region
xf00 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf01 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf02 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf03 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf04 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf05 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf06 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf07 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf08 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf09 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf10 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf11 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf12 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf13 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf14 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf15 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf16 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf17 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf18 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf19 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf20 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf21 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf22 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf23 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf24 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf25 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf26 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf27 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf28 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf29 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf30 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf31 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf32 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf33 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf34 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf35 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf36 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf37 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf38 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf39 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf40 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf41 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf42 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf43 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf44 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf45 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf46 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf47 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf48 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf49 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf50 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf51 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf52 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf53 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf54 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf55 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf56 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf57 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf58 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf59 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf60 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf61 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf62 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf63 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf64 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf65 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf66 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf67 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf68 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf69 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf70 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf71 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gate replica, a diode on the gate: it pulls the gate up with 1/90 of the pass current, which the
* follower sinks, so the gate pole follows the output pole. at w=2 the miller loop kept 30 degrees
* at 1.1 ma, ff_hot, 100 pf
xfollow GATE GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail replica into the ota's iota diode, 3 ua at 1.1 ma, which the ota multiplies by four
xtail TAIL GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.6 ad=0.522 as=0.522 pd=5.38 ps=5.38
* leakage replica, gate on VIN like a dummy
xleak LEAK VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* dummy
xdummy1 VOUT VIN VOUT VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wiring estimates
cw_gate GATE GND 40f
cw_tail TAIL GND 3f
cw_leak LEAK GND 3f
.ends torva_cl_pass
