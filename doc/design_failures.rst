Design failures
===============

Each failure met while the circuit was designed, with its cause and fix. All
runs were on the schematics.

Pushing at the fast corner
--------------------------

With a cross-coupled pair of 260 um (104 fingers) the pushing bench gave
7.0 MHz at the fast corner against the 6 MHz limit, while tt gave 0.3 MHz and
slow 3.3 MHz. The frequency fell as the tail current rose. The swing at the
fast corner reaches 0.66 V peak, so each device's drain falls well below its
gate at the peaks and the device enters triode, where its gate capacitance
grows. The varactors alone move the frequency the other way (about +3 MHz by
the center-tap code). The pair was cut to 180 um (72 fingers). In the same
bench this gave 1.9 MHz at fast and 3.2 MHz at slow, with a loop gain of at
least 2.76. The fixed capacitor of the bank grew from 0.79 to 0.88 pF to
restore the frequency plan.

Pair capacitance in the C-V bench
---------------------------------

The first cv bench powered the gate divider from the node that carries the AC
drive of p, so the tap capacitors (tens of pF) added their current to the
pair's and the 2.4 GHz pair capacitance read 0.41 pF instead of 0.23 pF. The
center-tap code then found no Cct within the settling limit. The divider now
has a supply source of its own.

Non-monotonic varactor C-V
--------------------------

At l = 0.5 um the sg13_lv_pmos C-V with source, drain and well tied has its
minimum at -0.03 to -0.24 V of gate over ct, so with every gate at or above
vss all four pairs sat on the falling side at low tune, and the combined
tuning curve fell by 2 to 5 fF between tune 0.1 and 0.25 V. The varactor is
now 0.16 um long, which moves the minimum to +0.10 to +0.31 V and flattens the
side beyond it, and the gate taps were lowered. See ``doc/center_tap.rst``.

Tap capacitor leakage
---------------------

Thin-oxide MOS capacitors large enough to hold the divider taps during
start-up leak 55 to 270 pA/um2 at fast, 85 C, about 0.7 uA in all, against a
0.2 uA budget, and on megohm taps every nA is about 2 mV. The tap capacitors
are sg13_hv_pmos instead.

Admittance sign in the AC benches
---------------------------------

The first startup bench drove its AC probe into ln, so v(lp, ln) was minus the
tank impedance and the tank resistance came out negative. The probe now drives
lp.

Band coverage on the extracted core
-----------------------------------

With the core drawn, the extraction gave about 220 fF of wiring on each tank
line against the 62 fF estimated. The first full run on the extracted core
(``signoff run signoff/theta_tank.toml``) then missed the coverage row at the
fast corner by 14.5 MHz at -20 C and 17.7 MHz at 85 C. Every code spans about
150 MHz, and at each corner the band sat against the lower edge of its best
code, so the low band edge fell outside it at fast. Because the whole frequency
plan sat high against the band, CF grew from 24.2 to 25.4 um (0.88 to
0.97 pF), and the coverage bench on the extracted core gave 18.2 to 29.7 MHz
of margin at the three corners at -20 and 85 C (``signoff sim
signoff/theta_tank.toml coverage``). A 24.7 um step first gave only 0.7 MHz at
fast, 85 C. At 25.4 um the TopMetal1 of the supply rail stood 1.3 um from the
top plate of C0P (TM1.b), so the rail's inner edge now follows C0P.

Frequency plan
--------------

With CF at 25.4 um square and the bit capacitors at 13.30 and 18.79 um, each
code spanned about 150 MHz of tune on the extracted core and the code step
was 53 to 71 MHz, so two neighbouring codes overlapped by little more than
the band. Where the band fell between two codes, the better code held it by
only a few MHz: 9.2 MHz at tt, -20 C and 8.1 MHz with ff transistors and wcs
passives at 85 C (small-signal, tail off). The MIM corners move the whole
plan, since CF, the bank and the varactors' coupling capacitors are all
cap_cmim: cap_wcs and cap_bcs (plus and minus 10%) move it by about 200 MHz
between the crossings ff with wcs passives and ss with bcs passives, against
about 100 MHz between the slow and fast corners, where transistors and
passives partly cancel.

