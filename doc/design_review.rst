Design review
=============

The plan was reviewed before any design work by reading it against the
specification, working concrete cases by hand. A second reading of the plan
added three cases (S1 to S3). Each case below gives the failure that was
shown, its severity, the fix that the design carries and the row or run that
covers it. Rows are those of ``signoff/theta_tank.toml`` and run in every CI
sign-off unless the table says otherwise.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One antiseries pair biased at vdd minus tune sits 0.12 to 0.18 V off the
       center of its C-V at the slow and fast corners, so the 60% to 100%
       tail step moves the frequency by 10 to 24 MHz.
     - serious
     - Four pairs with staggered gate biases, AC-coupled through cap_cmim, so
       the combined C-V is spread over the tune window at every corner.
     - Rows pushing and pushing_mismatch (now), the ctap bench at three
       corners (now), the crossing runs at slow and 85 C and fast and -20 C
       (pending).
   * - R2
     - A bias ladder that starts at enable must move the gates by up to
       0.45 V through resistors that also load the tank, and cannot settle to
       1 mV in 100 ns. A ladder around tune has no headroom at 1.08 V.
     - serious
     - Always-on gate_divider string with a capacitor on each tap. The tune pin
       feeds only the center taps.
     - settle_frequency at tune 0.1, 0.6 and 1.1 V at every corner, and
       idle_current, which counts the divider (now).
   * - R3
     - The drawn core would never be checked for DRC or LVS, so every
       extracted row could simulate an unchecked netlist.
     - serious
     - The core gets signoff/core.toml of kind analog with a locked row, and
       its layout key in the models configuration.
     - Waits for the layout (pending rows core and core_layout).
   * - R4
     - A least-squares charge polynomial ripples, so the model's tuning curve
       reverses where the transistors' does not.
     - serious
     - The charge fit is held monotonic wherever the C-V data is, and prints
       its residual.
     - pytest of the fit on a C-V with a known answer (now). The monotonic
       row waits for the model (pending).
   * - R5
     - A single pair gives 470 to 510 MHz/V at mid tune, so center-tap noise
       and supply pushing are three times the plan's figures.
     - minor
     - Staggered pairs. The noise bench adds the center-tap and gate-node
       noise through the measured tuning gain.
     - phase_noise stretch row (now, missed, see Results). kvco_ratio waits
       for the model.
   * - R6
     - The frequency plan did not close in MHz, because the fine range and
       the code step differ from code to code.
     - minor
     - The plan is kept in capacitance.
     - coverage at every corner at -20 and 85 C (now).
   * - R7
     - The settling budget gave 1 MHz at 60 ns while the center tap settled
       at 75 ns, and left out the tune source and the wcs passives.
     - minor
     - Center taps at most 6 ns and gate nodes at most 15 ns at the slow
       corner, with the 1 kohm source counted once for each pair.
     - settle_frequency and settle_amplitude (now).
   * - R8
     - The CI time left out the planted faults.
     - minor
     - Faults sit on the short idle bench.
     - The CI time recorded in the README (now).
   * - R9
     - The plan claimed that an exponential C-V with a floor cancels at a
       high second-harmonic impedance. It needs H above 1.
     - minor
     - A pure exponential cancels at H = 1; a MOS C-V cannot be cancelled by
       one pair over the window.
     - pytest of the center-tap derivation on both C-V shapes (now).
   * - S1
     - The monotonic row reads a fit that is forced monotonic, so it cannot
       fail. The sg13_lv_pmos C-V with D = S = B falls from flat band to a
       minimum near the onset of inversion, and at tune 0.1 V every pair sat
       on that falling side, so raising tune first raised the frequency.
     - serious
     - Varactor length 0.16 um, which moves the C-V minimum to positive
       gate-to-ct voltage and flattens the side beyond it, and gate taps at 0,
       0.04, 0.16 and 0.24 of vdd. The fit is constrained only where the data
       is monotonic.
     - Row tuning_monotonic of the project: reversals of the large-signal
       tuning curve from the transistor C-V of varactor_pair at every corner
       at -20 and 85 C (now). The model's reversals wait for the model.
   * - S2
     - No bench fixed the coarse code, so pushing and settling could pass in a
       code that the band does not use, with every switch on.
     - serious
     - Every enabled bench picks its code as a coarse calibration does: the
       code whose small-signal resonance at mid tune lies nearest the band
       center. The code is printed with each run. The rule of R17 has since
       replaced this pick.
     - Each enabled bench prints its code. The codes picked are 1 at tt, 1 at
       slow (0 at slow and 85 C) and 2 at fast, and the coverage bench finds
       each of them covering the band at that corner. Where two codes cover,
       the pick is the lower one at tt and fast; at slow it is code 1, because
       code 0 covers there by only 0.2 to 7 MHz.
   * - S3
     - At 0.2 uA the divider taps are megohm nodes. The start-up charge of the
       varactors moved a 2 pF tap by 11 mV, which recovers over microseconds,
       after the 180 to 200 ns window that defines final frequency.
     - serious
     - Tap capacitors of 16 to 21 pF (sg13_hv_pmos, whose thick oxide leaks
       far less than the 0.2 uA budget allows), so a tap moves by under 1 mV.
     - Rows tap_drift and pushing_taps_settled of the project: the drift
       bench repeats the pushing run with every tap held at its DC value by
       0.4 nF added, and compares the settled frequency and the step (now).

