torva sink: current from the output against the ota output, follower conducting and cut off

.param fast=0
.include cells/torva.spice

vsupply supply 0 {vdd}
rsupply supply vin 0.1
ibias supply ibias {ibias}
vrange range_drive 0 {vlogic*fast}
rrange range_drive range 1k

xbias vin 0 ibias range iota ibuf torva_bias
xbuffer vin 0 in gate ibuf torva_buffer
xdut vin 0 output in ibuf torva_sink
cw_gate gate 0 20f

* iota held near the ota's diode voltage
viota iota 0 0.6

vinput in 0 {vdd-1}

* output held at 1.5 v, its source's current is the sink's
voutput output 0 1.5

.control
set num_threads=1

* the ota output from one volt below vin up to vin
dc vinput 0.6 2.0 2m
let sink = -i(voutput)
let headroom = v(vin) - v(in)
meas dc off_current find sink when headroom=1
meas dc on_current find sink when headroom=0
meas dc trip_headroom find headroom when sink=1u
let off_na = 1e9 * off_current
let on_ua = 1e6 * on_current
let trip_mv = 1000 * trip_headroom
echo "off_na = $&off_na"
echo "on_ua = $&on_ua"
echo "trip_mv = $&trip_mv"
.endc
.end
