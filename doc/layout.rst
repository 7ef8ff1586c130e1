Layout tiles
============

The biquad is to be drawn from tiles, Magic cells that ``cual build`` writes from the design point ("Cual
architecture", Layout). Each tile is drawn from the subcircuit of the same name in
``blocks/biquad/biquad.spice`` and is a ``[[cell]]`` of ``signoff/biquad.toml`` with a DRC, LVS and
extraction of its own. Sign-off compares layouts flattened, and the tile's LVS is what proves the tile.
Five tiles are built. ``gm_core`` is one unit of a transconductor, and ``node_a`` and ``node_b`` hold the
loads and the common-mode loop of node A (8 units) and node B (5 units). ``mim_array`` holds the eight
integrating capacitors and ``divider`` the common-mode reference. The characterised cell ``gm_ota`` is
stacked from the same generator. ``cual floorplan`` plans the block from the tiles' boxes, and the block's
top cell is not drawn yet.

``src/cual/layout/tiles.py`` computes every coordinate in Python, in nm on the 5 nm grid, and writes it as
calls to the procedures of ``src/cual/layout/tiles.tcl``. ``src/cual/layout/magic.py`` reads the schematic
and runs Magic. ``cual build`` writes the scripts ``blocks/biquad/gm_core.tcl``, ``node_a.tcl``,
``node_b.tcl``, ``mim_array.tcl`` and ``divider.tcl``, and sign-off's ``[[rebuilt]]`` entries hold the committed scripts equal to the built ones.
The older row placer, ``src/cual/layout/rows.tcl``, now draws only ``bias_trim``.

How a tile is drawn
-------------------

A tile is rows of fingers stacked from the bottom inside a p-tap ring on VSS. Neighbouring fingers that
share a net share diffusion, and each source or drain is a contact column strapped on metal1. A row's
source and drain nets run on metal2 tracks over its diffusion, and its gate nets on metal2 tracks in the
band beside it. Nets that join rows run on vertical metal3 buses. A port's bus runs the full height of the
tile, and tiles stacked in a column join their ports by abutment.

The fingers of one gate net are placed as an array with 180-degree symmetry. Half of each device's fingers
fill the lower rows, and the same rows turned by 180 degrees fill the upper ones, so every device with an
even number of fingers has its centroid on the array's centre. Mirror rows go in pairs that share one gate
bar. Fingers keep the schematic's width, because the kit's models are binned by width and a mirror drawn at
another finger width would change its ratio. A device with an odd number of fingers therefore leaves its
odd finger, at the schematic's width, in a middle row, near the array's centre but not on it.

The tile's box is known before Magic runs. It is the outer edge of the ring plus the ring's 125 nm
implant. ``tests/test_tiles.py`` holds it within 3 % of the drawn GDS box, for the committed point and for
the pair at 8 fingers a side. At the committed point the two agree exactly for all four cells (``cual
build`` at commit 1566e92, boxes read with KLayout).

Ports
-----

Every port but VSS is labelled on its metal3 bus at the top of the tile. VSS is labelled on metal1 at the
ring's corner.

.. list-table::
   :header-rows: 1

   * - port
     - gm_core
     - node_a, node_b
     - description
   * - VDD
     -
     - yes
     - supply, its bus tied to the n-well's n-tap ring
   * - VSS
     - yes
     - yes
     - ground and substrate, the p-tap ring
   * - INP, INN
     - yes
     -
     - the pair's gates
   * - OUTP, OUTN
     - yes
     - yes
     - the unit's output currents, and in a node tile the loads' drains and the sensing pair's gates
   * - VCM
     -
     - yes
     - common-mode reference, the gates of ``XMC2`` and ``XMC4``
   * - IB
     - yes
     - yes
     - bias current sunk into the tile's diode ``XMB``

gm_core
-------

From the bottom, ``gm_core`` holds the tails, the bias diode with the degeneration resistor, and the pair.

.. list-table::
   :header-rows: 1

   * - rows
     - devices
     - arrangement
   * - 1 to 4
     - tails ``XMTA`` and ``XMTB``, 6 fingers each, W 1.71 um, L 4 um
     - four rows of three fingers. Rows 3 and 4 are rows 2 and 1 turned by 180 degrees, so both tails'
       centroids coincide. Rows 1 and 2 share one IB gate bar, and so do rows 3 and 4.
   * - 5
     - bias diode ``XMB``, W 1.71 um, L 4 um, and ``XRS``
     - ``XRS`` (``res_high_po_0p35``, l 3.71 um) is the kit's generator turned to lie along x, on the
       diode's centre line
   * - 6
     - pair ``XM1A`` to ``XM1F`` on INP, ``XM2A`` to ``XM2F`` on INN, W 2.35 um, L 0.5 um
     - ``D A BB AA BB AA BB A D``, three ABBA groups with a dummy at each end

Neighbours in the pair row share a source or drain where they share a net, which makes the row seven
diffusions. Each dummy has its gate, source and drain on SA, the source of the end finger. It is shorted,
and LVS drops it. INP, INN, OUTP, OUTN and IB run on metal3 buses the full height of the tile. SA and SB,
which join the pair, the tails and the resistor, run on local metal3 buses over the resistor's ends.

The ring's contacts run up its left and right sides only and stop short of the top and bottom. The units
of one transconductor can therefore stack in a column on shared ring sides, with their buses running
through. A column of three ``gm_core`` tiles, placed by a script written for the purpose from the generator
of commit 2ceb4c9, was checked once with Magic's DRC and was clean. The script was not kept, and nothing
in the flow checks a column; ``gm_ota``, a ``gm_core`` and a load tile on one shared ring side, is the
stack that sign-off checks.

mim_array
---------

``mim_array`` holds the eight floating integrating capacitors, drawn by ``src/cual/layout/mim.py``. Each node's
four plates (19.41 um on OUTP and OUTN, 21.58 um on BP and BN) form a 2x2 group in which the two plates of one
orientation stand on a diagonal, so both orientations share the group's centre. Group A stands left of group B,
with the kit's 1.2 um between bottom plates. A bottom plate is lifted to metal4 by a via3 strip along the side
that faces the other row. Two metal5 straps per column cross both plates and reach each plate by via4 on its own
net. The inner straps of a group (OUTP, BP) meet below the plates and the outer ones (OUTN, BN) above them, and
each net drops through via4 and via3 to a metal3 pin at the tile's foot. The tile has no device layer and no
substrate ring, and sign-off accepts its four ports. Its box is 86.7 by 47.07 um, or 4,081 um² against the
budget of 4,400 um², and the plates take 3,370 um² of it (``make build`` and ``signoff run signoff/biquad.toml
--only drc,lvs,pex`` at commit 86a5a35).

A top plate is contacted by two mimcc strips, 1 um wide along the plate's length, one either side of the via4
run that joins it to its own strap. Metal4 covers the strips and the run, 3.19 um of the plate's width, and
none lies under the other net's strap. Magic counts metal4 over a plate against the metal3
under it although the plate's capm, on the metal4's own net, lies between them. With mimcc over the whole plate
(commit 60401b8) that overcount was about 121 of the 166 fF between OUTP and OUTN and 150 of the 201 fF between
BP and BN. The strips leave about 0.1 square of capm in series with each plate, and 188 or 208 via3 cuts. The
kit gives no sheet resistance for capm, and its model charges the plate with metal3's 0.047 ohm a square. Even
at 10 ohm a square the series resistance would be about 1 ohm, against the 20 kohm reactance of a 0.77 pF plate
at 10 MHz.

.. list-table::
   :header-rows: 1

   * - wiring (fF)
     - mimcc over the whole plate (commit 60401b8)
     - contact strips (commit 7229852)
   * - whole tile
     - 455.0
     - 186.3
   * - OUTP to OUTN
     - 166.5
     - 45.4
   * - BP to BN
     - 200.9
     - 50.3
   * - each net to the substrate
     - 18.7 to 23.4
     - 19.6 to 24.6

Each column comes from ``make build`` and ``signoff run signoff/biquad.toml --only drc,lvs,pex`` at the commit
named (with ``rebuilt`` added at 7229852), and a pair's figure is the sum of the wiring capacitors between its
nets in the run's ``mim_array.spice``. DRC, LVS, extraction and the committed script pass at commit 7229852.

node_a and node_b
-----------------

A node tile holds, from the bottom, the mirrors, the common-mode pairs and the pfets.

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - arrangement
   * - mirrors from IB
     - ``XMB``, ``XMTCA``, ``XMTCB``, ``XMTF``, W 1.71 um, L 4 um a finger
     - one turned array of doubled rows with shared gate bars. ``XMB``'s single finger, and ``XMTF``'s odd
       finger in ``node_b``, stand in the middle row.
   * - common-mode pairs
     - ``XMC1`` to ``XMC4``, W 5 um, L 3 um a finger
     - runs of ``MC1 MC2 MC4 MC3`` (terminals VDD, CA, CMD, CB, VDD, all shared), a dummy at each row
       end, rows turned by 180 degrees
   * - loads
     - ``XMPF``, ``XMPA``, ``XMPB`` (gate VBP, W 2.5 um, L 2 um), ``XMPD``, ``XMPCA``, ``XMPCB`` (gate
       CMD, W 0.65 um, L 0.5 um)
     - one n-well inside an n-tap ring, an array for each gate net

The sensing pair is ``XMC1`` (OUTP) and ``XMC3`` (OUTN). In ``node_b`` each common-mode device has five
fingers. Its odd finger becomes two fingers of half width (2.5 um) in a turned pair of rows at the centre,
the same for all four devices, so the sensing pair's centroids still coincide. Note that the half-width
fingers fall in another of the kit's width bins (2 to 3 um rather than 5 to 7 um at L 2 to 4 um), the
same for all four devices.

A node tile is at most 30 um wide, so every diffusion lies within 15 um of a tap (the kit's LU.2).
``compact_node`` tries outer widths from 12 to 30 um on a 1 um grid and keeps the one with the least area,
25 um for ``node_a`` and 23 um for ``node_b``.

gm_ota
------

``gm_ota`` is one ``gm_core`` and one unit's loads, ``gm_ota_loads``, stacked on a shared ring side. The
loads are the node generator on the cell's load devices, with no diode, since ``XMB`` belongs
to ``gm_core``. The OUTP, OUTN and IB buses of the two tiles stand at the same x and run through. The top
cell labels the ports, VSS on the ring's corner, INP and INN at the foot of their buses and the others at
the top. The cell's datasheet is "gm_ota: degenerated transconductor".

divider
-------

``divider`` is the common-mode reference, the schematic's 36 ``res_xhigh_po_0p35`` units of l 2 um with
``VCM`` after 15 of them. ``src/cual/layout/divider.py`` places the kit's generator for the unit, turned to
lie along x, in one column at the generator's array pitch of 0.83 um with a shorted dummy at each end, all
inside the p-tap ring. Metal1 straps at alternate ends join the units in series. VDD and VCM run on metal3
buses the full height of the tile and are labelled at its top, and VSS at the ring's corner. Netgen with the
kit's setup keeps shorted resistors, so the schematic holds the two dummies as well (``XRD1`` and ``XRD2``,
every terminal on VSS). The generator holds the tile within 16.76 by 50 um, the room of a ``gm_core`` column,
and the floorplan puts it beside the MIM array. ``cual build`` at commit 4964637 draws it 8.41 by 33.31 um, 280.1 um² of its 500 um²
budget, and the box computed in Python equals the GDS box. ``signoff run signoff/biquad.toml --only
drc,lvs,pex,rebuilt`` at the same commit passes it with 38 devices and 3 ports matched and 32.7 fF of
wiring. In ``tests/test_divider.py`` at that commit, ngspice at tt and 1.8 V puts ``VCM`` at 1.050206 V on
the schematic and at 1.050205 V on the tile's extracted netlist, against 1.050 V by hand (21/36 of the
supply), with 3.44 uA drawn from the supply.

