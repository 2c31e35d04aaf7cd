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

The Cherry-Hooper stage also sets the band limit of the chain. A gate resistor
between the coupling capacitor and the transconductor works into that
inverter's gate capacitance, and gate capacitors of both device types load the
output. Both poles are set by transistor capacitance, so they move far less
over the corners than poles of kit resistors and capacitors. Section 3 gives
the reason and the figures.

A replica chain with no input, built from the same cells, sets the bias. The
replica TIA output is ``vb``, which biases both Cherry-Hooper inputs through
their 100 kOhm resistors. Every inverter in the chain has the same size, so a
gate held at ``vb`` sits at the switching point and no bias loop is needed. The
replica Cherry-Hooper output is ``ref``, which drives the reference side of
every slicer directly, and the replica pad carries a dummy capacitor in place
of the photodiode. Both chains then carry supply ripple to the two inputs of
each slicer alike, and the slicer rejects it as common mode (section 6.5).

More light draws more current out of the pad node, so the TIA output rises and
``data`` rises. The polarity matches the lane's decision convention.

2. Device Sizes
===============

The table below lists the sizes. All six inverters (TIA and Cherry-Hooper,
main and replica) use the same 104-fin SLVT unit, because the width sweep of
the link-energy model scales them together. The sweep passes fins, rf_tia and
rf_ch to the front end, and the band-limit parts follow fins, so their poles
stay put at every width.

==================  ==========================  ==========================================
Cell                Device                      Size
==================  ==========================  ==========================================
tia                 Nn, Np                      SLVT, 104 fins each
tia                 Rf                          800 Ohm
cherry_hooper       N1n, N1p, N2n, N2p          SLVT, 104 fins each
cherry_hooper       Rf                          380 Ohm
cherry_hooper       Cc, Rb                      1 pF, 100 kOhm
cherry_hooper       Rg                          500 Ohm (one 52 kOhm unit per fin)
cherry_hooper       Ncn, Ncp                    SLVT gate capacitors, 1560 fins each
pad_esd             Nesdn, Nesdp                LVT, 192 fins each, gate off
pad_esd             Cpad                        95.5 fF
frontend            Cdummy                      126 fF at the replica pad
==================  ==========================  ==========================================

The TIA input capacitance follows the plan's definition, C_I = Cgs + Cgd(1 + A0)
with the open-loop gain A0 of 17, which gives 50 fF, a quarter of C_D (200 fF).
The pad plate is trimmed so that the plate, the two clamps (4.3 fF together)
and the wire load total 100 fF at tt. R_F of the TIA and of the Cherry-Hooper
were 900 and 350 Ohm before the band limit was added. With the band limit the
chain no longer needs the TIA's bandwidth alone, and 800 and 380 Ohm keep the
TIA at 0.69 kOhm and the stage at a gain of 4.85 (tt).

3. Band Limit
=============

3.1 Why the chain is band limited
---------------------------------

The aggressors reach the victim through the bond wires (k = 0.05) and the
2 fF pad coupling, and the edge current of each aggressor wire excites the
loop of photodiode, bond wire and pad, which resonates near 35 GHz. The
victim's own light carries little above 10 GHz after the VCSEL and fibre, so
the response above about 10 GHz adds mostly crosstalk. Before the band limit,
the Cherry-Hooper stage had 81 GHz of bandwidth, the front end's
transimpedance at 35 GHz was 3.15 kOhm at tt, nearly the 3.47 kOhm at 1 GHz,
and the crosstalk row was missed at every corner (Section 6.1).

A band limit made of kit resistors and capacitors moves with their spread.
R and C sit 15 % high at ss and 15 % low at ff, so an RC pole at ff lies 1.83
times higher than at ss, and a corner that leaves the ss eye open leaves ff
too wide. Transistor capacitance does not follow cscale. A gate capacitor is
a sixth smaller at ss and a fifth larger at ff, so a resistor against a gate
moves its pole by only about 10 % between ss and ff, and the output load
grows at ff where the stage's gm is largest. The table below gives the
capacitance of a 100-fin SLVT gate capacitor at 0.475 vdd, from an AC run at
1 GHz of each corner.

