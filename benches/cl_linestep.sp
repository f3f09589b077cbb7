torva_cl line step: input up 0.25 V and back, 1 us edges

.param fast=0 code=8 cload=0 iload=1.1m
.include cells/torva_cl.spice
.include benches/fixture_cl.spice

vsupply supply 0 pwl(0 {vdd} 10u {vdd} 11u {vdd+0.25} 40u {vdd+0.25} 41u {vdd})
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva_cl
iload vout 0 {iload}

.control
set num_threads=1
save v(vout)

* the output follows the input within the 1 us edges. 50 ns moves the deviation by 0.2 mV
tran 100n 80u 0 100n
meas tran before find v(vout) at=10u
meas tran highest max v(vout) from=10u to=80u
meas tran lowest min v(vout) from=10u to=80u
let deviation_mv = 1000 * max(highest - before, before - lowest)
echo "deviation_mv = $&deviation_mv"
.endc
.end
