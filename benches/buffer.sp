torva buffer: follower gain, transconductance and pass-gate pole

.param fast=0
.include cells/torva.spice

vsupply supply 0 {vdd}
rsupply supply vin 0.1
ibias supply ibias {ibias}
vrange range_drive 0 {vlogic*fast}
rrange range_drive range 1k

* one volt below vin, inside the ota output range at tt
vinput drive 0 {vdd-1} ac 1
rinput drive in 10k

xbias vin 0 ibias range iota ibuf torva_bias
xdut vin 0 in gate ibuf torva_buffer
xpass vin gate pass_out torva_pass
cw_gate gate 0 20f

* iota held near the ota's diode voltage
viota iota 0 0.6

* gate drive for the conductance run
iinject 0 gate dc 0 ac 0

* pass output held at 1.5 v
voutput output 0 1.5
routput output pass_out 0.1

.control
set num_threads=1
op
let vsg = v(gate) - v(in)
echo "vsg = $&vsg"

* gain and pole from the input
ac dec 20 10 1g
let transfer = v(gate) / v(in)
let gain_db = db(transfer)
let low_db = gain_db[0]
let pole_level = low_db - 3
meas ac pole_frequency when gain_db=pole_level fall=1

* conductance at the gate with the input held
alter vinput acmag=0
alter iinject acmag=1
ac lin 1 10 10

* the gate node balances gm (vin - vgate) against every conductance on it, so gm = a g
let gain = real(ac1.transfer[0])
let conductance = real(1 / ac2.v(gate))
let gm_us = 1e6 * conductance * gain
let pole_mhz = ac1.pole_frequency / 1e6
echo "gain = $&gain"
echo "gm_us = $&gm_us"
echo "pole_mhz = $&pole_mhz"
.endc
.end
