.. -----------------------------------------------------------------------------
.. slicer_sg13g2.rst
.. Slicer drawn on IHP SG13G2: design notes
.. -----------------------------------------------------------------------------

===============================
Slicer Drawn on IHP SG13G2
===============================

1. Design
=========

The slicer is an HBT master-slave CML latch from its own supply vcc (2.5 V).
The master tracks the input while ck is high and regenerates while ckb is
high. The slave tracks the master while ckb is high and holds while ck is
high, so a decision taken at a ck fall stands at the outputs for a whole
period. Emitter followers drive the outputs and nothing else. The inputs are
the master's track pair bases, AC coupled and biased by trim_sg one ladder
unit below vcc, so no follower drop stands in the stack. All devices are the
kit's: npn13G2 with one emitter, rppd resistors in the latch, rppd and rhigh
resistors, MIM capacitors, thick-oxide switches and thin-oxide inverters in
the trim.

1.1 Latch
---------

Each latch has a resistor tail under its clock pair. The clocks are CML at
1.05 and 1.45 V, so the tail carries some 1.7 mA at tt and the swing is set by
a resistor ratio and a base-emitter drop, not by vcc. Single-emitter devices
run near the kit's peak fT. Doubled emitters in the pairs were 8 ps slower at
ss on the schematic, and doubled clock devices gained nothing.

================  ======================  =====================================
Device            Size                    Reason
================  ======================  =====================================
XQm*, XQs*        npn13G2, Nx = 1         about 0.85 mA each while steered
XRmt, XRst        rppd 1 x 0.9 um         tail, some 1.7 mA at tt
XRmlp, XRmln      rppd 1 x 0.65 um        master load, about 0.4 V of swing
XRslp, XRsln      rppd 1 x 0.9 um         slave load, about 0.5 V of swing
XQfp, XQfn        npn13G2, Nx = 1         output followers
XRfp, XRfn        rppd 1 x 5 um           follower pull-downs
XQdmp .. XQdsn    npn13G2, Nx = 1         kickback dummies, emitter on base
================  ======================  =====================================

1.2 Trim
--------

Each input is coupled through a 600 fF MIM capacitor and biased through
20 kOhm. The reference input sits at the ladder's mid tap, one unit below vcc.
The data input sits at the output of a 7-bit binary-weighted resistor DAC
whose legs switch between vcc and the lo tap, two units below vcc, so a higher
code gives a lower data bias and a higher threshold. The ladder is two 411 Ohm
units over a 5.3 kOhm resistor and draws 0.4 mA. The DAC's output resistance
of 50 kOhm loads the lo tap by about 1 %. The code bits arrive at vdd and are
shifted to vcc by ratioed stages of thick-oxide devices.

2. Design Failures
==================

2.1 Memory of the last decision
-------------------------------

The first latch had no kickback dummies. When the slave's track pair turned
on at the ck fall, its collectors moved some 200 mV towards the middle and
pushed the master's nodes through the pair's base-collector junctions, 20 mV
towards the last decision, just as the master began to regenerate. With 5 mV
of input the master had tracked 18 mV of the right sign and then regenerated
to the wrong one (tt, ideal inputs). Cause: the slave's base-collector
charge. Fix: a dummy npn13G2 from each master node to the slave collector of
the other side, emitter on base, whose junction cancels the charge; the same
pair of dummies from the inputs to the master's collectors keeps the last
decision off the coupled inputs. With the dummies the alternating 5 mV input
decided right at every corner.

2.2 A trim transfer read with the clocks tracking
-------------------------------------------------

The first DC reading of the trim held the clocks in the track phase and gave
a third of the expected range. Cause: the track pair draws a base current of
some 2 uA through the 70 kOhm of the bias path, and a bias difference steers
that current, which works back against the difference. While the slicer
decides, its pair is balanced at the threshold, so the decision does not see
this. Fix: the trim bench reads the transfer with both clocks off and refers
it to the input with thresholds found by decisions at codes 0, 64 and 127. A
threshold held for long against data much smaller than it would still be
pulled in by this current.

2.3 No operating point with the clocks at their mean
----------------------------------------------------

At ss and 85 C ngspice found no operating point with both clocks at their
mean, after the kit's self-heating HBT model received NaN in its temperature
limit. At one mismatch sample at tt, an operating point at code 63 failed
with the first, cross-coupled code level shifters. Fix: every bench solves
its operating point with both clocks off and resets the circuit before each
analysis, and the level shifters are ratioed stages with one state. With the clocks off at the operating point, the
inputs start without the pair's average base current, some 80 mV above where
a slicer running for longer than the 40 ns bias time constant holds them. At
tt on the schematic that lower level decided 0.9 ps later.

2.4 Extraction
--------------

The drawn slicer decides 5.6 ps later than its schematic at ss (26.5 ps
against 20.8 ps). The master's collector nets carry some 10 fF of wiring each.
A first floorplan ran the cross-coupled spines 0.3 um from the collector
spines and gave 8.8 fF between mn and mp; 1.5 um of space brought it to 2 fF.

3. Offset
=========

Over the 20 mismatch samples at tt the offset before trim spreads from 0.8 to
19.9 mV. A DC run of trim_sg alone at code 64 over 20 seeds of its own, outside
the sign-off, spread from -2.3 to +1.8 mV, so most of the spread comes from
the latch. The calibration ends by the lane's rule, the nearer of the two
codes at the flip, and leaves at most 1.45 mV.

2.5 A search that ended at its edge
-----------------------------------

The trim bench first searched each end's threshold within 6 mV of its
prediction from the DC transfer. At ff the threshold at code 0 lay 7.9 mV
from it, so the search ended at its edge and read -182.0 mV where the
decisions give -180.0 mV. Cause: the coupling ratio at 100 MHz, which the
prediction uses, is some 4 % below the one a decision sees at ff. Fix: the
end searches span 24 mV, and every search of the trim and offset benches that
ends at its edge leaves the figures unprinted, so that the run fails. The
range and the largest step were not moved by it.
