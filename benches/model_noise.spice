* model_noise: noise current density across resonator B's pads at hold bias, and rppd's own noise
.include $ROOT/benches/common.spice
@PARAMS@

* BRANCH B SELECTED AT HOLD, A AT KEEP-ALIVE
* gate_drv and comp5t are left out, as their latches keep .noise's operating point from
* converging; Inz's input-referred current is every device's noise across B's pads
VSA sa 0 0
VSNA sna 0 {vdd}
VBA ba 0 0
VBNA bna 0 {vdd}
VSB sb 0 {vdd}
VSNB snb 0 0
VBB bb 0 0
VBNB bnb 0 {vdd}
XC ra_p ra_n rb_p rb_n outp outn sa sna ba sb snb bb iref_h iref_b iref_d d4 d3 d2 d1 d0
+ ga_p ga_n ga_p ga_n gb_p gb_n gb_p gb_n 0 avelyn_core
XLA ra_p ra_n sna bna vcmr iref_h vdd 0 pmos_load
XLB rb_p rb_n snb bnb vcmr iref_h vdd 0 pmos_load
XR iref_h iref_b iref_d vcmr vdd 0 bias_ref
XD outp outn det dref iref_h vdd 0 amp_det
XI outp outn drv iref_h vdd 0 drv_inv
XO outp outn vcmr 0 out_keep
Inz rb_p rb_n dc 0 ac 1

* RPPD ALONE
* a lone rppd like the coupling's: its noise voltage against its resistance shows that the kit's
* rppd makes thermal noise
XRT rt 0 0 rppd w=0.5u l=10u
IRT 0 rt dc 1u ac 1
.control
op
let r_rppd = v(rt)/1e-6
echo "R_RPPD $&r_rppd"
noise v(rb_p,rb_n) Inz lin 1 @FTONE@ @FTONE@
let in_tank = inoise_spectrum
echo "IN_TANK $&in_tank"
noise v(rt) IRT lin 1 1meg 1meg
let vn_rppd = onoise_spectrum
echo "VN_RPPD $&vn_rppd"
.endc
.end
