torva power-up: 1.1 mA then 9 uA, normal start, FB charged to VIN, FB charged with the static pins on VOUT, and a start into 9 uA

.param fast=0 code=8 esr=0.1 fbforce=0 light_start=0
.include cells/torva.spice
.include benches/fixture.spice

vsupply supply 0 pwl(0 0 50u {vdd})
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva

* load as a current sink that gives way near 0 V, as a real load does while the rail comes up
* with light_start=1 the load is 9 uA from the first instant, so nothing drains the overshoot
.param start_load={1.1m - light_start*(1.1m - 9u)}
vload load 0 pwl(0 {start_load} 1m {start_load} 1.001m 9u)
bload vout 0 i = v(load) * tanh(max(v(vout), 0) / 0.05)

* floating-FB case: FB starts at the final input voltage
.ic v(xdut.xcore.fb) = {fbforce*vdd}

.control
set num_threads=1
save v(vout) v(xdut.xcore.fb)
let errors = vector(8)
let peaks = vector(4)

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
meas tran fb_100n_fb find v(xdut.xcore.fb) at=100n

let errors[2] = abs(heavy_fb - 1.5)
let errors[3] = abs(light_fb - 1.5)
let peaks[1] = peak_fb

* FB charged to VIN again, with the static pins on VOUT and GND so that they rise with the output
alterparam pins_from_vout=1
reset
tran 1u 2m
meas tran heavy_tied find v(vout) at=0.9m
meas tran light_tied find v(vout) at=1.9m
meas tran peak_tied max v(vout)
meas tran fb_100n_tied find v(xdut.xcore.fb) at=100n
meas tran fb_1u_tied find v(xdut.xcore.fb) at=1u
meas tran fb_10u_tied find v(xdut.xcore.fb) at=10u
meas tran fb_100u_tied find v(xdut.xcore.fb) at=100u
meas tran fb_min_tied min v(xdut.xcore.fb) from=0 to=100u
meas tran fb_max_tied max v(xdut.xcore.fb) from=0 to=100u
meas tran vout_100u_tied find v(vout) at=100u

let errors[4] = abs(heavy_tied - 1.5)
let errors[5] = abs(light_tied - 1.5)
let peaks[2] = peak_tied

* normal start into 9 uA
* the output overshoots while the follower lifts the pass gate, and a 1 us step moves the error by
* about 1 mV, so this start takes a 0.2 us ceiling (0.05 us moves it by under 0.1 mV)
alterparam fbforce=0
alterparam pins_from_vout=0
alterparam light_start=1
reset
tran 1u 2m 0 0.2u
meas tran early_light find v(vout) at=0.9m
meas tran late_light find v(vout) at=1.9m
meas tran peak_light max v(vout)

let errors[6] = abs(early_light - 1.5)
let errors[7] = abs(late_light - 1.5)
let peaks[3] = peak_light
let error_mv = 1000 * vecmax(errors)
let peak_v = vecmax(peaks)
let error_tied_mv = 1000 * vecmax(errors[4,5])
let error_light_mv = 1000 * vecmax(errors[6,7])
echo "error_mv = $&error_mv"
echo "peak_v = $&peak_v"
echo "error_tied_mv = $&error_tied_mv"
echo "error_light_mv = $&error_light_mv"
.endc
.end
