.subckt torva_ota VIN GND INP INN OUT IOTA

* input pair
* w=4 keeps the units in weak inversion (gm/id 27 at 0.1 uA each)
xinp1 drain_p INP tail GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinp2 drain_p INP tail GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinp3 drain_p INP tail GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinp4 drain_p INP tail GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn1 drain_n INN tail GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn2 drain_n INN tail GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn3 drain_n INN tail GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn4 drain_n INN tail GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, four units of the iota diode
* w/l of 1.5/3 puts iota at 0.74 V at ss_cold in fast, inside the range of the bias copy
xbias IOTA IOTA GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtail1 tail IOTA GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtail2 tail IOTA GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtail3 tail IOTA GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtail4 tail IOTA GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* diode loads
* l=1.3 puts the output pole at 770 khz at tt in eco, above the loop's crossing at 0.47 uF and
* 1.1 ma (47 degrees there); l=1.6 left 35 degrees, and l=1.2 cost the line step a tenth of its margin
* w=3 keeps the output source saturated at vin - 0.3 V in fast mode
xloadp1 drain_p drain_p VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=1.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloadp2 drain_p drain_p VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=1.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloadn1 drain_n drain_n VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=1.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloadn2 drain_n drain_n VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=1.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output source, 3:2 from the inp side
xsource1 OUT drain_p VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=1.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsource2 OUT drain_p VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=1.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsource3 OUT drain_p VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=1.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* fold onto out
xfold1 fold drain_n VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=1.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold2 fold drain_n VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=1.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold3 fold drain_n VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=1.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* long for r_n near 30 Mohm, w=6 keeps vdsat at 0.19 V at ss_cold fast
xfolddiode fold fold GND GND sky130_fd_pr__nfet_01v8 w=6 l=8.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink OUT fold GND GND sky130_fd_pr__nfet_01v8 w=6 l=8.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* dummies
xdummy1 GND GND GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy2 GND GND GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy3 GND GND GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy4 GND GND GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy5 GND GND GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy6 GND GND GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy7 GND GND GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy8 GND GND GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy9 GND GND GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy10 GND GND GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy11 GND GND GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy12 GND GND GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy13 GND GND GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy14 GND GND GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy15 GND GND GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy16 GND GND GND GND sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy17 GND GND GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdummy18 GND GND GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdummy19 GND GND GND GND sky130_fd_pr__nfet_01v8 w=6 l=8.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy20 GND GND GND GND sky130_fd_pr__nfet_01v8 w=6 l=8.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdummy21 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=1.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy22 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=1.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends torva_ota
