.. -----------------------------------------------------------------------------
.. datasheet.rst
.. Receive lane datasheet
.. -----------------------------------------------------------------------------

==============================
wraplinkrx Receive Lane
==============================

1. Description
==============

The lane receives one VCSEL channel at 16 Gb/s NRZ (UI 62.5 ps) and delivers
8-bit words at 2 GHz, in ASAP7 FinFETs at 0.7 V. The photodiode current enters
a shunt-feedback inverter TIA whose output is AC coupled into an inverter
Cherry-Hooper stage. An identical replica chain with no input, whose pad
carries a dummy capacitor in place of the photodiode, biases both
Cherry-Hooper inputs and drives the reference side of every slicer directly.
Supply ripple then reaches both inputs of each slicer alike, and the slicer
rejects it as common mode.

Four StrongARM slicers work at half rate, E+ and E- on the rising edge of ck
and O+ and O- on the rising edge of ckb. Both slicer inputs are AC coupled.
Each slicer has its own data-side coupling capacitor, biased through Rs at
vdd/2 - T by its own 7-bit trim DAC between the shared ladder rails, and its
reference side is biased at the ladder's mid tap. Both inputs therefore sit at
vdd/2 whenever a slicer decides at its threshold T, a higher code gives a
higher threshold (about vdd/258 a code), and the threshold carries the offset
correction, the eye centre and +h1 or -h1. SR latches hold the decisions, a
select per phase takes the +h1 or -h1 decision by the other phase's latched
bit, and a D latch per phase holds the chosen bit for the demultiplexer. The
demultiplexer turns each 8 Gb/s stream into four bits at 2 GHz and presents
d[7:0] just after the falling edge of clk_2g, d[0] being the earliest bit.

The Cherry-Hooper stage sets the front end's upper band limit with a gate
resistor ahead of its transconductor and a gate-capacitance load at its
output. Both poles follow the devices' own capacitance, which moves against
the resistor spread, so the band limit changes little over the corners and the
aggressors' fast edges are kept from the slicers.

The bench drives complementary 8 GHz clocks rail to rail with 15 ps edges
through 100 Ohm, on one fixed edge at every corner. The lane places its own
sampling clock on that input. A quadrature RC polyphase filter makes four
8 GHz phases, and a 32-leg phase interpolator mixes two of them by a 7-bit
phase code and restores CMOS edges, so the slicer clock can be set anywhere
on the circle of one clock period (two UI) in steps of 1/128 of it. The
sequencer trains that code from the PRBS checker's errors, as it trains the
thresholds. Two dividers on the interpolated clock make the 4 GHz and 2 GHz
quadrature clocks, and a synchroniser on ck turns the logic's divider-reset
request into a hold of a fixed count of ck cycles that never cuts a clk_2g
pulse short.

The block diagram below shows one lane, the analog slice above and the lane
logic below.

.. code-block:: text

    PD --0.4 nH-- pad_esd -- tia --Cc-- cherry_hooper -- cal_switch --Cs k-- slicer k data side
                                                                       (Rs to trim_dac k)  x4
    Cdummy -- replica tia -- replica cherry_hooper -- dummy switch --------Cs k-- reference side

    strongarm x4 -- sr_latch x4 -- spec_mux x2 -- dlatch x2 -- demux 1:4 x2 -- d[7:0] --+
    ck_in, ckb_in 8 GHz -- quadrature -- i q ib qb -- phase_interp -- ck_pi, ckb_pi     |
        -- clk_buf -- div2 -- div2 -- clk_2g ---------------------------------------------+
                                                                                        |
    rx_logic: gearbox -- word[31:0], clk_500; PRBS checker; registers; sequencer -------+
              trim_ep/em/op/om[6:0], phase_leg[31:0], phase_sign[1:0], cal_en, cal_enb,
              div_rst back to the slice

Block design notes, sizes and block figures are kept beside this datasheet:
front end, slicer bank, decision path, clocking and demultiplexer, quadrature
filter and phase interpolator, and lane logic.

2. Ports and Supplies
=====================

2.1 Slice
---------

The slice (circuits/assembly/rx_slice.sp) has the ports below.

======================  =========  =============================================
Port                    Direction  Function
======================  =========  =============================================
pad                     in         photodiode pad, behind the bond wire
ck_in, ckb_in           in         8 GHz clocks, complementary, CMOS levels
cal_en, cal_enb         in         calibration select and its complement
div_rst                 in         divider-reset request, asynchronous
ep0..ep6 ... om0..om6   in         trim codes of E+, E-, O+ and O-, bit 0 LSB
leg0..leg31             in         interpolator legs, high steers a leg to the Q
                                   group (Section 5.1)
sign_i, sign_q          in         high inverts the I or the Q group
d0..d7                  out        word, d0 the earliest bit, changes after the
                                   falling edge of clk_2g
clk_2g                  out        2 GHz word clock to the logic
vdd, vss                supply     0.7 V +-5 %
======================  =========  =============================================

The logic drives cal_en and cal_enb as a complementary pair, so the slice needs
no inverter for the calibration switch. The logic's own ports are in Section 2.2.

2.2 Lane Logic
--------------

rx_logic has the ports below. Register-port inputs are sampled on the rising
edge of clk_500, and read data is registered, so it is valid in the clk_500
cycle after the address. The clk_500 domain leaves reset two clk_500 edges
after clk_500 starts, about 12 clk_2g cycles after rst_n is released, and
the register port can be used from then on.

==================================  =====  =====  ========  =================================================
Port                                Dir    Width  Clock     Function
==================================  =====  =====  ========  =================================================
clk_2g                              in     1                slice word clock, 2 GHz
rst_n                               in     1      async     reset, released through a synchroniser per clock
d                                   in     8      clk_2g    slice word, d[0] the earliest bit, an even bit
clk_500                             out    1                clk_2g divided by four
word                                out    32     clk_500   received word, word[0] the earliest bit
trim_ep, trim_em, trim_op, trim_om  out    7      clk_500   trim codes of E+, E-, O+ and O-
phase_leg                           out    32     clk_500   interpolator leg lines, to leg0..leg31
phase_sign                          out    2      clk_500   [0] to sign_i, [1] to sign_q
cal_en, cal_enb                     out    1      clk_500   calibration select and its complement
div_rst                             out    1      clk_500   divider-reset request, eight cycles long
reg_addr                            in     4      clk_500   register word address
reg_wdata                           in     32     clk_500   write data
reg_write                           in     1      clk_500   write strobe
reg_rdata                           out    32     clk_500   read data
trained, failed                     out    1      clk_500   sequencer in TRAINED or in FAILED
==================================  =====  =====  ========  =================================================

While the dividers are held, clk_2g stops low for about 746 ps and restarts
with a full high phase. clk_500 is a flip-flop output on clk_2g, so it only
stretches and never carries a short pulse, and no register loses its state.
The bits of the pause are lost in whole pairs, so the gearbox's word boundary
moves and the checker synchronises again.

2.3 Supplies and Operating Conditions
-------------------------------------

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

3. Electrical Characteristics
=============================

3.1 Lane
--------

