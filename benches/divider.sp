torva divider: ratio and current at code 8, FB into the OTA input

.param fast=0 code=8
.include cells/torva.spice

vsupply supply 0 {vdd}
rsupply supply vin 0.1
ibias supply ibias {ibias}
vrange range_drive 0 {vlogic*fast}
rrange range_drive range 1k
vreference reference 0 {vref}
rreference reference vref 10k

* the divider and its inverters hang from the output, held here at 1.5 v
voutput output 0 1.5
routput output vout 0.1

* trim pins from 1.5 v through 1 kohm
vtrim0 trim0_drive 0 {1.5*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1_drive 0 {1.5*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_drive 0 {1.5*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3_drive 0 {1.5*(floor(code/8)-2*floor(code/16))}
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k

xdut vout 0 fb trim0 trim1 trim2 trim3 torva_trim
xbias vin 0 ibias range iota ibuf torva_bias
xota vin 0 fb vref ota_out iota torva_ota
xbuffer vin 0 ota_out gate ibuf torva_buffer
xpass vin gate pass_out torva_pass
vpass pass_out 0 1.5

.control
set num_threads=1
op
let ratio = v(fb) / v(vout)
let current_ua = -1e6 * i(voutput)
echo "ratio = $&ratio"
echo "current_ua = $&current_ua"
.endc
.end
