.. -----------------------------------------------------------------------------
.. frontend.rst
.. Front-end design notes and simulated figures
.. -----------------------------------------------------------------------------

=========
Front End
=========

1. Design
=========

The photocurrent enters at the pad, where a 100 fF pad with gate-off FinFET
clamps sits beside the TIA input. The TIA is an SLVT inverter with a shunt
feedback resistor. Its output is AC coupled (1 pF, 100 kOhm) into a Cherry-Hooper
stage, an inverter transconductor driving an inverter with its own shunt
resistor. The Cherry-Hooper output (``data``) drives the slicer bank. The
noise and crosstalk testbenches load it with the bank itself, and frontend_tran
with 20 fF.

A replica chain with no input, built from the same cells, sets the bias. The
replica TIA output is ``vb``, which biases both Cherry-Hooper inputs through
their 100 kOhm resistors. Every inverter in the chain has the same size, so a
gate held at ``vb`` sits at the switching point and no bias loop is needed. The
replica Cherry-Hooper output passes an RC low-pass (20 kOhm, 1 pF, 8 MHz) to
``ref``, the quiet reference for the slicers.

More light draws more current out of the pad node, so the TIA output rises and
``data`` rises. The polarity matches the lane's decision convention.

2. Device Sizes
===============

The table below lists the sizes of the first cut. All six inverters (TIA and
Cherry-Hooper, main and replica) use the same 104-fin SLVT unit, because the
width sweep of the link-energy model scales them together.

==================  ==========================  ==================================
Cell                Device                      Size
==================  ==========================  ==================================
tia                 Nn, Np                      SLVT, 104 fins each
tia                 Rf                          900 Ohm
cherry_hooper       N1n, N1p, N2n, N2p          SLVT, 104 fins each
cherry_hooper       Rf                          350 Ohm
cherry_hooper       Cc, Rb                      1 pF, 100 kOhm
pad_esd             Nesdn, Nesdp                LVT, 192 fins each, gate off
pad_esd             Cpad                        95.5 fF
ref_filter          Rf, Cf                      20 kOhm, 1 pF
==================  ==========================  ==================================

The TIA input capacitance follows the plan's definition, C_I = Cgs + Cgd(1 + A0)
with the open-loop gain A0 of 17, which gives 50 fF, a quarter of C_D (200 fF).
The gate capacitance seen in the closed loop is smaller (28 fF at 1 GHz, tt),
because the inverter gain falls to about 7.6 under the feedback resistor and the
Cherry-Hooper load. The pad plate is trimmed so that the plate, the two clamps
(4.3 fF together) and the wire load total 100 fF at tt.

3. Electrical Characteristics
=============================

3.1 Transimpedance and Noise
----------------------------

The sign-off bench frontend_noise (benches/frontend_noise.sp) measures the
operating point, the AC response and the noise, with mismatch on at seed 1.
It drives the channel's photodiode, bond wire and pad at the mean optical
power, holds both aggressor pads at vdd/2, and loads ``data`` with the lane's
slicer bank (clocks held low, calibration off, every code at 64). The bank is
placed ahead of the front end, as in the slice, so both draw the lane's
mismatch. Transimpedance is taken from the photocurrent. Noise is the output
noise at ``data`` integrated from 1 MHz to 16 GHz, divided by the midband
transimpedance at 1 GHz. A corner takes about 3 CPU seconds, and is run by the
command below (``make r5``).

::

    signoff sim signoff/rx_lane.toml frontend_noise --corner CORNER

The table gives its figures (z_mid_kohm, z_tia_kohm, f3_ghz, noise_ua and
p_frontend_mw) at each corner, and the swing of frontend_tran, which sends 16
bits at 60 uApp through the VCSEL and fibre channel into a 20 fF load. The
specification's noise row (at most 1.5 uA rms) is met at every corner.

==========================  =======  =======  =======  =========  ===============
Parameter                   tt       ss       ff       Unit       Testbench
==========================  =======  =======  =======  =========  ===============
Transimpedance at 1 GHz     3.47     2.79     3.63     kOhm       frontend_noise
TIA transimpedance          0.787    0.867    0.678    kOhm       frontend_noise
Bandwidth (-3 dB)           9.08     5.57     13.9     GHz        frontend_noise
Input-referred noise        0.97     0.99     0.98     uA rms     frontend_noise
Supply power                4.28     2.84     6.65     mW         frontend_noise
Swing at data, 60 uApp      215      167      230      mVpp       frontend_tran
==========================  =======  =======  =======  =========  ===============

