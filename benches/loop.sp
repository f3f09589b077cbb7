torva loop gain: Tian's two injections at the top of the divider

.param fast=0 code=8 esr=0.1 iload=1.1m
.include cells/torva.spice
.include benches/fixture.spice

vsupply supply 0 {vdd}
xdut vin 0 vout sense vref ibias range trim0 trim1 trim2 trim3 torva_core
iload vout 0 {iload}

* the voltage source breaks the loop at SENSE. the macro's resistor from VOUT to SENSE lies across
* it, but it moves no node under the voltage injection and is shorted under the current injection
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
