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

==============================  ==========  ==========  ==========  ======================
Figure                          tt          ss          ff          Limit
==============================  ==========  ==========  ==========  ======================
Bits compared                   254         254         254         at least 254
Bit errors                      0           0           0           0
Eye height, h1 removed          132.4 mV    90.1 mV     155.6 mV    60 mV at ss
Eye width, h1 removed           0.951 UI    0.944 UI    0.899 UI    0.40 UI at ss
Energy per bit                  0.313 pJ    0.216 pJ    0.473 pJ    0.6 pJ at tt
h1 (pulse response)             44.2 mV     48.7 mV     29.5 mV
Sampling delay after bit start  88 ps       94 ps       85 ps
Trim codes E+, E-               79, 48      82, 45      74, 54
Trim codes O+, O-               79, 48      82, 45      74, 54
Latency, bits                   28          28          28
CPU of the bench                1126 s      1173 s      1236 s
==============================  ==========  ==========  ==========  ======================

The eye at ss is shown below, before and after h1 is removed
(doc/figures/eye_ss.png, made by rxlane/plots.py from the ss run). The slicers'
kickback is visible just after each clock edge.

.. image:: figures/eye_ss.png

The eye is taken at the data-side slicer input against the mid tap. Its h1 is
fitted at the best delay, and the width is the open span with that h1 held
fixed, as a loop-unrolled DFE applies it. The error count covers the bits
simulated and proves no low bit error rate, and ngspice's devices are silent
in a transient.

5. Block Characteristics
========================

The block runs of the design review give the figures below. Each is a
schematic run at mismatch seed 1.

======================================  =============  =============  =============  ======================
Figure                                  tt             ss             ff             Run
======================================  =============  =============  =============  ======================
Front-end transimpedance at 1 GHz       3.47 kOhm      2.79 kOhm      3.63 kOhm      r5_frontend_ac
Front-end bandwidth                     9.32 GHz       5.66 GHz       14.4 GHz       r5_frontend_ac
Input-referred noise to 16 GHz          0.99 uA        1.01 uA        0.98 uA        r5_frontend_ac
Front-end power (replica included)      4.26 mW        2.83 mW        6.63 mW        r5_frontend_ac
Demux setup, worst                      39.8 ps        36.2 ps        42.1 ps        r1_decision_timing
Demux hold, worst (reopening included)  40.0 ps        36.9 ps        42.7 ps        r1_decision_timing
clk_2g to d, min and max                9.6, 17.4 ps   11.8, 24.7 ps  8.2, 13.4 ps   demux_tran
clk_2g shortest high after reset        254.2 ps       254.8 ps       253.7 ps       r3_divider_reset
clk_2g restart after ck edge            46.4 ps        64.7 ps        35.3 ps        r3_divider_reset
======================================  =============  =============  =============  ======================

6. Open Items
=============

Every row of the specification that is not met or not built yet is listed with
its reason in signoff/pending, which CI prints with the sign-off verdict. These
include the model, the SystemVerilog logic and its flow, the block sign-off
benches (noise, crosstalk, slicer offset and trim), the planted faults and the
slicer bank layout.
