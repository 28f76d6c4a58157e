Varactor pairs and center tap
=============================

The tank holds four varactor_pair cells. Each is an antiseries pair of
sg13_lv_pmos inversion-mode varactors whose source, drain and n-well sit on
the center tap ct. The gate of one varactor (gp) is coupled to p through a
cap_cmim Cc, the other (gn) to n. Both gate nodes are biased from the gate
port through rppd R_g, ct is fed from the tune pin through rppd R_ct, and a
cap_cmim Cct loads ct to vss. The gate_divider cell sets the four gate
biases from vdd with an always-on rhigh string and holds each tap with a
MOS capacitor and a cap_cmim to vss.

Higher tune pulls ct above the gate, inverts the varactor and raises the
capacitance, so the frequency falls. Each pair's gate sits at its own tap,
which spreads the four inversion transitions across the tune window.

All figures here come from the schematics (no layout), from the cv bench
``benches/cv.sp`` and from ``python3 -m theta_tank.centertap`` run on its
tables, unless a row names another run.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Function
   * - varactor_pair
     - p, n
     - Tank nodes, through Cc to the gate nodes
   * - varactor_pair
     - tune
     - Center-tap bias through R_ct
   * - varactor_pair
     - gate
     - Gate bias of both varactors through R_g
   * - varactor_pair
     - vss
     - Ground of Cct, resistor bodies and wire loads
   * - gate_divider
     - g0, g1, g2, g3
     - Gate biases of the four pairs, 0 and about 0.045, 0.18 and 0.27 of vdd at 27 C, rising with temperature
   * - gate_divider
     - vdd, vss
     - Supply of the divider and the tap capacitors

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Varactor M1, M2
     - sg13_lv_pmos, w = 352 um, l = 0.16 um, ng = 64
     - At 0.16 um the gate edges make the depletion side of the C-V nearly flat, so the combined tuning curve stays monotonic. The area gives at least 0.327 pF of range for four pairs.
   * - Cc (C1, C2)
     - two cap_cmim of 22.27 um x 22.27 um in parallel, 1.49 pF
     - Passes 69 to 81% of the swing to the varactor. A larger Cc gains range but lengthens the gate-node recovery. Two units, because Magic's generator stops at 30 um.
   * - R_g (R1, R2)
     - rppd 0.5 um x 9.0 um, 4.7 kohm
     - Largest value that recovers the gate nodes within 15 ns at the slow corner
   * - R_ct (R3)
     - rppd 1 um x 5.7 um, 1.6 kohm
     - Chosen with Cct on the whole circuit (see Whole-circuit choice)
   * - Cct (C3)
     - cap_cmim 13 um x 13 um, 0.26 pF
     - Smallest worst pushing step and growth error of the whole-circuit sweep (see Whole-circuit choice)
   * - Wire loads
     - none in the schematic
     - The drawn core's extraction gives them (``doc/layout.rst``)
   * - Divider R1 to R3
     - rppd w = 0.5 um, l = 630, 1890 and 1260 um
     - Units of 630 um in the ratio 1 : 3 : 2 below the taps. rppd rises with temperature (+170 ppm/K) against rhigh above them, so the taps rise with temperature (see Gate taps)
   * - Divider R4
     - rhigh w = 0.5 um, l = 1613 um
     - 7.1 Mohm in all at tt, 27 C, with the taps at 0.045, 0.179 and 0.269 of vdd. rhigh falls with temperature (-2300 ppm/K). The string draws 0.17 uA at tt and 0.26 uA at fast, 1.32 V, 85 C
   * - g0 strap R5
     - rsil 2 um x 0.5 um, about 6 ohm
     - g0 is vss, and the strap keeps it a separate port
   * - Tap capacitors M1 to M3
     - sg13_hv_pmos, w = 1250 um, l = 4 um, ng = 125, gate on the tap, source, drain and well on vss
     - 8.9 to 10.5 pF in depletion. On vss, so that a fast supply step does not reach the taps (``doc/supply.rst``)
   * - Tap capacitors C5 to C7
     - cap_cmim 72 um x 72 um, to be drawn over M1 to M3
     - 7.0 to 8.6 pF, so that each tap holds 16.4 to 18.3 pF and a pair's start-up charge moves it by about 1 mV
   * - Tap wire loads
     - 20 fF on g0 to g3
     - Routing to the core

