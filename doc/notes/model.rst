.. -----------------------------------------------------------------------------
.. model.rst
.. Link-energy model, its block runs and its figures
.. -----------------------------------------------------------------------------

=================
Link-Energy Model
=================

1. Design
=========

The model (package ``model/``) follows Sections II to V of "CMOS-Driven
VCSEL-Based Photonic Links: an Exploration of the Power-Sensitivity
Trade-Off". It takes its device and block figures from ngspice runs at the
corner, closes a peak-distortion voltage and timing budget for the slice as
drawn, and sweeps the width of the six front-end inverters to find the least
link energy. One script serves two command benches: ``model`` stops after the
model, and ``lane`` goes on to the transistor lane and compares the two eyes.

The modules are listed below.

==================  ============================================================
Module              Contents
==================  ============================================================
card.py             inverter card: gm, gds, Cgs, Cgd, Cdb, current, gamma per
                    unit, its text file and reader
frontend.py         equations (1) to (3) of the reference, the front end as a
                    nodal network, bandwidth, choice of R_F, pulses from
                    transfer functions
pda.py              cursors, peak-distortion eye, crosstalk, jitter slope,
                    budget, Q and BER, waveform superposition
link.py             VCSEL bias power, link budget, least-energy pick
sweep.py            width rule and the budget of one width
blocks.py           block runs through the sign-off header and cell netlist
bench.py            model bench: design point, width sweep, record
__main__.py         sweep of any inverter card by the equations alone
plots.py            link-energy and bathtub figures
==================  ============================================================

2. Equations
============

2.1 Front end
-------------

The TIA is equation (1) of the reference with C_i = C_D + C_gs, and its
midband gain is equation (2). Its input capacitance, Miller term included,
is C_I = C_gs + (1 + A0) C_gd, and C_I/C_D takes C_D = 200 fF (photodiode
100 fF and pad 100 fF). Equation (3) gives the TIA's input noise from its pole
quality factor and bandwidth. Every inverter figure is linear in the fin
count, so one card of a 10-fin unit serves every width.

The whole front end is solved as a nodal network at each frequency:
photodiode, bond wire, pad, TIA, coupling capacitor and bias resistor, both
Cherry-Hooper inverters with R_F,CH, the slicer bank's input capacitance and
the wire loads. Output noise sums each inverter's channel noise (4kT gamma gm)
and each resistor's (4kT/R) through its transfer to the output. Each aggressor
pad enters through 2 fF to the victim pad and through k = 0.05 between the
bond wires. A unit test holds equation (1) to a nodal solution, and equations
(1) to (3) reproduce the reference's minimum-noise TIA (8 GHz, 330 Ohm,
0.91 uA rms at R_F = 397 Ohm and C_I = C_D).

2.2 Peak distortion and budget
------------------------------

A bit is 0 or 1, so the slicer input is the 0 level plus the sum of
``b_k p(t - kT)``. With h1 removed by the DFE, the inner eye is
``E = h0 - sum |h_k|`` over every cursor but h0 and h1, taken at the phase
that makes it largest. Each aggressor spreads the victim by
``X_a = max sum |q(t + kT)|`` over its phase, where q is its single-bit
response. The threshold sits mid-eye, so the margin and Q are::

    margin = (E - X_1 - X_2)/2 - offset - h1 error
    Q      = margin / sqrt((i_n Z)^2 + (sigma_t S)^2)

with i_n = 1.5 uA rms, Z the midband transimpedance to the slicer input,
sigma_t = 1 ps rms and S the slope at the sample of the two patterns that
bound the inner eye (the lowest 1 and the highest 0, h1's bit taken either
way). The BER estimate is the Gaussian tail at Q (Q = 7.034 gives 1e-12) and
is printed as ``ber_log10``. The offset term is the largest slicer offset
left after the trim codes round it to a step, and the h1 error is half a
trim step.

2.3 Transmitter and link energy
-------------------------------

