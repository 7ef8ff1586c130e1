Biquad at transistor level
==========================

The proving block is a two-integrator gm-C loop. Node A (``OUTP``, ``OUTN``) carries the bandpass output
and node B (``BP``, ``BN``) the lowpass state. ``cual biquad`` writes its schematic,
``blocks/biquad/biquad.spice``, from the first cut (``blocks/biquad/design.toml``, see "Biquad first cut"),
the gm cell's design point and the bias cell's, through the template ``src/cual/templates/biquad.spice.j2``.
``cual build`` writes it again under ``build/`` and sign-off compares the two. The block's layout is not
drawn yet, so every row is held on this schematic. The rows hold with 0.2 pF from each output to VSS. A
larger load lowers f0 at every code, so that at ss the highest code can miss 10 MHz.

Schematic
---------

.. list-table::
   :header-rows: 1

   * - part
     - instances
     - from, to
     - made of
   * - Gm_in
     - ``XIN1``, ``XIN2``
     - input to node A
     - two ``gm_core`` units on ``IBIN``
   * - Gm_q
     - ``XQ1``
     - node A to itself, inputs crossed
     - one unit on ``IBQ``
   * - Gm_1
     - ``XG1_1`` to ``XG1_5``
     - node A to node B
     - five units on ``IB1``
   * - Gm_fb
     - ``XFB1`` to ``XFB5``
     - node B to node A, inputs crossed
     - five units on ``IBFB``
   * - loads and common-mode loop of node A
     - ``XNA`` (``node_a``)
     - node A
     - eight units' worth, on ``IBCMA``
   * - loads and common-mode loop of node B
     - ``XNB`` (``node_b``)
     - node B
     - five units' worth, on ``IBCMB``
   * - integrating capacitors
     - ``XC`` (``mim_array``, plates ``XCA1`` to ``XCA4`` and ``XCB1`` to ``XCB4``)
     - across each node
     - ``cap_mim_m3_1`` plates of 19.41 and 21.58 um, two each way round
   * - bias and trim
     - ``XBIAS``
     - every bias input
     - ``bias_trim``
   * - common-mode reference
     - ``XDIV`` (``divider``, units ``XRV1`` to ``XRV36``)
     - VDD to VSS, tap at ``VCM``
     - 36 equal ``res_xhigh_po_0p35`` units, 21 below the tap, and two shorted dummies ``XRD1`` and
       ``XRD2`` on VSS

``gm_core`` is ``gm_ota`` without its loads and common-mode loop: the bias diode, the two tails of six
fingers, the six-finger pair a side and its degeneration, exactly as in the gm cell. Every unit has its own
bias diode, and the units of one transconductor have their ``IB`` pins on one output of the bias cell,
which carries that many units. Each node's loads and common-mode loop repeat the gm cell's per unit, so a
node of N units has 4N fixed load fingers, 2N steered ones, 2N fingers in each CMFB tail and N fingers of
each CMFB pair device, all fed from one unit of bias. The node's loop therefore sees the same gain and
poles per unit as the gm cell's. The plates give the first cut's floating capacitance at tt
(3.06 pF on node A, 3.78 pF on node B) from the tabled plates' area and edge terms.

The divider puts ``VCM`` at 21/36 of the supply, 1.050 V at tt, 0.945 V at ss and 1.155 V at ff, and
draws about 3.5 uA at tt, 2.7 uA at ss and 4.5 uA at ff (each unit 14.4 kΩ at tt, from an op of one unit
run during the design and not recorded). The first cut assumed 0.95 V at every corner. With the tap at 19/36 (0.95 V at 1.8 V)
the common mode falls to 0.855 V at ss, and the tails of ``Gm_1`` left saturation at the low peak of the
swing (-3.6 mV of margin). At 20/36 the margin at ss was 28 mV, and at 21/36 it is 61 mV. These three
figures come from the THD bench's saturation margins, run on the schematic at ss with ``cual.ngspice``
during the design and not recorded, so we give them as the reason for the choice only. The bench input's
common mode stays at 0.95 V.

Benches
-------

