torva trim yield on the model: a group of parts at one condition

.param vdd=1.8 vref=1.2 ibias=5e-7 vlogic=1.5
.csparam celsius=27

* the parts file holds a card for every part and an instance of yield_part and the model for every point
.include benches/yield_part.spice
.include yield_parts.spice

* one print all, because a let and an echo for every node slow the deck down with the square of its size
.control
set num_threads=1
option temp=$&celsius
op
print all
.endc
.end
