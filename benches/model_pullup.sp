torva model characterisation: the follower's pull-up and the sink's full current

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fast=0 output=1.5
.csparam vdd={vdd}
.csparam gate_low={vdd-0.5}
.csparam sink_low=0.1

.include benches/model_follower_circuit.spice

* gate held, follower and sink replica cut off by an input at vin
vhold gate 0 {vdd-0.5}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

alter @vinput[dc] = vdd
dc vhold $&gate_low $&vdd 2m
let headroom = v(vin) - v(gate)
let current = i(vhold)
wrdata pullup.txt headroom current

* sink fully on, at the output and near gnd
op
let sink_ua = -1e6 * i(vsink)
echo "sink_ua = $&sink_ua"
alter @vsink[dc] = sink_low
op
let sink_low_ua = -1e6 * i(vsink)
echo "sink_low_ua = $&sink_low_ua"
.endc
.end