The bank was resized so that the codes overlap more and together still reach
both crossings. The sizes came from small-signal resonances of the extracted
core (tail off, tune 0.1 and 1.1 V, every code) at the three corners at -20,
27 and 85 C and at the six crossings, each condition fitted with 1/f^2 linear
in the tank capacitance and the switches' off capacitance (about 70 and
130 fF), and searched for the largest smallest margin of the best code. A
first size (CF 27.75 by 25.4 um, C0 11.30 um, C1 16.25 um), chosen on the
small-signal margins, gave 12.3 and 12.7 MHz there but only 7.5 MHz with ff
transistors and wcs passives at 85 C and 8.1 MHz with ss transistors and bcs
passives at -20 C in the coverage transients: the settled frequency lies 4.8 MHz
below the small-signal resonance at tune 0.1 V in the first and 4.6 MHz above
it at tune 1.1 V in the second, and these two crossings bind the plan at
either end. The search was repeated with each condition's offset between
the transients and the small-signal resonances, which gave CF 27.55 by
25.4 um (about 1.05 pF, its height kept so that the bank keeps its height),
C0 11.55 um and C1 16.60 um. Bit 1 is a little over twice bit 0, so that the
slow, tt and fast corners sit near the middle of codes 0, 1 and 3.

The search's small-signal figures gave a code step of 37 to 50 MHz and a range of each code of
128 to 175 MHz. The coverage bench's estimates in the present ``signoff run
signoff/theta_tank.toml`` give code steps of 35 to 53 MHz.
The range is unchanged, so where the band falls midway between two codes the
better one holds it by at least 8.3 MHz on each side (small-signal, all
conditions), against about 3 MHz before. A range of the band, the step and
20 MHz at every condition needs more varactor, which raises the supply
pushing and the noise, and was not done.

The margins of the best code, the smaller of its two band edges:

.. list-table::
   :header-rows: 1

   * - Condition
     - Best code
     - Small-signal, tail off (MHz)
     - Coverage transient (MHz)
   * - tt, -20 C
     - 1
     - 24.6
     - 21.3
   * - tt, 85 C
     - 1
     - 17.8
     - 16.0
   * - slow, -20 C
     - 0
     - 30.7
     - 35.9
   * - slow, 85 C
     - 0
     - 33.3
     - 32.6
   * - fast, -20 C
     - 3
     - 31.2
     - 32.9
   * - fast, 85 C
     - 3
     - 28.6
     - 28.0
   * - ss, 1.32 V, -20 C, wcs
     - 0
     - 32.1
     - 35.4
   * - ff, 1.08 V, 85 C, bcs
     - 3
     - 29.4
     - 29.0 (code 3 alone)
   * - ss, 1.08 V, -20 C, bcs
     - 3
     - 15.4
     - 10.7
   * - ff, 1.32 V, 85 C, wcs
     - 0
     - 17.0
     - 12.4

The small-signal figures are from the extracted core at every code, the
transients from ``signoff sim signoff/theta_tank.toml coverage --corner NAME``
and ``signoff sim records/crossings.toml coverage --corner NAME --at temp=T
--samples 0``, which keep the better of the two codes that the bench runs.
slow_hot and fast_cold equal slow at 85 C and fast at -20 C. With ff
transistors at 1.08 V and 85 C the bench runs codes 2 and 1 only, so code 3
was simulated alone with the bench's deck.

