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
DACs, the threshold ladder, the calibration switch and a matched copy of that
switch on the reference side. The whole threshold is set on the data side.
Each slicer has its own data-side coupling capacitor (Cs, 0.5 pF) from the
calibration switch output ``drive``, and its own Rs (200 kOhm) biases that
input at its DAC output ``tap_k``, which lies at vdd/2 - T for a threshold T.
Each reference input is coupled from ``ref`` through its own Cs and biased
through its own Rs at the ladder's mid tap. When a slicer decides a signal at
its threshold, both of its inputs therefore sit at vdd/2 at every code, and T
is a resistor ratio times vdd. E+ and E- are clocked by ``ck``, O+ and O- by
``ckb``.

The input nodes of each slicer are listed below. They are the nodes to probe
for the eye at a slicer. The data node sits at its tap, not at vdd/2.

=======  ==================  ==================  ==================
Slicer   Data-side input     Reference input     DAC output
=======  ==================  ==================  ==================
E+       ``xbank.inp_ep``    ``xbank.inn_ep``    ``xbank.tap_ep``
E-       ``xbank.inp_em``    ``xbank.inn_em``    ``xbank.tap_em``
O+       ``xbank.inp_op``    ``xbank.inn_op``    ``xbank.tap_op``
O-       ``xbank.inp_om``    ``xbank.inn_om``    ``xbank.tap_om``
=======  ==================  ==================  ==================

The instances are placed in a fixed order: calibration switch and its copy,
ladder, DACs (ep, em, op, om), couplings, slicers, latches. Mismatch is drawn
in this order, so a deck that instantiates the bank first gets the lane's
slicer offsets.

1.1 Threshold ladder and trim DAC
---------------------------------

The ladder runs from vdd through 387, 375, 375 and 387 Ohm to vss, with
``hi``, ``mid`` and ``lo`` at the inner nodes. With the four DACs at
mid-range, which load ``hi`` to ``lo`` with 50 kOhm, the span is 0.4884 vdd
and one DAC step is 2.671 mV at tt. A data step reaches the slicer input
1.1 % smaller, because Cs works against about 5.4 fF of slicer input, so the
step referred to the data is close to vdd/258 near code 64. The ladder draws
459 uA at tt.

The DAC is a binary-weighted conductance divider. Bit k drives a leg of
6.4 MOhm / 2^k from an inverter whose rails are ``hi`` and ``lo``, and an
eighth leg equal to the LSB leg is held at ``hi``. The code bits drive the leg
inverters directly, and a set bit pulls its leg to ``lo``, so the output is
hi - (hi - lo) c/128. It falls as the code rises, code 64 sits at the mid
tap, and the threshold is T = (c - 64)(hi - lo)/128, rising with the code.
The fin count of each leg inverter follows its weight, so every leg is an
exact power of two in either state. The output resistance is 50 kOhm, which
adds to Rs, so a code change settles with about 126 ns at tt and 162 ns at
ss.

1.2 Calibration switch and matched reference path
-------------------------------------------------

The calibration switch passes ``data`` to ``drive`` while ``cal_en`` is low
and the reference while it is high. Both gates have 16 fins (340 Ohm at tt).
Every slicer kicks both of its inputs alike at its clock edges, and the kicks
reach ``drive`` through the data gate and ``refd`` through an always-on copy
of the same cell. ``ref`` is the replica Cherry-Hooper's output, so the two
inputs of each slicer see the same source impedance in operation and in
calibration (section 5.1). A 75 Ohm resistor (Rm) stood in for the
Cherry-Hooper's output resistance while ``ref`` came from a filter, and went
with the filter.

1.3 StrongARM slicer and SR latch
---------------------------------

The slicer is the nmos-input StrongARM of the first lane, with outputs
precharged high and 24-fin input pairs. Its pmos input path, added for the
low common mode of the first lane's trim, is kept. Without it a 5 mV input
at ss resolved 0.45 ps later (29.6 ps against 29.2 ps, edge to latch output)
and the largest ff step did not fall (3.01 mV against 2.99 mV, first ladder,
bisected as in section 4), so removing it bought nothing. The SR latch is the
NAND latch of the decision path (section 5.2 covers the memory it gives the
slicer).

