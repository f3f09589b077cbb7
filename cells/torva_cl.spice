.subckt torva_cl VIN GND VOUT VREF IBIAS RANGE TRIM0 TRIM1 TRIM2 TRIM3
xcore VIN GND VOUT VOUT VREF IBIAS RANGE TRIM0 TRIM1 TRIM2 TRIM3 torva_cl_core
.ends torva_cl

* the capless macro: torva_core's pins and divider, compensated inside by cc from VOUT onto the
* ota output, decoupled by c_d, biased from replica fingers of the pass device
.subckt torva_cl_core VIN GND VOUT SENSE VREF IBIAS RANGE TRIM0 TRIM1 TRIM2 TRIM3
xopen VIN GND VOUT SENSE VREF IBIAS RANGE TRIM0 TRIM1 TRIM2 TRIM3 ota_out ota_out torva_cl_open
.ends torva_cl_core

* the ota output and the follower's input are two pins, joined in torva_cl_core, so that a
* testbench can open the miller loop between them
.subckt torva_cl_open VIN GND VOUT SENSE VREF IBIAS RANGE TRIM0 TRIM1 TRIM2 TRIM3 OTA FOLLOW

* torva_core's ota, fed by its own pins
* the tail replica of the pass array adds to the ota's iota diode, so the tail follows the load
xrange VIN GND RANGE range_slow IBIAS torva_cl_range
xbias VIN GND IBIAS range_slow iota ibuf torva_cl_bias
xota VIN GND fb VREF OTA iota torva_ota
xbuffer VIN GND FOLLOW gate ibuf torva_cl_buffer
xpass VIN gate VOUT iota leak torva_cl_pass
xbleed VIN GND VOUT IBIAS range_slow leak torva_cl_bleed
xdecap GND VOUT OTA torva_cl_decap
xclamp VIN GND IBIAS OTA gate torva_clamp

* slope-driven path onto the ota output and the pass gate, idle while VOUT and VIN are still
xslope VIN GND VOUT OTA gate IBIAS torva_cl_slope
xtrim SENSE GND fb TRIM0 TRIM1 TRIM2 TRIM3 torva_trim

* feedforward across the divider and tree, mim as both plates sit above 1.2 v
* the 310 kohm at fb and the ota's input gates put a pole near 2.6 mhz, which cost 27 degrees at
* the 1.3 mhz crossing of 1.1 ma. 1 pf carries the output straight onto fb above 0.5 mhz
xfeedforward fb SENSE sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* the same five units from VOUT to SENSE as torva_core
xsense1 VOUT sense1 GND sky130_fd_pr__res_high_po w=0.35 l=5.06
xsense2 sense1 sense2 GND sky130_fd_pr__res_high_po w=0.35 l=5.06
xsense3 sense2 sense3 GND sky130_fd_pr__res_high_po w=0.35 l=5.06
xsense4 sense3 sense4 GND sky130_fd_pr__res_high_po w=0.35 l=5.06
xsense5 sense4 SENSE GND sky130_fd_pr__res_high_po w=0.35 l=5.06
.ends torva_cl_open