Boxes against budgets
---------------------

The table gives each cell of ``signoff run signoff/biquad.toml`` at commit 0bafba5, except ``mim_array``'s
wiring, which comes from ``signoff run signoff/biquad.toml --only drc,lvs,pex,rebuilt`` at commit 7229852.
The widths and heights are the boxes that the generators compute, which equal the GDS boxes of
``cual build`` at that commit, and their products are the run's areas (``bias_trim``'s from the row
placer's GDS). The row of ``bias_trim`` comes from ``signoff run signoff/biquad.toml`` at commit 419e09c,
after its start-up gained the restart branch. DRC found no violation in any cell. The budgets of the tiles
are those that ``tests/test_tiles.py`` holds the computed boxes to, and that of ``bias_trim`` is the bias
and trim tile's in "Cual architecture", Layout.

.. list-table::
   :header-rows: 1

   * - cell
     - box (um)
     - area (um²)
     - budget (um²)
     - LVS
     - wiring (fF)
   * - gm_core
     - 16.76 by 17.205
     - 288.36
     - 480
     - 16 devices, 6 ports
     - 63.4
   * - node_a
     - 25.25 by 110.71
     - 2795.4
     - 3400
     - 14 devices, 6 ports
     - 573.3
   * - node_b
     - 23.25 by 88.035
     - 2046.8
     - 2200
     - 14 devices, 6 ports
     - 416.8
   * - mim_array
     - 86.7 by 47.07
     - 4081.0
     - 4400
     - 8 devices, 4 ports
     - 186.3
   * - divider
     - 8.41 by 33.31
     - 280.1
     - 500
     - 38 devices, 3 ports
     - 32.7
   * - gm_ota
     - 16.76 by 63.34
     - 1061.6
     - none
     - 29 devices, 8 ports
     - 204.5
   * - bias_trim
     - 89.6 by 344.33
     - 30852
     - 3500
     - 250 devices, 12 ports
     - 4803

