torva dropout: output at the lowest input and the full load

.param fast=0 code=8 esr=0.1
.include cells/torva.spice
.include benches/fixture.spice

vsupply supply 0 {vdd}
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva
iload vout 0 1.1m

.control
set num_threads=1
op
let vout = v(vout)
let gate = v(xdut.xcore.gate)
let ota_out = v(xdut.xcore.ota_out)
echo "vout = $&vout"
echo "gate = $&gate"
echo "ota_out = $&ota_out"
.endc
.end
