* the follower between its bias and the pass gate, the pass drain held at the output
.include benches/model_supply.spice

vinput in 0 {vdd-1}
xbias vin 0 ibias range iota ibuf torva_bias
xbuffer vin 0 in gate ibuf torva_buffer
vpass_source vin pass_source 0
xpass pass_source gate pass_out torva_pass
cw_gate gate 0 20f
vdrain pass_out 0 {output}

* the sink on a node of its own, so that its current stays apart from the pass device's
xsink vin 0 sink_out in ibuf torva_sink
vsink sink_out 0 {output}

* iota held near the ota's diode voltage
viota iota 0 0.6
