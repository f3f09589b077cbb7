two-pole loop with a known return ratio for the loop gain measurement

* inverting amplifier of gain 1000 with poles at 1 kHz and 100 kHz, behind 1 kOhm into 9 kOhm,
* so the return ratio is 900 / ((1 + jf/1k) (1 + jf/100k))
.param polarity=-1
eamp first 0 sense 0 {1000*polarity}
rpole1 first pole1 1k
cpole1 pole1 0 159.155n
ebuffer second 0 pole1 0 1
rpole2 second pole2 1k
cpole2 pole2 0 1.59155n
eout out 0 pole2 0 1
rout out vout 1k
rin sense 0 9k

vinject sense vout dc 0 ac 1
iinject 0 sense dc 0 ac 0

.control
set num_threads=1
ac dec 20 1 100meg
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 1 100meg
let driver_voltage = ac1.v(vout)
let sense_voltage = ac1.v(sense)
let driver_current = -ac2.vinject#branch
set wr_singlescale
set wr_vecnames
wrdata $outfile driver_voltage sense_voltage driver_current
.endc
.end