The VCSEL follows P = eta (I - I_th) with eta = 0.78 W/A, I_th = 0.8 mA and
2.0 V forward voltage, behind a 12.6 dB optical budget and a 0.8 A/W
photodiode. The reference point is used as follows: a 4 mA bias delivers the
bench's 60 uApp, and the extinction it then implies is held, so that the
optical power above threshold, and with it I - I_th, scales with the swing
that the receiver needs. At 4 mA the link launches 2.50 mW, the photodiode
sees 109.7 uA of mean photocurrent, and 60 uApp about that mean is an
extinction of 2.44 dB (the review's 140 uA and 1.9 dB left I_th out).
Transmitter power is the VCSEL's bias power, forward voltage times current;
the driver is left out. Link energy is (P_RX + P_TX) / 16 Gb/s.

3. Block Runs
=============

The model bench measures its inputs through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, at the lane's mismatch seed. A figure that is missing,
not finite or not parsed stops the bench with an error that names it. The
runs are listed below.

=======================  =======================================================
Run                      Figures
=======================  =======================================================
unit inverter            10-fin SLVT inverter, input tied to output for the
                         switching point; a copy held there by sources gives gm,
                         gds, Cgs, Cgd and Cdb from AC runs, and a noiseless
                         100 Ohm load gives gamma from .noise
front end, AC            photodiode at the mean of 60 uApp, aggressor pads quiet,
                         the lane's slicer bank as load (clocks low); Z_mid at
                         1 GHz, f3, input noise to 16 GHz (Sparse 1.3), front-end
                         power on its own supply, the bank's input capacitance
front end, pulses        one transient: a lone 1 at 60 uApp through the VCSEL,
                         fibre and photodiode, then a lone 1 on each aggressor pad
                         (30 mVpp, 15 ps edges), at E+'s data-side slicer input
slicer offsets           ``rxlane.threshold.bank_offsets`` at code 64
rest of the slice        whole slice from the analog operating point, clocks
                         running, PRBS7 at 60 uApp; supply power over two clk_2g
                         periods less the front end's, and the slicer clock phase
=======================  =======================================================

The width sweep runs the front end alone with a capacitor equal to the
bank's input, because the bank's transient costs ten times as much. At the
lane's width both are run, and the ratios of their eye, crosstalk and
transimpedance carry each sweep figure to the slicer input. The crosstalk
ratio (0.78 at ss) differs from the eye's (0.94) because the bank's input
path filters the fast aggressor spikes more than the data.

4. Budget of the Slice as Drawn
===============================

The figures below were printed by the model bench on the lane's netlist at
mismatch seed 1. The slicer bank in these runs is the first lane's (trim on
the reference side, step vdd/250), because the data-side bank was still being
built. On the data-side bank (step vdd/258) the model bench at tt gave an eye
of 140.0 mV, 63.0 mV of crosstalk, 1.06 mV of offset after trim, Q = 6.82 and
ber_log10 = -11.34 in 164 CPU seconds; ss and ff were not run on it.

========================  ========  ========  ========  ======
Figure                    tt        ss        ff        Unit
========================  ========  ========  ========  ======
gm per fin                0.167     0.113     0.235     mS
A0                        17.0      15.2      16.2
current per fin           9.73      6.81      14.43     uA
C_I per fin               0.479     0.410     0.500     fF
Z_mid at slicer input     3.42      2.75      3.57      kOhm
f3 at slicer input        8.81      5.42      13.41     GHz
input noise, 16 GHz       0.96      0.96      0.96      uA rms
bank input capacitance    9.1       9.0       9.3       fF
h-1                       5.3       5.4       5.0       mV
h0                        152.8     109.3     172.1     mV
h1                        38.9      45.6      26.2      mV
h2                        -5.4      0.2       -6.4      mV
eye (PDA, h1 removed)     139.7     102.1     157.8     mV
offset after trim         1.34      1.22      0.76      mV
h1 step error             1.40      1.33      1.47      mV
crosstalk, worst phase    63.9      35.9      87.1      mV
jitter, 1 ps rms          1.13      0.85      1.09      mV rms
noise, 1.5 uA rms         5.13      4.13      5.35      mV rms
Q                         6.70      7.25      6.07
ber_log10                 -10.98    -12.67    -9.18
front-end power           4.24      2.82      6.60      mW
rest of the slice         0.76      0.63      0.97      mW
model bench CPU           172       152       168       s
========================  ========  ========  ========  ======

The ber_estimate row (at most -12) is met at ss and missed at tt and ff, by
crosstalk. Each aggressor's edge injects about 4 uA for 15 ps through the
2 fF pad coupling and the bond wires, which the front end turns into a spike
of about 14 mV at tt, and both aggressors at their worst phase close 64 mV
of the 140 mV eye at tt and 87 mV of 158 mV at ff. At ss the slower front end
integrates the spikes down to 36 mV. A wider TIA lowers the pad's impedance
and with it the crosstalk: in the sweeps the BER row holds from C_I/C_D = 0.6
up at tt and from 0.9 up at ff, each with the front end sized at that corner.

