=========================================
RAPTIL primitives on SKY130, datasheet
=========================================

The Release 1 primitives are drawn by klayout.db generators from one TOML size
table each, and every size is its own cell in ``signoff/sky130_primitives.toml``.
Each cell is held to the kit's KLayout deck and Magic's full rules, to LVS in
Netgen against a schematic netlisted from xschem, and to the rows of
``signoff/sky130_primitives.limits.toml`` on its extracted netlist.

1. MIM capacitor tile
=====================

1.1 Design
----------

The tile is an array of ``sky130_fd_pr__cap_mim_m3_1`` units surrounded by one
ring of dummy units. Each unit's bottom plate is its own metal-3 island, and a
metal-2 wire leaves it from a tab on its lower edge toward the switch row. The
wires run under the plates of the same column, so the bottom plates screen them
from the top plate. The top plate is reached through via 3 on a metal-4 strap
that lies wholly over its own bottom plate.

The straps are joined by a metal-4 ladder. A rail runs in every row gap of the
active array and one rail runs down every active column, so each active unit
sees the same top-plate metal on all four sides and the column gaps between
active units stay empty. An earlier form with row bridges and a trunk between
the middle columns coupled the trunk to the inner columns' plates and gave a
unit spread of 1.16 % at tt on the 1.5 um tile. The ladder brought that to
0.44 %.

The trunk leaves the array between the two middle dummies of the top row. Past
the dummy ring it is flanked by grounded metal-4 lines 1 um away, and with
``shield = true`` a grounded metal-5 patch covers the trunk and both flanks
where a foreign wire would cross. Between the two top dummies the trunk passes
their straps at 0.54 um, closer than the flank gap, because the dummy pitch is
the unit pitch. That coupling goes to AVSS and counts in the top-plate parasitic. The dummies have both plates on AVSS through
a via 3 in their tab, and their straps are joined into a ring that also carries
the flanks.

The unit pitch follows from the rules. Separate bottom plates are 1.2 um apart
(capm.2b), and Magic holds metal 3 of another plate 1.34 um from a capm, which
sets the vertical pitch together with the 0.465 um tab.

The tile's ports are listed below.

.. list-table:: MIM tile ports
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - ``TOP``
     - metal 4
     - common top plate, at the trunk's end
   * - ``B0`` to ``Bn``
     - metal 2
     - bottom plate of each active unit, numbered by row from the wire side
   * - ``AVSS``
     - metal 4
     - dummy plates, flanks and shield

1.2 Sizes
---------

The three sizes come from ``sizes/sky130/mim_tile.toml``. The unit is the capm
side, and the pitch is derived by ``tile_geometry`` from the kit table.

.. list-table:: MIM tile sizes
   :header-rows: 1

   * - Cell
     - Unit (um)
     - Active units
     - Pitch x by y (um)
     - Shield
   * - ``mim_tile_2p5_4x4``
     - 2.5
     - 4 x 4
     - 3.98 x 4.305
     - yes
   * - ``mim_tile_1p5_4x4``
     - 1.5
     - 4 x 4
     - 2.98 x 3.305
     - no
   * - ``mim_tile_4p0_2x2``
     - 4.0
     - 2 x 2
     - 5.48 x 5.805
     - no

1.3 Measured figures
--------------------

The ``mim_tile`` bench drives each tile's top plate at 1 MHz and holds every
other port at AC ground, so the current in each bottom-plate source gives that
unit's capacitance. The spread is the largest deviation of one unit from its
tile's mean, and the top-plate parasitic is the rest of the top plate's
capacitance per unit, as a share of the mean unit. The measurement chain is
checked in ``tests/test_mim_bench.py`` against a tile of ideal capacitors with
known values.

.. include:: generated/sky130_mim_tile.rst

The combined library gives a unit of 2 fF/um2 on (w + 0.15) x (l + 0.15), which
is 14.05 fF for the 2.5 um unit at tt. The extracted tile reads 14.9 fF. The
rest is the strap's coupling to its own plate outside the capm and the ladder's
fringe, which every unit shares. CI compares the mismatch sigma with the hand
value through ``make figures`` and fails outside a ratio of 0.7 to 1.4.

The cap corners of the combined library move the unit by about +18 % at
slow_hot and -16 % at fast_cold. The top-plate parasitic is a stretch row.
The slice budgets 3 % of Cs for straps, trunk and shields, and the 2.5 um tile
reads 2.6 to 3.7 % with its flanks and shield. Part of that is the coupling of
the outer rails to the dummy ring and of the trunk's exit to its flanks, which a
larger array is expected to share among more units. The ``sar_cdac`` cell of
Release 2 measures it on the full array.

2. Guard ring
=============

2.1 Design
----------

