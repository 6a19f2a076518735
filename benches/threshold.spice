* threshold: the amplitude at which READY fires (amp_det and comp5t, with bias_ref for VBH)
*
* OUTP/OUTN are driven through 300 ohm a side (about the select switch's on-resistance) by a
* differential sine at 906 MHz (the simulated tone) on the common mode the load's loop holds,
* 0.68 x VDD. ARM comes through two inverters, as from a standard cell. A_D below is the design
* threshold, 0.78 of the hold amplitude at 64 hold and keep-alive fingers of 8.2 uA (a finger's
* current at typical).
*   0.2 us   ARM rises at 0.55 A_D
*   0.35 us  common-mode steps of -50 and +50 mV (2 ns edges), 150 ns each: READY stays low
*   0.95 us  the amplitude ramps to 1.4 A_D in 1 us: READY fires
*   1.95 us  the amplitude falls to zero: READY stays high (latched)
*   2.2 us   ARM falls: READY falls
*   2.4 us   ARM rises at 0.55 A_D; at 2.6 us the amplitude steps to 1.4 A_D (comparator delay)
* The reference that the firing amplitude is judged against is 0.78 x 518 ohm x I_hold x R_T's
* process factor (rsh_rppd / 260 ohm): 518 ohm is the drawn core's current-limited hold
* amplitude per ampere of this bank's current at typical (271.5 mV, amplitude bench without
* mismatch, against 524.3 uA here), with I_hold read from a bank of 64 hold and keep-alive
* fingers on this run's VBH. It moves with VBH's corner and mismatch as the hold tails do, and
* with rppd's process spread, which the threshold keeps by design; temperature, offsets and
* ripple stay in the error. The centre is 0.78, not 0.85: at slow_hot rppd is high and the
* drawn core's hold amplitude low for its current, and 0.85 put the threshold there at 1.12 of
* the hold amplitude (doc/design-notes.md, note 40).
* benches/threshold_post.py reads threshold.raw and threshold_params.txt and prints the figures.

.param vcm='0.68*vdd'
.param f_tone=906e6 rsrc=300
.param frac=0.78 z_hold=518 n_hold=64 rsh_typ=260
.param a_design='frac*z_hold*n_hold*8.2u'
.param a_lo='0.55*a_design' a_hi='1.4*a_design'
.param t_arm1=0.2u t_cm=0.35u t_ramp=0.95u t_ramp_end=1.95u t_arm_fall=2.2u
.param t_arm2=2.4u t_step=2.6u t_end=2.8u
.param tr=0.1n dcm=50m tcm=2n

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VDDD vddd vdd 0
VDDK vddk vdd 0
IREFH vdd iref_h 7.4u
IREFB vdd iref_b 10u
IREFD vdd iref_d 16u
XR iref_h iref_b iref_d vcmr vdd 0 bias_ref

* HOLD CURRENT
* A bank of hold-tail fingers on VBH at the tails' settled V_DS; the reference amplitude scales
* with its current, as the hold amplitude does.
VHD hd 0 0.35
XHOLD hd iref_h 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m={n_hold}

* DIFFERENTIAL TONE
VAMP amp 0 pwl(0 0 't_arm1' 0 't_arm1+10n' {a_lo} 't_ramp' {a_lo} 't_ramp_end' {a_hi}
+ 't_ramp_end+20n' 0 't_arm2-0.1u' 0 't_arm2-0.1u+10n' {a_lo} 't_step' {a_lo} 't_step+1n' {a_hi})
VCMX cmx 0 pwl(0 0 't_cm' 0 't_cm+tcm' {-dcm} 't_cm+150n' {-dcm} 't_cm+150n+tcm' 0
+ 't_cm+300n' 0 't_cm+300n+tcm' {dcm} 't_cm+450n' {dcm} 't_cm+450n+tcm' 0)
BSP sp 0 V = {vcm} + v(cmx) + 0.5*v(amp)*sin(2*pi*f_tone*time)
BSN sn 0 V = {vcm} + v(cmx) - 0.5*v(amp)*sin(2*pi*f_tone*time)
RSP sp outp {rsrc}
RSN sn outn {rsrc}

* ARM THROUGH TWO INVERTERS
VARM armin 0 pwl(0 0 't_arm1' 0 't_arm1+tr' {vdd} 't_arm_fall' {vdd} 't_arm_fall+tr' 0
+ 't_arm2' 0 't_arm2+tr' {vdd})
XBP1 armb armin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XBN1 armb armin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XBP2 arm armb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XBN2 arm armb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* DEVICE UNDER TEST
XD outp outn det dref iref_h vddd 0 amp_det
XK det dref ready arm iref_h vddk 0 comp5t
* READY's load: gate_drv's input and the controller's bridge
CRDY ready 0 10f

.options method=trap
.save v(outp) v(outn) v(ready) v(arm) v(det) v(dref) v(amp) i(vddd) i(vddk) i(vhd)
.tran 55p {t_end} 0 55p

.csparam f_tone={f_tone} a_design={a_design} vdd_run={vdd} frac={frac} z_hold={z_hold}
.csparam rt_scale='rsh_rppd/rsh_typ'
.csparam t_arm1={t_arm1} t_cm={t_cm} t_ramp={t_ramp} t_ramp_end={t_ramp_end}
.csparam t_arm_fall={t_arm_fall} t_arm2={t_arm2} t_step={t_step} t_end={t_end}
.control
set numdgt=12
run
set filetype=binary
write threshold.raw
print f_tone a_design frac z_hold rt_scale vdd_run t_arm1 t_cm t_ramp t_ramp_end t_arm_fall t_arm2 t_step t_end > threshold_params.txt
.endc
.end