The figures below come from the lane bench (rxlane/lane.py) on the schematic,
with every block of the data path and of the clock path as transistors, PRBS7
at 60 uApp and both aggressors switching. Each column is the lane bench of the
clean-clone CI run on 385021d (``signoff run signoff/rx_lane.toml`` in
``.ci/run``, mismatch seed 1). The bench first makes the model's block runs
(pulse and aggressor responses at the slicer input, each slicer's threshold at
the lane's mismatch draw, the slicer clock's edge at phase code 0, the
interpolator's phase table, the settling of a code change). It then runs the
sequencer of the RTL on the model of those runs (Section 5.2), takes the four
trim codes and the phase code that the bring-up ends with, and runs the PRBS7
transient on them. The transient starts from the operating point of the
analog part and the clock path solved at those codes, so each slicer's AC
couplings hold its code's bias from the first bit. Sign-off holds the rows
named in the last column. lane_threshold, lane_phase and lane_disagreements
are the project's own rows (the design review, findings B1, R18 and R25), and
the thresholds are the realised ones over the counted bits.

The bench's clock sources start on the same edge at every corner
(CLOCK_DELAY = 0 s in sim/slice_deck.py). No figure of the model or of any
block run moves them, and the slicer clock's phase is set only by the trained
phase code through the slice's own filter and interpolator.

===============================  =============  =============  =============  =============================
Figure                           tt             ss             ff             Row and limit
===============================  =============  =============  =============  =============================
Bits compared                    254            254            254            prbs_bits, at least 254
Bit errors                       0              0              0              prbs_tt and prbs_corners, 0
Eye height, h1 removed           111.0 mV       85.4 mV        125.7 mV       eye_height, 60 mV at ss
Eye width, h1 removed            0.938 UI       0.955 UI       0.925 UI       eye_width, 0.40 UI at ss
Energy per bit                   0.345 pJ       0.239 pJ       0.518 pJ       energy, 0.6 pJ at tt
Model budget eye at the delay    95.2 mV        72.7 mV        115.2 mV
Model eye over lane eye          0.858          0.851          0.917          model_agreement, 0.8 to 1.2
Superposition eye                96.5 mV        73.3 mV        116.2 mV
Superposition over lane eye      0.869          0.858          0.924
Trained phase code               39             30             46
Model's eye centre code          38             34             46
Sampling phase after bit start   108.8 ps       115.9 ps       101.7 ps
(model, trained code)
Slicer clock edge, modulo 1 UI   45.84 ps       53.38 ps       38.98 ps
Eye centre, modulo 1 UI          47.02 ps       55.22 ps       37.20 ps
Edge from the eye centre         0.019 UI       0.030 UI       0.029 UI       lane_phase, 0.1 UI
Clock path drift, node, edge     0.09 mV,       0.35 mV,       0.01 mV,
                                 0.002 ps       0.005 ps       0.004 ps
Thresholds E+, E- (mV)           +21.0, -19.0   +22.6, -17.9   +21.9, -17.2
Thresholds O+, O- (mV)           +18.4, -13.6   +20.1, -15.4   +19.2, -14.4
Worst realised less coded        0.135 step     0.096 step     0.184 step     lane_threshold, 0.25 step
Disagreements, even and odd      0, 0           1, 0           0, 0           lane_disagreements, 1
h1 at the trained phase          39.0 mV        45.7 mV        33.3 mV
Settling of a code change        121.5 ns       161.8 ns       97.2 ns
Trim codes E+, E- (sequencer)    72, 57         73, 57         72, 58
Trim codes O+, O- (sequencer)    71, 59         72, 58         71, 59
Latency, bits                    35             35             35
CPU of the bench                 486 s          478 s          512 s
CPU of its phase table run       43 s           47 s           48 s
===============================  =============  =============  =============  =============================

The model's sampling phase is the instant that the model gives the trained
code on the time axis of the optical bit. The slicer clock edge is the median
of the rising edges of ck at the slicers over the counted bits in the
transistor run, and the eye centre is the midpoint of the open span of the
eye that the same run measures, with h1 held at its value at the best delay.
The model's instant of the trained code lies within 0.5 ps of the measured
edge at every corner, and the trained code places the edge 1.2 to 1.8 ps from
the eye centre. The trained code differs from the model's own eye centre by 1
code at tt, 4 codes at ss and none at ff. The sequencer's fine search sets the midpoint of
the first codes with errors on each side, which at ss lies a few codes from the
centre of the model's open run (Section 8.2). The drift row is the largest move
of a filter or interpolator node's mean, and of the slicer clock's edge,
between the first and the last 16 clock periods of the counted bits.

The trim codes are the ones the sequencer found on the model. At tt each
lies within one code of the model's ideal code. At ss E- lies two codes above
it (ideal 55), and at ff E+ and O+ lie two codes above it (ideal 70 and 69).
Each of the three sits within a quarter step of its own code's threshold. The transient's step is capped at 2 ps, as in the
threshold searches. A 1 ps cap gave an eye 0.8 mV higher at tt on an earlier
version, with the same width and energy, at about 1.5 times the CPU.

Each slicer's realised threshold is the mean, over the counted bits, of the
signal that drives its two coupling capacitors less its own input pair, taken
from the signal's level at the operating point. The code's threshold is the
ladder's mid tap less the slicer's DAC tap at the operating point. The two
slicers of a phase sit about h1 apart, so they decide a bit apart only when
its sample lies between their thresholds. At ss the even pair disagrees on 1
bit, where the select picks the right one, and the odd pair on none. At tt and
ff the eye without the DFE is still open at 60 uApp, so the pairs agree on
every bit and the DFE
widens the eye rather than deciding bits (Section 9). The lane of the version
before, on a bench clock delay taken from the model, disagreed on 20 and 23
bits at ss.

The energy rose from 0.314 pJ at tt on the version before to 0.345 pJ, which is
the filter's and interpolator's 0.49 mW (Section 3.2). At 45 uApp and tt (bench
lane_45ua, its own block runs and bring-up at that swing, trim codes 71, 58, 70
and 60, phase code 36) the lane made 0 errors in 254 bits, with an eye of
79.9 mV and 0.927 UI, realised thresholds within 0.10 of a step of their
codes, the slicer clock 0.034 UI from the eye centre, and no pair
disagreements.

The figure below shows the ss lane (doc/figures/eye_ss.png, made by
rxlane/plots.py from the lane bench's lane.txt). On the left is the signal
that drives the couplings of E+ and E-, folded at the sampling delay and
coloured by the previous bit, with the two slicers' realised thresholds. After
a 1 the E+ threshold separates the bits, after a 0 the E- threshold. On the
right is E+'s input pair with h1 removed. The dotted line is the slicer
clock's edge. The slicers' kickback is visible just after each clock edge.

.. image:: figures/eye_ss.png

The lane's eye is the inner eye at E+'s slicer input (its data side less its
reference side) with h1 removed, measured by sim.measure.eye_with_h1_removed
over the 254 counted PRBS7 bits after 46 warm-up bits, at the delay that opens
it most. h1 is fitted at that delay and held, as a loop-unrolled DFE applies
it. The model's eye in the agreement row is the model's own budget eye at the
lane's delay: the peak-distortion eye of the measured 60 uApp pulse response
with h1 removed, less the aggressors' crosstalk at the bench's phase (each
aggressor's single-bit response summed in magnitude one UI apart). The
superposition eye sums the same pulse responses over the lane's own bits and
aggressor patterns, and is printed beside it. The error count covers the bits
simulated and proves no low bit error rate, and ngspice's devices are silent
in a transient.

3.2 Sampling Clock
------------------

The clock path contains two leaves between the bench clocks and the slice's
clock buffers, described in the design notes of the quadrature filter and
phase interpolator. quadrature buffers ck_in and ckb_in with a 12-fin inverter
each, so the filter draws its power from vdd, and a two-stage RC polyphase
filter of ideal resistors and capacitors (1 kOhm and 25 fF, then 2 kOhm and
8 fF, scaled by rscale and cscale) turns them into four phases i, q, ib and qb,
q lagging i by a quarter period. Loads of 20 fF on the buffer outputs and
10 fF on the filter outputs round the square edges off, so the four outputs
are near-sinusoids at vdd/2.

phase_interp takes the four phases as they come. Its current-mode stage has
two 2 kOhm loads and an NMOS pair for each group, I and Q, whose gates are
coupled from the filter and biased at 0.9 vdd. One load node mixes i and q and
the other their complements. Each of the 32 legs is a resistor to vss that two
switches connect to the Q pair (leg line high) or the I pair (leg line low),
so a group's weight is its count of legs. The six end legs (0 to 2 and 29 to
31) carry larger resistors, because the first leg into an empty group draws
the most current. A sign line swaps its pair's gate inputs through PMOS
passes. Each load node drives a limiter of two inverters, the first AC
coupled and biased at its own trip point, and the limiters' outputs ck_pi and
ckb_pi drive clk_buf rail to rail in place of the bench clocks.

A code c sets its lines by the table of Section 5.1, so a higher code gives a
later edge around the whole circle, 127 to 0 included. 124 of the 128 steps
change one leg line. The four steps into a new quadrant, listed below, change
one leg line and the sign line of the group whose weight is zero at the new
code, so either order of the two lines shows the interpolator a phase within
one code of the old or the new one.

============  ===================  ==================  =====================
Step          Leg line             Sign line           Group at zero weight
============  ===================  ==================  =====================
31 to 32      leg31 rises          sign_i rises        I
63 to 64      leg0 falls           sign_q rises        Q
95 to 96      leg31 rises          sign_i falls        I
127 to 0      leg0 falls           sign_q falls        Q
============  ===================  ==================  =====================

The phase_interp bench (rxlane/phase_interp.py) loads the interpolator as
the lane does, with both clock buffers, the 4 GHz divider and the pin
capacitances, and reads the phase at clk_buf's ck output, where the slicers
see it, from the bench clock's rising 50 % crossing. One transient runs every
code in turn after a 2.5 ns run-in, holds each for four periods and reads it
3.5 periods after its change, because the limiters' self-bias moves the edge
for a few periods after a step. Code 0 is read again at the end. Two more
transients run the codes beside each quadrant change 10 mV above and below the
supply. The filter and interpolator have a supply source of their own, so
their power is read alone. The figures below come from the phase_interp
bench of the clean-clone CI run on 385021d (schematic, seed 1), and the smallest
step and the quadrant widths from the phases that its log prints.

================================  ===========  ===========  ===========  =========================
Figure                            tt           ss           ff           Row and limit
================================  ===========  ===========  ===========  =========================
Largest step                      1.297 ps     1.377 ps     1.557 ps     phase_step, 1.95 ps
Code before the largest step      95           95           113
Smallest step                     0.483 ps     0.729 ps     0.344 ps
Monotonic around the circle       yes          yes          yes          phase_monotonic
Quadrant widths, 0 to 3           31.1, 31.3,  33.1, 29.4,  29.6, 32.9,
                                  31.1, 31.4   33.1, 29.4   29.6, 33.0   ps
ckb_pi against ck_pi, largest     0.615 ps     0.839 ps     0.776 ps     phase_skew, 3 ps
offset from half a period
Phase against supply, largest     0.0269       0.0482       0.0155       phase_supply, 0.1 ps/mV
at the quadrant changes           ps/mV        ps/mV        ps/mV
Code 0, ck after the bench clock  100.2 ps     116.2 ps     87.7 ps
Code 0 again at the end           0.017 ps     0.013 ps     0.010 ps
Power of filter and interpolator  0.493 mW     0.359 mW     0.681 mW     printed
CPU of the bench                  174 s        174 s        188 s
================================  ===========  ===========  ===========  =========================

The nominal step is 125 ps / 128 = 0.98 ps. The largest step lies at the
change into quadrant 3 at tt and ss and in the middle of quadrant 3 at ff, and
at ff the steps
alternate by 0.2 to 0.3 ps from code to code, which a run that held every code
for 24 periods showed as well. The CPU of the three corners (537 s) is above
the 200 s that the plan gives the bench and stands in signoff/pending. The
lane and model benches take the phase of every code from a shorter run of
the same deck (the phase table), which reads each code half a period after its
change, lies up to 0.85 ps from the sweep's phases at ss and takes 46 to 55 CPU
seconds in the model bench. The figure below shows the transfer at ff, where the edges are
fastest (doc/figures/phase_ff.png, made by rxlane/plots.py).

.. image:: figures/phase_ff.png

The code walk (bench phase_walk, the same deck with the 2 GHz divider and
clk_2g) crosses each quadrant change four times with the dividers running,
forward and back, with the leg line and the sign line 30 ps apart, the leg
line first on two crossings and the sign line first on the other two. The
steps lie 1.25 ns apart. The figures below come from the phase_walk bench of
the clean-clone CI run on 385021d at ss (schematic), where the clock periods are cut
shortest. walk_lost_edges and walk_extra_edges are the project's own rows
(the design review, findings R19 and R26).

==================================  ===========  ==========================
Figure                              ss           Row and limit
==================================  ===========  ==========================
Divider edges lost, 16 crossings    0            walk_lost_edges, 0 at ss
Divider edges gained                0            walk_extra_edges, 0 at ss
clk_2g shortest high and low        254.25 ps,
                                    242.74 ps
ck shortest high and low            62.06 ps,
                                    59.78 ps
ck within 0.1 ps after a step       0.65 ns
CPU of the bench                    83 s
==================================  ===========  ==========================

The sequencer steps the code at least 16 clk_500 cycles (32 ns) apart, and the
walk's 1.25 ns covers the 0.65 ns that the clock takes to settle. A walk at
32 ns a step would take about 1,500 CPU seconds at one corner, so the walk's
spacing stands in signoff/pending.

The power of each part of the slice at each corner is given below. The slice
and its front end come from the model bench of the clean-clone CI run on
385021d (model and schematic block runs, supply power over two clk_2g periods of the whole slice at trim code
64 and phase code 0, and the front end's own run), and the filter and interpolator from the model bench's runs
above and below the supply, whose mean power lies within 0.015 mW of the
phase_interp bench's. The rest is the slice less the two. The plan gives 6.5
mW a lane and 1.0 mW for the filter and interpolator at tt.

===================================  ========  ========  ========
Power                                tt        ss        ff
===================================  ========  ========  ========
Front end, replica included          4.27 mW   2.84 mW   6.65 mW
Filter and interpolator              0.49 mW   0.35 mW   0.67 mW
Slicers, DACs, latches, demux and    0.74 mW   0.62 mW   0.94 mW
clock buffers
Slice                                5.50 mW   3.82 mW   8.25 mW
Lane energy per bit (Section 3.1)    0.345 pJ  0.239 pJ  0.518 pJ
===================================  ========  ========  ========

3.3 Blocks
----------

The block benches give the figures below, from the clean-clone CI run on
239ebc5, except demux_tran, which no row reads and which was run with
``signoff sim`` on the first lane, whose clocking and demux cells have not
changed since (at tt again on a later version). All are schematic runs at
mismatch seed 1, except slicer_offset, which loops seeds 1 to 20. Every figure
but the offset before trim, its sigma and the demux_tran figures is held by a
sign-off row at the corners shown.

===============================================================  =============  =============  =============  =======================
Figure                                                           tt             ss             ff             Bench
===============================================================  =============  =============  =============  =======================
Transimpedance to the slicer pair                                3.33 kOhm      2.69 kOhm      3.48 kOhm      frontend_noise
Front-end bandwidth                                              7.24 GHz       4.98 GHz       9.04 GHz       frontend_noise
Input-referred noise at the pair                                 1.26 uA        1.26 uA        1.28 uA        frontend_noise
Front-end power (replica included)                               4.27 mW        2.84 mW        6.65 mW        frontend_noise
Supply to a slicer pair, largest                                 0.68 V/V       0.73 V/V       0.73 V/V       supply
Frequency of the largest                                         4.9 GHz        4.1 GHz        13.6 GHz       supply
Crosstalk, largest deviation over the victim's peak to peak      5.9 %          4.4 %          7.4 %          crosstalk
Slicer offset before trim, worst                                 9.91 mV        10.06 mV       10.08 mV       slicer_offset
Slicer offset sigma before trim                                  3.80 mV        3.89 mV        3.78 mV        slicer_offset
Slicer threshold after trim, worst (other slicers near code 64)  1.34 mV        1.35 mV        1.42 mV        slicer_offset
Trim range, smaller end                                          167.6 mV       158.8 mV       176.0 mV       slicer_trim
Largest trim step, every code                                    2.80 mV        2.65 mV        2.95 mV        slicer_trim
Residual 1.4 us after code 0 to 64                                              0.029 mV                      trim_settling
Decision errors, of 168 bits                                                    0              0              decision_timing
Demux setup, worst                                                              36.2 ps        42.2 ps        decision_timing
Demux hold, worst (reopening included)                                          36.9 ps        42.7 ps        decision_timing
Slicer and latch to the D latch                                                 43.7 ps        29.0 ps        decision_timing
clk_2g to d, min and max                                         9.6, 17.4 ps   11.8, 24.7 ps  8.2, 13.4 ps   demux_tran
clk_2g shortest high after reset                                 254.2 ps       254.8 ps       253.6 ps       divider_reset
clk_2g shortest low after reset                                  245.8 ps       245.1 ps       246.2 ps       divider_reset
===============================================================  =============  =============  =============  =======================

The noise is the output noise of E+'s input pair (data side less reference
side) integrated to 16 GHz over the transimpedance to the same pair, so the
replica chain's noise counts. The supply bench sweeps vdd from 10 MHz to
16 GHz with the mean photocurrent in the main chain, and gives the largest
transfer to any of the four input pairs. Scratch runs of the same deck with
one chain alone gave 10.1, 6.2 and 12.3 V/V at tt, ss and ff, and the
replica, which now drives the reference sides directly through a copy of the
calibration switch, cancels all but the figures above. The crosstalk is the
largest difference at the amplifier output between a run with both aggressor
pads switching (four bit alignments) and one with them quiet, over the quiet
run's peak-to-peak victim swing (front-end notes, Section 4.2); the
difference's own peak to peak, as an eye-closure budget takes it, can be up
to twice that share.
decision_timing runs at ss and ff only, the slowest and fastest
decision loop (design review, finding R1).

3.4 Threshold Trim
------------------

A slicer's threshold is the data level at which its decision flips. It is
found by bisection to 0.02 mV with held levels, each test taking two clock
edges (2 mV above the level, then the level) so that the SR latch's memory of
the last decision does not bias it. Each trim DAC's output is taken at all 128
codes by DC runs (the dac_transfer bench, each DAC swept with the other three
at code 64): the slicer bank is solved at code 64, and every other code is an
operating point of its DC copy with the same mismatch draws, started from that
solution. The output is referred to the threshold through the data side's
coupling. slicer_trim bisects each slicer in a run of its own, all in one
ngspice process, at the carries 0, 1, 3, 7, 15, 31, 63, 64, 95, 111, 126 and
127, fits the DC transfer
of the four DACs at one code to those thresholds, and draws the fit's residual
between bisected codes, so every one of the 127 steps is seen and the bisected
codes show the slicer's own drift with code. The figures below come from the
clean-clone CI run on 239ebc5 (schematic, seed 1).

===================================  =========  =========  =========  ============
Figure                               tt         ss         ff         Bench
===================================  =========  =========  =========  ============
Nominal step, vdd/258                2.71 mV    2.58 mV    2.85 mV
Largest DAC step at the threshold    2.70 mV    2.56 mV    2.83 mV    dac_transfer
Smallest DAC step at the threshold   2.68 mV    2.54 mV    2.82 mV    dac_transfer
Coupling ratio, clocks held          0.9964     0.9968     0.9958     dac_transfer
E+ threshold at code 0               -174.6 mV  -166.3 mV  -183.1 mV  slicer_trim
E+ threshold at code 64              -0.43 mV   -0.44 mV   -0.67 mV   slicer_trim
E+ threshold at code 127             +172.9 mV  +164.2 mV  +181.3 mV  slicer_trim
Coupling ratio of the decisions      0.9840     0.9826     0.9856     slicer_trim
Worst residual against the fit       0.67 mV    0.47 mV    0.80 mV    slicer_trim
Smaller end of the range             167.6 mV   158.8 mV   176.0 mV   slicer_trim
Largest step, every code             2.80 mV    2.65 mV    2.95 mV    slicer_trim
Smallest step, every code            2.70 mV    2.57 mV    2.83 mV    slicer_trim
Largest step, its DAC alone          2.76 mV    2.61 mV    2.90 mV    slicer_trim
===================================  =========  =========  =========  ============

Every step rises at every corner, in both benches. The decisions see a
coupling about 1.3 % smaller than the DC and AC runs with the clocks held,
because the slicer's input capacitance grows while it evaluates. The
residual forms the same V for all four slicers, its bottom near code 64, so
the threshold bends a little against the DAC's straight transfer. The largest
step is measured again with its DAC alone (the other three at 64), the
ladder-loading check. With the clocks held, in dac_transfer's DC runs, the
held slicers' thresholds move by at most 1 uV while one DAC sweeps. With the
clocks running no bench measures that move; the other slicers' kickback on
the shared drive node then makes a slicer's threshold depend on their codes
(design review, finding B9).

The calibration ends as the sequencer ends it. Of the two codes around the
flip of the decision at zero input, the slicer keeps the one whose threshold
lies nearer zero, the lower on a tie, and slicer_offset, the model's budget
and the RTL use that one rule (design review, finding B5). slicer_offset
searches each slicer with the other three at or near code 64, and there the
residual is within half a step, 1.42 mV at most over 20 seeds. The sequencer
searches a slicer with the other phase's two slicers parked at code 0 (a plus
slicer) or 127 (a minus slicer), whose kickback moves the searched threshold,
so the residual that the chip's own calibration leaves, read with all four
slicers at their kept codes, can exceed half a step and that figure (design
review, finding B9). slicer_offset does not run the sequencer's order, so the
project has no figure for it; the plateau search sets the speculative
thresholds afterwards from the data. The threshold searches correct held
levels for the coupling's droop with the slicer input capacitance measured at
their own corner (5.75, 6.24 and 5.12 fF at tt, ss and ff, from the loss of a
data step with the clocks running). A code change settles through Rs, Cs and
the DAC's output resistance, and 1.4 us after a step from code 0 to code 64
the data side lies 0.029 mV from its tap at ss.

3.5 Doubled Wire Loads
----------------------

Nothing analog is drawn on ASAP7, so the wire load of every local net was
doubled instead. The model's recorded sweep (``make wire-sweep``, four runs of
the model bench at ss with cwire moved by ``--at``) gives the figures below.
It was run on the version before the replica drove the reference sides
directly, and has not been run again, so its transimpedance is at the data
side alone.

