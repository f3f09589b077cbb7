torva model characterisation: divider at the nominal code, and the resistor from VOUT to SENSE

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param output=1.5

voutput vout 0 {output}
vhigh high 0 {vlogic}
rtrim3 high trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
xdut vout 0 fb trim0 trim1 trim2 trim3 torva_trim

* the five divider units of torva_core, across the output
vsense_top sense_top 0 {output}
xsense1 sense_top sense1 0 sky130_fd_pr__res_high_po w=0.35 l=5.06
xsense2 sense1 sense2 0 sky130_fd_pr__res_high_po w=0.35 l=5.06
xsense3 sense2 sense3 0 sky130_fd_pr__res_high_po w=0.35 l=5.06
xsense4 sense3 sense4 0 sky130_fd_pr__res_high_po w=0.35 l=5.06
xsense5 sense4 0 0 sky130_fd_pr__res_high_po w=0.35 l=5.06

.control
set num_threads=1
op
let current_ua = -1e6 * i(voutput)
let sense_ua = -1e6 * i(vsense_top)
echo "current_ua = $&current_ua"
echo "sense_ua = $&sense_ua"
.endc
.end
