Device stress
=============

The device_stress row holds every thin-oxide (sg13_lv) device of the core
and the buffer to the 1.65 V VGS maximum of the SG13G2 Process Specification
(sections 2.1 and 2.2). The stress bench (``benches/stress.sp``) enables the
whole circuit at the fast corner (ff, 1.32 V, bcs passives) with tune at
0.1 V, at -20 and 85 C, once in the code that the calibration picks
(code_forced -1) and once in code 0, where both bank switches are off. It
saves the node voltages for 80 ns, and ``theta_tank/stress.py`` takes for each
device the largest gate-source, gate-drain, drain-source and gate-bulk
voltage over the run. The figure stress.max_v is the largest of the four.
Node voltages are read because the extracted core renumbers its device
parameters.

Gate-bulk voltage of the cross-coupled pair
-------------------------------------------

The coil's center tap holds the common mode of lp and ln at vdd, so each tank
node swings to vdd plus half the differential peak. The gates of the
cross-coupled pair are the tank nodes, and their bulk is the substrate at
vss, which does not follow the swing. The pair's gate-bulk voltage therefore
reaches vdd plus the single-ended peak, while its other voltages are
differences of moving nodes. With MI at 1 um, at code 0 and -20 C, the pair
sees 1.718 V gate-bulk against 0.81 V gate-source (less by the tail node)
and 0.77 V gate-drain. The off bank switch comes next (1.628 V gate-source in
MS1). Its gate sits at vss while its channel nodes are biased at vdd and
carry the coupled swing. The gates of the buffer pair sit at vbuf with most
of the tank swing coupled on, over the substrate, and reach 1.517 V
gate-bulk. The varactors see at most 0.40 V, because each terminal is
AC-coupled to its center tap.

The fast corner has the highest supply and the largest tail current. Low
tune and code 0 give the least tank capacitance, so the highest frequency and
parallel resistance. At fast the pair switches its whole tail current, so the
differential peak is about 4/pi times the tail current times the parallel
resistance, and the excess of the gate peak over vdd scales with the tail
current. With the tail mirror at a ratio of 55 the tank nodes reached
1.718 V at code 0 and -20 C, 0.40 V above the 1.318 V at the supply pin.
The rating needs that excess at 0.33 V or less, about 17% lower.

Attempts
--------

The core is drawn and extracted, so the tail current was lowered in the
bias cell, outside the layout. M3 of cross_pair keeps its 55 fingers of 1 um
at L = 0.18 um, and the mirror input MI in bias was widened in steps of
0.05 um. MN2 is widened with MI, so that the reference that it copies into
the buffer bias stays at 50 uA. Every figure below comes from the extracted
core with gate_divider, bias and buffer as schematics, in the ``signoff sim``
run named with it (``--out`` folders omitted), on the revision before the
divider's tap capacitors moved to vss (``doc/supply.rst``). The later
figures on the present design are in the next section.

.. list-table::
   :header-rows: 1

   * - Change
     - Ratio
     - -20 C, picked code (V)
     - 85 C, picked code (V)
     - -20 C, code 0 (V)
     - 85 C, code 0 (V)
     - Result
   * - none, MI and MN2 1 um
     - 55
     - 1.661
     - 1.671
     - 1.718
     - 1.711
     - missed
   * - MI and MN2 1.2 um
     - 45.8
     - not run
     - not run
     - 1.656
     - not run
     - missed
   * - MI and MN2 1.25 um
     - 44
     - 1.591
     - 1.603
     - 1.642
     - 1.640
     - met

The four settings come from ``signoff sim signoff/theta_tank.toml stress
--corner fast --at temp=-20,85 --at vtune=0.1 --at code_forced=-1,0``, the
1.2 um step from the same run at code 0 and -20 C alone. The 1.2 um step
missed by 6 mV, so 1.25 um is the smallest step that meets the row. At
1.25 um the tank nodes peak 0.324 V above vdd. Gate-bulk of the
cross-coupled pair (xcross.m1) stays the largest figure at every setting.
The next largest are the gate-source and gate-drain voltages of the off bank
switch MS1 in code 0, 1.571 and 1.568 V, then the gate-bulk voltage of the
buffer pair, 1.453 V, and the drain-source voltage of the bank's enable
inverter, 1.358 V.

The stress bench runs without mismatch. Mismatch draws that raise the tail
current take the pair's gate-bulk voltage above 1.65 V at fast, -20 C, code 0
and tune 0.1 V.

Present design
--------------

The drawn core and bias, the divider's tap capacitors to vss and the tank
lines moved the four figures. With M3 still of 55 fingers of 1 um, the whole
``signoff run signoff/theta_tank.toml`` gave 1.586 and 1.585 V in the picked
code and 1.620 and 1.620 V in code 0, at -20 and 85 C. M3 was then redrawn as
44 fingers of MI's 1.25 um (``doc/layout.rst``, Matching). Its 55 fingers of
1 um had given 2 to 3.5% less than 44 times MI's current through the
narrow-width effect, so the tail now gives its full 2.2 mA. The whole
``signoff run signoff/theta_tank.toml`` on the present design gives 1.592
and 1.591 V in the picked code and 1.628 and 1.626 V in code 0, at -20 and
85 C, every one the gate-bulk voltage of the cross-coupled pair. The row is
met with 22 mV to spare with nominal device parameters, and missed on some
mismatch draws.

