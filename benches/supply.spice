* Avelyn bench supply: VDD, the bench references and the fixed degeneration code. The
* references are ideal DC currents into the IP's bias pins, the same at every corner
* (specification, Conditions).
.param code=20
* code bits from the one fixed code (the same at every corner)
.param b4='floor(code/16)-2*floor(code/32)' b3='floor(code/8)-2*floor(code/16)'
.param b2='floor(code/4)-2*floor(code/8)' b1='floor(code/2)-2*floor(code/4)' b0='code-2*floor(code/2)'
VDD vdd 0 {vdd}
IREFH vdd iref_h 7.4u
IREFB vdd iref_b 10u
IREFD vdd iref_d 16u
VD4 d4 0 {vdd*b4}
VD3 d3 0 {vdd*b3}
VD2 d2 0 {vdd*b2}
VD1 d1 0 {vdd*b1}
VD0 d0 0 {vdd*b0}
