Biquad first cut
================

The proving block is a two-integrator loop of four transconductors (Gm_in, Gm_q, Gm_1 and Gm_fb) with a
floating MIM capacitor on each of its two nodes. Its first cut is the design point that the equations alone
give, before any transistor-level biquad exists. It fixes the unit transconductor that the cell is built to,
how many units each transconductor takes, the capacitors, the trim and its levels, and the predicted figure
of every binding row at tt, ss and ff. The point was found by the search of

    cual size targets/bpf_10mhz.toml --first-cut

and every figure on this page comes from that command at commit 1e0adee (25 minutes on 7 worker
processes), unless another run is named. ``blocks/biquad/design.toml`` holds the same point re-evaluated
without the search, with the area estimate of commit 419e09c, which counts the layout tiles as drawn:

    cual size targets/bpf_10mhz.toml --first-cut --choice blocks/biquad/design.toml

The area figures of the chosen point and of the other arrangement come from that run at commit 419e09c,
and each of its other figures is the same as the search's. The limits are those of the specification in
``signoff/biquad.limits.toml``.

How the point is found
----------------------

The equations are ``cual.equations`` and ``cual.sizing``. For one choice of the free variables they size a
unit cell from the gm/Id tables, build the biquad from units of it, and find each corner's tuned code, the
trim level at which f0 is nearest 10 MHz. At that code they give f0, Q and H0 in the general unequal form
with each node's output conductance and device capacitance, THD from the pairs' transfer curve, the
input-referred noise at f0 from the cell's noise model by device group at the corner's temperature, the
supply current with every branch that scales with the code, the saturation margin of every signal-path
device at the ss tuned code with full swing, and an area estimate. The tests hold f0, Q, H0, noise and HD3
against a behavioural biquad in ngspice, the cell's noise, kappa, Gm, D, leverage and current against
simulations of the landed and of the rebuilt cell, the supply current and the noise against the biquad's
schematic benches at tt, and the area against a count of the schematic's units and plates with the drawn
cells' boxes.
The design review table names the tests of findings 10 to 13.

The free variables are the degeneration factor D at tt, the pair's gm/Id, the floating capacitor, the unit
counts of the four transconductors, the scaling of node B, and the share of the pair current that the load
bias and CMFB branches draw (the overhead). ``cual size`` evaluates every combination of the grid in
``cual.sizing`` for each arrangement and ranks the points by their worst row other than the area, measured
as a fraction of its limit, and then by the area. The area is kept out of the first key because every
point misses it while ``bias_trim`` alone is larger than the row's limit, so it would be every point's
worst row and would choose the point on its own.

===========================  ==============================================================================
variable                     grid
===========================  ==============================================================================
D at tt                      1.3, 1.5, 1.7, 2.0
pair gm/Id                   16, 18, 19, 20, 21
floating capacitor per node  1.8, 2.4, 2.8, 3.0, 3.2, 3.4, 3.6, 3.8, 4.2 pF
units (in, q, 1, fb)         (2, 1, 5, 5), (3, 1, 5, 5), (3, 1, 6, 6), (3, 1, 7, 7), (4, 2, 10, 10),
                             (5, 2, 10, 10), (4, 2, 11, 11), (5, 2, 11, 11), (6, 2, 11, 11), (5, 2, 12, 12)
node B scaling               1.0, 0.9, 0.8
overhead                     0.5 (three-unit tails), 5/12 (six-unit tails)
===========================  ==============================================================================

Node B scaling moves C_A down and C_B up by the same factor, so that their product holds. Two arrangements
of "Cual architecture" (Worked budget) are searched over the same grid, 10800 points each. In the first the
trim sets the tail current of every pair. In the second each degenerated pair runs at a fixed bias and a
translinear current-gain stage after it takes the trim.

The chosen point
----------------

The trim in the pairs' own bias meets every row but the area, and the schematic uses it. Of its 10800
grid points, 9360 could be sized and 1440 could not (see Points that could not be sized).