Other rows
----------

The lower tail current moves every row that depends on the swing or the gm
of the pair. The table gives the rows of the specification and the project's
own rows that the change moved, before (MI at 1 um) and after (MI at
1.25 um). The figures before come from the whole ``signoff run
signoff/theta_tank.toml`` of the revision before the change, except the
three model rows, which that run did not measure and which come from
``signoff sim signoff/theta_tank.toml model --corner tt,slow,fast`` on the
same revision. The figures after come from the whole ``signoff run
signoff/theta_tank.toml`` on this revision (``doc/datasheet_rows.rst``),
which also holds the divider's tap capacitors to vss. That mend, not the
tail, moved tap_drift (``doc/supply.rst``). The values are for tt, slow and
fast in that order unless the setting says otherwise.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Setting
     - MI 1 um
     - MI 1.25 um
   * - swing (mV)
     - at least 400
     - slow, tune 0.6 V, -20 and 85 C
     - 542.1, 546.5
     - 506.8, 497.9
   * - startup
     - at least 2
     - tt, slow, fast
     - 2.794, 2.842, 2.688
     - 2.376, 2.379, 2.315
   * - pushing (MHz)
     - at most 6
     - tt, slow, fast
     - 2.64, 3.60, 1.53
     - 4.17, 4.65, 3.51
   * - pushing_mismatch (MHz)
     - at most 6
     - tt, worst of 10 samples
     - 3.88
     - 4.35
   * - settle_frequency (MHz)
     - at most 1
     - worst of tt, slow, fast at tune 0.1, 0.6, 1.1 V
     - 0.036
     - 0.040
   * - settle_amplitude (%)
     - at least 90
     - worst of the same 9 runs
     - 99.98
     - 99.96
   * - coverage (MHz)
     - at least 0
     - -20 and 85 C at tt, slow, fast
     - 21.2, 18.2, 25.5, 24.4, 29.6, 26.4
     - 20.9, 20.5, 23.6, 23.9, 29.3, 24.5
   * - power (mW)
     - at most 5.8
     - tt, tune 0.6 V
     - 5.21
     - 4.50
   * - idle_current (uA)
     - at most 2
     - fast, iref 0
     - 0.495
     - 0.495
   * - model_agreement (%)
     - at most 1
     - tt, slow, fast
     - 0.26, 0.45, 0.04
     - 0.28, 0.36, 0.22
   * - monotonic
     - 0
     - tt, slow, fast
     - 0, 0, 0
     - 0, 0, 0
   * - tap_drift (MHz)
     - at most 1
     - tt, slow, fast
     - 0.31, 0.28, 0.29
     - 0.030, 0.035, 0.025
   * - pushing_taps_settled (MHz)
     - at most 6
     - tt, slow, fast
     - 2.70, 3.68, 1.48
     - 4.12, 4.64, 3.48
   * - phase_noise (dBc/Hz, stretch)
     - at most -112
     - tt, slow, fast
     - -111.75, -112.17, -112.67
     - -111.44, -111.78, -112.60
   * - growth_error (MHz, stretch)
     - at most 1
     - worst of the 9 enable runs
     - 6.67 (slow, 1.1 V)
     - 11.57 (tt, 0.1 V)
   * - kvco_ratio (stretch)
     - at most 2
     - tt, slow, fast
     - 3.91, 1.40, 1.42
     - 4.02, 1.33, 1.44

Every binding row stays met. The 60% to 100% pushing step grows by 1.0 to
2.0 MHz and keeps at least 1.3 MHz of the 6 MHz. The loop gain falls with the
gm of the pair to 2.31 at fast. The tail current at the operating point of
the model's block run (pair drains at vdd) fell from 2.71, 2.48 and 2.96 mA
to 2.15, 1.92 and 2.38 mA at tt, slow and fast.

The growth_error figure rose because the slower growth moves a 2 ns window
onto the half-amplitude pass. At tt and tune 0.1 V the window from 12 to
14 ns after enable has its smallest cycle at 50% of final and reads 11.6 MHz
low, while with MI at 1 um the same pass fell between windows and the first
counted window, at 81%, read 1.1 MHz. The error at half amplitude is about
10 MHz in both, and the stretch row was missed before as after.

Records
-------

``make crossings`` and ``make band-pushing`` were repeated on the present
design, and ``doc/crossings.rst`` gives their figures. The pushing bench there
steps the tail from 60% to 100%. Every step with the transistors' own
passives stays within 6 MHz, 5.22 MHz at the worst crossing (ss, 1.08 V,
-20 C, wcs), and ff transistors with wcs passives at 1.08 V and 85 C read
6.07 MHz (``signoff/pending``). The swing stays above 400 mV, with 441 mV at
the worst (ss, 1.08 V, -20 C, bcs). ``make termination`` was not repeated,
and its record (``doc/center_tap.rst``) is at the ratio of 55 with the
earlier bench, which stepped the reference.
