* source resistance of the input rail
rsupply supply vin 0.1

* static pins from the always-on domain
* with pins_from_vout=1 every high pin is pulled up from vout through 1 kohm and rises with the
* output, as in the product, while a low pin keeps its 1 kohm to gnd. the unused path is 1 tohm.
.param pins_from_vout=0
vrange range_drive 0 {vlogic*fast}
vtrim0 trim0_drive 0 {vlogic*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1_drive 0 {vlogic*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_drive 0 {vlogic*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3_drive 0 {vlogic*(floor(code/8)-2*floor(code/16))}
rrange range_drive range {1e3 + 1e12*pins_from_vout*fast}
rtrim0 trim0_drive trim0 {1e3 + 1e12*pins_from_vout*(floor(code/1)-2*floor(code/2))}
rtrim1 trim1_drive trim1 {1e3 + 1e12*pins_from_vout*(floor(code/2)-2*floor(code/4))}
rtrim2 trim2_drive trim2 {1e3 + 1e12*pins_from_vout*(floor(code/4)-2*floor(code/8))}
rtrim3 trim3_drive trim3 {1e3 + 1e12*pins_from_vout*(floor(code/8)-2*floor(code/16))}
rrange_vout vout range {1e3 + 1e12*(1 - pins_from_vout*fast)}
rtrim0_vout vout trim0 {1e3 + 1e12*(1 - pins_from_vout*(floor(code/1)-2*floor(code/2)))}
rtrim1_vout vout trim1 {1e3 + 1e12*(1 - pins_from_vout*(floor(code/2)-2*floor(code/4)))}
rtrim2_vout vout trim2 {1e3 + 1e12*(1 - pins_from_vout*(floor(code/4)-2*floor(code/8)))}
rtrim3_vout vout trim3 {1e3 + 1e12*(1 - pins_from_vout*(floor(code/8)-2*floor(code/16)))}

* output capacitor with its series resistance
.param cval=1u
cout vout esr {cval}
resr esr 0 {esr}
