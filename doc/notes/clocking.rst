.. -----------------------------------------------------------------------------
.. clocking.rst
.. Clocking, dividers and 1:4 demultiplexer datasheet
.. -----------------------------------------------------------------------------

Clocking and Demultiplexer
==========================

1. Design
---------

The slicer clocks ck and ckb are buffered from the bench clocks by clk_buf, two
inverter chains whose first-stage outputs are cross-coupled by half-strength
inverters to hold them 180 degrees apart. A second clk_buf clocks the
divider-reset synchroniser, so its flip-flops do not load ck and ckb unevenly.

A div2 on ck makes the 4 GHz clocks and a second div2 on c4i makes the 2 GHz
clocks. Each div2 is a pair of static latches in a loop with one inversion. The
in-phase latch is transparent while its clock is high and the quadrature latch
while it is low, so c4i switches after ck rises and c4q after ck falls. clk_2g
is c2i through two inverting stages, and the stage between them (clk_2gb)
clocks the demux output register.

The demux splits each 8 Gb/s stream in two stages and re-times the word on the
falling edge of clk_2g. Four flip-flops on the 4 GHz phases, each behind a
delay_cell, sample every bit about 25 ps after the ck edge that follows its
decision, which is the middle of the decision's valid window. Six flip-flops on
the 2 GHz phases hold the first six bits of a word, and the output register
takes those six and the last pair straight from the 4 GHz stage. Every
flip-flop is the 16-device dff. The clocking assembly holds 268 devices and the
demux 304.

2. Ports
--------

The leaf cells below are used by the two assemblies. The small gates nand2,
nor2, clock_inverter and delay_cell have ports ``a [b] y vdd vss``.

==========  ====================================  ===================================================
Cell        Ports                                 Function
==========  ====================================  ===================================================
clk_buf     ck ckb outp outn vdd vss              complementary clock buffer, 4 and 16 fins
div2        clk clkb rst i ib q qb vdd vss        divide by two, i after clk rises, q after it falls
dff         d clk q qb vdd vss                    static master-slave flip-flop, rising edge
==========  ====================================  ===================================================

The assemblies have the ports below. The clocking assembly also brings out
clk_2gb, which clocks the demux output register.

==========  ====================================================================
Assembly    Ports
==========  ====================================================================
clocking    ck_in ckb_in div_rst ck ckb c4i c4ib c4q c4qb c2i c2ib c2q c2qb
            clk_2g clk_2gb vdd vss
demux       e eb o ob c4i c4ib c4q c4qb c2i c2q c2qb clk_2gb d0 ... d7 vdd vss
==========  ====================================================================

eb and ob are not used inside the demux. While its rst input is high, div2
holds i low and q high.

3. Demultiplexer Timing
-----------------------

Ck cycles are counted here from the ck rising edge on which c2i rises (n = 0).
The even bits of a word are decided on the ck rising edges 1 to 4 and the odd
bits on the ck falling edges 1.5 to 4.5. The table gives the path of each bit.

====  ======  =================  ===============  ================
Bit   Stream  4 GHz stage        2 GHz stage      Output register
====  ======  =================  ===============  ================
d0    e       even_b, c4qb       word_0, c2qb     clk_2gb, n = 6
d1    o       odd_a, c4i         word_1, c2qb     clk_2gb, n = 6
d2    e       even_a, c4q        word_2, c2i      clk_2gb, n = 6
d3    o       odd_b, c4ib        word_3, c2i      clk_2gb, n = 6
d4    e       even_b, c4qb       word_4, c2q      clk_2gb, n = 6
d5    o       odd_a, c4i         word_5, c2q      clk_2gb, n = 6
d6    e       even_a, c4q        none             clk_2gb, n = 6
d7    o       odd_b, c4ib        none             clk_2gb, n = 6
====  ======  =================  ===============  ================

The 2 GHz edges sit near the middle of the odd-bit windows of the 4 GHz stage,
so each even bit is taken off-centre. By the tt edge times every 2 GHz and
output-register sample lies at least 65 ps from the nearest change of its data,
an estimate that no run has measured directly. The logic samples d on the
rising edge of clk_2g at n = 8, 913 ps after the decision of d0 at tt.

The dff captures data that settles 10 ps before the clock crossing and ignores
data that changes at the crossing or later, at tt, ss and ff. Its clock to q
delay into one flip-flop is 12.6 to 15.6 ps at tt, 14.6 to 19.8 ps at ss and
11.3 to 13.0 ps at ff, with the clock driven through 100 Ohm with 15 ps edges.

4. Divider Reset
----------------

div_rst is an asynchronous request. Two flip-flops on the synchroniser clock
take it in, and the hold starts on the first ck rising edge (edge A) on which
c2i and c2q are both high. The sequence below follows from edge A.