5. Width Sweep
==============

5.1 Rule
--------

The sweep takes 12 widths, C_I/C_D from 0.2 to 1.3, with the fins of all six
inverters from the corner's card. As in the reference, R_F,CH is first the
largest value whose stage still reaches the bit rate, and R_F,TIA then sets
the front end's bandwidth. The front end's target is 0.35 of the bit rate
(5.6 GHz), inside the plan's band of 0.3 to 0.45 at ss and below the
reference's 0.5, because the DFE recovers the rest. The reference lowers the
amplifier's gain where its output passes a swing limit; here R_F,CH comes
down until the midband transimpedance is 3.0 kOhm (180 mVpp at 60 uApp), which
keeps h1 (about 0.28 of the swing) within the 50 mV that the trim carries.
The equations give both resistors first. AC runs then refine R_F,TIA until
the simulated bandwidth meets the target and R_F,CH until the transimpedance
meets the cap, because the mean photocurrent moves the TIA off its switching
point and the simulated bandwidth reads up to a fifth below the equations'.

At each width the simulated noise, eye and crosstalk give the photocurrent
swing that meets 1e-12, and that swing gives the VCSEL's bias power (Section
2.3). The rule is applied at the corner that the bench runs, so the tt and ff
sweeps show what each corner would pick if the front end were sized there. A
width qualifies when its eye, less the crosstalk at the bench's aggressor
phase, is at least 60 mV and its BER estimate at 60 uApp is at most 1e-12.

5.2 Results
-----------

The sweep at ss is shown below (the model bench at ss, as in Section 4). Z_mid
and the eye are at the slicer input, and "needed" is the swing for 1e-12
with the width's own noise.

=======  ====  =======  ======  =====  =====  =========  ======  =====  =====  =======
C_I/C_D  Fins  R_F,TIA  R_F,CH  Noise  Eye    ber_log10  Needed  RX     TX     Energy
               (Ohm)    (Ohm)   (uA)   (mV)              (uApp)  (mW)   (mW)   (pJ/bit)
=======  ====  =======  ======  =====  =====  =========  ======  =====  =====  =======
0.20     98    983      477     1.05   109.6  -12.56     48.9    3.30   6.82   0.632
0.30     146   1247     256     0.80   106.5  -12.88     42.1    4.60   6.09   0.668
0.40     195   1321     182     0.70   104.8  -13.18     38.9    5.92   5.75   0.730
0.50     244   1334     144     0.64   104.5  -13.46     37.0    7.25   5.55   0.800
0.60     293   1321     121     0.60   105.1  -13.68     35.8    8.59   5.41   0.875
0.70     341   1292     105     0.58   105.1  -13.88     35.0    9.89   5.33   0.951
0.80     390   1259     94      0.56   105.7  -14.09     34.4    11.22  5.27   1.030
0.90     439   1224     86      0.54   106.2  -14.30     33.9    12.55  5.21   1.110
1.00     488   1183     79      0.54   106.8  -14.50     33.5    13.88  5.17   1.191
1.10     536   1152     74      0.53   107.7  -14.68     33.1    15.18  5.14   1.270
1.20     585   1115     70      0.52   107.7  -14.85     32.9    16.51  5.11   1.351
1.30     634   1075     66      0.52   108.3  -14.95     32.9    17.84  5.11   1.434
=======  ====  =======  ======  =====  =====  =========  ======  =====  =====  =======

Every width meets both rows at ss, and link energy is least at the narrow end
of the sweep (0.632 pJ/bit at C_I/C_D = 0.20), so the pick lies on the
sweep's edge. Each 0.1 of C_I/C_D costs about 1.3 mW of receiver power, while
the transmitter saves only 0.7 mW going from 0.2 to 0.3, because the needed
swing falls slowly once the front-end noise is below 1 uA. The lane's own
width is C_I/C_D = 0.21 at ss, 0.12 of a sweep step from the pick, so the
front end keeps its 104 fins.

.. figure:: ../figures/link_energy_ss.png

   Link energy against C_I/C_D at ss, with its receiver and transmitter parts.

The picks at the three corners are listed below.

======  =======  ====  ========  ======  ======  =========  ==============
Corner  C_I/C_D  Fins  Energy    RX      TX      On edge    Widths meeting
======  =======  ====  ========  ======  ======  =========  ==============
tt      0.60     250   1.024     10.96   5.43    no         8 of 12
ss      0.20     98    0.632     3.30    6.82    yes        12 of 12
ff      0.90     360   1.822     23.86   5.30    no         5 of 12
======  =======  ====  ========  ======  ======  =========  ==============

