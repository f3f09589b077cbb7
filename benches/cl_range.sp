torva_cl range switch: eco to fast and back, 1 us edges

.param fast=0 code=8 cload=0 iload=9u
.include cells/torva_cl.spice
.include benches/fixture_cl.spice

vsupply supply 0 {vdd}
iload vout 0 {iload}

* RANGE has its own drive through 1 kohm, and the fixture's static drive is left on an open node
vswitch switch_drive 0 pwl(0 0 10u 0 11u {vlogic} 40u {vlogic} 41u 0)
rswitch switch_drive range_switched 1k
xdut vin 0 vout vref ibias range_switched trim0 trim1 trim2 trim3 torva_cl

.control
set num_threads=1
save v(vout)

* 50 ns moves the movement by under 1 mV
tran 100n 80u 0 100n
meas tran before find v(vout) at=10u
meas tran highest max v(vout) from=10u to=80u
meas tran lowest min v(vout) from=10u to=80u
let movement_mv = 1000 * max(highest - before, before - lowest)
echo "movement_mv = $&movement_mv"
.endc
.end