The bandwidth at ss is 0.35 of the bit rate. The supply power includes the
replica chain and the 50 uA mean photocurrent, and not the bank, which has its
own source. The slicer bank loads ``data`` a little more than the 20 fF of the
earlier r5_frontend_ac testbench, which this bench replaces, and lowers the
bandwidth from 9.32 to 9.08 GHz at tt.

The mean node voltages over the 16 bits of frontend_tran are listed below.

==========  =======  =======  ======
Node        tt       ss       Unit
==========  =======  =======  ======
pad         326.0    309.8    mV
tia_out     370.8    360.9    mV
vb          331.4    317.1    mV
data        328.4    314.2    mV
ref         332.1    317.7    mV
==========  =======  =======  ======

The TIA output sits 45 mV above the pad because the mean photocurrent flows
through R_F. The AC coupling keeps that shift out of the Cherry-Hooper stage.

3.2 Crosstalk
-------------

The sign-off bench crosstalk (rxlane/crosstalk.py, a command bench) sends the
victim's PRBS7 at 60 uApp through the VCSEL and fibre model and the photodiode
package into the front end, loaded by the slicer bank as in frontend_noise.
One run holds both aggressor pads at vdd/2. Four runs switch both pads
(PRBS9 and PRBS15, 30 mVpp, 15 ps edges) with their bit edges 0, 15.6, 31.3
and 46.9 ps after the victim's. The figure (xtalk_pct) is the largest
difference at ``data`` between a switching run and the quiet run, over 64
bits after 8 warm-up bits, divided by the quiet run's peak-to-peak swing over
the same bits. The slicer clocks are held low, because clocked slicers would
add the same kickback to every run. A corner takes 75 to 100 CPU seconds, and
is run by the command below (``make crosstalk``). tests/test_crosstalk.py tests
the measurement on waves with known answers.

::

    signoff sim signoff/rx_lane.toml crosstalk --corner CORNER

The figures below miss the specification's crosstalk row (at most 10 %) at
every corner. Section 6 gives the cause.

==========================  =======  =======  =======  =========
Parameter                   tt       ss       ff       Unit
==========================  =======  =======  =======  =========
Victim swing at data        215.5    167.2    230.5    mVpp
Largest difference          34.8     19.2     45.4     mV
Aggressor delay of worst    46.9     46.9     46.9     ps
Crosstalk                   16.2     11.5     19.7     %
==========================  =======  =======  =======  =========

Over the four aggressor delays the largest difference moves by 0.7 mV at ss,
3.2 mV at tt and 3.1 mV at ff, and is largest at the latest delay at every
corner. A whole PRBS7 period at tt gave 34.9 mV, against 34.8 mV over the 64
bits.

3.3 Crossed Corners
-------------------

Both benches were also run once outside CI at four crossings of the locked
corners, by ``make crossed`` (for example ``signoff sim signoff/rx_lane.toml
frontend_noise crosstalk --corner ss --at temp=0``). The table gives their
figures. ss cold is the ss models at 0 C and 0.665 V, ff hot is the ff
models at 85 C and 0.665 V, and the last two columns move rscale and cscale
to the other end of their spread.

==========================  ========  ========  ===========  ===========  =========
Parameter                   ss cold   ff hot    ss, R C -15  ff, R C +15  Unit
==========================  ========  ========  ===========  ===========  =========
Transimpedance at 1 GHz     3.59      2.55      1.36         6.95         kOhm
Bandwidth (-3 dB)           7.48      10.05     7.72         8.70         GHz
Input-referred noise        0.92      1.10      1.20         0.82         uA rms
Victim swing at data        219.7     159.5     84.4         404.2        mVpp
Crosstalk                   13.0      17.4      15.2         16.0         %
==========================  ========  ========  ===========  ===========  =========

Noise meets its row in every crossing, and crosstalk misses as at the locked
corners. The transimpedance follows the resistor spread much more than the
process. With R and C at -15 % the ss front end gives half the transimpedance
of the ss corner (1.36 against 2.79 kOhm) and 84 mVpp at 60 uApp, while the
ff front end with R and C at +15 % gives 6.95 kOhm and 404 mVpp. The lane's
eye at these two crossings has not been simulated.

