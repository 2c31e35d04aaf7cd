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
resistor. The Cherry-Hooper output (``data``) drives the slicer bank, which is
represented by 20 fF in the testbenches.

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

The figures below come from the schematic testbenches r5_frontend_ac (AC,
.noise and operating point, mismatch on, seed 1) and frontend_tran (16 bits
at 60 uApp through the VCSEL and fibre channel). Transimpedance is taken from
the photocurrent. Noise is the output noise at ``data`` integrated from 10 MHz
to 16 GHz, divided by the midband transimpedance.

==========================  =======  =======  =======  =========  ===============
Parameter                   tt       ss       ff       Unit       Testbench
==========================  =======  =======  =======  =========  ===============
Transimpedance at 1 GHz     3.47     2.79     3.63     kOhm       r5_frontend_ac
TIA transimpedance          0.786    0.867    0.678    kOhm       r5_frontend_ac
Bandwidth (-3 dB)           9.32     5.66     14.4     GHz        r5_frontend_ac
Input-referred noise        0.99     1.01     0.98     uA rms     r5_frontend_ac
Supply power                4.26     2.83     6.63     mW         r5_frontend_ac
Swing at data, 60 uApp      215      167      230      mVpp       frontend_tran
==========================  =======  =======  =======  =========  ===============

The bandwidth at ss is 0.35 of the bit rate. The supply power includes the
replica chain and the 50 uA mean photocurrent.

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

Fix: r5_frontend_ac sets ``.options sparse`` for the whole deck.

5.2 Noise figure lost between plots
-----------------------------------

Symptom: the first noise run printed no noise figure, and ngspice reported the
midband transimpedance vector as missing.

Cause: vectors made after the AC analysis belong to the AC plot, and the noise
integral is read from the second noise plot.

Fix: the testbench reads the transimpedance as ``ac1.z_mid_ohm`` from inside
the noise plot, and prints each figure in the plot where it is made.