A P ring is a closed P+ substrate tap with local interconnect and metal 1 over
it, contacted all round, around one ``sky130_fd_pr__nfet_01v8`` whose body it
ties. An N ring is an annular N-well carrying a closed N+ tap ring, placed around
one P ring size, which is the comparator's isolation arrangement (P+ ring on
AVSS inside an N-well ring on AVDD). The well is a ring and not a filled well,
so the nfet inside stays on the substrate that the P ring ties. Netgen will not
compare a cell whose schematic holds no device, so every size is signed off
around its guarded nfet, which the schematic ``guard_ring_nfet`` describes with
its W and L.

The generator refuses an opening that brings the device's diffusion, implant,
poly, contacts, local interconnect or metal 1 inside the ring's spacing rules,
and a P ring whose middle lies farther from the tap than the latch-up distance.

The ring's ports are listed below. The N ring labels the inner cell's ports
again in its own top cell, because signoff reads ports from the top cell only.

.. list-table:: Guard-ring ports
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - ``D``, ``G``, ``S``
     - metal 1
     - drain, gate and source of the guarded nfet
   * - ``RING``
     - metal 1
     - P+ substrate tap, the nfet's body
   * - ``NRING``
     - metal 1
     - N+ tap of the N-well ring (N rings only)

2.2 Sizes and checks
--------------------

The sizes come from ``sizes/sky130/guard_ring.toml``. The opening is the space
inside the tap ring, and the ring width is the tap's width.

.. include:: generated/sky130_guard_ring.rst

3. Matched pair
===============

3.1 Design
----------

The matched pair holds two ``sky130_fd_pr__nfet_01v8`` or ``sky130_fd_pr__pfet_01v8``
devices with a common source, each split into two-finger units that share a drain
between their fingers and a source with their neighbours. The units are placed in two
rows whose patterns run in opposite phase (AB over BA for four fingers a device, ABAB
over BABA for eight), so the pattern is common-centroid in both directions. Every row
ends in a dummy finger whose gate, source and drain are on S, and the dummy gate is tied
to the outer source contact on local interconnect.

The outer source contact of a row carries one finger instead of two, so its path to the
source track drops half the voltage of an inner one. A single ABBA row places both end
units in device A, and that difference gave a systematic offset of 0.17 mV on the small
nfet and 0.55 mV on the small pfet at tt with wire resistance extracted. In the two-row
pattern each device has one end unit in each row, and the offset fell below 1 uV.

The upper row is the lower row turned upside down with the two devices swapped, so
the gate tracks of both rows face each other between the rows, and the source and
drain tracks lie outside, in the order D1, S, D2 from each row. Each drain thus runs
next to its row in one row and next to the source track in the other, and the source
track keeps the drains apart. This balance matters in a StrongARM comparator, where
any difference in the drains' capacitance to the source turns into offset (the first
comparator drawing, with the drains in order D1, D2, S, read 3 mV). Every track of
the lower row is joined to the same track of the upper row by a metal-1 jumper at each
end, the nets in opposite order at the two ends, and the ports sit at the middle of
the lower row's tracks. A pfet pair sits in one
N-well with an N+ ring that is its body, and every pair has a P+ substrate ring outside.

The pair's ports are listed below.

.. list-table:: Matched pair ports
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - ``D1``, ``D2``
     - metal 2
     - drains of devices 1 and 2
   * - ``G1``, ``G2``
     - metal 2
     - gates of devices 1 and 2
   * - ``S``
     - metal 2
     - common source, dummies
   * - ``B``
     - metal 1
     - body: the P+ ring of an nfet pair, the N+ ring of a pfet pair
   * - ``SUB``
     - metal 1
     - P+ substrate ring of a pfet pair

3.2 Sizes
---------

The sizes come from ``sizes/sky130/pair.toml``. W and L are those of one finger, and the
medium size, near 10 um2 a device, is the comparator's first input-pair candidate.

.. list-table:: Matched pair sizes
   :header-rows: 1

   * - Cells
     - W (um)
     - L (um)
     - Fingers a device
     - Area a device (um2)
     - Bench current a device (uA)
   * - ``pair_n_small``, ``pair_p_small``
     - 1.0
     - 0.15
     - 4
     - 0.6
     - 13.3
   * - ``pair_n_medium``, ``pair_p_medium``
     - 2.5
     - 0.5
     - 8
     - 10
     - 20
   * - ``pair_n_large``, ``pair_p_large``
     - 5.0
     - 1.0
     - 8
     - 40
     - 20

3.3 Measured figures
--------------------

