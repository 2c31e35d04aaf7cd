.. -----------------------------------------------------------------------------
.. logic.rst
.. Lane logic design notes
.. -----------------------------------------------------------------------------

==========
Lane Logic
==========

1. Design
=========

The logic in rtl/ has one module a file: gearbox, prbs_checker, registers,
sequencer, reset_sync and the top level rx_logic. It runs on two clocks that
share one source. The gearbox takes d[7:0] into its input register on the
rising edge of clk_2g, shifts the bytes into a word and divides clk_2g by four
with a flip-flop of its own, which is clk_500. Everything else runs on
clk_500, so the only crossing is the gearbox's holding register. That register
loads on the clk_2g edge on which clk_500 falls, two clk_2g periods before
clk_500 rises and samples it, which holds in RTL simulation, where the derived
clock's edge falls in the same time step as clk_2g's, and in the routed logic.

Each clock has its own reset synchroniser with asynchronous assertion. clk_500
does not run while the divider is held in reset, so its domain is reset
directly from rst_n and released two clk_500 edges after clk_500 starts. The
register port can be used from then on.

A divider-reset request stops clk_2g low for about 746 ps. Every register of
the logic is clocked by clk_2g or by clk_500, which only stretches, so nothing
but the word boundary is lost. The bits of the pause are lost in whole pairs,
so even word bits stay even-phase bits, and the checker synchronises again.

2. Sequencer
============

One bisection engine serves every search. A probe sets codes, waits
WAIT_CYCLES and counts ones over DENSITY_WORDS words on the selected bits, and
the density is compared with a target of one, two or three quarters by
comparing four times the ones with the target times the count, so no divider
is needed. The bracket starts at the ends of the range, which are taken on
trust until the bracket closes on one of them. That end is then measured, and
a step whose crossing lies outside the range fails. The last pair keeps the
code whose density lies nearer the target.

Offsets are searched for half ones with cal_en set. The eye centre is the mean
of the three-quarter and quarter ones points, not the half-ones point, because
PRBS7 carries 64 ones in 127 bits. On a plateau of density 64/127 the half
point would sit at the upper edge of an open eye, not at its centre. Each
speculative threshold is the midpoint of its conditional plateau's quarter and
three-quarter edges, where only bits whose previous bit has the slicer's sign
are counted. That midpoint is half the 0-to-1 h1 cursor from the centre.

3. Design Failures
==================

**Speculative thresholds at twice the tap.** Before the sequencer existed, the
lane bench placed E+ and O+ at the centre plus the h1 cursor of the 0-to-1
pulse response, and E- and O- at the centre less it (codes 81 and 47 at tt).
A loop-unrolled DFE compares each bit with the level halfway between the two
candidates that the previous bit allows, which is half that cursor from the
centre. The lane was error-free because its eye was wide, with about 23 mV of
the margin given away. The sequencer finds the plateau midpoints on the model,
within one code of the ideal codes at every corner (codes 72 and 55 at tt).

**cal_en left set after an offset failure.** The first sequencer cleared
cal_en on a step time-out but not when a slicer's offset lay outside the range,
so the slice stayed in calibration in the failure state. The logic bench's
calibration-failure case caught it (fail code 2 and slicer E- were right, and
cal_en was still 1). Every path into FAILED now clears cal_en.

**A slow checker in simulation.** The first checker wrote its mismatch and
generator vectors bit by bit in loops inside always_comb. Icarus re-evaluated
the dependent processes for each bit, and a clk_2g cycle cost about 80 us of
CPU. Vector expressions, a generate chain for the free-running register and
$countones bring it to about 12 us, and a bring-up now takes about 40 CPU
seconds in the cocotb bench.
