torva_cl supply rejection: small signal on the input rail at no load, 9 uA and 1.1 mA, both speeds

.param fast=0 code=8 cload=0 iload=0
.include cells/torva_cl.spice
.include benches/fixture_cl.spice

vsupply supply 0 dc {vdd} ac 1
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva_cl
iload vout 0 {iload}

.control
set num_threads=1
save v(vout) v(vin)
set wr_singlescale
set wr_vecnames

* rejection in dB, positive where the output moves less than the input. the sweep runs to 100 MHz
* because the output follows the supply with gain near the loop's crossing, some MHz at 1.1 mA
set speeds = ( eco fast )
set loads = ( noload light full )
foreach setting 0 1
  let position = $setting + 1
  set speed = $speeds[$&position]
  set index = 0
  foreach load 0 9u 1.1m
    let next = $index + 1
    set index = "$&next"
    set name = $loads[$index]
    alterparam fast=$setting
    alterparam iload=$load
    reset
    ac dec 50 1 100meg

    let gain = db(v(vout) / v(vin))
    let rejection = -gain
    meas ac rejection_1k find rejection at=1k
    meas ac rejection_100k find rejection at=100k
    meas ac rejection_1meg find rejection at=1meg
    meas ac peak_gain max gain
    meas ac peak_frequency max_at gain
    echo "{$speed}_{$name}_rejection_1k_db = $&rejection_1k"
    echo "{$speed}_{$name}_rejection_100k_db = $&rejection_100k"
    echo "{$speed}_{$name}_rejection_1meg_db = $&rejection_1meg"
    echo "{$speed}_{$name}_peak_gain_db = $&peak_gain"
    echo "{$speed}_{$name}_peak_gain_hz = $&peak_frequency"
    wrdata cl_supply_{$speed}_{$name}.txt rejection
  end
end
.endc
.end
