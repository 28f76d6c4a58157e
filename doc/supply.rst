Supply pushing
==============

The gate_divider cell biases the gates of the four varactor pairs at 0 and
about 0.045, 0.18 and 0.27 of vdd (tt, 27 C) with an always-on string of
7.1 Mohm, rppd below the taps and rhigh above them, so that the taps rise with
temperature (``doc/center_tap.rst``). Each of the
taps g1 to g3 is held by a capacitor between the tap and vss: an sg13_hv_pmos
of 1250 um by 4 um with its gate on the tap and source, drain and well on
vss, and a cap_cmim of 72 um square that is to be drawn over it. Together
they give 16.4 to 18.3 pF per tap over the three corners, so the charge drawn
by a pair at start-up (at most 16.4 fC) moves its tap by about 1 mV.

A fast supply step moves p and n with it, because they sit at vdd through the
coil's center tap. Each tap then takes a share of the step by charge sharing
through the coupling capacitors of its pair's two gate nodes, about 3 pF
against the 17 pF of the tap, so the taps move by about 14% of the step at once
(2.8 to 3.0 mV for a 20 mV step at tt and slow). The string then moves them
towards their share of the step (0.04 to 0.34) with time constants of up to
about 50 us at the slow corner, as estimated from the string's resistance and
the tap capacitance. The center taps stay at the tune voltage. With
the taps held by 0.4 nF each, the step figure at tt falls from 40.0 to
12.5 MHz/V, so about two thirds of what is left 70 ns after the step is this
charge sharing, and the rest is the dependence of the rest of the tank on vdd.
A smaller share would need tap capacitors large against 3 pF, which the area
of the divider does not allow. Once the taps have settled, the divider's share
of the step adds to it.

Tap capacitors
--------------

The taps sit at 0.04 to 0.45 V, where no MOS capacitor from tap to vss is in
inversion. The densities below come from AC analyses with the kit's models at
the three corners and the taps' voltages: of each device alone at 1 MHz, and
of the former divider at each tap at 10 MHz.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Terminals
     - fF/um2
   * - sg13_hv_pmos, former design
     - gate on the tap, source, drain and well on vdd (inversion)
     - 3.4 to 4.5
   * - sg13_hv_pmos
     - gate on the tap, source, drain and well on vss (depletion)
     - 1.8 to 2.3
   * - sg13_hv_nmos
     - gate on the tap, source, drain and body on vss (depletion)
     - 1.25 to 1.6
   * - cap_cmim
     - top plate (PLUS) on the tap, bottom plate on vss
     - 1.36 to 1.66

A depletion-mode MOS capacitor alone would need about twice the area of the
former one. The cap_cmim lies between Metal5 and TopMetal1 and can be drawn
over the MOS capacitor, so the two in parallel give 3.2 to 3.7 fF/um2 of
footprint. Per tap the MOS gate area is 5000 um2 and the cap_cmim 5184 um2,
against 4800 um2 of gate for the former capacitor, about 15600 um2 for the
three taps. gate_divider is not drawn, so these areas are estimates. The MOS
capacitors stay thick-oxide, because thin oxide would leak into these megohm
nodes at 85 C, and in the models neither capacitor carries a DC current.

Supply bench
------------

``benches/supply.sp`` runs one transient of the whole circuit at tune 0.6 V
in the code that ``benches/select_code.spice`` picks, with the supply through
0.5 ohm, the coil, the coarse pins and the output loads of the other benches.
``theta_tank/supply.py`` measures it.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0
     - Operating point with the oscillator off and the taps settled
   * - 5 ns
     - en rises (100 ps edge through 1 kohm)
   * - 46 to 66 ns
     - Window before the step
   * - 67 ns
     - The supply source steps by -20 mV with a 100 ps edge
   * - 67 to 159 ns
     - Excursion windows, 10 ns long and 1 ns apart
   * - 137 to 157 ns
     - Window after the step
   * - 160 ns
     - en falls
   * - 160 ns to 700 us
     - Oscillator off while the taps settle
   * - 700 us
     - en rises again
   * - 41 to 61 ns later
     - Settled window, at the same delay after enable as the window before
       the step

Frequency comes from the zero crossings of the tank voltage over each 20 ns
window, and the supply from the mean of vddpin over the same window.
supply.step_mhz_per_v is the magnitude of the change from the window before
the step to the window after it, per volt of vddpin, and
supply.settled_mhz_per_v the same for the settled window. The window after
the step starts 70 ns after it, when the varactor gate nodes have
recovered from the step coupled through the tank and the string has not yet
moved the taps. The recovery has a time constant of about 11 ns at the slow
corner, and a window from 30 ns, as first used, read 45.6 MHz/V where the
level reached after 100 ns is 38.6 MHz/V. The post fails unless each tap has
less than 1% of its change still to come at the second enable, which it takes
from three samples over the last quarter of the quiet interval.

supply.excursion_mhz_per_v is the largest magnitude of the change from the
window before the step to a 10 ns window, per volt of the same step of vddpin.
The windows start at the middle of the step's edge and slide by 1 ns until
the last one ends 1 ns before en falls. They are placed from the measured
step, so the figure does not move with the run's time grid, and each takes
its frequency from its own zero crossings as the other windows do. The post
also prints the signed change (df_excursion_mhz) and the start of its window
after the step (excursion_at_ns).

