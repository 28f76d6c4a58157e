Theta-Tank datasheet
====================

Theta-Tank is a 2.4 GHz LC oscillator on IHP SG13G2 for the radio of a
duty-cycled sensor chip. It is within 1 MHz of its final frequency 100 ns
after enable, because the antiseries varactor pairs of its tank, with a chosen
baseband and second-harmonic impedance on their center taps, keep the
amplitude-to-capacitance conversion small while the swing grows. A tune
voltage sets the frequency within each of four coarse bands, and a
differential buffer drives a divider input.

Theta-Tank holds no logic to synthesise. The enable inverters and the gates
that bias the bank switches are transistor cells of bias and capacitor_bank,
so the IP has no OpenROAD flow and no logic fault.

Functions
---------

.. list-table::
   :header-rows: 1

   * - Function
     - Description
   * - Oscillation
     - 2.400 to 2.4835 GHz within one coarse code at every corner and
       temperature, with the off-chip 2 nH differential coil
   * - Enable
     - en high starts the core, the tail reference and the buffer bias. en
       low stops them and pulls the bias nodes to vss; the gate divider stays
       on.
   * - Fine tuning
     - tune from 0.1 to 1.1 V; a higher voltage gives a lower frequency
   * - Coarse band
     - b0 and b1 switch two cap_cmim pairs of the bank; a set bit lowers the
       frequency. Calibration picks the code from the frequencies at tune
       0.1 and 1.1 V (Coarse bands).
   * - Output
     - Differential clock on outp and outn

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Conditions that the rows assume
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - Supply through 0.5 ohm
   * - en
     - input
     - CMOS levels, vss or vdd
     - Driven through 1 kohm with a 100 ps edge
   * - tune
     - input
     - 0.1 to 1.1 V
     - Source impedance 1 kohm; the pin feeds the four center-tap resistors
   * - b0, b1
     - input
     - static, vss or vdd
     - Driven through 1 kohm, set before enable
   * - iref
     - input
     - 50 uA into the pin
     - A reference current from vdd; the tail mirror scales it
   * - lp, ln
     - inout
     - within 0.33 V of vdd, largest at fast and low tune
     - The coil terminals; the coil's center tap connects to vdd
   * - outp, outn
     - output
     - differential clock
     - A 30 fF cap_cmim load on each side, as a divider input

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Corners
     - tt at 1.2 V and 27 C, slow (ss, wcs passives) at 1.08 V and -20 C,
       fast (ff, bcs passives) at 1.32 V and 85 C
   * - Coil
     - two coupled halves of 0.667 nH with k = 0.5 and 1.257 ohm each
       (2.0 nH differential, Q of 12 at 2.4 GHz)

The error budget below assumes, within one burst, the supply change, the die
temperature change and the tail current change that ``doc/conditions.toml``
states:

.. list-table::
   :header-rows: 1

   * - Within a burst
     - Stated value
   * - Supply change
     - 10 mV
   * - Die temperature change
     - 1 C
   * - Tail current change
     - 5% of nominal

Coarse bands
------------

Calibration picks the coarse code by one rule. The frequency is measured at
tune 0.1 V and 1.1 V in each code, and the code whose two frequencies hold
the band 2.400 to 2.4835 GHz with the largest smaller margin,
min(f(0.1 V) - 2.4835 GHz, 2.400 GHz - f(1.1 V)), is picked, the lowest code
on a tie. A frequency-lock loop or a production test can apply it. The posts
apply it through ``calibrated_code`` in ``theta_tank/calibration.py``.

Every enabled bench picks its code by the same rule in
``benches/select_code.spice``. A transient for each code and tune would cost
more than most benches, so the bench estimates each frequency from the
small-signal resonance across lp and ln (the zero of the admittance's
imaginary part) with en high and the reference on, raised by 20 MHz at tune
0.1 V and 17.5 MHz at 1.1 V. The settled oscillation lies above the
small-signal resonance in every case simulated, because the swing lowers the
mean capacitance of the cross pair and the varactors over a cycle (R21). The
two offsets are the mean differences, rounded, over the two codes nearest the
band at tt, slow and fast and at -20, 27 and 85 C, 14 cases: 14.0 to 26.6 MHz
at tune 0.1 V and 14.5 to 21.7 MHz at 1.1 V, largest at -20 C. They come from
one run outside the configuration of 140 ns transients on the coverage
bench's circuit and sources, tune stepped at 70 ns, with the small-signal
resonances of every code. Without the offsets the estimate picks a code that
misses the band at tt and at slow and fast, -20 C. With them it picks the
code that the rule picks on the transients' frequencies in all seven
settings, its margins are within 4.2 MHz of the transients', and the next
code's estimated margin trails the picked one's by at least 12 MHz. Each
enabled bench prints every code's estimated frequencies and margin and
``code = N``.

