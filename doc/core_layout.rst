Layout of the matched core
==========================

The core is drawn by ``layout/core.tcl``, one Magic script that places the kit's own
device generators (``sky130::sky130_fd_pr__nfet_g5v0d10v5_draw``, ``..._pfet_g5v0d10v5_draw``
and ``sky130::sky130_fd_pr__cap_mim_m3_1_draw``) as unit cells and wires them with straight
rectangles. ``make layout`` writes ``build/layout/core.gds``, and ``make layout_png`` draws
the picture below from it with ``doc/core_layout.py``.

.. image:: core_layout.png

Floorplan
---------

The core is 98.5 um wide and 219.6 um tall (21,629 um²). The transistors sit in two arrays
at the bottom and the eleven capacitor units above them.

Every transistor is a W = 5 um unit with its own diffusion, so each unit has the
schematic's junction areas (ad = as = 1.45 um², pd = ps = 10.58 um) and its own mismatch.
The units are 5 um long, except the eleven drain cascodes, which are 1 um long to keep
their gate capacitance off T1's drain. Their column keeps the pitch of the 5 um units, and
short metal1 bars bring their sources and drains out to where a long unit's strips would
be. The dummies at the ends of that column are short units as well, so that every drain
cascode has short neighbours.
In both transistor arrays a column holds one kind of unit on one gate line, and a row holds
one chain of units whose facing sources and drains are joined by a metal1 line in the gap.
The centre row of eleven holds the reset half, and the five rows above and the five below
hold the scaled half.

.. list-table::
   :header-rows: 1

   * - Array
     - Columns, left to right
     - Centre row
     - Other ten rows
   * - NMOS, 7 columns by 11 rows
     - drain cascode, T1/T3, tail cascode, tail sink, tail sink, tail cascode, T2/T4
     - T1's cascode, T1, both reset tail stacks, T2
     - one T3 cascode, T3, two scaled tail stacks and T4 each
   * - PMOS, 2 columns by 11 rows
     - source, source cascode
     - the reset source stack
     - one scaled source stack each
   * - MIM, 5 columns by 7 rows
     - dummies in columns 1 and 5
     - C_F at the centre
     - ten nC_F units in a cross around C_F, dummies on the edge and in the corners

Every capacitor unit, C_F, nC_F and the dummies alike, is one cell of 15.28 by 15.28 um,
drawn below 0.5 pF for the reason given under Extracted capacitance. The units sit on an
18.8 um by 17.3 um pitch.

A row reads node0 (or in), drain cascode, T3 (or T1), tail, tail cascode, sink, vss, sink,
tail cascode, tail, T4 (or T2), vdd. The PMOS array sits left of the NMOS array, so that in
and node0 leave both arrays on the side where they face each other.

Matching
--------

Each matched group is a common centroid. The reset unit of a group sits in the centre row
of that group's column, and its ten or twenty scaled units lie in mirror pairs above and
below it. The pair devices, the drain cascodes, the tail stacks and the source stacks
therefore each share a column with their counterparts, and a gradient across the core
shifts T1 and T3 alike and T2 and T4 alike. C_F sits at the centre of the capacitor array,
and the ten nC_F units are mirrored about it in both directions.

A row of dummies runs along each edge of both transistor arrays and a ring of dummy
capacitors around the capacitor array, so that no active unit sees the edge of an array.
The NMOS dummies have every terminal on vss, the PMOS dummies on vdd, and both plates of a
dummy capacitor are on vss. LVS drops them as shorted devices.

A substrate ring at vss surrounds the NMOS array and an n-well ring at vdd the PMOS array.
Three more substrate taps run down the NMOS array in the gaps of the tail nodes and of vss,
because the array is wider than twice the 15 um that the latch-up rule allows between an
n-diffusion and its nearest tap. vss is the only net that taps the substrate.

The script prints the centroid offset of each group, scaled half less reset half.

.. list-table::
   :header-rows: 1

   * - Group
     - Offset in x (um)
     - Offset in y (um)
   * - Drain cascodes
     - 0.000
     - 0.000
   * - Pair, ref side (T1, T3)
     - 0.000
     - 0.000
   * - Pair, x side (T2, T4)
     - 0.000
     - 0.000
   * - Tail stacks
     - 0.000
     - 0.000
   * - Source stacks
     - 0.000
     - 0.000
   * - Capacitors
     - 0.000
     - 0.000

