Core, bank, bias and buffer cells
=================================

The cross_pair cell is the negative resistance of the tank. Two
sg13_lv_nmos devices are cross-coupled from p to n, their sources share a
tail node, and the tail device M3 is the output of a mirror whose input MI
sits in the bias cell. M3 has 44 fingers of 1.25 um and MI is one finger
of 1.25 um, both at L = 0.18 um, so the ratio is 44 and the 50 uA reference
gives 2.2 mA. The tank common mode is vdd through the coil center tap.

The capacitor_bank cell holds the fixed cap_cmim CF between p and n and
two binary-weighted switched pairs. Bit k has a cap_cmim from p to the
switch node s(k)p, an equal one from s(k)n to n, and one sg13_lv_nmos
switch between the two nodes whose gate is the pin b(k). The switch nodes
are biased through rppd from a NOR gate per bit. While en is high, a clear
bit takes its nodes to vdd, so the switch stays off with the tank swing on
them, and a set bit takes them to vss. While en is low, every switch node
is held at vss and the bank draws leakage only.

The bias cell takes the 50 uA reference into the diode MI. Its gate voltage
reaches nbias through R1. MN2 copies the reference into the PMOS mirror
MP1 and MP2, which feeds the diode MNB of the buffer tail (nbuf). The two
PMOS sources share the node vbuf, which hangs from vdd through RV and the
switch MPS, so the 100 uA of the mirror puts vbuf about 0.12 V below vdd.
The enable inverter drives the pull-downs MD1 to MD3 and the gate of MPS.
With en low, nbias, nbuf and vbuf sit at vss and MPS is off, also while
iref still flows (it then returns through MI and through R1 into MD1).

The buffer cell couples p and n through cap_cmim to the gates of an NMOS
source-coupled pair, biases the gates from vbuf through rppd, and loads
each drain with rppd to vdd. Its tail MT uses the unit of MNB.