=========  ======  ======  =====  =====  =====  =========  =========
cwire      Z_mid   f3      h1     Eye    Eye    ber_log10  Rest of
(fF)       (kOhm)  (GHz)   (mV)   (mV)   (uA)              slice (mW)
=========  ======  ======  =====  =====  =====  =========  =========
0.15       2.692   4.98    53.0   87.0   32.3   -16.27     0.633
0.20       2.691   4.97    53.4   86.8   32.2   -16.37     0.652
0.25       2.691   4.96    52.3   86.5   32.2   -16.56     0.671
0.30       2.690   4.95    52.8   86.3   32.1   -16.27     0.690
=========  ======  ======  =====  =====  =====  =========  =========

The front end's nodes carry device capacitances of many femtofarads, so the
added 0.15 fF moves the eye by 0.6 mV. The BER estimate moves with the offset
left after the rounded trim codes (1.21 to 0.76 mV), not with the wire load.
The cost is in power, because the slicer and clock nodes are small, and the
rest of the slice draws 9 % more. The transistor lane (schematic) at ss with
0.30 fF (``make wire-lane``, on the sequencer's codes, run once on an
earlier version with the same circuits, whose sequencer still rounded its
midpoints down) is compared below with the ss lane of the clean-clone CI run
on 239ebc5, the version before the filter and interpolator. No row of the
specification is lost, and nothing needs to be recovered. Neither the sweep
nor the lane at 0.30 fF has been run with the slice's clock path.

