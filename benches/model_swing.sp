torva model characterisation: ota output swing

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fast=0 output=1.5
.csparam input_high={vref+0.15}
.csparam input_low={vref-0.15}

vsupply supply 0 {vdd}
rsupply supply vin 0.1
ibias bias_supply ibias {ibias}
vbias_supply bias_supply 0 {vdd}
vrange range_drive 0 {vlogic*fast}
rrange range_drive range 1k

vreference reference 0 {vref}
rreference reference inn 10k
vpositive positive 0 {vref} ac 0
rpositive positive inp 10k

xbias vin 0 ibias range iota ibuf torva_bias
xota vin 0 inp inn ota_out iota torva_ota
xbuffer vin 0 ota_out gate ibuf torva_buffer
xpass pass_supply gate pass_out torva_pass
vpass_supply pass_supply 0 {vdd}
vdrain pass_out 0 {output}
cw_ota_out ota_out 0 5f
cw_gate gate 0 20f

.control
set num_threads=1
alter @vpositive[dc] = input_high
op
let top = v(vin) - v(ota_out)
echo "swing_top = $&top"
alter @vpositive[dc] = input_low
op
let bottom = v(ota_out)
echo "swing_bottom = $&bottom"
.endc
.end
