Core layout
===========

The core (four varactor_pair, capacitor_bank and cross_pair) is drawn as one
cell by Magic Tcl scripts in ``layout/``, one script per block, and
``layout/core.tcl`` stacks the blocks and wires the core. ``make layout`` runs
them in batch Magic with the kit's rc file and device generators, writes
``build/layout/core.gds`` and adds the EXTBlock layer that Magic leaves out
around rppd (``layout/mark_resistors.py``). ``make extract`` takes Magic's
capacitance-only extraction from ``signoff extract`` and merges the parallel
fingers of each device into one (``layout/merge_fingers.py``), because a
transient of the core with every finger as a separate device (851 fingers
then, 844 now) ran past ten minutes, against about two minutes merged.
signoff checks that this netlist matches the schematic and holds Magic's
capacitance, and simulates it in every row. Its note "decks with kit devices
that are in no layout: core (24)" comes from the merged devices, which no
layout holds as drawn. The merged netlist has 25 devices, two of which hold
the dummies of the quad rows and of the tail row, all terminals on vss.

.. image:: core_layout.png

``doc/core_layout.png`` is written by ``layout/plot_layout.py`` from the GDS
of ``make layout``.

Floorplan
---------

The core is 130 um wide and 190.5 um tall (24765 um2). Every block spans the
full width and is a mirror image about the vertical axis between p and n,
where the schematic is symmetric. From the top:

.. list-table::
   :header-rows: 1

   * - Block
     - Height (um)
     - Contents
   * - xpair0 to xpair3
     - 4 x 28.5
     - Varactors under the coupling capacitors on each side, R_ct, Cct and the
       gate resistors on the axis
   * - xcross
     - 13.5
     - The cross-coupled pair as a common-centroid quad, the tail row below
       it, and the return band of the tail current to both side edges
   * - xbank
     - 63.0
     - C0P C1P CF C1N C0N in one row, the switches MS1 and MS0 on the axis
       below them, the enable logic at the bottom

The tank lines p and n are 5 um wide TopMetal2 strips at x = -60 and +60 um
that run over the whole height. The core's ports p and n, where the coil's
leads meet the strips from the sides, lie on the strips at the cross pair's
landing band (y = 72.3 to 75.5 um), so the pair takes its current straight
from the coil. The bank lands 34 um below the ports, and the varactor pairs
above them. Every block joins its devices to the strips through via stacks.
A Metal2 vss strip runs along the top and bottom edge of every block and is
shared by abutted blocks, and each block ties its substrate rings to it.
Every NMOS group has its own ptap ring, which keeps each N+ area well within
the 20 um of LU.b. The core's vss port lies on both side edges at the height
of the tail row (Metal4, x = -65 to -64 and 64 to 65 um, y = 63.0 to
67.9 um), where the tail current's return band meets the edges (Tail current
return below). The level above the core joins vss there, on both sides.

The tune line and the four gate taps run down the axis of the varactor stack
as vertical Metal4 tracks (tune at x = 0, g0 to g3 at -6, -3, +3 and +6 um),
and a Via3 joins each track to its pair's Metal3 pin. The coarse pins b0, b1
and en enter the bank at the left edge, and vdd at the right edge. nbias
enters at the right edge and runs on Metal3 along the boundary between the
bank and the cross pair to the tail's pin on the axis.

Matching
--------

- Each varactor pair is mirrored about its center tap. Each varactor is two
  groups of 32 fingers in one n-well on ct, under its two coupling
  capacitors.
- The cross-coupled pair is split into halves of 36 fingers placed A B over
  B A, so both devices share one centroid on the axis. Each row ends in a
  dummy of two fingers on vss. The gates are cross-coupled with Metal3 risers
  on both halves, and the two tank connections cross on the axis, p on
  Metal5 and n on Metal4.
- The tail device M3 is 44 fingers of 1.25 um at L = 0.18 um, each finger
  the size of the one finger of its mirror input MI in the bias cell, so the
  narrow-width effect is common to both and the ratio is the finger count.
  With 50 uA into MI and M3's drain at MI's voltage, the kit's models give
  2.200 mA at tt, ss and ff, where the 55 fingers of 1 um of the first layout
  gave 2.140, 2.122 and 2.158 mA (plain ngspice operating points of the two
  devices at 27 C, not kept in the project). The tail row ends in a dummy of
  two fingers on vss at each end, two gate pitches from the last gate, as the
  quad rows do. signoff's LVS drops dummies whose terminals all sit on one
  net, so they have no device in the schematic. MI stays in bias, so M3 and
  MI share their finger but not their place, and a gradient between the two
  cells is not matched.
