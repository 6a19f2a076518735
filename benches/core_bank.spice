* core_bank: differential capacitance of branch A's degeneration bank at codes 0 and 31, drawn core
*
* The source nodes A_SP/A_SN are driven differentially (1 V AC) on 0.3 V DC, the common mode the
* tails hold at boost, and the figure is the imaginary part of the differential current over
* omega at the simulated tone. The tails, pair and select switches are off, so the figure holds
* the bank with its switches, the fixed MIM, and the wiring and junctions of the source nodes.

.param f_tone=906e6 vcm_d='0.68*vdd' vs=0.3 code_on=0

* SUPPLY, DRAINS AND GATES
Vra ra_p 0 {vcm_d}
Vrn ra_n 0 {vcm_d}
Vrbp rb_p 0 {vcm_d}
Vrbn rb_n 0 {vcm_d}
Vop outp 0 {vcm_d}
Von outn 0 {vcm_d}
Vsa sa 0 0
Vsna sna 0 {vdd}
Vba ba 0 0
Vsb sb 0 0
Vsnb snb 0 {vdd}
Vbb bb 0 0
Vbh vbh 0 0
Vbbias vbb 0 0
Vbd vbd 0 0
Rja cpa gpa 1m
Rjb cna gna 1m
Rjc cpb gpb 1m
Rjd cnb gnb 1m
Vd4 d4 0 {code_on*vdd}
Vd3 d3 0 {code_on*vdd}
Vd2 d2 0 {code_on*vdd}
Vd1 d1 0 {code_on*vdd}
Vd0 d0 0 {code_on*vdd}

Xcore ra_p ra_n rb_p rb_n outp outn sa sna ba sb snb bb vbh vbb vbd d4 d3 d2 d1 d0
+ cpa cna gpa gna cpb cnb gpb gnb 0 avelyn_core

* SOURCE NODES
Vsp xcore.a_sp 0 dc {vs} ac 0.5
Vsn xcore.a_sn 0 dc {vs} ac 0.5 180

.control
ac lin 1 906e6 906e6
let c0 = imag(i(vsn) - i(vsp)) / 2 / (2 * pi * 906e6) * 1e12
echo "bank_c0_pf = $&c0"
set c0v = "$&c0"
alterparam code_on=1
reset
ac lin 1 906e6 906e6
let c31 = imag(i(vsn) - i(vsp)) / 2 / (2 * pi * 906e6) * 1e12
echo "bank_c31_pf = $&c31"
let span = c31 - $c0v
echo "bank_span_pf = $&span"
.endc
.end