4. Cherry-Hooper Stage
======================

A stand-alone AC run of the stage, driven from an ideal source, biased from a
replica TIA and loaded by 20 fF, gave a gain of 4.41 at tt and 3.22 at ss and a
bandwidth of 81 GHz at tt and 59 GHz at ss. That run is not kept among the
testbenches. The bandwidth is far above the 14 GHz that the stage needs, so the
stage has room to be made smaller when the width sweep trades power.

5. Application Notes
====================

5.1 Noise analysis and the linear solver
----------------------------------------

Symptom: with ``.options klu`` the noise analysis aborts ("Noise simulation is
not (yet) supported with 'option KLU'") and no noise figure is printed.

Cause: this ngspice build runs .noise only on Sparse 1.3.

Fix: frontend_noise sets ``.options sparse`` for the whole deck.

5.2 Noise figure lost between plots
-----------------------------------

Symptom: the first noise run printed no noise figure, and ngspice reported the
midband transimpedance vector as missing.

Cause: vectors made after the AC analysis belong to the AC plot, and the noise
integral is read from the second noise plot.

Fix: the testbench reads the transimpedance as ``ac1.z_mid_ohm`` from inside
the noise plot, and prints each figure in the plot where it is made.

5.3 Time step of the crosstalk runs
-----------------------------------

Symptom: with a 4 ps largest step the worst difference at tt read 29.6 mV,
against 34.8 mV at 1 ps.

Cause: the difference is a ringing near 35 GHz (Section 6), about 28 ps a
period, which a coarse step cuts short.

Fix: the crosstalk bench steps at 1 ps at most. A 2 ps step read 33.8 mV and
a 0.5 ps step 35.0 mV, so 1 ps is within 1 % of the finer run.

6. Design Failures
==================

6.1 Crosstalk above the limit
-----------------------------

The crosstalk row is missed at every corner (Section 3.2). The difference at
``data`` is a ringing near 35 GHz that follows each aggressor edge. The
aggressor pad drives its own bond wire and photodiode, and the edge current in
that wire couples into the victim's bond wire through k = 0.05. The victim's
loop of photodiode capacitance, bond wire and pad resonates near 35 GHz, where
the TIA input is lightly damped, and the Cherry-Hooper stage (81 GHz of
bandwidth) passes the ringing to ``data`` with its full gain. An AC run of a
scratch copy of frontend_noise at tt, driving one aggressor pad with 1 V and
the photodiode with nothing, gave the transfer to ``data`` below.

====================================  ========  ========  ========  ========
Path                                  10 GHz    20 GHz    30 GHz    Peak
====================================  ========  ========  ========  ========
Pad coupling and bond wires           0.37      0.82      2.17      5.54
Pad coupling alone (k set to zero)    0.24      0.13      0.25      1.37
Bond wires alone (Cx set to zero)     0.13      0.76      2.03      4.55
====================================  ========  ========  ========  ========

Every peak lies at 35.5 GHz, and the figures are in V/V. Scratch copies with
one change each, all at tt, gave the figures below. The last two columns are
the transfer of the first row above at 20 GHz and at its peak, and noise is
in uA rms.

====================================  ========  ========  ========  ========
Change                                f3 (GHz)  Noise     20 GHz    Peak
====================================  ========  ========  ========  ========
None                                  9.02      0.97      0.82      5.54
40 fF more at ``data``                9.41      0.99      0.81      5.05
40 fF at the Cherry-Hooper mid node   8.79      0.95      0.76      4.12
100 Ohm in series at the TIA input    4.23      1.02      0.48      5.40
100 Ohm and 100 fF from pad to vss    5.35      1.04      0.73      2.56
====================================  ========  ========  ========  ========

No change among these is a fix: a load at ``data`` or at the mid node leaves
the peak near 4 to 5 V/V, and damping the pad loop costs 40 % or more of the
bandwidth. The cure belongs to the front-end cells (for example a
Cherry-Hooper whose gain falls well before 35 GHz, or damping of the pad
loop that keeps the ss bandwidth), and no change to the TIA or the
Cherry-Hooper stage has been made here. The row stays unmet, at 11.5 % (ss)
to 19.7 % (ff).
