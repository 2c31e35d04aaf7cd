.. -----------------------------------------------------------------------------
.. design_review.rst
.. Review findings of the lane plan and their runs
.. -----------------------------------------------------------------------------

=============================
Receive Lane Design Review
=============================

1. Findings of the Plan Review
==============================

The plan was reviewed before any design work by reading and arithmetic. Each
finding below gives the failing case, its severity, the fix now in the design,
and the run that covers it with that run's result. Figures come from the
schematic (transistor netlists with ideal R and C and estimated wire loads) at
mismatch seed 1, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 40

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - Each speculative mux selected on the other mux's output, so the select
       moved under it when the other phase decided. For 0-1-1 and 1-0-0 with
       the middle bit inside +-h1 the output was valid for 57 to 72 ps, and
       the demux sample fell past hold at ss.
     - serious
     - A D latch after each mux, transparent on its own phase. Each mux
       selects on the other phase's latch, which is opaque while this latch
       is transparent.
     - ``make r1`` (rxlane/decision_timing.py): slicers, SR latches,
       muxes, D latches and dff first demux stage, 0-1-1 and 1-0-0 with the
       middle sample at +-5 mV and +-35 mV beside +-150 mV bits, 47 % and
       53 % duty, ckb 3 ps early and late. Every captured bit was right (168 of 168 at each corner). Worst setup at the demux flip-flops 36.2 ps at ss and 42.1 ps at ff, worst hold 36.9 ps at ss and 42.7 ps at ff. The decision is held 15.6 ps before its latch closes at ss (plan 12 ps). The select takes 17.2 ps at ss against the plan's 8 ps, which the faster slicer (26.9 ps against 30 ps) absorbs.
   * - R2
     - A trim pair against a pseudo-differential data input made the
       threshold follow a ratio of gm at two gate voltages. Steps of 4.4 to
       10 mV near the negative end.
     - serious
     - The threshold is set on the reference side. Both slicer inputs are
       AC coupled, the data side biased at the ladder's mid tap and each
       reference side at its code's tap, so the threshold is a resistor ratio
       times vdd.
     - ``make r2`` on the first lane (a ramp sweep of one slicer at tt)
       missed: the largest step was 3.73 mV against the specification's 3 mV,
       because the slicer's own threshold moved with the common mode (+7.0 mV
       at code 0 to +2.0 mV at code 127) while the taps stepped evenly. The
       trim was then moved to the data side (Section 3). slicer_trim on this
       version, four slicers bisected to 0.02 mV: largest step 2.79 mV at tt,
       2.65 mV at ss and 2.94 mV at ff, smaller end of the range 168.1, 159.0
       and 176.9 mV. Met.
   * - R3
     - div_rst froze the dividers, which stopped clk_2g and with it the
       logic that had to release the reset.
     - serious
     - div_rst is a request. A synchroniser of dff cells on ck holds the
       dividers for a fixed count of ck cycles and releases them on a ck
       edge.
     - ``make r3`` (benches/r3_divider_reset.sp): the clocking assembly with
       eight requests 65 ps apart over one clk_2g period, at tt, ss and ff. clk_2g restarted in the same ck cycle and phase after every request (46.4 ps after the ck edge at tt, 64.7 ps at ss, 35.3 ps at ff), after a pause of 746 ps. The deck is now the sign-off bench divider_reset, whose project rows (shortest high and low at least 225 ps, one restart phase) are met at every corner.
       The logic bench (``python3 -m rxlane.logic_bench``) holds the logic's
       case: in divider_restart, CONTROL.restart is written while the
       sequencer is in CENTRE, the model stops clk_2g for 746 ps on the
       request, and the sequencer reached OFFSET again. Every bring-up case
       starts with such a pause. Met.
   * - R4
     - The BER row fixes noise at 1.5 uA rms input-referred, so a 70 mV ss
       eye at 3.3 kOhm gives Q = 6.4.
     - serious
     - The eye is budgeted input-referred, at least 26 uA (0.43 of 60 uApp)
       at ss.
     - The model bench at ss (``signoff sim signoff/rx_lane.toml model
       --corner ss``): peak-distortion eye 87.0 mV at 2.69 kOhm, or 32.3 uA
       input-referred, offset after trim 1.21 mV, h1 step error 1.29 mV,
       crosstalk 13.7 mV, jitter 0.79 mV, noise 4.04 mV, Q 8.30 and an
       estimated BER of 1e-16.3. The lane's ss eye is 81.7 mV, or 30.4 uA over
       the same transimpedance. Met at every corner (ber_estimate -18.4 at
       tt, -20.6 at ff).
   * - R5
     - The front end had no closed budget at the slow corner.
     - serious as raised, partly confirmed
     - The front end is sized from the kit's unit inverter (Z_TIA 0.6 to
       0.9 kOhm, Cherry-Hooper gain 4 to 5).
     - frontend_noise and the model's front-end runs on this version, with
       the photodiode, bond wire, pad and the real slicer bank as load:
       3.37 kOhm and 7.36 GHz at tt, 2.72 kOhm and 5.09 GHz (0.32 of the bit
       rate) at ss, 3.51 kOhm and 9.15 GHz at ff; the TIA alone gives
       0.69 kOhm at tt and the Cherry-Hooper a gain of 4.85. The model at ss
       gives h-1, h0, h1 and h2 of 7.9, 97.3, 53.0 and -0.8 mV at the slicer
       input. The first lane's figures (3.47 kOhm and 9.32 GHz at tt) changed
       when the Cherry-Hooper gained its band limit (finding N1).
   * - R6
     - Slicer offset ate the trim range at ss.
     - serious
     - Input devices sized for about 5 mV offset sigma, step vdd/250, range
       budget of 63 ss steps less the worst offset.
     - slicer_offset over seeds 1 to 20 (80 slicers): worst offset at code
       64 of 9.46 mV at tt, 9.85 mV at ss and 9.30 mV at ff, sigma 3.8 to
       3.9 mV. slicer_trim on the lane's four slicers: smallest end 159.0 mV
       at ss, with the worst lane slicer at -5.6 mV of offset. Met.
   * - R7
     - The link-energy sweep's minimum sits on the sweep's edge.
     - moderate
     - The width is the least link energy among widths that meet the ss eye
       and BER rows, and the model says when it lies on the edge.
     - The model bench at tt, ss and ff over C_I/C_D 0.2 to 1.3 (12 points):
       every width meets the eye and BER rows, and the least link energy lies
       on the lower edge, 0.20, at every corner (0.603 pJ/bit at ss). The
       model prints the edge flag. The 4 mA bias implies 2.44 dB of extinction
       and 109.7 uA of mean photocurrent; the review's 1.9 dB and 140 uA left
       out the threshold current. The lane's 104 fins sit at 0.21 at ss.
   * - R8
     - The CPU plan did not add up.
     - moderate
     - signoff runs benches side by side on the 8 cores.
     - .ci/run prints the wall time of the sign-off run and each bench's
       CPU seconds (cpu_s), and for deck benches the time of their one
       ngspice thread. The first lane's whole sign-off run took 1058 s on 8
       cores. On this version the lane takes 485 to 620 CPU seconds a
       corner, the model 122 to 138, slicer_trim 282 to 349 and crosstalk 56
       to 69. slicer_offset takes 1059 to 1565, against the plan's 5 minutes
       (listed in signoff/pending), and runs its seeds in four processes. A
       clean-clone run of the version before took 1957 s on 8 cores (spec
       1140 s, faults 817 s). With the logic and its fault added, the run of
       this version took 3547 s on another machine of the same kind (spec
       2241 s, faults 1305 s), where the lane took 1144 to 1228 CPU seconds a
       corner and slicer_offset 2214 to 3268. The width sweep of the model now
       runs its widths in four processes and slicer_trim its two halves of
       the code range in two, which shortens the fault phase but not the
       spec phase, which is bound by CPU. With the flow added and the later
       cuts of Section 8, the final clean-clone run took 3870 s (spec 2738 s,
       faults 1131 s). On the version after the review of the built lane
       (Section 7) it took 1938 s (spec 1352 s, faults 585 s). The miss is
       listed in signoff/pending.