The MOS tap capacitors are thick-oxide devices. A thin-oxide sg13_lv_pmos
from tap to vdd leaks 55 to 270 pA/um2 at fast, 85 C with 0.8 to 1.3 V across
it, about 0.7 uA for 16 pF on each of the three taps, far above the 0.2 uA
budget, and each nA moves g3 by 2 mV. An sg13_lv_nmos from tap to vss leaks
less but falls below 1.6 fF/um2 in depletion at the lowest tap at the slow
corner. The kit's sg13_hv_pmos model has no gate current. With its gate on
the tap and source, drain and well on vss it is in depletion and gives 1.8 to
2.1 fF/um2 at these biases, so the cap_cmim above it supplies the rest of each
tap's capacitance. The capacitors were first placed between tap and vdd, which
let a supply step through to every varactor gate (``doc/supply.rst``).

Varactor C-V
------------

The cv bench sweeps the gate port against tune (held at 0.6 V) from -1.45 to
+0.85 V in 10 mV steps. It drives p, n and gate with the same 100 kHz signal,
so Cc carries no current and the current into the tune source is that of both
varactors. It also writes the pair's differential capacitance and conductance
at 2.4 GHz. The capacitance depends on the gate-to-ct voltage alone: tables
made at tune 0.1 and 1.1 V agree with the one at 0.6 V within 3e-9.

The C-V of sg13_lv_pmos with D = S = B is not monotonic. It falls from flat
band to a minimum near the onset of inversion and rises into inversion. At
l = 0.5 um the minimum lies at -0.15 V (tt), -0.24 V (slow) and -0.03 V
(fast), and the depletion side rises by 5 to 8 fF/V for 3 um2 of gate. Since every
gate bias is at or above vss, every pair sits on that side at tune 0.1 V, and
such pairs make the combined tuning curve fall by 2 to 5 fF between tune 0.1
and 0.25 V at slow, tt and at -20 C (transistor C-V of a bare device, scaled).
At l = 0.16 um the minimum moves to positive gate-to-ct voltage:

.. list-table::
   :header-rows: 1

   * - Condition
     - tt
     - slow
     - fast
     - tt, -20 C
     - tt, 85 C
     - slow, 85 C
     - fast, -20 C
   * - Minimum of the C-V (V, gate minus ct)
     - 0.21
     - 0.26
     - 0.16
     - 0.28
     - 0.13
     - 0.10
     - 0.31
   * - Largest varactor capacitance (fF)
     - 658
     - 643
     - 672
     - 664
     - 651
     - 631
     - 687
   * - Smallest varactor capacitance (fF)
     - 341
     - 331
     - 352
     - 341
     - 341
     - 331
     - 352

Each corner is the cv bench at that corner and temperature. With g3 at 0.24 of
vdd and the varactor swing of about 0.2 V, the gate-to-ct voltage reaches
0.42 V at tune 0.1 V, beyond the minimum at every corner. Not every pair
stays on the monotonic side, so the combined large-signal curve was checked
instead. Its smallest slope over tune 0.1 to 1.1 V is 17.1 fF/V (slow, 85 C,
60% swing) and it is positive at all seven conditions, at both swings. The
design runs that chose the taps also held it positive for peak swings of 0.2
and 0.55 V.

Gate taps
---------

The taps were first chosen on the large-signal C-V tables of the seven
conditions, with peak swings of 0.2, 0.28, 0.46 and 0.55 V. Among all tap sets
whose smallest tuning slope stays above 16 fF/V, 0, 0.04, 0.16 and 0.24 of
vdd has the lowest peak slope. Higher taps, as 0, 0.125, 0.25 and 0.375, spread the
gain further up but put the upper pairs deep on the depletion side at low
tune, and the curve then falls by up to 14 fF/V there. The transitions lie
between tune 0.3 and 0.9 V, so the tuning gain is low at both ends of the
window.

