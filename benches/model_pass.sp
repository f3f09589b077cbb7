torva model characterisation: pass device

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param output=1.5
.csparam vdd={vdd}
.csparam gate_low={vdd-1}
.csparam gate_on={vdd-0.9}
.csparam gate_mid={vdd-0.55}
.csparam drain_low={vdd-0.5}

vsource vin 0 {vdd}
vgate gate 0 {vdd}
vdrain drain 0 {output}
xdut vin gate drain torva_pass

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* gate sweep at the regulating drain voltage
dc vgate $&gate_low $&vdd 5m
let vsg = vdd - v(gate)
let current = i(vdrain)
wrdata pass_gate.txt vsg current

* drain sweeps, in dropout and near the full-load gate
alter @vgate[dc] = gate_on
dc vdrain $&drain_low $&vdd 5m
let vsd = vdd - v(drain)
let current = i(vdrain)
wrdata pass_drain_on.txt vsd current
alter @vgate[dc] = gate_mid
dc vdrain $&drain_low $&vdd 5m
let vsd = vdd - v(drain)
let current = i(vdrain)
wrdata pass_drain_mid.txt vsd current
.endc
.end
