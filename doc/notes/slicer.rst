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
6.4 MOhm / 2^k from an inverter whose supply rails are ``hi`` and ``lo``, and a
seventh LSB resistor is held at ``lo``. Code c then puts the output at
lo + (hi - lo) c/128, offset binary with code 64 at the mid tap. An on device
always sees the full gate drive (its source sits on ``hi`` or ``lo``), and its
fin count follows the leg weight (1 to 64 fins), so each leg is an exact power
of two in either state. The switch resistance is 0.1 % of the leg. The DAC
holds 29 transistors and its output resistance is 50 kOhm.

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
``ya`` and ``yb``) cancel the uneven kickback of a neighbour slicer (section
5.2).

1.4 SR latch and calibration switch
-----------------------------------

The SR latch is a pair of NAND gates with active-low set and reset, ``s`` from
``outp`` and ``r`` from ``outn``, so ``q`` is 1 for decision 1. The input device
of each NAND sits at the bottom of the stack (section 5.1).

The calibration switch is a pair of transmission gates. ``data`` drives the
data-side Cs while ``cal_en`` is low and ``ref`` drives it while ``cal_en`` is
high. The data gate has 16 fins per device, the reference gate 4.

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

RESULTS

4. Threshold Measurement
========================

``rxlane/threshold.py`` finds the threshold of a slicer from its decisions
under a slow ramp of the data input. Each decision is read from the SR latch
100 ps after the rising edge of the slicer's clock, and the input belonging to
it is the mean of ``v(inp) - v(inn)`` over the clock period centred on that
edge. The slicers kick both inputs by up to 25 mV at every clock edge, so a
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
ramp (1 mV per cycle) and then a 2 mV window around each slicer (0.1 mV per
cycle), and returns the four thresholds about ``mid`` at code 64.

``rxlane/trim_sweep.py`` measures one slicer over all 128 codes in two ngspice
sessions. Nine coarse ramps (0.5 mV per cycle) locate the threshold in source
terms, and 128 fine ramps of 0.05 mV per cycle, each from its own operating
point, measure every code. A code whose transition falls outside its window is
repeated with a window four times wider.

5. Application Notes
====================

NOTES