The row placer drew ``gm_ota`` in 3,607.5 um² (the same command at commit 1e0adee), 3.4 times the tiles'
box. Thirteen ``gm_core`` tiles take 3,749 um² of the 6,500 um² that the architecture gives the gm units,
and the two node tiles 4,842 um² of the 5,500 um² given to the node loads. The tests' budgets split those
figures unevenly. Thirteen times 480 is 6,240 um², within 6,500, but 3,400 and 2,200 make 5,600 um², 100
above the node loads' share. ``bias_trim`` is still drawn by the row placer and is 8.8 times its budget. Its
redraw is a later issue, and until then the area row cannot be met.

The MIM array's wiring between the two nets of a node is 45.4 fF on node A and 50.3 fF on node B, 1.5 and
1.3 % of the floating capacitors of 3.06 and 3.78 pF. Part of it is still the metal4 over the contact strips,
which Magic counts against the bottom plate (see mim_array above). A node's capacitance takes the floating part
and half of each net's capacitance to ground, and f0 goes as one over the square root of the product of the two
nodes' capacitances. The tile's wiring will therefore make the extracted block's f0 read at most 1.7 % low at a
fixed code, where the plates covered in mimcc made it 5.4 %. The schematic's highest code reaches 10.41 MHz at
ss, so the MIM wiring's own share would leave at least 10.23 MHz there. With every tile extracted, though,
the highest code at ss falls short of 10 MHz and the row ``trim_high`` fails, mostly from the device
capacitance of the gm and node tiles, which the schematic's MOSFETs do not carry.

