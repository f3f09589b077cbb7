torva clamp: bias current at which the clamp lets go of the ota output and the pass gate

.include cells/torva.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.1
ibias supply ibias pwl(0 0 50u 0 1050u 500n)
vrange range 0 0

xbias vin 0 ibias range iota ibuf torva_bias
xdut vin 0 ibias ota gate torva_clamp

* ota output and pass gate one volt below vin through 1 megohm, as in regulation
vota ota_drive 0 {vdd-1}
rota ota_drive ota 1meg
vgate gate_drive 0 {vdd-1}
rgate gate_drive gate 1meg
viota iota 0 0.6
vibuf ibuf 0 {vdd-0.6}

.control
set num_threads=1
save v(xdut.release) v(ota) v(gate) v(vin)
tran 0.5u 1.1m 0 1u

* held: ota output and gate at VIN before the bias ramps
meas tran ota_held find v(ota) at=45u
meas tran gate_held find v(gate) at=45u
let top = v(vin)[length(v(vin)) - 1]
let held_mv = 1000 * (top - min(ota_held, gate_held))

* release crosses half the rail on the rising bias, 500 na per ms from 50 us
let half = top / 2
meas tran release_at when v(xdut.release)=half rise=1
let release_na = (release_at - 50u) * 500n / 1m * 1e9
echo "held_mv = $&held_mv"
echo "release_na = $&release_na"
.endc
.end
