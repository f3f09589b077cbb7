torva model characterisation: follower into the pass gate, gate admittance

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fast=0 output=1.5
.csparam input_heavy={vdd-1}

.include benches/model_follower_circuit.spice

* current injection at the gate
iinject 0 gate dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* input held at the full-load point
alter @vinput[dc] = input_heavy
alter iinject acmag = 1
ac dec 1 10 100k
let admittance = 1 / v(gate)
let conductance = real(admittance[0])
let capacitance = imag(admittance[4]) / (2 * pi * 100k)
let gf_us = 1e6 * conductance
let gate_pf = 1e12 * capacitance

* the pass device's share of it, to its source and its drain
let source_pf = -1e12 * imag(i(vpass_source)[4] / v(gate)[4]) / (2 * pi * 100k)
let drain_pf = 1e12 * imag(i(vdrain)[4] / v(gate)[4]) / (2 * pi * 100k)
echo "gf_us = $&gf_us"
echo "gate_pf = $&gate_pf"
echo "source_pf = $&source_pf"
echo "drain_pf = $&drain_pf"
.endc
.end