============================  ============  ============
Lane at ss                    0.15 fF       0.30 fF
============================  ============  ============
Bit errors                    0 of 254      0 of 254
Eye height, h1 removed        86.5 mV       85.5 mV
Eye width, h1 removed         0.950 UI      0.950 UI
Energy per bit                0.217 pJ      0.221 pJ
Model eye over lane eye       0.855         0.862
Worst realised less coded     0.096 step    0.094 step
Disagreements, even and odd   20, 23        21, 17
Trim codes E+, E-, O+, O-     74 55 74 56   74 55 73 56
============================  ============  ============

4. Margins
==========

The two scans below are make targets, run once outside CI on the version
before the filter and interpolator, and their misses are recorded with them.
Both ran the transistor lane of that version (schematic, seed 1, 254 counted
PRBS7 bits with both aggressors switching, started at the codes it runs on),
trained by the sequencer on the model at each point, with the bench clock
delay that the model then set. rxlane/margin.py now trains the phase code as
the lane does, and the timing scan steps the phase code by 8 codes at a time
about the trained one, but neither scan has been run on this version.

4.1 Sensitivity
---------------

``make sensitivity`` steps the photocurrent swing down over 45, 36, 30, 25, 21
and 18 uApp at tt, ss and ff, and stops at the first swing that fails. Each
swing has its own pulse response, because the front end compresses at
60 uApp (the 18 uApp pulse differs from a scaled 60 uApp pulse by 8.0 to 8.9 %
of its peak), and its own training. The table gives the lane's errors and
eye, the eye of the model's pulse responses summed over the lane's bits at
30 uApp, and the swing at which the model estimates a BER of 1e-12 with the
lane width's own simulated noise at the slicer pair.

==========================  ==============  ==============  ==============
Swing                       tt              ss              ff
==========================  ==============  ==============  ==============
45 uApp                     0, 79.6 mV      0, 63.2 mV      0, 92.1 mV
36 uApp                     0, 62.2 mV      0, 48.7 mV      0, 72.0 mV
30 uApp                     0, 50.7 mV      0, 38.8 mV      0, 58.8 mV
25 uApp                     not trained     0, 30.4 mV      not trained
21 uApp                                     not trained
Pair disagreements          0 at each       8 to 14         0 at each
Summed pulses at 30 uApp    49.8 mV         35.1 mV         57.9 mV
Model swing for 1e-12       44.8 uApp       45.8 uApp       44.4 uApp
Model swing, eye closed     14.9 uApp       12.6 uApp       16.9 uApp
==========================  ==============  ==============  ==============

The lowest error-free swing is 30 uApp at tt and ff and 25 uApp at ss. Below
it the sequencer's lock check saw bit errors on the model (fail code 9), so
the lane was not run there. The model plays the slice with the
specification's 1.5 uA rms of noise, which the transistor transient does not
carry, so the sensitivity is set by training, where noise is present, and not
by the transistor lane. The disagreement row counts the counted bits on which
the two slicers of a phase decided apart, the fewer of the two phases, over
the swings run. At tt and ff the eye without the DFE stays open at every
swing, so the pairs agree on every bit. The model's 1e-12 swing now takes the
noise at the slicer pair, both chains (1.25 uA rms at ss), where the earlier
scan took the data side alone (0.88 uA rms), so it rose from about 36 uApp.
The scan took 1386, 1626 and 1428 CPU seconds at tt, ss and ff.

4.2 Timing Margin
-----------------

``make timing-margin`` trained the lane at ss and 60 uApp once (sampling
delay 111 ps, codes 74, 54, 73 and 55) and then moved the slicer clocks
across the UI about the trained phase in steps of 8 ps, counting errors at the trained
latency. The model's bathtub at ss (1.5 uA rms, 1 ps rms, aggressors at
their worst phase) is drawn beside it.

======================  ====  ====  ====  ====  ====  ====  ====  ====  ====
Phase step (ps)         -32   -24   -16   -8    0     +8    +16   +24   +32
======================  ====  ====  ====  ====  ====  ====  ====  ====  ====
Errors in 254 bits      51    0     0     0     0     0     0     0     all
======================  ====  ====  ====  ====  ====  ====  ====  ====  ====

"all" means that every bit was wrong at the trained latency. The error-free
window runs from -24 ps to +24 ps, at least 48 ps (0.77 UI) and less than
64 ps. The two slicers of each phase decided 12 to 64 bits apart at every
step, so the DFE was deciding bits across the window. The model's bathtub is
6.4 ps wide (0.10 UI) at 1e-12 and 35.2 ps (0.56 UI) where its margin is
positive. The bathtub carries 1.5 uA rms of noise and 1 ps rms of jitter over
1e12 bits, and the lane window is a noiseless transient of 254 bits, so they
measure different things. The scan took 3376 CPU seconds.

.. image:: figures/margin_ss.png

5. Register Map and Bring-Up
============================

The lane logic (rtl/) is synthesisable SystemVerilog, one module a file. Its
gearbox takes d[7:0] on the rising edge of clk_2g, half a period after the
slice changes it, and divides clk_2g by four into clk_500 with a flip-flop of
its own. Every other register runs on clk_500. The PRBS checker synchronises
to PRBS7 from the data, the register block holds control, status, the trim
codes, the phase code and the sequencer's counts, and the sequencer trains the
slice after reset without any register access.

5.1 Register Map
----------------

The registers are 32 bits wide at word addresses. An address above 0xD reads
as zero and sets STATUS.bad_address. The port has no read strobe, so the flag
is set on any cycle that presents such an address.

=====  ==============  ======  =======  ===============================================================
Addr   Name            Access  Reset    Fields
=====  ==============  ======  =======  ===============================================================
0x0    CONTROL         RW      0x1      [0] enable, [1] restart (write 1), [2] override, [3] clear (write 1)
0x1    STATUS          RO               [3:0] state, [7:4] fail code, [9:8] slicer, [10] checker locked,
                                        [11] trained, [12] failed, [13] bad_address, [14] lock_lost
0x2    TRIM_EP         RW      64       [6:0] read: code on trim_ep; write: override code
0x3    TRIM_EM         RW      64       as TRIM_EP, for trim_em
0x4    TRIM_OP         RW      64       as TRIM_EP, for trim_op
0x5    TRIM_OM         RW      64       as TRIM_EP, for trim_om
0x6    H1_START        RW      8        [6:0] start of each speculative threshold from the eye centre, codes
0x7    WAIT_CYCLES     RW      700      [15:0] wait after every code change, clk_500 cycles (1.4 us)
0x8    TIMEOUT_CYCLES  RW      16384    [23:0] time-out of each probe, clk_500 cycles (32.8 us)
0x9    DENSITY_WORDS   RW      32       [15:0] words of each ones-density count
0xA    LOCK_WORDS      RW      1024     [15:0] clean locked words of the lock check
0xB    ERROR_COUNT     RO      0        [15:0] checker bit errors since the lock check or clear, saturating
0xC    PHASE           RW      0        [6:0] read: phase code on the interpolator lines; write: override code
0xD    FINE_EDGES      RO      0        [6:0] lower and [14:8] upper edge of the last fine phase search
=====  ==============  ======  =======  ===============================================================

enable is set by reset, so the lane trains itself. Clearing it sends the
sequencer to IDLE with the codes held. override also holds the sequencer in
IDLE and drives the trim outputs from the values written to TRIM_*, and it
walks the phase code to the value written to PHASE in single steps. restart
starts the bring-up again from the divider reset, and clear clears
ERROR_COUNT, lock_lost and bad_address. H1_START resets to 8 codes, half of
the model's h1 cursor at tt over the tt step (2.71 mV), because each
speculative threshold sits half the 0-to-1 cursor from the centre. The cursor
is 41.8 mV at the model's eye-centre code 38 (model bench of the clean-clone
CI run on 385021d), which gives 7.7 codes. The version before sampled at the
widest peak-distortion eye, where the cursor was 47.3 mV, and reset to 9.

The phase code drives the interpolator through 32 leg lines and two sign
lines (phase_leg and phase_sign[0] for the I group, phase_sign[1] for the Q
group), each from a flip-flop on clk_500. For a code c the quadrant is c >> 5
and k = c & 31, and legs 0 to m - 1 are high, as the table below gives. A
higher code gives a later clock edge, about 1/128 of the 125 ps period a step.

========  ==========  ======  ======  ======  ==================
Quadrant  Codes       m       sign_i  sign_q  Weights (I, Q)
========  ==========  ======  ======  ======  ==================
0         0 to 31     k       0       0       (32 - k, k)
1         32 to 63    32 - k  1       0       (-k, 32 - k)
2         64 to 95    k       1       1       (-(32 - k), -k)
3         96 to 127   32 - k  0       1       (k, -(32 - k))
========  ==========  ======  ======  ======  ==================