With taps that are fixed fractions of vdd, the 60% to 100% tail step moved the
frequency by up to 6.96 MHz at 1.08 V and 85 C, because the lower taps put
the pairs deeper into inversion at mid tune, where their conversion adds to
the cross-coupled pair's. The best taps follow the PMOS threshold, higher
when hot and lower when cold or slow. The divider therefore has rppd below
the taps and rhigh above them. The taps sit at 0.041, 0.165 and 0.247 of vdd
at -20 C, close to the first choice, and rise to 0.050, 0.199 and 0.298 at
85 C (tt). The passives' corners move them the same way as the threshold,
to 0.224 of vdd for g3 at slow, -20 C and 0.338 at fast, 85 C. These are the
operating points of the cv bench in ``signoff run signoff/theta_tank.toml``
(``doc/design_failures.rst``, Pushing at the low supply).

Center tap
----------

For one pair with capacitance Taylor coefficients C0, C1 and C2 at its bias
(C = C0 + C1 x + C2 x^2 in the varactor voltage x), a differential peak A and
the center-tap transfer H = Z Y / (1 + Z Y), where Y is the admittance of both
varactors into ct, the fundamental capacitance changes by

.. math::

   \frac{\Delta C}{C} = \frac{A^2}{16}\left(\frac{C_2}{C_0}
   - H(2\omega)\,\frac{C_1^2}{2 C_0^2}\right)

The varactor charge gives a second harmonic at ct of H(2w) C1 A^2 / (16 C0),
and this mixes with the fundamental against the direct third-order term. R_ct
holds ct at tune, so H(0) = 0, and with Cct alone at ct,
H(2w) = 2 C0 / (2 C0 + Cct). A pure exponential C-V cancels at H = 1, as
shown in "On the Compression and Blocking Distortion of Semiconductor-Based
Varactors", Section IV, equation 8. Section V and Table III of the same paper
give the baseband and second-harmonic terminations that cancel blocking. A
MOS C-V has a floor and saturates, so one pair cannot be cancelled over the
window.

The swing is several times the width of one pair's transition, so the code
solves the pair in its periodic steady state instead. Between harmonics every
element at gp, gn and ct is a capacitor, because R_g and R_ct only hold the DC
levels. The charge of each node is then constant over the cycle, and three
constants, fixed by the mean of gp and gn at the tap and the mean of ct at
tune, close the problem. Newton steps solve the node waves at 64 phases, and
the cosine part of the charge into p over A is the pair's large-signal
capacitance. At small amplitude this solution agrees with the formula above
within 1% (tests/test_centertap.py). The common-mode second harmonic of the
tank nodes is not included.

The frequency step between 60% and 100% tail current (peak 0.28 and 0.46 V)
at tune 0.6 V is the pairs' capacitance change against the whole tank
(2.13 pF at 2.44 GHz with 2 nH):

.. list-table::
   :header-rows: 1

   * - Cct (fF)
     - 0
     - 38
     - 75
     - 100
     - 150
     - 2000
   * - Worst step over the seven conditions (MHz)
     - 1.86
     - 1.83
     - 1.79
     - 1.77
     - 1.73
     - 1.39
   * - ct settling, 1/e (ns)
     - 5.56
     - 5.74
     - 5.93
     - 6.08
     - 6.37
     - 16.9

The staggered pairs make the sum of the C2 terms small, so the termination is
a weak lever here. A lower second-harmonic impedance reduces the step a little,
and the 6 ns settling of ct set Cct = 75 fF in the first version. The worst step is 1.79 MHz at
slow, 85 C, against the 6 MHz limit of the specification. With the C-V table
itself (cubic spline) in place of the fitted polynomial the steps differ by up
to 1 MHz (tt: 0.17 instead of 1.14 MHz), because the step depends on the
curvature of the C-V, where the fit is least exact.

Whole-circuit choice
--------------------

The code above sees the varactors alone. In the whole circuit the
cross-coupled pair converts amplitude to capacitance too. The crosscap bench
(``benches/crosscap.sp``, schematic of cross_pair with the nominal tail)
drives p and n around vdd at 2.5 GHz and takes the pair's differential
capacitance from the fundamental of its current:

