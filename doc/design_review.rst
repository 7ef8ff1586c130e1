Design review table
===================

The plan of the biquad ("Cual architecture") was reviewed before any design work, in "Design review of the
architecture". Its eighteen findings are listed here with what covers each one in this project. A second
review of the plan raised five more cases, which are listed between the first nine findings and the four
that came out later. The last five findings are those of the review of the layout revision. Where a finding
concerns a part that is not built yet, the row of ``signoff/pending`` that holds that part is named, and the
rule goes with that part when it is built. The gm cell ``gm_ota`` and the bias cell ``bias_trim`` are built
and signed off, and the biquad's schematic is drawn and held to its binding rows ("Biquad at transistor
level"). Its tiles are drawn and signed off ("Layout tiles"), but the block's own layout is not.

Findings of the first review
----------------------------

The failing cases are those that "Design review of the architecture" gives. The cell's figures in this
table come from ``signoff run signoff/biquad.toml`` (after extraction) and from
``cual benches`` (schematic), both at commit 045d8ed. The biquad's figures come from
``signoff run signoff/biquad.toml`` on its schematic at commit 55d500a.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 8 22 26

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - f0 off by a factor of 2
     - gm/(1 + gm Rs/2) is the differential current per differential volt, but a floating capacitor carries
       one side's current, so 150 uS with 2.4 pF gives 4.97 MHz.
     - major
     - unity gain at Gm/(2C), C about 1.2 pF
     - ``tests/test_equations.py``: the hand value of 150 uS into 1.2 pF (9.95 MHz), and the equations'
       unity-gain frequency against the cell driving a floating MIM plate within 10 % (9.85 against
       9.88 MHz at tt). The behavioural biquad within 2 % is ``cual:size:equations``.
   * - 2
     - Q moves with the trim through output conductance
     - At the ss tuned code, 2.2 times the current gives 2.2 times g, and Q falls to 3.6 to 4.0.
     - major
     - model g at each code, hold g below a fifth of the damping, Gm_q from repeated units
     - row ``ota_gout`` (1.66 uS at tt after extraction) and the equations' g within 10 % of it; the
       biquad's ``q_tuned`` on the schematic is 4.182 at ss and 4.421 at ff (limit 4 to 6); after
       extraction it is ``biquad:spec:q_tuned``.
   * - 3
     - trim leverage about 0.45
     - L = a/D, so L = 0.45 at D = 1.5; the ss tuned code needs about 2.2 times the tt current.
     - blocker
     - D near 1.5, DAC cells weighted from the leverage per code, current held at ss
     - row ``ota_leverage``: 0.48 at tt, falling from 0.55 to 0.42 across half to double bias. The weighted
       DAC is the bias cell's thermometer trim, whose rows ``bias_step_high`` and ``bias_step_low`` hold each
       current step against its design. On the biquad's schematic the largest f0 step is 4.80, 4.76 and
       4.89 % at tt, ss and ff, and the ss supply current at 1.8 V is 380.4 uA; after extraction they are
       ``biquad:spec:trim_step`` and ``biquad:spec:supply_current``.
   * - 4
     - THD fails, worst at ff
     - At H0 = 5 the pairs see 250 mV and clip; at ff the signal-to-bias ratio is 1.8 times tt's.
     - blocker
     - H0 about 2, node B scaled down, linear range sized at ff
     - rows ``ota_linear_p150`` and ``ota_linear_m150``: incremental Gm at 150 mV is 0.56 of Gm at 0 at ff
       against 0.68 at tt, so ff binds as found. The biquad's THD bench gives 0.335, 0.184 and 0.462 % at
       tt, ss and ff on the schematic, so ff binds there too; after extraction it is ``biquad:spec:thd``.
   * - 5
     - noise fails at ss
     - kT is 1.33 times tt's at 125 C and D rises with the code; flicker adds about 6 nV/rtHz per device.
     - blocker
     - noise held at ss and ff with tails, loads and flicker in the model
     - row ``ota_noise`` at every corner and ``tests/test_equations.py``: the equations, with tails, loads,
       flicker and body effect, against the cell's ``.noise`` within 10 % (28.2 against 28.0 nV/rtHz at
       tt). The biquad's noise on the schematic is 59.97 nV/rtHz at ss, 0.03 below the limit; after
       extraction it is ``biquad:spec:noise``.
   * - 6
     - no step lays out or extracts a returned point
     - A patched optimiser that reports its estimate changes nothing.
     - blocker
     - ``cual size`` builds, extracts and re-simulates the point
     - not built: ``cual:invariant:area``, ``cual:invariant:resimulation``, ``cual:fault:area_estimate``.
   * - 7
     - the W-cut and MIM faults can pass after the trim retunes
     - Halving one shared unit moves every pair together; halving half of C_A is trimmed back.
     - blocker
     - fault sizes from the equations; fault rows on the locked pending list
     - not built: ``cual:fault:mim_halved``, ``cual:fault:input_w_cut``.
   * - 8
     - the committed report is never rebuilt in CI
     - A template change grows the block and lands with the old area in the report.
     - minor
     - ``make test`` regenerates the report and fails on a difference
     - for the cell, three ``[[rebuilt]]`` entries hold the committed netlist, Magic script and sign-off
       rows equal to the ones ``make build`` writes in CI. The biquad's report is ``cual:report``.
   * - 9
     - the CI budget cannot absorb the trim searches
     - 57 runs of 16 codes leave about 2.3 s a step on 2 cores.
     - major
     - ``alter`` on the trim sources, bisection elsewhere, stage times measured
     - "CI budget" holds each stage's measured time, beginning with one tt_mm trim run of the biquad's
       schematic. The extracted biquad's is not measured until it is laid out.

