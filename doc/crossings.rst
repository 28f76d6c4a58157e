Crossings
=========

The pushing step at the ends of the tune range and the benches at the
crossings of the specification's ranges, on the extracted core and bias with
the gate_divider and buffer schematics. None of these runs is in CI. Every
figure below is from the present design, with M3 of 44 fingers of MI's
1.25 um and the wide tail return (``doc/layout.rst``), made by ``make
band-pushing`` and ``make crossings`` on the revision that the README's
results come from. signoff's status column reads "schematic" because two of
the listed cells have no layout.

Pushing at the ends of the tune range
-------------------------------------

``make band-pushing`` (``theta_tank/band_pushing.py``, results in
``build/band_pushing/results.csv``): the pushing bench at tune 0.1 and 1.1 V in
the calibrated code, against the 6 MHz of the locked row, which holds at mid
tune only. The frequency is that before the step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Tune 0.1 V (MHz)
     - Tune 1.1 V (MHz)
   * - tt
     - 1
     - 3.77 (at 2.533 GHz)
     - 4.31 (at 2.377 GHz)
   * - slow
     - 0
     - 5.25 (at 2.515 GHz)
     - 5.04 (at 2.357 GHz)
   * - fast
     - 3
     - 0.90 (at 2.515 GHz)
     - 2.81 (at 2.369 GHz)

Every step is within 6 MHz. With the tail mirror at 55 the step at fast and
tune 0.1 V was 11.5 MHz, 2.58 GHz being above the band, where no calibrated
operation takes the oscillator.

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
     - 5.61
     - 5.61
     - 32.3 (code 0)
   * - fast_cold
     - ff, 1.32 V, -20 C, bcs
     - 3.40
     - 5.83
     - 32.7 (code 3)
   * - slow_high_supply
     - ss, 1.32 V, -20 C, wcs
     - 5.15
     - 5.09
     - 34.6 (code 0)
   * - fast_low_supply
     - ff, 1.08 V, 85 C, bcs
     - 5.95
     - 5.95
     - 29.2 (code 3)
   * - ss_passives_bcs
     - ss, 1.08 V, -20 C, bcs
     - 5.18
     - 5.18
     - 10.3 (code 3)
   * - ff_passives_wcs
     - ff, 1.32 V, 85 C, wcs
     - 4.47
     - 6.21
     - 12.4 (code 0)

The coverage column is the calibrated code's transient margin, with the
calibration rule (``doc/datasheet.rst``, Coarse bands) and the frequency plan
with CF at 27.55 by 25.4 um and the bit capacitors at 11.55 and 16.60 um
(``doc/design_failures.rst``, Frequency plan), run once for each crossing
as ``make crossings`` runs it (``signoff sim records/crossings.toml coverage
--corner NAME --at temp=T --samples 0``). At every crossing the code that the
rule picks from the estimate is the one it picks from the transients. The
passives crossed against the transistors bind the plan at both ends,
12.4 MHz in code 0 with ff transistors and wcs passives and 10.3 MHz in code
3 with ss transistors and bcs passives.

The pushing run of each crossing also runs at 1.08 V, because the row
pushing_low_supply sets the supply there. At the fast, low-supply crossing
(ff, 1.08 V, 85 C, bcs) the step is 5.95 MHz, the figure of that row, against
5.84 MHz before the tail's mirror units were made equal (``doc/layout.rst``,
Matching) and 5.53 MHz on the frequency plan before. With wcs passives at the
same supply and temperature (ff, 1.08 V, 85 C, wcs, the ff_passives_wcs
crossing at 1.08 V) it is 6.21 MHz, over the 6 MHz limit, and with ff
transistors at 1.08 V and -20 C it is 5.83 MHz. At the fast process the
step grows as the supply falls (3.40 to 5.83 MHz at -20 C, 4.47 to 6.21 MHz
at 85 C with wcs passives); the cause was not split further in these runs.
``signoff/pending`` lists the miss at ff, 1.08 V, 85 C, wcs, and the margin
at low supply is work of the cancellation that lowers the tank's
conversion.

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
     - 0.030
     - 99.96
     - 505
     - 3.68
     - 3.89, missed
     - 16
     - -92.9
     - 0.097
     - 0.051
   * - fast_cold
     - 0.025
     - 99.97
     - 581
     - 5.56
     - 9.16, missed
     - 12
     - -90.0
     - 0.145
     - 0.056
   * - slow_high_supply
     - 0.018
     - 99.97
     - 626
     - 5.00
     - 1.95, missed
     - 14
     - -94.5
     - 0.085
     - 0.046
   * - fast_low_supply
     - 0.028
     - 99.99
     - 478
     - 4.16
     - 11.23, missed
     - 16
     - -93.2
     - 0.429
     - 0.060
   * - ss_passives_bcs
     - 0.029
     - 99.99
     - 441
     - 3.58
     - 1.41, missed
     - 14
     - -95.7
     - 0.116
     - 0.055
   * - ff_passives_wcs
     - 0.022
     - 99.97
     - 587
     - 5.67
     - 8.36, missed
     - 16
     - -92.9
     - 0.429
     - 0.050

Every enabled power is within the 5.8 mW that the power row holds at the
typical corner. The growth error misses its 1 MHz stretch limit at every
crossing, as it does at the three corners.
