.subckt torva VIN GND VOUT VREF IBIAS RANGE TRIM0 TRIM1 TRIM2 TRIM3
xcore VIN GND VOUT VOUT VREF IBIAS RANGE TRIM0 TRIM1 TRIM2 TRIM3 torva_core
.ends torva

* SENSE is the top of the divider, joined to VOUT at the load, which keeps the output wiring's
* drop out of regulation and gives the loop testbench its break point
.subckt torva_core VIN GND VOUT SENSE VREF IBIAS RANGE TRIM0 TRIM1 TRIM2 TRIM3

* feedback on the non-inverting input, because the follower and the pass device invert once
xbias VIN GND IBIAS RANGE iota ibuf torva_bias
xota VIN GND fb VREF ota_out iota torva_ota
xbuffer VIN GND ota_out gate ibuf torva_buffer
xpass VIN gate VOUT torva_pass
xsink VIN GND VOUT ota_out ibuf torva_sink
xclamp VIN GND IBIAS ota_out gate torva_clamp
xtrim SENSE GND fb TRIM0 TRIM1 TRIM2 TRIM3 torva_trim

* five divider units from VOUT to SENSE hold the loop if SENSE is left open. 30 kohm on the
* 1.5 mohm divider puts the output 2 % high, inside the trim range, and units of the divider's own
* size keep that ratio at every resistor corner
xsense1 VOUT sense1 GND sky130_fd_pr__res_high_po w=0.35 l=5.06
xsense2 sense1 sense2 GND sky130_fd_pr__res_high_po w=0.35 l=5.06
xsense3 sense2 sense3 GND sky130_fd_pr__res_high_po w=0.35 l=5.06
xsense4 sense3 sense4 GND sky130_fd_pr__res_high_po w=0.35 l=5.06
xsense5 sense4 SENSE GND sky130_fd_pr__res_high_po w=0.35 l=5.06
.ends torva_core
