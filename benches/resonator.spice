* Avelyn bench resonator: Butterworth-Van Dyke model of the MEMS resonators
*
* Motional branch R_m, L_m, C_m in series, in parallel with the static C_0,
* between P and N. Values follow Tang et al., "A 107 pJ/b TX 260 pJ/b RX
* Ultra-Low-Power MEMS-based Transceiver with Wake-up in ISM-bands for IoT
* Applications", section III.A, equations (1) and (2) with C_L = 0:
*   C_m = kc C_0                    (kc = C_m/C_0)
*   f_s = f_p / sqrt(1 + kc)        (series resonance)
*   L_m = 1 / ((2 pi f_s)^2 C_m)
*   R_m = 2 pi f_p L_m / q          (q: the resonator's quality factor)
* All from fp, c0, kc and q by expression; nothing fitted.
*
* Values (c0 = 8p, kc = 0.05, q = 983):
*   fp = 914.2 MHz: f_s = 892.17 MHz, C_m = 0.40 pF, L_m = 79.56 nH, R_m = 0.465 ohm
*   fp = 915.8 MHz: f_s = 893.73 MHz, C_m = 0.40 pF, L_m = 79.28 nH, R_m = 0.464 ohm
*   parallel resistance at f_p: R_p = 1/((2 pi f_p C_0)^2 R_m) = 1.02 kohm
* The open resonator (P, N floating) rings at f_p with Q = q: its loop is
* L_m in series with C_m and C_0, 1/(2 pi sqrt(L_m C_m C_0/(C_m + C_0))) = f_p.
*
* Why C_0 = 8 pF (the specification): the degeneration bank reaches 4.5 pF
* and the capacitively degenerated pair's loop gain plateau is about
* (C_hp/C_drain)^2, so the drain must see several pF to hold that plateau
* down; the resonator's C_0 is that capacitance.

.subckt bvd_resonator P N fp=915e6 c0=8p kc=0.05 q=983
.param twopi={8*atan(1)}
.param c_m={kc*c0}
.param f_s={fp/sqrt(1+kc)}
.param l_m={1/((twopi*f_s)*(twopi*f_s)*c_m)}
.param r_m={twopi*fp*l_m/q}
rm P nl {r_m}  $ motional loss: Q = q at f_p
lm nl nc {l_m} $ motional inductance, series resonance at f_s with C_m
cm nc N {c_m}  $ motional capacitance, kc of C_0
c0 P N {c0}    $ static capacitance of the electrodes
.ends bvd_resonator

* Space tone, data 0.
.subckt resonator_a P N
xbvd P N bvd_resonator fp=914.2e6
.ends resonator_a

* Mark tone, data 1: 1.6 MHz above the space tone.
.subckt resonator_b P N
xbvd P N bvd_resonator fp=915.8e6
.ends resonator_b
