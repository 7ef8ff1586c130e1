Biquad first cut
================

The proving block is a two-integrator loop of four transconductors (Gm_in, Gm_q, Gm_1 and Gm_fb) with a
floating MIM capacitor on each of its two nodes. Its first cut is the design point that the equations alone
give, before any transistor-level biquad exists. It fixes the unit transconductor that the cell must be
rebuilt to, how many units each transconductor takes, the capacitors, the trim and its levels, and the
predicted figure of every binding row at tt, ss and ff. The point is written to
``blocks/biquad/design.toml`` by

    cual size targets/bpf_10mhz.toml --first-cut

Every figure on this page comes from that command at commit f340030 (4 minutes on 7 cores), unless another
run is named. The limits are those of the specification in ``signoff/biquad.limits.toml``.

How the point is found
----------------------

The equations are ``cual.equations`` and ``cual.sizing``. For one choice of the free variables they size a
unit cell from the gm/Id tables, build the biquad from units of it, and find each corner's tuned code, the
trim level at which f0 is nearest 10 MHz. At that code they give f0, Q and H0 in the general unequal form
with each node's output conductance and device capacitance, THD from the pairs' transfer curve, the
input-referred noise at f0 from the cell's noise model by device group at the corner's temperature, the
supply current with every branch that scales with the code, the saturation margin of every signal-path
device at the ss tuned code with full swing, and an area estimate. The tests hold f0, Q, H0, noise and HD3
against a behavioural biquad in ngspice, the cell's noise, D, current and saturation margins against
simulations of the landed cell, and the supply current and the area against hand counts. The design review
table names the tests of findings 10 to 13.

The free variables are the degeneration factor D at tt, the pair's gm/Id, the floating capacitor, the unit
counts of the four transconductors, the scaling of node B, and the share of the pair current that the load
bias and CMFB branches draw (the overhead). ``cual size`` evaluates every combination of the grid in
``cual.sizing`` for each arrangement and keeps the point whose worst row lies furthest inside its limit,
measured as a fraction of the limit.

===========================  ===========================================
variable                     grid
===========================  ===========================================
D at tt                      1.3, 1.5, 1.7, 2.0
pair gm/Id                   14, 16, 18, 19, 20, 21
floating capacitor per node  1.8, 2.4, 3.0, 3.3, 3.6, 3.9, 4.2 pF
units (in, q, 1, fb)         (2, 1, 5, 5), (3, 1, 5, 5), (3, 1, 6, 6), (5, 2, 10, 10), (4, 2, 11, 11),
                             (5, 2, 11, 11), (6, 2, 11, 11)
node B scaling               1.0, 0.8
overhead                     0.5, 0.25
===========================  ===========================================

Two arrangements of "Cual architecture" (Worked budget) are searched over the same grid. In the first the
trim sets the tail current of every pair. In the second each degenerated pair runs at a fixed bias and a
translinear current-gain stage after it takes the trim.

The chosen point
----------------

The trim in the pairs' own bias meets every row, and the schematic will use it. Of its 4704 grid points,
2920 could be sized and 1784 could not (see Points that could not be sized). The chosen point is the only
one of the 2920 that meets every row.

====================================  ===========================================
quantity                              value
====================================  ===========================================
arrangement                           trim in the pairs' bias, thermometer trim
units (Gm_in, Gm_q, Gm_1, Gm_fb)      2, 1, 5, 5
floating capacitor, node A and B      3.6 pF each (node B not scaled)
D at tt, pair gm/Id                   1.5, 20
load bias and CMFB share              0.25 of the pair current
pair                                  W 9.68 um, L 0.5 um, two fingers a side
degeneration                          ``res_high_po_0p35``, L 4.73 um
tail unit, load unit                  W 0.70 / L 1 (three a side), W 2.52 / L 2 (two a side)
====================================  ===========================================

Predicted rows at each corner's tuned code, with the margin to the limit in brackets:

