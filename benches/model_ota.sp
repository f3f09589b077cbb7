torva model characterisation: ota into the follower, held output

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fast=0 output=1.5
.csparam level={vdd-0.78}
.csparam input_low={vref-0.004}
.csparam input_middle={vref}
.csparam input_high={vref+0.004}

vsupply supply 0 {vdd}
rsupply supply vin 0.1
ibias bias_supply ibias {ibias}
vbias_supply bias_supply 0 {vdd}
vrange range_drive 0 {vlogic*fast}
rrange range_drive range 1k

vreference reference 0 {vref}
rreference reference inn 10k
vpositive positive 0 {vref} ac 0
rpositive positive inp 10k

xbias vin 0 ibias range iota ibuf torva_bias
xota vin 0 inp inn ota_out iota torva_ota
xbuffer vin 0 ota_out gate ibuf torva_buffer
xpass pass_supply gate pass_out torva_pass
vpass_supply pass_supply 0 {vdd}
vdrain pass_out 0 {output}
cw_ota_out ota_out 0 5f
cw_gate gate 0 20f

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
