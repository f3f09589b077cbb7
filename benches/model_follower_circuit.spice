* the follower between its bias and the pass gate, the pass drain held at the output
.include benches/model_supply.spice

vinput in 0 {vdd-1}
xbias vin 0 ibias range iota ibuf torva_bias
xbuffer vin 0 in gate ibuf torva_buffer
xpass vin gate pass_out torva_pass
cw_gate gate 0 20f
vdrain pass_out 0 {output}

* iota held near the ota's diode voltage
viota iota 0 0.6
