.. -----------------------------------------------------------------------------
.. slicer.rst
.. Slicer bank design notes and simulated figures
.. -----------------------------------------------------------------------------

===========
Slicer Bank
===========

1. Design
=========

The bank holds four StrongARM slicers with their SR latches, four 7-bit trim
DACs, the shared threshold ladder and the calibration switch. The data input
passes the calibration switch and a 0.5 pF coupling capacitor (Cs) into the
common node ``inp``, which a 200 kOhm resistor (Rs) biases at the ladder's mid
tap ``mid``. Each slicer's reference input ``inn_ep`` (``inn_em``, ``inn_op``,
``inn_om``) is coupled from ``ref`` through its own Cs and biased through its
own Rs at its DAC output ``tap_ep`` (and so on). The threshold is therefore the
tap voltage less the mid tap, a resistor ratio times vdd. E+ and E- are clocked
by ``ck``, O+ and O- by ``ckb``.

The instances are placed in a fixed order: calibration switch, ladder, DACs
(ep, em, op, om), slicers (same order), latches (same order). Mismatch is drawn
in this order, so a deck that instantiates the bank first gets the lane's slicer
offsets.

1.1 Threshold ladder
--------------------

The ladder runs from vdd through 357.5, 375, 375 and 357.5 Ohm to vss, with
``hi``, ``mid`` and ``lo`` at the three inner nodes. The span ``hi`` to ``lo``
is 0.512 vdd, so one code step is vdd/250 (2.80 mV at tt, 2.66 mV at ss,
2.94 mV at ff). The ladder draws 478 uA at tt. It is this stiff because the
DACs load ``hi`` and ``lo``, and that load shrinks the span (section 3).

1.2 Trim DAC
------------

The DAC is a binary-weighted conductance divider. Bit k drives a resistor of
6.4 MOhm / 2^k from an inverter whose supply rails are ``hi`` and ``lo``, and an
eighth leg, equal to the LSB leg, is held at ``lo``. Code c then puts the output at
lo + (hi - lo) c/128, offset binary with code 64 at the mid tap. An on device
always sees the full gate drive (its source sits on ``hi`` or ``lo``), and its
fin count follows the leg weight (1 to 64 fins), so each leg is an exact power
of two in either state. The switch resistance is about 0.1 % of the leg. The DAC
holds 29 transistors and its output resistance is 50 kOhm. That resistance
adds to Rs, so after a code change the reference side settles with 125 ns
rather than 100 ns.

Two other forms were rejected. A resistor string needs at least one switch per
tap (128 at least, 254 as a tree). An R-2R ladder draws a current from ``hi``
that jumps at every carry, and through the shared ladder those jumps give step
errors of 5 % even with a 1 kOhm ladder. The current of the binary-weighted
divider is a smooth function of the code, span x (1 - x) / 50 kOhm with
x = c/128, so its loading bends the transfer curve but adds almost no step error.

1.3 StrongARM slicer
--------------------

The slicer is an nmos-input StrongARM with outputs precharged high. ``outp``
falls when ``inp`` is above ``inn``, so ``outp`` low is decision 1. The input
pair has 24 fins per side for about 5 mV of offset sigma. At the lowest codes
both inputs sit near 0.17 V, where the nmos pair is in weak inversion and did
not resolve in half a period. A pmos input pair therefore charges two nodes
(``ya``, ``yb``) that pull the internal nodes ``xp`` and ``xn`` down, with a
clock inverter inside the cell for its tail. Neutralization capacitors from each
internal node to the opposite input (0.5 fF on ``xp`` and ``xn``, 0.3 fF on
``ya`` and ``yb``) cancel the uneven kickback of a neighbour slicer, as
described in section 5.2.

1.4 SR latch and calibration switch
-----------------------------------

The SR latch is a pair of NAND gates with active-low set and reset, ``s`` from
``outp`` and ``r`` from ``outn``, so ``q`` is 1 for decision 1. The input device
of each NAND sits at the bottom of the stack (section 5.1).

The calibration switch is a pair of transmission gates. ``data`` drives the
data-side Cs while ``cal_en`` is low and ``ref`` drives it while ``cal_en`` is
high. The data gate has 16 fins per device, the reference gate 4.

1.5 Device sizes
----------------

The table below lists the sizes. Every transistor is SLVT with l = 20 nm.

==============  ==========================  ====================================
Cell            Device                      Size
==============  ==========================  ====================================
strongarm       Ninp, Ninn (nmos inputs)    24 fins
strongarm       Npip, Npin (pmos inputs)    24 fins
strongarm       Ntail, Nptl (tails)         16 fins
strongarm       Nlnp, Nlnn, Nlpp, Nlpn      8 fins nmos, 6 fins pmos
strongarm       precharge and reset         2 fins
strongarm       Nxya, Nxyb; Nckp, Nckn      4 fins
strongarm       Cnp, Cnn; Cyp, Cyn          0.5 fF; 0.3 fF
sr_latch        all                         3 fins
trim_dac        leg drivers, bit k          2^k fins nmos and pmos
trim_dac        leg resistors, bit k        6.4 MOhm / 2^k
trim_dac        code inverters              1 fin
cal_switch      data gate; ref gate         16 fins; 4 fins
slicer_bank     Cs, Rs                      0.5 pF, 200 kOhm
==============  ==========================  ====================================

