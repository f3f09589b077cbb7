torva load step on the verilog-a model

.include $SIGNOFF_HEADER
* the model testbench writes the card into the run folder, and its .spiceinit loads the compiled model
.include torva_model.card
.param fast=0 code=8 esr=0.1
.include benches/fixture.spice

vsupply supply 0 {vdd}
nmodel vin 0 vout vout vref ibias range trim0 trim1 trim2 trim3 torva_model
iload vout 0 pwl(0 9u 20u 9u 21u 1m 420u 1m)

.control
set num_threads=1
option numdgt=8
save v(vout)
tran 0.1u 420u
meas tran before find v(vout) at=20u
meas tran lowest min v(vout) from=20u to=420u
let undershoot_mv = 1000 * (before - lowest)
echo "undershoot_mv = $&undershoot_mv"
echo "light_v = $&before"
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vout)
.endc
.end
