* source resistance of the input rail
rsupply supply vin 0.1

* static pins from the always-on domain, each through 1 kohm
vrange range_drive 0 {vlogic*fast}
vtrim0 trim0_drive 0 {vlogic*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1_drive 0 {vlogic*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_drive 0 {vlogic*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3_drive 0 {vlogic*(floor(code/8)-2*floor(code/16))}
rrange range_drive range 1k
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k

* the load's own capacitance on the die, with no series resistance
.param cload=0
cload vout 0 {max(cload, 1e-18)}