================  =========  ============  ==============  ==============  ==============
row               unit       limit         tt              ss              ff
================  =========  ============  ==============  ==============  ==============
f0_tuned          %          <= 2.5        0.003 (+2.5)    1.89 (+0.61)    0.91 (+1.59)
trim_step         %          <= 5          4.50 (+0.50)    4.50 (+0.50)    4.50 (+0.50)
trim_low          MHz        <= 10         7.46 (+2.54)    5.80 (+4.20)    9.72 (+0.28)
trim_high         MHz        >= 10         14.09 (+4.09)   10.63 (+0.63)   18.48 (+8.48)
q_tuned                      4 to 6        4.51 (+0.51)    4.41 (+0.41)    4.54 (+0.54)
supply_current    uA         <= 400        227 (+173)      387 (+12.8)     151 (+249)
noise             nV/rtHz    <= 60         52.5 (+7.5)     59.6 (+0.42)    47.3 (+12.7)
thd               %          <= 1          0.547 (+0.45)   0.208 (+0.79)   0.986 (+0.014)
headroom          mV         >= 50                         70.4 (+20.4)
area (block)      um2        <= 25000      11360 (+13640)
================  =========  ============  ==============  ==============  ==============

Three rows bind, each at its own corner, as "Cual architecture" (Trim coverage) expects. Noise binds at ss,
where kT is 1.33 times its tt value and D is highest, with 0.42 nV/rtHz (0.7 %) to spare. THD binds at ff,
where the tuned code runs the pairs at two thirds of their tt current with the least degeneration, with
0.014 % (1.4 %) to spare. Supply current binds at ss, the highest tuned code, with 12.8 uA (3.2 %) to spare.
The noise and THD margins are smaller than the 10 % to which the tests hold the equations against
simulation, so the transistor-level biquad can still miss either row. The trim reaches 10 MHz with least room
at ff (the lowest level is 2.8 % below) and at ss (the highest is 6.3 % above).

The transconductor it asks for
------------------------------

The cell must be rebuilt to the following unit, figures at each corner's tuned code. The multiplier is the
trim level against the tt tuned code, IB the unit's bias current, the pair current that of both sides of one
unit, and the linear range the differential input at which the unit's incremental Gm has fallen by 10 %.

======  ==========  =====  =======  ====  =====  ======  ========  =====  ====  ====  =======  =======
corner  multiplier  IB uA  pair uA  D     Gm uS  linear  leverage  kappa  H0    Q     A mVpp   B mVpp
                                                 mV                                   diff.    diff.
======  ==========  =====  =======  ====  =====  ======  ========  =====  ====  ====  =======  =======
tt      1.000       2.35   13.12    1.49  95.5   55      0.550     4.82   1.77  4.51  177      180
ss      1.679       4.38   22.21    1.74  106.8  93      0.427     5.24   1.73  4.41  173      176
ff      0.667       1.56   8.73     1.33  84.8   42      0.645     4.48   1.78  4.53  178      181
======  ==========  =====  =======  ====  =====  ======  ========  =====  ====  ====  =======  =======

Gm is one unit's, so Gm_1 and Gm_fb are five times it (478 uS at tt). D at the tuned code follows R·C as
finding 12 says, 1.49 at tt, 1.74 at ss and 1.33 at ff, against the plan's 1.5, about 1.8 and about 1.32.
The ss tuned code needs 1.68 times the tt trim level. The constant-gm bias itself gives 1.11 times the tt
current at ss at a fixed code (2.61 against 2.35 uA), so the unit at the ss tuned code carries 1.86 times its
tt current.

κ is near 5 at every corner, which is what finding 11 asks of the rebuilt cell. The pair is 3.3 times as
wide as the landed cell's (W 9.68 against 2.92 a finger, at the same L), which removes most of its flicker
noise.

The noise budget
----------------

The biquad's input-referred density at f0 by device group, in nV/rtHz. Every unit sits at one operating
point, so each group's share of the biquad's noise power is its share of one unit's. The groups add in
power.

======  ==============  ==============  =====  =====  ========  =====
corner  pairs, thermal  pairs, flicker  tails  loads  resistor  total
======  ==============  ==============  =====  =====  ========  =====
tt      34.0            15.8            16.0   25.5   21.2      52.5
ss      36.6            16.2            21.0   28.5   26.4      59.6
ff      31.2            15.8            11.6   24.1   17.4      47.3
======  ==============  ==============  =====  =====  ========  =====

The pairs' thermal noise is 38 % of the power at ss, the loads 23 %, the resistor 20 %, the tails 12 % and
the pairs' flicker 7 %. The loads are the largest lever left. A lower load gm/Id is held back by the gm/Id
table at L 2 (gm/Id 6 lies outside it at tt) and, at gm/Id 5, by the load-bias tail leaving saturation at
ss at twice the bias (see Attempts).

