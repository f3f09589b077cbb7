torva power-up into no load: output at 0.9 and 1.9 ms

.param fast=0 code=8 esr=0.1
.include cells/torva.spice
.include benches/fixture.spice

vsupply supply 0 pwl(0 0 50u {vdd})
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva

.control
set num_threads=1
save v(vout) v(xdut.xcore.gate) v(xdut.xcore.ota_out)

* the overshoot peaks within a few microseconds, so the step has a 0.2 us ceiling as in the power-up testbench
tran 1u 2m 0 0.2u
meas tran early find v(vout) at=0.9m
meas tran late find v(vout) at=1.9m
meas tran peak_v max v(vout)
echo "peak_v = $&peak_v"

let errors = vector(2)
let errors[0] = abs(early - 1.5)
let errors[1] = abs(late - 1.5)
let error_mv = 1000 * vecmax(errors)

echo "error_mv = $&error_mv"
.endc
.end