.. list-table::
   :header-rows: 1

   * - Peak differential amplitude (V)
     - 0.05
     - 0.2
     - 0.4
     - 0.6
     - 0.8
     - 1.0
   * - tt (fF)
     - 233
     - 222
     - 204
     - 199
     - 211
     - 233
   * - slow (fF)
     - 233
     - 218
     - 198
     - 190
     - 198
     - 218
   * - fast (fF)
     - 235
     - 227
     - 212
     - 210
     - 228
     - 251

Up to the working swing (0.45 to 0.65 V) the pair loses 24 to 43 fF, as its
devices leave their small-signal bias, and beyond it gains again, as they
enter triode at the peaks. For the frequency to stay put while the swing
grows, the varactors must gain what the pair loses. Extended by the pair's
term, the cancellation condition reads

    sum over the pairs of (A^2 / 16) (C2 - H(2w) C1^2 / (2 C0)) + dC_pair(A) = 0

The H term always lowers the varactors' capacitance with amplitude, so a
lower second-harmonic impedance (a larger Cct, a smaller H) makes their
conversion more positive and cancels more of the pair's loss. At slow the
pair loses the most and a large Cct helps. At fast the pair loses the least
and turns around at a smaller swing, and a large Cct over-compensates.

The choice was made on the whole circuit. ``make termination``
(``theta_tank/termination.py``) copies the netlists, resizes R_ct and Cct of
varactor_pair and runs the pushing and enable benches at mid tune at the three
corners, on the core's schematic without wire loads (the drawn core holds one
termination only). The recorded run gave:

.. list-table::
   :header-rows: 1

   * - R_ct
     - Cct
     - Pushing tt, slow, fast (MHz)
     - Growth error tt, slow, fast (MHz)
     - Settled to 1 MHz (ns, worst)
   * - 0.8 kohm
     - 7 um (75 fF)
     - 2.23, 3.14, 2.69
     - 3.89, 2.19, 2.52
     - 22
   * - 0.8 kohm
     - 13 um (0.26 pF)
     - 1.99, 2.74, 2.85
     - 4.00, 2.52, 2.41
     - 22
   * - 0.8 kohm
     - 19 um (0.55 pF)
     - 1.73, 2.31, 2.99
     - 4.13, 2.92, 2.27
     - 22
   * - 0.8 kohm
     - 25 um (0.96 pF)
     - 1.57, 1.95, 2.95
     - 4.34, 3.28, 2.06
     - 24
   * - 1.6 kohm
     - 7 um
     - 2.23, 3.14, 2.70
     - 3.68, 2.53, 2.75
     - 24
   * - 1.6 kohm
     - 13 um
     - 1.99, 2.74, 2.85
     - 3.83, 2.35, 2.62
     - 24
   * - 1.6 kohm
     - 19 um
     - 1.73, 2.31, 2.99
     - 4.01, 2.80, 2.44
     - 24
   * - 1.6 kohm
     - 25 um
     - 1.57, 1.95, 2.95
     - 4.25, 3.20, 2.20
     - 26

The frequency error 100 ns after enable stayed between 0.014 and 0.031 MHz in
all 24 enable runs. The worst pushing step falls from 3.14 MHz (slow) at
75 fF to 2.85 MHz (fast) at 0.26 pF, where the worst corner moves from slow to
fast, and rises again beyond. R_ct moves the pushing step by under 0.01 MHz
and the growth error by up to 0.3 MHz. The design takes R_ct = 1.6 kohm
(rppd w 1 um, l 5.7 um) and Cct = 0.26 pF (cap_cmim 13 um square), the case
with the smallest sum of the worst pushing step and the worst growth error,
2.85 and 3.83 MHz. By hand, the center tap then settles with a time constant
of about 2.2 ns (1.6 kohm and four times the shared 1 kohm tune source into
0.26 pF and the extracted 127 fF of each tap).

The growth error stays near 4 MHz at tt whatever the termination, against
the 1 MHz aim of the growth_error stretch row: most of it comes from the
pair's conversion while the swing passes 50 to 90% of final, which the four
varactor pairs, each in transition over a fraction of the tune window, can
cancel only in part. The ctap bench in CI compares the chosen termination
with 15 pF added at every center tap (a lower second-harmonic impedance);
the comparison with a higher one is the 75 fF case of the table above.

