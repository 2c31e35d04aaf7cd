.. -----------------------------------------------------------------------------
.. decision.rst
.. Speculative select and D latch design notes
.. -----------------------------------------------------------------------------

=============
Decision Path
=============

1. Design
=========

Each phase has two speculative slicers, E+ and E- on the rising edge of ck and
O+ and O- on the rising edge of ckb, and their SR latches hold the two
candidate decisions. A 2:1 select (spec_mux) per phase passes the +h1
decision when the previous bit was 1 and the -h1 decision when it was 0. The
previous bit is taken from the other phase's D latch, so the even select is
driven by ``o``/``ob`` and the odd select by ``e``/``eb``. Each select feeds a
static D latch (dlatch), transparent while its own clock is high, whose output
holds the decided bit for the first demux stage.

The select is a pair of clocked-inverter branches into ``outb``, one enabled
by ``sel`` and one by ``selb``, and an inverter makes ``out``. The select
devices sit at the rails, because the select settles half a period before the
data arrives. The D latch makes its own clock complement. Two clocked inverters
write ``d`` and ``db`` onto the storage nodes while ``clk`` is high, two
clocked keepers hold them while ``clk`` is low, and separate inverters drive
``q`` and ``qb``, so the storage nodes never see the select and demux loads.
Only the true outputs of the SR latches are used. Their ``qb`` outputs are
ports of the assembly so that the slicer bank wires one to one.

The decision loop closes within one UI. The slicer and its SR latch resolve,
the select passes the chosen candidate, and the D latch must hold it before
its clock falls, one UI after the slicer edge. The other phase's latch is
opaque during this time, so the select is steady while this latch is
transparent.

When the other phase then decides its next bit, the select may move while this
latch is opaque, and the select output changes to the other candidate. This
latch passes that candidate when it reopens at its next clock edge, until the
new decision arrives. A bit is therefore valid at ``e`` from its decision
until shortly after the latch reopens (about 140 ps after its own slicer edge
at ss), not until the next decision. The first demux stage must sample inside
that window.

2. Ports
========

The two leaf cells have the ports below, in this order.

==========  ========================================  =======================================
Cell        Port                                      Function
==========  ========================================  =======================================
spec_mux    plus, minus                               +h1 and -h1 decisions (SR latch q)
spec_mux    sel, selb                                 previous bit and its complement
spec_mux    out, outb                                 selected decision and its complement
spec_mux    vdd, vss                                  supply
dlatch      d, db                                     data and its complement
dlatch      clk                                       transparent while high
dlatch      q, qb                                     latched data and its complement
dlatch      vdd, vss                                  supply
==========  ========================================  =======================================

The assembly ``decision`` has the ports ``ep_q ep_qb em_q em_qb op_q op_qb
om_q om_qb ck ckb e eb o ob vdd vss``. The even latch is clocked by ``ck`` and
gives ``e``/``eb``, and the odd latch is clocked by ``ckb`` and gives
``o``/``ob``.

3. Device Sizes
===============

Every device is SLVT with l = 20 nm. The sizes are listed below.

==========  ==========================  =====  ======================================
Cell        Devices                     Fins   Reason
==========  ==========================  =====  ======================================
spec_mux    branch stacks               3      6 fins of load on each SR latch output
spec_mux    output inverter             2      drives the latch's d input only
dlatch      clock inverter              2      four clocked gates
dlatch      input stages                3      set the setup time
dlatch      keepers                     1      clocked, never fight the input stages
dlatch      output inverters            2      other phase's select and demux inputs
==========  ==========================  =====  ======================================

Wider select stacks (4 fins, with a 3-fin output inverter) were simulated at
ss. They shortened the select by 2 ps and lengthened the SR latch by 0.5 ps, so
the 3-fin stacks were kept to hold the SR latch load down.

4. Timing
=========

4.1 Testbench
-------------

The timing was simulated with r1_decision_timing, the transistor testbench of
finding R1 of the Design Review of the Receive Lane Plan. It contains four
strongarm slicers with their sr_latch cells, the decision assembly, and four
dff cells as the first demux stage, each loaded by 0.5 fF. Mismatch is on at
seed 1.

The driver rxlane/decision_timing.py is the sign-off command bench
decision_timing. It writes its decks around the header and cells that sign-off
supplies for the corner, and takes the supply from sign-off as well, so a run
with a moved supply measures at that supply. No row reads the bench, so a whole
sign-off run leaves it out, and it is run as below (``make r1``). One corner
takes about 2 CPU minutes (Section 4.5).

