torva model characterisation: ota output against its supply, held at the full-load level

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fast=0 output=1.5
.csparam vdd={vdd}
.csparam level={vdd-0.78}
.csparam input_balance={vref}
.csparam supply_step={vdd+0.25}
.csparam level_step={vdd-0.77}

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

* supply up with the output held
alter @vsupply[dc] = supply_step
op
let supply_ua = 1e6 * i(vhold)
echo "supply_ua = $&supply_ua"

* output up with the supply back
alter @vsupply[dc] = vdd
alter @vhold[dc] = level_step
op
let output_ua = 1e6 * i(vhold)
echo "output_ua = $&output_ua"
.endc
.end