Settling
--------

The code estimates settling from a two-node network (ct, and the two gate
nodes together) coupled by both varactors at their largest capacitance, with
rppd at wcs and 85 C and the 1 kohm tune source counted four times because the
four pairs share it. A transient of four varactor_pair schematics, with the
tune source or the gate sources stepped by 10 mV, measured the same network:

.. list-table::
   :header-rows: 1

   * - Figure
     - Code estimate, worst of seven
     - Transient, slow
     - Transient, slow, 85 C
     - Transient, tt
     - Limit
   * - ct within 1/e of a tune step (ns)
     - 5.93
     - 5.86
     - 5.78
     - 5.80
     - 6
   * - Slowest gate-node mode (ns)
     - 14.8
     - 14.4
     - 14.4
     - 13.2
     - 15

The measured values are the largest over tune 0.1, 0.6 and 1.1 V. After the
first 1/e, ct follows the gate-node mode, so its tail decays with up to
13.7 ns.

Capacitance ranges
------------------

Large-signal capacitance of each pair (p to n, wire loads included) at tune
0.1 and 1.1 V and peak swing 0.46 V, from the cv bench at each condition and
the code:

.. list-table::
   :header-rows: 1

   * - Condition
     - Pair g0 (fF)
     - Pair g1 (fF)
     - Pair g2 (fF)
     - Pair g3 (fF)
     - Four pairs (fF)
     - Range (fF)
     - Range at 0.28 V (fF)
   * - tt
     - 148 to 236
     - 147 to 236
     - 147 to 235
     - 146 to 234
     - 588 to 940
     - 352
     - 353
   * - slow
     - 148 to 240
     - 147 to 240
     - 147 to 239
     - 146 to 237
     - 588 to 955
     - 367
     - 368
   * - fast
     - 151 to 231
     - 149 to 231
     - 146 to 230
     - 146 to 229
     - 593 to 920
     - 327
     - 331
   * - tt, -20 C
     - 149 to 238
     - 148 to 238
     - 147 to 237
     - 147 to 235
     - 591 to 947
     - 356
     - 357
   * - tt, 85 C
     - 149 to 234
     - 148 to 234
     - 147 to 233
     - 147 to 232
     - 590 to 933
     - 344
     - 346
   * - slow, 85 C
     - 147 to 236
     - 147 to 236
     - 146 to 235
     - 146 to 234
     - 586 to 940
     - 355
     - 356
   * - fast, -20 C
     - 149 to 234
     - 149 to 234
     - 147 to 234
     - 146 to 232
     - 591 to 934
     - 342
     - 343

The four pairs add 0.59 pF to the base capacitance at code 0. The smallest
tuning slope is 17 fF/V (9.8 MHz/V) and the largest 873 fF/V (500 MHz/V), so
the tuning-gain ratio over the whole window is about 50. The stretch row's
ratio of 2 is not met: no pair can invert below tune 0.3 V while every gate
bias is at or above vss.

The pair's differential parallel resistance at 2.4 GHz, mostly the two gate
resistors, is 13.4 to 15.0 kohm (cv bench, worst over the sweep). Four pairs
then cost 7 to 8% of the tank's Q against R_p = 265 ohm.

Gate divider
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Run
   * - Divider current (uA)
     - 0.107
     - 0.069
     - 0.180
     - operating point of gate_divider
   * - Tap ratios
     - 0.0400, 0.1600, 0.2401
     - 0.0400, 0.1600, 0.2400
     - 0.0400, 0.1601, 0.2401
     - same
   * - Largest tap charge per start-up (fC)
     - 15.0
     - 16.4
     - 13.2
     - code, over tune at 0.46 V peak
   * - Tap capacitance g1, g2, g3 (pF)
     - 16.9, 17.4, 17.9
     - 17.5, 17.9, 18.3
     - 16.4, 16.9, 17.5
     - AC of gate_divider at each tap, 10 MHz
   * - Largest tap move at start-up (mV)
     - 0.66
     - 0.65
     -
     - transient, tune 0.6 V, with the former 16.2 to 21.7 pF from tap to vdd
   * - Tap shift from varactor gate leakage (mV)
     - up to +15.9
     -
     - up to +39.4
     - operating point with four pairs, tune 1.1 V