- The bank capacitors and their bottom-plate bands are mirrored. Each
  switch has an odd finger count, so it is point-symmetric about its centre
  rather than mirrored, and the riser to its right-hand node is 6.4 um longer
  than the left one. The fixed capacitor sits on the axis with its top plate
  on p, so n carries its bottom plate's 4.7 fF more to vss.

Wiring capacitance
------------------

From Magic's extraction of the drawn core (``make extract``, printed by
``layout/wiring.py``), the total capacitance of the wiring on each net, to
vss and to other nets:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance (fF)
   * - p
     - 222.5
   * - n
     - 229.5
   * - xpair0_ct to xpair3_ct
     - 126.4 to 127.0
   * - xcross_tail
     - 115.7

About 53 fF of each center tap is its coupling to the gate nodes along the
varactor fingers, and p and n each carry 13.5 fF per pair of coupling to the
coupling capacitors' top plates, in parallel with them. The schematic had
estimated 80 fF on each center tap and 62 fF on each tank line (12 fF in each
pair, 8 fF in the bank and 6 fF in the cross-coupled pair).

The tail row as now drawn, with its return (below), raised the wiring of p
by 4.2 fF and of n by 5.5 fF (5.4 and 6.7 fF more to vss, less to the tail
node), where the pair's bottom TopMetal1 band, its stacks and the bottom
row's drain straps lie near the Metal4 plane and the source strap, and that
of the tail node by 13.9 fF, whose drain strap lies under the source strap.
The source strap keeps 0.45 um from the drain straps of the bottom row for
that reason.

Tail current return
-------------------

The 2.2 mA of the tail leaves M3's 22 source columns through three Via1 cuts
each, two on the column and one where it meets the middle ring, into a
Metal2 source strap of 1.26 um that spans the cell above the tail row. Ten
Metal3 islands between the tail risers join the strap to a Metal4 plane of
4.9 um across the whole width. Beyond the tail ring a band of Metal2 to
Metal5, 3.5 to 6.6 um wide on each layer with via arrays between the layers,
carries each half of the current 49 um out to the vss port at its edge. M3's
drain strap lies under the source strap, and the tail risers land on it.
The ptap rings keep their Metal1, and rows of Via1 join the middle ring and
the tail ring's sides to the band.

``make return`` measures the paths on the drawn GDS. ``layout/net_shapes.py``
takes the metal, via and contact shapes of vss, of the tail node and of vdd
with KLayout, and ``theta_tank/current_paths.py`` solves each metal layer as
a resistive sheet on a rectilinear grid with cells of at most 0.5 um, with
one resistor per via cut. The current enters vss at M3's source contacts, an
equal share per contact, and leaves at the vss ports, which are held at 0 V.
On the tail node it enters at the pair's source contacts and leaves at M3's
drain contacts. The return resistance is the current-weighted mean drop at
the sources over the current. Sheet and via resistances are the typical and
maximum values of the SG13G2 Process Specification (Rev. 1.2), section 2.13
(Resistances, Line Width Deltas, Temperature Coefficients) and section 2.14
(Contact & Via Resistances). The limits are its maximum current densities
for 11 years at 105 C, section 2.15 (Maximum Current Densities): 1 mA/um of
Metal1 wider than 0.36 um and 0.36 mA in a narrower line, 2 mA/um of Metal2
to Metal5 wider than 0.3 um and 0.6 mA in a narrower line, 0.3 mA a contact
and 0.4 mA a Via1 to Via4 cut. The target prints every line that crosses its
cut lines and fails when a figure is over its limit or the return is above
1 ohm. The figures below are from ``make return`` on this revision (drawn
layout).