Cases of the second review
--------------------------

Each case was checked with the shortest simulation at the level that exists, the gm cell. The decks and
the script that runs them are in ``tests/cases/second_review/``, and every number below comes from
``python tests/cases/second_review/run_probes.py`` at commit f1259e2, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 20 40 36

   * - #
     - case
     - what the simulation showed
     - outcome
   * - 1
     - the common-mode loop can be unstable, and the floating capacitors do not load it
     - Held, in the cell itself. The first cut (kept as ``gm_ota_first_cut.spice``), with the feedback
       diode driving all of each load through a 1:3 mirror, rings at 132 MHz with 631 mV peak to peak of
       common mode after a 20 mV step of VCM at tt. Its second pole is on the node that carries the loads'
       gates, and we estimate it near 20 MHz.
     - Fixed in ``gm_ota``: the feedback steers a third of each load through short devices, with a
       long sensing pair. The ``ota_cm`` bench steps VCM at half, nominal and double bias at every corner,
       and rows ``ota_cm_overshoot`` (at most 30 %) and ``ota_cm_settle`` (at most 100 ns) hold it. The
       cell rebuilt to the biquad's first cut, at a fifth of the landed cell's bias, gives 13.75 % and
       99.6 ns at worst after extraction, from ``signoff run signoff/biquad.toml`` at commit 1e0adee, so
       its settling has almost no margin. The planted fault ``cm_first_cut`` puts the cell's first version
       back, and ``ota_cm_settle`` catches it. For the biquad, whose nodes share loads and one feedback
       loop each, the same step at the lowest, tuned and highest codes goes with ``cual:cell:biquad``.
   * - 2
     - bias start-up is never simulated from power-off
     - Held for both cells. The gm cell, with every node discharged and its bias current ramped with VDD,
       reaches its operating point after fast (10 ns) and slow (10 us) ramps at every corner. The bias
       cell's beta-multiplier has the zero-current state. With its start-up branches every output is within
       2 % of its operating current from 1 us after a 1 us or a 1 ms supply ramp at every corner. Without
       them the extracted cell starts late or not at all after a 1 us ramp, and not at all after a 1 ms
       ramp at ss ("bias_trim: bias reference and trim", section Rows).
     - Rows ``ota_powerup_fast`` and ``ota_powerup_slow`` hold the gm cell's common-mode loop, and rows
       ``bias_powerup_fast`` and ``bias_powerup_slow`` the bias cell. The planted fault ``no_startup``
       removes both start-up branches, and ``bias_powerup_fast`` catches it. The biquad's own power-up, with
       the bias feeding every loop, and the crossings go with ``cual:cell:biquad``.
   * - 3
     - the noise budget leaves out the loads, and with them ss misses 60 nV/rtHz
     - Held, and by more than the case says. At ss the cell gives 34.2 nV/rtHz, of which the loads are
       23 % of the power, the pairs 60 % (flicker 14.8 of their 26.4 nV/rtHz), the tails 7 % and Rs 11 %.
       With the weights of "Cual architecture", section Noise (Gm 150 uS, Gm_in 60 uS, Gm_q 30 uS), every transconductor would need
       14.9 nV/rtHz or less, and this cell scaled to 167 uS would give about 121 nV/rtHz at ss for the
       biquad, 106 without its loads.
     - Still open for the biquad: the noise row is ``biquad:spec:noise`` and the first cut that must show a
       point meeting noise, THD and current together is ``cual:size:equations``. The cell's equations
       already count tails, loads, flicker and body effect.
   * - 4
     - PSRR passes by symmetry
     - Held in kind. With a 1 V source in series with VDD, the nominal cell's differential output gives
       299 dB at 1 MHz, which is numerical symmetry alone. Ten tt_mm samples give 60 to 75 dB (70 to 115 dB
       with the input offset nulled), above the 40 dB stretch limit at this level, with an ideal bias and
       an ideal VCM.
     - Not built yet: the psrr bench of the biquad must run on the 40 tt_mm samples, quote the worst, and
       take signal and supply gain both at 1 MHz. Its row is the stretch row ``psrr``, not on the pending
       list, so it goes with ``cual:cell:biquad``.
   * - 5
     - the planned bias cannot meet the 3 % drift row
     - Partly held. ``res_high_po_0p35`` rises 5.15 % from 27 to 125 C. With a fixed 5 uA bias the cell's
       unity-gain frequency falls 12.1 %, and with a bias current that scales as 1/R it falls 14.3 %. With
       an ideal constant-gm bias (the bias diode's gm times R held) it falls only 1.9 %, and 1.0 % at
       -40 C.
     - Built in ``bias_trim``: its core fingers are the pair's own, so the pairs' D = 1 + gm Rs / 2 at the
       tt tuned code stays between 1.249 and 1.290 from -40 to 125 C at tt, ss and ff after extraction,
       while the current rises 43 % over that range at tt (rows ``bias_degeneration_tt``, ``_ss`` and
       ``_ff``). The biquad's f0 drift is measured with the biquad (the drift row is a stretch row, with
       ``cual:cell:biquad``).

