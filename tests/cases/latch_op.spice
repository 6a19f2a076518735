* latch_op: a gate_drv-like latch whose operating point ngspice reaches only by a transient op
* Both NOR-like halves have a gain of 1e8, so Newton, gmin and source stepping fail; the larger
* capacitance on qb (cqb > cq) lets q rise first in the transient op, leaving the latch set.
.options itl6=5
.param cq=1p cqb=1.1p
VDD vdd 0 1.2
VSELA sel_a 0 0
VSELB sel_b 0 0
VARM arm 0 0
VREN rdy_en 0 0
VREADY ready 0 0
XDUT vdd sel_a sel_b arm dut
.subckt dut vdd sel_a sel_b arm
XL vdd sel_a sel_b arm loops
.ends
.subckt loops vdd sel_a sel_b arm
XG vdd gates
BSA sa 0 V=v(sel_a)
BSNA sna 0 V=v(vdd)-v(sel_a)
BSB sb 0 V=v(sel_b)
BSNB snb 0 V=v(vdd)-v(sel_b)
BBA ba 0 V=0
BBNA bna 0 V=v(vdd)
BBB bb 0 V=0
BBNB bnb 0 V=v(vdd)
.ends
.subckt gates vdd
B1 u 0 V=0.6*(1-tanh(1e8*(v(qb)-0.6)))
B2 w 0 V=0.6*(1-tanh(1e8*(v(q)-0.6)))
R1 u q 1k
R2 w qb 1k
C1 q 0 {cq}
C2 qb 0 {cqb}
.ends
.tran 1n 10n
.control
run
.endc
.end
