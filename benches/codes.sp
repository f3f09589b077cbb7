torva trim codes: output at every code against the divider's nominal ratio

.param fast=0 code=8 esr=0.1
.include cells/torva.spice
.include benches/fixture.spice

vsupply supply 0 {vdd}
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva
iload vout 0 100u

.control
set num_threads=1
let output = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  reset
  op
  let output[k] = v(vout)
  let k = k + 1
end

* nominal ratio against code 8: tap k sits 208 - k units up a 250-unit string
let index = vector(16)
let nominal = output[8] * (208 - 8) / (208 - index)
let ratio_error = 100 * abs(output / nominal - 1)
let step = 100 * (output[1,15] / output[0,14] - 1)
let max_step_pct = vecmax(step)
let min_step_pct = vecmin(step)
let ratio_error_pct = vecmax(ratio_error)
print output step
echo "max_step_pct = $&max_step_pct"
echo "min_step_pct = $&min_step_pct"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
