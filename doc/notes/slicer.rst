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
a little smaller, because Cs works against the slicer input, about 1.8 fF
with the clocks held and 5.7 fF with them running at tt, so the step referred
to the data is close to vdd/258 near code 64. The ladder draws 459 uA at tt.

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

The figures below come from the dac_transfer and slicer_trim benches of the
final clean-clone CI run of this version (schematic), and the settling figures
from its trim_settling bench. ``make trim``, ``make offsets`` and
``make r12`` run them through ``signoff sim``. Thresholds are referred to
the data source, in the lane's mismatch draw (seed 1) unless the row says
otherwise.

==============================================  ========  ========  ========  ======
Parameter                                       tt        ss        ff        Unit
==============================================  ========  ========  ========  ======
Threshold range, smaller end of four slicers    167.6     158.8     176.1     mV
Largest step, every code, four together         2.800     2.652     2.947     mV
Smallest step, every code                       2.702     2.575     2.830     mV
Largest step, its DAC alone                     2.756     2.611     2.902     mV
Largest DAC step at the threshold, DC           2.697     2.561     2.833     mV
Coupling ratio of the decisions                 0.9839    0.9826    0.9854
Worst residual against the DC transfer          0.67      0.46      0.86      mV
slicer_trim CPU                                 191       228       477       s
dac_transfer CPU                                50        51        150       s
==============================================  ========  ========  ========  ======

The residual is the bisected threshold less the DC transfer fitted to it. It
forms the same V for all four slicers, its bottom near code 64 and its arms
rising to the ends, where the data input sits far from vdd/2 and the slicer's
input capacitance differs. The largest steps therefore lie near codes 0 and 127.

The offset and settling figures are listed below. The slicer_offset rows come
from ``signoff sim`` runs of the bench of section 4.4 (schematic) on the
project's 8-core machine, each beside a run of the bench before on the same
machine, whose CPU is the next row.

==============================================  ========  ========  ========  ======
Parameter                                       tt        ss        ff        Unit
==============================================  ========  ========  ========  ======
Worst offset before trim, 20 seeds x 4          -9.91     -10.06    -10.08    mV
Offset sigma before trim                        3.80      3.89      3.78      mV
Worst threshold after calibration               -1.34     -1.35     -1.42     mV
Sigma after calibration                         0.80      0.76      0.86      mV
Slicer input capacitance, clocks running        5.75      6.24      5.12      fF
slicer_offset CPU                               264       359       357       s
slicer_offset CPU, bench before                 342       437       462       s
Data side after the 1.4 us wait, code 0 to 64             0.029               mV
Tap move of that step                                     -165.4              mV
==============================================  ========  ========  ========  ======

4. Threshold Measurement
========================

4.1 Held levels
---------------

