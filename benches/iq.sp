torva quiescent current: no load, from the operating point

.param fast=0 code=8 esr=0.1
.include cells/torva.spice
.include benches/fixture.spice

vsupply supply 0 {vdd}
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva

.control
set num_threads=1
save v(vout) i(vsupply) v(xdut.xcore.gate) v(xdut.xcore.ota_out) v(xdut.xcore.fb)

op
print v(vout) v(xdut.xcore.gate) v(xdut.xcore.ota_out) v(xdut.xcore.fb) -i(vsupply)

tran 1u 1m
meas tran supply_current avg i(vsupply) from=0.5m to=1m
meas tran vout_start find v(vout) at=0.5m
meas tran vout_end find v(vout) at=1m

* a drifting output means the transient started away from its operating point
let iq_ua = -1e6 * supply_current
let drift_ua = 1e6 * 1u * (vout_end - vout_start) / 0.5m
echo "iq_ua = $&iq_ua"
echo "drift_ua = $&drift_ua"

* the settled output at no load
let error_mv = 1000 * abs(vout_end - 1.5)
echo "error_mv = $&error_mv"
.endc
.end
