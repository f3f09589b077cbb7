torva_cl loop gain with the miller loop open: Tian's two injections at the follower's input

.param fast=0 code=8 cload=0 iload=1.1m
.include cells/torva_cl.spice
.include benches/fixture_cl.spice

vsupply supply 0 {vdd}
xdut vin 0 vout vout vref ibias range trim0 trim1 trim2 trim3 ota_out follow torva_cl_open
iload vout 0 {iload}

* the break between the ota output and the follower opens the outer loop and the loop that cc
* closes through the follower and the pass device, which the break at SENSE leaves closed
vinject follow ota_out dc 0 ac 1
iinject 0 follow dc 0 ac 0

.control
set num_threads=1
save v(ota_out) v(follow) vinject#branch

ac dec 20 0.01 1g
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 0.01 1g

let driver_voltage = ac1.v(ota_out)
let sense_voltage = ac1.v(follow)
let driver_current = -ac2.vinject#branch
set wr_singlescale
set wr_vecnames
wrdata loop.txt driver_voltage sense_voltage driver_current
.endc
.end