At tt and ff the narrow widths miss the BER row by crosstalk (Section 4), so
the least energy among the widths that meet it lies at 0.6 and 0.9. The
width is chosen at ss, as the plan asks, and that choice leaves the BER row
missed at tt and ff.

.. figure:: ../figures/bathtub_ss.png

   BER estimate against sampling phase at ss, 1.5 uA rms, 1 ps rms,
   aggressors at worst phase.

6. Agreement with the Lane
==========================

Both eyes are the inner eye with h1 removed, measured by the same function
(``rxlane.measure.eye_with_h1_removed``) over the same 254 counted bits of
the lane's PRBS7, after the same 46 warm-up bits, at the best sampling delay
within 0 to 6 UI of each bit's start. The lane's eye is taken on E+'s
data-side slicer input less the ladder's mid tap, from the transistor run
with both aggressors switching. The model's eye is taken on the superposition
of the measured victim pulse response over the lane's bits and of each
aggressor's measured single-bit response over its own pattern (PRBS9 and
PRBS15, bit edges on the victim's), every response measured at that same
node in the model's block run. ``eye_ratio`` is the model's eye over the
lane's, and both best delays are printed beside it.

At tt (the lane bench run on the first lane's slicer bank, mismatch seed 1)
the lane's eye was 132.4 mV at a delay of 84.0 ps and the model's 121.0 mV at
82.0 ps, a ratio of 0.914. The lane had no error in 254 bits, and the bench
took 671 CPU seconds. ss and ff were not run.

7. Any Inverter Card
====================

The sweep can run on a card alone, by the equations, for another kit's
inverter::

    python3 -m model CARD --load-ff 9 --offset-mv 1.3 --step-mv 2.7 --rest-mw 0.7

A card holds ``name = value`` lines for fins, vdd, temp, v_switch, gm, gds,
cgs, cgd, cdb, current and gamma, each for the whole unit of ``fins`` fins;
SPICE suffixes are accepted and every figure is required. The model bench
writes its own card beside its results (``inverter.card``), and
tests/cases/inverter_tt.card is one of them. The equations take the inverter
at its switching point and are linear, so they read wider eyes and less
crosstalk than the simulations (at tt and 83 fins, 285 mV against 193 mV of
eye before the transimpedance cap).

8. Running
==========

The commands below produced the figures of this note. The sign-off benches
run the same script.

==================================================  ===========================
Command                                             Output
==================================================  ===========================
``python3 -m rxlane.lane --model --corner CORNER``  Sections 4 and 5, in
                                                    build/model/CORNER
``python3 -m rxlane.lane --corner tt``              Section 6, in build/lane/tt
``make model CORNER=ss``                            the model bench by
                                                    ``signoff sim``
``make model-plots``                                the two figures, from
                                                    ``make model CORNER=ss``
==================================================  ===========================

9. Design Failures
==================

9.1 Silent wrong operating points
---------------------------------

Symptom: a sweep width printed a front-end power of -3e18 W and a
transimpedance of 8e-5 Ohm, and a neighbouring width a bandwidth of 53 GHz.

Cause: Sparse 1.3, which .noise needs, returned operating points with the TIA
output at 0.04 V or 1e25 V and no error, for some resistor values and not for
values 0.05 Ohm away.

Fix: every front-end node starts from a .nodeset near the switching point,
each run checks the TIA output level and the front-end power, and a run that
fails the check is repeated with the node shunt toggled before the bench
stops.

9.2 Crosstalk scaled with the eye
---------------------------------

Symptom: at ss the narrowest widths missed the BER row, while the lane's own
front end at about the same width met it.

Cause: the sweep's figures were carried to the slicer input by the ratio of
the eyes alone, but the bank's input path filters the aggressor spikes more
than the data (0.78 against 0.94).

Fix: victim, aggressors and transimpedance each take their own ratio.

9.3 Transimpedance lost in the refinement
-----------------------------------------

Symptom: after the AC runs brought each width to 5.6 GHz, the transimpedance
read 2.0 to 2.4 kOhm against the 3.0 kOhm cap.

Cause: R_F,TIA came down by up to 30 % from the equations' value, and R_F,CH
had been set for the equations' TIA.

Fix: R_F,CH is refined by AC runs as well, along its gain line, and R_F,TIA
is tuned again after each step.