.. list-table::
   :header-rows: 1

   * - Path
     - Figure at 2.2 mA
     - Limit
   * - Return from M3's sources to the vss ports
     - 0.340 ohm (0.529 ohm at the maximum sheet and via resistance)
     - 1 ohm, the aim
   * - Drop at M3's sources
     - 0.75 mV mean, 0.82 mV at the worst contact
     -
   * - M3's source contacts, 66
     - 0.033 mA each
     - 0.3 mA
   * - Via1 to Via4 of the return
     - at most 0.025 mA a cut
     - 0.4 mA
   * - Source strap, Metal2 1.26 um, at x = -6.4 and 6.4 um
     - 0.24 mA, 0.19 mA/um
     - 2 mA/um
   * - Metal4 plane, 4.9 um, at x = -6.4 and 6.4 um
     - 0.30 mA, 0.06 mA/um
     - 2 mA/um
   * - Band at its inner end, x = -16.6 and 16.6 um
     - 0.43, 0.07, 0.49 and 0.06 mA on Metal2 to Metal5, at most 0.10 mA/um
     - 2 mA/um
   * - Middle ring, Metal1 0.28 um, beyond the tail row
     - 0.108 mA
     - 0.36 mA
   * - Tail ring side, Metal1 0.28 um
     - 0.026 mA
     - 0.36 mA
   * - Bottom ring, Metal1 0.28 um
     - 0.015 mA
     - 0.36 mA
   * - Bank's vss rails, Metal2 0.8 um
     - below 0.1 uA
     - 1.6 mA
   * - Bank's vdd rail, Metal3 1.0 um
     - the bank logic's leakage
     - 2 mA
   * - Tail risers, 11 of Metal3 0.5 um
     - 0.19 to 0.21 mA each, at most 0.42 mA/um
     - 1 mA
   * - Foot of each tail riser, one Via2 cut
     - at most 0.21 mA
     - 0.4 mA
   * - M3's drain Via1 cuts, 23
     - at most 0.096 mA
     - 0.4 mA
   * - Tail node from the pair's sources to M3's drains
     - 1.59 ohm, 3.5 mV (3.41 ohm at the maximum)
     -

The largest local density of vss on any layer is 0.80 mA/um, in Metal1 where
a source column meets the middle ring. The two halves carry 1.100 mA each.
The bank's rails join the pair's strips at both ends and carry no tail
current, and vdd feeds only the bank's static logic.

As first drawn, the tail current left M3's sources through the middle ring,
0.28 um of Metal1 with no Via1, down the tail ring's sides to the bottom vss
strip and through the bank's two 0.8 um Metal2 rails to the one vss port at
the bottom left corner. The same script on that layout gives 7.75 ohm (17.1
mV at 2.2 mA), 1.09 to 1.11 mA in the middle ring and in each side of the
tail ring, three times the 0.36 mA of the rule, and 1.32 mA in the bank's
left rail, 83% of its limit (``doc/design_failures.rst``). The extraction
holds capacitance only, so no row sees either return's resistance.

With the tail at its full 2.2 mA the rows move as below, each from the run
named, on the extracted core and bias with gate_divider and buffer as
schematics. The startup figures before come from the same run on the layout
before the change, the swing before from the enable run in Bias cell below,
and the others from the README's run.

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - Now
     - Run
   * - startup, loop gain at tt, slow and fast
     - 2.288, 2.380, 2.203
     - 2.328, 2.444, 2.225
     - ``signoff sim signoff/theta_tank.toml startup --corner tt,slow,fast``
   * - power at tt, mid tune
     - 4.49 mW
     - 4.56 mW
     - ``signoff sim signoff/theta_tank.toml enable --corner tt --at vtune=0.6``
   * - swing at tt, mid tune, -20 and 85 C
     - 533.5 to 555.9 mV
     - 540.7 to 563.1 mV
     - the same
   * - function_typ at tt, mid tune
     - 0.028 MHz
     - 0.025 MHz
     - the same
   * - device_stress at fast, code 0, -20 C, tune 0.1 V
     - 1.620 V
     - 1.628 V
     - ``signoff sim signoff/theta_tank.toml stress --corner fast --at temp=-20 --at vtune=0.1 --at code_forced=0``
   * - core_settle, the core alone
     - 0.032 MHz
     - 0.031 MHz
     - ``signoff run signoff/core.toml``, SIGNOFF PASS


