* torva_core for the example testbench, as its transistors or as its Verilog-A model

.lib transistors
.include ../cells/torva_bias.spice
.include ../cells/torva_ota.spice
.include ../cells/torva_buffer.spice
.include ../cells/torva_pass.spice
.include ../cells/torva_sink.spice
.include ../cells/torva_clamp.spice
.include ../cells/torva_trim.spice
.include ../cells/torva.spice
.endl transistors

* the typical card, on build/model/torva.osdi, which the testbench loads with pre_osdi
.lib model
.include ../model/torva_tt.card

.subckt torva_core VIN GND VOUT SENSE VREF IBIAS RANGE TRIM0 TRIM1 TRIM2 TRIM3
nmodel VIN GND VOUT SENSE VREF IBIAS RANGE TRIM0 TRIM1 TRIM2 TRIM3 torva_model
.ends torva_core
.endl model
