* the ota between its bias and its loads, the follower, the sink and the pass gate
.include benches/model_supply.spice

vreference reference 0 {vref}
rreference reference inn 10k
vpositive positive 0 {vref} ac 0
rpositive positive inp 10k

xbias vin 0 ibias range iota ibuf torva_bias
xota vin 0 inp inn ota_out iota torva_ota
xbuffer vin 0 ota_out gate ibuf torva_buffer
xpass pass_supply gate pass_out torva_pass
xsink vin 0 pass_out ota_out ibuf torva_sink
vpass_supply pass_supply 0 {vdd}
vdrain pass_out 0 {output}
cw_ota_out ota_out 0 5f
cw_gate gate 0 20f