Tank lines
----------

The strips p and n carry the tank current between the coil's leads and the
blocks, and Magic's extraction gives their capacitance only.
``layout/tank_lines.tcl`` writes their drawn geometry (the two strips, the
landing band of every block on them and the port band) from the coordinates
of the layout scripts to ``build/layout/tank_lines.txt``, and
``theta_tank/lines.py`` (``make lines``) turns it into a partial inductance
and resistance. A missing or garbled geometry file stops the build.

Each strip is cut into segments between the port and the taps, with the ends
at the band centres. The strip beyond the last tap at either end carries no
current and is left out. Each segment is a bar of rectangular cross section
with a uniform current, so its partial self inductance and the mutual
inductance of every pair of segments, on one strip and across the two, come
from the exact formula for two parallel rectangular bars in C. Hoer and C.
Love, "Exact Inductance Equations for Rectangular Conductors With
Applications to More Complicated Geometries" (J. Res. NBS 69C, 1965), section
on parallel bars, with a bar's self inductance as the formula for the bar with
itself. The tests hold it against the straight bar and the parallel bars of
F. W. Grover, "Inductance Calculations: Working Formulas and Tables", whose
figures are worked by hand in ``tests/test_lines.py``.

TopMetal2 is 3.0 um thick with 0.011 ohm per square, from the CONDUCTOR
TopMetal2 entry of the kit's interconnect technology file for the typical
corner (``libs.tech/parasitics/itf/sg13g2_typ.itf``), and the kit's layer
cross-section for EM simulation gives the same thickness in its TopMetal2
section (``libs.tech/klayout/tech/xsect/sg13g2_for_EM.xs``). The resistivity is then
3.3e-8 ohm m and the skin depth at 2.4 GHz 1.87 um, about 0.6 of the
thickness. The resistance is computed at 2.4 GHz with the current density
falling as exp(-s/delta) from the nearest surface, which gives 1.35 times the
DC value. The inductance is the uniform-current value, slightly high, because
the skin effect removes part of the internal inductance. For a round wire
that part would be 1.53 pH of the differential inductance below. The
proximity effect of the other strip, 120 um away, is neglected.

The segments form ``build/lines/network.spice``, every block on its own tap.
signoff accepts only kit devices, resistors and capacitors in the project's
extraction of the core, so the inductance cannot sit inside
``build/extracted/core_merged.spice``. The network is instead reduced to a
lumped element, ``build/lines/lines.spice``, one series L and R a side with
a coupling K, between the coil's terminals (lp, ln) and the core's ports (p,
n) in ``spice/theta_tank.spice``, so every whole-circuit bench and the
model's reference simulate it. The block currents are taken in proportion to
the blocks' differential capacitance (``layout/line_weights.toml``), each
segment carries the sum of the block currents beyond it, and L, R and K give
the segments' differential inductance, differential resistance and
common-mode inductance. The weights are the blocks' capacitances from the
lines bench at tt, code 1, mid tune (``make record``), and the file says
so. ``signoff/pending`` keeps the row
tank_lines_extracted for the inductance that the extraction cannot hold.

.. list-table::
   :header-rows: 1

   * - Figure (``make lines``)
     - Value
   * - L a side
     - 6.884 pH
   * - R a side at 2.4 GHz (at DC)
     - 45.5 mohm (33.7 mohm)
   * - K
     - 0.0070
   * - Differential L
     - 13.67 pH
   * - Differential R at 2.4 GHz
     - 90.9 mohm

The lines bench (``benches/lines.sp``) compares, at every corner and code at
mid tune, the extracted core joined at the coil's leads, behind the lumped
element and behind the segment network with every block on its own tap.
``theta_tank/blocks.py`` splits the merged extraction by block for the
network and shares the wiring capacitance of p and n among the blocks by
height, and the bench checks that the split core gives the joined one's
resonance and loss. ``make record`` writes the tables below from its runs at
tt, slow and fast (extracted core) and from the same bench with
``--schematic``.

.. include:: layout_lines_table.rst

With the lines the small-signal resonance falls by 0.33% and the tank Q by
3.4% at tt, code 1, mid tune, within the aims of 0.5% and 5%, and the loop
gain by 0.06. The lumped element stays within 0.04% in resonance and 0.31%
in Q of the network at every corner and code.