2. Cases from a Second Review
=============================

A second reading of the plan raised four more cases. The table gives what
was run for each and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - Case
     - Failing case
     - Fix
     - Run and result
   * - S1
     - A divider reset could cut a clk_2g high phase short and send a runt
       pulse into the running logic.
     - The hold starts only on the ck edge on which c2i and c2q are both
       high, keeps clk_2g low, and releases into a full high phase.
     - ``make r3``: the shortest clk_2g high phase around the eight requests was 254.2 ps at tt, 254.8 ps at ss and 253.7 ps at ff, and the shortest low phase 245.1 ps or more, so no runt pulse was seen. The sign-off bench divider_reset holds both at 225 ps or more at every corner. In the logic, clk_500 is a flip-flop output on clk_2g, so a pause only stretches it. The logic bench's divider_restart case measured every clk_500 phase across the pause at 1000 ps or longer (two clk_2g periods), and a register written before the pause kept its value. The gearbox's word boundary moves by whole bit pairs, and the checker synchronised again.
   * - S2
     - The D latch output can change when the latch reopens, before the next
       decision, so hold checked against the next decision is too late.
     - Hold at the first demux stage is measured to the first change of the
       latch output, the change at reopening included, with E+ and E-
       different and the select changed.
     - ``make r1``: hold was measured to the first change of the latch output after the sampling edge, with E+ and E- different so that the reopening changes it. The data window ended 138.5 ps after the slicer edge at ss and the worst hold was 36.9 ps, both with 47 % and 53 % duty and 3 ps of skew.
   * - S3
     - With a fixed 4 mA bias, VCSEL power cannot influence the TIA width,
       so link energy rises with width everywhere.
     - The model's sweep must find, at each width, the photocurrent needed
       for 1e-12 with that width's noise and eye, and convert it through
       0.8 A/W, 12.6 dB and the VCSEL equation to bias power, with 4 mA as
       the reference point.
     - Built: the model's width sweep finds, at each width, the swing that
       meets 1e-12 with that width's own noise and eye, and turns it into
       VCSEL bias power through 0.8 A/W, 12.6 dB and the VCSEL equation, 4 mA
       delivering the bench's 60 uApp. At ss the transmitter takes 6.34 mW and
       the receiver 3.31 mW at the least-energy width.
   * - S4
     - The timing of d[7:0] against clk_2g was undefined, and no row checked
       the handover to the routed logic.
     - d[7:0] changes just after the falling edge of clk_2g, so the logic
       samples it on the rising edge.
     - benches/demux_tran.sp, 280 PRBS7 bits at each corner with no error: d[7:0] changes 9.6 to 17.4 ps after the falling edge of clk_2g at tt, 11.8 to 24.7 ps at ss and 8.2 to 13.4 ps at ff. The logic's flow takes 8.2 ps and 24.7 ps after the falling edge as the minimum and maximum input delays of d[7:0], and the sign-off bench flow meets setup and hold at its slow and fast corners with a 5 % derate (datasheet, Timing toward the Logic).

3. Runs of the Trim Review
==========================

The trim was moved to the data side after the first lane, and a review of that
change raised findings R9 to R13. The table gives the run that covers each on
this version (``python3 -m rxlane.slicer_trim --corner CORNER`` and the
trim_settling bench).

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - Id
     - Failing case
     - Fix
     - Run and result
   * - R9
     - Complementary trim set the threshold with the wrong sign.
     - A higher code gives a higher threshold, one signed mapping in the
       netlist, the lane and the model.
     - slicer_trim, E+'s threshold at codes 0, 64 and 127: -166.1, -0.23 and
       +164.4 mV at ss (-174.1, +0.02 and +173.4 mV at tt). The lane at tt,
       ss and ff ran on codes derived with this mapping, with 0 errors.
   * - R10
     - The common mode at the decision still moved.
     - The whole trim sits on the data side, and the reference side sits at
       the mid tap.
     - slicer_trim, drift (measured less ideal threshold) of E+ at codes 0,
       32, 96 and 127: -0.94, -0.10, +0.54 and +2.22 mV at ss, -0.11, +0.34,
       +0.35 and +2.52 mV at ff. The drift at code 127 comes from the DACs
       loading the ladder, not from the slicer's common mode.
   * - R11
     - The range did not cover the offset the plan sized for.
     - 24-fin input pairs kept (3.4 mV sigma), 12.4 mV of offset allowed.
     - slicer_offset: sigma 3.89 mV and worst 9.85 mV over 80 slicers at ss.
       slicer_trim: smaller end 159.0 mV at ss. Met.
   * - R12
     - The settling wait was too short at ss.
     - One wait of 1.4 us after every code change.
     - trim_settling (one DAC with its Rs, Cs and code switches at ss, code 0
       to 64): 0.029 mV from the tap at the end of the wait, against a
       project row of 0.64 mV. The logic bench case waits for the logic.
   * - R13
     - The ff step had no margin.
     - Largest ff step planned at 2.95 mV, measured to 0.02 mV.
     - slicer_trim at ff: 2.94 mV with the four slicers swept together (code
       113), 3.00 mV (2.996) with E+ swept alone at its largest pair. The
       ladder's outer resistors were raised from the plan's 128/258 vdd span
       to 0.4884 vdd, because the plan's ratio gave 2.99 mV together and
       3.05 mV alone (finding N4). Met, with 4 uV of margin alone.

4. Findings of the Second Lane
==============================

Building the data-side trim, the model and the block benches met the cases
below. Each is written up with its cause and fix in the block's design note.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - Id
     - Failing case
     - Fix
     - Run and result
   * - N1
     - Crosstalk at the amplifier output was 16.2 % at tt, 11.5 % at ss and
       19.7 % at ff against the specification's 10 %, and the model's BER
       estimate missed at tt (1e-11.0) and ff (1e-9.2). The victim's bond
       wire and pad ring near 35 GHz when the aggressors switch, and the
       Cherry-Hooper (81 GHz) passed the ringing and the aggressors' edges.
     - A gate resistor ahead of the Cherry-Hooper's transconductor and a
       gate-capacitance load at its output set its band at 9.2 to 11.5 GHz.
       The gate capacitance moves against the resistor spread, so the band
       limit holds over the corners. R_F,TIA 800 Ohm and R_F,CH 380 Ohm keep
       the gain. Four attempts before it are recorded in the front-end note:
       a supply resistor (no effect), a capacitor at the output (15.1 % at
       ff), a capacitor across R_F,CH (10.5 % at ff, the ss eye down to
       79 mV), and a passive RC (10.5 % at ff, the ss BER missed).
     - crosstalk: 5.9 % at tt, 4.4 % at ss, 7.4 % at ff. Model BER 1e-18.4,
       1e-16.3 and 1e-20.6. Met.
   * - N2
     - Every slicer showed about 14 mV of offset in the bank, because its
       kickback moved the data side 25 mV and the reference side 1 mV.
     - A copy of the calibration switch and a 75 Ohm resistor on the
       reference side, so that both sides see the same source. The
       reference gate of the calibration switch equals the data gate.
     - slicer_offset: worst offset 9.85 mV over 80 slicers. The copy matches
       the Cherry-Hooper's output impedance up to about 10 GHz only; above
       that the new band limit makes the data side capacitive (noted, not
       changed).
   * - N3
     - A slicer's bisected threshold moved by up to 0.25 mV with the order
       of the search, because the SR latch remembers the last decision.
     - Each test takes two clock edges, the first 2 mV above the level.
     - Three search orders agree within 0.011 mV.
   * - N4
     - The ff step was 2.99 mV with the four slicers together and 3.05 mV
       with one alone, at the plan's ladder ratio.
     - Ladder span 0.4884 vdd.
     - See R13.
   * - N5
     - At ss devices and 0 C the model's width sweep stopped: its R_F,CH
       refinement overshot back and forth (4772, 2574, 3196 Ohm against
       3000 Ohm).
     - The step is halved after three rounds, and up to seven rounds run.
     - model at ss and 0 C: the sweep completes, ber_log10 -16.70.

