torva power-up with the bias late on the verilog-a model: IBIAS and VREF arrive 250 us after VIN

.param fast=0 code=8 esr=0.1 iload=0 rail=50u bias_start=300u bias_ramp=10u
* the typical card, so the figures compare with the transistors' at tt alone
.include $ROOT/model/torva_tt.card
.include benches/fixture_board.spice

vsupply supply 0 pwl(0 0 {rail} {vdd})
nmodel vin 0 vout vout vref ibias range trim0 trim1 trim2 trim3 torva_model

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
pre_osdi $ROOT/build/model/torva.osdi
set num_threads=1
save v(vout) v(mark) v(rail_mark) v(ramp_mark)
op
let bias_at = v(mark)
let ready = max(bias_at + max(v(ramp_mark), 10u), v(rail_mark))
let stop = ready + 1.2m
let from = ready + 1m
set bias_time = $&bias_at
set stop_time = $&stop
set from_time = $&from

* the soft start's edge comes within some microseconds of the bias, hence the 0.5 us ceiling
tran 1u $stop_time 0 0.5u
meas tran peak_v max v(vout)
meas tran unbiased_v max v(vout) from=0 to=$bias_time
meas tran settled_high max v(vout) from=$from_time to=$stop_time
meas tran settled_low min v(vout) from=$from_time to=$stop_time

* worst distance from 1.5 V from 1 ms after both the bias and the rail are up
let error_mv = 1000 * max(abs(settled_high - 1.5), abs(settled_low - 1.5))
echo "peak_v = $&peak_v"
echo "unbiased_v = $&unbiased_v"
echo "error_mv = $&error_mv"
.endc
.end
