torva model characterisation: ota into the follower, held output

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fast=0 output=1.5
.csparam level={vdd-0.78}
.csparam input_low={vref-0.004}
.csparam input_middle={vref}
.csparam input_high={vref+0.004}

.include benches/model_ota_circuit.spice

* output held by a source for dc, and through a large inductor for ac
vhold hold_level 0 {vdd}
lhold hold_level ota_out 1e12

* single operating points, because a held fast-mode ota needs gmin stepping at every point of a dc sweep
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

alter @vhold[dc] = level
alter @vpositive[dc] = input_low
op
let low_ua = 1e6 * i(vhold)
echo "low_ua = $&low_ua"

alter @vhold[dc] = level
alter @vpositive[dc] = input_middle
op
let middle_ua = 1e6 * i(vhold)
echo "middle_ua = $&middle_ua"

alter @vhold[dc] = level
alter @vpositive[dc] = input_high
op
let high_ua = 1e6 * i(vhold)
echo "high_ua = $&high_ua"
.endc
.end