1.4 Device sizes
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
trim_dac        leg inverters, bit k        2^k fins nmos and pmos
trim_dac        leg resistors, bit k        6.4 MOhm / 2^k
trim_dac        termination                 1-fin pmos, 6.4 MOhm
cal_switch      data gate, reference gate   16 fins each
slicer_bank     Cs, Rs                      0.5 pF, 200 kOhm, on both inputs
slicer_bank     ladder                      387, 375, 375, 387 Ohm
==============  ==========================  ====================================

2. Ports
========

The bank's ports are listed below in order. They are unchanged from the first
lane.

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

The figures below come from the benches of section 4, run one corner at a
time with ``python3 -m rxlane.slicer_trim --corner C``, ``python3 -m
rxlane.slicer_offset --corner C`` and ``python3 -m rxlane.r12_settling
--corner ss``, the commands that sign-off starts. ``make trim``, ``make
offsets`` and ``make r12`` run them through ``signoff sim``. Thresholds
are referred to the data source, in the lane's mismatch draw (seed 1) unless
the row says otherwise.

==============================================  ========  ========  ========  ======
Parameter                                       tt        ss        ff        Unit
==============================================  ========  ========  ========  ======
Threshold range, smaller end of four slicers    168.1     159.0     176.9     mV
Largest step, four slicers together             2.790     2.653     2.941     mV
Largest step of a bisected pair                 2.785     2.653     2.924     mV
Smallest step                                   2.705     2.578     2.832     mV
Mean step over nominal (vdd/258)                1.0066    1.0078    1.0050
E+ step at its largest pair, swept alone        2.832     2.632     2.996     mV
E+ step at the same pair, four together         2.775     2.651     2.921     mV
Threshold of O- at code 0                       -179.4    -171.4    -187.5    mV
Threshold of O- at code 127                     168.1     159.0     176.9     mV
Drift at code 0, four slicers                   -0.48     -0.90     -0.08     mV
                                                to -0.52  to -0.95  to -0.11
Drift at code 127, four slicers                 2.45      2.20      2.52      mV
                                                to 2.55   to 2.28   to 2.67
Offset at code 64, E+, E-, O+, O-               0.02,     -0.23,    0.13,     mV
                                                -0.90,    -1.46,    -0.52,
                                                1.65,     1.21,     2.13,
                                                -5.29     -5.59     -5.12
slicer_trim CPU                                 282       287       349       s
==============================================  ========  ========  ========  ======

The drift is the threshold less (c - 64) vdd/258 and less the code-64
threshold. It grows towards code 127 at every corner and for every slicer,
because there the data input starts near 0.18 V and reaches vdd/2 only with
the step, and the slicer's input capacitance is larger over that part of its
range (the pmos input pair is on). The largest steps therefore lie between
codes 111 and 127, and the four-slicer figure comes from the straight line
between codes 112 and 126 (section 4.3). With E+ swept alone and the others at
code 64, its step between codes 111 and 112 at ff is 0.075 mV larger than
with the four together. The trim_step row reads the four together, and the
margin of E+ alone is small (section 6).

The offset and settling figures are listed below.

==============================================  ========  ========  ========  ======
Parameter                                       tt        ss        ff        Unit
==============================================  ========  ========  ========  ======
Worst offset before trim, 20 seeds x 4          -9.46     -9.85     -9.30     mV
Offset sigma before trim                        3.81      3.89      3.79      mV
Mean offset before trim                         0.29      -0.07     0.62      mV
Worst threshold after the calibration search    3.18      2.81      3.75      mV
Sigma after the calibration search              0.79      0.74      0.78      mV
slicer_offset CPU                               1152      1059      1565      s
Data side after the 1.4 us wait, code 0 to 64             0.029               mV
Tap move of that step                                     -165.4              mV
==============================================  ========  ========  ========  ======

4. Threshold Measurement
========================

4.1 Held levels
---------------