=============  ===================================================================
Edge           Event
=============  ===================================================================
A              start is set. c2i falls on its own about 20 ps later
A + 0.5        reset_2g holds the 2 GHz divider with c2i low and c2q high
A + 1          reset_4g holds the 4 GHz divider just after c4i falls on its own
A + 4          reset_2g is released, c2q falls while c4i is still frozen low
A + 5          reset_4g is released in a ck high phase
A + 5.5        c4q falls
A + 6          c4i and then c2i rise, and clk_2g restarts in its former phase
=============  ===================================================================

clk_2g stays low for 6 ck cycles (750 ps), so one clk_2g cycle is skipped.
Each divider is held only once its outputs have reached the held levels.
reset_4g crosses half supply 6 to 8 ps after c4i has fallen on its own, and in
one request at each corner no divider output pulse was narrower than in free
running (124.5 ps at 4 GHz, 245.9 ps at 2 GHz). By the cycle count the
restart comes at most 13 ck cycles (1.6 ns) after div_rst rises. div_rst must
stay high until then and low for at least 8 ck cycles between requests. A request withdrawn during the hold ends it early. The release is
then still made on the same edges, but the word boundary moves by whole bit
pairs.

Because the hold starts and ends on fixed divider phases, a request leaves the
word boundary where it was. The divider state at power-up sets that boundary,
and every start state gives a time-ordered word, rotated by whole bit pairs.

5. Results
----------

The figures below come from transistor-level runs of the two benches with one
mismatch draw (seed 1). demux_tran drives e and o from PWL sources through 100
Ohm with 15 ps edges at the slice timing (change 45 ps after the ck edge,
valid to 130 ps, then the inverse bit until the next change). Its data carry
PRBS7, and the words are checked after a divider reset request. The four PWL
sources are written by rxlane/demux_stimulus.py, and tests/test_demux_stimulus.py
checks that the script reproduces them and that each stream carries the
pattern on its own phase.

Both decks are sign-off benches and run through sign-off, as below for one
corner (``make r3`` and ``make demux``).

::

    signoff sim signoff/rx_lane.toml divider_reset --corner CORNER
    signoff sim signoff/rx_lane.toml demux_tran --corner CORNER

===============================  =======  =======  =======  ======
Figure                           tt       ss       ff       Unit
===============================  =======  =======  =======  ======
Words checked                    35       35       35       words
Bits checked                     280      280      280      bits
Bit errors                       0        0        0        bits
d0 is an even bit                yes      yes      yes
clk_2g fall to d change, min     9.6      11.8     8.2      ps
clk_2g fall to d change, max     17.4     24.7     13.4     ps
ck_in to ck delay                13.3     16.5     11.4     ps
Even sampling clock after ck     24.1     30.9     20.0     ps
Odd sampling clock after ck      20.2     25.9     16.7     ps
Clocking assembly power          178      155      219      uW
Demux power                      53       46       66       uW
===============================  =======  =======  =======  ======

The sampling clock rows give the earlier of the two delayed 4 GHz phases at the
flip-flop clock pins. The flip-flop takes the data 6 to 10 ps before its clock
crossing. Both power rows are below their plans (0.8 mW for the clock buffers,
0.5 mW for the demux and dividers) even when the whole clocking assembly is
counted against either plan. Slicer and latch clock pins are modelled as 4 fF on ck and ckb.

r3_divider_reset sends eight requests 65 ps apart over one clk_2g period, and
is the sign-off bench divider_reset. Its three rows are the project's own, at
every corner: the shortest clk_2g high phase (high_min_ps) and low phase
(low_min_ps) must each be at least 225 ps, and restart_equal must be 1, which
means that every request restarted clk_2g on the same ck edge of the same ck
cycle of four. The table gives the worst case over the eight requests, from
the sign-off bench at each corner. All three rows are met.

The requests are 2 ns long and start every 3.065 ns, six clk_2g periods and
65 ps, with the first at 1 ns. Each request's edges are walked from 0.6 ns
before it to 2.4 ns after it, and the run ends at 25.5 ns with a maximum step
of 2 ps. In the waveforms at tt the hold count of a request cleared about
1 ns after the request fell, and the next hold started 0.44 ns or more after
that, so every request met an idle reset sequence. The figures below come
from ``signoff sim`` at each corner on this deck.

===============================  =======  =======  =======  ======
Figure                           tt       ss       ff       Unit
===============================  =======  =======  =======  ======
Restart, ck rise to clk_2g rise  46.5     64.8     35.5     ps
Restart equal for all requests   yes      yes      yes
Shortest clk_2g high phase       254.2    254.8    253.6    ps
Shortest clk_2g low phase        245.8    245.1    246.2    ps
clk_2g pause                     745.8    745.2    746.3    ps
===============================  =======  =======  =======  ======

The restart also falls in the same ck cycle of four for every request, so the
phase is equal modulo 500 ps and not only modulo one ck cycle.

The deck ran before with requests 4.065 ns apart, a 1 ps step and 32.5 ns.
Against that run (the clean-clone CI run of 8b16644) the shortest phases
moved by 0.1 ps at most and the restart phase by 0.14, 0.11 and 0.27 ps at tt,
ss and ff. Each request met clk_2g at the same offset within its period in
both runs, so the moves come from the time step, which places each crossing
between coarser points.

