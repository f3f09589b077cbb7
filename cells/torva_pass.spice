.subckt torva_pass VIN GATE VOUT

* 67 fingers of 10 um carry 1.48 mA at ss, 0 c, vsg 0.8 v, vsd 0.2 v
* l=0.6 because at 0.5 the device leaked 9.1 ua at fs, 85 c, 1.95 v and vsg 0, nearly all of the
* minimum load and divider current. it leaks 6.1 ua there now and 1.9 ua at ff_hot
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

* dummies
xdummy1 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdummy2 VOUT VIN VOUT VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends torva_pass