The run ended ``SIGNOFF OPEN``. Every item of the tiles, ``gm_ota`` and ``bias_trim`` passed, and each
planted fault was caught. Only the biquad's rows are open.

The floorplan
-------------

``cual floorplan`` places the design point's tiles from the boxes that the generators compute, in Python
and without Magic (``src/cual/layout/floorplan.py``). The block is three rows inside a p-tap ring on VSS.
The middle row holds the columns, from the left ``node_a``, Gm_fb (5 units), Gm_in (2) with Gm_q (1) above
it, Gm_1 (5) and ``node_b``. The MIM array and the divider stand on top with their pins facing down, and the
bias cell at the bottom. Between two rows a channel of metal2 tracks runs the full width of the block.

A tile's port buses run the full height of its column on metal3, so a column that holds one stack reaches
the channels below and above it. Gm_in and Gm_q share a column, because their units are 17 um tall and the
row is 111 um. Their INP, INN and IB buses must not meet, so the two stacks stand 0.3 um apart, Gm_in on the
lower channel and Gm_q under the upper one. Each net takes the fewest channels that join its tiles. IBQ is
the one net that no channel can join, since it runs from the bias cell at the bottom to Gm_q at the top of
the column, and it takes a metal3 lane between Gm_fb and that column. INP, INN, OUTP, OUTN and VDD leave along
a channel to the block's edge, and the trim inputs leave the bias cell downward.