A threshold is the level of a step applied to the data source, held while the
slicer decides, at which its decision turns from 0 to 1. The bank is placed
first in a deck of its own (``sim/threshold.py``). The data source has
100 Ohm of output resistance (the Cherry-Hooper's, rounded up), and the
reference node is a source of the same resistance, as the replica
Cherry-Hooper drives it in the lane. Both clocks have 15 ps edges
through 100 Ohm. The operating point is solved with the clocks low. The
searches of slicer_offset and slicer_trim start the clocks 10 ps into the run
and give them one period, because each slicer's input difference before its
second edge sat within 2 uV of its value 24 edges on (tt and ff, seed 1).
The mean kickback of the running clocks settles on each coupling over about
five of its time constants, which no search waits for. A one-off aimed search
of E+ at code 64 (tt, seed 1, schematic) that first ran the clocks for 5000
periods (625 ns, five time constants) found the same bracket, -0.422 mV, as
the same search after one period, and its probe estimates moved by about
0.01 mV, inside the 0.02 mV bracket. A threshold read at the start of a run
therefore holds once the couplings have settled.
This was run at tt and code 64 only.

A held step droops through the coupling (about 126 ns at tt), by 1.4 mV a
nanosecond at 173 mV. The source therefore adds the integral of its own level
over that time constant (Rs and the DAC output resistance against Cs and the
slicer input). The slicer input is measured at the bench's own corner from
the loss of a 20 mV data step at the slicer inputs with the clocks running,
5.75 fF at tt, 6.24 fF at ss and 5.12 fF at ff. A 173 mV level then stays within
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

The search runs inside ngspice (``sim/bisect.py``). The control script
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

``slicer_trim`` takes the threshold at every code from the DC transfer of
section 4.6 and the bisected thresholds at twelve codes (section 4.7).

4.4 Offsets and calibration
---------------------------

``slicer_offset`` places the bank first in a deck that writes ``.option seed=N``
ahead of the header, for seeds 1 to 20. Each seed takes two runs, and a third
where a pair is close. Every run solves its operating point at its own codes,
because a code change reaches the slicer input only through the coupling's
126 ns.

The first run bisects the four thresholds at code 64 from zero. The bench then
predicts each slicer's threshold at the other codes from its nearest bisected
code along the DC transfer of the four DACs together, which it takes once at
its corner from operating points at codes 52 to 76 (seed 1), referred to the
threshold as in section 4.3. The second run puts every slicer at the code of
its pair that the prediction keeps and bisects those that left code 64. A
slicer that keeps code 64 keeps its first threshold. The second run then
switches to calibration, so the input is zero, settles for 100 ps and reads
each slicer's decision on one edge, a second only where the first does not
count.

A prediction decides a pair only where the two distances from zero differ by
more than 0.4 mV, because one step predicted from the DC transfer missed the
bisected step by up to 0.17 mV at tt, 0.24 mV at ss and 0.39 mV at ff (80 pairs
a corner in the final clean-clone CI run of the bench before). A closer pair
has its other code bisected in the third run, and the two bisected thresholds
decide. Seed lines mark a predicted threshold with an asterisk.

The calibration ends by the sequencer's rule. Of the two codes around the
flip, the slicer keeps the one whose threshold lies nearer zero, the lower on
a tie, and the trimmed figure is that code's threshold. The model's budget
takes the same rule on its own offsets and step. A kept code whose calibration
check disagrees with the sign of its threshold is printed with its threshold.
Such codes lay within 0.083 mV of zero (4 at tt, 4 at ss, 1 at ff). The bench
before, which checked both codes of each pair, found them within 0.25 mV of
zero, and the kept code was the same under either view.

A slicer's threshold moves with the codes of the other three, most likely
through their decisions on the edge before each test (section 6). The bench before bisected
each code with the other slicers at whichever code of their pairs its run
held. The present bench bisects it with them at their kept codes, as in a
trimmed lane. Where both benches bisected a code other than 64 with the other
three at the same codes, the two thresholds agreed within 0.018 mV at tt (25
thresholds), 0.017 mV at ss (29) and 0.039 mV at ff (31). Where the other three
sat at other codes the two differed by up to 0.09, 0.13 and 0.38 mV, and at ff
four slicers of 80 kept the other code of their pair. At tt one slicer (seed
12, O+) did so as well, with its two codes within 0.02 mV of equal distance in
both benches. The code-64 run is unchanged, and its 80 thresholds at each
corner equal the bench before to the printed digit. The printed gain is now
the mean step from code 64 to each kept code over vdd/258 (0.982, 1.007 and
0.967 at tt, ss and ff), where the bench before took the step between the two
codes of each pair (0.982, 1.015 and 0.962).

The searches are aimed. Each test's level comes from the slicers' regenerating
outputs read from the stored waveform 15 and 20 ps after the previous edge,
with probe gains learnt at each corner from seed 1's code-64 search, and the
bracket still comes from the decisions alone. When the searches were first
aimed, they agreed with the searches before them within 0.019 mV on every
threshold of seeds 1 to 4 at tt, and at ff 22 of 29 agreed within 0.02 mV and
the largest difference was 0.033 mV. The searches before stopped the transient
three times a test, and those stops alone moved ff thresholds by up to
0.024 mV.

At tt and ff the trim DACs are held during a search, because their codes do
not move in a run and their 60 devices are about a third of the bank's device
evaluation. Before each run the bench solves the full bank at the run's codes,
with the run's own seed and corner, and reads the first time point of a
transient of the search's own netlist. An op analysis of the same bank can end
elsewhere within its tolerance, by 12 uV at the taps for seed 3 at ff. Each
DAC is then replaced by two resistors, from hi and from lo to its tap, which
give the tap voltage of that point and the DAC's output resistance. Each leg's
resistance includes its driver's on-resistance, taken from the driver node's
voltage. The held DAC keeps one mismatch draw for each of its 15 devices, so
the slicers draw the same offsets. A held run whose operating point fails, or
whose taps and mid tap start more than 3 uV from the full bank's, runs again
with the full bank, and a line after its seed's line says so.

The held taps started within 0.14 uV of the full bank's at tt and within 0.8
uV at ff (seed 3), where the drivers' off leakage, which the resistors leave
out, moves them. In a transient the held taps follow the kicks through the
data-side couplings within 25 uV of the full bank's, and each slicer's input
difference stayed within 0.3 uV of it between edges, with spikes of up to 2 uV
at the data steps (seed 1, code 64, tt). The drivers' capacitance on hi and lo
is left out, so the ladder nodes move by up to 0.09 mV more at the edges, and
these moves average out through the couplings. The same code-64 search moved
each threshold by 0.2 uV at most (seed 1 at tt, seed 3 at ff).

The searches at tt and ff hold the DACs. Against the clean-clone CI run of
the full-bank bench, every kept code and every figure was equal within
0.0002 mV, and every printed threshold lay within 0.004 mV at tt and
0.001 mV at ff, with one exception at ff. For E+ of seed 4 the two distances
of the pair from zero lay 0.400 mV apart, on the limit of 0.4 mV, so the full-bank
bench bisected code 65 in a third run (-1.741 mV) and the held bench kept
the prediction (-1.536 mV). Both keep code 66 with the same threshold. The
differences at tt come from the aimed levels, because a probe reading that
moves by a microvolt moves the next aimed level by a few. The largest at tt
(seed 7, O-, code 64) had the brackets 2.6237 to 2.6437 mV in full and 2.6280
to 2.6479 mV held, both holding the threshold.

At ss the same held search of seed 1 had the slicer input differences within
0.4 uV of the full bank's, but the aimed levels parted by a microvolt after
0.6 ns and a later test near E-'s threshold went the other way. The code-64
thresholds then moved by up to 0.018 mV, and seed 6 met a decision shared
with another slicer's test 0.058 mV out of order and failed. The searches at
ss therefore keep the full bank.

Held, the bench takes 0.74 of the CPU of the full-bank bench at tt, run beside
it on the same machine (201.1 against 273.1 CPU seconds, one process each).
At ff it took 264.5 CPU seconds on this machine, where the clean-clone CI run
of the full-bank bench gave 357. The aimed searches had taken 0.77 of the CPU of
the searches before them at tt, 0.82 at ss and 0.77 at ff. The transient time
sets the CPU, and each test still spends a firm edge and a test edge. The
clean-clone CI run of the aimed bench gave 260, 328 and 357 CPU seconds at
tt, ss and ff.

4.5 Code settling and the planted fault
---------------------------------------

``rxlane/trim_settling.py`` runs ``benches/r12_trim_settling.sp`` at ss: the
bank with its clocks held, E+ stepping from code 0 to 64 through 1 kOhm with a
100 ps edge, and the data side's distance from its tap read 1.4 us later. The
project's row trim_settling holds it below a quarter of the ss step (0.64 mV).

The planted fault ``tests/faults/fault_circuit.patch`` swaps the 400 kOhm and
200 kOhm legs of bits 4 and 5 of the trim DAC. On a patched copy the
dac_transfer bench read a largest step of 83.2 mV at code 31 and a transfer
that falls at codes 31 to 32 at tt, so the project's row dac_step fails. The
bench took 7.4 CPU s on the patched copy at tt (section 4.6), where
slicer_trim's bisections took over 20 CPU minutes.

4.6 DAC transfer
----------------

``sim/trim_dac.py`` gives each DAC's tap at all 128 codes, one DAC swept with
the other three at code 64, and the mid tap at each of those points. A
threshold follows the tap less the mid tap over the coupling ratio of its data
side. The dac_transfer bench prints the largest and smallest step of the four
DACs at the threshold and whether every step rises, and writes the taps, mid
taps and thresholds to ``dac_transfer.txt``.

The bank itself is solved only at code 64. That run prints the mismatch draw
of every transistor in the trim DACs and slicers, the slicers' internal nodes
and the bank's nodes, the taps and the mid tap, and then the coupling ratio
from a 100 MHz AC point with the clocks held low and high (the real part of
the drive over the slicer input, so the path through Rs drops out).

Every code is then an operating point of a DC copy of the bank, which holds
the ladder, the four DACs, the eight coupling resistors and the four slicers
with their clocks low, and leaves out the calibration switches, the latches
and every capacitor, which carry no DC to a tap. The copy is taken from the
bank's own subcircuit, so it follows the bank's netlist. Each transistor of
the copy is given the bank's draw, and its nodes start from the bank's
solution at code 64. Newton then converges from there in about 14
iterations, where the whole bank needed about 90 of gmin and source stepping
at every point. Before it is used, the copy's point at code 64 must give the
bank's taps and mid tap within 1 uV, and a copy point that ends in NaN is run
again alone with dynamic gmin stepping.

The table below compares the bench with the earlier one, which solved 512
operating points of the whole bank (seed 1, schematic). The earlier figures
are those of the final clean-clone CI run of the version before, the new ones
of single ``signoff sim`` runs on the development machine, whose CPU seconds
ran about 0.6 times the CI run's for the earlier bench.

=========================================  ========  ========  ========  ======
Parameter                                  tt        ss        ff        Unit
=========================================  ========  ========  ========  ======
Largest step, both benches                 2.697     2.561     2.833     mV
Largest threshold difference, every code   0.00001   0.00004   0.00053   mV
Held shift, earlier bench                  0.00003   0.00005   0.00099   mV
Held shift, DC copy                        0.00003   0.00005   0.00002   mV
CPU, earlier bench (CI run)                55.5      59.7      153.1     s
CPU, earlier bench (development machine)   34.0      39.2      93.0      s
CPU, DC copy (development machine)         6.8       21.1      7.5       s
=========================================  ========  ========  ========  ======

The earlier bench cost three times as much at ff because source stepping
failed on 29 of its 512 points there and ngspice's transient operating point
took over, and one point ended in NaN and was run again. The only
differences above 0.1 uV also lie at ff, at 28 points (em at codes 100 and
104, om at codes 13 to 50), where the earlier mid tap and taps lie 0.3 to
0.5 uV from the copy's. They gave the earlier held shift of 0.99 uV there. At
ss, 128 points of the copy (em with bit 0 set, op with bit 2 set) do not
converge in Newton's 100 iterations and fall to source stepping, which is why
ss costs most. The point em001 converged by Newton when its bit-0 transistor
was given a draw of +10 mV instead of the bank's -16.7 mV, so this follows
the model at that draw and not the copy.

4.7 Trim bench
--------------

``slicer_trim`` bisects the four slicers together at the carries 0, 1, 3, 7,
15, 31, 63, 64, 95, 111, 126 and 127. The DC transfer of the four DACs at one
code is fitted to the bisected thresholds, which gives the coupling that the
decisions see, and the fit's residual is drawn as straight lines between
bisected codes. The threshold at every code is the fitted transfer plus that
residual, so each of the 127 steps is the DAC's own step with the slicer's
slow drift added. The largest step is measured again by DC runs with its DAC
alone, the ladder-loading check.

All twelve searches run in one ngspice process (``sim/trim_search.py``),
which reads the bank once, so every search sees the same mismatch draw. The
bench drives ngspice through a pipe. Before each search it resets the
circuit, which ends the last paused transient and keeps the mismatch, sets
the four codes, and starts an aimed search (section 4.4) of one slicer from
the operating point at those codes, with the clocks started 10 ps into the
run and one period before the first test. Each slicer has a run of its own,
so its tests fall within about 1 ns of the level step (section 5.8). The
probe gains learnt in one run carry to the next. Each code is predicted from the codes already bisected: the DC transfer
moved onto the first, scaled by the fit of the first two, and then moved from
the nearest bisected code along a polynomial in the transfer through all of
them, up to a cubic. The codes are searched in the order 64, 95, 31, 111, 15,
127, 126, 0, 1, 3, 7, 63. The time step stays at 2 ps at tt and ss and
1.5 ps at ff, with a rerun at 1 ps after an abort.

Each test keeps its firm edge, and the other clock's edge before it sees the
firm level as before. The transient stops once a test, at the read, and the
latch state before the edge and the probe readings come from the stored
waveform. The waveforms of the searches at codes 127 and 126 at ff show each
run starting from the operating point at level zero after its reset, the
level step at 1 ps, a firm 1 in every tested slicer's latch before its test
edge, and latch decisions that match the printed records. The searches
take about 1 ns of transient a slicer. The twelve codes' thresholds lay
within 0.072 mV of the CI run's at tt and 0.040 mV at ss, and at ff within
0.108 mV at codes 0 to 95 and up to 0.21 mV lower at 111 to 127, by the rise
of section 5.8. The largest step lies within 0.003 mV of the CI run's at
every corner, at 126 to 127 at tt and ff instead of 125, and the ff range
lies 0.175 mV lower. Of the CPU at ff, 63 s went to the 128 operating points
of the DC transfer.

The table below compares the bench with the final clean-clone CI run of the
previous version (four searches side by side in separate processes, guided
searches with five clock periods before the first test). The new figures come
from ``signoff sim`` runs of this version at each corner, one after another on
a shared machine (schematic). The previous bench, run there at tt with one
search at a time, took 106.1 s and gave the CI run's figures exactly, so part
of the CI run's CPU came from its four searches side by side.

========================================  =========  =========  =========  =========  =========  =========  =====
Figure                                    tt, CI     tt, now    ss, CI     ss, now    ff, CI     ff, now    Unit
========================================  =========  =========  =========  =========  =========  =========  =====
Threshold range, smaller end              167.6129   167.5900   158.7877   158.7867   176.1485   175.9731   mV
Largest step, every code                  2.7996     2.8021     2.6524     2.6535     2.9472     2.9499     mV
Code of the largest step                  125        126        125        125        125        126
Smallest step                             2.7023     2.7016     2.5745     2.5717     2.8300     2.8304     mV
Largest step, its DAC alone               2.7564     2.7574     2.6113     2.6125     2.9019     2.9031     mV
Every step rising                         1          1          1          1          1          1          flag
Worst residual against the DC transfer    0.674      0.673      0.462      0.471      0.857      0.796      mV
Tests over the twelve codes               180        139        226        157        328        148
CPU                                       220.7      105.0      217.0      111.3      458.1      186.0      s
========================================  =========  =========  =========  =========  =========  =========  =====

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
lane, and the bench's reference is now a 100 Ohm source like its data. With
both sides behind 100 Ohm the inputs settle by the second edge, so
slicer_offset's searches now give the clocks one period.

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
time step above 2 ps at tt and ss and above 1.5 ps at ff. At 2 ps at ff, KLU
aborted three runs of four, the gear method moved thresholds by up to 0.1 mV,
and the default solver took two to three times the CPU, so ff stays at 1.5 ps.

5.7 Operating points of the DAC transfer
----------------------------------------

Cause: a DC sweep of the code lines did not converge, and every operating
point of the bank from its start values meets a singular matrix in the
slicers' high-impedance nodes. At the default reltol two stepping orders left
taps 30 uV apart at ff, and about one point in 500 ended in NaN on every node.

Fix: the bank's own operating point skips plain Newton, takes three gmin
steps and then source stepping, at reltol 1e-6, where the two orders agree
within 1 uV. It is solved at code 64 alone, and every other code is a point
of the bank's DC copy started from that solution (section 4.6). The bench
checks that every error in its log is a failed operating point and runs those
points again with dynamic gmin stepping.

5.8 Thresholds that rise through a run
--------------------------------------

Cause: the droop term holds a level flat at the slicer input by raising the
data source by the level over the coupling time, 1.9 mV a nanosecond at
code 126 at ff. The data node and ``drive`` climb with it, and a slicer's
threshold moves with their voltage although its input does not. O- at
code 126 at ff, held at 173.3 mV, kept its input difference 5 ps before each
edge within 5 uV over 9 ns, while its output difference 10 ps after the edge
fell as a threshold rising by 0.21 mV (0.023 mV/ns) would make it, scaled by
the reading of a level 0.1 mV higher. Raising the data node by 19 mV at the
operating point, where the coupling keeps it from the slicer input, moved the
same reading by 0.25 mV at once, so the threshold follows the data node by
about 0.013 mV per mV there. At code 64, with the level near zero, the
reading moved by less than 0.001 mV/ns, and at code 0 it fell at a quarter
of its rate at code 126 (its gain was not read there). Which device carries the dependence was not isolated. The
mean kickback, which shifts both inputs of each slicer when the clocks start
and then settles over the coupling time, raised the data and reference
inputs alike (0.06 and 0.08 mV over 10 ns at code 126) and is not the cause.
The rise has no end to settle to, since the data node keeps climbing while
the level is held.

These readings come from the trim bench's deck at ff with seed 1
(schematic), the level held by the same sources. A lane decides a level
with the data node at vdd/2 plus the level, which is where a held level's
run starts.

Fix: each slicer is searched in a run of its own after a reset, so its
deciding tests fall within about 1 ns of the level step, where the data
node lies within about 2 mV of vdd/2 plus the level at ff. With the four
slicers in one run, the last one searched at a code tested up to 2.9 ns into
the run, and the previous clean-clone CI run's bench tested up to 8.5 ns in.
Thresholds at codes 111 to 127 at ff therefore lie up to 0.21 mV below the
CI run's, and up to 0.07 mV below those of four slicers to a run.

5.9 Trimmed thresholds bisected in an untrimmed bank
----------------------------------------------------

Cause: slicer_offset bisected each code of a pair with the other three slicers
at whichever code their own pairs needed in that run, so a kept-code threshold
carried the codes of slicers that the trimmed bank never holds. This moved
kept-code thresholds by up to 0.38 mV at ff.

Fix: the second run holds every slicer at its kept code (section 4.4). It also
leaves out the runs that bisected the code of each pair that is not kept.

6. Open Items
=============

The items below were not closed.

- The slicer's memory of about 0.2 mV (section 4.2) comes from the SR latch,
  which this bank does not own. A latch whose inputs see the same load in both
  states (for example an inverter on each slicer output ahead of a NOR latch)
  would remove it, but adds delay to the decision loop.
- A slicer's threshold moves with the decisions of the other clock's slicers
  on the edge before it, by 0.16 mV for O+ of seed 18 at ff, because their
  reset kick lands on its own edge. It is the likely cause of the difference
  between a step with one DAC swept alone and with four together. The other
  slicers' codes moved kept-code thresholds by up to 0.38 mV at ff (section
  4.4).
- slicer_offset stays above the plan's CPU aim (section 4.4). Its code-64 run
  is now the larger part. The StrongARMs, latches and calibration switches
  carry the kicks and the slicer memory, so they stay in every run. The
  searches at ss keep the full trim DACs, because held DACs there moved the
  order of the tests and with it the code-64 thresholds by up to 0.018 mV. Three ways to shorten the searches moved
  thresholds or saved little at tt. On seeds 1 to 4, a slicer's first test
  without its firm edge, used only to aim the next, took more tests and moved
  code-64 thresholds by up to 0.017 mV, and leaving out the firm edge after a
  1, only where no other slicer's threshold lay within 0.3 mV of the span from
  the last level to the firm level, applied to 6 tests of 94. On seeds 1 and
  3, a 2.5 ps step moved code-64 thresholds by up to 0.027 mV.
- The device that makes a threshold follow the data node's voltage
  (section 5.8) is not isolated. The same dependence may form the V of the
  residual against the DC transfer (section 3).
