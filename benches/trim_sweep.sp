torva trim sweep: output at every trim code, 100 uA

.param fast=0 code=8 esr=0.1 iload=100u
.include cells/torva.spice
.include benches/fixture.spice

vsupply supply 0 {vdd}
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva
iload vout 0 {iload}

.control
set num_threads=1
let k = 0
while k < 16
  alterparam code = $&k
  reset
  op
  let output = v(vout)
  echo "vout_code$&k = $&output"
  let k = k + 1
end
.endc
.end