Every bench drives ``INP`` and ``INN`` about 0.95 V, loads each output with 0.2 pF to VSS, sets the trim
code with ``alter`` on the ``TRIM`` sources and starts the bias core's operating point near its running
state with ``.nodeset``.

- ``trim`` (``benches/biquad/trim.sp``) runs an AC sweep from 3 to 30 MHz, 100 points a decade, at each of
  the 16 codes. f0 is where the imaginary part of the differential response crosses zero, and Q is f0
  over the -3 dB bandwidth. An op at the code nearest 10 MHz gives the supply current.
  ``cual.biquad_measure trim`` then prints ``code``, ``f0_err_pct``, ``step_max_pct``, ``f0_lowest_hz``,
  ``f0_highest_hz``, ``q_tuned`` and ``idd_ua``, and fails if the deck measured the current at another code
  or if the sweep never crosses 10 MHz. It also fails when f0 does not rise strictly from each code to the
  next, because the noise and THD benches find their code by a bisection that assumes it does.
- ``noise`` (``benches/biquad/noise.sp``) finds the tuned code by bisection (the end codes and then
  halving, six AC runs), and prints ``vin_nv``, the input-referred density at that code's f0. The input
  comes from one source through a balun, so ``.noise`` refers to the differential input.
- ``thd`` (``benches/biquad/thd.sp``) finds the code the same way and drives 100 mVppd differential at its
  f0 for 30 periods. ``cual.thd`` prints ``thd_pct`` over the last ten. Over the same ten periods the deck
  prints ``headroom_mv``, the least V\ :sub:`DS` - V\ :sub:`DSAT` of one unit of each signal-path group
  (the pair fingers and tails of each transconductor, and the fixed and steered loads of each node), and
  the device where it falls. Units of a group see the same voltages in the schematic, and once the layout
  is extracted the devices will need the names that ``cual.saturation`` matches.

``cual check`` (also ``make check``) runs ``signoff sim signoff/biquad.toml trim noise thd --schematic``
once for each of tt, ss and ff, without mismatch samples, and prints what sign-off prints. Each corner's
table is left in ``build/check/CORNER/spec/table.md``. The command judges nothing itself.

Figures
-------

From ``signoff run signoff/biquad.toml`` on the schematic at commit 55d500a. It ended in SIGNOFF OPEN:
every binding row below is met on the schematic at every corner. With the tiles extracted, ``trim_high``
and ``supply_current`` fail at ss (section Rows still open). The others stay open because the block's
layout does not exist, so sign-off cannot run them after extraction. The first cut's prediction for the same figure (``cual size
targets/bpf_10mhz.toml --first-cut`` at commit 1e0adee, as recorded in its design point) is in brackets,
with the error of the prediction against the schematic.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - tt
     - ss
     - ff
   * - tuned code
     - 8 (7)
     - 14
     - 2
   * - f0_tuned (at most 2.5 %)
     - 0.252 % (0.004)
     - 0.036 % (1.71)
     - 0.364 % (1.40)
   * - trim_step (at most 5 %)
     - 4.80 % (4.5, -6 %)
     - 4.76 % (4.5, -5 %)
     - 4.89 % (4.5, -8 %)
   * - trim_low (at most 10 MHz)
     - 7.156 MHz (7.445, +4 %)
     - 5.571 MHz (5.729, +3 %)
     - 9.154 MHz (9.714, +6 %)
   * - trim_high (at least 10 MHz)
     - 13.457 MHz (13.997, +4 %)
     - 10.411 MHz (10.635, +2 %)
     - 17.402 MHz (18.279, +5 %)
   * - q_tuned (4 to 6)
     - 4.345 (4.107, -5 %)
     - 4.182 (4.007, -4 %)
     - 4.421 (4.136, -6 %)
   * - supply_current at 1.8 V (at most 400 uA)
     - 245.0 uA (211.4, -14 %)
     - 380.4 uA (338.8, -11 %)
     - 172.8 uA (145.8, -16 %)
   * - noise (at most 60 nV/rtHz)
     - 52.86 (53.08, +0.4 %)
     - 59.97 (59.98, 0.0 %)
     - 47.94 (48.45, +1.1 %)
   * - thd (at most 1 %)
     - 0.335 % (0.531, +59 %)
     - 0.184 % (0.226, +23 %)
     - 0.462 % (0.884, +91 %)
   * - headroom with full swing
     - 137.7 mV, ``xin1.xmta``
     - 61.4 mV (80.1, +30 %), ``xfb1.xmta``
     - 169.5 mV, ``xin1.xmtb``

