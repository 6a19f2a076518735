* startup: the IP powered up from 0 V, its self-biased loops left to settle
*
* Run by `python3 benches/startup.py` (a command bench), which prepends the models, the cells and
* the levels above them, then reads the raw file. VDD ramps from 0 V in 1 us with the bench
* references on from the start; the controller's outputs stay low (both branches idle, at their
* keep-alive currents), as before an enable. The run ends at 6 us: both load loops must have
* brought their drains' common mode to VCMR, and the driver inverter its input to its own
* output (its trip point). No noise seed: nothing should oscillate here.
.include $ROOT/benches/common.spice
.options method=gear reltol=1e-4

XDUT vdd 0 ra_p ra_n rb_p rb_n outp outn drv iref_h iref_b iref_d d4 d3 d2 d1 d0
+ sel_a sel_b arm rdy_en ready avelyn_osc
RSA sel_a 0 1k
RSB sel_b 0 1k
RAR arm 0 1k
RRE rdy_en 0 1k

.save v(vdd) v(xdut.xl.xla.cm) v(xdut.xl.xlb.cm) v(xdut.xl.vcmr)
+ v(xdut.xl.xla.g) v(xdut.xl.xlb.g) v(ra_p) v(ra_n) v(rb_p) v(rb_n) v(drv)
.control
let vfinal = @vdd[dc]
alter @vdd[pwl] = [ 0 0 1u $&vfinal ]
tran 2n 6u uic
set filetype=binary
write startup.raw
.endc
.end