The three trims
---------------

Each trim was sized at the chosen point for 4.5 % steps at its worst corner and then held to the 5 % limit
and to reaching 10 MHz at every corner.

===========  =======  =======  =======  ==========  =================================================
trim         span ss  span tt  span ff  worst step  outcome
===========  =======  =======  =======  ==========  =================================================
thermometer  1.834    1.890    1.900    4.50 %      meets every step and reaches 10 MHz everywhere
cascade      1.664    1.701    1.716    4.50 %      ss reaches only 9.84 MHz
binary       1.468    1.486    1.497    4.50 %      ss reaches only 9.03 MHz, ff comes down only to
                                                    10.32 MHz
===========  =======  =======  =======  ==========  =================================================

The pair's leverage falls from 0.65 at the ff tuned code to 0.43 at the ss tuned code, so only the fifteen
thermometer segments, each sized from the leverage at its own code, step evenly across the span, as finding
10 found. The tt tuned code is 7, and the sixteen levels run from 0.637 to 1.943 of the tt tuned current.
``design.toml`` records each level and segment.

The other arrangement
---------------------

The fixed degenerated pair with a translinear current-gain stage was searched over the same grid, and every
one of its 4704 points could be sized. Its best point (D 1.5, gm/Id 21, 3.3 pF, units 5, 2, 10, 10, node B
not scaled, overhead 0.25) misses four rows, and it is kept as the attempt in ``design.toml``.

================  =========  ============  ===============  ===============  ===============
row               unit       limit         tt               ss               ff
================  =========  ============  ===============  ===============  ===============
q_tuned                      4 to 6        4.52             4.45             4.53
supply_current    uA         <= 400        376              474 (MISS)       327
noise             nV/rtHz    <= 60         61.2 (MISS)      72.0 (MISS)      54.3
thd               %          <= 1          0.900            0.575            1.183 (MISS)
headroom          mV         >= 50                          169.5
area (block)      um2        <= 25000      13430
================  =========  ============  ===============  ===============  ===============

It does what it was meant to do for the trim. D stays at 1.50 at every tuned code and the leverage is 1, so
a cascade of switched-ratio mirrors would serve. The cost is the gain stage itself. Its own noise is 45.0,
51.3 and 41.4 nV/rtHz at tt, ss and ff, more than any group of the pair's, so κ of the pair and stage
together is 8.5 to 10.9, and the stage's current adds to the supply. The trim in the pairs' bias meets the
same rows with κ near 5, so it is the better of the two at this specification.

Against the plan's budget
-------------------------

"Cual architecture" (Worked budget) worked a first cut on paper with H0 = 3, G = 215 uS at tt and 1.7 pF
per integrator. The equations do not reach H0 = 3, because THD at ff holds H0 near 1.8 with these pairs.
Every unit set of the grid with more than two Gm_in units per Gm_q unit misses THD at ff at the chosen
capacitor, with THD of 1.39 to 1.82 %. At H0 = 1.77 and Q = 4.5 the noise factor
F = (H0/Q + 1/Q + 2)/(H0/Q)² of "Cual architecture" (Noise) is about 17 instead of 7.8, so G must be about
twice the plan's for the same κ.

==================================  =====================  ===================
quantity                            plan, Worked budget    first cut
==================================  =====================  ===================
G = Gm_1 = Gm_fb at tt              215 uS                 478 uS
floating capacitor per integrator   1.7 pF                 3.6 pF
H0                                  3                      1.77
node A swing for 100 mVppd in       300 mVppd              177 mVppd
κ of the cell                       5                      4.5 to 5.2
D at the ss, tt, ff tuned codes     1.8, 1.5, 1.32         1.74, 1.49, 1.33
supply current at ss                355 to 385 uA          387 uA
MIM area                            about 1700 um2         3600 um2
==================================  =====================  ===================

The smaller swing at node A is what lets THD meet at ff, and the larger G buys the noise back. The supply
current meets only because the load-bias and CMFB branches are ratioed down to a quarter of the pair current.

Attempts
--------