Two further points came out of these runs. ngspice draws the kit's mismatch while it parses the deck, before
``.spiceinit`` sets its seed, so fixed seeds did not fix the draws. The runner now writes the seed as a
deck option too, and ``tests/test_ngspice.py`` holds two runs with one seed equal and runs with two seeds
apart. The Gm = gm/(1 + gm Rs/2) of "Cual architecture", section The proving block, leaves out body effect, which reads Gm 6 % high at this design
point, so the equations now use D = 1 + (gm + gmb) Rs/2.

A third point is open for the biquad. With its inputs following VCM, as they do when they come from other
nodes, the cell at double bias loses its common mode after a 20 mV step of VCM: the output common mode moves
the wrong way, by 7.3 mV at tt and 27.5 mV at ss instead of following the step, although it settles within
33 ns (``cm_inputs_follow.sp`` in the same run). The tails' drains sit near 0.17 V there
and the pair's source follows its input, so the tail current follows the input common mode faster than the
feedback can correct. The ss tuned code needs about 2.2 times the tt current, so the biquad's headroom at
that code must be shown in ``cual:size:equations`` before its layout.

Later findings of the review
----------------------------

Four more findings came out once the landed cell was measured and the trim arithmetic was worked in full.
Their fixes are in "Cual architecture", sections Trim coverage, Noise and Worked budget. The failing cases
are those that "Design review of the architecture" gives. The tolerances and spans in the last column are
the limits that the tests hold, not measured results.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 8 22 26

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 10
     - neither four binary-weighted cells nor a single-ratio cascade spans the corners in even steps
     - The trim must span about 1.9, but binary cells with a 4.5 % first step reach at most 1.68. A cascade
       steps evenly only where L is flat, and with the cell's L falling from 0.62 to 0.36 its best single
       ratio spans about 1.75.
     - blocker
     - a 4-to-15 thermometer decode with each segment sized from L at its code, or a cascade where L is
       flat (the fixed-pair arrangement)
     - ``tests/test_trim.py``: with L of the landed cell (0.62 at half bias, 0.36 at double),
       ``test_binary_and_cascade_fall_short_of_the_span`` holds that binary cells and a single-ratio
       cascade sized for 4.5 % steps miss a span of 1.9, and ``test_thermometer_reaches_the_span`` that
       thermometer segments reach 1.045^15 with no step above 4.5 %. ``test_one_step_against_the_limit``
       fails a 5.1 % step and passes 4.9 % at codes 0, 7 and 14, the ``test_worst_step_*`` tests find the
       worst step in either order of corners and codes, and garbled levels fail. The trim bench's
       ``step_max`` at three corners is ``biquad:spec:trim_step``.
   * - 11
     - the cell's measured noise puts the planned biquad at twice the limit
     - The landed cell has kappa = 6.8 at ss. With the plan's 150 uS and H0 = 2 the biquad would give
       113 nV/rtHz at tt and 121 to 138 at ss, against 60.
     - blocker
     - a cell with kappa near 5 (four times the input gate area, longer loads and mirrors, or one tail node)
       and G near 240 uS at the ss tuned code with H0 near 3, and THD then binds at ff
     - ``tests/test_cell_noise.py``: the equations' noise and kappa against the cell's ``.noise`` at ss
       within 10 %, for the landed cell and for a copy with four times the input gate area. The deck is
       held to the cell's own benches first. ``tests/test_biquad_equations.py``,
       ``test_input_noise_at_f0``: the biquad's input-referred noise at f0 from the equations against a
       behavioural ``.noise`` run within 10 %, at 125 and -40 C. ``tests/test_rebuilt_cell.py``: kappa,
       Gm and leverage of the rebuilt ``gm_ota`` (kappa 4.75 to 5.39 in the first cut) against its
       benches at tt and ss within 10 %. The biquad's noise is ``biquad:spec:noise``.
   * - 12
     - D is not held at the tuned code, so the ss current is 2.2 times tt's, not 1.9
     - Because Gm at the tuned code must be 2 w0 C, D follows R C alone and is 1.5 at tt, about 1.8 at ss
       and 1.32 at ff. THD at ff must then hold with D near 1.32.
     - major
     - the equations carry D at each corner's tuned code, THD is sized at ff with that D, and the
       fixed-pair arrangement, which holds D, is weighed beside it
     - ``tests/test_tuned_code.py``, ``test_tuned_code``: at the tt, ss and ff tuned codes, the equations'
       bias current, D and supply current against a DC sweep of the cell's bias within 10 %.
       ``test_degeneration_formula_on_the_simulated_pair`` holds 1 + (gm + gmb) Rs/2 from the simulated
       pair against its gm/Gm. The bias cell holds the pairs' D at a fixed code within 1.249 to 1.290 over
       corners and temperature (rows ``bias_degeneration_tt``, ``_ss`` and ``_ff``). The biquad's
       schematic tunes at codes 8, 14 and 2 at tt, ss and ff, and meets every binding row there; after
       extraction they are the ``biquad:spec`` rows.
   * - 13
     - the budget's CMFB and bias line does not scale with the code
     - The fixed-load bias and CMFB tails of ``gm_ota`` follow the tail mirror, so at the ss tuned code
       they take 120 to 150 uA instead of the 40 budgeted. With finding 12 the ss supply comes to 355 to
       385 uA against 400.
     - major
     - budget those branches as a share of the pair current, or ratio them down and show the common-mode
       settling again
     - ``tests/test_tuned_code.py``: ``test_tuned_code`` on ``idd_ua`` holds the cell's supply current,
       with its fixed-load bias and two CMFB tails, against the sweep at each tuned code within 10 %, and
       ``test_ss_carries_about_twice_the_tt_current`` holds the ratio of ss to tt supply current within
       10 %. The first cut's search budgets these branches at 0.5 or 5/12 of the pair current
       (``OVERHEADS`` in ``src/cual/sizing.py``), and the rebuilt ``gm_ota`` draws 5/12 with six-unit
       tails. Its common-mode loop is held again by rows ``ota_cm_overshoot`` and ``ota_cm_settle`` after
       extraction. The node cells of the biquad repeat that budget per unit. The trim bench's ``idd_ua`` on
       the schematic is 380.4 uA at the ss tuned code at 1.8 V, with the bias cell and the common-mode
       divider, against 400; after extraction it is ``biquad:spec:supply_current``.