2. Ports
========

The bank's ports are listed below in order.

==================================  ===========  ====================================
Port                                Direction    Function
==================================  ===========  ====================================
data                                in           Cherry-Hooper output
ref                                 in           filtered replica output
cal_en, cal_enb                     in           calibration select and complement
ck, ckb                             in           8 GHz clocks, even and odd
ep0..ep6, em0..em6, op0..op6,       in           trim codes, CMOS levels, bit 0 LSB
om0..om6
ep_q, ep_qb ... om_q, om_qb         out          decisions, q = 1 for decision 1
vdd, vss                            supply
==================================  ===========  ====================================

3. Electrical Characteristics
=============================

The figures below are for slicer E+ at mismatch seed 1 with the other three
slicers at code 64, unless the row says otherwise. ``trim_sweep`` (``make r2``)
and ``bank_offsets`` (``make offsets``) are the runs of section 4, and the lane
bench rows come from the lane's own threshold runs at its seed. The rows marked
"DC sweep" come from an operating point of the bank at every code, and the rows
marked "slicer bench" from one slicer and latch driven by ideal sources with
5 mV that changes sign every cycle. Those two benches are not kept among the
testbenches.

==========================================  ==========  ======  ==================
Parameter                                   Value       Unit    Run
==========================================  ==========  ======  ==================
Largest threshold step, tt                  3.73        mV      trim_sweep
Largest mean step over 8 codes, tt          3.15        mV      trim_sweep
Smallest threshold step, tt                 2.19        mV      trim_sweep
Threshold at code 127, tt                   177.4       mV      trim_sweep
Threshold at code 0, tt                     -171.2      mV      trim_sweep
Threshold range, tt                         171.2       mV      trim_sweep
Offset at code 64, tt                       1.49        mV      trim_sweep
Threshold at code 127, ss, nine codes       165.6       mV      trim_sweep
Threshold at code 0, ss, nine codes         -161.3      mV      trim_sweep
Threshold range, ss, nine codes             161.3       mV      trim_sweep
Offset sigma, 10 seeds x 4 slicers, tt      3.40        mV      bank_offsets
Worst offset, 10 seeds x 4 slicers, tt      11.75       mV      bank_offsets
Offset at code 64, four slicers, tt         0.6 to 1.3  mV      lane bench
Offset at code 64, four slicers, ss         1.0 to 2.0  mV      lane bench
Offset at code 64, four slicers, ff         0.2 to 0.8  mV      lane bench
DAC step, others at 64, tt                  2.78-2.79   mV      DC sweep
DAC step, others at 0, ff                   2.93-2.95   mV      DC sweep
DAC tap at code 127, others at 64, ss       166.6       mV      DC sweep
DAC tap at code 0, others at 64, ss         -169.3      mV      DC sweep
Decision, 5 mV, mid common mode, ss         29.1        ps      slicer bench
Decision, 5 mV, 0.166 V common mode, ss     37.5        ps      slicer bench
Decision, 5 mV, 0.171 V common mode, tt     29.7        ps      slicer bench
Supply power of the bank, tt                548         uW      bank at code 64
Capacitance at ``data``, 1 to 8 GHz, tt     12.1-12.7   fF      bank AC
Kickback on ``inp``, tt                     45          mVpp    trim_sweep
==========================================  ==========  ======  ==================

The decision time runs from the clock edge to ``q`` crossing vdd/2 and is the
slower of the two directions. The supply power includes the ladder (334 uW)
and excludes the clock drive of the slicer tails. The kickback is common to
both inputs and settles within 30 ps of each edge.

The largest step misses the specification's 3 mV. The taps are even, so the
miss comes from the slicer. The direct largest step holds the ramp
quantization, which is 0.8 mV for the 45 codes whose decisions alternated at
0.2 mV per cycle (section 4). The mean step over 8 codes is free of most of it,
and it still exceeds 3 mV between codes 119 and 127, where the offset of this
slicer rises by 2.7 mV (section 5.6). At ss only the nine coarse codes were run
(0.5 mV per cycle), which give the two ends. ff has not been swept.

4. Threshold Measurement
========================

``rxlane/threshold.py`` finds the threshold of a slicer from its decisions
under a slow ramp of the data input. Each decision is read from the SR latch
100 ps after the rising edge of the slicer's clock, and the input belonging to
it is the mean of ``v(inp) - v(inn)`` over the clock period centred on that
edge. The slicers kick both inputs by up to 29 mV at every clock edge, so a
value read at the edge depends on the instant chosen. The period mean keeps the
slow ramp and drops the kickback shape. The threshold is the mean of the two
inputs that bracket the single change from 0 to 1. The function fails on
unequal or empty inputs, values that are not finite, decisions other than 0 and
1, an input that is no monotonic ramp, no transition, more than one transition
and decisions that fall as the input rises.

