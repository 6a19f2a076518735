* rc_step: a 1 V step into 1 kOhm and 1 nF (tau 1 us), written as a binary raw file
V1 in 0 pwl(0 0 1n 1)
R1 in out 1k
C1 out 0 1n
.tran 10n 5u 0 10n
.control
run
set filetype=binary
write rc_step.raw v(out) v(in)
.endc
.end