Findings of the layout revision
-------------------------------

The plan's Layout section was rewritten around tiles, and the optimiser's section added, after the landed
cells and the schematic were measured. The review of that revision found five faults, and "Design review of
the architecture" gives their failing cases. Most of what covers them belongs to the area optimiser, which
is not written yet. The biquad's figures in this table come from ``signoff run signoff/biquad.toml`` on its
schematic at commit 353defb.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 8 22 26

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 14
     - a 5 % margin on every row leaves the optimiser no feasible point
     - f0 spreads 1.82 at a fixed code, so the span must be 2.01, and fifteen steps of 4.75 % give at most
       2.006. The landed steps are 4.76 to 4.89 %.
     - blocker
     - the 5 % margin on noise, supply, THD and Q only, and a budget of the trim's own (largest nominal
       step plus three sigma over tt_mm at most 5 %, span over the corners, both passive crossings and
       three sigma of f0), with larger DAC unit fingers where the budget needs them
     - The trim bench runs on the schematic at tt, ss and ff, with the largest step 4.887 % at ff. After
       extraction it is ``biquad:spec:trim_step``. The passive crossings are ``cual:crossings`` and the
       optimiser that holds the margins is ``cual:size:optimiser``. The lock's pending list holds
       ``biquad:spec:trim_step_mc``, but ``signoff/pending`` does not list it yet and the specification has
       no such row, so sign-off does not judge the step over the 40 tt_mm samples.
   * - 15
     - trim_low and trim_high bind at the passive crossings, which the study does not run
     - At ss with res and cap low the lowest code reaches 9.646 MHz. The (3, 1, 3, 5) variant raises f0
       at a fixed code by about 4 %, so the lowest code there reaches only 10.04 to 10.10 MHz while the
       other corners pass.
     - major
     - both passive crossings in the study's set (trim bench only), the unit Gm recentred after every
       change of counts or capacitors
     - not built: ``cual:size:optimiser`` for the study and ``cual:crossings`` for the crossing runs. The
       lock's pending list holds ``biquad:spec:cross_*``, which ``signoff/pending`` does not list yet.
       Today the schematic's trim reaches 9.154 MHz at ff and 10.41 MHz at ss, at the three corners only.
   * - 16
     - the area estimate equals the drawn box, so the planted fault cannot be caught
     - The top cell places abutting tiles at the floorplan's coordinates inside the ring, so a patched
       optimiser that returns its estimate reports the same number.
     - blocker
     - the estimate is the tiles' box alone, without ring and the nets between columns, the record is held
       to the KLayout box of the run's GDS, and the test fails if estimate and box coincide
     - not built: ``cual:invariant:area`` and ``cual:fault:area_estimate``. The estimate counts the drawn
       tiles, ``bias_trim`` and the MIM plates, without ring or nets between columns ("Biquad first cut"),
       and ``tests/test_design_point.py`` holds the recorded tile boxes to the built GDS within 0.001 um, one
       database unit. ``cual floorplan`` prints the box of the tiles alone beside the planned box, 19,172
       against 20,639 um² with the bias cell at its budget, and ``tests/test_floorplan.py`` holds the first
       smaller than the second ("Layout tiles", The floorplan). No block is drawn, so there is no extracted
       box to compare them with.
   * - 17
     - the equations screen out the region the study must find
     - THD reads up to 1.9 times high at ff, and supply 11 to 16 % low, so a study that re-simulates only
       its equation-feasible best never sees the (3, 1, 3, 5) variant.
     - major
     - each figure calibrated per corner against the schematic, and every candidate within the model's
       error band of a limit re-simulated before it is kept or dropped
     - not built: ``cual:size:optimiser`` and ``cual:invariant:resimulation``. Today
       ``tests/test_design_point.py`` holds the committed point's supply current at tt within 20 % and its
       noise at tt within 10 % of the schematic benches, without calibration, and THD is not held against
       the schematic.
   * - 18
     - the area invariant test reads sign-off's report before sign-off runs
     - ``make test`` runs pytest before sign-off, and each sign-off run empties its folder, so on a clean
       checkout the test finds no ``report.json``.
     - major
     - the fault's test compares with the KLayout box of its own ``tests/cases`` run, and a make step
       after ``signoff run`` compares the block's record with ``report.json``
     - not built: ``cual:invariant:area`` and ``cual:fault:area_estimate``. No test reads ``report.json``
       today, and ``make test`` runs build, rules, pytest and sign-off in that order.

