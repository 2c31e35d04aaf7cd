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
     - ``make r1`` (rxlane/r1_decision_timing.py): slicers, SR latches,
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
     - ``make r2`` (rxlane/trim_sweep.py): one slicer over all 128 codes,
       wired as in the lane, at tt. Missed: the largest step between adjacent codes is 3.73 mV (code 121 to 122) against the specification's 3 mV, and the smallest 2.19 mV. The ends are +177.4 mV at code 127 and -171.2 mV at code 0, so the range is 171.2 mV. The taps themselves step by 2.78 to 2.80 mV. The slicer's own threshold against its reference input moves from +7.0 mV at code 0 to -0.9 mV near code 119 and +2.0 mV at code 127 as the common mode follows the tap, and adjacent steps scatter by about 0.5 mV around 2.8 mV, the resolution of the ramp windows. ss and ff were not run. The trim_step and trim_range rows stay pending until the slicer_trim bench exists.
   * - R3
     - div_rst froze the dividers, which stopped clk_2g and with it the
       logic that had to release the reset.
     - serious
     - div_rst is a request. A synchroniser of dff cells on ck holds the
       dividers for a fixed count of ck cycles and releases them on a ck
       edge.
     - ``make r3`` (benches/r3_divider_reset.sp): the clocking assembly with
       eight requests 65 ps apart over one clk_2g period, at tt, ss and ff. clk_2g restarted in the same ck cycle and phase after every request (46.4 ps after the ck edge at tt, 64.7 ps at ss, 35.3 ps at ff), after a pause of 746 ps. The deck is not yet a sign-off bench (listed in signoff/pending). The
       logic bench case in which clk_2g stops is not built yet (listed in
       signoff/pending).
   * - R4
     - The BER row fixes noise at 1.5 uA rms input-referred, so a 70 mV ss
       eye at 3.3 kOhm gives Q = 6.4.
     - serious
     - The eye is budgeted input-referred, at least 26 uA (0.43 of 60 uApp)
       at ss.
     - Not run yet: the model does not exist. The lane prints the eye in mV
       and the front end's transimpedance is known from R5, so the input
       referred eye can be formed once the ss lane runs.
   * - R5
     - The front end had no closed budget at the slow corner.
     - serious as raised, partly confirmed
     - The front end is sized from the kit's unit inverter (Z_TIA 0.6 to
       0.9 kOhm, Cherry-Hooper gain 4 to 5).
     - ``make r5 CORNER=ss`` (benches/r5_frontend_ac.sp) with the
       photodiode, bond wire and pad: 3.47 kOhm and 9.32 GHz at tt, 2.79 kOhm and 5.66 GHz (0.35 of the bit rate) at ss, 3.63 kOhm and 14.4 GHz at ff. The TIA alone gives 0.79 kOhm at tt. The ff transimpedance lies above the planned band of 2.5 to 3.5 kOhm. The model's h-1, h0, h1 and
       h2 at ss are not run yet.
   * - R6
     - Slicer offset ate the trim range at ss.
     - serious
     - Input devices sized for about 5 mV offset sigma, step vdd/250, range
       budget of 63 ss steps less the worst offset.
     - Partly run. The lane bench's four offsets at code 64 are at most 1.3 mV at tt, 2.0 mV at ss and 0.8 mV at ff (seed 1 only), and the R2 run gives a range of 171.2 mV at tt. The slicer_trim and slicer_offset sign-off
       benches are not built yet.
   * - R7
     - The link-energy sweep's minimum sits on the sweep's edge.
     - moderate
     - The width is the least link energy among widths that meet the ss eye
       and BER rows, and the model says when it lies on the edge.
     - Not run yet: the model does not exist.
   * - R8
     - The CPU plan did not add up.
     - moderate
     - signoff runs benches side by side on the 8 cores.
     - .ci/run prints the wall time of the sign-off run and each bench's
       CPU seconds (cpu_s). A whole sign-off run of this version took 1058 s
       on 8 cores, and the lane bench 951 to 1055 CPU seconds a corner.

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
     - ``make r3``: the shortest clk_2g high phase around the eight requests was 254.2 ps at tt, 254.8 ps at ss and 253.7 ps at ff, and the shortest low phase 245.1 ps or more, so no runt pulse was seen. Rows that hold both at 225 ps or more wait for the deck to become a sign-off bench (listed in signoff/pending).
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
     - Not built yet: the model does not exist. The rule is listed in
       signoff/pending.
   * - S4
     - The timing of d[7:0] against clk_2g was undefined, and no row checked
       the handover to the routed logic.
     - d[7:0] changes just after the falling edge of clk_2g, so the logic
       samples it on the rising edge.
     - benches/demux_tran.sp, 280 PRBS7 bits at each corner with no error: d[7:0] changes 9.6 to 17.4 ps after the falling edge of clk_2g at tt, 11.8 to 24.7 ps at ss and 8.2 to 13.4 ps at ff. The logic flow, which must take
       these as its input delays, is not built yet (listed in
       signoff/pending).
