.subckt torva VIN GND VOUT VREF IBIAS RANGE TRIM0 TRIM1 TRIM2 TRIM3
xcore VIN GND VOUT VOUT VREF IBIAS RANGE TRIM0 TRIM1 TRIM2 TRIM3 torva_core
.ends torva

* SENSE is the top of the divider, apart from VOUT only so that the loop
* testbench can break the loop there
.subckt torva_core VIN GND VOUT SENSE VREF IBIAS RANGE TRIM0 TRIM1 TRIM2 TRIM3

* feedback on the non-inverting input, because the follower and the pass device invert once
xbias VIN GND IBIAS RANGE iota ibuf torva_bias
xota VIN GND fb VREF ota_out iota torva_ota
xbuffer VIN GND ota_out gate ibuf torva_buffer
xpass VIN gate VOUT torva_pass
xsink VIN GND VOUT ota_out ibuf torva_sink
xtrim SENSE GND fb TRIM0 TRIM1 TRIM2 TRIM3 torva_trim

* top-level routing
cw_fb fb GND 5f
cw_ota_out ota_out GND 5f
cw_gate gate GND 20f
cw_vout VOUT GND 50f
.ends torva_core
