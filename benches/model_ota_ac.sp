torva model characterisation: ota into the follower, output limits and open loop

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fast=0 output=1.5
.csparam level={vdd-0.78}
.csparam input_source={vref+0.15}
.csparam input_sink={vref-0.15}
.csparam input_balance={vref}

.include benches/model_ota_circuit.spice

* output held by a source for dc, and through a large inductor for ac
vhold hold_level 0 {vdd}
lhold hold_level ota_out 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* output current at 150 mv of input each way
alter @vhold[dc] = level
alter @vpositive[dc] = input_source
op
let source_ua = 1e6 * i(vhold)
echo "source_ua = $&source_ua"
alter @vhold[dc] = level
alter @vpositive[dc] = input_sink
op
let sink_ua = 1e6 * i(vhold)
echo "sink_ua = $&sink_ua"

* quiescent current and bias pin, inputs balanced
alter @vhold[dc] = level
alter @vpositive[dc] = input_balance
op
let iq_ua = -1e6 * i(vsupply)
let bias_v = v(ibias)
echo "iq_ua = $&iq_ua"
echo "bias_v = $&bias_v"

* open-loop response with the output level held at dc only
alter vpositive acmag = 1
ac dec 20 100 1g
let gain = v(ota_out) / (v(inp) - v(inn))
wrdata ota_ac.txt real(gain) imag(gain)
.endc
.end