The code moves only by single steps, at least 16 clk_500 cycles apart, the
shorter way round the circle and through 127 to 0 as well. A step changes one
leg line, and the steps into codes 32, 64, 96 and 0 also change the sign of
the group whose weight is zero there, so any skew between the lines shows the
interpolator a phase within one code of the old or the new one. The sequencer
and the override both set a target, and the code walks to it.

5.2 Bring-Up Sequence
---------------------

The sequencer runs the steps below in order: DIVIDER, OFFSET, SCAN, CENTRE,
PLATEAU, FINE, PLATEAU again when FINE moved the phase by more than four codes,
and LOCK. Every trim code change is followed by WAIT_CYCLES of wait before
ones are counted, because a code change settles through Rs, Cs and the DAC's
output resistance (165 ns at ss), and no count starts before the phase code
has reached its target. A watchdog restarts at every probe, so each probe
(its code change, wait and count) and the DIVIDER step have TIMEOUT_CYCLES to
finish, however many probes a step takes. In LOCK the watchdog runs from the end of the wait until the checker
locks, and the lock check that follows ends by its own count, so LOCK_WORDS
may exceed TIMEOUT_CYCLES.

=======  =====  ============================================================================
State    Code   Action
=======  =====  ============================================================================
IDLE     0      codes held; left when enable is set and override clear
DIVIDER  1      div_rst for 8 cycles, then 64 cycles for clk_2g and the demux to refill
OFFSET   2      cal_en set; E+, E-, O+, O- in turn, each bisected for half ones on its phase's
                bits while the other phase sits at code 0 (for a + slicer) or 127 (for a -
                slicer), so the select routes the slicer under calibration
SCAN     8      speculative slicers at their calibrated codes plus and minus H1_START; from the
                code where the phase stands, a probe at every fourth code once round the circle;
                the phase centred in the widest circular run of clean probes
CENTRE   3      all four slicers at their calibrated code plus one offset t; t bisected for the
                three-quarter and the quarter ones points over all bits, the centre their mean
PLATEAU  4      each slicer from the centre plus or minus H1_START; ones counted on its
                phase's bits whose previous bit has the slicer's sign; the start must lie
                between a quarter and three quarters; the quarter edge is bisected above it,
                the three-quarter edge below it, and the slicer set halfway
FINE     9      trained thresholds; from the coarse centre a probe at each code upward, then
                downward, to the first probe with errors or 32 codes on each side; the phase
                set at the midpoint of the two edges (halves rounded down)
LOCK     5      final codes and phase, the wait, then the checker must lock and stay locked
                with no bit error for LOCK_WORDS words
TRAINED  6      codes held, errors counted
FAILED   7      trim codes at 64, phase code held, cal_en and div_rst clear; left by restart, by
                clearing enable, or by reset
=======  =====  ============================================================================

A phase probe clears the checker, gives it 16 words to lock and counts 48
words after that. The probe is clean when the checker locked within the 16
words and then saw neither a bit error nor a loss of lock. The coarse centre
is the middle of the widest run of clean probes, searched over two turns of
the 32 probes so that a run through the scan's first probe is whole. The
circle has no ends, so the scan sees both copies of the half-rate eye, and
either copy gives a trained phase. FINE_EDGES holds the first code with
errors on each side of the fine search, or the 32nd code where none was met.

A bisection closes when its bracket is one code wide. An end of the range is
measured only when the bracket closes on it, and a step whose crossing lies
outside the range fails with its range code. Of the last two codes, the one
whose density lies nearer the target is kept. The centre and each plateau
midpoint are the mean of two such codes, rounded to the nearest code with a
half rounded up. A higher code gives a higher threshold in the netlist, the
model and the logic alike.

The fail codes below are read from STATUS[7:4], and STATUS[9:8] names the
slicer (0 E+, 1 E-, 2 O+, 3 O-). A probe lasts WAIT_CYCLES plus DENSITY_WORDS
and a few cycles, so a time-out in OFFSET, CENTRE or PLATEAU means that
TIMEOUT_CYCLES was set below that. A phase probe lasts its steps (16 cycles
each) and 64 words, and the first probe of SCAN and of FINE adds WAIT_CYCLES. The watchdog runs on clk_500, which stops
with clk_2g, so code 1 cannot report a divider that never restarts.

====  ======================  =====================================================================
Code  Failure                 Reached when
====  ======================  =====================================================================
1     DIVIDER time-out        TIMEOUT_CYCLES is below the 72 cycles of the step
2     OFFSET out of range     the slicer's half-ones point lies outside codes 0 to 127
3     OFFSET time-out         a probe of OFFSET outlasts TIMEOUT_CYCLES
4     CENTRE out of range     the three-quarter or quarter ones point lies more than 64 codes from
                              the calibrated codes, as with a swing far beyond the trim range
5     CENTRE time-out         a probe of CENTRE outlasts TIMEOUT_CYCLES
6     PLATEAU out of range    the start (centre plus or minus H1_START) is off the plateau, or an
                              edge lies outside the range
7     PLATEAU time-out        a probe of PLATEAU outlasts TIMEOUT_CYCLES
8     LOCK time-out           the checker has not locked TIMEOUT_CYCLES after the wait
9     LOCK errors             a bit error or a loss of lock during the lock check
10    SCAN without an eye     the widest circular run of clean coarse probes holds fewer than two
11    SCAN time-out           a probe of SCAN outlasts TIMEOUT_CYCLES
12    FINE time-out           a probe of FINE outlasts TIMEOUT_CYCLES
====  ======================  =====================================================================

The PRBS7 checker (x^7 + x^6 + 1 in time order) predicts each bit from the two
received bits six and seven places before it, and locks after eight clean
words in a row. An all-zero word predicts itself, so it never counts as clean.
Once locked, the checker's own register runs free, so each received bit error
is counted once, and a word with more than eight errors drops the lock. That
word's errors are still counted, and STATUS.lock_lost is set. While the
checker is unlocked no error is counted, and it locks again after eight clean
words. ERROR_COUNT and lock_lost are cleared together, by CONTROL.clear and at
the start of each lock check. A restart therefore clears lock_lost only when
its training reaches the lock check, because the probes of a training lock and
drop the checker many times.

6. Timing toward the Logic
==========================

The slice presents d[7:0] after the falling edge of clk_2g, and the logic
captures it on the next rising edge, half a period later. The table below
gives the slice's side of that interface from the schematic benches of
Section 3.3 (demux_tran and divider_reset). The pause of clk_2g after a
divider-reset request is the divider_reset deck's, and the lane and model
benches measure it again at their own corner, on the deck cut to its first
request, for the slice model that trains the lane.

==================================  ==========  ==========  ==========
Figure                              tt          ss          ff
==================================  ==========  ==========  ==========
clk_2g period                       500 ps      500 ps      500 ps
d after the falling edge, min       9.6 ps      11.8 ps     8.2 ps
d after the falling edge, max       17.4 ps     24.7 ps     13.4 ps
clk_2g pause after div_rst          745.8 ps    745.2 ps    746.3 ps
clk_2g shortest high after reset    254.2 ps    254.8 ps    253.7 ps
clk_2g shortest low after reset     245.8 ps    245.1 ps    246.3 ps
==================================  ==========  ==========  ==========

The host is clocked from the clk_500 pin and reaches the logic through the
register port, rst_n and the outputs word, reg_rdata, trained and failed. The
pin is driven from the divider's inverter ahead of the root buffer and the
tree, so its edge leads the logic's registers by 63 to 82 ps at the fast corner
and 115 to 147 ps at the slow corner (flow run of the version before, routed
logic, not read again on this version).
The budgets below count from the rising edge of clk_500 at the pin.

==================================  ==================================================================
Host ports                          Budget at the clk_500 pin
==================================  ==================================================================
reg_addr, reg_wdata, reg_write,     may change from 0 ps after the edge, stable from 1000 ps after it
rst_n                               until the next edge
word, reg_rdata, trained, failed    valid from 1000 ps after the edge until 50 ps after the next edge
==================================  ==================================================================

The input budget assumes a minimum clock insertion of 0 ps in the host, so it
holds for a host that launches right at the edge on the pin, with no clock
tree, clock-to-output delay or wire. The host's clock insertion, clock-to-output
delay and wire delay together must stay within 1000 ps. On the outputs, the
host's clock insertion and hold time may exceed its wire delay from the pins
by up to 50 ps, and its wire delay and setup time less its minimum clock
insertion must stay within 1000 ps.

6.1 Routed Logic
----------------

The lane logic is placed and routed on asap7 by the kit's stock
OpenROAD-flow-scripts flow, started by flow/run.py with the configuration
flow/config.mk and the constraints flow/rx_logic.sdc (``make flow``, or the
sign-off bench flow). Synthesis maps to the worst-case Liberty, and the flow
repairs timing after the clock tree at its slow and fast corners (the kit's
worst-case Liberty at 0.63 V and 100 C, and its best-case Liberty) with 10 ps
of setup and hold margin, within 100 iterations of the repair, followed by a
second hold pass that closes the host inputs. Placement
leaves a free site beside every cell for pin access, and the global router
takes a sixth of M2 and a quarter of M3 so that long wires go up to M4 and M5.
The constraints below set the budgets.

=====================================  =============================================================
Constraint                             Value
=====================================  =============================================================
clk_2g                                 500 ps at port clk_2g
clk_500                                clk_2g divided by four, on the root buffer of the divider until
                                       the tree is built, then on the divider's inverter, which drives
                                       the root buffer and the clk_500 pin
Derate                                 0.95 early, 1.05 late, at both corners
d[7:0]                                 8.2 ps (min) to 24.7 ps (max) after the falling edge of clk_2g
reg_addr, reg_wdata, reg_write, rst_n  from clk_500 at its pin, 0 to 1000 ps
word, reg_rdata, trained, failed       to clk_500 at its pin, -50 ps (min) to 1000 ps (max)
trim codes, phase_leg, phase_sign      500 ps from clk_500, so every bit of a code changes together
cal_en, cal_enb, div_rst               500 ps from clk_500
hold_q to word                         two clk_2g periods of setup, because hold_q loads on the
                                       clk_2g edge on which clk_500 falls