The search grid was widened once. The first grid stopped at 3 pF and gm/Id 20. In a run of an earlier,
uncommitted version of the search, its best point was the chosen one at 3.0 pF, which misses noise at ss by
5.5 nV/rtHz (first line of the table below). With D, gm/Id and the unit counts fixed, noise falls and
supply current rises with the capacitor, because Gm = 2·ω0·C at the tuned code. The overhead of the
load-bias and CMFB branches moves only the supply current. The table gives ``cual.sizing.first_cut`` of each
choice (D 1.5, gm/Id 20, units 2, 1, 5, 5, node B not scaled) at commit f340030.

=========  ===========  ===========================  ============================  ========
capacitor  noise at ss  supply at ss, overhead 0.5   supply at ss, overhead 0.25   THD ff
=========  ===========  ===========================  ============================  ========
3.0 pF     65.5         384                          323                           0.991 %
3.3 pF     62.3         422                          356                           0.988 %
3.6 pF     59.6         459                          387                           0.986 %
3.9 pF     57.3         497                          419                           0.982 %
4.2 pF     55.4         536                          452                           0.976 %
=========  ===========  ===========================  ============================  ========

Noise (in nV/rtHz) does not depend on the overhead, and supply current (in uA) rises with the capacitor, so
only the quarter overhead leaves a capacitor, 3.6 pF, at which both rows are met. A pair gm/Id of 22 misses
THD at ff (1.25 % at 3.3 to 4.2 pF, D 1.5), which is why the grid stops at 21.

Two other changes were tried at the 3.0 pF point (overhead 0.5) with the same code, by changing the unit
cell's targets for one run, and did not help. Tail units started at gm/Id 8 instead of 10 are widened again
for headroom and lower noise at ss by only 0.2 nV/rtHz, and at 6 they are widened to the same width as at 8.
Loads at gm/Id 6 lie outside the gm/Id table at L 2, and at gm/Id 5 the load-bias tail ``XMTF`` keeps only
16 mV of saturation margin at ss at twice the bias, against 50.

Q sits near 4.5 rather than 5, because each node's output conductance adds to the damping. At the chosen
capacitor, the unit sets that centre it cost another row. (4, 2, 11, 11) gives Q of 4.91 at tt and noise of
65.0 nV/rtHz at ss, and (3, 1, 6, 6) gives 5.26 and THD of 1.76 % at ff. The search keeps (2, 1, 5, 5),
whose Q has 0.41 of margin at ss.

Points that could not be sized
------------------------------

Of the pair-bias grid's 4704 points, 1784 could not be sized, for the following reasons (from
``cual.sizing.search`` on the same grid at commit f340030, its refusals sorted by reason):

====  ===========================================================================================
      reason
====  ===========================================================================================
798   a device of the unit keeps less than 50 mV of saturation margin at ss at twice the bias,
      however wide its tail units are made
672   a device's current density lies outside the gm/Id table
198   no trim level from 0.25 to 4 times the tt current tunes f0 to 10 MHz at ss
116   the tuned code needs more than 4 times the tabled current
====  ===========================================================================================

Of the 2920 points that could be sized, exactly one meets every row, the chosen point. The worst row of the
others is the headroom at ss for 915 of them, THD at ff for 914, supply current at ss for 710 and noise at
ss for 381. The gain-stage grid sized all of its 4704 points, and none meets every row.

What the first cut leaves out
-----------------------------

The first cut is the equations' prediction, not a measurement of a biquad. Each of the following is left to
the issue that builds the part, and the biquad's rows stay on ``signoff/pending`` until its benches hold
them.

- The margins on noise at ss and THD at ff are smaller than the equations' tolerance against simulation.
- The overhead of 0.25 ratios the load-bias and CMFB branches down from ``gm_ota``'s half. The common-mode
  loop must be settled again at that ratio (rows ``ota_cm_overshoot`` and ``ota_cm_settle``) when the cell
  is rebuilt.
- The CMFB devices are not part of the unit's sizing or of the headroom row. Each node's common-mode loop is
  sized with the node.
- THD comes from the first-order theory of the pairs' cubic term. It over-predicts HD3 at larger signals
  (``tests/test_biquad_equations.py``, ``test_hd3_at_f0[all]``, a listed miss).
- The supply current does not depend on VDD, and the bias and trim are counted as six unit bias currents.
- The area counts the MIM plates, the units scaled by gate area from the landed cell's 1699 um2, and one
  landed cell for the bias and trim.
- In the gain-stage arrangement the stage's own headroom is not modelled.
- Mismatch, the crossing corners and the supply range are not in the first cut.
