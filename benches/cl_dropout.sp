torva_cl dropout: output at the lowest input and the full load

.param fast=0 code=8 cload=0
.include cells/torva_cl.spice
.include benches/fixture_cl.spice

vsupply supply 0 {vdd}
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva_cl
iload vout 0 1.1m

.control
set num_threads=1
save v(vout)

* read at the end of a short transient, as in the quiescent current testbench, so that an
* operating point which did not converge cannot stand in for the settled output
tran 1u 200u
meas tran settled find v(vout) at=200u
let vout = settled
echo "vout = $&vout"
.endc
.end