rst_n to the clk_2g synchroniser       one clk_500 period, in place of a clk_2g recovery check
=====================================  =============================================================

The slice's port budgets are taken from the mean clock arrival at the
registers once the clock tree is built, so they follow the tree. The host
ports are timed against clk_500's arrival at its pin, with the pin as the
reference of their input and output delays. A generated clock on the pin gives
the same slacks one corner at a time, but in the flow's repair session, which
holds both corners, OpenSTA took the fast corner's insertion of the pin at both
corners, and on a routed block it reported host-input hold misses about 190 ps
larger than a session of one corner gives. After
routing, each corner is timed in a session of its own on the routed database
and its extracted parasitics, with only that corner's Liberty loaded, because
with both loaded the latency of the divided clock mixes them. The host paths
are reported with their clocks in full (timing_slow_host.rpt and
timing_fast_host.rpt in the bench's folder). The figures below come from the
flow bench of the clean-clone CI run on 385021d (layout, routed logic), and
the host holds from timing_slow_host.rpt and timing_fast_host.rpt of the flow
bench's signoff sim run of this version. Every
step runs on one thread, detailed routing included. The cell
count and density were read from the routed database of a run of an earlier
version and were not read again.

===================================  ==============================================
Figure                               Value
===================================  ==============================================
Worst setup slack, slow corner       +0.058 ns
Worst hold slack, slow corner        +0.058 ns
Worst setup slack, fast corner       +0.189 ns
Worst hold slack, fast corner        +0.011 ns
Worst host input hold, slow, fast    +0.062 ns, +0.012 ns
Worst host output hold, slow, fast   +0.174 ns, +0.070 ns
Detailed-route DRC violations        0
Cells, fillers and decaps left out   6891 (601 registers, 388 tap cells, 611 tie cells,
                                     249 hold buffers), on the earlier version
Die                                  46.1 x 46.1 um, 45 % of the core in cells, on
                                     the earlier version
===================================  ==============================================

The flow's CPU is given in Section 8. It took 526 CPU seconds in the
clean-clone CI run on 239ebc5, with 338 s of detailed routing. The lane logic
of this version holds the phase walker, the scan and fine search and 34 more
registered lines, and detailed routing takes most of the increase.

The routed logic is shown below (doc/figures/routed_logic.png, drawn from that
run's GDS by flow/plot.py with the klayout module). The flow's own make lvs
fails as installed on this machine, so it is not called, and no LVS of the
routed logic is claimed. No GDS, DEF or database of the flow is kept.

.. image:: figures/routed_logic.png

7. Model
========

The model (model/, design note Link-Energy Model) follows Sections II to V of
"CMOS-Driven VCSEL-Based Photonic Links: an Exploration of the
Power-Sensitivity Trade-Off". It takes every figure from block runs at the
corner and closes the budget below, from the model bench of the clean-clone CI run
on 385021d. The budget is taken at the phase code nearest the centre of
the model's own eye over the 128 codes, with each code's decision instant from
the slice run's clock edge at code 0 and the interpolator's phase table.
Sign-off holds the BER estimate.

===============================  =========  =========  =========
Term at the slicer input         tt         ss         ff
===============================  =========  =========  =========
Transimpedance, slicer pair      3.33 kOhm  2.69 kOhm  3.48 kOhm
Noise at the pair, both chains   1.25 uA    1.25 uA    1.28 uA
Phase code of the eye centre     38         34         46
Sampling phase after bit start   107.6 ps   120.7 ps   101.7 ps
h-1                              12.3 mV    17.3 mV    10.1 mV
h0                               142.1 mV   103.1 mV   159.9 mV
h1                               41.8 mV    38.8 mV    33.3 mV
h2                               -7.4 mV    -1.8 mV    -7.9 mV
Peak-distortion eye, h1 removed  120.4 mV   82.7 mV    139.1 mV
Eye, input-referred              36.1 uA    30.8 uA    40.0 uA
Offset after trim                1.33 mV    1.01 mV    1.32 mV
h1 step error                    1.34 mV    1.27 mV    1.41 mV
Crosstalk, both aggressors       24.6 mV    13.6 mV    33.7 mV
Droop, seven equal bits          0.71 mV    0.45 mV    1.01 mV
Interpolator supply jitter       0.027 ps   0.048 ps   0.015 ps
Jitter, 1 ps rms and supply      1.27 mV    1.17 mV    1.29 mV
Noise, 1.5 uA rms                5.00 mV    4.03 mV    5.22 mV
Margin                           44.5 mV    31.8 mV    48.9 mV
Q                                8.62       7.58       9.10
BER estimate, log10              -17.5      -13.7      -19.4
===============================  =========  =========  =========

The BER is an estimate at 60 uApp that assumes 1.5 uA rms of noise and 1 ps
rms of jitter, with both aggressors at their worst phase. Two terms came with
the interpolator. The jitter adds the interpolator's largest phase against
supply (the phase_interp runs 10 mV above and below the supply) times 1 mV rms
of supply noise, and the droop is the sag of PRBS7's longest run through the
two AC couplings of the data path. The clean-clone CI run on 239ebc5 gave
-18.2, -16.5 and -20.2 on the version before, whose budget stood at the
tallest point of the eye. At ss the centre of the open codes lies about 5 ps
after that point, where the eye is 82.7 mV against 87.0 mV, and the estimate
falls to 1e-13.7, still within the 1e-12 row. The offset term comes from
slicer_offset, searched with the other slicers near code 64 and not in the
sequencer's order (Section 3.4). The bathtub at ss drawn in
Section 4.2 comes from the version before.

The width sweep scales all six inverters together over C_I/C_D from 0.2 to
1.3 in 12 points, chooses R_F,TIA and R_F,CH for the bandwidth by the
reference's rule, and simulates each width's transimpedance, noise at the
slicer pair (both chains) and eye. The photocurrent that meets 1e-12 with each
width's own noise sets the VCSEL bias through 0.8 A/W, the 12.6 dB budget and
P = eta (I - I_th), 4 mA being the bias that delivers the bench's 60 uApp.
Every width meets the eye and BER rows at every corner. The receiver power
now holds the filter and interpolator, which raised the least link energy by
0.025 to 0.045 pJ. The least link energy
lies on the sweep's lower edge at tt and ff, and at 0.30 at ss, one sweep
point above the lane's width, because the narrow widths' noise at the pair
(1.78 uA rms at 0.20 at ss) raises the swing that they need.

=============================  ========  ========  ========
Figure                         tt        ss        ff
=============================  ========  ========  ========
Least link energy              0.678 pJ  0.696 pJ  0.789 pJ
At C_I/C_D                     0.20      0.30      0.20
Receiver power there           4.63 mW   4.95 mW   6.71 mW
Transmitter power there        6.22 mW   6.18 mW   5.92 mW
The lane's C_I/C_D (104 fins)  0.25      0.21      0.26
=============================  ========  ========  ========

The 4 mA reference bias implies 2.44 dB of extinction and 109.7 uA of mean
photocurrent, which differ from the bench's 6 dB and 50 uA. The figure below
splits the link energy at ss into its receiver and transmitter parts
(doc/figures/link_energy_ss.png).

.. image:: figures/link_energy_ss.png

8. Verification and Planted Faults
==================================

CI runs the project's tests (``make test``), which check each measurement
written here on signals with a known answer, and then the whole sign-off run
``signoff run signoff/rx_lane.toml``. The sign-off run runs each bench at the
corners of its rows (the logic and the flow once, with no corner), holds each
figure named by a row of the specification or by one of the project's own
rows, and plants the faults of Section 8.1. A row that is not met is listed in
signoff/pending with its reason (Section 9), and the run then ends with
SIGNOFF OPEN. Figures that no row names are printed by the same benches and
are not judged, and the make-target runs are not part of the sign-off run.
The table below says which figures of each section sign-off holds and which
come from a recorded run.

=========  ==========================================  ===========================================
Section    Held by a sign-off row                      From a recorded run, not judged in CI
=========  ==========================================  ===========================================
3.1        bit errors and bits at every corner, eye    lane_45ua's errors (a stretch row, printed),
           height and width at ss, energy at tt,       sampling phase, phase codes, h1, trim
           model agreement, realised thresholds,       codes, settling and latency, printed by
           sampling instant against the eye centre     the lane bench
           and pair disagreements at every corner
3.2        largest phase step, monotonic transfer,     smallest step, quadrant widths, power and
           skew and phase against supply at every      code 0's phase, printed by phase_interp;
           corner, divider edges lost and gained in    the walk's shortest phases and settling;
           the code walk at ss                         the power table, from the model bench
3.3        noise, crosstalk, offset after trim, trim   offset before trim (printed), clk_2g to d
           range and step, supply transfer, divider    (demux_tran, ``signoff sim`` only)
           reset, trim settling at ss, decision
           errors, setup and hold at ss and ff
3.4        trim range, step and monotonic transfer,    thresholds of E+, the fitted coupling and
           DAC step and monotonic DC transfer          residual, printed by slicer_trim
3.5        none                                        ``make wire-sweep`` and ``make wire-lane``
4          none                                        ``make sensitivity``, ``make timing-margin``
6          flow slacks and route violations            demux_tran, the clk_2g pause after a
                                                       divider reset (printed by the lane)
7          BER estimate                                the budget terms and the width sweep,
                                                       printed by the model bench
8.2        logic failures, cases and unknown outputs   the case table, from one run of the bench
Review     none                                        crossed corners (``make crossed`` and the
                                                       lane runs named in the design review)
=========  ==========================================  ===========================================

8.1 Planted Faults
------------------

Each fault below is a slip that a designer could make. The sign-off run applies
its patch to a copy of the project and must see the named row fail, while the
row passes on the design. The patches are in tests/faults, and each opens by
saying that it is a deliberate test bug.

========================  ================================================  ====================
Fault                     Slip                                              Row that must fail
========================  ================================================  ====================
fault_circuit             the 400 kOhm and 200 kOhm legs of trim DAC bits   dac_step
                          4 and 5 trade places
fault_circuit_model_row   the Cherry-Hooper feedback resistor is written    ber_estimate (model)
                          3800 Ohm for 380 Ohm
fault_logic               the settling-wait register is one bit too         logic_bench
                          narrow, so 700 cycles wrap to 188
fault_speculative         the even speculative mux takes its select from    decision_errors
                          the odd latch with sel and selb crossed
fault_layout              the repair after the clock tree is narrowed to    hold_slow
                          setup and its hold pass is left out
fault_phase_interp        leg 16's two steering switches take each          phase_monotonic
                          other's gate lines, so one step in each
                          quadrant moves the phase back
fault_slicer_layout       the drawn slicer's vss rail loses its substrate   lvs (slicer
                          ties, so the transistors' substrate is a net of   configuration)
                          its own
========================  ================================================  ====================

fault_phase_interp was applied with ``signoff`` to a copy of this version and
caught at every corner: monotonic 0, with a largest step of 3.46, 4.11 and
2.58 ps at tt, ss and ff. In the clean-clone CI run on 385021d every planted
fault of both configurations was caught again (6 of 6 and 1 of 1), and its
log gives the faults' CPU but not their figures.

CI (.ci/run) installs what it uses, runs the tests, draws the SG13G2 slicer,
runs the slicer's whole sign-off and then the lane's, and prints the wall
times, each command bench's CPU seconds, those of each fault's rerun, and the
user and system CPU of the set-up and tests, of each configuration and of the
whole run. The plan holds the whole run to 10,500 CPU seconds, so that it
finishes within two hours on a machine of two cores. The table below gives
the CPU of the benches and faults that changed or joined with the clock path
in the clean-clone CI run on 385021d, beside the clean-clone CI run on
d49a493, the version before the interpolator.

=======================  ===================  ====================  ==============
Bench CPU                CI run on 385021d,   CI run on d49a493,    Plan's aim,
                         tt, ss, ff           three corners         three corners
=======================  ===================  ====================  ==============
lane                     486, 478, 512 s      978 s                 2,400 s
lane_45ua                487 s                326 s                 450 s
model                    203, 204, 218 s      252 s                 300 s
phase_interp             174, 174, 188 s      (not built)           200 s
phase_walk               83 s at ss           (not built)
logic                    236 s                119 s                 200 s
flow                     847 s, route 589 s   563 s                 800 s
fault_circuit_model_row  188, 200, 235 s      240 s
fault_layout             919 s                532 s
fault_logic              188 s                68 s
fault_phase_interp       203, 175, 232 s      (not built)
=======================  ===================  ====================  ==============

The phase table that the lane and model benches run takes 43 to 55 CPU
seconds of each. The whole run used 9,929 CPU seconds of user and system
time in 2,539 s of wall on eight cores: 79 s for the set-up and the 799
tests, 673 s for the slicer's configuration with its layout, and 9,176 s for
the lane's. Both configurations ended with SIGNOFF OPEN. The clean-clone CI
run on 106cfee, whose code differs only in the reset value of H1_START, used
8,663 CPU seconds in 2,247 s of wall. The machine's speed moved between the
two runs, because benches whose code is the same in both took up to 14 %
more CPU in the second (crosstalk 200 s against 175 s, slicer_offset 979 s
against 904 s). The run on 385021d misses the 6,276 CPU seconds that this
round allows, the 5,976 of the run on d49a493 plus 300. The new phase_interp
bench, its fault and the walk add 1,230 s, the lane, lane_45ua and the model
with its fault 1,415 s, the larger logic's flow and layout fault 671 s, and
the logic bench and its fault 237 s, and part of each is the slower machine.
The run lies within the plan's 10,500 and stands in signoff/pending
(ci_cpu_phase_round).

In the clean-clone CI run on 239ebc5, on a machine of eight cores, the whole
run used 5,376 CPU seconds of user and system time: 65 s for the set-up and
the 613 tests, 542 s for the slicer's configuration with its layout, and 4,768
s for the lane's, in 1,186 s of wall. Both configurations ended with SIGNOFF
OPEN, and each planted fault of that version was caught: fault_circuit by a
DAC step of 79.0 to 87.4 mV, fault_circuit_model_row by a BER estimate of
1e-0.28 to 1e-0.81, fault_logic by 5 failed cases, fault_speculative by 16
wrong bits at ss and at ff, fault_layout by a hold slack of -0.160 ns at the
slow corner, and fault_slicer_layout by LVS, with the 18 transistors'
substrate on a net apart from vss. A second clean-clone CI run, on d947343,
which differs only in its documents and pending reasons, gave every row's
figure equal and used 5,356 CPU seconds in 1,155 s of wall (design review,
Section 9.1).

8.2 Logic Bench
---------------

The logic bench (rxlane/logic_bench.py, sign-off bench "logic") builds the RTL
in Icarus and runs the cocotb cases of tb/logic_cases.py around the model,
which plays the slice. Each clk_2g cycle the model returns d[7:0] from the
pulse response sampled at the decision instant of the phase code on the
interpolator's lines, the thresholds that the trim codes set (the step and
each slicer's offset at the lane's mismatch draw, a code change settling with
the time constant of a trim_settling run at the corner), both aggressors with
their own PRBS, and seeded Gaussian noise of 1.5 uA rms referred to the input.
In calibration the slicer input carries the same noise and no data. The
parameters of tt, ss and ff come from the model's block runs at each corner,
with the divider pause and trim step of that corner and the 128 decision
instants from its phase table (tests/cases/logic, written by ``python3 -m
rxlane.slice_cases``). A bench phase case adds one offset to all 128 instants,
as a different bench clock edge would. The driver checks that the 34 lines
always form a valid code and that the code moves by single steps. The bench
then runs the reset test, in which every register starts unknown and every
output bit that is X or Z is counted at each clk_2g edge over 4000 cycles
after the release.

The failure cases after OFFSET and divider_restart are not about the wait or
the count, so they train with WAIT_CYCLES 350 (5.8 time constants at tt) and
DENSITY_WORDS 16 to save CPU. Each failure case drives the model or a register
so that one step fails, and then reads STATUS and the TRIM registers and
watches cal_en, div_rst and the codes for 2000 clk_2g cycles. The table below
gives the cases of the logic bench in the clean-clone CI run on 385021d. The
codes are E+, E-, O+ and O-, and the eye centre is the model's, in phase
codes.

=====================  ======  ==================================================================
Case                   Result  Found
=====================  ======  ==================================================================
bringup_tt             pass    TRAINED, codes 72 57 72 58 (ideal 72 56 71 58), phase 102 (eye
                               centre 38.0 on the other copy of the eye)
bringup_ss             pass    TRAINED, codes 73 57 71 59 (ideal 72 57 71 58), phase 32 (eye
                               centre 35.0)
bringup_ff             pass    TRAINED, codes 71 57 70 59 (ideal 71 57 70 59), phase 47 (eye
                               centre 46.5)
long_steps             pass    tt, WAIT_CYCLES 1200 and LOCK_WORDS 16000: TRAINED, codes 71 58 70
                               60, phase 41 (eye centre 38.0)
phase_tt_48            pass    bench phase 48 codes later at tt: phase 57 (eye centre 55.0)
phase_ss_24            pass    bench phase 24 codes later at ss: phase 4 (eye centre 73.5 on the
                               other copy of the eye)
phase_ss_104           pass    bench phase 104 codes later at ss: phase 119 (eye centre 58.5)
phase_ff_56            pass    bench phase 56 codes later at ff: phase 58 (eye centre 56.0)
phase_edge_0           pass    an edge of the eye at code 0: phase 20 (eye centre 86.0)
scan_lock_loss         pass    20 bits flipped during the scan at phase 65: TRAINED, phase 13
                               (eye centre 77.5)
large_h1_ss            pass    eye without the DFE 19.0 mV of h0 107.7 mV, H1_START 10: TRAINED,
                               codes 76 54 75 55 (ideal 75 53 75 55), phase 88 (eye centre 32.0)
scan_range             pass    aggressors thirty times the model's, no clean probe: fail code 10
scan_timeout           pass    TIMEOUT_CYCLES 100 written in SCAN: fail code 11
fine_timeout           pass    TIMEOUT_CYCLES 100 written in FINE: fail code 12
phase_override         pass    PHASE reads 0 after reset, and walks 0 to 100 to 5 under
                               override one code at a time
divider_timeout        pass    TIMEOUT_CYCLES 40: fail code 1, left by a restart
calibration_failure    pass    E- offset 200 mV: fail code 2, slicer E-
offset_timeout         pass    TIMEOUT_CYCLES 300: fail code 3, slicer E+
centre_range           pass    swing ten times the model's: fail code 4
centre_timeout         pass    TIMEOUT_CYCLES 200 written in CENTRE: fail code 5
plateau_range          pass    H1_START 60: fail code 6, slicer E+
plateau_timeout        pass    TIMEOUT_CYCLES 200 written in PLATEAU: fail code 7
lock_timeout           pass    errors in every word from LOCK on, TIMEOUT_CYCLES 1000: fail code 8
lock_errors            pass    one bit flipped during the lock check: fail code 9, ERROR_COUNT 1
divider_restart        pass    restart in CENTRE: clk_500 phases 1000 ps or longer, then TRAINED,
                               codes 73 55 72 57, phase 102 (eye centre 38.0 on the other copy)
prbs_errors            pass    10 bits flipped after lock, ERROR_COUNT 10
lock_loss              pass    20 bits flipped in a row: the lock dropped on a word of 12 errors,
                               ERROR_COUNT 0 to 20, lock_lost set, locked again, both cleared by
                               CONTROL.clear
registers              pass    reset values, every RW register, unmapped 0xE and 0xF,
                               bad_address and clear
r12_tt, r12_ss,        pass    O+ calibrated after returning from code 127: +0.68, +0.55 and
r12_ff                         +0.82 mV, against half a step of 1.34, 1.27 and 1.41 mV
reset test             pass    0 unknown output bits
=====================  ======  ==================================================================

Every failure case ended with the four trim codes at 64 and cal_en and
div_rst low. Every bring-up case checks FINE_EDGES. The
bench ran 31 cases with no failure in 236 CPU seconds, above the plan's
200 s, against 119 s for the twenty cases of the version before in the clean-clone
CI run on d49a493. Icarus takes about 57 us of CPU a clk_2g cycle, and a bring-up takes
about 180,000 to 330,000 cycles.

The bench also holds an aim that it prints as a listed miss without failing a
case: the trained phase code within 2 codes of the model's eye centre. Five
cases missed it, long_steps at tt by 3.0 codes and four at ss (phase_ss_24
5.5, bringup_ss 3.0, phase_ss_104 3.5, large_h1_ss 8.0), and the others met it
by 0 to 2 codes. large_h1_ss also left E+ and E- one code above their ideal
codes. The model's eye centre
is the centre of the widest circular run of codes whose noiseless eye is open
with h1 held at the widest eye's value, while the sequencer sets the midpoint
of the first codes with errors, noise included, on each side of its coarse
centre. fault_logic was caught in the same CI run. The trace of the ss
bring-up in the lane bench is shown below (doc/figures/training_ss.png), with
the trim codes above and the phase code below.

.. image:: figures/training_ss.png

9. Open Items
=============

Every row of the specification's single lane is built, with its planted
faults, and so are the phase interpolator's rows (phase_step,
phase_monotonic, phase_skew and phase_supply), the project's lane_phase,
walk_lost_edges and walk_extra_edges rows, and the interpolator's planted
fault. The locked limits also hold the four-lane rows (quad_prbs_tt,
quad_bits and quad_energy), whose blocks and bench are not built yet. They
stand in signoff/pending as not built, together with the cells that they
need (clock_spine, rx_quad and the drawn SG13G2 slicer bank). The other items
below stand in signoff/pending too, which CI prints with the sign-off
verdicts. lane_disagreements and the slicer_sg13g2 rows are rows that the two
sign-off runs judge, so both end with SIGNOFF OPEN. The others are the
project's own items, which the command does not check. Rows missed after
recorded attempts are written up in the design review, Rows Left Open.