The review's smaller points are covered as follows.

- The MIM tile keeps other metal3 1.2 um from the bottom plates (capm.2b_a) and is drawn in 4,081 um² of
  its 4,400 um² budget, which ``tests/test_tiles.py`` holds ("Layout tiles", mim_array).
- capm.10 is in the rule deck beside the pairs' centroids, dummies and rings, and ``make rules`` runs it on
  every built tile. ``mim_array`` passes it, and planted plates over an edge of each of the six layers fail
  in ``tests/test_layout_deck.py`` ("Layout tiles", The rule deck).
- Each tile's own LVS proves the tile. ``gm_core``, ``node_a`` and ``node_b`` match with 16, 14 and 14
  devices and 6 ports each in the sign-off run above, and ``mim_array`` and ``divider`` with 8 devices and
  4 ports and 38 devices and 3 ports in ``signoff run signoff/biquad.toml`` at commit 0bafba5. The block's LVS, which proves the wiring between
  tiles, waits for its layout.

Found after the reviews
-----------------------

The first row comes from the project's own benches. The second comes from a session's runs of the biquad
with its tiles taken from their extracted layouts, which the project does not hold as a bench yet.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - finding
     - fix
     - covered by
   * - Raising the trim code while ``bias_trim`` ran shared the off segments' gate charge with ``VBP`` and
       stopped the core for good.
     - a start-up branch that restarts a stopped core
     - row ``bias_code_change``, fault ``startup_on_supply_edge``
   * - With the tiles extracted, ``trim_high`` and ``supply_current`` fail at ss, the crossings miss the trim
       cold and noise hot, and low-bias ss mismatch samples miss 10 MHz.
     - none yet, written as failing
     - pending ``trim_high``, ``supply_current``, ``cual:crossings``; the ss samples have no row
