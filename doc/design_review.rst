Design review
=============

Each finding of the reviews, with its failing case, its severity, the fix or the reason for
none, and the test or run that covers it. Severity is *high* where a binding row fails or
passes falsely, *medium* where a project row or a margin is at stake, and *low* for the
project's records. run14 is the ``signoff run`` of ``.ci/run`` on a clean clone, named in the
README; in it every bench of the whole circuit simulates the drawn core's extraction.

Review of the architecture
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - R1
     - READY reaches the tails through the synchroniser and a count, so the boost ends late and the
       tone overshoots for about 1 µs
     - high
     - gate_drv ends the boost on READY AND RDY_EN and latches it off until ARM falls; READY is
       latched in comp5t
     - pattern ``kill_latency``, ``boost_end_low``, ``boost_end_high`` at every corner, the cold
       start's boost counted too: 0.34–0.75 ns, A_end/A_hold 0.787–1.19 (run14): met (design
       note 41)
   * - R2
     - no seed at a data edge, so the new tone grows from noise
     - high
     - the controller overlaps the selects by one clock
     - tests/rtl; pattern ``seed_min_mv``: 55 mV typical, 27 mV slow_hot and slow_cold
       (run14): printed
   * - R3
     - the stack has no headroom at slow_cold
     - high
     - per-branch loads, MIM cross-coupling, the load's common mode held at 0.68 VDD (see R15)
     - pattern ``headroom_tail``, ``headroom_load``: tail V_DS ≥ 195 mV, load V_SD ≥ 218 mV (run14):
       met
   * - R4
     - the common mode moves with the boost and gives a false READY
     - medium
     - load legs for every tail state, charge cancellation on their gate, blanking of 3 clocks
     - pattern ``cm_step`` (see R27): 68–108 mV (run14): open; ``limit_ends`` 0; comp5t is armed
       by RDY_EN, so no READY latches during blanking (design note 36): ``enable_mismatch`` and
       ``transition_mismatch`` in every amplitude sample, worst 1.363 and 0.477 µs (run14): met
   * - R5
     - a shared load puts the select switch in the tank
     - high
     - per-branch loads; the switches join only the detector and the driver
     - amplitude bench with 8 samples: least sample 258.3 mV at typical, 229.6 mV at slow_hot
       (run14): met on the drawn core (design notes 35, 38, 39)
   * - R6
     - the driver inverter sits off its trip point and never toggles
     - high
     - three class-AB stages, each biased from IREF_H (see R18)
     - pattern ``driver_swing``: 97.4–101 % (run14): met
   * - R7
     - a resistive loop-gain region below the plateau latches the pair
     - high
     - MIM cross-coupling removes the DC loop
     - stability bench from 1 kHz: −7.08 dB worst (slow_cold, code 31, boost) (run14): met
   * - R8
     - no stability margin at the top code
     - high
     - C_0 = 8 pF in the bench resonator
     - stability bench, code 31 is the worst code at every corner: −7.08 dB worst (slow_cold, code
       31, boost) (run14): met
   * - R9
     - the hold amplitude is not fully current-limited
     - high
     - the common-mode loop keeps the pair out of triode (see R15); hold about 0.27 mA a side
       from a stacked diode (design note 38)
     - amplitude bench with mismatch, ``amplitude_3sigma``: mean − 3σ 255.4 mV at typical,
       226.5 mV at slow_hot (run14): met on the drawn core (design notes 35, 36, 38, 39)
   * - R10
     - power does not close
     - high
     - seeded boost, loaded driver at 60 µA, hold cut to 0.512 mA a branch
     - pattern ``power`` 0.934 mW at typical, ``boost_charge`` 0.265–0.515 nC (run14): met
   * - R11
     - OOK, clock phase and mismatch escape the benches
     - medium
     - edges at four clock phases, ``limit_ends``, amplitude and threshold with mismatch samples;
       the ``ook`` bench
     - pattern ``limit_ends`` 0; threshold bench; enable and transition in every amplitude sample;
       ``ook_one``, ``ook_zero``, ``ook_select``, ``ook_limit_ends`` at every corner (run14): met
   * - R12
     - numerical damping and warping of the resonator
     - medium
     - trapezoidal integration; tones identified against the simulated pair
     - ``ringdown_q`` 1.655 %, ``ringdown_f`` 2.06 ppm (run14): met
   * - R13
     - simulation budget
     - low
     - 55 ps step, ``xtrtol=7``, a seed without breakpoints
     - CI's own time in the README: ci15's ``.ci/run`` took 48 minutes, about 315 core-minutes;
       CI's run of df94f76 74 minutes; run14's 76 minutes, about 497 core-minutes (see R34)
   * - R14
     - low codes cannot start fast
     - medium
     - fixed code 20 (3.26 pF)
     - pattern ``m_boost``, printed at every corner (run14); the model's M at boost 4.78–5.57

