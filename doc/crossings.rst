Crossings
=========

The pushing step at the ends of the tune range and the benches at the
crossings of the specification's ranges, on the extracted core. None of
these runs is in CI. Every figure below is from the extracted core (signoff's
status column reads "schematic" because gate_divider, bias and buffer have no
layout), with CF at 25.4 um.

Pushing at the ends of the tune range
-------------------------------------

``make band-pushing`` (``theta_tank/band_pushing.py``, results in
``build/band_pushing/results.csv``): the pushing bench at tune 0.1 and 1.1 V in
the calibrated code, against the 6 MHz of the locked row, which holds at mid
tune only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Tune 0.1 V (MHz)
     - Tune 1.1 V (MHz)
   * - tt
     - 1
     - 1.78 (at 2.576 GHz)
     - 2.16 (at 2.414 GHz)
   * - slow
     - 1
     - 3.53 (at 2.506 GHz)
     - 4.13 (at 2.352 GHz)
   * - fast
     - 2
     - 11.52, missed (at 2.582 GHz)
     - 2.66 (at 2.427 GHz)

At fast and tune 0.1 V the step misses 6 MHz. The oscillator then runs at
2.58 GHz, 98 MHz above the band, where no calibrated operation takes it.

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
     - Coverage margin (MHz, at least 0)
   * - slow_hot
     - ss, 1.08 V, 85 C, wcs
     - 4.70
     - 24.4
   * - fast_cold
     - ff, 1.32 V, -20 C, bcs
     - 0.47
     - 29.6
   * - slow_high_supply
     - ss, 1.32 V, -20 C, wcs
     - 2.76
     - 26.0
   * - fast_low_supply
     - ff, 1.08 V, 85 C, bcs
     - 1.31
     - 26.6
   * - ss_passives_bcs
     - ss, 1.08 V, -20 C, bcs
     - 3.73
     - 4.8
   * - ff_passives_wcs
     - ff, 1.32 V, 85 C, wcs
     - 1.22
     - 2.7

The passives crossed against the transistors leave the least coverage margin,
2.7 MHz with ff transistors and wcs passives.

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
     - Settle time (ns, stretch at most 80)
     - Idle current (uA, at most 2)
     - Quiet (mV, at most 4)
   * - slow_hot
     - 0.036
     - 99.99
     - 547
     - 4.24
     - 2.22, missed
     - 14
     - 0.096
     - 0.018
   * - fast_cold
     - 0.023
     - 99.99
     - 624
     - 6.29
     - 1.65, missed
     - 18
     - 0.145
     - 0.021
   * - slow_high_supply
     - 0.015
     - 99.98
     - 658
     - 5.72
     - 1.17, missed
     - 12
     - 0.085
     - 0.019
   * - fast_low_supply
     - 0.015
     - 99.99
     - 530
     - 4.73
     - 4.42, missed
     - 12
     - 0.423
     - 0.021
   * - ss_passives_bcs
     - 0.036
     - 99.99
     - 471
     - 4.16
     - 1.68, missed
     - 18
     - 0.116
     - 0.022
   * - ff_passives_wcs
     - 0.019
     - 99.99
     - 661
     - 6.37
     - 1.57, missed
     - 12
     - 0.423
     - 0.017

The power row (at most 5.8 mW) holds at the typical corner only. At 1.32 V
with ff transistors the enabled power is 6.29 and 6.37 mW, above that figure.
The growth error misses its 1 MHz stretch limit at every crossing, as it does
at the three corners.
