Verilog-A model
===============

The model is the tank and its drive in three Verilog-A modules, compiled by
OpenVAF (``make model``) and joined by the SPICE subcircuit ``tank_model`` in
``model/tank.spice``. The coil is the benches' SPICE coil. Every parameter is
fitted at each corner from block simulations that the model bench makes in the
same run.

.. list-table::
   :header-rows: 1

   * - Module
     - File
     - Equations
     - Parameters from
   * - varactor_pair_model
     - ``model/varactor_pair.va``
     - Two varactors in antiseries, each with the charge k Q(v) + Ca v of the
       gate over the center tap. Cc to the tank, Rg from the gate tap, Rct from
       tune and Cct on the center tap.
     - Q(v): C-V of one varactor of the extracted core, its device line
       (pre_layout=0) copied from the extracted netlist, 231 points from -1.45
       to 0.85 V at 100 kHz. Ca: the extracted wiring between a center tap and
       its gate node, the mean of the eight in the extracted netlist. k: least
       squares of the four pairs' capacitance against the extracted core's
       over tune (below). Cc, Cct, Rg and Rct from AC runs of copies of the
       leaf's own devices, read from its schematic netlist.
   * - cross_pair_model
     - ``model/cross_pair.va``
     - I(n) - I(p) = Itail tanh(Vpn / Vsteer), with Itail / 2 out of each side
       at balance, and a charge across p and n whose capacitance is
       C(v) = c0 + c2 v^2 + c4 v^4 + c6 v^6 within 1 V, held at its end value
       outside.
     - Itail and Vsteer: DC sweep of the cross_pair schematic from -1 to 1 V
       differential on the bias cell's tail reference, at 100% and 60% of the
       50 uA reference. C(v): transients of the cross_pair schematic driven
       apart at 2.44 GHz, 0.05 to 1.0 V peak (below).
   * - capacitor_bank_model
     - ``model/capacitor_bank.va``
     - A linear capacitance and conductance across the tank for each coarse
       code.
     - AC of the extracted core over tune, less the model's pairs (below).

The charge is a Chebyshev series in the scaled voltage u, evaluated by the
Clenshaw recurrence, and is continued at the end capacitances outside the
fitted span. The capacitance is fitted by least squares under a slope
constraint that holds the sign of every monotonic piece of the C-V data on a
grid eight times denser than the data, so the fitted capacitance cannot ripple
where the transistors' does not (finding R4). The degree is the lowest even
degree whose largest residual is within 3% of the largest capacitance, which
moves the tank by under 0.1% through Cc. The bench prints the degree and the
residual. The scale k is positive and Ca is a constant, so k Q(v) + Ca v keeps
the slope signs of the fit.

Tuning against the extracted core
---------------------------------

The extracted varactors differ from the schematic's by pre_layout=0, which
gives each device less overlap capacitance, and the drawn wiring puts about
53 fF between each center tap and its gate node, across each varactor
(``doc/layout.rst``, Extracted core against its schematic). Both narrow the
tuning range. The model takes its C-V from the extracted device itself and
its Ca from the extracted wiring, so neither is fitted.

The extracted core, with the buffer, the divider and the bias cell as in the
whole circuit, is run in AC at 2.44 GHz with its tail gate on vss, in each
coarse code at tune 0.1 to 1.1 V in steps of 0.1 V. The scale k is the least
squares fit of the four pairs' small-signal capacitance (each side Cc in
series with the varactor, its gate node held by Rg, at the divider's taps)
to the shape of the core's capacitance against tune, each code with its own
offset. k and Ca trade almost one for the other in that shape (at tt a
free Ca gives the same residual with k = 0.90 and Ca = 0), so Ca stays at the
extracted value and k alone is fitted. The bench prints k
(``charge_scale``, 0.980 to 0.984 at the three corners), Ca
(``across_ff``, 53.3 fF) and the largest residual of the tank capacitance
(``tank_c_residual_ff``, 3.3 to 5.1 fF against the core's 260 fF of range
at tt in code 1).

The fixed capacitance is not counted twice (finding P3). The model's four
pairs are run in AC at the same taps and tunes. The capacitance of
``capacitor_bank_model`` for each code is the core's less the pairs', averaged
over the eleven tunes, and its conductance is the core's less the pairs' at
tune 0.6 V. The bench prints ``core_c_ff``, ``pairs_c_ff`` and
``fixed_c_ff`` for the calibrated code at mid tune.

Active pair capacitance
-----------------------

The fixed capacitance holds the cross-coupled pair's capacitance with its tail
off. With the tail on, the pair's large-signal capacitance changes with the
swing. At each corner two copies of the cross_pair schematic, one on the bias cell's
tail reference and one with its tail gate on vss, are driven apart around vdd
at 2.44 GHz with 0.05, 0.2, 0.4, 0.6, 0.8 and 1.0 V peak differential, and the
capacitance of each is taken from the fundamental of its current as in the
crosscap bench (``theta_tank/crosscap.py``). At tt the copy with its tail off
gives 205 fF, and the one with the tail on 210 fF at 0.8 V and 233 fF at
1.0 V (``pair_c_off_ff`` and ``pair_c_*_ff``). The model's C(v) is fitted
so that the fundamental capacitance of its charge at each amplitude, a linear
sum of c0 to c6, equals the tail-on capacitance less the tail-off one at
0.05 V. The largest residual is 1.9 fF at tt and 1.5 fF at fast
(``pair_c_residual_ff``). The
schematic's pair has pre_layout=1, so the model takes from it only this
difference, and the tail-off value stays the extracted one.

