torva_cl_boost: dead band, drive, supply current and rise time

.param level=1 step=0.06

vsupply vin 0 {vdd}
vreference vref 0 {vref}
vdiff fb vref dc 0 pwl(0 0 1u 0 1.001u {step})
* the pass gate held at 0.9 V, 1.2 V or VIN - 0.35 V for level 0, 1 or 2
vhold gate 0 {level == 0 ? 0.9 : level == 1 ? 1.2 : vdd - 0.35}
xdut vin 0 fb vref gate ibias torva_cl_boost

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

* off current across the gate's range, below and above the dead band
let off = vector(3)
foreach index 0 1 2
  alterparam level=$index
  reset
  dc vdiff -0.1 0.1 0.0002
  meas dc below find i(vhold) at=-0.1
  meas dc above find i(vhold) at=0.015
  let off[$index] = max(abs(below), abs(above))
end
let i_off_na = 1e9 * vecmax(off)
echo "i_off_na = $&i_off_na"

* pull-up at the top of the gate's range
alterparam level=2
reset
dc vdiff -0.1 0.1 0.0002
meas dc source find i(vhold) at=0.06
let i_source_ua = 1e6 * source
echo "i_source_ua = $&i_source_ua"

* dead band and supply current with the gate mid-range
alterparam level=1
reset
dc vdiff -0.1 0.1 0.0002
meas dc upper when i(vhold)=1u
meas dc supply find i(vsupply) at=0
let window_mv = 1000 * upper
let supply_ua = -1e6 * supply
echo "window_mv = $&window_mv"
echo "supply_ua = $&supply_ua"

* rise to 5 ua after a 60 mv step
tran 2n 3u
meas tran source_time when i(vhold)=5u cross=1
let rise_us = 1e6 * (source_time - 1e-6)
echo "rise_us = $&rise_us"
.endc
.end