Both benches were also run once outside CI at four crossings of the locked
corners, by ``make crossed`` (for example ``signoff sim signoff/rx_lane.toml
divider_reset demux_tran --corner ss --at temp=0``). ss cold is the ss models
at 0 C and 0.665 V, and ff hot the ff models at 85 C and 0.665 V. Neither deck
nor the cells below it use rscale, and sign-off refuses ``--at rscale`` on a
deck that never uses it, so the last two columns move cscale alone (0.85 at
ss, 1.15 at ff). Every divider-reset row holds and every word is right, as
the table below shows. The divider-reset figures of these crossings come from
the former deck (requests 4.065 ns apart, 1 ps step) and were not run again.

===============================  ========  ========  ==========  ==========  ======
Figure                           ss cold   ff hot    ss, C -15   ff, C +15   Unit
===============================  ========  ========  ==========  ==========  ======
Shortest clk_2g high phase       255.0     254.1     254.9       253.8       ps
Shortest clk_2g low phase        245.0     245.8     245.0       246.2       ps
Restart equal for all requests   yes       yes       yes         yes
Restart, ck rise to clk_2g rise  59.8      41.2      57.4        39.2        ps
Bit errors in 280 bits           0         0         0           0           bits
d0 is an even bit                yes       yes       yes         yes
clk_2g fall to d change, min     11.3      9.1       11.6        8.3         ps
clk_2g fall to d change, max     23.0      16.5      23.7        13.8        ps
ck_in to ck delay                15.6      12.4      15.5        11.9        ps
Clocking assembly power          144       184       147         229         uW
Demux power                      42        56        46          67          uW
===============================  ========  ========  ==========  ==========  ======

The widest span of clk_2g fall to d change over the locked and crossed corners
stays 8.2 to 24.7 ps, the span that the logic flow takes as its input delays.

6. Design Notes
---------------

**Flip-flop write failure.** Symptom: the reset start flag rose only to 0.25 V
and the hold never began. Cause: the complement output was the slave storage
node, and the following flip-flop's master keeper joined the slave keeper
against the transmission gate. Fix: qb is driven by an inverter from q, and no
storage node leaves the cell.

**Early 4 GHz sampling.** Symptom: at tt the first demux stage would have
sampled about 2 ps after ck for odd bits and 10 ps after for even bits, against
a window centred at 25 ps. Cause: c4i switches 9 ps and c4q 17 ps after ck,
and the flip-flop takes its data a few ps ahead of its clock. Fix: a
delay_cell of two single-fin inverters on each 4 GHz phase.

**Divider q under reset.** Symptom, found on the schematic before the first
run: q would toggle with the clock while the divider was held. Cause: q was buffered from the quadrature storage node, which the
transmission gate and the keeper drive alternately under reset. Fix: q is
taken from the NAND output b through two inverters.

**Hold start decode.** By hand timing, sampling c4i and c2q on a ck falling
edge would have left about 10 ps of setup at ss. The start now samples c2i and
c2q on a ck rising edge, roughly 50 ps from either change, and the hold of the
2 GHz divider follows half a cycle later from a second flip-flop.

**Simulation time.** A first netlist with a 24-device flip-flop and an
eight-stage hold counter ran 5 ns of the clocking alone in 4.5 CPU minutes.
The flip-flop now has unclocked single-fin LVT keepers and 16 devices, and the
hold counter has five stages. In the runs above demux_tran took 5.5 to 8 CPU
minutes for 22 ns. r3_divider_reset took 154 to 163 s a corner for 32.5 ns
at a 1 ps step in the CI run of 8b16644. In the ``signoff sim`` runs of the
table above it took 59 to 62 s a corner for 25.5 ns at a 2 ps step, while the
former deck took 112 s at tt on the same machine.

**Bench scripts.** In a .control block ``<`` and ``>`` redirect input and
output, so comparisons must use lt, gt, le, ge, eq and ne. A measure that finds
no crossing prints an error line that fails the run, so the benches search for
edges only where the waveform must have them.

**A stopped clk_2g.** A known-answer test of the divider-reset deck
(tests/test_divider_reset.py, the deck's own measurement lines on PWL clocks)
found that a clk_2g stuck high held the deck's edge walk in place, because a
failed measure keeps its old value, so ngspice ran until sign-off's time-out.
The walk now leaves when the next rising edge does not lie past the last one,
and the failed measure voids the run. The figures of the deck at ss are
unchanged.

7. Not Covered
--------------

Only mismatch seed 1 was run. The slicer and latch clock loads are capacitors,
and e and o come from bench sources, not from the decision path. The four
divider start states that the operating point allows were also forced at tt
with .ic in scratch copies of demux_tran without a reset request. Each gave 0
errors in 120 bits with d0 an even bit, and the four first words came 125 ps
apart, one bit pair per state. A request withdrawn during the hold was not
simulated.