With the new plan the slow corner runs in code 0, which has the least
capacitance, and supply_step rose there from 44.4 to 47.6 MHz/V (supply_settled
40.9 MHz/V); at tt they are 40.8 and 43.3 MHz/V. The loop gain at fast stays
2.26, and the device stress at fast with tune 0.1 V is 1.621 V (was 1.633 V).
The noise bench's estimate moved from -109.3, -111.6 and -109.5 to -111.2,
-104.4 and -111.2 dBc/Hz at tt, slow and fast, almost all of it through its
tuning-gain term (kvco_hz_per_v of 307 to 801 MHz/V, against the slope
over either half of the tune window in the small-signal runs of the enabled
core, 120 to 220 MHz/V), which the bench takes from AC
runs whose operating point has en still low.

Extraction of every finger
--------------------------

Magic extracts each finger of a generated device as a device of its own, 851
in the core. The enable transient of the whole circuit on that netlist ran for
more than ten minutes at one corner. ``layout/merge_fingers.py`` joins the
fingers of each device into one device with the summed width and junction
areas, checks that the areas add up, and keeps Magic's wiring capacitance,
which brought the same run to about two minutes.

Label lookup in the core script
-------------------------------

``findlabel`` in batch Magic searches from the current box, and the core
script's first pin lookup after placing a block found nothing until the box
was reset with ``box 0 0 0 0``. The block scripts and the core script also
share one Tcl interpreter, so a global of one script overwrote another's of the
same name. Each script's globals now carry its block's name.

Active pair capacitance in the model
------------------------------------

The first model added to the cross-coupled pair the difference between its
small-signal differential capacitance with the tail on and with it off, 29 fF
at tt from an AC run of the cross_pair schematic at zero differential voltage.
The model then ran 0.97% low against the extracted core at tt (2.4551 against
2.4792 GHz), at the edge of the 1% row. At the operating swing the pair's
large-signal capacitance is close to its off value (the crosscap bench at tt
gives 199 fF at 0.6 V peak, against 205 fF with the tail off in the model's
block run), so the small-signal difference counted a capacitance that the
swing removes. The cross-coupled pair of the model is now the tanh conductance
alone, and its off capacitance stays in the fixed capacitance. In the same run
the model read 2.4728 GHz, 0.26% low. The model's pair now carries the
large-signal capacitance that the swing adds to or removes from the off value,
as a charge fitted to transients of the pair against amplitude
(``doc/model.rst``, Active pair capacitance).

Supply pushing through the divider taps
---------------------------------------

The tap capacitors of gate_divider sat between each tap and vdd
(sg13_hv_pmos in inversion with source, drain and well on vdd), so every tap,
and with it every varactor gate, followed a fast supply step in full while
the center taps stayed at the tune voltage. On the extracted core the supply
bench gave 182 to 239 MHz/V for a 20 mV step during the burst, against the
50 MHz/V of its stretch row, and the taps then took about 80 us to return to
their share of the step. The tap capacitors now sit between each tap and vss:
an sg13_hv_pmos with its gate on the tap and source, drain and well on vss,
in depletion at the taps' 0.04 to 0.32 V, and a cap_cmim of 72 um square to
be drawn over it, 16.4 to 18.3 pF per tap. The same bench then gives 29 to
46 MHz/V just after the step and an unchanged 33 to 37 MHz/V once the taps
have settled (``doc/supply.rst``).

Gate-bulk stress of the cross-coupled pair
------------------------------------------

With the tail mirror at a ratio of 55 (MI 1 um against the 55 fingers of
M3) the stress bench on the extracted core gave 1.718 V gate-bulk on the
cross-coupled pair at fast, code 0, -20 C and tune 0.1 V, against the 1.65 V
rating (``signoff sim signoff/theta_tank.toml stress --corner fast --at
temp=-20,85 --at vtune=0.1 --at code_forced=-1,0``). The gates are the tank
nodes, which swing 0.40 V above vdd over a bulk at vss, and at fast the
pair switches its whole tail current, so that excess scales with the tail.
MI and MN2 were widened to 1.25 um (ratio 44, 2.2 mA), which gave 1.642 V at
the same setting and met every other row (``doc/stress.rst``). A 1.2 um step
first gave 1.656 V.

