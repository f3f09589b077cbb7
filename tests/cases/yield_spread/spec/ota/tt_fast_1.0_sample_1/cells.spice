* The cells of bench ota
* torva_bias, extracted by Magic
.subckt torva_bias VIN GND IBIAS RANGE IOTA IBUF
.ends
* torva_ota
.subckt torva_ota VIN GND INP INN OUT IOTA
.ends
* torva_buffer, extracted by Magic
.subckt torva_buffer VIN GND IN OUT IBUF
.ends
* torva_pass, extracted by Magic
.subckt torva_pass VIN GATE DRAIN
.ends
* torva_trim, extracted by Magic
.subckt torva_trim VOUT GND FB TRIM0 TRIM1 TRIM2 TRIM3
.ends
