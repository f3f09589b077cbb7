torva OTA: open-loop gain, offset and poles into the follower and pass gate

.param fast=0 input=1.2 level={vdd/2}
.include cells/torva.spice

vsupply supply 0 {vdd}
rsupply supply vin 0.1
ibias supply ibias {ibias}
vrange range_drive 0 {vlogic*fast}
rrange range_drive range 1k

* both inputs behind the reference's source impedance
vreference reference 0 {vref}
rreference reference inn 10k
vpositive positive 0 {input} ac 1
rpositive positive inp 10k

xbias vin 0 ibias range iota ibuf torva_bias
xdut vin 0 inp inn ota_out iota torva_ota
xbuffer vin 0 ota_out gate ibuf torva_buffer
xpass vin gate pass_out torva_pass

* top-level routing
cw_ota_out ota_out 0 5f
cw_gate gate 0 20f

* pass output held at 1.5 v
voutput output 0 1.5
routput output pass_out 0.1

* output level of the offset and the ac runs, mid-supply unless set
vmid mid 0 {level}

.control
set num_threads=1

* input that puts the output at its level
dc vpositive 1.17 1.23 0.5m
meas dc input_mid find v(inp) when v(ota_out)=v(mid)
let offset_mv = 1000 * (input_mid - v(inn)[0])
echo "offset_mv = $&offset_mv"

alterparam input = $&input_mid
reset
ac dec 20 1 10g
let gain = db(v(ota_out) / (v(inp) - v(inn)))
let gain_db = gain[0]
let pole_level = gain_db - 3
meas ac pole_frequency when gain=pole_level fall=1
meas ac unity_frequency when gain=0 fall=1

let pole_khz = pole_frequency / 1000
let ugf_khz = unity_frequency / 1000
echo "gain_db = $&gain_db"
echo "pole_khz = $&pole_khz"
echo "ugf_khz = $&ugf_khz"
.endc
.end