Tank line mode at 58 GHz
------------------------

The first floorplan with the tank lines put the coil's leads at the bank's
landing band, the largest capacitance, and the cross pair at the bottom of
the stack, 43 um further down the strips. Behind the segment network the
enable transient (``signoff sim signoff/theta_tank.toml line_modes``)
oscillated at 58 GHz at every corner: at tt the 2.45 GHz carrier never
started, and at slow and fast a 58 GHz line stood 6 to 11 dB above it at the
pair's tap. The segment between the leads and the pair (24.9 pH a side)
resonated with the pair's own 172 fF, where the quasi-static device model
still gives the pair gain. With the pair on the kit's RF model (rfmode=1)
the same run started at 2.45 GHz with no line above -88 dBc off the
carrier's harmonics, so gate resistance and non-quasi-static charge damp the
mode, but the signed-off rows use the quasi-static model and the lumped
element cannot show it. The bank and the cross pair were swapped, so the
pair now sits at the leads and the bank 34 um below them. The same run then
gives -73 to -82 dBc off the harmonics at the three corners, and the lines
cost 0.33% of the resonance against 0.19% before.

Noise in the first growth window
--------------------------------

With the cross pair at the coil's leads, the main job (``make enable``) on a
fresh clone stopped in the enable post: in the 2 ns window just after
enable, where the tank still held only the bench's noise current (0.09 mV
rms), the rising crossings came every 19 ps, and the post took that window
for a tone too finely sampled to measure. Such a window has no tone yet. A
growth window whose crossings come more often than 10 GHz now counts as one
without a frequency, as a silent window does, so settle_time counts it as
unsettled. A window that must hold the tone (the final and settle windows)
still stops the post.

Tuning gain in the noise bench
------------------------------

The noise bench took its tuning gain from two operating points after its
transient, with en at its time-zero value, low, and the reference on. The
resonances it found lay 0.3 GHz above the tank's (2.74 and 2.77 GHz at
fast, code 3, against 2.41 GHz), so the FM term of the phase-noise estimate
used 357 to 415 MHz/V. The bench now holds en high for its operating points
and takes the tuning gain with the pair off, as it takes the loaded tank. At
tt, code 1, mid tune the gain is then 322 MHz/V between resonances on either
side of the tank's own, and the estimate is -111.2 dBc/Hz (``signoff sim
signoff/theta_tank.toml noise --corner tt``).

ngspice notes inside the model's figures
----------------------------------------

The first ``make sweeps`` after the refit stopped at tt, -20 C with "not
every coarse code and tune was measured". ngspice's stdout and stderr shared
one log, and a note on stderr landed in the middle of an echoed line
("c 2.2202Note: ..."), so that figure was unreadable. The model bench now
writes each deck's stderr to a file of its own, reads its figures from
stdout alone and still looks for errors in both.

Tail mirror units of two widths
-------------------------------

MI in bias was widened to one finger of 1.25 um for the ratio of 44, while
M3 kept its 55 fingers of 1 um, so the two devices' fingers differed in
width and the narrow-width effect set the ratio. With 50 uA into MI and M3's
drain at MI's voltage, the kit's models gave 2.140, 2.122 and 2.158 mA at
tt, ss and ff where 2.2 mA was meant. M3 is now 44 fingers of 1.25 um, MI's
finger, which gives 2.200 mA at all three (``doc/layout.rst``, Matching).

Tail current through the substrate-tie rings
--------------------------------------------