All figures below come from the schematics (xschem netlists with estimated
wire loads, no layout), simulated in plain ngspice leaf-cell decks at the
three corners: tt (1.2 V, 27 C), slow (mos_ss, res_wcs, cap_wcs, 1.08 V,
-20 C) and fast (mos_ff, res_bcs, cap_bcs, 1.32 V, 85 C). Enable and the
bit pins are driven through 1 kohm, iref is an ideal 50 uA source, and the
tank nodes are ideal sources at vdd. These leaf-cell decks were run while the
cells were sized and are not kept in the project, so CI does not repeat them;
the figures that the specification holds come from the whole-circuit benches
in the README. The cross_pair table was taken with the first pair of 260 um
(104 fingers) and the tail ratio of 55 (2.75 mA); the pair is now 180 um
(72 fingers), see ``doc/design_failures.rst``, the ratio is 44, see
``doc/stress.rst``, and the whole-circuit loop gain is in the README.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in order
   * - cross_pair
     - p n nbias vss
   * - capacitor_bank
     - p n b0 b1 en vdd vss
   * - bias
     - en iref nbias nbuf vbuf vdd vss
   * - buffer
     - p n outp outn nbuf vbuf vdd vss

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Size
     - Reason
   * - cross_pair
     - M1, M2
     - w = 180 um, l = 0.13 um, ng = 72
     - Loop gain of 2.34, 2.44 and 2.25 at tt, slow and fast with the 2.2 mA tail (``signoff sim signoff/theta_tank.toml startup --corner tt,slow,fast``, extracted core). A wider pair enters triode at the swing peaks, and its capacitance then grows with the tail current.
   * - cross_pair
     - M3
     - w = 55 um, l = 0.18 um, ng = 44
     - 44 fingers of MI's 1.25 um, so the narrow-width effect is common to both and the ratio is 44. The layout ends the row in two dummy fingers on vss at each end. A longer L leaks more than the 0.4 uA share of the core at fast and 85 C.
   * - capacitor_bank
     - CF
     - 27.55 by 25.4 um (about 1.05 pF)
     - Set on the extracted core, so that the band lies within one code at every corner and crossing (``doc/design_failures.rst``). The height of 25.4 um keeps the bank's height.
   * - capacitor_bank
     - C0P, C0N
     - 11.55 um square
     - About 0.07 pF differential step at tt, with the switch's off capacitance. The code steps are 35 to 53 MHz on the extracted core (the coverage bench's estimates at tune 0.1 and 1.1 V, every corner at -20 and 85 C, in ``signoff run signoff/theta_tank.toml``)
   * - capacitor_bank
     - C1P, C1N
     - 16.60 um square
     - About 0.15 pF differential step at tt, a little over twice bit 0 to fit the corners
   * - capacitor_bank
     - MS0, MS1
     - w = 78 um, ng = 39 and w = 158 um, ng = 79, l = 0.13 um
     - Series-branch Q of at least 40 at slow when on. Odd finger counts give both nodes equal junction area.
   * - capacitor_bank
     - R0P, R0N, R1P, R1N
     - rppd, w = 0.5 um, l = 28 um (about 14 kohm)
     - Light loading of the tank when the bit is clear, settling within 100 ns of enable
   * - capacitor_bank
     - MPE, MNE, NOR gates
     - PMOS l = 0.3 um (6 um in the NOR gates), NMOS w = 0.5 um, l = 0.13 um
     - Least leakage at fast and 85 C, PMOS wide enough not to slow the switch nodes
   * - bias
     - MI, MN2
     - w = 1.25 um, l = 0.18 um, ng = 1
     - Mirror input of the core tail at a ratio of 44, which holds the gate-bulk peak of the cross-coupled pair at fast below 1.65 V (``doc/stress.rst``). MN2 equals MI, so the buffer reference stays at 50 uA.
   * - bias
     - R1
     - rppd, w = 0.5 um, l = 19.5 um (about 10 kohm)
     - Separates iref from the pull-down and filters the mirror noise with the tail gate
   * - bias
     - MP1, MP2
     - w = 16 um, l = 0.5 um, ng = 8
     - 1:1 mirror with a low Vsg, so MN2 keeps its Vds at slow
   * - bias
     - MNB
     - w = 4 um, l = 0.5 um, ng = 1
     - Unit of the buffer tail, 50 uA
   * - bias
     - MPS, RV
     - PMOS w = 8 um, l = 0.3 um, rppd w = 1 um, l = 2.4 um (about 0.7 kohm)
     - vbuf about 0.12 V below vdd, which keeps the buffer pair and tail saturated at slow
   * - bias
     - MD1, MD2, MD3
     - w = 2, 1, 1 um, l = 0.13 um
     - Pull-downs, MD1 wider because it also sinks iref through R1
   * - bias
     - MPI, MNI
     - w = 2 um and 1 um, l = 0.13 um
     - Enable inverter, drives gates only
   * - buffer
     - CCP, CCN
     - 10 um square (about 0.15 pF), bottom plate on the tank line
     - Passes most of the tank swing to the gates
   * - buffer
     - RGP, RGN
     - rppd, w = 0.5 um, l = 23 um (about 12 kohm)
     - Gate settling within 15 ns, light loading of the tank
   * - buffer
     - M1, M2
     - w = 20 um, l = 0.13 um, ng = 8
     - Steers most of the tail with 0.35 V of tank swing
   * - buffer
     - MT
     - w = 120 um, l = 0.5 um, ng = 30
     - 30 units of MNB for 1.4 mA, low Vdsat for headroom at 1.08 V
   * - buffer
     - RLP, RLN
     - rppd, w = 2 um, l = 3 um (about 420 ohm)
     - Slightly above 400 ohm for margin on the swing at slow and 85 C

Every cell but bias carries cparasitic wire loads of 2 to 8 fF on its main nets.
bias is drawn, and its extraction gives its wiring (``doc/layout.rst``).

cross_pair
----------

