* platform bias current, drawn from the same rail so that the supply current counts it
ibias supply ibias {ibias}

* reference behind its source impedance
vreference reference 0 {vref}
rreference reference vref 10k

.include fixture_board.spice
