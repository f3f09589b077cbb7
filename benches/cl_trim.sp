torva_cl trim testbench: the output at the trim condition, then held at one code over line, load, temperature and speed

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include cells/torva_cl.spice
.param fast=0 code=8 cload=0 iload=100e-6
.include benches/fixture_cl.spice

* hold=1 adds the held points at held_code and reads the trim condition again
.csparam hold=0
.csparam held_code=8

vsupply supply 0 {vdd}
xdut vin 0 vout vref ibias range trim0 trim1 trim2 trim3 torva_cl
iload vout 0 {iload}

.control
set num_threads=1

* untrimmed, code 8 at the trim condition
alterparam vdd=1.8
alterparam iload=100e-6
alterparam fast=0
alterparam code=8
reset
option temp=27
op
let untrimmed = v(vout)
echo "untrimmed = $&untrimmed"

if hold > 0
  * held points, numbered in this order. the count is a control variable, because a vector
  * belongs to the plot of one operating point and is gone after the next
  set index = 0
  foreach temperature 0 27 85
    foreach supply 1.7 1.95
      foreach load 9e-6 1.1e-3
        foreach speed 0 1
          alterparam vdd=$supply
          alterparam iload=$load
          alterparam fast=$speed
          alterparam code=$&held_code
          reset
          option temp=$temperature
          op
          let held = v(vout)
          echo "held$index = $&held"
          let next = $index + 1
          set index = "$&next"
        end
      end
    end
  end

  * the same sample again, after every held point
  alterparam vdd=1.8
  alterparam iload=100e-6
  alterparam fast=0
  alterparam code=8
  reset
  option temp=27
  op
  let untrimmed_again = v(vout)
  echo "untrimmed_again = $&untrimmed_again"
end
.endc
.end
