torva divider codes: feedback ratio at every code on the block alone

.include cells/torva.spice

* ideal output, and the trim pins driven from it as the tree expects
voutput vout 0 1.5
.param code=0
vtrim0 trim0 0 {vlogic*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1 0 {vlogic*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vlogic*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vlogic*(floor(code/8)-2*floor(code/16))}

xdut vout 0 fb trim0 trim1 trim2 trim3 torva_trim

.control
set num_threads=1
let ratio = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  reset
  op
  let ratio[k] = v(fb) / v(vout)
  let k = k + 1
end

* tap k sits 208 - k units up the 250-unit string
let index = vector(16)
let nominal = (208 - index) / 250
let error = 100 * abs(ratio / nominal - 1)
let step = 100 * (ratio[0,14] / ratio[1,15] - 1)
let ratio_error_pct = vecmax(error)
let max_step_pct = vecmax(step)
let min_step_pct = vecmin(step)
let ratio8 = ratio[8]
let current_ua = -1e6 * i(voutput)
print ratio step
echo "ratio8 = $&ratio8"
echo "ratio_error_pct = $&ratio_error_pct"
echo "max_step_pct = $&max_step_pct"
echo "min_step_pct = $&min_step_pct"
echo "current_ua = $&current_ua"
.endc
.end