====================================  ===========================================
quantity                              value
====================================  ===========================================
arrangement                           trim in the pairs' bias, thermometer trim
units (Gm_in, Gm_q, Gm_1, Gm_fb)      2, 1, 5, 5
floating capacitor, node A and B      3.06 pF and 3.78 pF (3.4 pF scaled by 0.9)
D at tt, pair gm/Id                   1.3, 21
load bias and CMFB share              5/12 of the pair current
pair                                  6 fingers a side, W 2.35 um, L 0.5 um
degeneration                          ``res_high_po_0p35``, L 3.71 um
mirror unit                           W 1.71 um, L 4 um, six a tail
fixed load unit, steered load unit    W 2.50 / L 2 (four a side), W 0.65 / L 0.5 (two a side)
====================================  ===========================================

Predicted rows at each corner's tuned code, with the margin to the limit in brackets:

================  =========  ============  ==============  ==============  ==============
row               unit       limit         tt              ss              ff
================  =========  ============  ==============  ==============  ==============
f0_tuned          %          <= 2.5        0.004 (+2.50)   1.71 (+0.79)    1.40 (+1.10)
trim_step         %          <= 5          4.50 (+0.50)    4.50 (+0.50)    4.50 (+0.50)
trim_low          MHz        <= 10         7.45 (+2.55)    5.73 (+4.27)    9.71 (+0.29)
trim_high         MHz        >= 10         14.00 (+4.00)   10.64 (+0.64)   18.28 (+8.28)
q_tuned                      4 to 6        4.11 (+0.11)    4.007 (+0.007)  4.14 (+0.14)
supply_current    uA         <= 400        211 (+189)      339 (+61)       146 (+254)
noise             nV/rtHz    <= 60         53.1 (+6.9)     59.98 (+0.02)   48.4 (+11.6)
thd               %          <= 1          0.531 (+0.47)   0.226 (+0.77)   0.884 (+0.12)
headroom          mV         >= 50                         80.1 (+30.1)
area (block)      um2        <= 25000      42862 (MISS)
================  =========  ============  ==============  ==============  ==============

Every row but the area is met, and two have almost nothing to spare. Noise at ss, where kT is 1.33 times
its tt value and D is highest, has 0.02 nV/rtHz (0.03 %). Q at ss has 0.007 (0.2 %), because each node's
output conductance, which rises with the ss tuned current, adds to the damping. THD binds at ff as
"Cual architecture" (Trim coverage) expects, with 0.12 % to spare, because the ff tuned code runs the pairs
at 0.69 of their tt current with the least degeneration. These margins are far smaller than the 10 % to
which the tests hold the equations against simulation, so the transistor-level biquad can miss noise or Q
at ss.

The area estimate is 42,862 um2, 1.7 times the row's limit. It counts thirteen units, each a drawn
``gm_core`` with its share of the two node tiles, scaled by gate area, one drawn ``bias_trim`` (89.6 by
344.33 um, 30,852 um2) and 3,420 um2 of MIM plate. At the committed point the units come to the tiles' own
8,591 um2, thirteen ``gm_core`` tiles of 288.36 um2 with ``node_a`` (2,795.4 um2) and ``node_b``
(2,046.8 um2). The tiles' boxes are those of ``signoff run signoff/biquad.toml`` at commit 353defb and
the ``bias_trim`` box that of the same command at commit 419e09c, and a test builds the cells and holds the
recorded boxes to the drawn ones ("Layout tiles"). ``bias_trim`` is still drawn by the row placer and is
larger than the row's limit by itself, so the row stays unmet until it is redrawn.

The estimate has been counted three ways. Before commit 0e60091 it scaled each unit from the 1,699 um2
of the landed cell of commit 61196aa and counted that cell once more for the bias and trim. It read
24,800 um2 and a met row, and the search chose its point by that figure. From that commit until the tiles
it counted every unit as a ``gm_ota`` drawn alone by the row placer (90.71 by 39.77 um, 3,607.5 um2, the
box of the sign-off run at commit 04cfcdf) and read 80,250 um2. The areas of the search at commit 0e60091
below are of that estimate.