Second review of the first cut
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - case
     - failing case
     - severity
     - fix
     - covered by, status
   * - 1
     - the blanking count never reached gate_drv
     - high
     - a registered ``ready_en`` output (RDY_EN) gates READY in gate_drv
     - tests/rtl: fixed
   * - 2
     - tones read 3.3 MHz low at 30 points a cycle
     - medium
     - the ring-down bench extrapolates the resonator's frequency to zero step; the pattern bench
       takes its tones back to zero step before identifying them
     - ``ringdown_f`` (run14): met; the tones bench runs the whole circuit from noise at two steps
       and extrapolates to zero step: 912.6883 and 914.2934 MHz at typical (run14)

Review of the first cut and of the revised architecture
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - R15
     - the pair is in triode at hold at the slow corners, so the hold amplitude is voltage-limited
       (51–116 mV at slow_cold)
     - high
     - the load's common mode held at 0.68 VDD by a loop; the pair's gate bias V_S + V_GS of one
       pair finger (design note 18)
     - ``pair_margin`` ≥ 185 mV (slow_hot) (run14): met; the amplitude on the drawn core met (R5)
   * - R16
     - the headroom rows never look at the pair
     - medium
     - the stability bench prints the pair's V_DS − V_DSsat at hold and boost
     - ``pair_margin`` (run14): met
   * - R17
     - the detector's threshold is a fixed ΔV_GS blind to the hold current, its sinks in triode at
       slow_cold
     - high
     - threshold I_T·R_T, I_T from hold fingers on VBH, R_T rppd; DET ≥ 320 mV and DREF ≥ 370 mV
       with no signal at slow_cold
     - ``boost_end_low``, ``boost_end_high`` 0.787–1.19 (run14): met, with the threshold at 0.78
       of the hold amplitude and a blanking of 3 clocks (design notes 40, 41); the offset open
       (R32)
   * - R18
     - the driver inverter is never loaded
     - high
     - every bench loads DRV with the next stage; drv_inv redesigned (design notes 21, 22)
     - ``driver_swing`` 97.4–101 %; driver bench ``driver_alone`` ≥ 96.0 % (run14): met
   * - R19
     - no estimated wire loads
     - medium
     - spice/avelyn_wires.spice on the nets between blocks, each with its length and layer
     - every bench (run14); once the core was drawn its extraction replaced its estimates
       (``make core-netlist``), and the estimates stay only outside it
   * - R20
     - size reasons beside devices that do not hold
     - low
     - every leaf's reasons rewritten with the runs that show them
     - a reading of the schematics
   * - R21
     - the measurement code's tests fall short: a raw file cut to a third is read, worst-of picks
       and bad inputs are not tested, missing row figures pass
     - high
     - ``read_raw`` checks the point count, values and scale; worst-of picks through one helper
       checked against the rows; a missing figure fails the bench
     - ``make test-wave``: tests/test_wave.py (21), tests/test_post.py (12),
       tests/test_fingers.py (8), tests/test_ook.py (3) and tests/test_model.py (18) pass (run14)
   * - R22
     - the project does not stand alone: outside names, stale 36 ps figures, pip in CI
     - low
     - the documents describe the design in their own terms; CI installs python3-numpy and
       python3-matplotlib with apt-get
     - a reading of the documents
   * - R23
     - no planted faults, none listed
     - medium
     - a coupling resistor ten times too long (stability), a coupling rppd ten times too short in
       the layout (LVS), the boost mirror at half width (the model's ``model_enable``), the
       controller reading MODE and OOK_TONE live (``rtl_bench``) and READY constrained as a plain
       input (``flow_constraints``)
     - ``signoff run``'s faults check, both configurations (run14): all caught, the model's
       (mended after design note 49) with ``model_enable`` 7.5 µs at slow_hot; the model's fault
       also caught alone on the committed model bench (README)
   * - R24
     - the controller's outputs drive gate_drv from ideal sources
     - medium
     - the kit's sg13g2_buf_2 on a supply of its own, with 30 fF of wire, in every bench
     - benches/drive.spice (run14)
   * - R25
     - the select switches nearly open at slow_cold (−4.1 dB from tank to output)
     - high
     - a PMOS with its n-well on the tank node (design note 19), 64u since design note 39
     - ``tank_loss`` ≤ 0.60 dB; ``seed_min_mv`` 55 mV typical, 27 mV slow_cold (run14): met
   * - R26
     - READY is a pulse, not a level, and may be missed by the controller
     - high
     - READY latched in comp5t, armed by RDY_EN, which falls with ARM; the controller catches a
       pulse shorter than a clock
     - tests/rtl with 48 short pulses at 16 phases, none missed; ``limit_ends`` 0 (run14): met
   * - R27
     - the common mode collapses at the boost's start, and ``cm_step`` averages it away
     - high
     - legs for each tail state, charge cancellation from BSTB and SELB onto the legs' gate, strong
       boost drive (design notes 20, 24); ``cm_step`` is the largest deviation over the boost
     - ``cm_step`` 68–108 mV (run14): open after three attempts; ``headroom_tail`` met
   * - R28
     - the slow_cold operating point falls back to a transient op without notice
     - high
     - tranbench reads ngspice's fall-backs and checks the start state; the latches start reset by
       ``.nodeset`` and ``rshunt`` 1 TΩ lets the operating point converge
     - tests/test_post.py with tests/cases/latch_op.spice; pattern ``op_stepping_failures`` 0 at
       every corner (run14)
   * - R29
     - the unwanted tone is read over the rest of the bit, and right_tone checks the tones only
       against each other
     - medium
     - the old tone fitted in 0.4 µs from the moment of settling; each segment's tone, taken back to
       zero step, against its own resonator
     - ``right_tone`` 0 (run14): met; ``unwanted_tone`` 10.9–29.5 dB (stretch, R40)
   * - R30
     - no gate bias alone closes the pair's headroom at slow_cold
     - high
     - the load's common mode held by a loop (see R15)
     - ``pair_margin``, ``cm_loop`` ≥ 52.8° (run14): met; the amplitude on the drawn core met (R5)
   * - R31
     - the boost puts the tail in triode at slow_cold
     - high
     - the stack budgeted at boost; boost tail 360u/1u in 3 µm fingers (design note 18)
     - stability at boost bias −7.08 dB worst (slow_cold, code 31, boost); ``headroom_tail`` tail
       V_DS ≥ 195 mV, load V_SD ≥ 218 mV (run14): met
   * - R32
     - an I·R threshold tracks the hold current but not the resonator
     - medium
     - threshold at 0.78 of the drawn core's hold amplitude (design note 40); followers, replica and
       comparator sized for matching
     - threshold bench: ``threshold_error`` −10.0 to +9.7 % (mean ± 3σ, typical): met;
       ``threshold_offset`` σ 3.29 % (3σ 10 % against 3 %) (run14): open
   * - R33
     - a loaded driver breaks the power budget
     - medium
     - driver at 60 µA; hold about 0.53 mA a branch; block currents printed by
       benches/blockpower.spice
     - ``power`` 0.934 mW at typical (run14): met

Review of the drawn core and of the remaining plan
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - R34
     - CI had no room for the rest of the specification: 90 of its 120 minutes, 404 of 644
       core-minutes in the amplitude bench
     - high
     - windows sized from the measured settling after a boost (``settle_tau``, 0.31–0.59 µs):
       amplitude 7 to 4.5 µs a run, pattern 20 to 17.04 µs, boost's hold-only run 12 to 6 µs;
       the model's fault row at slow_hot only (design note 46); then the amplitude bench 4.0 µs,
       the pattern 16.14 µs, the stability bench's hold points started from their own operating
       point (design note 50); the host's pins straight into the controller's bridge in the
       co-simulated benches, amplitude windows 2.2 and 1.3 µs after each select (3.6 µs a run),
       OOK '1's of 2.0 µs, the model's edge 3.3 µs, the tones bench queued first of the project's
       own (design note 52)
     - CI's time and each bench's core-minutes in the README: ci15 and ci16 (``.ci/run`` on clean
       clones of ac15b4c and ac97001, idle machine) took 48 and 54 minutes, within the 60 aimed at
       here, ci17 59 and ci18 62 (on 9b805e8 and 1618aa9, with ``make typical`` beside all or part), ci19
       55 (on aac3be7, idle); CI's own run
       of df94f76 took 74 (4445 s) and run14 (``.ci/run`` on 257f94e) 76, for
       1.6 times ci15's core-minutes, bench by bench: open on a slow machine (1.6 to 2.5 times the
       specification's aim of 30, said in the README)
   * - R35
     - the README did not say how to use the IP
     - low
     - a Use section: set-up, ``make typical``, ``make test``, every make target with what it
       prints and its time
     - the README
   * - R36
     - comp5t's tail had its gate on VSS, so its current followed process, supply and temperature
     - medium
     - tail mirrored from a quarter of the hold diode, 11 µA at every corner (design note 43)
     - threshold bench ``comp_delay``: 5.4–9.9 ns at the four corners, 10.2 ns worst crossed
       corner (design notes, crossed corners): met
   * - R37
     - the old branch's boost gate pulsed to about 1 V for 0.7 ns at every data edge
     - medium
     - boost gates are NAND4 with the other branch's inverted select (design note 42)
     - pattern ``old_boost_gate`` (≤ 100 mV) and ``edge_supply_peak`` (≤ 1.25 of the cold start's
       peak) at every corner: 1.5–2.9 mV and 1.07–1.10 (run14): met
   * - R38
     - OUTP/OUTN floated while no branch was selected, so a select stepped the detector and driver
     - medium
     - out_keep: two rhigh of about 220 kΩ to VCMR (design note 44)
     - ``ook`` bench, the '1' after a long '0': the output's common mode before it equals its
       running value within 3 mV at every corner (it sat 0.06–0.35 V off without out_keep), READY's
       time and the driver's swing printed (run14)
   * - R39
     - the cold start's boost was not judged
     - medium
     - the cold start's boost counted in ``boost_end_low``, ``boost_end_high``, ``kill_latency``
       and ``limit_ends``
     - pattern rows at every corner: the cold start's boost ends at 0.773 of the hold amplitude at
       fast_cold, the lowest of the run (run14): met; tests/test_post.py with a cold start whose
       READY latency is the run's worst
   * - R40
     - the old tank still rings when a fast transition settles: the unwanted tone 19 dB down at
       typical (stretch 30 dB)
     - low
     - none yet: a quench across the old tank's drains for the first few hundred ns after an
       edge is for after the specification stands
     - ``unwanted_tone`` (stretch), printed at every corner: 10.9–29.5 dB (run14): unmet
   * - R41
     - an OOK '1' is a cold start held to a data edge's 1.5 µs, with 22 ns to spare at fast_cold
     - high
     - no clock added to the OOK path (the '1' takes the enable's path); the blanking of 3 clocks
     - ``ook_one`` and ``ook_zero`` at every corner, worst 1.135 µs at fast_cold in '1's of 2 µs
       (run14): met; the '1' with 8 mismatch samples at fast_cold once, outside CI: 1.044–1.276 µs
       in '1's of 2.2 µs (README)
   * - R42
     - an exponential τ alone cannot model the transition within 20%
     - high
     - model/envelope.py integrates dA/dt = A·(\|R_neg(A, I)\| − R_m)/(2L_m) from block runs, with
       the clock latency, the blanking and the decay at hold
     - ``model_error`` at every corner (run14): 0.3 %, 2.7 %, 3.7 % and 2.4 % at typical, slow_hot, slow_cold
       and fast_cold: met, with the seed run driving resonator A itself (design note 47); the
       model's fault, the boost mirror at half width, is caught by ``model_enable`` (run14)
   * - R43
     - MODE and OOK_TONE could land a clock apart from DATA
     - medium
     - MODE, OOK_TONE, LIMIT and BLANK are loaded while EN is low and held while it is high
     - tests/rtl: writes while enabled, with skew at every phase; the planted fault that reads the
       pins live is caught by ``rtl_bench``
   * - R44
     - ``make typical`` stopped with "timestep too small" at a data edge on a clock edge
     - high
     - DATA as a B-source, whose points set no breakpoints; the edge stays on the clock edge
       (design note 45)
     - ``make typical`` ran to its end on commit 0ab1b34, through the edge at 28.03 µs (README)
   * - R45
     - stretch transition called met from FSK edges alone; trims, power row's scope and OOK '1'
       window unstated
     - low
     - judged on an OOK '1' too (missed, 1.135 µs); trims, scope and window stated
     - tests/test_datasheet.py; datasheet from ci16 (README)
   * - R46
     - two Metal3 tracks 0.59 µm wide 0.22 µm apart in 8 rows of the core (M3.e), which the
       sign-off's DRC passed: the kit's deck reports nothing for M1.e, M1.f, Mn.e and Mn.f
     - high
     - tracks wider than 0.39 µm 0.24 µm apart (design note 55); ``layout/wide_space.py`` judges
       the four rules in ``make core``
     - ``make core`` in ci17 and ci18: no violation of the four rules, SIGNOFF PASS;
       tests/test_wide_space.py; the planted fault ``wide_track_space`` caught by it
