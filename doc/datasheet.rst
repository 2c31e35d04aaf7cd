.. -----------------------------------------------------------------------------
.. datasheet.rst
.. Receive lane datasheet
.. -----------------------------------------------------------------------------

==============================
wraplinkrx Receive Lane
==============================

1. Design
=========

The lane receives one VCSEL channel at 16 Gb/s NRZ (UI 62.5 ps) and delivers
8-bit words at 2 GHz, in ASAP7 FinFETs at 0.7 V. The photodiode current enters
a shunt-feedback inverter TIA whose output is AC coupled into an inverter
Cherry-Hooper stage. An identical replica chain with no input biases both
Cherry-Hooper inputs and, through an RC low-pass, gives the slicers a quiet
reference that follows the supply.

Four StrongARM slicers work at half rate, E+ and E- on the rising edge of ck
and O+ and O- on the rising edge of ckb. Both slicer inputs are AC coupled.
The data side is biased at the mid tap of a shared ladder and each reference
side at the output of its own 7-bit trim DAC, so a slicer's threshold is a
resistor ratio times vdd (one code is vdd/250) and carries its offset
correction, the eye centre and +h1 or -h1. SR latches hold the decisions, a
select per phase takes the +h1 or -h1 decision by the other phase's latched
bit, and a D latch per phase holds the chosen bit for the demultiplexer. The
demultiplexer turns each 8 Gb/s stream into four bits at 2 GHz and presents
d[7:0] just after the falling edge of clk_2g, d[0] being the earliest bit.

The bench drives complementary 8 GHz clocks rail to rail with 15 ps edges
through 100 Ohm. Two dividers make the 4 GHz and 2 GHz quadrature clocks, and a
synchroniser on ck turns the logic's divider-reset request into a hold of a
fixed count of ck cycles that never cuts a clk_2g pulse short.

Block design notes, sizes and block figures are kept beside this datasheet:
front end, slicer bank, decision path, and clocking and demultiplexer.

2. Ports
========

The slice (circuits/assembly/rx_slice.sp) has the ports below.

======================  =========  =============================================
Port                    Direction  Function
======================  =========  =============================================
pad                     in         photodiode pad, behind the bond wire
ck_in, ckb_in           in         8 GHz clocks, complementary, CMOS levels
cal_en, cal_enb         in         calibration select and its complement
div_rst                 in         divider-reset request, asynchronous
ep0..ep6 ... om0..om6   in         trim codes of E+, E-, O+ and O-, bit 0 LSB
d0..d7                  out        word, d0 the earliest bit, changes after the
                                   falling edge of clk_2g
clk_2g                  out        2 GHz word clock to the logic
vdd, vss                supply     0.7 V +-5 %
======================  =========  =============================================

The logic drives cal_en and cal_enb as a complementary pair, so the slice needs
no inverter for the calibration switch.

3. Operating Conditions
=======================

The three corners below are those of the specification. Resistors and
capacitors are ideal with the stated spread, every local net carries 0.15 fF,
and every transistor carries a threshold offset drawn at 15 mV / sqrt(nfin)
sigma from a fixed seed (seed 1 unless stated).

======  =======  =====  ===========  ================
Corner  Models   vdd    Temperature  R and C
======  =======  =====  ===========  ================
tt      TT       0.700  25 C         nominal
ss      SS       0.665  85 C         +15 %
ff      FF       0.735  0 C          -15 %
======  =======  =====  ===========  ================

4. Lane Characteristics
=======================

The figures below come from the lane bench (rxlane/lane.py) on the schematic,
with every block of the data path as transistors, PRBS7 at 60 uApp and both
aggressors switching. Each column is one run of ``signoff sim
signoff/rx_lane.toml lane --corner CORNER``. The bench first measures the
front end's pulse response and each slicer's threshold at the lane's mismatch
draw, derives the trim codes and the sampling phase, and then runs the PRBS7
transient.

LANE_TABLE

The eye is taken at the data-side slicer input against the mid tap. Its h1 is
fitted at the best delay, and the width is the open span with that h1 held
fixed, as a loop-unrolled DFE applies it. The error count covers the bits
simulated and proves no low bit error rate, and ngspice's devices are silent
in a transient.

5. Block Characteristics
========================

The block runs of the design review give the figures below. Each is a
schematic run at mismatch seed 1.

BLOCK_TABLE

6. Open Items
=============

Every row of the specification that is not met or not built yet is listed with
its reason in signoff/pending, which CI prints with the sign-off verdict. These
include the model, the SystemVerilog logic and its flow, the block sign-off
benches (noise, crosstalk, slicer offset and trim), the planted faults and the
slicer bank layout.
