.. -----------------------------------------------------------------------------
.. lane.rst
.. Lane bench design notes
.. -----------------------------------------------------------------------------

==========
Lane Bench
==========

1. Design
=========

The lane bench (rxlane/lane.py) runs at one corner, from the sign-off header
and cell netlist when signoff starts it and from its own copies otherwise. The
same script serves the model bench (``--model``), which stops after the
model's block runs, budget and width sweep. Both place the slicer bank first
in every deck, so that every run draws the same mismatch.

The table below lists the runs of the lane bench.

======================  ========================================================
Run                     Purpose
======================  ========================================================
model block runs        unit inverter, front-end AC and noise, pulse and
                        aggressor responses at E+'s slicer input, each slicer's
                        threshold at code 64 by bisection, and the whole slice
                        with its clocks running for its power and clock phase
analog operating point  channel, front end and slicer bank with the clocks held
                        low, solved alone to start the transient (section 3.1)
PRBS7 run               300 bits (46 warm-up, 254 counted) through the channel
                        with both aggressors switching, codes and clock phase
                        as derived
======================  ========================================================

Each trim code is 64 plus the rounded ratio of (target less threshold at code
64) to the nominal step vdd/258, the target being +h1 for E+ and O+ and -h1 for
E- and O-, and a higher code giving a higher threshold. The eye centre is taken
as 0, because both slicer inputs are AC coupled and PRBS7 is balanced. The even
slicers' clock edge is placed at the sampling delay of each even bit, from the
clock path's phase measured in the slice run. The logic's view of d[7:0] is
taken at each rising crossing of clk_2g, and the latency against the sent bits
is searched, not assumed.

2. Figures
==========

The bench prints the figures below, in the units of the specification's rows.

================  ==================================================================
Figure            Meaning
================  ==================================================================
errors, bits      bit errors over the bits compared after the warm-up
eye_mv, eye_ui    inner eye at E+'s input pair with h1 removed, height and width
eye_delay_ps      delay of the eye's best sample after the optical bit's start
energy_pj         supply energy of the slice over the counted bits, per bit
model_eye_mv      the model's eye on the same bits and aggressor patterns, read
                  at eye_delay_ps
eye_ratio         model_eye_mv over eye_mv
h1_mv             h1 of the pulse response at the sampling delay
code_*            trim codes used, offset_* the measured code-64 thresholds
                  (magnitude)
cpu_s             CPU seconds of the bench and its simulations
================  ==================================================================

3. Application Notes
====================

3.1 Operating point of the whole slice
--------------------------------------

Symptom: ngspice's operating point of the whole slice failed in dynamic and
true gmin stepping and in source stepping ("Transient op failed, timestep too
small"). A plain op converged once with a 1 TOhm node shunt and failed again
after the clocking and slicer cells changed.

Cause: the slice holds many latches, and slicers held in evaluation with equal
inputs sit at a metastable point, which the stepping methods do not leave.

Fix: the channel, front end and slicer bank are solved alone with the clocks
held low, and each transient starts from that solution with ``uic``. Their
instance order matches the slice's, so the mismatch draws are the same. Logic
nodes start at 0 V and settle within the 0.6 ns lead-in while div_rst holds the
dividers. The long time constants (Cs against Rs, the reference filter) start
settled, which a start from 0 V would not give.

3.2 Both clocks low at time zero
--------------------------------

Symptom: with ckb delayed by one UI, both clock inputs sat low at time zero and
the operating point failed.

Cause: clk_buf's cross-coupled inverters hold its outputs 180 degrees apart and
fight when both inputs are equal.

Fix: ckb is the complement of ck from time zero (a pulse from vdd to 0 with
ck's delay).

3.3 Main cursor past one UI
---------------------------

Symptom: the first sampling search looked for the main cursor within one UI
of the optical bit's start, which the channel alone already exceeds (72 ps).

Fix: the search spans eight UI after the bit's start.

3.4 Eye taken against the mid tap
---------------------------------

Symptom: once each slicer had its own data-side coupling, the eye probe of the
first lane (the shared data node against the ladder's mid tap) no longer
showed what a slicer compares.

Fix: the eye is taken on E+'s own pair, its data side less its reference side,
and the model's responses are measured at the same two nodes.

3.5 Eye width with a per-delay h1
---------------------------------

Symptom: the first lane run at tt reported an eye width of 1.0 UI, the cap of
the measurement.

Cause: h1 was fitted anew at every delay, so near the bit edges the fit took
out ISI that a DFE with one fixed tap cannot.

Fix: the width is now taken with h1 held at its value at the best delay.
