Crossings
=========

The pushing step over the supply and temperature ranges and at the ends of
the tune range, and the benches at the crossings of the specification's
ranges, on the extracted core and bias with the gate_divider and buffer
schematics. None of these runs is in CI. Every figure below is from the
present design, with the divider's taps rising with temperature
(``doc/center_tap.rst``, Gate taps), M3 of 44 fingers of MI's 1.25 um and the
wide tail return (``doc/layout.rst``), on the revision that the README's
results come from. signoff's status column reads "schematic" because two of
the listed cells have no layout.

Pushing over the supply and temperature ranges
----------------------------------------------

The pushing bench at mid tune, in the calibrated code, at each crossing of
1.08 and 1.32 V with -20 and 85 C for tt (typical passives), ss (wcs) and ff
(bcs), against the 6 MHz of the locked pushing row (``signoff sim
signoff/theta_tank.toml pushing --corner tt,slow,fast --at vdd=1.08,1.32 --at
temp=-20,85 --samples 0``). The bench steps the tail from 60% to 100%
(README, Benches). The tail columns give the shares of the full tail current
at the two lower reference levels, between which the 60% point is
interpolated.

.. list-table::
   :header-rows: 1

   * - Process, passives
     - vdd (V)
     - Temperature (C)
     - Code
     - Frequency at 60% (GHz)
     - Tail at 26 and 32 uA (%)
     - Step (MHz, at most 6)
   * - tt, typical
     - 1.08
     - -20
     - 1
     - 2.4382
     - 52.9, 64.7
     - 5.00
   * - tt, typical
     - 1.32
     - -20
     - 1
     - 2.4490
     - 54.0, 65.5
     - 4.19
   * - tt, typical
     - 1.08
     - 85
     - 1
     - 2.4344
     - 53.9, 65.5
     - 4.93
   * - tt, typical
     - 1.32
     - 85
     - 1
     - 2.4469
     - 55.0, 66.3
     - 3.22
   * - ss, wcs
     - 1.08
     - -20
     - 0
     - 2.4370
     - 52.3, 64.1
     - 5.22
   * - ss, wcs
     - 1.32
     - -20
     - 0
     - 2.4456
     - 53.4, 65.0
     - 5.11
   * - ss, wcs
     - 1.08
     - 85
     - 0
     - 2.4291
     - 53.2, 64.9
     - 4.97
   * - ss, wcs
     - 1.32
     - 85
     - 0
     - 2.4397
     - 54.3, 65.8
     - 4.13
   * - ff, bcs
     - 1.08
     - -20
     - 3
     - 2.4156
     - 53.5, 65.2
     - 4.43
   * - ff, bcs
     - 1.32
     - -20
     - 3
     - 2.4273
     - 54.5, 66.0
     - 2.86
   * - ff, bcs
     - 1.08
     - 85
     - 3
     - 2.4150
     - 54.6, 66.0
     - 4.06
   * - ff, bcs
     - 1.32
     - 85
     - 3
     - 2.4278
     - 55.5, 66.8
     - 2.02

Every step is within 6 MHz, the largest 5.22 MHz at ss, 1.08 V, -20 C, the
slow corner itself. The frequency rises with the tail at every crossing. The
step is largest at cold and at the low supply, where the divider's taps sit
lowest against the tune voltage.

Pushing at the ends of the tune range
-------------------------------------

``make band-pushing`` (``theta_tank/band_pushing.py``, results in
``build/band_pushing/``): the pushing bench at tune 0.1 and 1.1 V in the
calibrated code, against the 6 MHz of the locked row, which holds at mid
tune only. Each corner's run also takes the low-supply rows' settings. The
frequency is that at a 60% tail.

.. list-table::
   :header-rows: 1

   * - Setting
     - Code
     - Tune 0.1 V (MHz)
     - Tune 1.1 V (MHz)
   * - tt
     - 1
     - 4.13 (at 2.533 GHz)
     - 4.71 (at 2.377 GHz)
   * - tt, 1.08 V, -20 C
     - 1
     - 5.04 (at 2.531 GHz)
     - 4.99 (at 2.373 GHz)
   * - tt, 1.08 V, 85 C
     - 1
     - 3.44 (at 2.532 GHz)
     - 4.69 (at 2.379 GHz)
   * - slow
     - 0
     - 5.37 (at 2.515 GHz)
     - 5.13 (at 2.357 GHz)
   * - slow, 85 C
     - 0
     - 4.79 (at 2.515 GHz)
     - 5.09 (at 2.362 GHz)
   * - fast
     - 3
     - 0.32 (at 2.514 GHz)
     - 3.50 (at 2.370 GHz)
   * - fast, 1.08 V, -20 C
     - 3
     - 4.04 (at 2.513 GHz)
     - 4.54 (at 2.362 GHz)
   * - fast, 1.08 V, 85 C
     - 3
     - 0.93 (at 2.514 GHz)
     - 3.88 (at 2.368 GHz)

