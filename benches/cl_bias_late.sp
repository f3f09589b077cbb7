torva_cl power-up with the bias late: IBIAS and VREF arrive 250 us after VIN, no load or 9 uA

.param fast=0 code=8 cload=0 iload=0 rail=50u bias_start=300u bias_ramp=10u
.include cells/torva_cl.spice
.include benches/fixture_cl_die.spice

vsupply supply 0 pwl(0 0 {rail} {vdd})
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva_cl

* the platform's bias block settles after the rail. its reference rises over 10 us and its current
* over bias_ramp
ibias supply ibias pwl(0 0 {bias_start} 0 {bias_start + bias_ramp} {ibias})
vreference reference 0 pwl(0 0 {bias_start} 0 {bias_start + 10u} {vref})
rreference reference vref 10k

* the load gives way near 0 V, as a real load does while the rail comes up
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.05)

* the bias start and the rail's ramp as nodes, for the windows below
vmark mark 0 {bias_start}
vramp ramp_mark 0 {bias_ramp}
vrail rail_mark 0 {rail}

.control
set num_threads=1
save v(vout) v(mark) v(rail_mark) v(ramp_mark)
op
let bias_at = v(mark)
let rail_at = v(rail_mark)
let ready = max(bias_at + max(v(ramp_mark), 10u), v(rail_mark))
let stop = ready + 1.2m
let from = ready + 1m
set bias_time = $&bias_at
set rail_time = $&rail_at
set stop_time = $&stop
set from_time = $&from

* with the bias ahead of the rail's end, the unbiased window is the microsecond after the ramp
let unbiased_to = max(bias_at, rail_at + 1u)
set unbiased_time = $&unbiased_to

* the soft start's edge comes within some microseconds of the bias, hence the 0.5 us ceiling
tran 1u $stop_time 0 0.5u
meas tran peak_v max v(vout)

* below about 0.4 V of VIN the pass array's leakage at 85 C carries the output up with VIN, and no
* device can hold it at that supply, so the unbiased output is taken once VIN is up
meas tran unbiased_v max v(vout) from=$rail_time to=$unbiased_time
meas tran settled_high max v(vout) from=$from_time to=$stop_time
meas tran settled_low min v(vout) from=$from_time to=$stop_time

* worst distance from 1.5 V from 1 ms after both the bias and the rail are up
let error_mv = 1000 * max(abs(settled_high - 1.5), abs(settled_low - 1.5))
echo "peak_v = $&peak_v"
echo "unbiased_v = $&unbiased_v"
echo "error_mv = $&error_mv"
.endc
.end
