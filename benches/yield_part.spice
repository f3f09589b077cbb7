* supply, load and static pins of one model instance in the trim yield decks
.subckt yield_part vin vout vref ibias range trim0 trim1 trim2 trim3 params: fast=0 code=8 iload=100u esr=0.1
vsupply supply 0 {vdd}
iload vout 0 {iload}
.include benches/fixture.spice
.ends yield_part