Every step is within 6 MHz, the largest 5.37 MHz at slow and tune 0.1 V.

Crossings
---------

``make crossings`` (``theta_tank/crossings.py`` on ``records/crossings.toml``,
results in ``build/crossings/results.csv``): each bench once at each crossing
corner, at the corner's own temperature, in the calibrated code.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, vdd, temperature, passives
     - Pushing (MHz, at most 6)
     - Pushing at 1.08 V (MHz, at most 6)
     - Calibrated code's margin (MHz, at least 0)
   * - slow_hot
     - ss, 1.08 V, 85 C, wcs
     - 4.97
     - 4.97
     - 31.7 (code 0)
   * - fast_cold
     - ff, 1.32 V, -20 C, bcs
     - 2.86
     - 4.43
     - 31.9 (code 3)
   * - slow_high_supply
     - ss, 1.32 V, -20 C, wcs
     - 5.11
     - 5.22
     - 35.1 (code 0)
   * - fast_low_supply
     - ff, 1.08 V, 85 C, bcs
     - 4.06
     - 4.06
     - 28.0 (code 3)
   * - ss_passives_bcs
     - ss, 1.08 V, -20 C, bcs
     - 5.86
     - 5.86
     - 9.5 (code 3)
   * - ff_passives_wcs
     - ff, 1.32 V, 85 C, wcs
     - 3.81
     - 6.07, missed
     - 12.4 (code 0)

The coverage column is the calibrated code's transient margin, with the
calibration rule (``doc/datasheet.rst``, Coarse bands) and the frequency plan
with CF at 27.55 by 25.4 um and the bit capacitors at 11.55 and 16.60 um
(``doc/design_failures.rst``, Frequency plan), run once for each crossing
as ``make crossings`` runs it (``signoff sim records/crossings.toml coverage
--corner NAME --at temp=T --samples 0``). At every crossing the code that the
rule picks from the estimate is the one it picks from the transients. The
passives crossed against the transistors bind the plan at both ends,
12.4 MHz in code 0 with ff transistors and wcs passives and 9.5 MHz in code
3 with ss transistors and bcs passives.

The pushing run of each crossing also runs at 1.08 V, because the row
pushing_low_supply sets the supply there. The passives crossed against the
transistors move the divider's taps against the threshold: bcs passives
raise the taps while ss transistors want them low, and wcs passives lower
them while ff transistors want them high. These crossings give the largest
steps, 5.86 MHz with ss transistors and bcs passives at 1.08 V and -20 C, and
6.07 MHz with ff transistors and wcs passives at 1.08 V and 85 C. The second
misses the 6 MHz limit and stands in ``signoff/pending``
(pushing_fast_low_wcs). Every crossing with the transistors' own passives
holds (Pushing over the supply and temperature ranges).

The enable bench at mid tune and the idle bench with the reference off, at
the same crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Error at 100 ns (MHz, at most 1)
     - Amplitude share (%, at least 90)
     - Swing (mV, at least 400)
     - Power (mW)
     - Growth error (MHz, stretch at most 1)
     - Settle time (ns, at most 80)
     - Off-carrier line (dBc, at most -40)
     - Idle current (uA, at most 2)
     - Quiet (mV, at most 4)
   * - slow_hot
     - 0.029
     - 99.97
     - 506
     - 3.68
     - 3.74, missed
     - 16
     - -94.9
     - 0.146
     - 0.058
   * - fast_cold
     - 0.033
     - 99.99
     - 583
     - 5.56
     - 7.34, missed
     - 12
     - -92.4
     - 0.221
     - 0.057
   * - slow_high_supply
     - 0.030
     - 99.98
     - 625
     - 5.00
     - 1.81, missed
     - 14
     - -94.1
     - 0.141
     - 0.048
   * - fast_low_supply
     - 0.039
     - 99.99
     - 480
     - 4.16
     - 7.59, missed
     - 16
     - -93.0
     - 0.490
     - 0.073
   * - ss_passives_bcs
     - 0.041
     - 99.99
     - 441
     - 3.59
     - 1.73, missed
     - 14
     - -92.5
     - 0.178
     - 0.063
   * - ff_passives_wcs
     - 0.026
     - 99.97
     - 588
     - 5.67
     - 7.46, missed
     - 16
     - -92.9
     - 0.490
     - 0.048

Every enabled power is within the 5.8 mW that the power row holds at the
typical corner. The growth error misses its 1 MHz stretch limit at every
crossing, as it does at the three corners.
