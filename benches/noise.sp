torva output noise: small-signal noise density at the output and its integral from 10 Hz to 100 kHz

.param fast=0 code=8 esr=0.1 iload=1.1m
.include cells/torva.spice
.include benches/fixture.spice

vsupply supply 0 dc {vdd} ac 1
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva
iload vout 0 {iload}

.control
set num_threads=1

* the spectrum for the plot spans more than the band that is integrated
noise v(vout) vsupply dec 20 1 10meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum

* the 10 kohm source resistance of VREF is the testbench's, so its share is printed apart
noise v(vout) vsupply dec 20 10 100k 1
setplot noise4
let noise_uv = 1e6 * onoise_total
let reference_uv = 1e6 * onoise_total_rreference
echo "noise_uv = $&noise_uv"
echo "reference_uv = $&reference_uv"
.endc
.end