With the drawn area, no point of either grid meets every row, and the search ranks the points by their
worst row other than the area. Run again that way at commit 0e60091 (``cual.sizing.search`` of both grids on
5 worker processes), it finds 11 points of the pair-bias grid that meet every row but the area, and the
committed point is not the first of them. The best has 3.6 pF with node B scaled by 0.8, units 5, 2, 12
and 12 and an overhead of 5/12. Its worst row is the ff trim's lowest f0, 2.9 % inside its limit, against
the committed point's 0.03 % on noise at ss, and its area estimate is 117,900 um2. The eight best points all
keep more than 0.1 %. The committed point stays, because both cells are drawn and signed off from it, and
the area optimiser of the next release chooses the block's point afresh.

The transconductor it asks for
------------------------------

The cell is built to the following unit, which the datasheet "gm_ota: degenerated transconductor" gives
after extraction. Figures are at each corner's tuned code. The multiplier is the trim level against the tt
tuned code, IB the unit's bias current, the pair current that of both sides of one unit, and the linear
range the differential input at which the unit's incremental Gm has fallen by 10 %.

======  ==========  =====  =======  ====  =====  ======  ========  =====  ====  ====  =======  =======
corner  multiplier  IB uA  pair uA  D     Gm uS  linear  leverage  kappa  H0    Q     A mVpp   B mVpp
                                                 mV                                   diff.    diff.
======  ==========  =====  =======  ====  =====  ======  ========  =====  ====  ====  =======  =======
tt      1.000       0.97   11.16    1.33  89.9   48      0.718     4.99   1.78  4.11  178      164
ss      1.537       1.61   17.87    1.48  100.5  71      0.550     5.39   1.74  4.01  174      160
ff      0.683       0.66   7.70     1.24  79.8   37      0.698     4.75   1.79  4.14  179      165
======  ==========  =====  =======  ====  =====  ======  ========  =====  ====  ====  =======  =======

Gm is one unit's, so Gm_1 and Gm_fb are five times it (450 uS at tt). D at the tuned code follows R·C as
finding 12 says, 1.33 at tt, 1.48 at ss and 1.24 at ff. The ss tuned code needs 1.54 times the tt trim level,
and the constant-gm bias itself gives 1.09 times the tt current at ss at a fixed code, so the unit at the ss
tuned code carries 1.66 times its tt current. kappa is near 5 at every corner, as finding 11 asks.

The noise budget
----------------

The biquad's input-referred density at f0 by device group, in nV/rtHz. Every unit sits at one operating
point, so each group's share of the biquad's noise power is its share of one unit's. The groups add in
power.

======  ==============  ==============  =====  =====  ========  =====
corner  pairs, thermal  pairs, flicker  tails  loads  resistor  total
======  ==============  ==============  =====  =====  ========  =====
tt      35.8            17.5            11.0   27.7   18.4      53.1
ss      39.6            18.0            15.2   30.9   22.8      60.0
ff      32.5            17.8            7.8    26.2   15.0      48.4
======  ==============  ==============  =====  =====  ========  =====

At ss the pairs' thermal noise is 44 % of the power, the loads 27 %, the resistor 14 %, the pairs' flicker
9 % and the tails 6 %. The loads are the largest lever left, and a longer or cascoded load is the change to
try first when the cell is next revised. The gm/Id tables hold the loads at L 2 only.

The three trims
---------------

Each trim was sized at the chosen point for 4.5 % steps at its worst corner and then held to the 5 % limit
and to reaching 10 MHz at every corner.