The blocks' horizontal feeds from the strips to their devices (the bank's
Metal5 and TopMetal1 landing band, the cross pair's TopMetal1 bands, the
pairs' landing bars) are not in the line model. Their capacitance is in the
extraction, their inductance and resistance are in no row.

p and n are not drawn as a close pair. Every block is a mirror image about
the axis and spans the 120 um between the strips, so the strips run 120 um
apart and couple little (K of 0.0070). With the coil's leads at the cross
pair the lines cost 0.33% of the resonance, within the aim, so the strips
stay where the blocks' symmetry puts them.

Modes of the lines
------------------

Each strip segment resonates with the capacitance of the block at its end,
and a block with gain at that frequency can oscillate there.
``benches/line_modes.sp`` (``make line-modes``) runs the enable transient
behind the segment network with the trapezoidal rule at a 1 ps step and
looks for the strongest line above 10 GHz that is no harmonic of the
carrier, at the taps of xpair0 and of the cross pair, with the pair as
extracted and once more on the kit's RF model (rfmode=1, with gate
resistance and non-quasi-static charge), a diagnostic of the record alone.
The table is from ``signoff sim signoff/theta_tank.toml line_modes --corner
tt,slow,fast --at rf_cross=0,1`` on the extracted core, mid tune, in the
code that the bench picks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Carrier (mV)
     - Strongest line off the harmonics
     - Same, pair on the RF model
   * - tt
     - 423
     - -82.0 dBc at 58.2 GHz
     - -94.7 dBc at 61.8 GHz
   * - slow
     - 354
     - -73.0 dBc at 59.4 GHz
     - -94.3 dBc at 61.8 GHz
   * - fast
     - 485
     - -81.8 dBc at 57.9 GHz
     - -95.0 dBc at 61.8 GHz

With the coil's leads at the bank, as first drawn, the cross pair sat at
the end of a 43 um segment (24.9 pH a side) and the same run oscillated at
58 GHz (``doc/design_failures.rst``). The enable bench of the whole circuit
prints the same figure (off_carrier_dbc) with the lumped element, which
holds no mode of the segments.

Extracted core against its schematic
------------------------------------

At tt, code 1, the extracted core resonates 46 MHz above the core's
schematic at mid tune and its range over the tune window is 152 MHz against
196 MHz. ``theta_tank/range_record.py`` (``make range-record``) splits the
difference into causes. It builds cores from the merged extraction: its
devices with the schematic's parameters and no wiring (the bare core, which
gives the schematic's figures to 0.02 MHz), and the bare core with one class
of wiring capacitance or one device parameter of the extraction taken over.
A cause's share is the mean of what it adds to the bare core and what its
removal takes from the extracted core. Each case is the startup bench's
small-signal resonance with the tail on, in plain ngspice with signoff's
corner header and the tank lines, in the code that the startup bench picks
(1 at tt, 3 at fast). The plain decks are first checked against ``signoff
sim`` of the startup bench, which they match to 0.1 MHz.

.. include:: layout_range_table.rst

Two causes of opposite sign make the difference. The extraction writes every
device with pre_layout=0, and the schematic keeps the kit's default of 1,
with which the kit's model lengthens the gate overlap (lov) and the length
offset of the charge model (dlq), so each device carries more capacitance. For the
varactors that raises the resonance by 116 MHz, and for the cross-coupled
pair by 37 MHz. Against it, the drawn wiring adds about 110 MHz of
capacitance, of which the center taps' coupling to the gate nodes along the
varactor fingers (53 fF a tap) and the wiring of p and n are the largest
parts. The range falls because both of the largest terms act on the
varactors. The gate-to-center-tap coupling lies across each varactor and
removes 17.5 MHz of range by itself, and the smaller overlap of pre_layout=0
removes 17 MHz.