The drawn core first returned the 2.2 mA of the tail through the middle ring
of the cross pair, 0.28 um of Metal1 with no Via1, down the tail ring's
sides and through the bank's two 0.8 um Metal2 rails to one vss port at the
bottom left corner. ``make return`` on that layout gives 7.75 ohm from M3's
sources to the port, 17.1 mV at 2.2 mA, and 1.09 to 1.11 mA in the ring's
0.28 um of Metal1, three times the 0.36 mA of the SG13G2 Process
Specification, section 2.15. No row saw it, because the extraction holds
capacitance only. The sources now feed a Metal2 strap and a Metal4 plane,
and a band of Metal2 to Metal5 carries the current to vss ports on both
side edges, which gives 0.340 ohm and at most 0.108 mA in the ring
(``doc/layout.rst``, Tail current return).

pSD of the middle ring at the wider tail fingers
------------------------------------------------

With M3's fingers at 1.25 um the tail row's diffusion came within 0.25 um of
the middle substrate-tie ring, and the kit's deck gave 48 errors of pSD.j
(pSD 0.30 um from an NFET gate) and of Gat.d (GatPoly 0.07 um from Activ).
The middle ring, shared by the tail ring and the quad ring, now has 0.30 um
of diffusion in place of 0.36 um and sits 0.02 um higher, and the tail row
0.05 um lower, which keeps the ring's pSD 0.3 um from the gates of both rows.

Pushing at the low supply
-------------------------

The pushing bench first stepped the reference from 30 to 50 uA and took that
for the tail step. At 30 uA the tail reads 60.2 to 63.0% of its 50 uA value,
so the bench's step was up to 8% short. With the tail itself stepped from 60%
to 100% (``benches/pushing.sp``), the step at 1.08 V was 6.96 MHz at tt and
85 C, 6.57 MHz at ff, 85 C and 6.19 MHz at ff, -20 C, against 6 MHz
(``signoff sim signoff/theta_tank.toml pushing --corner tt,fast --at
vdd=1.08 --at temp=-20,85 --samples 0``).

The divider's taps were fractions of vdd, so at 1.08 V they sat 10% lower
against the fixed tune voltage and the varactor pairs moved deeper into
inversion, where their conversion adds to the cross-coupled pair's loss of
capacitance with swing. In a copy of the earlier bench's deck at tt, 1.08 V,
85 C, code 1, a divider fed from its own 1.2 V source took the step from 6.52
to 5.60 MHz, the bank's and the buffer's supply at 1.2 V moved it by 0.04 MHz
at most, and 1.5 pF more on each center tap took it only to 6.17 MHz. The
best taps move with the PMOS threshold, higher when hot and lower when cold
or slow.

The attempts, each in the pushing bench at tt, ss (wcs) and ff (bcs), 1.08 and
1.32 V, -20 and 85 C (``signoff sim signoff/theta_tank.toml pushing --corner
tt,slow,fast --at vdd=1.08,1.32 --at temp=-20,85 --samples 0``):

.. list-table::
   :header-rows: 1

   * - Divider
     - Worst step
     - Result
   * - rhigh string, taps 0.04, 0.16 and 0.24 of vdd
     - 6.96 MHz (tt, 1.08 V, 85 C), from the run above at 1.08 V alone
     - missed
   * - rhigh string, taps 0.05, 0.20 and 0.30 of vdd
     - 6.72 MHz (ss, 1.32 V, -20 C), 6.07 MHz at 1.08 V
     - missed, every hot crossing within 5.11 MHz
   * - rppd below the taps and rhigh above, taps 0.041 to 0.050, 0.165 to
       0.199 and 0.247 to 0.298 of vdd from -20 to 85 C at tt
     - 5.22 MHz (ss, 1.08 V, -20 C)
     - met

The taps now rise with temperature, because rhigh falls (-2300 ppm/K) and
rppd rises (+170 ppm/K). The passives' corners shift them the same way as the
threshold, lower at wcs and higher at bcs. With the passives crossed against
the transistors the taps move against the threshold, and ff transistors with
wcs passives at 1.08 V and 85 C still read 6.07 MHz (``doc/crossings.rst``).
