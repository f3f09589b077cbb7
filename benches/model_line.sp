torva line step on the transistors

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include cells/torva.spice
.param fast=0 code=8 esr=0.1
.include benches/fixture.spice

vsupply supply 0 pwl(0 {vdd} 20u {vdd} 21u {vdd+0.25} 220u {vdd+0.25} 221u {vdd})
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva
iload vout 0 1.1m

.control
set num_threads=1
option numdgt=8
save v(vout)
tran 0.1u 420u
meas tran before find v(vout) at=20u
meas tran highest max v(vout) from=20u to=420u
meas tran lowest min v(vout) from=20u to=420u
let deviation_mv = 1000 * max(highest - before, before - lowest)
echo "deviation_mv = $&deviation_mv"
set wr_singlescale
set wr_vecnames
wrdata line.txt v(vout)
.endc
.end