The supply current at ss is measured at 1.8 V, where the ss tuned code is 13. At 1.62 V the ss tuned code
is 14 and draws 389.2 uA.

Over 40 tt_mm samples (rows ``f0_mc`` and ``q_mc``) every sample tunes to within 2.01 % of 10 MHz and Q
lies between 4.191 and 4.597. These two figures come from ``signoff run signoff/biquad.toml`` at commit
04cfcdf, in the CI run on a clean clone.

The first cut predicts noise to 1 % and the trim's span to 2 to 6 %, high throughout, because the
schematic's f0 at each code is a little lower. It underestimates the supply current by 11 to 16 %, because
its budget gives the bias six units of current, where the bias cell draws 21 uA at the tt tuned code with
its outputs, and it has no common-mode divider. It overestimates THD by a factor of up to 1.9 at ff, which
the listed miss of its first-order HD3 model (``tests/test_biquad_equations.py``, larger signals) leads us
to expect. Q comes out
4 to 6 % above the prediction. The first cut put tt at code 7; the schematic tunes at code 8.

Rows still open
---------------

.. list-table::
   :header-rows: 1

   * - row
     - best figure
     - reason
   * - trim_high, supply_current
     - met on the schematic, as above
     - failing with the tiles extracted. With ``gm_core``, ``node_a``, ``node_b``, ``mim_array``,
       ``divider`` and ``bias_trim`` each taken from its extracted layout and joined at the biquad's nets
       (the top cell's own wiring not drawn), the highest code at ss falls short of 10 MHz, and at the ss
       process and temperature at 1.8 V the code nearest 10 MHz draws more than 400 uA. The schematic's
       MOSFETs carry no drain or source areas and no wiring, so the tiles' device capacitance lowers f0 at
       every code, and ss tunes at a higher code with more current
   * - f0_tuned, trim_step, trim_low, q_tuned, noise, thd, f0_mc, q_mc
     - met on the schematic, as above
     - the block's layout is not drawn, so the extracted items cannot run
   * - the crossings
     - failing with the tiles extracted
     - at tt with res and cap high, -40 C and 1.62 V the highest code falls short of 10 MHz, so no code
       lies within 2.5 % of it. The input-referred noise at the tuned code's f0 is above 60 nV/rtHz at
       ff and 125 C at both 1.62 and 1.98 V, at tt and 125 C, and at ss with res and cap low. At ss the
       schematic's noise is nearly the same as the extracted tiles', so that miss is the circuit's. The
       crossings are not kept as rows yet (``cual:crossings``)
   * - area
     - not measured
     - no layout. The bias cell alone is 30,852 um\ :sup:`2` (``signoff run signoff/biquad.toml`` at
       commit 419e09c) against 25,000 for the block, while the
       tiles ``gm_core``, ``node_a`` and ``node_b`` are 288.4, 2,795.4 and 2,046.8 um\ :sup:`2`
       (``signoff run signoff/biquad.toml`` at commit 353defb), so the bias cell must be redrawn first
   * - mc_* (six rows)
     - not measured
     - the ``mcprobe`` bench is not written

On the schematic the noise row at ss has 0.03 nV/rtHz to spare.

Not checked
-----------

- The block's layout, and every figure of the block after extraction beyond the joined tiles above.
- The common-mode loops of the nodes: no bench steps the common mode at the lowest, tuned and highest
  codes yet (``cual:cell:biquad``).
- Power-up of the whole block from 0 V, PSRR and f0 drift over temperature (stretch rows).
- Headroom over mismatch, and the saturation of devices other than one unit of each signal-path group.
