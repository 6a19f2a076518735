* driver: drv_inv alone, from power-up to the least hold amplitude, loaded by its next stage
*
* VDD ramps from 0 in 200 ns with no signal, so the inverter must find its own operating point;
* at 1 us OUTP/OUTN start to swing 100 mV a side (200 mV differential peak, the least hold
* amplitude) about 0.68 x VDD, where the load's loop holds the drains, through 300 ohm. The tone
* is the mark tone, the faster of the two. Prints the operating point's drift after the ramp, the
* idle and running current (the reference branch left out) and the swing at DRV.
.include benches/drive.spice
.options method=trap
.param fin=915.8e6 amp=0.1 tsig=1u tend=1.2u

* SUPPLY AND REFERENCE
VDDI vddi 0 pwl(0 0 200n {vdd})
* IREF_H into a copy of bias_ref's hold diode (four in series, four fingers each) and its
* decoupling
IREFH vddi vbh 7.4u
XMH1 vbh vbh h1 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=4
XMH2 h1 vbh h2 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=4
XMH3 h2 vbh h3 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=4
XMH4 h3 vbh 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=4
XCH vbh 0 cap_cmim w=26e-6 l=26e-6 m=1

* SELECTED TONE
BSP sp 0 V = 0.68*v(vddi) + (time > tsig ? amp*sin(2*pi*fin*(time-tsig)) : 0)
BSN sn 0 V = 0.68*v(vddi) - (time > tsig ? amp*sin(2*pi*fin*(time-tsig)) : 0)
RSP sp outp 300
RSN sn outn 300

XI outp outn drv vbh vddi 0 drv_inv
XLOAD drv vddn 0 drv_load

.control
tran 10p 1.2u 0 10p
meas tran drv_early find v(drv) at=0.3u
meas tran drv_late find v(drv) at=0.95u
meas tran x1_early find v(xi.x1) at=0.3u
meas tran x1_late find v(xi.x1) at=0.95u
meas tran x2_early find v(xi.x2) at=0.3u
meas tran x2_late find v(xi.x2) at=0.95u
meas tran i_idle avg i(vddi) from=0.9u to=0.95u
meas tran i_run avg i(vddi) from=1.15u to=1.2u
meas tran drv_max max v(drv) from=1.15u to=1.2u
meas tran drv_min min v(drv) from=1.15u to=1.2u
meas tran vsup max v(vddi)
let drv_op_v = drv_late
let drv_op_drift_mv = 1000*max(abs(drv_late-drv_early), max(abs(x1_late-x1_early), abs(x2_late-x2_early)))
let drv_idle_ua = -1e6*i_idle - 8
let drv_run_ua = -1e6*i_run - 8
let drv_swing_pct = 100*(drv_max-drv_min)/vsup
print drv_op_v drv_op_drift_mv drv_idle_ua drv_run_ua drv_swing_pct
.endc
.end