==========================  =======  =======  =======  ======
Device, 100 fins            tt       ss       ff       Unit
==========================  =======  =======  =======  ======
nmos_slvt, source at vss    5.6      4.7      6.9      fF
pmos_slvt, source at vdd    6.0      5.1      7.3      fF
==========================  =======  =======  =======  ======

The two types are used in pairs, because the NMOS capacitance rises and the
PMOS capacitance falls with the gate voltage, and their sum changes by under
3 % over the 0.28 to 0.39 V of the output swing at tt.

3.2 Stage figures
-----------------

The gate resistor Rg and the output capacitors Ncn and Ncp give the stage two
poles, which bring its bandwidth to about 10 GHz. A stand-alone AC run of the stage, driven from an ideal
source, biased from a replica TIA and loaded by 20 fF, gave the figures below.
The run is a scratch deck and is not kept among the testbenches.

==========================  =======  =======  =======  =========
Parameter                   tt       ss       ff       Unit
==========================  =======  =======  =======  =========
Gain at 1 GHz               4.85     3.55     5.87     V/V
Bandwidth (-3 dB)           10.7     9.2      11.5     GHz
Gain before the change      4.41     3.22     5.36     V/V
Bandwidth before            81.2     64.2     98.2     GHz
==========================  =======  =======  =======  =========

The stage's bandwidth now spreads by 1.25 from ss to ff, against 1.53 before.
The front end's bandwidth spreads by 1.80 (Section 4.1), against 2.50 before.
Most of the rest follows the TIA's R_F and the pad plate, which move with R
and C.

3.3 Output impedance
--------------------

The slicer bank mirrors the Cherry-Hooper's output resistance on its
reference path to balance kickback. The table below gives the magnitude of the
impedance at ``data`` at tt, with the bank removed, from an AC current into
``data`` with the channel at the mean optical power.

==========================  =======  =======  =======  =======  ======
Front end                   1 GHz    10 GHz   20 GHz   40 GHz   Unit
==========================  =======  =======  =======  =======  ======
With the band limit         71.0     77.7     44.9     22.4     Ohm
Before the change           69.3     73.9     94.9     116.5    Ohm
==========================  =======  =======  =======  =======  ======

Up to 10 GHz the impedance is unchanged within about 5 %. Above it the output
capacitors take over, where the stage used to turn inductive. At 1 GHz the
impedance is 99.4 Ohm at ss and 53.7 Ohm at ff.

4. Electrical Characteristics
=============================

4.1 Transimpedance and Noise
----------------------------

The sign-off bench frontend_noise (benches/frontend_noise.sp) measures the
operating point, the AC response and the noise, with mismatch on at seed 1.
It drives the channel's photodiode, bond wire and pad at the mean optical
power, holds both aggressor pads at vdd/2, and loads ``data`` with the lane's
slicer bank (clocks held low, calibration off, every code at 64). The bank is
placed ahead of the front end, as in the slice, so both draw the lane's
mismatch. Transimpedance is taken from the photocurrent to E+'s input pair,
its data side less its reference side. Noise is the output noise of that pair
integrated from 1 MHz to 16 GHz, divided by the midband transimpedance at
1 GHz, so both chains count. A corner takes about 2 CPU seconds, and is run by the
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
Transimpedance at 1 GHz     3.33     2.69     3.48     kOhm       frontend_noise
TIA transimpedance          0.694    0.765    0.599    kOhm       frontend_noise
Bandwidth (-3 dB)           7.24     4.98     9.04     GHz        frontend_noise
Input-referred noise        1.26     1.26     1.28     uA rms     frontend_noise
Supply power                4.27     2.84     6.65     mW         frontend_noise
Swing at data, 60 uApp      214      165      227      mVpp       frontend_tran
==========================  =======  =======  =======  =========  ===============