The bias cell supplies nbias from iref, and p and n are held at vdd with a
differential AC source. Decks ``cross_<corner>_30`` and ``cross_<corner>_50``.
The loop gain is the negative differential conductance at 2.4 GHz times
265 ohm.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Tail current at iref 50 uA
     - 2.732 mA
     - 2.497 mA
     - 2.979 mA
   * - Tail current at iref 30 uA
     - 1.700 mA
     - 1.526 mA
     - 1.885 mA
   * - gm per device at iref 50 uA
     - 20.41 mS
     - 20.94 mS
     - 20.34 mS
   * - gm per device at iref 30 uA
     - 14.88 mS
     - 15.04 mS
     - 14.87 mS
   * - Loop gain at iref 50 uA
     - 2.48
     - 2.61
     - 2.42
   * - Loop gain at iref 30 uA
     - 1.81
     - 1.87
     - 1.76
   * - Differential capacitance (AC) at iref 50 uA
     - 333.2 fF
     - 334.8 fF
     - 335.5 fF
   * - Differential capacitance (AC) at iref 30 uA
     - 324.2 fF
     - 325.2 fF
     - 327.1 fF
   * - Tail node and M3 Vdsat at iref 50 uA
     - 0.651 V, 0.249 V
     - 0.472 V, 0.228 V
     - 0.837 V, 0.275 V

Outside the three corners, at 85 C the gm per device at iref 50 uA falls
to 19.40 mS at tt and 18.90 mS at slow, with loop gains of 2.32 and 2.30,
and the tail node at slow rises to 0.524 V (decks
``cross_<corner>_85_50``).

The small-signal capacitance rises by 8 to 10 fF from 60% to 100% tail.
In oscillation the pair switches, and the capacitance at the fundamental
moves the other way. Driving p and n with 0.28 V peak differential at
iref 30 uA and 0.46 V at iref 50 uA (decks ``cross_df_<corner>_30`` and
``_50``) gives 294.9 and 288.1 fF at tt, 286.7 and 278.9 fF at slow, and
303.5 and 298.8 fF at fast, a fall of 6.8, 7.9 and 4.7 fF.

capacitor_bank
--------------

Differential capacitance and Q at 2.4 GHz, en high, decks
``bank_<corner>_<code>``.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - slow
     - fast
   * - 0
     - 1255.4 fF, Q 270
     - 1377.2 fF, Q 296
     - 1133.7 fF, Q 242
   * - 1
     - 1370.8 fF, Q 262
     - 1505.0 fF, Q 235
     - 1236.6 fF, Q 262
   * - 2
     - 1485.9 fF, Q 198
     - 1632.5 fF, Q 169
     - 1339.2 fF, Q 204
   * - 3
     - 1601.3 fF, Q 198
     - 1760.3 fF, Q 154
     - 1442.2 fF, Q 218
   * - Mean step per LSB
     - 115.3 fF
     - 127.7 fF
     - 102.8 fF

The step follows the cap_cmim corner (plus and minus 10%). The switched
branch alone, switch on and nodes at vss (decks ``branch0`` and
``branch1``), has a Q of 57.8 and 58.0 at tt, 43.9 and 44.1 at slow and 63.7
and 63.9 at fast. A drive of 0.6 V peak differential (0.3 V on each side)
leaves the capacitance and Q of codes 0 and 3 unchanged from a 20 mV drive
at every corner (deck ``bank_ls``), so a clear switch stays off.

After en rises with code 0 (decks ``bank_settle_<corner>``), the nodes of
bit 0 reach 1 mV of final in 38.9, 45.8 and 32.7 ns and those of bit 1 in
76.6, 88.7 and 64.6 ns at tt, slow and fast. Near vdd the code 0
capacitance moves by about 8 fF per volt of switch-node bias.

bias
----

