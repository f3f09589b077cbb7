torva pass device: on-current and leakage at single operating points

.param vsg=0.8 vsd=0.2
.include cells/torva.spice

vsource vin 0 {vdd}
vgate gate 0 {vdd-vsg}
vdrain vout 0 {vdd-vsd}
xdut vin gate vout torva_pass

.control
set num_threads=1
let currents = vector(2)

* on at vsg 0.8 v and vsd 0.2 v
op
let currents[0] = i(vdrain)

* off at vsg 0 and vsd 0.45 v
alterparam vsg = 0
alterparam vsd = 0.45
reset
op
let currents[1] = i(vdrain)

let ion_ma = 1e3 * currents[0]
let ioff_ua = 1e6 * currents[1]
echo "ion_ma = $&ion_ma"
echo "ioff_ua = $&ioff_ua"
.endc
.end
