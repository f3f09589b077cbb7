torva load transient: 9 uA to 1 mA and back, 1 us edges, waveform for the datasheet

.param fast=0 code=8 esr=0.1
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
meas tran highest max v(vout) from=420u to=600u
let undershoot_mv = 1000 * (before - lowest)
let overshoot_mv = 1000 * (highest - before)
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"

set wr_singlescale
set wr_vecnames
wrdata load_transient.txt v(vout)
.endc
.end
