torva supply rejection: small signal on the input rail, output against input

.param fast=0 code=8 esr=0.1 iload=1.1m
.include cells/torva.spice
.include benches/fixture.spice

vsupply supply 0 dc {vdd} ac 1
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva
iload vout 0 {iload}

.control
set num_threads=1
save v(vout) v(vin)
ac dec 20 1 10meg

* rejection in dB, positive where the output moves less than the input
let rejection = -db(v(vout) / v(vin))
meas ac rejection_1k_db find rejection at=1k
meas ac rejection_100k_db find rejection at=100k
echo "rejection_1k_db = $&rejection_1k_db"
echo "rejection_100k_db = $&rejection_100k_db"

set wr_singlescale
set wr_vecnames
wrdata supply_rejection.txt rejection
.endc
.end
