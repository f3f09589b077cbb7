torva no load on the verilog-a model: settled output, or a power-up from 0 V in 50 us

.include $SIGNOFF_HEADER
* the model testbench writes the card into the run folder, and its .spiceinit loads the compiled model
.include torva_model.card
.param fast=0 code=8 esr=0.1
.include benches/fixture.spice
.param cval=4.7e-7 ramp=0

* with ramp=0 the supply is steady and the transient starts from the operating point
vsupply supply 0 pwl(0 {vdd*(1-ramp)} 50u {vdd})
nmodel vin 0 vout vout vref ibias range trim0 trim1 trim2 trim3 torva_model

.control
set num_threads=1
option numdgt=8
save v(vout)

* the power-up's overshoot peaks within a few microseconds, so the step has a 0.2 us ceiling
tran 1u 1m 0 0.2u
meas tran peak_v max v(vout)
meas tran early_v find v(vout) at=0.9m
meas tran settled_v find v(vout) at=1m
echo "peak_v = $&peak_v"
echo "early_v = $&early_v"
echo "settled_v = $&settled_v"
.endc
.end