The quiet interval is simulated with steps of up to 1 us. While the
oscillator runs, two pulse sources with a pulse count set a breakpoint every
5 ps. The other benches' 10 ps noise source would set one every 10 ps through
the whole run, so a seeded random current across the tank steps at each
enable edge instead and starts the oscillator. Trial runs of the first burst
alone, with the former divider at tt, gave a step of 223.7 MHz/V with the
other benches' 2 ps step and 10 ps noise, 225.5 MHz/V with the 5 ps grid and
227.3 MHz/V with a 10 ps grid, which also moved the frequency by 1 MHz, so
the bench uses 5 ps. One run took 150 to 176 s of CPU
(``signoff sim``, beside one other simulation), 152 s at the slow corner with
the mended divider, and the three corners add about 8 CPU minutes to CI.

Results
-------

Every figure is from the extracted core with the gate_divider, bias and
buffer schematics (signoff's status reads "schematic" because these have no
layout). Before is the divider with its tap capacitors on vdd, after is the
divider above, each with the same benches. Each figure comes from
``signoff sim signoff/theta_tank.toml BENCH --corner CORNER`` with the bench
and settings that the table names.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - supply_step (supply), MHz/V
     - at most 50 (stretch)
     - 225.9
     - 40.0
     - 238.7
     - 45.6
     - 181.7
     - 29.3
   * - supply_settled (supply), MHz/V
     - at most 50 (stretch)
     - 37.2
     - 37.3
     - 35.3
     - 35.3
     - 32.6
     - 32.8
   * - tap_drift (drift), MHz
     - at most 1
     - 0.308
     - 0.015
     - 0.282
     - 0.027
     - 0.285
     - 0.011
   * - pushing_taps_settled (drift), MHz
     - at most 6
     - 2.70
     - 2.71
     - 3.68
     - 3.69
     - 1.48
     - 1.47
   * - idle_current (idle, iref 0), uA
     - at most 2
     -
     -
     -
     -
     - 0.495
     - 0.495
   * - phase_noise (noise), dBc/Hz
     - at most -112 (stretch)
     - -111.75
     - -111.75
     -
     -
     -
     -

The table was made with the tail mirror at its former ratio of 55 and taps at
fixed fractions of vdd. With the ratio of 44 (``doc/stress.rst``) and the
taps rising with temperature (``doc/center_tap.rst``), the whole ``signoff run
signoff/theta_tank.toml`` on this revision gives the figures below, with the
same benches on the extracted core.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - tt
     - slow
     - fast
   * - supply_step (supply), MHz/V
     - at most 50
     - 38.2
     - 49.6
     - 24.1
   * - supply_settled (supply), MHz/V
     - at most 50
     - 43.5
     - 41.3
     - 40.1
   * - tap_drift (drift), MHz
     - at most 1
     - 0.021
     - 0.040
     - 0.026
   * - pushing_taps_settled (drift), MHz
     - at most 6
     - 3.75
     - 5.09
     - 1.53
   * - phase_noise (noise), dBc/Hz
     - at most -112 (stretch)
     - -112.00
     - -110.73
     - -113.73

idle_current is 0.577 uA at fast with the reference off in the same run, of
which the divider's string draws 0.26 uA. The settled figure is 6 to 7.5 MHz/V
higher than in the table above, and the shares of the tail ratio and of the
taps in that change were not separated. Both supply rows stay within their
50 MHz/V, supply_step at slow by 0.45 MHz/V.

In every case the frequency falls with the supply. 70 ns after the step the
mended divider leaves 29 to 46 MHz/V, five to six times less than before, and
the settled figure is unchanged within 0.2 MHz/V, as it must be, since the
taps settle to the same share of vdd. A droop of 3 mV during a burst now
moves the frequency by at most 0.14 MHz 70 ns later and 0.11 MHz once the
taps follow, against 0.72 MHz before. The excursion before that is larger
(Excursion after the step).

tap_drift compares the settled frequency with the taps as drawn and with the
taps held at their DC value. With the tap capacitors on vdd it held mostly
the supply's own drop at enable, 1.9 to 2.4 mV of supply current through the
0.5 ohm source, which reached every tap at once. With the capacitors on vss
that drop no longer reaches the taps, and the figure falls by ten to
twenty-five times. idle_current is unchanged, because the string is the same
and the tap capacitors carry no DC current in the models.

The phase-noise estimate is -111.75 dBc/Hz at tt before and after, 0.25 dB
short of its stretch row. Its FM term takes the largest center-tap-to-gate
noise of the four pairs, which is that of the pair on g0, strapped to vss
with no tap capacitor (1.20e-16 V2/Hz at 1 MHz in both runs). The pairs on
the mended taps g1 to g3 fell from 1.076 to 1.080e-16 V2/Hz to 1.068 to
1.078e-16 V2/Hz.

Excursion after the step
------------------------

The supply_excursion row (stretch, at most 50 MHz/V) reads the largest change
over the 10 ns windows. Each figure below comes from the supply bench of the
whole ``signoff run signoff/theta_tank.toml`` on the extracted core and bias,
with the gate_divider and buffer schematics, with M3 of 44 fingers of MI's
1.25 um (``doc/layout.rst``, Matching) and the taps rising with temperature.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - excursion_mhz_per_v, MHz/V
     - 109.6
     - 160.1
     - 67.9
   * - df_excursion_mhz, MHz
     - -2.19
     - -3.20
     - -1.36
   * - excursion_at_ns, ns
     - 1
     - 1
     - 1
   * - step_mhz_per_v, MHz/V
     - 38.2
     - 49.6
     - 24.1
   * - settled_mhz_per_v, MHz/V
     - 43.5
     - 41.3
     - 40.1

At every corner the largest change is in the window from 1 to 11 ns after the
step, 2.8 to 3.2 times the level 70 ns later, and the frequency falls with the
supply there too. A droop of 3 mV during a burst moves the frequency by up to
0.48 MHz within the first 11 ns. The row misses at every corner, so it stays
a stretch row until it is met everywhere.