===========  =======  =======  =======  ==========  =================================================
trim         span ss  span tt  span ff  worst step  outcome
===========  =======  =======  =======  ==========  =================================================
thermometer  1.856    1.880    1.882    4.50 %      meets every step and reaches 10 MHz everywhere
cascade      1.725    1.739    1.743    4.50 %      meets every step and reaches 10 MHz everywhere
binary       1.544    1.555    1.554    4.50 %      ss reaches only 9.26 MHz, ff comes down only to
                                                    10.16 MHz
===========  =======  =======  =======  ==========  =================================================

The rebuilt unit's leverage falls less than the landed cell's, from 0.70 at the ff tuned code to 0.55 at the
ss tuned code, so at this point a single-ratio cascade also spans the corners. The schematic keeps the
thermometer, whose fifteen segments are each sized from the leverage at their own code and so step evenly
whatever the leverage does. Its span is the wider of the two. The tt tuned code is 7, and the sixteen levels
run from 0.656 to 1.727 of the tt tuned current. ``design.toml`` records each level and segment.

The other arrangement
---------------------

The fixed degenerated pair with a translinear current-gain stage was searched over the same grid, and every
one of its 10800 points could be sized. Its best point (D 1.5, gm/Id 21, 2.8 pF, units 3, 1, 5, 5, node B
scaled by 0.9, overhead 5/12) misses four rows besides the area, and it is kept as the attempt in
``design.toml``.

================  =========  ============  ===============  ===============  ===============
row               unit       limit         tt               ss               ff
================  =========  ============  ===============  ===============  ===============
q_tuned                      4 to 6        4.08             3.999 (MISS)     4.11
supply_current    uA         <= 400        342              433 (MISS)       296
noise             nV/rtHz    <= 60         59.6             69.7 (MISS)      53.1
thd               %          <= 1          0.907            0.579            1.17 (MISS)
headroom          mV         >= 50                          118
area (block)      um2        <= 25000      41010 (MISS)
================  =========  ============  ===============  ===============  ===============

It does what it was meant to do for the trim. D stays at 1.50 at every tuned code and the leverage is 1, so
a cascade of switched-ratio mirrors would serve. The cost is the gain stage itself. Its own noise is 42.4,
48.2 and 39.2 nV/rtHz at tt, ss and ff, more than any group of the pair's, so kappa of the pair and stage
together is 9.9 to 12.5, and the stage's current adds to the supply. The trim in the pairs' bias meets the
same rows with kappa near 5, so it is the better of the two at this specification.

Against the plan's budget
-------------------------

"Cual architecture" (Worked budget) worked a first cut on paper with H0 = 3, G = 215 uS at tt and 1.7 pF
per integrator. The equations do not reach H0 = 3, because THD at ff holds H0 near 1.8 with these pairs.
Every unit set of the grid with more than two Gm_in units per Gm_q unit misses THD at ff at the chosen
capacitor, with THD of 1.22 to 1.66 %. At H0 = 1.78 and Q = 4.1 the noise factor
F = (H0/Q + 1/Q + 2)/(H0/Q)² of "Cual architecture" (Noise) is about 14 instead of 7.8, so G must be about
twice the plan's for the same kappa.

==================================  =====================  ===================
quantity                            plan, Worked budget    first cut
==================================  =====================  ===================
G = Gm_1 = Gm_fb at tt              215 uS                 450 uS
floating capacitor per integrator   1.7 pF                 3.06 and 3.78 pF
H0                                  3                      1.78
node A swing for 100 mVppd in       300 mVppd              178 mVppd
kappa of the cell                   5                      4.75 to 5.39
D at the ss, tt, ff tuned codes     1.8, 1.5, 1.32         1.48, 1.33, 1.24
supply current at ss                355 to 385 uA          339 uA
MIM area                            about 1700 um2         3420 um2
==================================  =====================  ===================

The smaller swing at node A is what lets THD meet at ff, and the larger G buys the noise back. D at tt is
1.3 rather than 1.5, which lowers the ss tuned D to 1.48 and with it the ss current.

Checked against a unit in simulation
------------------------------------