Wiring
------

Gate lines join down each column on metal1 and leave at the bottom edge on metal2, except
x, which climbs on metal3 and metal2 to the bottom plates. The scaled halves of in's and
node0's columns, of the scaled drain and of the scaled tail are joined over the centre row
on metal3, and the reset nets of the centre row leave on metal2. The bottom plates (x) are
joined on metal3 and the top plates of nC_F (node0) on metal4 in the gaps between rows.
C_F's top plate (in) leaves on metal5, and no node0 line runs along it. x reaches the
capacitors on metal2, because metal3 of another net must keep 1.34 um from a capacitor.

Sign-off
--------

All figures below are from the extracted layout (capacitance only), made by
``make layout`` and then ``signoff run signoff/core.toml -j 2``, which ends in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no error
   * - LVS, Magic and netgen
     - match
   * - Planted fault ``tests/faults/reset_cascode_drain_on_node0.patch``
     - caught by LVS (in and node0 shorted)

The core's own row comes from ``bench/core_ratio.spice``. The channel's bias block feeds the
gate lines from the bench reference, in is held at vdd less 1.05 V, node0 on vload, and x
steps from ref down by 1.4 V in 10 mV steps. The row is the largest
\|I(node0)/(10 I(in)) - 1\| where the reset current is at least half its full value.
It is a DC sweep, so the size of the capacitor units does not enter it.
Its limit of 14.7% comes from the tail budget: 0.03% of the 0.49 V full scale is 0.147 mV,
and a scaling error e leaves a pedestal of e times 10 times 1 nA times R0, which is 1 mV for
each unit of e.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full reset current (nA)
     - Ratio error (%)
   * - tt
     - 1.006
     - 0.261
   * - ss_cold
     - 0.948
     - 0.286
   * - ss_hot
     - 0.980
     - 0.276
   * - ff_cold
     - 1.042
     - 0.223
   * - ff_hot
     - 1.062
     - 0.220

The schematic gives 0.261% at tt as well (``signoff sim signoff/core.toml core_ratio
--corner tt --schematic``), so the error comes from in and node0 resting at different
voltages, not from the layout.

Extracted capacitance
---------------------

``signoff extract signoff/core.toml core`` writes the flat netlist
``build/extracted/core.spice``. Besides the MIM devices it holds these capacitances on the
three signal nets.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To x
     - To node0
     - To in
     - To vss and vdd
     - Other nets
   * - in
     - 56.3
     - 23.1
     - 9.6
     -
     - 22.4
     - 1.1
   * - x
     - 342.3
     -
     - 224.9
     - 23.1
     - 88.1
     - 6.2
   * - node0
     - 305.0
     - 224.9
     -
     - 9.6
     - 53.9
     - 16.6

Most of the plate-to-plate capacitance is Magic's own. It extracts 21.3 fF between the
plates of a lone generated 15.28 um unit beside the device, and the array's straps and tabs
add a little more. This fringe is part of the capacitor that the channel sees, so we draw
the unit smaller than a bare 0.5 pF unit (15.66 um) by the amount the fringe makes up.
At 15.66 um the fringe was 24.2 fF on C_F and 235.8 fF on nC_F, and C_F and nC_F came to
0.525 pF and 5.24 pF.

At typical the kit's model gives 2 fF/um² over the unit's area and 0.19 fF/um along its
perimeter, each side taken 0.025 um short of the drawn one. That is 477.0 fF for a 15.28 um
unit, so C_F and nC_F, devices and extracted capacitance together, are these.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Device (fF)
     - Extracted, plate to plate (fF)
     - Total (fF)
     - Error against target
   * - C_F, in to x
     - 477.0
     - 23.1
     - 500.1
     - +0.02%
   * - nC_F, node0 to x
     - 4770.2
     - 224.9
     - 4995.1
     - \-0.10%

The ratio of the two is 9.988 against 10. The fringe shrank with the unit, from 24.2 to
23.1 fF on C_F, and both totals still lie within 0.1% of 0.5 pF and 5 pF, so we kept the
size. The 9.6 fF between in and node0 is not part of either capacitor.

Magic reports 26 mismatches of the thick-oxide marker between the core and its unit cells
while it writes the GDS. The checks above read that GDS, and both DRC decks find it clean.
