torva_cl load step: 9 uA (or no load) to 1 mA and back, 1 us edges

.param fast=1 code=8 cload=0 light=9u
.include cells/torva_cl.spice
.include benches/fixture_cl.spice

vsupply supply 0 {vdd}
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva_cl
iload vout 0 pwl(0 {light} 10u {light} 11u 1m 40u 1m 41u {light})

.control
set num_threads=1
save v(vout)

* without the microfarad the output falls within the 1 us edge, so the step has a 10 ns ceiling.
* 50 ns read the undershoot in eco 13 mV low at ff_hot
* the overshoot peaks within 2 us of the release in every run of the configuration, so the run ends
* 20 us after it
tran 10n 60u 0 10n
meas tran before find v(vout) at=10u
meas tran lowest min v(vout) from=10u to=40u
meas tran loaded find v(vout) at=40u
meas tran highest max v(vout) from=40u to=60u

* the light-load level is the output at 10 us, which the transient holds from its operating point
* until the step
let undershoot_mv = 1000 * (before - lowest)
let overshoot_mv = 1000 * (highest - before)
let regulation_mv = 1000 * (before - loaded)
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "regulation_mv = $&regulation_mv"
.endc
.end
