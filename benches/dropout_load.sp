torva dropout against load: output over a load sweep at the testbench's input, code 8

.param fast=0 code=8 esr=0.1
.include cells/torva.spice
.include benches/fixture.spice

vsupply supply 0 {vdd}
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva
iload vout 0 9u

.control
set num_threads=1
save v(vout)
dc iload 9u 2.009m 20u
meas dc vout_1m1 find v(vout) at=1.1m
echo "vout_1m1 = $&vout_1m1"

set wr_singlescale
set wr_vecnames
wrdata dropout_load.txt v(vout)
.endc
.end