The ``pair`` bench biases each pair from an ideal tail of twice the device current (0.5 uA
a square of W/L), holds both drains and G1 at VDD/2, and sweeps G2 around G1 in steps of
0.5 mV over plus and minus 100 mV in one DC run. The offset is G2 - G1 where the drain
currents are equal, found by linear interpolation at the only sign change of their
difference. The solver refuses a sweep with no sign change or with more than one.
``tests/test_pair.py`` runs the deck on stand-in pairs of ideal transconductors with
planted offsets of 0.3 to 2 mV in both signs and reads each back within 0.1 uV.

.. include:: generated/sky130_pair.rst

At equal drain currents the offset of a pair is the difference of the two devices' mean
thresholds, and the combined library gives each finger its own threshold with a sigma of
the vth0 slope over sqrt(w l) (3.356 mV um for the nfet, 5.856 mV um for the pfet). The
nfet model also multiplies that term by its geometry factors, which add 24 % at W = 2.5 um
and L = 0.5 um and 136 % at W = 1 um and L = 0.15 um. The hand value is sqrt(2) times the finger sigma
over the square root of the fingers, and ``make figures`` fails CI if a medium size's
sigma leaves the band of 0.7 to 1.4 times it.

.. figure:: generated/sky130_pair_sigma.png

   Offset sigma against 1/sqrt(W L) of one device, made by ``make datasheet``.

The comparator's input pair takes its first size from these figures. The Release 1
run read 1.881 mV for the medium nfet at 10 um2, from which the comparator's 1.5 mV
design target needs 15.7 um2 a device for the pair alone. The comparator takes
24 um2, because its NMOS latch pair adds to the offset (section 4.1 of the slice
datasheet). With the mirrored rows the same size reads 1.686 mV in the table above,
another draw of the 40 samples, within the 11 % that a 40-sample sigma scatters.

4. Cascode mirror
=================

4.1 Design
----------

The mirror is an NMOS self-biased cascode. The input device M1 and the output device M2
share their gates with M1's drain (GATE), which the input cascode M3 feeds from IN. The
gates of both cascodes, M3 and M4, are on IN, and M4 delivers the output current at OUT.
Because M3 and M4 carry currents in the ratio of their widths, they hold M2's drain at
M1's drain voltage, and the copy error comes from the wiring and the cascodes' finite
output resistance only.

Every device is built from identical units of two fingers that share a drain (W/2 each).
The mirror devices form one row on a common VSS source, and the cascodes form a second
row above it, split into one diffusion island for each run of units of one device,
because M3 and M4 have different sources. Both rows place their units as palindromes
(ABBA for 1:1, BBABB for 1:4 and AABAA for 4:1, with A the input), so input and output
share one centroid. Each row ends in dummy fingers whose gate, source and drain are on
one net. Metal-1 jumpers beside the rows join the rows' metal-2 tracks, and the VSS
track lands on the P+ guard ring, which is VSS, at both sides.

The mirror's ports are listed below.

.. list-table:: Cascode mirror ports
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - ``IN``
     - metal 2
     - input current, gates of both cascodes
   * - ``OUT``
     - metal 2
     - output current
   * - ``VSS``
     - metal 1
     - sources and the P+ ring

4.2 Sizes
---------

The sizes come from ``sizes/sky130/mirror.toml``. Every size uses mirror units of
W/L = 8/1.0 um and cascode units of 8/0.5 um.

.. list-table:: Cascode mirror sizes
   :header-rows: 1

   * - Cell
     - Ratio in to out
     - Input units
     - Output units
   * - ``mirror_1to1``
     - 1:1
     - 2
     - 2
   * - ``mirror_1to4``
     - 1:4
     - 1
     - 4
   * - ``mirror_4to1``
     - 4:1
     - 4
     - 1

4.3 Measured figures
--------------------

The ``mirror`` bench drives 10 uA, the slice's IBIAS, into IN from an ideal source and
holds OUT at 1.0 V through a voltage source that measures Iout. The copy error is
the magnitude of Iout / (ratio x Iin) - 1, and the output resistance comes from a 10 Hz AC point of the
same source. OUT is fixed at 1.0 V and not tied to the supply, because the compliance
follows the gate-source voltages. Every size stays within 0.3 % down to 0.7 V and within
the 2 % limit down to 0.6 V at every corner, as the figure below shows.
``tests/test_mirror.py`` runs the deck on a stand-in of ideal elements that copies 4.04
times its input with 10 Mohm across its output and reads back 1.25 % and 10,000 kohm.

.. include:: generated/sky130_mirror.rst

The extracted error is 0.04 to 0.15 %, against 0.02 to 0.05 % on the schematic
(``signoff sim`` with ``--schematic``). With the VSS wiring resistors of an extracted
netlist shorted, every size returned to 0.03 to 0.04 %, so the difference is the drop
along the VSS track. The input sits at 1.21 to
1.51 V, which leaves 0.22 V at slow_hot above IN for the current source that feeds
IBIAS in the slice.

