torva_cl power-up with the bias late: IBIAS and VREF arrive 250 us after VIN, no load or 9 uA

.param fast=0 code=8 cload=0 iload=0
.include cells/torva_cl.spice
.include benches/fixture_cl_die.spice

vsupply supply 0 pwl(0 0 50u {vdd})
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva_cl

* the platform's bias block settles after the rail, and its current and reference rise over 10 us
.param bias_start=300u
ibias supply ibias pwl(0 0 {bias_start} 0 {bias_start + 10u} {ibias})
vreference reference 0 pwl(0 0 {bias_start} 0 {bias_start + 10u} {vref})
rreference reference vref 10k

* the load gives way near 0 V, as a real load does while the rail comes up
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.05)

.control
set num_threads=1
save v(vout)

* the soft start's edge comes within some microseconds of the bias, hence the 0.5 us ceiling
tran 1u 1.5m 0 0.5u
meas tran peak_v max v(vout)

* below about 0.4 V of VIN the pass array's leakage at 85 C carries the output up with VIN, and no
* device can hold it at that supply, so the unbiased output is taken once VIN is up
meas tran unbiased_v max v(vout) from=50u to=300u
meas tran settled_high max v(vout) from=1.31m to=1.5m
meas tran settled_low min v(vout) from=1.31m to=1.5m

* worst distance from 1.5 V from 1 ms after the bias on
let error_mv = 1000 * max(abs(settled_high - 1.5), abs(settled_low - 1.5))
echo "peak_v = $&peak_v"
echo "unbiased_v = $&unbiased_v"
echo "error_mv = $&error_mv"
.endc
.end