The bandwidth at ss is 0.31 of the bit rate. The supply power includes the
replica chain and the 50 uA mean photocurrent, and not the bank, which has its
own source. The band limit draws no supply current, and the power is within
0.2 % of the chain before it. frontend_tran has no sign-off entry, and its figures come
from a run of the deck with the corner's header and cells included.

The mean node voltages over the 16 bits of frontend_tran are listed below.

==========  =======  =======  ======
Node        tt       ss       Unit
==========  =======  =======  ======
pad         326.3    310.2    mV
tia_out     366.1    355.7    mV
vb          331.7    317.5    mV
data        327.9    314.2    mV
ref         324.4    312.3    mV
==========  =======  =======  ======

The TIA output sits 40 mV above the pad because the mean photocurrent flows
through R_F. The AC coupling keeps that shift out of the Cherry-Hooper stage.
The few mV between ``data`` and ``ref`` are the chains' mismatch, which the
slicers' AC coupling removes.

4.2 Crosstalk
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
add the same kickback to every run. A corner takes about 70 CPU seconds, and
is run by the command below (``make crosstalk``). tests/test_crosstalk.py
tests the measurement on waves with known answers.

::

    signoff sim signoff/rx_lane.toml crosstalk --corner CORNER

The figures below meet the specification's crosstalk row (at most 10 %) at
every corner. The last row gives the figure before the band limit.

==========================  =======  =======  =======  =========
Parameter                   tt       ss       ff       Unit
==========================  =======  =======  =======  =========
Victim swing at data        213.9    165.4    227.6    mVpp
Largest difference          12.7     7.3      16.9     mV
Aggressor delay of worst    31.3     46.9     46.9     ps
Crosstalk                   5.92     4.41     7.44     %
Crosstalk before            16.2     11.5     19.7     %
==========================  =======  =======  =======  =========

Over the four aggressor delays the largest difference moves by 0.6 mV at tt,
0.4 mV at ss and 0.3 mV at ff. The transfer from one aggressor pad to
``data`` at tt, from an AC run with the pad driven by 1 V, now peaks at
0.69 V/V near 34 GHz, against 5.59 V/V at 35 GHz before.

4.3 Link Model
--------------

The model bench (``signoff sim signoff/rx_lane.toml model --corner CORNER``,
about 130 CPU seconds a corner) takes the front end's pulse and aggressor
responses at the slicer input from its own block runs. Its figures for the
front end as drawn are listed below. The specification's BER row (at most
1e-12, as log10 -12) is met at every corner. The rows marked before are the
chain before the band limit, run on a copy of the tree taken before the
latest changes to the slicer bank and its eye probe.

==========================  =======  =======  =======  =========
Parameter                   tt       ss       ff       Unit
==========================  =======  =======  =======  =========
Eye, h1 removed             120.9    87.0     139.2    mV
h1                          47.3     53.0     34.7     mV
Crosstalk, worst phase      24.8     13.7     33.9     mV
Q                           8.85     8.30     9.40
BER estimate, log10         -18.4    -16.3    -20.6
Eye before                  140.0    102.1    158.4    mV
Crosstalk before            63.0     35.0     86.4     mV
BER estimate before         -11.3    -13.0    -9.4
==========================  =======  =======  =======  =========

The band limit costs 15 % of the ss eye and lowers the crosstalk term by a
factor of 2.5 at ff. One lane run at ss with the band limit (``signoff sim
signoff/rx_lane.toml lane --corner ss``, 485 CPU seconds) counted no errors
in 254 bits, with an eye of 81.7 mV and 0.910 UI against the specification's
60 mV and 0.40 UI, and a model agreement of 0.915. At tt and ff the lane
gave eyes of 107.0 mV and 117.5 mV, no errors, and agreements of 0.907 and
0.989 (``signoff sim signoff/rx_lane.toml lane --corner tt,ff``).

4.4 Crossed Corners
-------------------

The three benches were also run once outside CI at four crossings of the
locked corners, by the commands of ``make crossed`` with the model bench
added (for example ``signoff sim
signoff/rx_lane.toml frontend_noise crosstalk model --corner ss --at
temp=0``). ss cold is the ss models at 0 C and 0.665 V, ff hot is the ff
models at 85 C and 0.665 V, and the last two columns move rscale and cscale
to the other end of their spread. The table gives their figures.

