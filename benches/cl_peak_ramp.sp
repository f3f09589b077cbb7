torva_cl power-up on a fast rail: VIN from 0 in 2, 20 or 200 us, into no load or 9 uA

.param fast=0 code=8 cload=0 iload=0 ramp=2u
.include cells/torva_cl.spice
.include benches/fixture_cl.spice

vsupply supply 0 pwl(0 0 {ramp} {vdd})
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva_cl

* the load gives way near 0 V, as a real load does while the rail comes up
bload vout 0 i = {iload} * tanh(max(v(vout), 0) / 0.05)

* the ramp as a node, for the step and the stop time below
vramp ramp_mark 0 {ramp}

.control
set num_threads=1
save v(vout) v(ramp_mark)
op

* the ceiling scales with the ramp, 10 ns at 2 us, and half of it moves the peak by less than
* 0.1 mV at ff_hot in eco into no load. the peak comes at most 16 us after the end of the ramp (at
* ss_cold), and within 1 us where it is high, so the run stops 50 us after the ramp
let ceiling = v(ramp_mark) / 200
let stop = v(ramp_mark) + 50u
set ceiling_time = $&ceiling
set stop_time = $&stop

tran $ceiling_time $stop_time 0 $ceiling_time
meas tran peak max v(vout)
let peak_v = peak
echo "peak_v = $&peak_v"
.endc
.end
