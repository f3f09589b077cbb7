torva_cl line step: input up 0.25 V and back, 1 us edges or slower

.param fast=0 code=8 cload=0 iload=1.1m edge=1u
.include cells/torva_cl.spice
.include benches/fixture_cl.spice

vsupply supply 0 pwl(0 {vdd} 10u {vdd} {10u+edge} {vdd+0.25} {40u+edge} {vdd+0.25} {40u+2*edge} {vdd})

* the run's end as a node, 38 us after the falling edge
vend end_mark 0 {78u+2*edge}
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva_cl
iload vout 0 {iload}

.control
set num_threads=1
save v(vout) v(end_mark)
op
let stop = v(end_mark)
set stop_time = $&stop

* the output follows the input within the 1 us edges. 50 ns moves the deviation by 0.2 mV
tran 100n $stop_time 0 100n
meas tran before find v(vout) at=10u
meas tran highest max v(vout) from=10u to=$stop_time
meas tran lowest min v(vout) from=10u to=$stop_time
let deviation_mv = 1000 * max(highest - before, before - lowest)
echo "deviation_mv = $&deviation_mv"
.endc
.end