==========================  ========  ========  ===========  ===========  =========
Parameter                   ss cold   ff hot    ss, R C -15  ff, R C +15  Unit
==========================  ========  ========  ===========  ===========  =========
Transimpedance at 1 GHz     3.49      2.47      1.32         6.72         kOhm
Bandwidth (-3 dB)           6.53      7.49      6.30         6.89         GHz
Input-referred noise        0.82      1.02      1.12         0.71         uA rms
Victim swing at data        219.8     156.7     82.8         405.6        mVpp
Crosstalk                   5.05      6.42      6.12         5.23         %
Crosstalk before            13.0      17.4      15.2         16.0         %
Model eye, h1 removed       115.6     91.8      48.3         199.3        mV
Model BER estimate, log10   -16.7     -18.8     -16.7        -12.9
==========================  ========  ========  ===========  ===========  =========

Noise and crosstalk meet their rows in every crossing. The transimpedance
follows the resistor spread much more than the process, so the two R and C
crossings give half and twice the transimpedance of their corners. At ff
with R and C 15 % high the model's eye holds 29.9 uA, against 32.2 uA at ss,
because the band limit is lowest there (Rg is high and the gate capacitors
are at their largest) and the 400 mVpp swing compresses. Its BER estimate
(-12.9) is the smallest of all runs, against -6.3 for the chain before the
band limit at the same crossing. At ss cold the model bench first stopped in
its width sweep (Section 6.4); with the damped step it completes and gives the
figures above. At ss with R and C 15 % low the model's eye of 48.3 mV lies
below the eye row's 60 mV, although its BER estimate stays at 1e-16.7; the
case is listed in signoff/pending. The model takes the supply and
temperature of an --at run from the sign-off environment through
sim/corners.py, as its trim step of vdd/258 (h1 step error 1.29 mV at
0.665 V) shows for ff hot.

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
against 34.8 mV at 1 ps, before the band limit.

Cause: the difference was a ringing near 35 GHz (Section 6.1), about 28 ps a
period, which a coarse step cuts short.

Fix: the crosstalk bench steps at 1 ps at most. A 2 ps step read 33.8 mV and
a 0.5 ps step 35.0 mV, so 1 ps is within 1 % of the finer run.

6. Design Failures
==================

6.1 Crosstalk above the limit
-----------------------------

Symptom: before the band limit the crosstalk row was missed at every corner,
at 16.2 % (tt), 11.5 % (ss) and 19.7 % (ff), and the model's BER row at tt
(-11.3) and ff (-9.4).

Cause: the difference at ``data`` was a ringing near 35 GHz after each
aggressor edge, and at ff also a pulse of about 20 ps when both aggressors
switch together. The aggressor pad drives its own bond wire and photodiode,
and the edge current in that wire couples into the victim's bond wire through
k = 0.05. The victim's loop of photodiode capacitance, bond wire and pad
resonates near 35 GHz, where the TIA input is lightly damped, and the
Cherry-Hooper stage (81 GHz of bandwidth) passed the ringing to ``data`` with
its full gain. An AC run of a scratch copy of frontend_noise at tt, driving
one aggressor pad with 1 V and the photodiode with nothing, gave the transfer
to ``data`` below, in V/V. Every peak lay at 35.5 GHz.

====================================  ========  ========  ========  ========
Path                                  10 GHz    20 GHz    30 GHz    Peak
====================================  ========  ========  ========  ========
Pad coupling and bond wires           0.37      0.82      2.17      5.54
Pad coupling alone (k set to zero)    0.24      0.13      0.25      1.37
Bond wires alone (Cx set to zero)     0.13      0.76      2.03      4.55
====================================  ========  ========  ========  ========

A load at ``data`` or at the mid node left the peak near 4 to 5 V/V, and
damping the pad loop (100 Ohm in series at the TIA input, or 100 Ohm and
100 fF from pad to vss) cost 40 % or more of the bandwidth. A band limit of
kit resistors and capacitors that cleared ff closed the ss eye, because its
pole moves by 1.83 between ss and ff.

