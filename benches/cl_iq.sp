torva_cl quiescent current at no load, and the ground current at 1.1 mA

.param fast=0 code=8 cload=0 iload=0
.include cells/torva_cl.spice
.include benches/fixture_cl.spice

vsupply supply 0 {vdd}
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva_cl
iload vout 0 {iload}

.control
set num_threads=1
save v(vout) i(vsupply)

* both currents come from a transient, because an operating point that fails to converge is
* replaced by a transient one without an error. a power-up settles within 100 us, so the average
* starts there
tran 1u 200u
meas tran supply_current avg i(vsupply) from=100u to=200u
meas tran settled find v(vout) at=200u
let iq_ua = -1e6 * supply_current
let error_mv = 1000 * abs(settled - 1.5)
echo "iq_ua = $&iq_ua"
echo "error_mv = $&error_mv"

* ground current, the supply current less the load
alterparam iload=1.1m
reset
tran 1u 200u
meas tran loaded_current avg i(vsupply) from=100u to=200u
let ground_ua = -1e6 * loaded_current - 1100
echo "ground_ua = $&ground_ua"
.endc
.end