Review of the first whole circuit
---------------------------------

The first whole circuit was reviewed by reading its netlists, benches and
posts and by simulating it in separate decks, and the plan of the drawn core
and the model was reviewed against the specification and the lock (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Cct was set by the settling of the varactors alone. In the whole circuit
       15 pF on every center tap gave a 21 times smaller pushing step at tt,
       because the cross-coupled pair converts amplitude to capacitance too.
     - serious
     - R_ct and Cct chosen on the whole circuit from a sweep at the three
       corners: 1.6 kohm and 0.26 pF. The crosscap bench shows the pair's
       conversion (``doc/center_tap.rst``).
     - ``make termination`` (recorded), the ctap bench with 15 pF added
       (CI), the pushing rows on the extracted core.
   * - R11
     - The frequency was 45 MHz from final 5 ns after enable and within 1 MHz
       only from about 18 ns. The 100 ns row hid it.
     - serious
     - The enable post prints t_settle_1mhz_ns and growth_error_mhz, and the
       README's plot starts at enable.
     - Rows settle_time (80 ns, binding since P10) and growth_error
       (1 MHz, stretch) at every corner and tune 0.1, 0.6 and 1.1 V; pytest
       on tones with known answers.
   * - R12
     - Thin-oxide devices were never held to a voltage rating. The off bank
       switch sees 1.62 V gate to channel at fast, 85 C, tune 0.1 V.
     - serious
     - A stress bench reads node voltages of every thin-oxide device of the
       core and buffer, against the 1.65 V VGS maximum of the SG13G2 Process
       Specification (sections 2.1 and 2.2). The off switch stays below it,
       so its bias is unchanged.
     - Project row device_stress at fast, 1.32 V, -20 and 85 C, tune 0.1 V.
       Its gate-bulk figure on the cross-coupled pair exceeded the rating
       until the tail ratio was lowered from 55 to 44, and is now 1.642 V
       (``doc/stress.rst``).
   * - R13
     - Supply pushing of about 300 MHz/V through the divider taps. The
       supply bench gave 182 to 239 MHz/V for a step during the burst on the
       extracted core.
     - serious
     - The tap capacitors sit between each tap and vss, so a fast supply
       step does not reach the varactor gates (``doc/supply.rst``). The same
       bench then gives 29 to 46 MHz/V 70 to 90 ns after the step and 33 to
       37 MHz/V once the taps have settled.
     - Rows supply_step and supply_settled (50 MHz/V, binding since P10) on
       the supply bench at every corner; pytest on a run with a known answer; the review
       of the mend below.
   * - R14
     - The specification's own rule script would repeat a check of signoff,
       whose drc runs the kit's deck with LU.b and the wide-line rules.
     - minor
     - No rule script. The row rule_scripts stays in ``signoff/pending``.
     - drc of ``signoff/core.toml``.
   * - P1
     - Once the core is the drawn cell, its leaves drop out of the
       simulations, and the cv bench stops on an unknown subcircuit.
     - serious
     - The listed cells are core, gate_divider, bias and buffer. The core's
       schematic ``build/core/core.spice`` is made from the leaf netlists by
       ``theta_tank/netlist.py``, and the cv and crosscap benches include
       their leaf themselves.
     - cv in every CI run.
   * - P2
     - Benches that name nets inside the core would get new floating nodes
       after extraction.
     - serious
     - ctap, noise and stress use the extracted names (xpair0_ct). ctap checks
       that every center tap sits at the tune voltage, and ngspice stops on a
       missing name in noise and stress.
     - ctap, noise and stress in every CI run; a stress run on the schematic
       core stopped with "no such vector".
   * - P3
     - The model's fixed capacitance could count the varactors twice.
     - serious
     - The model bench runs the extracted core in AC with its tail gate on
       vss at tune 0.6 V and each code, and the model's four pairs at the same
       bias, and gives the bank the difference. It prints core_c_ff,
       pairs_c_ff and fixed_c_ff. Its reference takes the core from
       ``$SIGNOFF_NETLIST`` alone and stops unless the core is the flat
       extracted one.
     - model_agreement at every corner (0.04 to 0.45% in ``make sweeps``);
       pytest of the extraction check.
   * - P4
     - A model fault may not be caught.
     - serious
     - A slip in a leaf of the core never reaches a model figure, because
       signoff stops on an extracted core that no longer matches the core's
       schematic. The fault is a decimal slip in the top resistor of
       gate_divider, which moves the model's gate biases. Run once before it
       landed, it gave 4 reversals at tt and slow and 0 at fast, against 0
       (``doc/model.rst``).
     - The [[fault]] entry on the monotonic row.
   * - P5
     - The added benches and the core configuration exceed the 30 minute CI
       aim.
     - serious
     - The band-edge pushing, the high-impedance ctap run and the crossings
       are make targets, and the extracted core is simulated with its
       parallel fingers merged.
     - The CI time in the README.

Review of the termination and stress changes
--------------------------------------------

The changes of R10 and R12 were reviewed before the core was drawn, from the
specification and the changed schematics, benches and posts alone, by
simulating them in separate decks.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Finding
     - What was done
   * - The stress bench ran only the code that the calibration picks, which
       at fast is the one with every bank switch on, so the off switch was
       never seen at fast. With code 0 forced it reached 1.658 V at 85 C and
       1.664 V at -20 C.
     - The stress row runs both the picked code and code 0 (code_forced).
       After CF grew for the extracted wiring, the worst switch figure is
       1.628 V (MS1, code 0, -20 C), below the rating, so the off-state bias
       is unchanged.
   * - The gate-bulk figure of the cross-coupled pair exceeds 1.65 V, and
       the rating names the gate-source voltage only.
     - The row keeps all four voltages, as the specification asks. The
       mirror input MI in bias was widened from 1 to 1.25 um, so the tail
       falls from 2.75 to 2.2 mA and the gate-bulk figure from 1.718 to
       1.642 V, with every other row still met (``doc/stress.rst``).
   * - growth_error counted a 2 ns window once its mean amplitude passed
       half of final, so where the grid fell against the growth decided
       whether the cycles before the pass were counted.
     - A window counts once its smallest cycle passes half of final. pytest
       has a case whose window straddles the pass (2 MHz, 4.5 MHz by the old
       rule).
   * - The growth error reaches 13 to 14 MHz at slow, 85 C and fast, -20 C.
     - The growth_error row is a stretch row and stays missed (6.67 MHz
       worst over the three corners). With the smallest-cycle rule and CF at
       25.4 um, ``make crossings`` gave 2.22 MHz at slow, 85 C and 1.65 MHz
       at fast, -20 C (``doc/crossings.rst``).
   * - The termination sweep removed the core's layout key but not its
       extracted key, so its configuration named an extraction without a
       layout.
     - ``theta_tank/termination.py`` removes both keys.

Review of the gate divider mend
-------------------------------

The mend of R13 was reviewed from the specification and the changed
schematic, supply bench, post and document alone, by simulating them at the
three corners and in separate decks.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Finding
     - What was done
   * - A fast step still reaches the taps, by charge sharing through the
       pairs' coupling capacitors (about 3 pF per tap against 17 pF): the taps
       moved by 14% of a 20 mV step at tt and slow. With 0.4 nF per tap the
       step figure at tt fell from 40.0 to 12.5 MHz/V. The document said that
       the step reached the taps only through the string. (minor)
     - ``doc/supply.rst`` gives the charge sharing and its share of the step
       figure. Tap capacitors large against 3 pF do not fit the divider's
       area, and both supply rows are met, so the design is unchanged.
   * - The window just after the step started 30 ns after it, inside the
       recovery of the gate nodes (time constant about 11 ns at slow), and
       read 45.6 MHz/V where the level reached later is 38.6 MHz/V. A tune
       sweep at slow reached 49.0 MHz/V at 0.65 V. (minor)
     - The window starts 70 ns after the step and en falls at 160 ns. The
       same bench at slow then gave 43.96 MHz/V with the 2.2 mA tail.
   * - Checked and held: the zero-step noise floor (0.07 MHz/V), tap_drift,
       pushing_taps_settled, idle_current, the tap capacitance over the
       process, temperature and supply ranges (16.24 to 19.11 pF), the
       divider current (69.5 to 180 nA), the slowest tap time constant
       (82.6 us at ss, -20 C) and the taps' settling before the second burst
       (0.025% left at slow).
     - None needed.

Review of the drawn core
------------------------

The drawn and extracted core, the model, the supply figures and the
datasheet were reviewed by reading the netlists, layout script, benches and
documents and by simulating the project's netlists in separate decks, and
the work plan that followed was reviewed against the specification, the lock
and signoff's rules (P6 to P13). The cases below are the ones that the tank
lines, the floorplan, the calibration rule, the model's fit, the frequency
plan and the drawn bias cell answer. R19, R21, P7, P8 and P9 concern the
divider and the frequency while the swing grows, and stay open
(``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The tank lines, two TopMetal2 strips about 190 um long with the coil
       at one end, were in no extracted row, because the extraction gives
       capacitance only. The review's estimate put them at about -2.5% in
       frequency and 10 to 14% of the tank loss.
     - serious
     - The coil's leads meet the strips at the cross pair's landing band,
       with the bank below and the varactor pairs above. Every whole-circuit
       bench and the model's reference carry the lines' lumped
       element from the drawn geometry (``doc/layout.rst``, Tank lines). The
       enable post prints the strongest line away from the carrier's
       harmonics, and a record runs the segment network for modes, which
       found one at 58 GHz with the pair at the far end of a line until the
       pair moved to the leads.
     - pytest of the line calculation against Grover's tabulated cases and
       of a garbled geometry (``tests/test_lines.py``); every extracted row;
       the resonance, Q and loop-gain table and the lumped-against-network
       record of ``doc/layout.rst`` (``make record``); the mode record
       (``make line-modes``); the project row off_carrier, binding at
       -40 dBc at every corner (R36).
   * - R17
     - The calibration picked the code whose small-signal resonance at mid
       tune lay nearest the band centre, and on the extracted core that code
       missed the band by 18 MHz at tt, 85 C and 27 MHz at fast, 85 C. The
       coverage row passed because its bench kept the better of two codes.
     - serious
     - One rule for every enabled bench (``benches/select_code.spice``) and
       the model's sweeps (``theta_tank/calibration.py``): the code whose
       frequencies at tune 0.1 and 1.1 V hold the band with the largest
       smaller margin. The benches estimate the frequencies from the
       small-signal resonance with the tail on, raised by the settled
       oscillation's measured offset, and the coverage bench checks the pick
       against transients of every code that could compete.
     - Project row coverage_calibrated, the calibrated code's transient
       margin at every corner at -20 and 85 C, binding at 0 MHz; the coverage
       bench's code_transient and shortfall_mhz; pytest of the rule
       (``tests/test_calibration.py``).
   * - R18
     - The extracted core sat 46 MHz above the schematic at mid tune with a
       range 20 to 25% narrower, and nothing said why.
     - minor
     - ``doc/layout.rst`` splits the difference into causes with measured
       shares: the kit's pre_layout, which the extraction sets to 0, and the
       drawn wiring, led by the center taps' coupling to the gate nodes.
     - ``make range-record`` (recorded); coverage_calibrated at every
       corner and the crossings' coverage (``doc/crossings.rst``). The range
       of each code, 128 to 175 MHz, is not the band, the code step and
       20 MHz at every condition (up to 154 MHz); the smaller code step of the
       new plan gives the margin instead (P12).
   * - R20
     - The datasheet's enable plot clipped the frequency error, and this
       document gave R_ct as 0.8 kohm.
     - minor
     - The plot's frequency axis is linear within 1 MHz and logarithmic
       beyond, so the whole error from enable is shown. Changes after review
       gives 1.6 kohm and 0.26 pF.
     - Reading ``doc/datasheet.rst`` and this document.
   * - R22
     - The model's varactors were fitted to the schematic's C-V, so its
       tuning range was the schematic's, 38% wider than the extracted core's
       at tt, 85 C, code 1, and it agreed with the core at mid tune only.
     - serious
     - The model's varactor takes the extracted device's C-V and the
       measured wiring across it, with one charge scale fitted to the
       extracted core's capacitance from tune 0.1 to 1.1 V in every code, and
       the cross pair model carries the pair's large-signal capacitance
       against amplitude (``doc/model.rst``).
     - Project row model_tune_limits, the model against the extracted core
       at tune 0.1 and 1.1 V at every corner, binding at 1%; model_agreement
       at mid tune; pytest of the fits (``tests/test_fit.py``).
   * - P12
     - Widening each code's range to the band, the code step and 40 MHz
       would raise supply_settled to about 53 to 55 MHz/V and the
       phase-noise estimate by about 1.8 dB.
     - minor
     - The range is not widened. The bank's steps are smaller (C0 11.55 um,
       C1 16.60 um, CF 27.55 by 25.4 um), so the code step falls from 53 to
       71 MHz to 37 to 50 MHz, and the calibrated code holds the band by at
       least 9.5 MHz at every corner and crossing
       (``doc/design_failures.rst``, Frequency plan).
     - supply_step and supply_settled, binding; coverage_calibrated; the
       phase_noise stretch row.
   * - P13
     - A reference diode moved from bias into the core would break both LVS
       runs.
     - minor
     - The reference diode MI stays in bias, which is drawn as a cell of its
       own (``layout/bias.tcl``) with MI beside MN2 in the same orientation,
       so no device moves between schematics.
     - lvs of ``signoff/bias.toml`` and ``signoff/core.toml``; the row
       reference_voltage on the extracted bias.
   * - P6
     - signoff refuses an inductor in the project's extraction, so the lines
       cannot be joined into the extracted core.
     - serious
     - The extraction keeps kit devices, resistors and capacitors. The
       lumped element sits between the coil's terminals and the core in
       ``spice/theta_tank.spice``.
     - Pending row tank_lines_extracted (tool), which names the element and
       the record that stand in.
   * - P10
     - settle_time, supply_step and supply_settled were met at every corner
       but stretch rows, so a regression gated nothing.
     - serious
     - The three are binding at their limits of 80 ns, 50 MHz/V and
       50 MHz/V, which are unchanged.
     - Every CI sign-off.
   * - P11
     - Lines that take 10 to 14% of the tank loss would take the loop gain
       at fast to about 2.0 against the minimum of 2.
     - minor
     - With the new floorplan the lines lower the tank Q by 3.4% and the
       loop gain by 0.06 at tt, code 1, mid tune.
     - The startup row at every corner, with the lines; the loop gain in
       the table of ``doc/layout.rst``.

Review after the calibration and the drawn bias
-----------------------------------------------

The project was run from a clean clone as CI runs it, and its pending list,
netlists, benches and documents were read against held-out decks on the same
extracted core and bias. The cases below are the ones that the repairs of the
sign-off, the tail's return and the readings of the supply and spectrum
figures answer. R24 to R27 and R37 concern the divider and the frequency while
the swing grows, and stay open (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - theta_tank ended SIGNOFF OPEN. The planted fault supply_switch_polarity
       slipped the gate of MPS in bias's schematic only, and signoff refused
       the drawn bias's extraction against the patched schematic before
       idle_current ran.
     - serious
     - The patch makes the same slip in ``layout/bias.tcl``, and the fault's
       build (``make netlists extract``) redraws and re-extracts bias. On a
       patched copy idle_current read 499.6 uA at fast with the
       reference off, against 2 uA.
     - The faults group of ``signoff run signoff/theta_tank.toml`` in every
       CI run.
   * - R28
     - The start-up loop gain at fast spread 2.06 to 2.33 over 20 mismatch
       samples against the locked minimum of 2, and no row held it.
     - minor
     - A project row. MI stays one 1.25 um finger, the device that M3 now
       repeats (R33), so its area was not raised.
     - Project row startup_mismatch, 20 samples at fast, every one at least
       2, binding (2.10 to 2.36 in ``signoff run signoff/theta_tank.toml``).
   * - R29
     - Sizing comments gave a loop gain of 2.7 or 2.3 and a tail of 55 units
       at 2.75 mA where the design has a ratio of 44, 2.2 mA and 2.20 at fast.
     - minor
     - ``layout/cross_pair.tcl``, ``xschem/cross_pair.sch`` and
       ``doc/leaf_cells.rst`` give the ratio, the current and the loop gain
       with the run that gives it.
     - Reading; no check.
   * - R30
     - supply_step read its window 70 to 90 ns after the step while its text
       said 30 to 50 ns, and the largest change after the step, 115 to
       156 MHz/V, was in no row or budget.
     - serious
     - supply_step's text names its window. ``theta_tank/supply.py`` also
       takes the largest change per volt over 10 ns windows sliding 1 ns
       apart from the step to the end of the burst, and the error budget's
       supply term takes it. The design change that lowers it (the gate
       nodes and center taps following the tank's common mode together) is
       work on the frequency while the swing grows.
     - Project row supply_excursion (stretch until met at every corner,
       listed in ``signoff/pending``); ``tests/test_supply.py`` expects its
       own built-in excursion; error_budget_sum in ``signoff/pending``.
   * - R31
     - The 2.2 mA tail current returned through a 0.28 um Metal1 ring and
       two 0.8 um Metal2 rails of the bank, about 7.75 ohm, three times the
       ring's current-density limit.
     - serious
     - A Metal2 source strap, a Metal4 plane and a band of Metal2 to Metal5
       carry the tail current to vss ports on both side edges of the core,
       0.34 ohm from M3's sources (``doc/layout.rst``, Tail return).
     - ``make return`` (recorded, fails on a figure over its limit or a
       return over 1 ohm); startup at every corner and startup_mismatch.
   * - R32
     - Pushing at the fast, low-supply crossing (ff, 1.08 V, 85 C, bcs
       passives) was 5.84 MHz against 6 MHz, and no row held it.
     - serious
     - A project row at that crossing. The tail's full 2.2 mA (R33) moves it
       to 5.95 MHz in ``signoff run signoff/theta_tank.toml``. Margin there is work on the frequency while the swing
       grows.
     - Project row pushing_low_supply, binding, at the fast corner with vdd
       at 1.08 V.
   * - R33
     - MI was one 1.25 um finger and M3 55 fingers of 1 um, so the
       narrow-width effect alone gave 2.12 to 2.16 mA for 2.2 mA, and the
       tail row had no dummies.
     - minor
     - M3 is 44 fingers of MI's 1.25 um at the same length, with two dummy
       fingers on vss at each end of its row (``doc/layout.rst``, Matching).
       A reference copy of MI beside M3 is not drawn, because MI stays in
       bias (P13).
     - power and startup at every corner, and startup_mismatch.
   * - R34
     - The stress, crossings, bank and leaf-cell documents gave figures of
       earlier designs.
     - minor
     - ``make crossings`` and ``make band-pushing`` were repeated, and each
       figure is restated with the run that gives it.
     - Reading; no check.
   * - R35
     - The datasheet read values with float(), so a nan showed as met.
     - minor
     - Every reader of signoff's values.csv goes through
       ``theta_tank/values.py``, which refuses a garbled line and a value that
       is not finite, naming the file and line.
     - ``tests/test_values.py``.
   * - R36
     - off_carrier_dbc, named here as what covers the tank lines' mode
       (R16), gated nothing.
     - minor
     - A project row on it.
     - Project row off_carrier, at most -40 dBc at every corner and tune
       0.1, 0.6 and 1.1 V, binding (-90.9 dBc at worst in ``signoff run
       signoff/theta_tank.toml``).
   * - R38
     - The pushing bench stepped the reference, not the tail, and at 1.08 V
       the true step reached 6.96 MHz.
     - serious
     - The bench interpolates at a 60% tail, and the divider's taps rise with
       temperature.
     - pushing_low_supply, pushing_typical_low_supply; ``make crossings``.
   * - R39
     - The documents took the 1.65 V rating as held on every die, though the
       stress bench runs without mismatch.
     - minor
     - The README and ``doc/stress.rst`` say so.
     - Reading; no check.

Changes after review
--------------------

The design departs from the plan in a few places, each for a reason shown by
simulation of the schematics.

- The gate taps are 0 and about 0.045, 0.18 and 0.27 of vdd at 27 C, rising
  with temperature, not 0, 0.15, 0.30 and 0.45 V (S1, R38).
- The tap capacitors are thick-oxide sg13_hv_pmos. A thin-oxide capacitor of
  the size S3 needs leaks about 0.7 uA at fast, 85 C, and every nA moves a tap
  by about 2 mV.
- R_g is 4.7 kohm, the largest value that meets the 15 ns settling limit of
  the gate nodes. The gate resistors cost 7 to 8% of tank Q, not 5%.
- The center-tap termination is R_ct of 1.6 kohm and Cct of 0.26 pF, chosen
  on the whole circuit by the termination sweep at the three corners (R10,
  ``make termination``), not the 0.8 kohm that the 6 ns settling of the
  center taps alone allowed.
- The cross-coupled pair is 180 um wide. At 260 um its capacitance grew with
  the swing (the devices enter triode at the peaks) and the tail step moved
  the frequency by 7.0 MHz at the fast corner.
