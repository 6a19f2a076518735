* admittance: branch A's small-signal admittance at its drains, hold bias, code 20, 910 MHz
*
* The whole circuit without the resonators, branch A selected, ARM low. A differential 1 V AC
* source drives RA_P/RA_N through 1 F, so the load's loop keeps setting the drains' DC. The
* real part is the negative conductance that the resonator's loss must be below; the imaginary
* part, as a capacitance, adds to the resonator's C_0 and pulls the tone. Used to compare the
* drawn core's extraction with its schematic (--schematic); no row reads it.
.include $ROOT/benches/supply.spice
.include $ROOT/benches/resonator.spice
.include $ROOT/benches/drive.spice
.include $ROOT/spice/avelyn_osc.spice
.include $ROOT/spice/avelyn_wires.spice

XDUT vdd 0 ra_p ra_n rb_p rb_n outp outn drv iref_h iref_b iref_d d4 d3 d2 d1 d0
+ sel_a sel_b arm rdy_en ready avelyn_osc
XLOAD drv vddn 0 drv_load
XRRDY ready ready_c vddl 0 ctrl_rx
XRB rb_p rb_n resonator_b

VSELA sel_a_c 0 {vdd}
VSELB sel_b_c 0 0
VARM arm_c 0 0
VREN rdy_en_c 0 0
XBSELA sel_a_c sel_a vddl 0 ctrl_out
XBSELB sel_b_c sel_b vddl 0 ctrl_out
XBARM arm_c arm vddl 0 ctrl_out
XBREN rdy_en_c rdy_en vddl 0 ctrl_out

VAP xp 0 dc 0 ac 0.5
CBP xp ra_p 1
VAN xn 0 dc 0 ac 0.5 180
CBN xn ra_n 1

.control
ac lin 1 910meg 910meg
let y = -i(vap)
let y_re_ms = real(y) * 1e3
let c_pf = imag(y) / (2 * pi * frequency) * 1e12
print y_re_ms c_pf
.endc
.end
