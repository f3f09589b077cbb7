torva_cl_boost: dead band, drive, supply current and rise time

.param level=1 step=0.06

vsupply vin 0 {vdd}
vreference vref 0 {vref}
vdiff fb vref dc 0 pwl(0 0 1u 0 1.001u {step})
* the ota output and the pass gate held together at 0.3 V, 1.0 V or VIN - 0.35 V for level 0, 1
* or 2. only one of the two outputs conducts at a time
vhold out 0 {level == 0 ? 0.3 : level == 1 ? 1.0 : vdd - 0.35}
xdut vin 0 fb vref out out ibias torva_cl_boost

* the bias mirror's input diode, ten units fed by the platform current
ibias 0 ibias {ibias}
xdiode1 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode2 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode3 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode4 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode5 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode6 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode7 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode8 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode9 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiode10 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save i(vhold) i(vsupply)

* off current at both ends of the output range and between
* the source switch leaks most with OUT low, the sink switch with OUT high
let off = vector(3)
foreach index 0 1 2
  alterparam level=$index
  reset
  dc vdiff -0.1 0.1 0.0002
  meas dc below find i(vhold) at=-0.015
  meas dc above find i(vhold) at=0.015
  let off[$index] = max(abs(below), abs(above))
end
let i_off_na = 1e9 * vecmax(off)
echo "i_off_na = $&i_off_na"

* drive at the ends of the output range
alterparam level=2
reset
dc vdiff -0.1 0.1 0.0002
meas dc source find i(vhold) at=0.06
let i_source_ua = 1e6 * source
echo "i_source_ua = $&i_source_ua"

alterparam level=0
reset
dc vdiff -0.1 0.1 0.0002
meas dc sink find i(vhold) at=-0.06
let i_sink_ua = -1e6 * sink
echo "i_sink_ua = $&i_sink_ua"

* dead band and supply current with OUT mid-range
alterparam level=1
reset
dc vdiff -0.1 0.1 0.0002
meas dc lower when i(vhold)=-1u
meas dc upper when i(vhold)=1u
meas dc supply find i(vsupply) at=0
let window_mv = 1000 * min(-lower, upper)
let supply_ua = -1e6 * supply
echo "window_mv = $&window_mv"
echo "supply_ua = $&supply_ua"

* rise after a 60 mv step each way
tran 2n 3u
meas tran source_time when i(vhold)=20u cross=1
set source_time = "$&source_time"
alterparam step=-0.06
reset
tran 2n 3u
meas tran sink_time when i(vhold)=-20u cross=1
let rise_us = 1e6 * (($source_time + sink_time + abs($source_time - sink_time)) / 2 - 1e-6)
echo "rise_us = $&rise_us"
.endc
.end