The coverage bench (``benches/coverage.sp``) simulates the calibrated code
with tune at 0.1 V for 45 ns after enable and then at 1.1 V for 50 ns, and
reads the frequency from 22 to 42 ns after enable and over the last 20 ns.
Both are within 0.3 MHz of the frequency 20 ns later in the 140 ns
transients. It also simulates every code whose estimated margin lies within
25 MHz of the calibrated code's, six times the estimate's largest margin
error, and the post picks again on the transients' frequencies. The figures
are the calibrated code's margin (``margin_calibrated_mhz``, held by the
project row coverage_calibrated), the code that the rule picks on the
transients (``code_transient``), the calibrated code's shortfall against it
(``shortfall_mhz``) and ``margin_mhz``. The last is the largest transient
margin of the simulated codes, the margin of ``code_transient``. It is a
lower bound of the best code's margin, and the locked coverage row judges it.
Where estimate and transients pick the same code, it equals the calibrated
code's margin.

The coverage bench on the extracted core with the tank lines, in the
clean-clone run of ``make check`` recorded in the README (``signoff run
signoff/theta_tank.toml``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Calibrated code
     - Simulated codes
     - Estimated margin (MHz)
     - Transient margin (MHz)
     - Code on the transients
     - Shortfall (MHz)
   * - tt
     - -20
     - 1
     - 1
     - 24.9
     - 20.8
     - 1
     - 0
   * - tt
     - 85
     - 1
     - 1, 2
     - 14.7
     - 14.8
     - 1
     - 0
   * - slow
     - -20
     - 0
     - 0
     - 29.8
     - 36.2
     - 0
     - 0
   * - slow
     - 85
     - 0
     - 0
     - 32.0
     - 31.7
     - 0
     - 0
   * - fast
     - -20
     - 3
     - 3
     - 29.7
     - 31.9
     - 3
     - 0
   * - fast
     - 85
     - 3
     - 3
     - 25.3
     - 26.1
     - 3
     - 0

At tt, 85 C the bench also simulated code 2, which misses the band in
transient. Each coverage run takes one or two 100 ns transients, against two
140 ns transients for the bench before the rule. The estimate's offsets were
measured on the plan before the present bank sizes and divider, and with the
present design it still picks the transients' code at every corner,
temperature and crossing.

The table below applies the same rule to the model's tuning curves of every
code (``make sweeps``, ``doc/sweeps.csv``, frequencies at tune 0.1 and 1.1 V
on the line through the two nearest points). The model follows the
extracted core at tune 0.1, 0.6 and 1.1 V to within the model_tune_limits
row (``doc/model.rst``).

.. include:: datasheet_coverage.rst

At the six crossings of ``records/crossings.toml``, outside the three
corners, the calibrated code holds the band by 9.5 MHz (ss transistors, bcs
passives, 1.08 V, -20 C) to 35.1 MHz in transient, and the estimate picks the
transients' code at every crossing (``doc/crossings.rst``).

Rows
----

Every row of the specification and every project row, with its worst figure
over the settings at which it is judged. Source says which netlist made the
figure. The whole-circuit rows simulate the extracted core with gate_divider,
bias and buffer as schematics, and with the tank lines' lumped element
between the coil and the core (``doc/layout.rst``, Tank lines). Every figure is from the run that the Run
column names, made by ``make check`` on this revision.

.. include:: datasheet_rows.rst

Error budget
------------

``make budget`` sums the contributions to frequency error within a burst from
the same run's ``spec/values.csv``, the model's sweeps and the stated
conditions above (``theta_tank/budget.py``).

.. include:: budget_table.rst

The amplitude term is the 60% to 100% pushing step scaled to the stated 5%
tail change. The supply term is the supply excursion at the stated 10 mV, the
largest frequency change per volt over 10 ns windows sliding 1 ns from a
supply step to the end of the burst (row supply_excursion). It gives
1.60 MHz at slow, so the root-sum-square (1.73 MHz) and the worst-case sum
(2.45 MHz) both exceed the 1 MHz main figure until the excursion is lowered.
Before the budget took the excursion, its supply term was supply_step, the
level 70 to 90 ns after the step (0.48 MHz), and the root-sum-square was
within 1 MHz.

Area
----

.. include:: datasheet_area.rst

The core's and bias's areas are their drawn bounding boxes. The blocks that stay schematic are
estimates, not layouts.

Plots
-----

``python3 -m theta_tank.datasheet`` writes the tables above and the first two
plots from the signoff run. ``make sweeps`` writes the tuning curves, and
``layout/plot_layout.py`` the layout.

.. image:: datasheet_enable.png

.. image:: datasheet_pushing.png

.. image:: tuning_curves.png

.. image:: core_layout.png