The first version of this page (commit 9d6ce36) chose a point whose unit had 0.7 um mirror fingers at L 1,
sized from curves swept at W 10. Simulating that unit with the cell's own benches showed that the equations
of that commit were wrong about it, and the equations were corrected before the cell was rebuilt. The probe
is ``python tests/cases/unit_probe/run_probe.py`` at commit 1e0adee, which runs the schematic benches on a
design point beside the present equations.

- The unit of 9d6ce36, at its 2.35 uA bias, keeps only 27.5 mV on its main tails ``XMTA`` and ``XMTB``
  at ss and twice the bias, against the 50 mV design margin that the equations of that commit had sized
  them for about the bias they first sized the unit at, and leaves the CMFB tails ``XMTCA`` and ``XMTCB``
  in triode (-25.7 mV). The present equations give -17.8 mV for it.
- Fingers far narrower or wider than the swept one carry a different current per micron. At the same VGS a
  pair finger of 7.04 um carries about 30 % more current per micron than one of 2.5 um, and its gds/Id is
  about 20 % higher (``cual.gmid.measure`` of ``PAIR`` at both widths at tt, VGS 0.64 to 0.70 V). With
  7.04 um fingers the rebuilt cell's output conductance came out 19 % above the equations after extraction
  (a run of an uncommitted intermediate design).

What changed in the equations and the cell:

- Mirror units are 4 um long, with their own curves swept at W 2 um (``TAIL_LONG``, ``DIODE_LONG``), and no
  finger is narrower than half its swept width. The pair is split into fingers near its swept 2.5 um.
- The loads' curves are taken at each corner's VDD less the output common mode, not at tt's 0.85 V, and the
  pair's and the CMFB pair's with the source at 0.3 V, where the cell puts them.
- The tails are widened until they keep the design margin about the trim-centred bias, not only about the
  bias the unit was first sized at.
- Six-unit tails with one steered unit settled the common mode too slowly after extraction, and with a 1:2
  steered mirror overshot by half (runs of uncommitted intermediate designs). Each CMFB tail and the steered
  diode are now as many units as a steered load, two, so the overhead is 5/12 instead of the quarter the
  first version of this page assumed.

With these the rebuilt unit's Gm, leverage, kappa, noise and supply current agree with its schematic within
5 % at every corner, its output conductance within 7 %, and its least saturation margin is read 4 mV high
at ss (the same probe, ``rebuilt``). ``tests/test_rebuilt_cell.py`` holds kappa, Gm and leverage at tt and
ss within 10 %.

Attempts
--------

With D, gm/Id and the unit counts fixed, noise falls and supply current and area rise with the capacitor,
because Gm = 2·ω0·C at the tuned code. The overhead moves only the supply current. The table gives
``cual.sizing.first_cut`` of each choice (D 1.3, gm/Id 21, units 2, 1, 5, 5, node B scaled by 0.9) at commit
1e0adee, and its area at 5/12 at commit 0e60091.

=========  ===========  =======  =====================  ======================  ========  ===========
capacitor  noise at ss  Q at ss  supply at ss, 0.5 uA   supply at ss, 5/12 uA   THD ff    area um2
=========  ===========  =======  =====================  ======================  ========  ===========
2.8 pF     66.5         4.020    303                    280                     0.894 %   75030
3.0 pF     64.1         4.015    324                    299                     0.891 %   76350
3.2 pF     62.0         4.011    346                    319                     0.886 %   78780
3.4 pF     59.98        4.007    367                    339                     0.884 %   80250
3.6 pF     58.2         4.003    388                    359                     0.881 %   81840
3.8 pF     56.5         4.000    410                    378                     0.879 %   83440
=========  ===========  =======  =====================  ======================  ========  ===========