::

    signoff sim signoff/rx_lane.toml decision_timing --corner ss,ff

The committed deck benches/r1_decision_timing.sp is the driver's deck at the
default settings, written by ``python3 -m rxlane.decision_timing
--write-deck``. The measurements (edge crossings, setup and hold, the decided
bits, the ramp thresholds and the worst over the cases) are tested on
synthetic waveforms with known answers in tests/test_r1_timing.py, which also
checks that the committed deck is the generated one.

The data reaches the four slicer inputs from a 100 Ohm source, so that each
level settles before the slicer edge and a weak bit keeps its 5 mV. Each
reference side sits on its tap (vdd/2 plus or minus h1, with h1 = 40 mV)
through 200 kOhm and holds kickback on 0.5 pF. Settling and kickback through
the Cherry-Hooper's output impedance are not covered here and are left to the
lane testbench. Before the timing runs, a slow ramp of the data measures each
slicer's threshold at the same seed, referred to the source voltages, and the
taps are corrected by it. The ramp resolves 1.6 mV per decision.

The ramp climbs 1.5625 mV per clock period on a grid that starts at -100 mV,
and only the two stretches from -70 to -10 mV and from 10 to 70 mV are run,
joined by one period of steeper climb. Every slicer edge in a stretch sees a
grid level, so a threshold within 30 mV of its tap is found as on one ramp
from -100 to 100 mV, and a larger offset stops the bench. The ramp deck holds
the slicers and SR latches without the decision path and the demux stage.
Mismatch is drawn as the instances expand, and these come last, so both decks
draw the same slicers (checked in tests/test_r1_timing.py).

The 8 GHz clocks are rail to rail with 15 ps edges through 100 Ohm. ckb is the
complement of ck delayed by the skew, so the duty cycle moves the odd slicer
edge. The 4 GHz demux clocks are bench sources with the same edges. The even
demux clocks are timed from the ck edge and the odd ones from the nominal ckb
edge, so the duty and skew cases move the odd window against a fixed sample.
The sampling phase is set at each corner to the middle of the worst window of
a run at 50 % duty without skew, and is then held for the four cases.

The pattern places 0-1-1 and 1-0-0 triplets with the middle bit on each phase,
among full-swing bits at plus or minus 150 mV. The middle sample lies 5 mV past
the threshold of the slicer that the select uses (-35 mV and +35 mV) or 5 mV
from zero (-5 mV and +5 mV). In each triplet the slicer that the select uses
last decided the other way, so the weak decision moves its SR latch, and E+
and E- differ, so the select change reaches the latch output at its reopening.
42 bits are checked in each case.

Setup is the time from the last change of the latch output to the sampling
edge, and hold the time from the sampling edge to the first change after it,
a change at the latch's reopening included. Changes are taken at vdd/2. A
bit is counted right when the flip-flop holds the bit sent. The decision time
runs from the slicer edge to the last change of the D latch input, and the
latch setup and hold are the times from that change to the latch's closing
edge and from the closing edge to the next change.

4.2 Results
-----------

The figures below are the worst over the 42 bits and over the four cases
(duty 47 % and 53 %, ckb 3 ps late and 3 ps early) at each corner. They come
from the schematic with mismatch at seed 1, by ``signoff sim
signoff/rx_lane.toml decision_timing --corner CORNER``, which prints them as
setup_ps, hold_ps, window_end_ps, sample_phase_ps, decision_ps,
latch_setup_ps, latch_hold_ps and errors. The last column gives the timing
plan of the Receive Lane Architecture, Section 3, and the window end expected
by the Design Review of the Receive Lane Plan.

==================================  ======  ======  ======  ======  ============
Parameter                           tt      ss      ff      Unit    Plan at ss
==================================  ======  ======  ======  ======  ============
Setup at the demux flip-flops       39.8    36.2    42.1    ps
Hold at the demux flip-flops        40.0    36.9    42.7    ps
Window end after the slicer edge    132.6   138.5   130.5   ps      125 to 130
Sampling phase after slicer edge    92.7    101.6   87.8    ps
Decision time to the latch input    34.2    43.7    29.0    ps      38
Latch input held before closing     25.0    15.6    30.3    ps      12
Latch input steady after closing    38.5    50.2    31.4    ps
Bits captured wrong                 0       0       0       of 168
==================================  ======  ======  ======  ======  ============

The stage delays of the weak bits at 50 % duty are listed below. The slicer
figure runs from the slicer edge to the SR latch output at vdd/2.

