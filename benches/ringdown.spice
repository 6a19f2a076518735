* Avelyn bench: ring-down of the bench resonator at the benches' time step
*
* What it checks: that the transient benches' integration (trapezoidal, at
* most tstep_bench = 55 ps a step, about 20 points a cycle at 915 MHz) keeps
* the resonator's Q and frequency, and how far it moves them.
*
* Method. The space-tone resonator (the values of resonator_a) is left open
* and started from an initial condition without a DC part: 1 V across C_0
* and -1 V/kc across C_m, so the charges of C_0 and C_m cancel and the free
* oscillation in the loop L_m - C_m - C_0 swings P about 0 V at f_p, the
* loop's resonance, decaying with tau = 2 q/(2 pi f_p). It runs three times,
* at the bench step h0 = tstep_bench for 2 us (5.8 tau) and at h0/2 and h0/4
* for 1 us each; the time step is fixed by the maximum step (the step
* control keeps it there: a linear LC, no breakpoints). The post script
* benches/ringdown_post.py (numpy, with benches/wave.py) then finds:
*   q_num             pi f tau at the bench step; tau from a least-squares fit
*                     of ln(envelope) over 0.1..1.8 us, the envelope from
*                     parabolically interpolated half-cycle peaks, f the
*                     ring-down frequency at that step
*   q_err_pct         |q_num - q| / q x 100 (the project holds it within 5 %)
*   f_sim_mhz         ring-down frequency at the bench step, from a least-
*                     squares fit of interpolated rising zero crossings
*   f_err_ppm_bench   (f_sim - f_p)/f_p in ppm
*   f_extrap_mhz      frequency extrapolated to zero step from the h0/2 and
*                     h0/4 runs, linear in h^2: trapezoidal integration
*                     turns f into f atan(pi/N)/(pi/N) for N points a cycle
*   f_err_ppm_extrap  (f_extrap - f_p)/f_p in ppm; residual h^4 term 0.4 ppm,
*                     damping term -1/(8 q^2) = -0.13 ppm
*   q_extrap          q_num extrapolated the same way from h0/2 and h0/4
*                     (trapezoidal damping raises Q by about (2 pi/N)^2/6)
*
* Figures found (ngspice-45, fp = 914.2 MHz, q = 983, tstep_bench = 55 ps; signoff sim,
* slow_cold, 2026-12-20; the resonator has no corner):
*   q_num = 999.27, q_err_pct = 1.655, q_extrap = 983.0
*   f_sim_mhz = 906.71, f_err_ppm_bench = -8195.1
*   f_extrap_mhz = 914.2, f_err_ppm_extrap = -2.064
* They agree with trapezoidal integration's own error: at N = 19.9 points a cycle
* atan(pi/N)/(pi/N) - 1 = -8200 ppm and Q (1 + (2 pi/N)^2/6) = 999.4. So at the bench step
* every tone reads about 8 per mille low and the resonator's Q 1.7 % high; the error grows as
* f^2, so the 1.6 MHz spacing of the two tones reads 2.5 % (40 kHz) narrow.
* Run time on one core: about 0.5 s (h0), 0.5 s (h1), 1 s (h2); post 0.7 s.
*
* Output in the run folder: ringdown_h0.txt, ringdown_h1.txt, ringdown_h2.txt
* (time, v(p)) and ringdown_params.txt (the bench parameters).

.include resonator.spice

.param tstep_bench=55p   $ all transient benches: 20 points a cycle at 915 MHz
.param fp_ring=914.2e6   $ resonator_a, the space tone
.param c0_ring=8p
.param kc_ring=0.05
.param q_ring=983
.param v0=1              $ initial swing across C_0 (V)

.csparam tstep_bench={tstep_bench}
.csparam fp_ring={fp_ring}
.csparam q_ring={q_ring}

xr p 0 bvd_resonator fp={fp_ring} c0={c0_ring} kc={kc_ring} q={q_ring}

* No DC part: C_0 v(p) + C_m v(xr.nc) = 0.
.ic v(p)={v0} v(xr.nc)={-v0/kc_ring}

.options method=trap

.control
set numdgt=12
let h0 = tstep_bench
let h1 = tstep_bench/2
let h2 = tstep_bench/4
print fp_ring q_ring h0 h1 h2 > ringdown_params.txt
save p

tran $&h0 2u 0 $&h0 uic
wrdata ringdown_h0.txt v(p)
destroy all

tran $&h1 1u 0 $&h1 uic
wrdata ringdown_h1.txt v(p)
destroy all

tran $&h2 1u 0 $&h2 uic
wrdata ringdown_h2.txt v(p)
destroy all
.endc

.end