Fix: the Cherry-Hooper stage carries the gate resistor Rg and the output gate
capacitors of Section 3, and R_F of the TIA and the stage move to 800 and
380 Ohm. Crosstalk is 5.9 %, 4.4 % and 7.4 % and the model's BER estimate
-18.4, -16.3 and -20.6 at tt, ss and ff.

The table below records every attempt. The crosstalk columns are the
crosstalk bench, and the eye and BER columns the model bench, except where
the change column says estimate. An estimate is a linear one: the AC transfer
from light and from each aggressor pad to ``data``, with the bench's stimuli
through an FFT, which read within 0.7 points of the crosstalk bench in the
cases run both ways. Its last column is then the ss bandwidth of the AC run.

=====================================================  ======  ======  ======  =======  ======  ======  ======
Change (sizes at 104 fins)                             tt %    ss %    ff %    ss eye   BER tt  BER ss  BER ff
=====================================================  ======  ======  ======  =======  ======  ======  ======
None (R_F 900 and 350 Ohm)                             16.2    11.5    19.7    102.1    -11.3   -13.0   -9.4
125 fF at ``data`` (1.2 fF a fin)                      10.2    6.0     15.1    92.8     -16.7   -15.8   -14.2
125 fF at ``data``, 30 fF across R_F,CH                                10.5    79.4             -13.2   -18.1
125 fF at ``data``, 45 fF across R_F,CH                                9.2     71.3             -11.0
125 fF at ``data``, 150 Ohm and 50 fF to vss           6.7     3.7     10.5    74.7     -17.6   -11.8   -18.0
30 Ohm supply resistor, 20 pF decoupling, estimate     14.9    10.1    18.2    5.2 GHz
150 Ohm in series at ``data``, 60 fF, estimate         8.1     5.0     11.5    4.3 GHz
Rg 600 Ohm, 1600-fin capacitors, R_F 600 and 550 Ohm   5.2     3.9     6.7     94.3     -18.3   -15.7   -20.4
Rg 500 Ohm, 1560-fin capacitors, R_F 800 and 400 Ohm   5.8     4.3     7.3     91.4     -18.1   -16.1   -20.4
Rg 500 Ohm, 1560-fin capacitors, R_F 800 and 380 Ohm   5.9     4.4     7.4     87.0     -18.4   -16.3   -20.6
=====================================================  ======  ======  ======  =======  ======  ======  ======

The last row is the design as drawn. The R_F 800 and 400 Ohm row gave 4 mV
more ss eye, with the stage at a gain of 5.15 and 3.57 kOhm of transimpedance
at tt, above the plan's gain of 4 to 5 and 3.5 kOhm. For the row with fixed
1600-fin capacitors the model bench stopped in its width sweep (Section 6.2),
and its eye and BER are those of the design point. The four rows with the
125 fF load come from scratch copies with an earlier slicer bank, on which the
unchanged chain gave BER estimates about 0.3 higher (-11.0, -12.7 and -9.2).

6.2 Width sweep stopped by a fixed band limit
---------------------------------------------

Symptom: with Rg at 600 Ohm and 1600-fin capacitors as fixed sizes, the model
bench printed its design point and then stopped in the width sweep at every
corner ("no R_F,TIA brackets the 5.60 GHz target in 14 AC runs" at 98 fins,
ss).

Cause: the sweep passes only fins and the two R_F to the front end, so a fixed
band limit loaded the narrow widths far more than the lane's width.

Fix: Rg is one 52 kOhm unit per fin and the front end passes 15 capacitor fins
per fin to the stage, so both poles stay put at every width. All 12 widths of
the sweep then meet the eye and BER rows at tt, ss and ff.

6.3 Supply resistor without effect
----------------------------------

Symptom: a 10 to 30 Ohm resistor from vdd to the front end's supply, decoupled
by 20 pF, lowered the transimpedance by up to 22 % and the crosstalk estimate
by under 1 point.

