torva model characterisation: follower into the pass gate, dc sweep

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fast=0 output=1.5
.csparam sweep_top={vdd-0.02}

vsupply supply 0 {vdd}
rsupply supply vin 0.1
ibias bias_supply ibias {ibias}
vbias_supply bias_supply 0 {vdd}
vrange range_drive 0 {vlogic*fast}
rrange range_drive range 1k

vinput in 0 {vdd-1}
xbias vin 0 ibias range iota ibuf torva_bias
xbuffer vin 0 in gate ibuf torva_buffer
xpass vin gate pass_out torva_pass
cw_gate gate 0 20f
vdrain pass_out 0 {output}

* iota held near the ota's diode voltage
viota iota 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

dc vinput 0 $&sweep_top 2m
let gate = v(gate)
let current = i(vdrain)
wrdata follower.txt gate current
.endc
.end