A threshold is the level of a step applied to the data source, held while the
slicer decides, at which its decision turns from 0 to 1. The bank is placed
first in a deck of its own (``rxlane/threshold.py``). The data source has
100 Ohm of output resistance (the Cherry-Hooper's, rounded up), and the
reference node is a source of the same resistance, as the replica
Cherry-Hooper drives it in the lane. Both clocks have 15 ps edges
through 100 Ohm. The operating point is solved with the clocks low, and the
clocks run five periods before the first decision that counts, because the
slicers' mean kickback takes about four to settle on the couplings.

A held step droops through the coupling (about 126 ns at tt), by 1.4 mV a
nanosecond at 173 mV. The source therefore adds the integral of its own level
over that time constant (Rs and the DAC output resistance against Cs and the
5.4 fF slicer input, scaled to the corner). A 173 mV level then stays within
0.013 mV over 4 ns at tt, and within 0.008 mV at ff. A level step reaches the
slicer within 0.05 % after 40 ps, and the next edge follows 45 ps after a
level change. A change of more than 10 mV waits one more period.

ngspice cannot take the level with more than six digits, so each level is
set by two sources in series, a part on a 0.1 mV grid and the remainder.

4.2 Slicer memory and the firm 1
--------------------------------

A slicer decides 1 a little more readily after a 0 than after a 1. Held at
one level, its threshold after a 5 mV 0 lay about 0.2 mV below the one after
a 5 mV 1 at tt, and with the SR latch replaced by fixed loads the two agreed
within 0.05 mV. The latch loads the two slicer outputs differently in its two
states. Left alone, this memory moved bisected thresholds by up to 0.2 mV with
the order of the search.

Each test therefore takes two edges of the slicer's clock: a level 2 mV
above the tested level, which leaves a firm 1 in the latch, and then the
tested level. A test whose first decision is 0 counts as a 0, because the
slicer then lies above both levels. The decision is read from the SR latch
80 ps after the edge, and the latch state 5 ps before it. The threshold of
every bench is the threshold after a firm 1. Searches of one slicer in three
different orders agreed within 0.011 mV at ss, and a search made after the
calibration switch differed by up to 0.04 mV from one made without it.

4.3 Bisection
-------------

The search runs inside ngspice (``rxlane/bisect.py``). The control script
stops the transient at each read, sets the next level and resumes. A slicer's
first test is at its predicted threshold, then the bracket widens from a given
half width, doubling until it holds the threshold, and is then halved until it
is 0.02 mV wide or less. One slicer keeps the edges until its bracket is
closed, so the level moves in small steps, and the slicers of one clock are
searched before the other clock's. Every decision is printed, and the Python
side rebuilds each bracket from the printed decisions alone and fails on a
garbled line, a read off its planned time, a 0 above a 1, or a bracket wider
than 0.02 mV. A transient that ngspice aborts is repeated once with a shorter
step, 1 ps after 2 ps (after 1.5 ps at ff).

``slicer_trim`` bisects the four slicers together at codes 0, 1, 15, 16, 31,
32, 63, 64, 95, 96, 111, 112, 126 and 127, so each pair gives one step
directly, and then bisects E+ alone (the others at code 64) at the pair
holding the largest step. The thresholds at the other codes lie on straight
lines between the bisected codes, so each of those steps is the mean step of
its interval. Bisecting all 128 codes of four slicers would take about
1800 tests at two edges each, over 20 CPU minutes a corner. The predictions
come from the nearest bisected code and a parabola through all of them, with
half widths of 0.08 mV next to a bisected code and 0.3 mV further out.

4.4 Offsets and calibration
---------------------------

``slicer_offset`` places the bank first in a deck that writes ``.option seed=N``
ahead of the header, for seeds 1 to 20. For each seed it bisects the four
thresholds at code 64 from zero (half width 2 mV), then runs the calibration
search. With ``cal_en`` set the data side is driven from the reference, so the
input is zero, and the search looks for the lowest code whose decision is 0.
The code is predicted from the code-64 threshold and a step of 1.01 vdd/258.
The code below it must give a 1 and the code itself a 0, where a decision
counts if the latch held a 1 before it, or if it is a 0. A slicer that fails
either check moves by one code and is checked again. A slicer whose threshold
lies within a few hundredths of a millivolt of zero can decide either way when
its neighbours sit at other codes, so once it would return to a code it left,
it stays at the higher one. The picked code is then set, both checks are read
in calibration, the bench switches to operation and the threshold at the
picked code is bisected.

The picked code leaves each slicer between 0 and one step above zero in
calibration. In operation the threshold sat higher, by about 0.4 mV for E- of
seed 2 at tt and by at least 1.35 mV for E- of seed 7 at ff, because in
calibration both inputs saw Rm and in operation the data side saw the
bench's 100 Ohm source, 36 Ohm more than Rm at ff. Both sides now see the
same 100 Ohm, as both come from a Cherry-Hooper output in the lane, and the
figures of this section are those of the bench before that change.

4.5 Code settling and the planted fault
---------------------------------------

``rxlane/r12_settling.py`` runs ``benches/r12_trim_settling.sp`` at ss: the
bank with its clocks held, E+ stepping from code 0 to 64 through 1 kOhm with a
100 ps edge, and the data side's distance from its tap read 1.4 us later. The
project's row trim_settling holds it below a quarter of the ss step (0.64 mV).

The planted fault ``tests/faults/fault_circuit.patch`` swaps the 400 kOhm and
200 kOhm legs of bits 4 and 5 of the trim DAC. On a patched copy,
``signoff sim signoff/rx_lane.toml slicer_trim --corner tt`` read a largest
step of 47.2 mV, so the row trim_step fails, while trim_range still passed at
168.1 mV.

5. Design Failures
==================

5.1 A 14 mV offset from unequal kick paths
------------------------------------------

Cause: with the reference inputs coupled straight from ``ref``, whose 1 pF
holds it still, and the data inputs behind the 340 Ohm data gate, the slicer
kicks moved the data side by about 25 mVpp and the reference side by 1 mVpp.
Every slicer had a 14 mV offset at tt, and the 4-fin reference gate would have
made it larger in calibration.

Fix: the always-on copy of the calibration switch and Rm on the reference
side, and a reference gate as wide as the data gate (section 1.2). With
mismatch off the offset fell to about 0.1 mV. Rm later went with the
reference filter, and the replica Cherry-Hooper now drives the copy.

5.2 Thresholds that followed the search order
---------------------------------------------

Cause: the slicer's memory of its last decision (section 4.2). Bisections of
one slicer in different orders differed by up to 0.25 mV at tt.

Fix: every test follows a firm 1 on the slicer's previous edge. The same
searches then agreed within 0.011 mV. The memory itself stays: it lies in the
SR latch's input devices, whose loads on the slicer outputs depend on the
latch state.

5.3 The start of a run
----------------------

Cause: over the first four periods after the clocks start, the difference of
the slicer inputs moved by up to 0.13 mV while the mean kickback settled on
the couplings. With the
replica filter driving ``ref`` (20 kOhm into 1 pF) the reference input drifted
by 0.24 mV over 20 ns.

Fix: five clock periods before the first decision, and the bench's reference
node restored through 100 Ohm (section 4.1). The filter is gone from the
lane, and the bench's reference is now a 100 Ohm source like its data.

5.4 Droop of large levels
-------------------------

Cause: with the droop time constant taken as Rs and the DAC against Cs only,
a 173 mV level at the slicer rose by 0.009 mV a nanosecond, which moves the
thresholds of the high codes with the time of their test. The slicer input
adds 5.4 fF.

Fix: the input capacitance in the time constant (section 4.1).

5.5 Step too close to the limit at ff
-------------------------------------

Cause: with the ladder at 128/258 vdd the step referred to the data was 2.2 %
above vdd/258 on average, from the 1.1 % loss at the slicer input and the
larger steps near code 127. The largest ff step was 2.99 mV, and 3.05 mV with
E+ swept alone.

Fix: outer ladder resistors of 387 Ohm (span 0.4884 vdd), 1.6 % less span.
The ff step fell to 2.94 mV, and the ss range to 159.0 mV.

5.6 Time steps
--------------

ngspice stopped with "timestep too small" on near-metastable decisions with a
time step above 2 ps at tt and ss and above 1.5 ps at ff, and the operating
point of the bank takes gmin stepping (about 0.5 s). A DC sweep of the codes
for the DAC levels did not converge, so the benches bisect thresholds only.

6. Open Items
=============

The items below were not closed.

- The slicer's memory of about 0.2 mV (section 4.2) comes from the SR latch,
  which this bank does not own. A latch whose inputs see the same load in both
  states (for example an inverter on each slicer output ahead of a NOR latch)
  would remove it, but adds delay to the decision loop.
- E+ swept alone at ff steps by 2.996 mV between codes 111 and 112, against
  2.921 mV with the four together, which leaves no margin. An earlier run
  (before the last change of the search widths) gave 3.001 mV. The cause of
  the difference was not separated from the run-to-run spread of section 4.2.
- slicer_offset takes 18 to 26 CPU minutes a corner and slicer_trim 5.8 at
  ff, against the plan's 5 (section 3), because each test takes two clock
  periods and one clock period of the bank costs about 0.29 CPU seconds
  (0.4 at ff, with its shorter time step).