Model bench
-----------

The command bench ``model`` (``theta_tank/model.py``, decks in
``benches/model/``) lists core, gate_divider, bias and buffer in its cell key
and takes all four from ``$SIGNOFF_NETLIST``. It stops with an error unless
the core in that netlist is the flat extracted one, with the nets
``xpair0_ct`` to ``xpair3_ct`` and no instance of a leaf cell. The leaves that
the fit reads, varactor_pair and cross_pair, are included from their own
schematic netlists and are never part of the reference run.

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - What it gives
   * - blocks
     - leaf schematics, one extracted varactor device, bias and gate_divider
     - taps, C-V, gm at 100% and 60% tail, the active pair's capacitance
       against amplitude, Cc, Cct, Rg, Rct
   * - capacitance
     - extracted core, buffer, bias, gate_divider
     - capacitance and conductance across the tank for each code at tune 0.1
       to 1.1 V, tail off
   * - reference
     - extracted core, buffer, bias, gate_divider, tank lines, coil
     - the code that the calibration rule picks (``benches/select_code.spice``),
       and the frequency from 35 to 45 ns at tune 0.1, 0.6 and 1.1 V in that
       code (three 45 ns transients)
   * - pairs
     - model
     - the four pairs' capacitance at the core's bias at tune 0.1 to 1.1 V
   * - tank
     - model, tank lines, coil
     - the frequency from 35 to 45 ns at tune 0.1, 0.6 and 1.1 V in the
       calibrated code, then a tune ramp from 0.1 to 1.1 V in 1 us for each of
       the four codes

The figures are the model's frequency error against the reference at mid tune
(``f_error_pct``, the row model_agreement), at tune 0.1 and 1.1 V
(``f_error_0p1_pct``, ``f_error_1p1_pct``) and the larger of those two
(``f_error_limits_pct``, the row model_tune_limits, at most 1% and aiming at
0.3%), the sign reversals of the tuning gain over the four ramps
(``reversals``) and the ratio of the largest to the smallest tuning gain over
2.400 to 2.4835 GHz (``kvco_ratio``), with the coverage margin of the best
code (``coverage_mhz``). The ratio is taken in the calibrated code, or the
first code that covers the band (``kvco_code``). Where no code covers it, the ratio is taken
over the part of the band that the calibrated code reaches, and the coverage
margin is negative. The ramp gives the frequency in 4 ns windows every 2 ns,
about 2 mV of tune apart. A backward move of the curve by more than 0.2 MHz
counts as a reversal, so a 1 MHz reversal is seen and the measurement noise
is not. The gain is the slope of a line through 20 mV of the curve. The bench
runs two simulations at a time and takes about 2 minutes a corner (1 min 46 s
to 1 min 53 s at tt, slow and fast).

Results
-------

``make sweeps`` runs the model bench at the three corners and at -20, 27 and
85 C, and writes ``doc/sweeps.csv`` (the tuning curves, every fifth window),
``doc/sweeps_table.rst``, ``doc/tuning_curves.png`` and
``doc/tuning_gain.png``. The table and plots below are from its run on this
revision, with the bank of the present frequency plan. Each row compares the
model with the extracted core with the tank lines, both from the same run, in
the code that the calibration rule picks at that temperature, at tune 0.1, 0.6
and 1.1 V. The last two columns apply the calibration rule to the model's own
curves.

.. include:: sweeps_table.rst

At all 27 points the model is within 0.15 to 0.29% of the extracted core, so
model_tune_limits and model_agreement are met at every corner and
temperature compared, and model_tune_limits is within its 0.3% aim. No
tuning curve of any code reverses, and the gain ratio in the calibrated code
is 1.27 to 1.76. Before the tuning fit, the same bench on the previous plan
gave 0.70 to 1.50% at the tune limits (tt, slow and fast at their own
temperatures), when the varactor charge was the varactor_pair schematic's and
the cross-coupled pair had no capacitance of its own. The model was compared
with the extracted core only in the calibrated code.

.. image:: tuning_curves.png

.. image:: tuning_gain.png

Planted fault
-------------

``tests/faults/divider_decimal_slip.patch`` enters the top resistor of
gate_divider as 161.3 um in place of 1613 um. A slip in a leaf of the core is
stopped by signoff before any figure, because the extracted core no longer
matches the core's schematic. A slip in the divider reaches the model through
its gate biases, and the reference shares it, so model agreement does not see
it. The patched copy was run with the model bench before the fault entry was
added, and again on this revision (``signoff sim signoff/theta_tank.toml
model --corner tt,slow,fast`` on a patched copy). The table is from the
second run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Reversals (limit 0)
     - Model error at 0.6 V (%)
     - Model error at the tune limits (%)
     - Coverage margin (MHz)
   * - tt
     - 4
     - 0.21
     - 0.26
     - -18.0
   * - slow
     - 4
     - 0.26
     - 0.31
     - -1.7
   * - fast
     - 0
     - 0.21
     - 0.20
     - -15.6

The monotonic row catches it at tt and slow, so the fault entry names that
row.
