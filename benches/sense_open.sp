torva sense open: output with the divider fed only through the resistor from VOUT to SENSE

.param fast=0 code=8 esr=0.1 iload=1.1m
.include cells/torva.spice
.include benches/fixture.spice

vsupply supply 0 {vdd}
xdut vin 0 vout sense vref ibias range trim0 trim1 trim2 trim3 torva_core
iload vout 0 {iload}

.control
set num_threads=1
op
let vout = v(vout)
let sense = v(sense)
echo "vout = $&vout"
echo "sense = $&sense"
.endc
.end
