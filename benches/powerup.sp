torva power-up: 1.1 mA then 9 uA, normal start and start with FB charged to VIN

.param fast=0 code=8 esr=0.1 fbforce=0
.include cells/torva.spice
.include benches/fixture.spice

vsupply supply 0 pwl(0 0 50u {vdd})
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva

* load as a current sink that gives way near 0 V, as a real load does while the rail comes up
vload load 0 pwl(0 1.1m 1m 1.1m 1.001m 9u)
bload vout 0 i = v(load) * tanh(max(v(vout), 0) / 0.05)

* floating-FB case: FB starts at the final input voltage
.ic v(xdut.xcore.fb) = {fbforce*vdd}

.control
set num_threads=1
save v(vout) v(xdut.xcore.fb)
let errors = vector(4)
let peaks = vector(2)

tran 1u 2m
meas tran heavy find v(vout) at=0.9m
meas tran light find v(vout) at=1.9m
meas tran peak max v(vout)
let errors[0] = abs(heavy - 1.5)
let errors[1] = abs(light - 1.5)
let peaks[0] = peak

alterparam fbforce=1
reset
tran 1u 2m
meas tran heavy_fb find v(vout) at=0.9m
meas tran light_fb find v(vout) at=1.9m
meas tran peak_fb max v(vout)
meas tran fb_start find v(xdut.xcore.fb) at=0

let errors[2] = abs(heavy_fb - 1.5)
let errors[3] = abs(light_fb - 1.5)
let peaks[1] = peak_fb
let error_mv = 1000 * vecmax(errors)
let peak_v = vecmax(peaks)
echo "error_mv = $&error_mv"
echo "peak_v = $&peak_v"
.endc
.end