The runs are far shorter than Rs Cs (100 ns), and in such a run the kickback
still has a mean on each input (0.4 to 1 mV on ``inn``). That mean vanishes in
steady state, where no DC flows through Cs. The differential mean at the flip
does not contain it, so the threshold about ``mid`` is taken as the
differential threshold plus the DC offset of the tap (tap minus mid at the
operating point).

The data source ramps through the AC coupling, so its step and ramp are raised
by their own droop with the time constant 0.5 pF x (200 kOhm + 1.5 kOhm),
scaled to the corner. The measured inputs are used in any case, so the
correction only keeps the ramp steady.

``bank_threshold_deck(codes, ramp)`` returns the deck body (title line first,
no header, no cells) that instantiates the bank first and ramps ``data``
through 1 kOhm, with ``ref`` at vdd/2 through 1 kOhm and both clocks through
100 Ohm with 15 ps edges. ``bank_offsets(corner, seed, folder)`` runs a coarse
ramp (1 mV per cycle) and then a 2 mV window around each slicer (0.2 mV per
cycle, repeated at 0.4 mV if the decisions alternate), and returns the four
thresholds about ``mid`` at code 64.

``rxlane/trim_sweep.py`` measures one slicer over all 128 codes in two ngspice
sessions, with the other three slicers at code 64. Nine coarse ramps
(0.5 mV per cycle) locate the threshold in source terms, and 128 fine ramps of
0.2 mV per cycle, each from its own operating point, measure every code. A code
whose transition falls outside its window, or whose decisions alternate, is
repeated with a window four times wider. Each threshold is then known to
0.1 mV and each step to 0.2 mV.

Within about 0.15 mV of its threshold a slicer can alternate between 0 and 1
on successive cycles (for example 0, 1, 0, 1, 1 on a ramp of 0.045 mV per
cycle). The pattern is the same with ``reltol`` at 1e-4 as at the default, so
it is a small memory in the circuit and not solver noise. Its source has not
been isolated. The likely one is the pmos input devices of the SR latch, whose
drains sit at ``q`` or ``qb`` and so load ``outp`` and ``outn`` differently in
the two latch states. A finer ramp than
0.2 mV per cycle therefore fails the single-transition check.

5. Application Notes
====================

5.1 Decision held by the SR latch load
--------------------------------------

Symptom: with a 5 mV input that changed sign every cycle, ``outp`` fell on every
cycle and ``q`` never changed.

Cause: the set and reset devices of the NAND gates sat next to the outputs. In
either latch state one of them had its channel formed and the other did not, so
``outp`` and ``outn`` carried unequal gate capacitance, which favoured the
decision already held.

Fix: each NAND has its input device at the bottom of the stack, where both
input devices have their channel formed in either state.

5.2 Threshold moved by the neighbour slicer
-------------------------------------------

Symptom: with E+ at code 127, its threshold was 17 mV higher when E- sat at
code 64 than when E- sat at code 127.

Cause: E+ and E- fire on the same edge and share ``inp``. A strongly driven E-
discharges one internal node early, and the gate-drain capacitance of its input
device kicks ``inp`` while E+ is still deciding.

Fix: capacitors from each internal node to the opposite input (section 1.3)
make the kick on each input follow both internal nodes. The same test then
gave 0.4 mV at code 127 and 0.4 mV at code 0, read at 0.5 mV per cycle.

5.3 No decision at the lowest codes
-----------------------------------

Symptom: at tt with both inputs at 0.171 V (code 0), a 20 mV input did not
resolve within half a period.

Cause: the nmos input pair is in weak inversion at that common mode.

Fix: the pmos input path of section 1.3. A 5 mV input now resolves within
29.7 ps at tt and 37.5 ps at ss at the lowest common mode.

5.4 Step error from the DAC load on the ladder
----------------------------------------------

Symptom: a nodal model of an R-2R DAC on the shared ladder gave steps from
2.70 to 2.95 mV with a 1 kOhm ladder, and 1.80 to 4.26 mV with 10 kOhm.

Cause: the current that an R-2R ladder draws from ``hi`` jumps at every carry,
and the shared ladder turns those jumps into jumps of the span.

Fix: the binary-weighted divider of section 1.2, whose current follows the code
smoothly.

5.5 Latch operating point
-------------------------

The operating point can leave an SR latch at its metastable point, which draws
about 34 uA until the transient resolves it. Supply current is therefore read
from a transient, never from the operating point.

5.6 Offset that follows the common mode
---------------------------------------

The slicer's offset moves with its common mode, which follows the tap, so each
threshold step is the DAC step plus the change of offset over 2.8 mV of common
mode. With mismatch off the offset is 4.7 mV at code 0, -1.2 mV at code 64 and
-2.0 mV at code 127, which shortens the steps. At seed 1 it is 7.0, 1.5 and
2.0 mV, and it rises by 2.7 mV between codes 120 and 127, which lengthens those
steps by about 0.39 mV. The offset of each device weighs differently at each
common mode, because the pmos path carries the decision at low common mode and
the nmos pair at high common mode. This part of the step is random and is not
held by the DAC.
A DAC on the data side of each slicer would hold every slicer at the mid common
mode and remove it, but that changes the bank's architecture.
