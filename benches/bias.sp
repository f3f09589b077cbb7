torva bias mirror: IOTA and IBUF held across their compliance ranges

.param fast=0
.include cells/torva.spice

vsupply supply 0 {vdd}
rsupply supply vin 0.1
ibias supply ibias {ibias}
vrange range_drive 0 {vlogic*fast}
rrange range_drive range 1k
xdut vin 0 ibias range iota ibuf torva_bias

* nominal node voltages, near tt
viota iota 0 0.625
vibuf ibuf 0 1.375

.control
set num_threads=1

* iota is sourced into the node, so its source conducts from plus to minus
* compliance 0.50 to 0.80 V: the ota's iota node sits at 0.52 to 0.75 V over tt, ss_cold, ff_hot and the crossings
dc viota 0.5 0.8 5m
let iota = i(viota)
meas dc iota_nominal find iota at=0.625
let iota_ua = 1e6 * iota_nominal
let iota_spread_pct = 100 * vecmax(abs(iota / iota_nominal - 1))
echo "iota_ua = $&iota_ua"
echo "iota_spread_pct = $&iota_spread_pct"

* ibuf is sunk from the node
* compliance 0.95 to 1.80 V: the buffer's ibuf node sits at 1.00 to 1.78 V over tt, ss_cold, ff_hot and the crossings
dc vibuf 0.95 1.8 5m
let ibuf = -i(vibuf)
meas dc ibuf_nominal find ibuf at=1.375
let ibuf_ua = 1e6 * ibuf_nominal
let ibuf_spread_pct = 100 * vecmax(abs(ibuf / ibuf_nominal - 1))
echo "ibuf_ua = $&ibuf_ua"
echo "ibuf_spread_pct = $&ibuf_spread_pct"
.endc
.end
