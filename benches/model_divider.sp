torva model characterisation: divider at the nominal code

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

.control
set num_threads=1
op
let current_ua = -1e6 * i(voutput)
echo "current_ua = $&current_ua"
.endc
.end