.. figure:: generated/sky130_mirror_sweep.png

   Copy error against the output voltage at three corners, made by ``make mirror-sweep``
   and ``make datasheet``. The dotted line is the bench's 1.0 V and the dashed line the
   2 % limit. The dip of the 1:4 size near 0.8 V is where its error changes sign.

5. Bottom-plate switch
======================

5.1 Design
----------

The bottom-plate switch is an inverter-like pair with separate gates, so that
break-before-make timing can be added by its driver. The reference leg is a PMOS from OUT
to VREFP, whose N-well and N+ ring sit on VREFP, so the leg has no body effect. The
ground leg is an NMOS from OUT to VREFN on the P+ substrate ring that surrounds the cell,
and VREFN is AVSS in the slice. Each leg is one multi-finger row with sources on its
outer contacts and a dummy finger at each end whose terminals are all on the rail. The
ground leg is mirrored under the well, so that both drain tracks face each other, and one
metal-2 plate joins them as OUT. L is 0.15 um in both legs.

The switch's ports are listed below. All are on metal 2.

.. list-table:: Bottom-plate switch ports
   :header-rows: 1

   * - Port
     - Function
   * - ``OUT``
     - bottom plate of the group
   * - ``GP``
     - PMOS gate, low connects VREFP
   * - ``GN``
     - NMOS gate, high connects VREFN
   * - ``VREFP``
     - reference rail and PMOS body
   * - ``VREFN``
     - ground rail and substrate

5.2 Sizes
---------

Each size drives one group of the capacitor DAC, of 1 to 30 units of the 2.5 um MIM
unit, and ``sar_cdac`` places one per group (``switch_30u`` for each half of the 60
group and ``switch_16u`` for each half of the 32 group and for the 16 group). A group
must settle its bottom plate so that the top plate is within 0.1 LSB within 1.0 ns at
every corner, which allows 100 mV / n of error on the plate of an n-unit group and a
time constant of 1.0 ns / ln(10 n). The reference leg sets the size. Its gate drive is
VREFP at every corner, and at fast_cold the PMOS threshold takes more of it, so its
on-resistance there is 18 to 23 kohm um against 11.7 kohm um at slow_hot, and fast_cold
is its worst corner. The sizes below carry that, with each step settling within 0.8 ns
at every corner in the sizing runs. The plan expected about 20 kohm um at the slow
corner and about 50 um of PMOS for the 30-unit group. The slow_hot figure alone would
ask for 39 um, but the fast_cold figure is near the plan's value and sets the 30-unit
PMOS at 128 um. That PMOS adds gate charge that the drivers of Release 2 must supply.

.. list-table:: Bottom-plate switch sizes
   :header-rows: 1

   * - Cell
     - Group (units)
     - PMOS fingers x W (um)
     - NMOS fingers x W (um)
   * - ``switch_1u``
     - 1
     - 2 x 1.0
     - 2 x 0.42
   * - ``switch_2u``
     - 2
     - 6 x 1.0
     - 2 x 0.42
   * - ``switch_3u``
     - 3
     - 6 x 1.5
     - 2 x 0.5
   * - ``switch_5u``
     - 5
     - 8 x 2.0
     - 2 x 0.8
   * - ``switch_8u``
     - 8
     - 14 x 2.0
     - 2 x 1.2
   * - ``switch_16u``
     - 16
     - 32 x 2.0
     - 4 x 1.5
   * - ``switch_30u``
     - 30
     - 64 x 2.0
     - 6 x 2.0

5.3 Measured figures
--------------------

The ``switch`` bench takes each leg's on-resistance as the slope between two DC points
2 and 4 mV from its own rail, with the other leg off, and VREFP at 1.0 V at every
corner. In the same run a transient steps each leg's gate with 20 ps edges, the other
leg breaking 50 ps before it makes, and times the plate into its settling band from the
middle of the making edge. The load is the group of kit MIM units in series with the
rest of the side (128 - n units) and the comparator's 60 fF input budget, with 10 % of
the group's capacitance from the bottom plate to ground. ``tests/test_switch.py`` runs the
deck on stand-in switches of ideal 200 and 500 ohm legs and reads both resistances back
within 0.01 %, and the settling times within 1 % of R C ln(1 V / band).

.. include:: generated/sky130_switch.rst

6. Runs
=======

The figures above come from ``signoff run signoff/sky130_primitives.toml`` on
the commit that carries them, and the generated tables and plots are rewritten
from that run by ``make datasheet``. The mirror's compliance plot comes from
``make mirror-sweep``, which runs ``signoff sim`` on the same configuration.
Every primitive of Release 1 is signed off in that run.