================================  =====================================================
Item                              Best figure or state
================================  =====================================================
lane_disagreements                0 bits on each phase at tt and ff, because the eye
                                  without the DFE is open there at 60 uApp and at
                                  every swing down to 30 uApp, out of reach with the
                                  records of its three attempts in
                                  runs/lane_disagreements; 1 bit on the even phase
                                  and 0 on the odd at ss
crossed_ss_rc_low_eye             eye 42.4 mV on transistors (0 errors in 254 bits) at
                                  ss with R and C 15 % low, outside the locked
                                  corners, against the eye row's 60 mV (version
                                  before the interpolator)
bench_cpu_slicer_offset           795, 837, 904 and 979 CPU seconds for three corners
                                  in four clean-clone CI runs, against the plan's 800
bench_cpu_phase_interp            537 CPU seconds for three corners against the
                                  plan's 200, because each code is held four periods
                                  for the limiters' self-bias to settle
review_walk_spacing               the code walk steps 1.25 ns apart, not the
                                  logic's 32 ns, which would cost about 1,500 CPU
                                  seconds at one corner
ci_cpu_slow_machine               the whole CI run used 9,929 CPU seconds on
                                  385021d (8,663 on 106cfee), and one machine took
                                  about 0.6 of the CPU of the version before 239ebc5,
                                  so on a machine that ran that version at the plan's
                                  23,900 CPU seconds this run could need about
                                  23,000, above the 14,400 of two cores in two
                                  hours (Section 8)
