Design review
=============

Each finding of the reviews, with its failing case, its severity, the fix or the reason for
none, and the test or run that covers it. Severity is *high* where a binding row fails or
passes falsely, *medium* where a project row or a margin is at stake, and *low* for the
project's records. Runs are named as in the README (run2: ``signoff run`` at the four corners;
stab2: the stability bench at slow_cold; rd: the ring-down bench).

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - R1
     - READY reaches the tails through the synchroniser and a count, so the boost ends late and
       the tone overshoots for about 1 µs
     - high
     - gate_drv ends the boost on READY AND RDY_EN and latches it off until ARM falls
     - pattern ``kill_latency``, ``boost_end_low``, ``boost_end_high``; met at typical (2.85 ns,
       0.895–0.898), A_end/A_hold 2.0 at the slow corners and 1.36 at fast_cold (run2): open
   * - R2
     - no seed at a data edge, so the new tone grows from noise
     - high
     - the controller overlaps the selects by one clock
     - tests/rtl; pattern ``seed_min_mv``, 15.8 mV typical, 3.1 mV slow_cold (run2): printed
   * - R3
     - the stack has no headroom at slow_cold
     - high
     - per-branch loads, MIM cross-coupling with the gates at VBD
     - pattern ``headroom_tail``, ``headroom_load``; met at every corner (run2)
   * - R4
     - the common mode moves with the boost and gives a false READY
     - medium
     - a boosted PMOS leg ratioed to the boost tail; blanking of 7 clocks
     - pattern ``cm_step`` (now the largest deviation over the boost, see R27),
       ``ready_in_blanking``; met at every corner by the old definition (run2)
   * - R5
     - a shared load puts the select switch in the tank
     - high
     - per-branch loads; the switches join only the detector and the driver
     - amplitude bench; met at typical and fast_cold, slow corners open (run2)
   * - R6
     - the driver inverter sits off its trip point and never toggles
     - high
     - MIM-coupled, rppd self-biased inverter with a dummy on OUTN
     - pattern ``driver_swing``; 92.4 % typical, 13.8 % slow_cold (run2): open
   * - R7
     - a resistive loop-gain region below the plateau latches the pair
     - high
     - MIM cross-coupling removes the DC loop
     - stability bench from 1 kHz; met at every corner (run2, stab2)
   * - R8
     - no stability margin at the top code
     - high
     - C_0 = 8 pF in the bench resonator
     - stability bench, code 31; −7.60 to −8.78 dB at boost (run2, stab2): met
   * - R9
     - the hold amplitude is not fully current-limited
     - high
     - larger pair and hold current, losses listed
     - amplitude bench with mismatch; 274.8 mV typical, 51.4 mV slow_cold (run2): open
   * - R10
     - power does not close
     - high
     - seeded boost, detector and comparator budgets
     - pattern ``power``, ``boost_charge``; 0.9745 mW and 0.575 nC at typical, 1.08–1.18 nC at
       the slow corners (run2): open
   * - R11
     - OOK, clock phase and mismatch escape the benches
     - medium
     - edges at four clock phases, ``limit_ends``, amplitude with mismatch; OOK and threshold
       benches not built
     - pattern ``limit_ends`` = 0 (run2); OOK and threshold: open
   * - R12
     - numerical damping and warping of the resonator
     - medium
     - trapezoidal integration; tones identified against the simulated pair
     - ``ringdown_q`` 1.655 %, ``ringdown_f`` 2.06 ppm (rd): met
   * - R13
     - simulation budget
     - low
     - 55 ps step, ``xtrtol=7``, a seed without breakpoints
     - CI's own time in the README: about 270 core-minutes (run3)
   * - R14
     - low codes cannot start fast
     - medium
     - fixed code 20 (3.26 pF)
     - pattern ``m_boost``; 3.84 to 5.24 over the corners (run2): printed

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
     - the ring-down bench extrapolates the resonator's frequency to zero step; the pattern
       bench takes its tones back to zero step before identifying them
     - ``ringdown_f`` (rd): met; the datasheet's tones are not built

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - R15
     - the pair is in triode at hold at the slow corners, so the hold amplitude is
       voltage-limited (51–116 mV at slow_cold)
     - high
     - being designed: a common-mode loop on the drains and the pair's gate bias from the
       sources
     - a row on the pair's V_DS − V_DSsat at hold and boost; amplitude at every corner
   * - R16
     - the headroom rows never look at the pair
     - medium
     - being designed: the pair's own margin printed and judged
     - the row of R15
   * - R17
     - the detector's threshold is a fixed ΔV_GS blind to the hold current, its sinks in triode
       at slow_cold
     - high
     - being designed: an I·R threshold from a replica of the hold reference
     - ``boost_end_low``, ``boost_end_high`` at every corner; threshold bench
   * - R18
     - the driver inverter is never loaded
     - high
     - being designed: every bench loads DRV with the next stage
     - ``driver_swing`` at every corner, loaded
   * - R19
     - no estimated wire loads
     - medium
     - being designed: estimated wire capacitance in the schematics
     - the netlists; rows re-run with the loads
   * - R20
     - size reasons beside devices that do not hold
     - low
     - being designed: sizes re-derived at the pair's finger width, every reason true
     - a reading of the schematics
   * - R21
     - the measurement code's tests fall short: a raw file cut to a third is read, worst-of
       picks and bad inputs are not tested, missing row figures pass
     - high
     - ``read_raw`` checks the point count, values and scale; every post script's worst-of
       picks go through one helper whose direction is checked against the rows; tranbench
       exits non-zero when a figure any row judges at the corner is missing
     - ``make test-wave``: tests/test_wave.py (20) and tests/test_post.py (11) pass
   * - R22
     - the project does not stand alone: outside names, stale 36 ps figures, pip in CI
     - low
     - the documents describe the design in their own terms, figures at 55 ps name their run,
       CI installs python3-numpy and python3-matplotlib with apt-get
     - a reading of the documents; the decks' headers, schematic comments, row texts and
       the README are still to be reworded
   * - R23
     - no planted faults, none listed
     - medium
     - being designed
     - ``signoff run``'s faults check
   * - R24
     - the controller's outputs drive gate_drv from ideal sources
     - medium
     - being designed: the kit's standard-cell buffers between them
     - the benches
   * - R25
     - the select switches nearly open at slow_cold (−4.1 dB from tank to output)
     - high
     - being designed: switches sized for the held common mode; the pattern bench prints the
       loss from the selected tank to OUTP/OUTN (``tank_loss_max_db``)
     - a row on ``tank_loss_max_db`` (≤ 1 dB) at every corner; ``seed_min_mv``
   * - R26
     - READY is a pulse, not a level, and may be missed by the controller
     - high
     - being designed: READY held once it has fired
     - tests/rtl with short READY pulses; ``limit_ends`` at every corner
   * - R27
     - the common mode collapses at the boost's start, and ``cm_step`` averages it away
     - high
     - being designed in the core; ``cm_step`` is now the largest deviation of the boosted
       branch's common mode from its settled value over the whole boost, and the 100 ns after
       the boost are printed beside it (``cm_end_jump_max_mv``)
     - ``cm_step`` at every corner; tests/test_post.py checks the new definition
   * - R28
     - the slow_cold operating point falls back to a transient op without notice
     - high
     - tranbench reads ngspice's stepping and transient-op messages, checks the start state in
       every Initial Transient Solution (latch reset, READY low, gate_drv's outputs at the
       rails) and prints it; an unchecked fall-back or a wrong state fails the bench
     - tests/test_post.py with tests/cases/latch_op.spice; a 3 ns slow_cold pattern probe
       (2026-12-20) fell back twice and passed the check
   * - R29
     - the unwanted tone is read over the rest of the bit, and right_tone checks the tones
       only against each other
     - medium
     - the old tone is fitted in 0.4 µs from the moment of settling; each segment's tone,
       taken back to zero step, must share the pull of the others against its own resonator;
       envelopes run at the simulated tone
     - ``unwanted_tone``, ``right_tone``; tests/test_wave.py and tests/test_post.py; not yet
       run on a pattern bench
   * - R30
     - no gate bias alone closes the pair's headroom at slow_cold
     - high
     - being designed: the load's common mode held by a loop
     - the pair-margin row and amplitude at every corner
   * - R31
     - the boost puts the tail in triode at slow_cold
     - high
     - being designed: the stack budgeted at boost
     - stability at boost bias at every corner; the pair-margin row at boost
   * - R32
     - an I·R threshold tracks the hold current but not the resonator
     - medium
     - being designed: threshold near 0.85 of the hold amplitude, 3σ offset ≤ 3 %
     - ``boost_end_low``, ``boost_end_high``; the threshold bench
   * - R33
     - a loaded driver breaks the power budget
     - medium
     - being designed: driver budgeted at 60 µA, cuts elsewhere
     - ``power`` at typical with the loaded driver