en rises with a 100 ps edge through 1 kohm, with the cross_pair and
buffer cells as loads (decks ``bias_settle_<corner>``). Times are from the
edge to the last exit from a 1% band around the final value.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - nbias, final and 1% settling
     - 0.670 V, 6.5 ns
     - 0.741 V, 7.0 ns
     - 0.596 V, 6.1 ns
   * - nbuf
     - 0.462 V, 9.1 ns
     - 0.510 V, 9.7 ns
     - 0.416 V, 8.9 ns
   * - vbuf
     - 1.079 V, 1.9 ns
     - 0.961 V, 1.8 ns
     - 1.197 V, 2.1 ns
   * - Buffer gate node
     - 11.0 ns
     - 13.1 ns
     - 9.2 ns
   * - Cell supply current with the 50 uA reference
     - 144.6 uA
     - 134.5 uA
     - 155.1 uA

buffer
------

p and n carry a 2.4 GHz differential sine around vdd, the bias cell
supplies nbuf and vbuf, and each output drives a 30 fF cap_cmim (decks
``buffer_<corner>_<temp>_<amplitude>``). The swing is half the
peak-to-peak differential output, the gain is the fundamental out over the
input amplitude.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input
     - Swing
     - Gain
     - Input capacitance
     - Supply
   * - tt
     - 0.46 V
     - 543 mV
     - 1.25
     - 18.3 fF
     - 1.390 mA
   * - tt
     - 0.35 V
     - 464 mV
     - 1.37
     - 18.8 fF
     - 1.384 mA
   * - slow, -20 C
     - 0.35 V
     - 459 mV
     - 1.37
     - 18.7 fF
     - 1.098 mA
   * - slow, 85 C
     - 0.35 V
     - 439 mV
     - 1.29
     - 18.1 fF
     - 1.148 mA
   * - slow, -20 C
     - 0.46 V
     - 518 mV
     - 1.21
     - 18.0 fF
     - 1.108 mA
   * - slow, 85 C
     - 0.46 V
     - 513 mV
     - 1.18
     - 17.6 fF
     - 1.156 mA
   * - fast
     - 0.46 V
     - 514 mV
     - 1.18
     - 18.2 fF
     - 1.676 mA

The input capacitance is differential, as the tank sees it.

Disabled current and power
--------------------------

With en low and iref off, the supply current of each cell is taken from a
200 ns transient (decks ``idle_<corner>_<temp>_<iref>_<code>``).

.. list-table::
   :header-rows: 1

   * - Cell
     - fast, 85 C
     - Share
   * - cross_pair (through the center tap)
     - 220.9 nA
     - 0.4 uA
   * - buffer
     - 82.2 nA
     - 0.2 uA
   * - bias
     - 7.3 nA
     - 0.2 uA
   * - capacitor_bank, worst code
     - 6.6 nA
     - 0.6 uA

With iref still flowing and en low, nbias sits at 14 mV and the cross_pair
current rises to 308.5 nA at fast. Enabled with code 0 and the tank at
rest (decks ``power_<corner>``), the four cells draw 4.20 mA at tt, which
is 5.10 mW at 1.2 V with the reference counted from vdd.

Open points
-----------

- With the 260 um pair the pushing bench gave 7.0 MHz at the fast corner,
  beyond the 6 MHz limit, so the pair was cut to 180 um. CF was then set to
  0.88 pF on the schematic, and is drawn at about 1.05 pF (27.55 by 25.4 um)
  for the frequency plan of the extracted core.
- The gm per device is below the plan's 20 mS. The startup row holds the
  loop gain instead.
- The tail currents move with corner because M3 and MT are short and their
  Vds differs from that of the diodes: 2.50 mA at slow and 2.98 mA at fast
  for the core at the ratio of 55, 1.10 to 1.15 mA at slow and 1.68 mA at
  fast for the buffer. At the ratio of 44, with M3 still of 55 fingers of
  1 um, the model's block run gave 1.92 mA at slow and 2.38 mA at fast for
  the core. M3 now has MI's finger of 1.25 um, which gives 2.8% more at tt
  than the 1 um fingers with its drain at MI's voltage (``doc/layout.rst``,
  Matching); the block run was not repeated.
- The buffer loads are about 420 ohm instead of 400 ohm, for margin on the
  swing at slow.
- Bit 1 of the bank reaches 1 mV of final 88.7 ns after enable at slow,
  inside the 100 ns but with little room.