ci_cpu_phase_round                9,929 CPU seconds for the whole CI run on 385021d
                                  (8,663 on 106cfee) against the 6,276 allowed for
                                  this round (Section 8)
bench_cpu_flow                    the flow above the plan's 800 CPU seconds
                                  (Section 8)
bench_cpu_logic                   236 CPU seconds in the CI run on 385021d and 194
                                  on 106cfee against the plan's 200 (Section 8.2)
review_phase_aim_ss               five logic cases train outside 2 codes of the
                                  model's eye centre, four at ss and long_steps at
                                  tt (Section 8.2)
review_held_level_droop           the held-level bank deck's droop term raises the
                                  data node, and a threshold follows it by about
                                  0.013 mV per mV at code 126 at ff, so slicer_trim
                                  searches each slicer within 1 ns of its level step
review_offset_search_order        slicer_offset's search at ss failed for seed 6
                                  when the bank's inputs moved by less than 0.4 uV,
                                  on a shared decision 0.058 mV out of order
review_divider_watchdog           the sequencer's watchdog runs on clk_500, which
                                  stops while the dividers are held, so a divider
                                  that never restarts is never reported
review_l8_rounding                bring-ups end with one code one away from the
                                  model's ideal, which rounds the sum of centre and
                                  level once
review_b8_long_runs               no long runs of equal bits in the lane; waits for a
                                  PRBS31 mode
slicer_sg13g2 rows                the six rows of the drawn slicer are met at every
                                  corner on the extracted slicer with the schematic
                                  trim, and stay open because trim_sg has no layout
                                  (Section 10)
quad_prbs_tt, quad_bits,          the four-lane assembly, its clock spine, shared
quad_energy                       supply network and quad bench are not built
================================  =====================================================

The crossed corner needs a change of the front end. With the resistors back at
their nominal value, as a trim of the feedback resistors at test would set
them, the model's eye there is 67.8 mV.

The logic bench's phase aim at ss (Section 8.2) is printed as a listed miss
and is not a pending item. The trained codes place the slicer clock within
0.1 UI of the eye centre in the lane at every corner (lane_phase).


10. Slicer Drawn on IHP SG13G2
==============================

ASAP7 has no rule deck for analog layout, so the slicer is drawn on IHP
SG13G2 at the lane's 8 GHz half-rate clock and signed off in a configuration
of its own, signoff/slicer_sg13g2.toml. The ASAP7 lane does not use it. The
slicer, slicer_sg, is an HBT master-slave CML latch from vcc with emitter
followers at its outputs. Its trim, trim_sg, is a schematic leaf that holds
the two input couplings, the ladder and a 7-bit resistor DAC on the data side.
The design notes of the slicer drawn on IHP SG13G2 give the sizes and the
design failures.

10.1 Ports and Supplies
-----------------------

=========================  =========  ==========================================
Port                       Direction  Function
=========================  =========  ==========================================
inp, inn                   in         slicer_sg inputs, from trim_sg
ck, ckb                    in         8 GHz CML clock, 1.05 to 1.45 V
outp, outn                 out        decision, held for a whole period
data, ref                  in         trim_sg inputs, AC coupled
code0 .. code6             in         trim code at vdd, higher code higher threshold
vcc                        supply     2.5 V +-5 %, latch, followers and trim
vdd, vss                   supply     1.2 V +-5 %, code inverters; ground
=========================  =========  ==========================================

10.2 Figures
------------

The figures below come from the slicer configuration's sign-off run in the
clean-clone CI run on 239ebc5. Every run simulates the slicer's netlist extracted by Magic from the
drawn layout (wiring capacitance only) with the schematic of trim_sg. The
decision bench loads the slicer with a copy of its own trim and slicer. Offsets
come from the kit's 20 mismatch samples at tt.

============================  ==========  ==========  ==========  ==========  ============
Figure                        tt          ss          ss_cold     ff          Limit
============================  ==========  ==========  ==========  ==========  ============
Decision time, 5 mV           19.3 ps     26.5 ps     23.1 ps     14.7 ps     30 ps
Output swing, differential    496 mV      507 mV      467 mV      497 mV      300 mV
Tail headroom                 0.38 V      0.41 V      0.35 V      0.37 V      printed
Trim range, smaller end       167.4 mV    157.0 mV    158.2 mV    178.0 mV    150 mV
Largest trim step             2.70 mV     2.53 mV     2.54 mV     2.87 mV     3 mV
Trim monotonic                yes         yes         yes         yes         project row
Offset before trim, worst     19.9 mV                                         printed
Offset after trim, worst      1.45 mV                                         8 mV
Power, vcc and vdd            14.4 mW                                         printed
============================  ==========  ==========  ==========  ==========  ============

The schematic slicer decides in 20.8 ps at ss, so the drawn wiring costs
5.6 ps there. The trim's transfer is read at every code with the clocks off
and referred to the input by thresholds found by decisions at codes 0, 64 and
127. Those thresholds differ by 3.7 to 7.9 mV from the transfer referred by
the coupling ratio at 100 MHz, which the trim_check row prints. The power is
the plan's 5 mW three times over: the two latches draw some 1.7 mA each, the
followers some 1 mA each and the ladder 0.4 mA. The configuration's whole
run took 95 s of wall on eight cores and 542 CPU seconds with its layout in
that CI run.

10.3 Layout, DRC and LVS
------------------------

layout/slicer_sg.py draws the slicer from the kit's fixed npn13G2 cell and
its rppd PCells, mirrored about one vertical axis, with wires written by hand
on Metal1 to Metal4, and stops if its devices or resistor sizes differ from
the schematic or if a pair's two nets differ in wire length on any layer.
The cell is 45.5 um by 36.6 um (1666 um2). The kit's KLayout deck finds no
DRC error (density and antenna rules are not run), netgen matches all 26
devices and 8 ports, and the extraction holds 61.7 fF of wiring capacitance.
The GDS is built into build/layout by ``make layout`` and is not committed.

.. image:: figures/slicer_sg_layout.png

10.4 Sign-off
-------------

``signoff run signoff/slicer_sg13g2.toml`` ends with SIGNOFF OPEN. Its drawn
checks pass, and the planted fault fault_slicer_layout is caught by LVS. Each
of its six rows is met on the extracted slicer and still failed by the
command, because trim_sg, a cell of every bench, has no layout. The rows stand
in signoff/pending with their worst figures.

