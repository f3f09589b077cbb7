torva model characterisation: ota output current at the full-load level, and with supply and output stepped together

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fast=0 output=1.5
.csparam vdd={vdd}
.csparam level={vdd-0.78}
.csparam input_balance={vref}
.csparam supply_step={vdd+0.25}
.csparam level_step={vdd-0.53}

.include benches/model_ota_circuit.spice

vhold hold_level 0 {vdd}
lhold hold_level ota_out 1e12

.control
set num_threads=1
option numdgt=8

alter @vhold[dc] = level
alter @vpositive[dc] = input_balance
op
let held_ua = 1e6 * i(vhold)
echo "held_ua = $&held_ua"

* supply and output up together, as the line step moves them
alter @vsupply[dc] = supply_step
alter @vhold[dc] = level_step
op
let stepped_ua = 1e6 * i(vhold)
echo "stepped_ua = $&stepped_ua"
.endc
.end
