torva divider: ratio and current at code 8, FB into the OTA input

.param fast=0 code=8 esr=0.1
.include cells/torva.spice
.include benches/fixture.spice

* the divider and its inverters hang from the output, held here at 1.5 v
voutput output 0 1.5
routput output vout 0.1

xdut vout 0 fb trim0 trim1 trim2 trim3 torva_trim
xbias vin 0 ibias range iota ibuf torva_bias
xota vin 0 fb vref ota_out iota torva_ota
xbuffer vin 0 ota_out gate ibuf torva_buffer
xpass vin gate pass_out torva_pass
vpass pass_out 0 1.5
vsupply supply 0 {vdd}

.control
set num_threads=1
op
let ratio = v(fb) / v(vout)
let current_ua = -1e6 * i(voutput)
echo "ratio = $&ratio"
echo "current_ua = $&current_ua"
.endc
.end
