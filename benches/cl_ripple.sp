torva_cl supply ripple: 100 mV peak to peak on the input, the output's mean against 1.5 V

.param fast=0 code=8 cload=0 iload=9u ripple=1meg
.include cells/torva_cl.spice
.include benches/fixture_cl.spice

* 50 mV of amplitude from 10 us on
vsupply supply 0 sin({vdd} 0.05 {ripple} 10u)

* 50 points a period
vceiling ceiling_mark 0 {0.02 / ripple}
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva_cl
iload vout 0 {iload}

.control
set num_threads=1
save v(vout) v(ceiling_mark)
op
let ceiling = v(ceiling_mark)
set ceiling_time = $&ceiling

* a ripple steep enough to pass the slope path's thresholds is rectified by any imbalance between
* its sink and its source, and the mean output moves. 20 us holds a whole number of periods at
* 0.3, 1 and 2 MHz, and the mean settles within 30 us of the ripple's start
tran $ceiling_time 60u 0 $ceiling_time
meas tran before avg v(vout) from=2u to=10u
meas tran rippled avg v(vout) from=40u to=60u
let shift_mv = 1000 * (rippled - before)
let error_mv = 1000 * abs(rippled - 1.5)
echo "shift_mv = $&shift_mv"
echo "error_mv = $&error_mv"
.endc
.end