The start-up transient drives p and n with a 2.4 GHz swing that grows to
0.46 V peak in 20 ns, with gate_divider and four varactor_pair schematics.
The gate nodes and ct are within 0.01 mV of their final mean by 80 ns, and
the taps then recover with time constants of 9 to 40 us, which change them
by less than 0.01 mV between 100 and 150 ns.

The tap capacitors carry no gate current in the model. The varactors' own
gate current, however, flows from ct into the taps, which are 0.4 to 2 Mohm
nodes. At tune 1.1 V it lifts g1 to g3 by 6 to 16 mV at tt and by 17 to 39 mV
at fast, 85 C, and the tune pin then delivers 26 nA (tt) and 107 nA (fast,
85 C). The taps move with tune, but the design runs show the range changing
by less than 1 fF and the smallest slope rising, so the curve stays monotonic.

Fitted charge
-------------

The command fits the capacitance of one varactor (gp to ct) with a degree-24
polynomial in u = (V - center) / scale, constrained so that its slope has the
sign of the data on a grid eight times denser than the data wherever the data
is monotonic (one data step beside each turning point is left free). Its
integral is the charge Q(u) = q0 + q1 u + ... + q25 u^25 in coulomb, with
center = -0.3 V and scale = 1.15 V at every condition. The command prints the
coefficients with ten digits. The table rounds them to six, which is not
enough to evaluate the polynomial.

.. list-table::
   :header-rows: 1

   * - Condition
     - tt
     - slow
     - fast
     - tt, -20 C
     - tt, 85 C
     - slow, 85 C
     - fast, -20 C
   * - Residual, rms (fF)
     - 2.93
     - 4.82
     - 1.65
     - 4.61
     - 1.84
     - 2.23
     - 3.72
   * - Residual, largest (fF)
     - 11.0
     - 18.7
     - 5.70
     - 18.5
     - 6.17
     - 7.88
     - 15.2
   * - Capacitor scale from the pair column
     - 1.003
     - 1.103
     - 0.904
     - 1.003
     - 1.004
     - 1.104
     - 0.903

The capacitor scale is the factor on Cc, Cct and the wire loads that makes the
pair model reproduce the bench's pair column. The remaining error is 0.05%.

