torva load step: 9 uA to 1 mA and back, 1 us edges

.param fast=1 code=8 esr=0.1
.include cells/torva.spice
.include benches/fixture.spice

vsupply supply 0 {vdd}
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva
iload vout 0 pwl(0 9u 20u 9u 21u 1m 420u 1m 421u 9u)

.control
set num_threads=1
save v(vout)
tran 0.1u 600u
meas tran before find v(vout) at=20u
meas tran lowest min v(vout) from=20u to=420u
meas tran loaded find v(vout) at=420u
meas tran highest max v(vout) from=420u to=600u

* the light-load level is the output at 20 us, which the transient holds from its operating point
* until the step
let undershoot_mv = 1000 * (before - lowest)
let overshoot_mv = 1000 * (highest - before)
let regulation_mv = 1000 * (before - loaded)

* recovery to within 1 mV of the light-load level
* the band test is forced open up to the release edge, so an output already inside the band
* recovers at once, and one that never comes back fails the measure and voids the run
let outside = abs(v(vout) - before) + (time le 420u)
meas tran back when outside=1m fall=last from=419u
let recovery_us = 1e6 * (back - 420u)

echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "recovery_us = $&recovery_us"
echo "regulation_mv = $&regulation_mv"
.endc
.end