Noise (nV/rtHz) falls below 60 only from 3.4 pF, and with that estimate every capacitor misses the area row
about three times over. 3.4 pF was chosen when the area estimate read 24,800 um2 there and 25,750 um2 at 3.6
pF, so it seemed the only capacitor at which both rows are met. Ranked by the worst row other than the area,
3.6 pF comes ahead of it, with Q at ss 0.003 (0.08 %) inside its limit against the 0.02 nV/rtHz (0.03 %) of
noise at 3.4 pF. At the same capacitor a pair gm/Id of 20 gives 63.4 nV/rtHz and 19 gives 66.6, with Q at ss
below 4, which is why the point sits at the top of the gm/Id range. The grid stops at 21 because the pairs'
linear range shrinks with gm/Id and THD at ff rises with it (0.74, 0.81 and 0.88 % at 19, 20 and 21).

Q sits near 4.1 rather than 5. At the chosen capacitor, the unit sets that centre it cost another row:
(3, 1, 6, 6) gives Q of 4.80 at tt but THD of 1.61 % at ff, and (5, 2, 12, 12) gives 4.81 but THD of 1.22 %
and an area of 117,800 um2 (the estimate of commit 0e60091). A longer or cascoded load, which lowers the
nodes' output conductance, would raise Q without more units.

The search itself went through three grids. The first stopped at 3 pF and gm/Id 20 with mirror units at
L 1, and its best point missed noise at ss by 5.5 nV/rtHz. Widening it to 4.2 pF and a quarter overhead
gave the point of 9d6ce36, which the unit probe above overturned. The present grid adds node B at 0.9 and
unit sets with two Gm_q units.

Points that could not be sized
------------------------------

Of the pair-bias grid's 10800 points, 1440 could not be sized, for the following reasons (from
``cual.sizing.search`` on the same grid at commit 1e0adee, its refusals sorted by reason):

====  ===========================================================================================
      reason
====  ===========================================================================================
839   the trim's centring needs a multiplier beyond the tabled 0.25 to 4 times the current
302   the main tails keep less than 50 mV at ss at twice the centred bias, however wide they are
      made
183   a device's current density lies outside the gm/Id table
116   no trim level from 0.25 to 4 times the tt current tunes f0 to 10 MHz at ss
====  ===========================================================================================

With the area estimate of commit 1e0adee, exactly one of the 9360 points that could be sized met every
row, the chosen point, and the area was the worst row of 6488 of the others. With the drawn area (the
search at commit 0e60091 named above), none meets every row and 11 meet every row but the area. The worst
row other than the area of the remaining 9349 is the supply current at ss for 4893 of them, noise at ss
for 2341, THD at ff for 1870, Q at ss for 129 and the headroom at ss for 116. The gain-stage grid sized all
of its 10800 points, none meets every row but the area, and its best point is the attempt given under The
other arrangement, as before.

What the first cut leaves out
-----------------------------

The first cut is the equations' prediction, not a measurement of a biquad. Each of the following is left to
the issue that builds the part, and the biquad's rows stay on ``signoff/pending`` until its benches hold
them.

- The margins on noise and Q at ss are far smaller than the equations' tolerance against simulation.
- The area counts the tiles' boxes alone. It leaves out the block's ring, the nets between columns and
  the divider, prices the MIM plates at their own area rather than the MIM tile's budget of 4,400 um2, and
  counts the bias and trim as the ``bias_trim`` that the row placer draws. A point other than the
  committed one scales the drawn tiles by gate area instead of drawing its own.
- Each node's common-mode loop is sized with the node. The first cut carries the CMFB pair's first width
  only, and leaves the CMFB devices out of the unit's headroom.
- THD comes from the first-order theory of the pairs' cubic term. It over-predicts HD3 at larger signals
  (``tests/test_biquad_equations.py``, ``test_hd3_at_f0[all]``, a listed miss).
- The supply current does not depend on VDD, and the bias and trim are counted as six unit bias currents.
- In the gain-stage arrangement the stage's own headroom is not modelled.
- Mismatch, the crossing corners and the supply range are not in the first cut.