5. Crossed Corners
==================

Each block's shortest bench was run once, outside CI, at four crossings of the
specification's ranges, with ``signoff sim signoff/rx_lane.toml BENCH --corner
ss --at temp=0`` and the like. The locked corners are unchanged. Sign-off
refuses --at rscale for a deck that never uses it, so the clocking decks
(divider_reset, demux_tran) moved cscale alone.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Bench
     - ss, 0 C, 0.665 V
     - ff, 85 C, 0.665 V
     - ss, R and C -15 %
     - ff, R and C +15 %
   * - divider_reset: high, low, restart
     - 255.0, 245.0 ps, one phase
     - 254.1, 245.8 ps, one phase
     - 254.9, 245.0 ps, one phase (C only)
     - 253.8, 246.2 ps, one phase (C only)
   * - decision_timing: setup, hold, errors
     - 37.1, 39.5 ps, 0
     - 39.8, 40.4 ps, 0
     - 36.1, 37.5 ps, 0
     - 42.1, 42.5 ps, 0
   * - demux_tran
     - 0 errors
     - 0 errors
     - 0 errors (C only)
     - 0 errors (C only)
   * - frontend_noise: noise, Z, f3
     - 0.82 uA, 3.49 kOhm, 6.53 GHz
     - 1.02 uA, 2.47 kOhm, 7.49 GHz
     - 1.12 uA, 1.32 kOhm, 6.30 GHz
     - 0.71 uA, 6.72 kOhm, 6.89 GHz
   * - crosstalk
     - 5.05 %
     - 6.42 %
     - 6.12 %
     - 5.23 %
   * - model: eye, ber_log10
     - 115.6 mV, -16.70
     - 91.8 mV, -18.85
     - 48.3 mV, -16.65
     - 199.3 mV, -12.86
   * - slicer_trim: range, step
     - 159.2, 2.64 mV
     - 159.4, 2.65 mV
     - 160.1, 2.67 mV
     - 176.0, 2.93 mV
   * - trim_settling
     - 0.028 mV
     - not judged (row at ss)
     - 0.0002 mV
     - 0.031 mV

Every row holds at the crossings but one. With ss devices and R and C 15 %
low, the front end's transimpedance falls to 1.32 kOhm and the model's eye to
48.3 mV, below the 60 mV of the eye row, although the estimated BER stays at
1e-16.65. The lane was not run there. The case is listed in signoff/pending.
The front-end, model and slicer rows come from this version. The clocking,
decision and demux rows were run before finding N1 was fixed, which touched
none of their cells.

6. Findings of the Logic
========================

Writing the lane logic and its bench met L1 to L3 below. A later review of the
logic, its bench and the flow found L4 to L8, each with a failing case worked
on the RTL or on the routed database. Each is written up with its cause and
fix in the logic's design note.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 40

   * - Id
     - Failing case
     - Fix
     - Run and result
   * - L1
     - The lane bench placed each speculative threshold one full 0-to-1 h1
       cursor from the centre (codes 81 and 47 at tt), twice the DFE tap, so
       about 23 mV of margin was given away. The wide eye hid it.
     - The sequencer sets each speculative slicer halfway between the edges
       of its conditional plateau, and the lane runs on the codes it finds
       on the model. H1_START resets to half the tt cursor in codes.
     - logic bench: every found code within one code of the model's ideal at
       tt, ss and ff. Lane on those codes: 0 errors in 254 bits at tt, ss and
       ff (eye 108.8, 83.5 and 119.6 mV). Met.
   * - L2
     - After an offset out of range the sequencer entered FAILED with
       cal_en still set, so the slice stayed in calibration.
     - Every path into FAILED clears cal_en.
     - logic bench, calibration_failure (E- offset 200 mV): fail code 2,
       slicer E-, codes 64, cal_en clear. Met.
   * - L3
     - A self-synchronising PRBS7 checker predicts an all-zero word from
       itself, so a slice stuck at 0 would lock it with no error.
     - An all-zero word never counts as clean.
     - Shown by reading the checker's prediction, not by a bench case.
   * - L4
     - The clk_500 pin is tapped ahead of the root buffer and tree and leads
       the registers by 65 to 85 ps at fast and 110 to 140 ps at slow, while
       the host ports were budgeted against the registers' mean clock. The
       worst hold was a host input at +10.2 ps, so a host with a short clock
       insertion would miss hold while every flow row passed. Timed against
       the pin on the routed block of the last version, host inputs missed
       hold by 59 ps at fast and 97 ps at slow.
     - Once the tree is built, clk_500 is defined on the divider's inverter,
       which drives both the root buffer and the pin, and the host ports are
       budgeted with -reference_pin at the clk_500 port. A generated clock on
       the port was tried first and timed right one corner at a time, but the
       flow's two-corner repair session took the fast corner's port insertion
       at both corners and saw host-input hold misses about 190 ps larger,
       so its repair stopped short.
       The budgets assume no host clock insertion on inputs and hold outputs
       50 ps past the edge at the pin (datasheet Section 6). A second hold
       pass after the first repair closes the host inputs.
     - flow run of this version (``signoff sim signoff/rx_lane.toml flow``,
       routed logic): in timing_slow_host.rpt and timing_fast_host.rpt the
       clock of every host path is traced through the inverter and the port
       buffer to clk_500 (out), at 275.1 ps (slow) and 127.9 ps (fast) on the
       hold paths. Worst host input hold +48.1 ps at slow and +16.9 ps at fast,
       worst host output hold +183.9 and +70.2 ps. Slacks +0.046, +0.048,
       +0.190 and +0.017 ns (setup and hold, slow and fast), 0 route
       violations. With fault_layout applied to a copy, setup_slow still
       failed at -0.075 ns. Met.
   * - L5
     - The watchdog ran from the start of each step (or slicer), and CENTRE
       used 10,304 of its 16,384 cycles at reset values. On the RTL before the
       fix, WAIT_CYCLES 1200 ended a healthy bring-up in FAILED with code 5,
       and LOCK_WORDS 16000 ended it with code 8 while STATUS read locked.
     - The watchdog restarts at every probe. In LOCK it runs from the end of
       the wait until the checker locks, and the lock check ends by its own
       count.
     - logic bench, long_steps (tt, WAIT_CYCLES 1200 and LOCK_WORDS 16000):
       TRAINED, codes within one of the ideal, no error, with CENTRE taking
       17,306 and LOCK 17,202 clk_500 cycles against TIMEOUT_CYCLES 16,384.
       lock_timeout shows the LOCK watchdog starting after the wait (FAILED
       1352 cycles into LOCK, 350 of them the wait, TIMEOUT_CYCLES 1000).
       Met.
   * - L6
     - ERROR_COUNT stopped while the checker was unlocked and nothing
       recorded a loss of lock, so bursts and word slips were under-reported.
     - A sticky STATUS.lock_lost, set when the checker drops its lock and
       cleared with ERROR_COUNT by CONTROL.clear and at the start of each lock
       check. The dropping word was already counted, because it is compared
       while the checker is still locked.
     - logic bench, lock_loss (20 bits flipped in a row under override): the
       lock dropped once on a word of 12 errors, ERROR_COUNT rose from 0 to
       20, lock_lost set, the checker locked again within 40 words, and
       CONTROL.clear cleared both. Met.
   * - L7
     - Only the offset range failure was exercised, and the divider-restart
       case stopped at OFFSET, so no time-out, no range failure after OFFSET,
       no lock failure and no training after a restart was ever shown. The
       fault with a 188-cycle wait still trained at every corner.
     - One case for each fail code, each reading STATUS and the trim codes
       and watching cal_en and div_rst, and the restart case trains again.
     - logic bench: divider_timeout, calibration_failure, offset_timeout,
       centre_range, centre_timeout, plateau_range, plateau_timeout,
       lock_timeout and lock_errors each end in FAILED with codes 1 to 9, codes
       at 64, cal_en and div_rst low. divider_restart reaches TRAINED after
       the restart. With fault_logic applied to a copy, 5 of the 20 cases
       failed (long_steps, registers, offset_timeout, r12_tt and r12_ss). Met.
   * - L8
     - The centre and each plateau midpoint rounded down, and all three
       one-code misses of the found codes were one low.
     - Midpoints round to the nearest code, a half upward.
     - logic bench, bringup_tt, bringup_ss and bringup_ff: each still ends
       with one code one from the ideal, now one high (E- at tt and ss, O- at
       ff). A midpoint of two whole codes that falls on a half is a tie, and
       the density noise of 32 words and the offset code, rounded on its own,
       decide it. The model's ideal code rounds offset and level together.
       The rule is met, and one miss of one code remains at each corner.

