torva model characterisation: follower into the pass gate, dc sweep

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fast=0 output=1.5
.csparam sweep_top={vdd-0.02}

.include benches/model_follower_circuit.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

dc vinput 0 $&sweep_top 2m
let gate = v(gate)
let current = i(vdrain)
let sink = -i(vsink)
wrdata follower.txt gate current sink
.endc
.end
