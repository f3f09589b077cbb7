torva model characterisation: ota output swing

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fast=0 output=1.5
.csparam input_high={vref+0.15}
.csparam input_low={vref-0.15}

.include benches/model_ota_circuit.spice

.control
set num_threads=1
alter @vpositive[dc] = input_high
op
let top = v(vin) - v(ota_out)
echo "swing_top = $&top"
alter @vpositive[dc] = input_low
op
let bottom = v(ota_out)
echo "swing_bottom = $&bottom"
.endc
.end