7. Findings of the Built-Lane Review
====================================

The built lane was reviewed by reading its netlists, benches, measurements and
waveforms, with short scratch decks of the project's own cells. Eight findings
on the lane follow (B1 to B8), and a later reading of the documents adds B9.
Lane figures come from the lane bench of the final clean-clone CI run of this
version (schematic, seed 1), and block figures from the runs named in the row.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 26 37

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Run and result
   * - B1
     - The lane's transient started with ``uic`` from an operating point
       solved with every code at 64, and a code change settles with 121 ns at
       tt and 162 ns at ss against a 22 ns transient. During the counted bits
       E+ and E- sat 1 to 7 mV apart instead of about 45 mV, so the lane was a
       half-rate slicer without its DFE, and a swapped sel and selb would have
       passed.
     - serious
     - The analog operating point is solved at the lane's own codes, every
       other node of the slice is held at 0 V by ``.ic``, and the transient
       runs without ``uic``, so ngspice solves the devices' internal nodes
       under those holds (lane design note, section 3.6). The lane prints each
       slicer's realised threshold against its code's and the bits on which
       the two slicers of a phase disagree, with the project rows
       lane_threshold and lane_disagreements at every corner. decision_timing
       joins the whole run with rows at ss and ff, and fault_speculative
       (sel and selb crossed at the even mux) is aimed at it.
     - Lane: worst realised threshold 0.137, 0.096 and 0.178 of a step from
       its code's at tt, ss and ff, 0 errors in 254 bits at every corner. Disagreements on
       the even and odd phase: 0 and 0 at tt, 20 and 23 at ss, 0 and 0 at ff. At tt and ff the eye without the DFE
       is open at 60 uApp, so the pairs agree on every bit (Section 8).
       decision_timing: 0 errors in 168 bits at ss and ff, setup 36.2 and
       42.2 ps, hold 36.9 and 42.7 ps. fault_speculative: 16 wrong bits at ss
       and at ff, the even bits whose sample lies inside +-h1.
   * - B2
     - The reference was the replica behind an 8 MHz filter, so above 8 MHz
       it followed nothing while the data side followed the supply: 3.3 to
       3.9 V/V at 1.9 GHz and 6.1 to 9.3 V/V at 4.9 GHz from vdd to E+'s
       input pair.
     - serious
     - The filter and Rm are gone. The replica Cherry-Hooper drives the
       reference sides directly, and a 126 fF dummy at the replica pad stands
       in for the photodiode behind its bond wire (front-end design note,
       section 6.5). A supply bench with the project row supply_gain (at most
       1 V/V, design review R14) at every corner, and frontend_noise measured
       at the slicer pair.
     - supply: 0.68, 0.73 and 0.73 V/V at tt, ss and ff (one chain alone
       10.1, 6.2 and 12.3 V/V in scratch runs). frontend_noise at the pair: 1.26, 1.26 and
       1.28 uA rms. A 100 fF dummy that spreads with the corner gave 1.61 V/V
       at ff. Both from ``signoff sim`` on this version, and again in the CI
       run.
   * - B3
     - model_agreement compared the lane's eye with the superposition of
       transistor pulse responses over the lane's bits, so it checked
       superposition and not the model's equations behind ber_estimate.
     - moderate
     - The row's ratio is the model's own budget eye (peak-distortion eye
       with h1 removed, less crosstalk at the bench's phase) at the lane's
       sampling delay over the lane's eye. The superposition ratio is printed
       beside it.
     - Lane: 0.856, 0.855 and 0.917 at tt, ss and ff (superposition 0.863,
       0.864 and 0.925). Met. The review gave the model's budget eye over the lane
       eye as 1.12, 1.04 and 1.17 in the last CI run before this version,
       on the lane without its DFE.
   * - B4
     - slicer_trim bisects 14 codes and interpolates the rest, so trim_step
       sees 7 of the 127 steps; legs 2 and 3 swapped still printed 2.713 mV.
     - serious
     - Each trim DAC's tap at all 128 codes by DC runs of the bank
       (dac_transfer), referred to the threshold through the coupling, with
       the project's rows dac_step (at most 3 mV) and dac_monotonic at every
       corner, and fault_circuit aimed at dac_step. slicer_trim bisects the
       carries 0, 1, 3, 7, 15, 31, 63, 64, 95, 111, 126 and 127, fits the DC
       transfer to them and reads its step at every code, with the project's
       row trim_monotonic. Tests plant a 5 mV step at 47 to 48 between
       bisected codes and swap legs 2 and 3 of an ideal DAC.
     - CI run: dac_step 2.70, 2.56 and 2.83 mV, trim_step 2.80, 2.65 and
       2.95 mV at tt, ss and ff,
       every step rising. The planted step reads 5 mV at code 47 and the
       swapped legs 19 mV with monotonic 0 (make test). fault_circuit is
       caught by dac_step.
   * - B5
     - Three rules for the calibration residual (model nearest code,
       slicer_offset first code that decides 0, RTL nearer of two codes),
       and tt figures for the divider pause, trim step and droop correction
       at every corner.
     - moderate
     - slicer_offset bisects both codes around the flip and keeps the one
       whose threshold lies nearer zero, the lower on a tie, as the RTL
       does, and the model's budget takes the same function. The lane and
       model benches measure the divider pause and the trim step at their
       corner (the divider deck cut to one request, and DC runs of the DACs
       around code 64), and every threshold search measures the slicer
       input capacitance for its droop correction at its corner.
     - CI run: offset after trim 1.35, 1.38 and 1.39 mV at tt, ss and
       ff, against 2.82, 2.62 and 2.76 mV with the first code that decides
       0. Lane: pause 745.8, 745.2 and 746.3 ps, step 2.68, 2.55 and
       2.82 mV against vdd/258 of 2.71, 2.58 and 2.85 mV. Slicer input
       5.75, 6.24 and 5.12 fF. The logic bench's committed slice cases
       (tests/cases/logic) are now written by rxlane/slice_cases.py from
       each corner's own block runs, with that corner's pause (745.8, 745.2
       and 746.3 ps) and trim step, and no longer hold 746 ps and vdd/258
       at every corner.
   * - B6
     - The datasheet said that the sign-off command checks every figure,
       which is not so for the make-target scans, the crossed corners, the
       wire sweep and the logic case table. frontend_noise and the
       divider-reset deck had no known-answer test.
     - moderate
     - Each datasheet section says which figures sign-off holds and which
       come from a recorded run. tests/test_frontend_noise.py runs the
       deck's own noise lines on a resistor (4kT/R), and
       tests/test_divider_reset.py runs the divider-reset deck's own
       measurement on PWL clocks with a planted runt pulse. The latter found
       that a clk_2g stuck high kept the deck's edge walk looping until
       sign-off's time-out, and the walk now stops there.
     - make test: the resistor gives 0.5003 uA rms against 0.5024 uA by
       4kT/R, a 70 ps runt reads 70 ps, a restart one ck cycle late reads
       restart_equal 0. The divider-reset figures at ss are unchanged
       (254.8 ps, 245.1 ps, restart 1).
   * - B7
     - The design review carried figures of earlier runs beside the
       datasheet's.
     - minor
     - Each figure of this section and of the datasheet names its run.
     - Read against the CI run of this version.
   * - B8
     - 254 noise-free PRBS7 bits never show the couplings' droop over long
       runs (about 4 mV at ss and 11 mV at ff over 31 equal bits), and Rm
       matched the Cherry-Hooper's output only at tt.
     - minor
     - Rm is gone with B2. Long-run patterns wait for a PRBS31 mode.
     - Listed in signoff/pending (review_b8_long_runs).
   * - B9
     - Crosstalk rows did not name their measure; offset after trim read as
       the sequencer's residual, which parked slicers' kickback can enlarge.
     - minor
     - Rows name measure and search conditions (datasheet, Sections 3.3 and
       3.4).
     - None: slicer_offset does not run the sequencer's order.

The lane figures made before this version describe the lane without its DFE:
prbs_tt and prbs_corners, lane_45ua, the sensitivity and timing-margin scans,
the lane at doubled wire loads and the lane at the crossed corner of ss with R
and C 15 % low. Each of them has been run again on this version.

8. Rows Left Open
=================

The rows below are still missed after three recorded attempts each. They stay
in signoff/pending with their best figures, and the sign-off run prints them
as unmet.

.. list-table::
   :header-rows: 1
   :widths: 14 26 60

   * - Row
     - Miss
     - Attempts and results
   * - lane_disagreements
     - At tt and ff the two slicers of each phase decide every counted bit
       alike, so the project row (at least one disagreement on each phase)
       is missed there. At ss the odd pair decided every counted bit alike
       in the clean-clone CI run on 385021d, so the row is missed at ss as
       well.
     - Analysis: with h1 removed by speculation, the eye without the DFE is
       h0 less h1 less the other ISI. In the CI run's lane at tt the signal's
       lowest 1 and highest 0 at the sampling instants lie at +31.0 and
       -30.6 mV, outside the speculative thresholds at about +-23 mV, and at
       ff at +42.6 and -43.0 mV against about +-16 mV, so no bit falls between
       them. At ss they lie at +14.2 and -12.2 mV against about +-25 mV, and
       the pairs disagree.

       Attempt 1: The lane at 60 uApp (lane bench, seed 1): 0 and 0
       disagreements at tt and at ff on 127 bits a phase, 20 and 23 at ss
       (clean-clone CI run on 913a004).

       Attempt 2: The lane at 45 uApp (lane_45ua, tt): 0 and 0 on 127 bits a
       phase, with an eye of 79.6 mV (same run).

       On the version with the phase interpolator, the lane on its trained
       phase code gave 0 and 0 at tt and ff and 1 and 0 at ss (clean-clone CI
       run on 385021d), where the run on 106cfee gave 2 and 2 at ss.

       Attempt 3: The sensitivity scan (Section 4.1 of the datasheet), the
       lane at 45, 36 and 30 uApp at tt and ff: 0 at every swing that trains
       (``signoff sim`` on 913a004), against 8 to 14 at ss from 45 down to
       25 uApp in the scan of an earlier version. At the crossed corner of ss with
       R and C 15 % low (h1 20.8 mV) the pair disagreed on 1 even bit and no
       odd bit. The speculative loop deciding bits is held by decision_timing
       at ss and ff instead, whose middle bits lie inside +-h1.

       The records of the three attempts are in runs/lane_disagreements, and
       the row names them as out of reach, so the sign-off run prints it as
       unmet with its figure.
   * - crossed_ss_rc_low_eye
     - ss devices with R and C 15 % low, outside the locked corners: the eye
       at the slicer input is 42.4 mV on transistors, against the eye row's
       60 mV.
     - Attempt 1: The crossed corners run (Section 5): model eye 48.3 mV, BER
       estimate 1e-16.65.

       Attempt 2: The transistor lane at the crossing (``signoff sim
       signoff/rx_lane.toml lane --corner ss --at rscale=0.85 --at
       cscale=0.85``, seed 1, on the sequencer's codes 67, 60, 67 and 62): 0
       errors in 254 bits, eye 40.2 mV and 0.92 UI, model eye 39.6 mV (ratio
       0.98), h1 20.8 mV. The transimpedance falls with about the square of
       the resistor spread, because both stages' gains follow their feedback
       resistors.

       Attempt 3: The model at ss with C 15 % low and R at nominal, as a trim of the
       feedback resistors at test would set it: eye 67.8 mV, BER estimate
       1e-17.0. A resistor trim is not part of the plan, so the miss stays
       open for the next revision of the front end.

       The lane of attempt 2 ran without its DFE (Section 7, B1). Run again on
       this version, started at its codes 67, 60, 67 and 62: 0 errors in 254
       bits, eye 42.4 mV and 0.954 UI, realised thresholds within 0.07 of a
       step of their codes, model budget eye 39.2 mV (ratio 0.926).

9. Cost of the Sign-off Run
===========================

CI must finish within two hours on a machine that may have only two cores, so
the plan's Section 7 holds the whole CI run, tests and faults included, to
10,500 CPU seconds of user and system time, and gives each bench an aim. The
cuts keep every row, corner, seed count, counted bit and planted fault. CI
prints the CPU of the whole run and of each configuration (bash's times,
read before and after each part).

9.1 Cuts for a Two-Core Machine
-------------------------------

The table compares the clean-clone CI run on 239ebc5 with the final
clean-clone CI run of the version before (8b16644), both on eight cores of
the same machine type. The whole run took 5,376 CPU seconds against 13,811,
and 1,186 s of wall against 2,462. The machine ran faster in the later run:
crosstalk and logic, whose code did not change, took 0.60 and 0.70 of their
CPU seconds of the run before. The last column therefore gives the CPU of the
new bench over the old one run one after the other on one machine, where that
was done.

.. list-table::
   :header-rows: 1
   :widths: 14 44 28 14

   * - Bench
     - Change
     - CPU s, three corners: before, now (CI)
     - Same machine
   * - slicer_offset
     - Each seed runs its code-64 search and one run with every slicer at
       the code that the DAC's DC transfer predicts it keeps, and a third
       run only where the two codes of a pair lie within 0.4 mV of a tie.
       At tt and ff the four trim DACs are replaced in the transient by two
       resistors each, sized from the full bank's operating point to give
       the same tap and output resistance. The taps start within 0.8 uV of
       the full bank's, and a search moved by 0.2 uV at most. At ss the full
       bank stays (signoff/pending, review_offset_search_order).
     - 2,155, 795 (aim 800)
     - 0.79, then 0.74 at tt
   * - slicer_trim
     - The twelve searches run in one ngspice process, each slicer in a run
       of its own after a reset, so its tests fall within 1 ns of the level
       step (design notes of the slicer bank, Section 5.8).
     - 896, 339 (aim 450)
     - 1.0 at tt; the CI run before ran four searches side by side
   * - dac_transfer
     - The bank is solved once, at code 64, and every other code is a point
       of its DC copy (ladder, DACs, coupling resistors and slicers with the
       clocks low) started from that solution, with the bank's own mismatch
       draws. The copy's code-64 point must match the bank within 1 uV.
     - 268, 37 (aim 100)
     - 0.21
   * - model, lane, lane_45ua
     - One aggressor window a pulse run, because the package couples both
       aggressor pads alike. The lane benches stop the slice run once its
       clock phase is read, and the divider pause runs one request. The
       lane transient stops 1.1 ns after its last bit instead of 2.4 ns,
       0.57 ns after the last word that it compares at ss.
     - model 421, 209 (aim 300); lane 1,567, 818 (aim 2,400); lane_45ua
       520, 273 (aim 450)
     - model 0.85; lane 0.83
   * - decision_timing
     - The offset ramp runs only the stretches from 10 to 70 mV either side
       of zero, on the same grid, in a deck without the decision path.
     - 505, 231 (aim 450)
     - 0.56
   * - divider_reset
     - 2 ps step, requests 3.065 ns apart instead of 4.065 ns, each at the
       same offset in the clk_2g period.
     - about 480, 185 of one thread (aim 400)
     - 0.54
   * - flow
     - Every step runs on one thread, detailed routing included since the
       phase search (FLOW_CORES=2 gives it two), because a second route
       thread cost CPU on the larger block. Detailed routing makes its
       first pass in workers of 14 gcells, now charging for markers and
       fixed shapes so that 603 markers are left instead of 950, and then
       reroutes only the nets at a marker. No IR-drop analysis and no images
       in the final report. The CI run on 239ebc5 routed on two threads
       without the marker charge. With the phase search (768 flip-flops)
       the flow took 775.5 CPU s against 962.3 s on the settings before, of
       which detailed routing took 540 s, in a ``signoff sim`` run on this
       machine (not CI), with setup slack +0.067 and +0.189 ns, hold slack
       +0.058 and +0.013 ns at the slow and fast corners and 0 violations.
     - 1,180, 526 (aim 800)
     - 0.67, then 0.81 after the phase search
   * - faults
     - fault_layout leaves out the hold repair after the clock tree on the
       die of normal size (Section 10). The other faults rerun the cheaper
       benches above.
     - 4,460, 1,084 (aim 1,850)
     - fault_layout 3,152 to 527 in CI

Every other bench, the tests (613 in 65 CPU seconds with the set-up) and the
slicer configuration on IHP SG13G2 (542 CPU seconds with its layout) are
unchanged. On the same machine the run therefore took about 0.6 of the CPU of
the run before. On a machine that runs the benches of the run before at the
23,900 CPU seconds that the plan counts, the whole run would take about
14,000, so the margin against 10,500 holds only on a machine as fast as this
one.

Every figure that a changed bench prints equals the run before within its
resolution, apart from the following:

- slicer_offset after trim: 1.3438, 1.3450 and 1.4227 mV at tt, ss and ff
  against 1.3535, 1.3785 and 1.3940. The kept code's threshold is now
  bisected with the other three slicers at their own kept codes, as in a
  trimmed bank, where the bench before used whichever codes their pairs
  needed in that run. Where the other codes were the same, the thresholds
  agreed within 0.04 mV. The offset before trim moved by 0.2 uV.
- slicer_trim: ff range 175.97 mV against 176.15 mV and largest steps 0.001
  to 0.003 mV higher. The held-level deck's droop term raises the data node
  while a level is held, and a threshold follows that node, so thresholds
  read late in a run read high (signoff/pending, review_held_level_droop).
  The bench before tested up to 8.5 ns into each run and this one within
  1 ns of the level step.
- flow: setup slack at the slow corner +0.040 ns against +0.046 ns, hold at
  the fast corner +0.016 ns against +0.017 ns, from a different detailed
  route of the same placed and global-routed block.
- divider_reset: the shortest high at ff 253.6 ps against 253.7 ps and the
  restart phase up to 0.27 ps later, from the 2 ps step.
- model: crosstalk up to 0.009 mV and the BER estimate up to 0.004 decades,
  from the one aggressor window.

The whole sign-off, which Section 8 held open, took 1,126 s of wall on eight
cores against the 30 minutes aimed at, and is met. slicer_offset, which four
attempts had left at 561 to 1001 CPU seconds a corner, took 795 s for the
three corners in this run against the plan's 800, and 837 s in the
clean-clone CI run on d947343, which differs only in its documents, so it
stays open (bench_cpu_slicer_offset in signoff/pending, attempts 5 and 6 being
the two rounds of the table above). The whole CI run took 5,356 CPU seconds in
that second run, and it is listed open for a machine slower than this one
(ci_cpu_slow_machine), with the figures above.

In the clean-clone CI run on 385021d, with the phase interpolator, the
whole run used 9,929 CPU seconds in 2,539 s of wall on eight cores: 79 s for
the set-up and the 799 tests, 673 s for the slicer's configuration and 9,176
s for the lane's. The clean-clone CI run on 106cfee, whose code differs only
in the reset value of H1_START, used 8,663 CPU seconds in 2,247 s of wall.
The machine's speed moved between the two runs, because benches whose code
is the same in both took up to 14 % more CPU in the second (crosstalk 200 s
against 175 s). The run on 385021d misses the 6,276 CPU seconds allowed for
this round, the 5,976 of the clean-clone CI run on d49a493 plus 300
(signoff/pending, ci_cpu_phase_round). The new phase_interp bench, its fault
and the walk add 1,230 s. The lane, lane_45ua and the model with its fault
add 1,415 s, of which the phase table is 43 to 55 s a run. The flow of the
larger logic and the layout fault add 671 s, and the logic bench and its
fault 237 s. Part of each increase is the slower machine. The logic bench
alone took 236 CPU seconds against its aim of 200 s (194 s on 106cfee), and
stands in signoff/pending (bench_cpu_logic). The bench
CPU of both runs is tabled in the datasheet, Section 8.

The phase_interp bench takes about 180 CPU seconds a corner, against the
plan's 200 s for all three, and its planted fault reruns it at three corners.
Running every transient under KLU and saving only the vectors that the bench
writes cut 6 to 11 % with every figure unchanged. Each code is still held for
four periods and read 3.5 periods after its change, which placed every step
within 0.051 ps of a sweep holding each code for 24 periods at ss and ff.
Shorter holds and looser steps moved the figures. Two-period holds moved the
step across a quadrant change by 0.14 ps at ss, and three-period holds read
clock edges of alternate parity and moved steps by up to 0.12 ps at ff. Step
caps of 3 ps, and of 4 ps with trtol=1, moved steps by 0.33 and 0.40 ps at
ff. A further cut must therefore come from the simulated circuit or from the
number of corners.

The cuts of the earlier rounds are kept below for their figures.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Bench
     - Change
     - Result
   * - flow
     - A free site beside every cell in placement, so that pin access
       between abutting cells stops costing the routers 40 s each. The
       global router is given a sixth of M2 and a quarter of M3, so that
       long wires go up to M4 and M5. Timing is repaired once, after the
       clock tree, within 100 iterations of the repair, and not again after
       global routing, whose estimate read the worst path 95 ps slower than
       the extracted routing. The stage reports are left out, and the
       detailed router may take up to 10 iterations.
     - A trial of the flow before: 877 s of wall and 2322 CPU seconds on
       four cores, beside other work. CI: 600 s and 1216 CPU seconds, setup
       slack +0.056 and +0.191 ns, hold slack +0.031 and +0.012 ns at the
       slow and fast corners, 0 violations. Detailed route took 319 s of the
       600.
   * - slicer_offset
     - Three runs a seed with aimed searches read from the stored waveform,
       one clock period before the first test, and the sequencer's calibration rule
       (Section 8, attempt 4).
     - CI: 589, 746 and 882 CPU seconds against 779, 859 and 1254 in the
       CI run before.
   * - slicer_trim
     - Twelve carries bisected with predictions from the DC transfer, and
       every code from the DC runs.
     - CI: 191, 228 and 477 CPU seconds against 335, 345 and 439.
   * - lane
     - The PRBS7 transient runs on KLU. The lane at tt gave the same
       figures as on the sparse solver. The lane now also runs the divider
       deck cut to one request (about 38 CPU seconds) and DC runs of the
       DACs around code 64 (about 1 s) for the corner's pause and step.
     - CI: 590, 558 and 583 CPU seconds at tt, ss and ff, beside flow
       trials, against 482, 465 and 494.
   * - faults
     - fault_circuit is aimed at dac_step, whose bench runs DC points in
       minutes, instead of trim_step, whose bench bisects thresholds.
       fault_layout is planted (Section 10).
     - CI: fault_circuit ended 5.5 minutes into the fault phase, where it
       took 12.8 minutes before.

10. The Layout Fault
====================

The planted slip leaves the hold pass out of the timing repair after the
clock tree and narrows that repair to setup (tests/faults/fault_layout.patch),
on the die of normal size. The block then gets no hold buffer. The host
launches the register port and the reset release from the clk_500 pin, ahead
of the root buffer and the tree, so these paths arrive before their
registers' clock edges. In the clean-clone CI run on 913a004 the faulted flow
was caught by hold_slow at -0.157 ns (hold_fast -0.088 ns, setup and route
violations met) and took 666 CPU s, against 669 s for the flow. The worst
paths are the reset release into the clk_500 reset synchroniser and the
register port's write data (reg_wdata[20] at -117 ps at the slow corner), read
from the routed block's timing reports.

The fault before this one was a floorplan sized for the pads, 4 % core
utilisation and a placement density of 0.06, caught by setup_slow at
-0.075 ns in the final clean-clone CI run of the version before. Its detailed
route over a core ten times too large took 3,152 CPU s, more than twice the
flow itself, which is why it was replaced. The slips that were tried on the
normal die before it (a core margin of 100 um, no core margin, an aspect ratio
of 10, 3 um pins, every pin within 15 um of one edge, signal routing on M1 to
M7) met every row, because the block's long wires on M4 and M5 leave slack on
every path. A lowest routing layer of M3 or a highest of M4 stops the flow
with an error, which is no catch.

The flow settings of Section 9 came from these trials, each a whole flow run
or a rerun of its later steps, on four cores beside other work (slacks in ns
at the slow corner, every run with 0 route violations):

==================================================  ===============  ========
Trial                                               Wall / CPU s     Setup
==================================================  ===============  ========
Flow before                                         877 / 2322       +0.080
No global-route repair, M2 0.7 M3 0.6, density 0.5  709 / 1787       +0.045
Density 0.6, a site beside each cell, no reports    578 / 1455       +0.057
M2 0.85 M3 0.75, at most 10 route iterations        510 / 1220       +0.056
Utilisation 55 %, density 0.70                      516 / 1230       +0.067
Final settings, first run                           586 / 1230       +0.056
Final settings, second run                          563 / 1386       +0.056
Final settings on two cores                         735 / 1216       +0.056
==================================================  ===============  ========

The later cuts for a two-core machine (Section 9.1) are in the design notes
of the lane logic, Section 5.


11. The Slicer Drawn on IHP SG13G2
==================================

The plan review's findings R15 and R16 concern the slicer drawn on IHP
SG13G2, which is now built. The table gives the fix in the design and the run
that covers each, from the slicer configuration's sign-off run in the
clean-clone CI run on 239ebc5, on the slicer's extracted netlist with
the schematic trim.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 40

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R15
     - With an emitter follower in front of the input pair, the stack at
       2.375 V and 85 C left -0.22 V for the tail, and no corner covered
       2.375 V at 0 C.
     - serious
     - The inputs are AC coupled and biased one ladder unit (about 0.17 V)
       below vcc, followers drive only the outputs, and the locked corners
       hold ss_cold.
     - decision bench at tt, ss, ss_cold and ff: the least voltage across a
       tail resistor while deciding is 0.38, 0.41, 0.35 and 0.37 V, and a
       5 mV input decides in 19.3, 26.5, 23.1 and 14.7 ps against 30 ps.
   * - R16
     - A current steered into the latch's loads follows 2 V_T atanh(x), with
       steps from 0.96 mV to 22 mV.
     - moderate
     - The trim is a level on the data side: a 7-bit binary-weighted resistor
       DAC between vcc and the ladder's lo tap biases the data input through
       its coupling, and the reference input sits at the mid tap.
     - trim bench at every corner, all 128 codes: monotonic, largest step
       2.70, 2.53, 2.54 and 2.87 mV against 3 mV, smaller end of the range
       167.4, 157.0, 158.2 and 178.0 mV against 150 mV.

The six rows of the configuration are met, but the sign-off command fails a
row while a cell of its bench has no layout, and trim_sg is a schematic leaf.
They stand in signoff/pending with their worst figures, and the run ends with
SIGNOFF OPEN. The design failures met on the way are in the design notes of
the slicer drawn on IHP SG13G2, each with its cause and fix.


12. Findings of the Phase Review
================================

The change of plan that gave each lane its own sampling phase, drew the
SG13G2 bank and added four lanes on one clock was reviewed twice by reading
and arithmetic (R18 to R25, then R26 to R30 on the interpolator that replaced
the delay line). The table gives each failing case, the fix in the design and
the run that covers it. Figures come from the clean-clone CI run on 385021d
(schematic, seed 1) unless the row says otherwise. The SG13G2 bank, the clock spine and the four-lane assembly
are built by later work, so the findings or halves of findings that concern
them are listed as open.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 40

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R18
     - A 7-bit delay line of 1.5 UI at ff, with a 0.6 UI eye whose opening
       edge lies 2 ps after code 0, leaves both copies of the eye touching
       an end of the range, so the coarse scan's widest run that touches
       neither is empty. 11 % of bench phases then failed at ff with the eye
       open, 41 % for the worst of four lanes and 24 % with the capacitor
       spread.
     - serious
     - A phase interpolator on the circle of one clock period, which has no
       ends. The scan probes every fourth code once round the circle and
       searches the widest clean run over two turns, so a run through its
       first probe stays whole.
     - Logic bench: bench phases 48 codes later at tt, 24 and 104 at ss, 56
       at ff, the eye's edge at code 0, a loss of lock in the scan and a
       large h1 at ss all trained, and a case with no clean probe ended with
       fail code 10. Lane at every corner on bench clocks with one fixed
       edge (CLOCK_DELAY = 0 s): 0 errors in 254 bits, trained codes 39, 30
       and 46, slicer clock 0.019, 0.030 and 0.029 UI from the eye centre
       (lane_phase, 0.1 UI). Met.
   * - R19
     - At the 63 to 64 carry a binary array switches its whole capacitance,
       and skewed bits can show code 0 or 127 for an instant. At ss one
       clock period shrinks to 37 ps and the dividers, which also clock the
       sequencer, slip.
     - serious
     - Thermometer legs within each quadrant, and a quadrant's sign that
       changes only where that group's weight is zero.
     - phase_walk at ss (dividers running, each quadrant change crossed four
       times): 0 divider edges lost and 0 gained (walk_lost_edges,
       walk_extra_edges), shortest clk_2g high and low 254.25 and 242.74 ps,
       shortest ck high and low 62.06 and 59.78 ps. The walk steps 1.25 ns
       apart, not the logic's 32 ns, which stands open in signoff/pending
       (review_walk_spacing).
   * - R20
     - A delay line of 0.3 ps/mV turns 10 mV of supply ripple into 3 ps peak
       to peak, and the four-lane supply network (0.2 nH a rail, 200 pF, a Q
       of 7 at 563 MHz) peaks among PRBS7's lines, so supply jitter used the
       whole 1 ps budget.
     - serious
     - The interpolator's short path, held by the phase_supply row at
       0.1 ps/mV (0.05 planned), a supply term in the model's jitter, and a
       supply network damped below a Q of 1 in the four-lane version.
     - phase_interp, codes beside each quadrant change 10 mV above and below
       the supply: 0.027, 0.048 and 0.015 ps/mV at tt, ss and ff. The model
       adds 0.027, 0.048 and 0.015 ps rms (1 mV rms of supply noise) to its
       1 ps rms, and ber_estimate is met at every corner (1e-13.7 at ss).
       The four-lane ripple is open.
   * - R21
     - A quarter step against 2 uA of base current needs 0.3 kOhm of bias
       impedance, so a bias resistor ten times smaller still moved the
       SG13G2 bank's threshold by 14 mV, and a buffered DAC level leaves the
       base current in the resistor. The range needs 159 mV at each end for
       150 mV and offsets of 80 slicers at 3 mV sigma.
     - serious
     - The base current kept off the bias node, and the range sized for the
       offsets.
     - Open: the SG13G2 bank is built by later work.
   * - R22
     - The plan's CPU sums were wrong (181.5 and 226.5 CPU minutes, not 150
       and 195), a four-lane transient of 300 bits a lane takes 40 minutes
       on one thread, and the undamped supply network needs about 13 ns to
       settle, while the sign-off must finish within two hours on two cores.
     - serious
     - The sign-off's CPU counted from measured figures and brought under
       10,000 CPU seconds before the four lanes join, and the four-lane run
       counting one PRBS7 period a lane at tt.
     - Open: the four-lane run is built by later work. The whole CI run
       used 9,929 CPU seconds (8,663 on 106cfee, on a faster machine),
       within the 10,500 but above the 6,276 of the clean-clone CI run on
       d49a493 plus 300 (Section 9.1, signoff/pending ci_cpu_phase_round).
   * - R23
     - The spine's wire alone costs 3.5 to 6.9 mW for both phases over three
       pitches against 2 mW, and its taps deliver near-sinusoids (a 250 um
       section passes 0.64 of the fundamental at tt).
     - moderate
     - 6 mW planned for the spine, about 0.47 pJ/bit a lane against the
       0.6 row, and a polyphase filter that takes sinusoids as they come.
     - Open: the spine is built by later work. The lane's filter takes its
       input through 12-fin buffers, and the interpolator takes the filter's
       near-sinusoids as they come.
   * - R24
     - A fine window of 8 codes each side lies inside a half-eye of at least
       15.6 ps, so every probe was clean and the coarse centre stood with
       two codes of error.
     - moderate
     - The fine search walks outward from the coarse centre to the first
       probe with errors on each side, up to 32 codes, and sets the
       midpoint. FINE_EDGES holds both edges.
     - Logic bench (clean-clone CI run on 385021d): every bring-up checks
       FINE_EDGES, and fine_timeout ends with fail code 12. Five cases miss
       the aim of 2 codes from the model's eye centre and are printed as
       listed misses, long_steps at tt by 3.0 codes and four at ss
       (phase_ss_24 5.5, bringup_ss 3.0, phase_ss_104 3.5, large_h1_ss 8.0). In the lane the codes place the
       slicer clock within 0.030 UI of the eye centre.
   * - R25
     - 40 mA through 0.2 Ohm drops 8 mV, which moves a delay line by two
       codes, while the only row compared the model with itself.
     - moderate
     - The interpolator's short path, and each lane's trained sampling
       instant compared with the centre of the eye measured in the same run
       at that lane's slicer input.
     - lane_phase, one lane: 0.019, 0.030 and 0.029 UI at tt, ss and ff
       against 0.1 UI, and 0.034 UI at 45 uApp. Met. The four-lane half is
       open and built by later work.
   * - R26
     - A binary code decoded inside the interpolator toggles more than one
       bit on 64 of the 128 steps, and all seven on 127 to 0 and 63 to 64,
       so old and new bits mixed can show a code half a period away and cut
       a clock period short, as in R19.
     - serious
     - The logic registers 32 leg lines and two sign lines, each from a
       flip-flop, and a step changes one leg line. The four steps into codes
       32, 64, 96 and 0 also change the sign of the group whose weight is
       zero there, so either order of the two lines shows a phase within one
       code of the old or the new one. The flow constrains the lines as it
       does the trim codes.
     - phase_walk at ss with the leg line and the sign line 30 ps apart in
       both orders at every quadrant change: 0 edges lost and 0 gained. The
       logic bench's driver checks that the lines form a valid code and that
       the code moves by single steps in every case, and tests of the
       decoder check every code's lines. Met.
   * - R27
     - With rail-to-rail edges of 7.4 ps at the legs at ff, an output time
       constant of 20 to 30 ps at tt leaves the largest step at 2.6 to 3.5 ps
       against 1.95 ps, and slowing the output to about 62 ps at ss leaves
       0.17 V of swing and about 0.13 ps/mV against 0.1.
     - serious
     - A current-mode interpolator with 2 kOhm resistor loads takes the
       filter's near-sinusoids as they come, and a limiter restores the
       edges after it.
     - phase_interp: largest step 1.297, 1.377 and 1.557 ps at tt, ss and ff
       (phase_step, 1.95 ps), monotonic at every corner, supply 0.048 ps/mV
       at ss. The mixing nodes swing 0.094 V peak to peak at ss (scratch
       runs of the leaves), below the 0.3 V of the plan's example, and their
       noise was not simulated.
   * - R28
     - On the plan's first power figure one lane with its interpolator is
       7.5 mW and a lane of four with the spine's share 9.0 mW, and the
       one-lane bench's source would drive the filter from outside vdd.
     - moderate
     - The figures taken from the measured lane, and a buffer in the lane
       drives the filter from vdd.
     - Filter and interpolator 0.49, 0.35 and 0.67 mW at tt, ss and ff from
       vdd (model bench, 1.0 mW planned at tt), slice 5.50 mW at tt, lane
       energy 0.345 pJ/bit at tt against 0.6 (0.314 before). The spine's
       share is open.
   * - R29
     - The CPU aims added to 11,500 and 13,500, not 10,000 and 12,500, the
       13 ns run-in belonged to the undamped supply network, and about
       1 Ohm of damping still leaves a Q of 1.18.
     - moderate
     - Aims that add to 10,450 and 12,450 with the tests, at least
       1.25 Ohm of damping, a 3 ns run-in, and every interpolator code in
       one transient.
     - phase_interp runs all 128 codes in one transient a corner, 174, 174
       and 188 CPU seconds against 200 for three corners, because each code
       is held four periods while the limiters' self-bias settles
       (signoff/pending, bench_cpu_phase_interp). The four-lane half is
       open.
   * - R30
     - The filter loads the spine's outer taps to about 0.3 of the
       fundamental, so the limiters see 60 to 91 mV at ss, their offsets
       give 1.0 to 1.8 ps of skew sigma, and a tap skew of 3 ps becomes
       3.35 ps.
     - moderate
     - 1 ps of skew at the tap and 2 ps (three sigma) in the lane,
       self-biased AC-coupled limiters, and the filters' load counted in the
       spine's amplitude and power.
     - The limiters' first inverters are AC coupled and biased at their own
       trip points. phase_interp skew 0.615, 0.839 and 0.776 ps at tt, ss
       and ff (phase_skew, 3 ps) on the bench's clocks, and 0.68 to 1.36 ps
       for seeds 2 and 3 at ss and ff in scratch runs of the leaves. The
       spine half is open.
