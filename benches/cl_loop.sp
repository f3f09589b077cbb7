torva_cl loop gain: Tian's two injections at SENSE

.param fast=0 code=8 cload=0 iload=1.1m
.include cells/torva_cl.spice
.include benches/fixture_cl.spice

vsupply supply 0 {vdd}
xdut vin 0 vout sense vref ibias range trim0 trim1 trim2 trim3 torva_cl_core
iload vout 0 {iload}

* the voltage source breaks the loop at SENSE. the core's resistor from VOUT to SENSE lies across
* it, but it moves no node under the voltage injection and is shorted under the current injection
* cc from VOUT onto the OTA output is a second, inner loop that this break leaves closed, so the
* return ratio is that of the outer loop around the Miller-compensated stage
vinject sense vout dc 0 ac 1
iinject 0 sense dc 0 ac 0

.control
set num_threads=1
save v(vout) v(sense) vinject#branch

ac dec 20 0.01 100meg
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 0.01 100meg

let driver_voltage = ac1.v(vout)
let sense_voltage = ac1.v(sense)
let driver_current = -ac2.vinject#branch
set wr_singlescale
set wr_vecnames
wrdata loop.txt driver_voltage sense_voltage driver_current
.endc
.end