==================================  ======  ======  ======  ======  ============
Stage                               tt      ss      ff      Unit    Plan at ss
==================================  ======  ======  ======  ======  ============
Slicer and SR latch, 5 mV           20.9    26.9    17.1    ps      30
Select                              13.5    17.2    11.4    ps      8
D latch, d to q                     13.5    17.6    11.2    ps
==================================  ======  ======  ======  ======  ============

The select takes 17 ps at ss, about twice the plan's 8 ps. The slicer and SR
latch are 3 ps faster than planned, so the decision still reaches the latch
input 15.6 ps before the latch closes, against the 12 ps of the plan. The
window ends one clock-to-output delay after the latch reopens, which is later
than the 125 to 130 ps expected, so the hold figures include that delay.

4.3 Crossed Corners
-------------------

The bench was also run once outside CI at four crossings of the locked
corners, by ``make crossed`` (for example ``signoff sim signoff/rx_lane.toml
decision_timing --corner ss --at temp=0``). ss cold is the ss models at 0 C
and 0.665 V, ff hot the ff models at 85 C and 0.665 V, and the last two
columns move rscale and cscale to the other end of their spread. Every bit is
captured right, and no margin falls more than 0.1 ps below that of the ss
corner, as the table below shows.

==================================  =======  =======  ===========  ===========  ======
Parameter                           ss cold  ff hot   ss, R C -15  ff, R C +15  Unit
==================================  =======  =======  ===========  ===========  ======
Setup at the demux flip-flops       37.1     39.8     36.1         42.1         ps
Hold at the demux flip-flops        39.5     40.4     37.5         42.5         ps
Window end after the slicer edge    137.5    132.3    138.6        130.5        ps
Sampling phase after slicer edge    97.9     91.8     101.1        87.9         ps
Decision time to the latch input    40.6     33.6     43.3         29.1         ps
Latch input held before closing     18.5     25.7     16.0         30.2         ps
Latch input steady after closing    46.0     37.4     49.8         31.7         ps
Bits captured wrong                 0        0        0            0            of 168
==================================  =======  =======  ===========  ===========  ======

4.4 Power
---------

The SR latches, muxes and D latches draw 41 uW at tt (34 uW at ss, 51 uW at
ff) with the testbench pattern at 50 % duty, against the plan's 0.4 mW. The
pattern is not PRBS, so the figure is indicative only.

4.5 Run Time
------------

A corner runs six transients: the offset ramp, the run at 50 % duty that sets
the sampling phase, and the four duty and skew cases. On a shared development
machine the former ramp, 16 ns over the whole deck, took 77 s of the bench's
187 s at ss. The ramp now runs 10.4 ns on the slicers and SR latches alone
(Section 4.1), and the timing decks are unchanged. The table below gives the
CPU seconds of the bench, counting the driver and its ngspice runs, from the
clean-clone CI run of 8b16644 and from ``signoff sim`` runs of the present
bench on the development machine.

==================================  ======  ======  ======
Run                                 ss      ff      Unit
==================================  ======  ======  ======
Former bench, CI run of 8b16644     258     247     s
Present bench                       105     148     s
Offset ramp in the present bench    16      18      s
Each timing transient               16-19   24-28   s
==================================  ======  ======  ======

The timing transients are the same decks in both benches, so their spread
between runs comes from the load on the shared machine. Every figure that the
bench prints equalled that of the CI run, except the slicer offsets, which
moved by 2 uV at most. Without the decision path's D latches on ck and ckb,
the clock edges come 0.06 ps earlier on the ramp at ss, which is where the
2 uV arise, against the 1.6 mV resolution of the ramp. In the per-case lines
of the log, one latch hold at ff read 31.7 ps where it had read 31.8 ps.

5. Application Notes
====================

5.1 Slicer input source impedance
---------------------------------

With the data driven through 1 kOhm, the weak bits were decided wrong at ss,
and the ramp gave apparent slicer offsets of up to 40 mV. The four slicers'
24-fin input pairs kick back into the shared input through the source
resistance, which moved the input by up to 20 mV at the slicer edge, and the
shift depended on the preceding bits. The testbench now drives the data
through 100 Ohm and refers the ramp thresholds to the source voltages, so the
static part of the kickback is trimmed out with the offset.

5.2 Weak decisions that move no latch
-------------------------------------

In the first pattern the slicer that the select used had already decided the
same way one bit pair earlier, so the weak decision left its SR latch in place
and the slow path was never timed. Each triplet is now preceded by a repeat of
its first bit, and every weak decision moves its SR latch.
