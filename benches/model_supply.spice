* supply, bias current and range pin as the fixture drives them
vsupply supply 0 {vdd}
rsupply supply vin 0.1
ibias bias_supply ibias {ibias}
vbias_supply bias_supply 0 {vdd}
vrange range_drive 0 {vlogic*fast}
rrange range_drive range 1k