==== ============ ============ ============ ============ ============ ============ ============
Term tt           slow         fast         tt, -20 C    tt, 85 C     slow, 85 C   fast, -20 C
==== ============ ============ ============ ============ ============ ============ ============
q0   0            0            0            0            0            0            0
q1   4.34353e-13  3.9057e-13   5.47284e-13  4.2087e-13   4.69019e-13  4.10731e-13  4.71763e-13
q2   -4.10056e-13 -7.02149e-14 -6.93437e-13 -2.74302e-13 -5.61698e-13 -3.21465e-13 -5.54889e-13
q3   1.83896e-12  8.66541e-13  2.57552e-13  1.71485e-12  1.32296e-12  1.5651e-12   1.98268e-12
q4   -1.30694e-13 -4.56462e-12 6.06419e-12  -2.7866e-12  3.5267e-12   -9.25273e-13 2.09239e-12
q5   -2.12547e-11 2.28969e-12  -1.60226e-12 -1.5139e-11  -1.64016e-11 -1.59752e-11 -2.57252e-11
q6   1.96033e-11  4.86484e-11  -5.39638e-11 4.52776e-11  -2.38791e-11 2.40227e-11  -2.78748e-12
q7   1.65583e-10  -8.11665e-11 5.39601e-12  9.04589e-11  1.35495e-10  1.13311e-10  2.16814e-10
q8   -1.90947e-10 -2.83371e-10 3.30542e-10  -3.36478e-10 1.14943e-10  -2.01888e-10 -4.61659e-11
q9   -8.73204e-10 6.42578e-10  6.03678e-12  -3.79962e-10 -7.37789e-10 -5.57151e-10 -1.20391e-09
q10  9.9557e-10   1.05319e-09  -1.36504e-09 1.51993e-09  -3.80677e-10 9.8346e-10   3.72804e-10
q11  3.19148e-09  -2.83859e-09 -1.46496e-10 1.16807e-09  2.72045e-09  1.94191e-09  4.53667e-09
q12  -3.25364e-09 -2.64269e-09 3.85881e-09  -4.51432e-09 8.79224e-10  -3.08227e-09 -1.43287e-09
q13  -8.20962e-09 8.05833e-09  6.87378e-10  -2.68103e-09 -6.94352e-09 -4.85704e-09 -1.18514e-08
q14  7.02542e-09  4.58711e-09  -7.54602e-09 9.10016e-09  -1.43246e-09 6.46413e-09  3.36841e-09
q15  1.49301e-08  -1.54287e-08 -1.78076e-09 4.58704e-09  1.23976e-08  8.71763e-09  2.1668e-08
q16  -1.01845e-08 -5.52669e-09 1.01889e-08  -1.25361e-08 1.64548e-09  -9.17011e-09 -5.14646e-09
q17  -1.9049e-08  2.01763e-08  2.89271e-09  -5.73451e-09 -1.54372e-08 -1.10912e-08 -2.76177e-08
q18  9.81417e-09  4.54298e-09  -9.31756e-09 1.16233e-08  -1.30842e-09 8.69026e-09  5.14033e-09
q19  1.66504e-08  -1.779e-08   -3.01825e-09 5.04852e-09  1.3132e-08   9.73087e-09  2.40268e-08
q20  -6.03186e-09 -2.43273e-09 5.50669e-09  -6.93615e-09 6.87277e-10  -5.27104e-09 -3.24274e-09
q21  -9.48316e-09 1.01228e-08  1.96899e-09  -2.94481e-09 -7.27394e-09 -5.58428e-09 -1.35937e-08
q22  2.14028e-09  7.65468e-10  -1.89714e-09 2.4058e-09   -2.14961e-10 1.85058e-09  1.17361e-09
q23  3.16718e-09  -3.3581e-09  -7.32272e-10 1.01633e-09  2.36409e-09  1.88297e-09  4.50621e-09
q24  -3.3369e-10  -1.07419e-10 2.89286e-10  -3.6852e-10  3.03563e-11  -2.86042e-10 -1.8582e-10
q25  -4.70192e-10 4.93498e-10  1.18647e-10  -1.56539e-10 -3.42018e-10 -2.82472e-10 -6.63918e-10
==== ============ ============ ============ ============ ============ ============ ============

Outside -1.45 to +0.85 V the polynomial is not valid, and the solver refuses a
swing that leaves that span.

Runs
----

.. list-table::
   :header-rows: 1

   * - Figures
     - Run
   * - C-V minimum, varactor and pair capacitance, pair resistance
     - ``benches/cv.sp`` on the varactor_pair schematic at tt (tt, 1.2 V, 27 C), slow (ss, wcs, 1.08 V, -20 C), fast (ff, bcs, 1.32 V, 85 C), and tt at -20 and 85 C, slow at 85 C, fast at -20 C
   * - Fit residuals and coefficients, capacitor scale, ranges, slopes, steps, code settling estimates, tap charges, Cct
     - ``python3 -m theta_tank.centertap`` on the seven tables above
   * - l = 0.5 um C-V minimum and reversal
     - AC sweep of a single sg13_lv_pmos (l = 0.5 um, D = S = B) at the same conditions, pairs scaled from it (transistor model, not the cell)
   * - Transient settling
     - Four varactor_pair schematics sharing a 1 kohm tune source, gates from ideal sources at the taps, 10 mV steps, at slow, slow at 85 C and tt
   * - Divider current, tap ratios, tap capacitance, tap leakage shift
     - Operating point and AC of the gate_divider schematic, alone and with four varactor_pair schematics, at the three corners
   * - Start-up tap move
     - Transient of gate_divider and four varactor_pair schematics with an ideal 2.4 GHz drive on p and n, at tt and slow, tune 0.1, 0.6 and 1.1 V

The design runs in the last four rows are not project benches.
