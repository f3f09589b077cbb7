torva power-up with the bias late on the verilog-a model: IBIAS and VREF arrive 250 us after VIN

.param fast=0 code=8 esr=0.1 iload=0
* the typical card, so the figures compare with the transistors' at tt alone
.include $ROOT/model/torva_tt.card
.include benches/fixture_board.spice

vsupply supply 0 pwl(0 0 50u {vdd})
nmodel vin 0 vout vout vref ibias range trim0 trim1 trim2 trim3 torva_model

* the platform's bias block settles after the rail, and its current and reference rise over 10 us
.param bias_start=300u
ibias supply ibias pwl(0 0 {bias_start} 0 {bias_start + 10u} {ibias})
vreference reference 0 pwl(0 0 {bias_start} 0 {bias_start + 10u} {vref})
rreference reference vref 10k

* the load gives way near 0 V, as a real load does while the rail comes up
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.05)

.control
pre_osdi $ROOT/build/model/torva.osdi
set num_threads=1
save v(vout)

tran 1u 1.5m 0 0.5u
meas tran peak_v max v(vout)
meas tran unbiased_v max v(vout) from=0 to=300u
meas tran settled_high max v(vout) from=1.31m to=1.5m
meas tran settled_low min v(vout) from=1.31m to=1.5m

* worst distance from 1.5 V from 1 ms after the bias on
let error_mv = 1000 * max(abs(settled_high - 1.5), abs(settled_low - 1.5))
echo "peak_v = $&peak_v"
echo "unbiased_v = $&unbiased_v"
echo "error_mv = $&error_mv"
.endc
.end