Cause: the front end's bandwidth follows its resistors and capacitors, not gm,
so a lower supply at ff lowers its gain and not its bandwidth (9.09 to
8.76 GHz at tt with 30 Ohm).

Fix: none taken. The resistor is not used.

6.4 Width sweep at ss cold
--------------------------

Symptom: at the ss models, 0 C and 0.665 V, the model bench stopped in its
width sweep at 73 fins ("the transimpedance stayed 3196 Ohm after 4 rounds").
The bench with the chain before the band limit finished at that crossing. The
locked corners and the other three crossings finish, with at most three rounds
at any width.

Cause: with the band limit in the stage, R_F,TIA moves the bandwidth weakly
(5.0 to 5.7 GHz over 865 to 452 Ohm at 73 fins), and a higher R_F,CH also
raises the bandwidth by about 6 %. The sweep retunes R_F,TIA after each
R_F,CH step, so the transimpedance overshoots from round to round (940, 4772,
2574 and 3196 Ohm against the 3000 Ohm target).

Fix: the sweep halves its R_F,CH step (geometrically) from the fourth round
on and allows seven rounds (model/design.py, tune_chain). The locked corners
converge within three rounds, so their figures are unchanged. At ss cold the
sweep now completes, with ber_log10 = -16.70 and an eye of 115.6 mV at the
lane's width.

6.5 Supply reaching the slicers
-------------------------------

Symptom: an AC run from vdd to E+'s input pair gave 3.3 to 3.9 V/V at 1.9 GHz
and 6.1 to 9.3 V/V at 4.9 GHz at tt, ss and ff, so 0.45 mV rms of supply noise
near 5 GHz equalled the whole 1.5 uA noise allowance.

Cause: the reference was the replica behind an 8 MHz RC filter, so above
8 MHz it followed nothing, while the data side followed the supply through the
TIA and the Cherry-Hooper.

Fix: the filter and the 75 Ohm resistor that stood in for the Cherry-Hooper's
output resistance are gone, and the replica Cherry-Hooper drives the
reference sides through the always-on copy of the calibration switch. A dummy
capacitor at the replica pad stands in for the photodiode. The supply bench
(benches/supply.sp, ``make supply``) runs an AC sweep from vdd to each
slicer's input pair from 10 MHz to 16 GHz with the mean photocurrent in the
main chain. Scratch runs of the same deck with one chain alone gave 10.1, 6.2
and 12.3 V/V at tt, ss and ff.

A dummy of 100 fF that spreads with the corner's capacitors gave 0.54, 0.25
and 1.61 V/V at tt, ss and ff, because the off-chip photodiode stays at
100 fF while the dummy falls to 85 fF at ff. The photodiode behind its 0.4 nH
bond wire also looks larger than 100 fF near the 7 to 13 GHz peaks of one
chain. A sweep of the dummy from 90 to 140 fF put tt's best near 112 fF, ss's
near 100 fF, and ff's above 140 fF, and the worst corner lowest at 126 fF, so
the dummy is 126 fF. The table below gives the figures of the supply and
noise benches with it (``signoff sim signoff/rx_lane.toml supply
--corner CORNER`` and frontend_noise, schematic).

==================================  ======  ======  ======  ======
Parameter                           tt      ss      ff      Unit
==================================  ======  ======  ======  ======
Supply to slicer pair, largest      0.68    0.73    0.73    V/V
Frequency of the largest            4.9     4.1     13.6    GHz
Input-referred noise, slicer pair   1.26    1.26    1.28    uA rms
Input-referred noise, data alone    0.88    0.88    0.91    uA rms
==================================  ======  ======  ======  ======

The pair carries about the square root of two times one chain's noise, as
planned, and the 126 fF dummy adds about 0.01 uA rms over 100 fF. No capacitor
alone reaches the planned 0.5 V/V at all three corners, because the mean
photocurrent moves the main TIA's output about 35 mV above the replica's. A
sink of the mean photocurrent at the replica input would need a loop that
tracks the light, and is not built.
