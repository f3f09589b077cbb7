torva regulation: settled output at 9 uA and 1.1 mA from operating points

.param fast=0 code=8 esr=0.1 iload=9u
.include cells/torva.spice
.include benches/fixture.spice

vsupply supply 0 {vdd}
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva
iload vout 0 {iload}

.control
set num_threads=1
let outputs = vector(2)

op
let outputs[0] = v(vout)
let ota_light = v(xdut.xcore.ota_out)
echo "ota_light = $&ota_light"

alterparam iload = 1.1m
reset
op
let outputs[1] = v(vout)
let ota_full = v(xdut.xcore.ota_out)
let iota_v = v(xdut.xcore.iota)
let ibuf_v = v(xdut.xcore.ibuf)
echo "ota_full = $&ota_full"
echo "iota_v = $&iota_v"
echo "ibuf_v = $&ibuf_v"

let vout_light = outputs[0]
let vout_full = outputs[1]
let error_mv = 1000 * vecmax(abs(outputs - 1.5))
echo "vout_light = $&vout_light"
echo "vout_full = $&vout_full"
echo "error_mv = $&error_mv"
.endc
.end