.. list-table::
   :header-rows: 1

   * - spacing
     - um
     - reason
   * - units of one transconductor
     - 17.205 a unit less 0.75 for each shared ring side
     - ``gm_core``'s ring has no contacts on its top and bottom sides, so units share them
   * - neighbouring columns
     - boxes overlap by 0.25
     - the two implants, so the rings' diffusions touch
   * - two stacks in one column
     - 0.3
     - a metal3 space between the ends of their buses
   * - MIM array to the divider
     - 1.2
     - other metal3 stays 1.2 um from the bottom plates (capm.2b, and Magic's capm.11 from the plate)
   * - channel
     - 0.44 a track, 0.3 each side
     - the tiles' metal2 track pitch
   * - lane
     - 0.7 a track, 0.3 each side
     - the tiles' metal3 bus pitch
   * - block ring
     - 0.925 each side
     - 0.3 from the tiles, 0.5 of tap and the 0.125 implant

The bias cell is placed at its budget of 3,500 um², as wide as the rows above it, because the cell that the
row placer draws today (89.6 by 344.33 um) is redrawn in a later issue. ``cual floorplan`` at commit 0bafba5
gives the following places, with the block's lower left corner at the origin.

.. list-table::
   :header-rows: 1

   * - tile
     - x (um)
     - y (um)
     - width (um)
     - height (um)
   * - bias_trim
     - 0.925
     - 0.925
     - 99.330
     - 35.236
   * - node_a
     - 0.925
     - 41.601
     - 25.250
     - 110.710
   * - Gm_fb
     - 25.925
     - 41.601
     - 16.760
     - 83.025
   * - Gm_in
     - 43.985
     - 41.601
     - 16.760
     - 33.660
   * - Gm_q
     - 43.985
     - 135.106
     - 16.760
     - 17.205
   * - Gm_1
     - 60.495
     - 41.601
     - 16.760
     - 83.025
   * - node_b
     - 77.005
     - 41.601
     - 23.250
     - 88.035
   * - mim_array
     - 0.925
     - 155.991
     - 86.700
     - 47.070
   * - divider
     - 88.825
     - 155.991
     - 8.410
     - 33.310

The lower channel (5.44 um) carries 11 tracks: OUTP, OUTN, VDD, IBCMA, IBFB, INP, INN, IBIN, IBQ, IB1 and
IBCMB. The upper one (3.68 um) carries 7: OUTP, OUTN, BP, BN, VDD, VCM and IBQ. The lane is 1.3 um wide.

.. list-table::
   :header-rows: 1

   * - box
     - width by height (um)
     - area (um²)
   * - planned, bias cell at its budget
     - 101.180 by 203.986
     - 20,639
   * - planned, bias cell as drawn
     - 101.180 by 513.080
     - 51,913
   * - tiles alone, bias cell at its budget
     - 99.330 by 193.016
     - 19,172

With the bias cell at its budget the plan is 20,639 um², within the 22,400 um² that "Cual architecture",
Layout gives the block and 4,361 um² under the area row's 25,000. The tiles themselves take 16,339 um², so
2,833 um² of the tiles' box is free space above the shorter columns and beside the divider, and the ring,
the channels and the lane add 1,467 um², within the assembly's 2,000. The box of the tiles alone is the
optimiser's area estimate. It leaves out the ring, the channels and the lane, so it is always smaller than
the planned box, and a record that reported it can be told apart from the drawn box. With the bias cell as
drawn today the plan is 51,913 um² (``cual floorplan`` at commit 419e09c), twice the area row.

The plan is arithmetic. No top cell places the tiles yet, so neither the channels and the lane nor the
spacings above have been through DRC, and the block's LVS waits for that cell. ``tests/test_floorplan.py``
holds a column, a row and a plan to hand sums, checks that tiles in either order give the same box, and
refuses a tile with a negative, zero or missing size.

The rule deck
-------------

``src/cual/layout/deck.py`` is the project's layout rule deck, a KLayout Python script. It flattens the
cell, traces the labelled nets through poly, contacts and metal, and checks each named pair of gate nets.

.. list-table::
   :header-rows: 1

   * - rule
     - what is checked
   * - centroid
     - the area-weighted centroids of the two nets' gates lie within 5 nm of each other in x and in y
   * - dummies
     - in every row of the pair's gates, the nearest gate beyond each end, on diffusion within 1 um, is on
       neither of the pair's nets
   * - ring
     - the pair's gates lie inside a hole of a closed p-tap ring

Every cell the deck reads is also checked against capm.10, the one rule we take from the kit's
``sky130A.lydrc`` (its other capm rules are written on metal2 and via2 rather than metal3 and via3). No edge
of nwell (64/20), diff (65/20), tap (65/44), poly (66/20), li (67) or metal1 (68) may lie under a MIM plate
(89/44). The plate's own outline does not count, so a well that covers the whole plate passes. As in the
kit's deck, li and metal1 take every purpose but the label (5) and the cut (44), so pin boxes count. Each
layer gets a line with its number of edges and the first three, and a cell without a plate gets one line.
With no ``--pair`` the deck checks capm.10 alone, as ``make rules`` does for ``bias_trim``, ``mim_array``
and ``divider``. ``tests/test_layout_deck.py`` builds a plate over an edge of each of the six layers, each of
which fails and names its layer, a plate wholly over nwell, which passes, and poly one database unit
outside and one inside a plate's edge. In ``make rules`` at commit 0bafba5 ``mim_array`` passes all six
layers, and the other tiles hold no plate and pass.

An unreadable GDS, a missing cell or label, a pair net without a gate, or a label on two nets fails the
deck. ``make rules`` runs it on the GDS of ``cual build`` for ``gm_core`` (INP, INN), for ``gm_ota`` (INP,
INN and OUTP, OUTN), for ``node_a`` and ``node_b`` (OUTP, OUTN, the common-mode loop's sensing pair), and
for ``bias_trim``, ``mim_array`` and ``divider`` with no pair. ``make test`` runs build, rules, pytest and
sign-off in that order. In ``make rules`` at commit 0bafba5 every pair passes, and the worst centroid
offset is 0.0 nm.

The deck does not check the following.

- The mirrors' centroids. The tails of ``gm_core`` are even and centred, but a mirror's odd finger stands
  in the middle row, near the centre and not on it.
- That the gate beyond a row's end is a shorted dummy. Any gate on another net passes, so in the
  half-width rows of ``node_b`` and of ``gm_ota`` the deck finds the VCM fingers of ``XMC2`` and ``XMC4``
  there, with the dummies beyond them.

What was run and what was not
-----------------------------

The tiles and ``gm_ota`` pass DRC, LVS and extraction in the sign-off run above, and the rule deck on the
GDS of ``cual build`` at commit 0bafba5. In ``make test``, ``tests/test_tiles.py`` holds each computed box
to the drawn one and runs the deck on tiles it builds itself. The column of three ``gm_core`` tiles was
checked once with Magic's DRC, outside the flow, as above. The floorplan is arithmetic, and no top cell
places the tiles, so the channels, the lane, the block's ring and the block's LVS are not drawn or checked
yet, and the biquad's rows that need its layout stay on ``signoff/pending``.
