* seednoise: input-referred noise current across resonator A at f_p, resonators and core at idle
* Both branches at keep-alive (selects and boosts off), as before an enable, with their loads and
* the bias reference; gate_drv, detector, comparator and driver are left out, as their latches
* keep .noise's operating point from converging. Run by tranbench.py, which sizes the transient
* benches' seeded noise sources from inoise_spectrum.
.include $ROOT/benches/common.spice
VSA sa 0 0
VSNA sna 0 {vdd}
VBA ba 0 0
VBNA bna 0 {vdd}
VSB sb 0 0
VSNB snb 0 {vdd}
VBB bb 0 0
VBNB bnb 0 {vdd}
XC ra_p ra_n rb_p rb_n outp outn sa sna ba sb snb bb iref_h iref_b iref_d d4 d3 d2 d1 d0
+ ga_p ga_n ga_p ga_n gb_p gb_n gb_p gb_n 0 avelyn_core
XLA ra_p ra_n sna bna vcmr iref_h vdd 0 pmos_load
XLB rb_p rb_n snb bnb vcmr iref_h vdd 0 pmos_load
XR iref_h iref_b iref_d vcmr vdd 0 bias_ref
Inz ra_p ra_n dc 0 ac 1
.control
noise v(ra_p,ra_n) Inz lin 1 914.2e6 914.2e6
print inoise_spectrum
.endc
.end
