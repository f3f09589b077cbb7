torva bias dropping out with VIN up: IBIAS and VREF leave 2 ms after the start and return 3 ms later

.param fast=0 code=8 esr=0.1 iload=0 dip=0
.include cells/torva.spice
.include benches/fixture_board.spice

* a normal late start, then the bias block drops out. with dip above 0 VIN sags by dip for 100 us
* at the same instant, a brown-out that resets the bias block
vsupply supply 0 pwl(0 0 50u {vdd} 2m {vdd} 2.01m {vdd - dip} 2.1m {vdd - dip} 2.11m {vdd})
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva
ibias supply ibias pwl(0 0 300u 0 310u {ibias} 2m {ibias} 2.01m 0 5m 0 5.01m {ibias})
vreference reference 0 pwl(0 0 300u 0 310u {vref} 2m {vref} 2.01m 0 5m 0 5.01m {vref})
rreference reference vref 10k

* the load gives way near 0 V, as a real load does while the rail comes up
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.05)

.control
set num_threads=1
save v(vout)
tran 1u 6.5m 0 1u

* highest output from the drop to the end, and the worst distance from 1.5 V from 1 ms after the
* bias is back
meas tran peak_v max v(vout) from=2m to=6.5m
meas tran settled_high max v(vout) from=6.01m to=6.5m
meas tran settled_low min v(vout) from=6.01m to=6.5m
let error_mv = 1000 * max(abs(settled_high - 1.5), abs(settled_low - 1.5))
echo "peak_v = $&peak_v"
echo "error_mv = $&error_mv"
.endc
.end