The junction areas of the extracted devices equal the kit's defaults for the
generated devices, so they move nothing. With every finger a device of its
own (Magic's unmerged netlist) the core sits 97 MHz lower, because the
kit's outer fringe capacitance is divided by the finger count ng
(cfrw = 2e-16/ng in the sg13_lv model parameters), so 64 one-finger
varactors carry 64 times the fringe of one 64-finger device. The merged
netlist describes each device as the kit's generator draws it.

Nothing in the circuit changed for this record. The drawn core's frequency
plan is set on the extracted core (CF of 27.55 by 25.4 um, C0 of 11.55 um and
C1 of 16.60 um, Frequency plan in ``doc/design_failures.rst``): the range stays
as drawn, and the code step was cut to 35 to 53 MHz (the coverage bench's estimates
at every corner) so that neighbouring codes overlap further.

Bias cell
---------

bias is drawn as a cell of its own by ``layout/bias.tcl`` (``make layout``
writes ``build/layout/bias.gds``, with EXTBlock added to its two rppd), and
extracted and merged like the core (``make extract``, config
``layout/extract_bias.toml``, to ``build/extracted/bias_merged.spice``). The
reference diode MI stays in bias, so both LVS runs keep their device counts
(P13). The cell is 49.86 um wide and 19.75 um tall (985 um2, signoff figure
bias.area_um2). Every device has the kit generator's own guard ring, and the
sizes are those of ``xschem/bias.sch``. From the bottom:

.. list-table::
   :header-rows: 1

   * - Row
     - y (um)
     - Contents
   * - Resistors
     - 0.3 to 2.8
     - R1 and RV turned on their side, both heads up, rings tied to the vss
       strip on the left edge
   * - Gate channel
     - 3.4 to 7.6
     - Metal3 tracks vt, vbuf, iref, nbias, nbuf, enb, en and pg, fed by
       Metal2 drops from the lower gate contacts and the resistor heads
   * - Devices
     - 8.3 to 14.4
     - MNI, MD1, MD2, MD3, MI, MN2 and MNB, then MP1, MP2, MPS and MPI, with
       the ring tops on one line under a Metal1 vss rail (NMOS) and vdd rail
       (PMOS)
   * - Drain channel
     - 15.0 to 19.8
     - Metal4 tracks vss, iref, pg, nbuf, nbias, vbuf, enb, vt and vdd, fed
       by Metal3 columns from every drain and source

Seven Metal2 risers at the left edge, beside the vss strip, join the nets
that both channels carry. The ports sit on the cell edge: en (Metal3) and
iref (Metal4) on the left, nbias, nbuf and vbuf (Metal4) and vdd (Metal1) on
the right, and vss on the Metal1 strip along the left edge.

Matching. MI and MN2 are neighbours with the same orientation, size and
ring, and so are MP1 and MP2, each of eight fingers with the sources on the
same columns. The mirror pairs see the same gate-contact and column layout,
and no other device sits between the two devices of a pair.

``signoff run signoff/bias.toml`` passes drc, lvs, pex and spec. The
cparasitic wire loads (2 to 4 fF a net) are gone from the schematic, as the
extraction now gives them. The extracted wiring capacitance per net, to vss
and to other nets, is 13.5 fF on iref, 27.9 fF on nbias, 31.3 fF on nbuf,
35.5 fF on vbuf, 31.9 fF on pg, 34.6 fF on enb, 14.5 fF on en and 21.2 fF on
vt, of which 3 to 5 fF goes to vss and the rest to other nets (vdd among
them) along the tracks of the two channels. The row reference_voltage
reads v(iref) with 50 uA into MI and en high (``benches/bias.sp``): 636 mV at
tt, 708 mV at slow and 561 mV at fast, equal on the schematic and on the
extracted layout to 0.1 mV (``signoff sim signoff/bias.toml bias --corner
tt,slow,fast``, with and without ``--schematic``). The limits of 530 to 740 mV
keep 30 mV either side of the schematic's corner extremes. The whole-circuit
configuration ``signoff/theta_tank.toml`` simulates the extracted bias in
every row. With it, ``signoff sim signoff/theta_tank.toml enable --corner tt
--at vtune=0.6`` (extracted core and bias, gate_divider and buffer from their
schematics) keeps function_typ at 0.028 MHz, swing at 533.5 to 555.9 mV and
power at 4.49 mW, and ``signoff sim signoff/theta_tank.toml idle --corner fast
--at iref=0`` keeps idle_current at 0.495 uA and quiet at 0.056 mV. The other
benches and corners were not rerun.
