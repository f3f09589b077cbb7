torva_cl power-up: into no load, 9 uA and 1.1 mA

.param fast=0 code=8 cload=0
.include cells/torva_cl.spice
.include benches/fixture_cl.spice

vsupply supply 0 pwl(0 0 50u {vdd})
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva_cl

* the load gives way near 0 V, as a real load does while the rail comes up
.param start_load=0
bload vout 0 i = {start_load} * tanh(max(v(vout), 0) / 0.05)

.control
set num_threads=1
save v(vout)
let errors = vector(6)
let peaks = vector(3)
set index = 0

* the peak comes near the end of the ramp, 45 to 51 us. a 1 us ceiling holds it within 2.5 mV of
* a 0.5 us one, and 2 us moves it by up to 3 mV more
foreach load 0 9e-6 1.1e-3
  alterparam start_load=$load
  reset
  tran 1u 2m 0 1u
  meas tran early find v(vout) at=0.9m
  meas tran late find v(vout) at=1.9m
  meas tran peak max v(vout)
  let errors[2*$index] = abs(early - 1.5)
  let errors[2*$index+1] = abs(late - 1.5)
  let peaks[$index] = peak
  let next = $index + 1
  set index = "$&next"
end

let error_mv = 1000 * vecmax(errors)
let peak_v = vecmax(peaks)
echo "error_mv = $&error_mv"
echo "peak_v = $&peak_v"
.endc
.end
