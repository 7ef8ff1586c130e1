bias_trim: bias reference and trim
==================================

``bias_trim`` biases every transconductor of the biquad. A beta-multiplier makes a current that holds
gm times R of a pair finger, a 4-bit thermometer trim scales it in sixteen levels, and one ``pfet_01v8``
output per transconductor and per node's common-mode loop sources it into the gm cells' ``IB`` inputs.
``cual bias`` sizes the cell from the biquad's first cut (``blocks/biquad/design.toml``) and the gm cell
(``blocks/gm_ota/design.toml``), and writes ``blocks/bias_trim/design.toml``, the netlist
``blocks/bias_trim/bias_trim.spice``, the Magic script ``blocks/bias_trim/bias_trim.tcl`` and the cell's
sign-off rows ``signoff/bias_trim.rows.toml``. ``cual build`` rebuilds all but the design point, and sign-off
compares them.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.8 V nominal, 1.62 V at ss and 1.98 V at ff
   * - TRIM0 to TRIM3
     - input
     - trim code, static CMOS levels, TRIM3 the most significant bit
   * - IBIN, IBQ, IB1, IBFB
     - output
     - bias of Gm_in, Gm_q, Gm_1 and Gm_fb: 2, 1, 5 and 5 units
   * - IBCMA, IBCMB
     - output
     - bias of the common-mode loops of nodes A and B: 1 unit each

A unit is one gm cell's ``IB`` input, a diode of one ``nfet_01v8`` finger W 1.71 / L 4, which sinks
0.967 uA at the tt tuned code. Each output is that many fingers of the output mirror, so an output with
five units feeds five ``IB`` pins tied together.

Circuit
-------

**Core.** ``XMN1`` is one finger of the gm cell's input pair (W 2.35 / L 0.5), diode-connected on ``VBN``.
``XMN2A`` to ``XMN2D`` are four more such fingers with their sources on a string of twelve
``res_high_po_0p35`` resistors (``XR1`` to ``XR12``), each the pair's degeneration resistor of L 3.71. The
``pfet_01v8`` mirror ``XMP3A``/``XMP3B`` and ``XMP4A``/``XMP4B`` (29 fingers a side, W 0.5 / L 1) forces
equal currents in the two branches, with ``VBP`` on the diode side. The loop settles where

    Vgs(I / W) - Vgs(I / (4 W)) = (1 + gmb/gm) I R

where the factor 1 + gmb/gm appears because the four-finger side's source sits I R above its bulk. In
weak inversion this gives gm R = ln 4, whatever R and the process do. Because the core fingers are the
pair's own fingers at one unit each, and each finger of the pair also carries one unit, the pairs' gm Rs
follows the core's gm R, and with it the degeneration factor D = 1 + gm Rs / 2. The current itself moves
with temperature as the design intends (it rises 43 % from -40 to 125 C at tt) while D stays within 1.5 %.

``cual bias`` solves that equation on the diode curve of a core finger in ``data/gmid.csv`` (sweep ``CORE``:
nfet L 0.5, VSB 0, diode-connected) and picks the number of resistors that centres the trim's span on the
gm cell's tuned bias at ss and at ff. With twelve resistors the equation gives 0.904 uA at tt, and the
schematic's core carries 0.9625 uA, 6 % more. The rest of the error is channel-length modulation of the
L 0.5 core fingers, whose drains sit at different voltages.

**Start-up.** The core also has a zero-current state. ``XCS``, a ``pfet_01v8`` of W 5 / L 5 used as a
capacitor, pulls the node ``SX`` up with the supply while the core is off. ``SX`` turns on ``XMST``, which
pulls ``VBP`` down and starts current in both branches. Once ``VBN`` rises, ``XMSX`` holds ``SX`` at VSS
and ``XMST`` is off. Nothing in the branch conducts in DC after that, so it draws no current. The branch
acts only on a rising supply. A core that stops with the supply already up does not restart.

**Trim.** The trim is a ``pfet_01v8`` current DAC on ``VBP`` built from the core mirror's own finger. The
base ``XMD0`` (76 fingers, drawn as ``XMD0A`` to ``XMD0D``) is always on, and fifteen segments ``XMD1`` to
``XMD15`` add 5 to 14 fingers each, so that code c has the finger count below. Their sum flows into the
diode ``XMTA``/``XMTB`` (four fingers of the gm cell's tail finger), whose one-finger mirror ``XMM`` feeds
the output diode ``XMPO`` (W 2 / L 4). Each output is one ``XMPO`` finger per unit. At code 7 the trim has
116 fingers, four times the core mirror's 29, so a unit output carries the core's current.

.. list-table::
   :header-rows: 1

   * - code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - fingers
     - 76
     - 81
     - 86
     - 91
     - 96
     - 102
     - 109
     - 116
     - 123
     - 131
     - 140
     - 150
     - 161
     - 173
     - 186
     - 200

The first cut sized each level so that every f0 step is 4.5 % ("Biquad first cut", section The three trims). Whole
fingers cannot hold those levels exactly, so ``cual bias`` takes the fewest fingers at code 7 for which every
step, read as ln(ratio) over the ln of its designed ratio, lies between 0.9 and 1.0535, that is an f0 step
of at most 4.75 %. A smaller step costs no span, because the end levels set the span. The largest rounding
error of a level is then 0.53 %.

Each segment's gate is switched between ``VBP`` (on) and VDD (off) by a transmission gate (``XSNk``,
``XSPk``) and a pull-up ``XSUk``. No switch carries the trim's current. A 4-to-15 decoder of static CMOS
gates makes T\ :sub:`k` = (code >= k) and its complement. The code splits as 8 b3 + 4 b2 + (b1, b0). The low
two bits give V1 = b1 or b0, V2 = b1 and V3 = b1 and b0. With b2 they give U\ :sub:`j` = (b2 b1 b0 >= j),
and then T\ :sub:`j` = b3 or U\ :sub:`j` and T\ :sub:`8+j` = b3 and U\ :sub:`j`, with T8 = b3. The decoder
has 22 two-input gates, 30 inverters and 148 transistors, and draws no current once its inputs are still.

Layout
------

The Magic script places the devices in rows with the row, track and ring procedures of
``src/cual/layout/rows.tcl``, the row placer. ``gm_ota`` no longer uses it, since it is now drawn from the
biquad's tiles ("Layout tiles"). The library takes more than one ``nwell`` row, each in its own well and
n-tap ring, and keeps a resistor's poly clear of the next tap strip. The core fingers sit in one row as
``XMN2A XMN2B XMN1 XMN2C XMN2D``, common centroid with a dummy at each end. The core mirror sits as
``XMP3A XMP4A XMP4B XMP3B`` with a dummy at each end. The diode halves ``XMTA`` and ``XMTB`` flank ``XMM``,
with dummies. A substrate ring surrounds the cell, and tap strips between rows keep every device within 15
um of a tap. A row takes at most 22 nets above and below its devices for the same reason, and rows are
filled to about 45 um, the width that gave the least area of those tried (30 to 120 um). The cell is 89.1 by
335.9 um (29,929 um\ :sup:`2`, ``signoff run signoff/biquad.toml`` at commit 353defb), eight times the gm
cell as the row placer drew it. Most of it is the
decoder's tracks and the channel of vertical trunks on the left, about 42 um wide, where every net that
spans two rows gets a trunk of its own. Every port is labelled on metal 2 at the left end of its first
track, and VSS on the ring.

Rows
----

``cual bias`` writes the rows from the equations and the first cut. A row that holds a prediction is
written once per corner (``bias_i_tuned_tt``, ``bias_i_tuned_ss`` and ``bias_i_tuned_ff``) and is measured
only at its own corner. Its limits are that corner's own prediction, widened by 15 % of its magnitude, as
for the gm cell. The other rows hold at every corner unless they name theirs.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - why
   * - bias_i_tuned_tt
     - a unit output at code 7, at tt
     - 0.7684 to 1.040 uA
     - predicted, 0.904 uA
   * - bias_i_tuned_ss
     - a unit output at code 7, at ss
     - 0.8364 to 1.132 uA
     - predicted, 0.984 uA
   * - bias_i_tuned_ff
     - a unit output at code 7, at ff
     - 0.7564 to 1.023 uA
     - predicted, 0.890 uA
   * - bias_reach_low
     - a unit output at code 0, at ff
     - at most 0.6594 uA
     - the gm cell's bias at the ff tuned code
   * - bias_reach_high
     - a unit output at code 15, at ss
     - at least 1.615 uA
     - the gm cell's bias at the ss tuned code
   * - bias_ratio_max, bias_ratio_min
     - largest and smallest current ratio of adjacent codes
     - at most 1.087, at least 1.050
     - the first cut's largest and smallest step, raised to the power 1.109 and 0.891
   * - bias_step_high, bias_step_low
     - largest and smallest step against its designed one
     - at most 1.108, at least 0.892
     - an f0 step of 5 % where 4.5 % was designed, 1.109 = ln 1.05 / ln 1.045
   * - bias_outputs
     - each output against its units of the mean unit current
     - at most 1 %
     - the outputs feed transconductors whose ratios set Q and H0
   * - bias_powerup_fast, bias_powerup_slow
     - every output from 1 us after the end of a 1 us and of a 1 ms supply ramp from 0 V
     - within 2 % of its operating current
     - second review, case 2, with a time for the start-up
   * - bias_degeneration_tt
     - the pairs' D from a replica pair finger at code 7, at tt and -40, 27 and 125 C
     - 1.081 to 1.462
     - predicted, 1.272
   * - bias_degeneration_ss
     - the same at ss
     - 1.084 to 1.467
     - predicted, 1.275
   * - bias_degeneration_ff
     - the same at ff
     - 1.077 to 1.457
     - predicted, 1.267
   * - bias_spread
     - sigma over mean of a unit output at code 7, 40 tt_mm samples
     - at most 0.1148
     - three sigma within the trim's reach below the tt tuned code, (1 - 0.6556) / 3

Every ``bias_trim`` row passed in ``signoff run signoff/biquad.toml`` at commit dc43026, in the CI run on
a clean clone. The predicted row nearest its limit is ``bias_i_tuned_ff`` at 0.9591 uA against 1.023, and
D reads 1.249 to 1.290 over the three corners and temperatures, at least 11 % inside each corner's band.

The benches are ``benches/bias_trim/codes.sp`` (``bias_codes``, an operating point at each of the sixteen
codes with ``alter`` on the TRIM sources), ``powerup.sp`` (``bias_powerup``, from 0 V with every node
discharged) and ``gmr.sp`` (``bias_gmr``, where a gm cell's bias diode, a tail finger and a pair finger
copy the unit output with the pair finger's gate and drain at the 0.95 V common mode). Each output of the
cell feeds as many bias diodes of the gm cell as it has units. ``cual.bias_measure`` reads the first two
benches' logs and waveforms after each run and prints the step and power-up figures. The power-up figure is
the largest deviation of any output from its operating current from 1 us after the supply first reaches
99.9 % of its final value to the end of the run (20 us for the fast ramp, 1.2 ms for the slow one), so a
core that never starts, or starts late, reads about 100 %. The operating currents come from an operating
point that the benches start near the running state with ``.nodeset``, because the solver can otherwise
land in the zero-current state. An operating current under 100 nA is taken as that state, and the
largest final current of the two runs stands in for it. When both runs also end under 100 nA, nothing ran
and the measurement fails. The transients start with ``uic`` and ignore the ``.nodeset``.

The planted fault ``no_startup`` (``tests/faults/no_startup.patch``) deletes ``XCS``, ``XMSX`` and
``XMST`` from the generator. The extracted cell still starts after a 1 us ramp, but late. We expect that
the trim's gate capacitance on ``VBP`` holds ``VBP`` low while VDD rises and so turns the core mirror on,
but no probe has shown it. Its unit output reaches
98 % of its operating current 3.1 us after the ramp starts at tt, 2.1 us at ss and 6.5 us at ff, against
1.0 us with the branch (the fault runs of ``signoff run signoff/biquad.toml`` at commit 11d50bf). After a
1 ms ramp it does not start at all at ss, and at ss its operating point falls into the zero-current state
too.
``bias_powerup_fast`` catches the fault at every corner.

Figures
-------

From ``bash .ci/run`` on a clean clone at commit 11d50bf, which runs ``signoff run signoff/biquad.toml``
on the extracted layout. That run ended in SIGNOFF OPEN with every ``bias_trim`` and ``gm_ota`` item
passing (DRC, LVS, PEX, the rows at tt, ss and ff, and the faults ``no_startup``, ``cm_first_cut`` and
``cmfb_narrow`` caught). Under ``no_startup`` the fast power-up figure reads 100.6 % at tt, 5.1 % at ss and
100.8 % at ff, and the slow one 99.98 % at ss.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - unit output at code 0 (uA)
     - 0.6284
     - 0.6739
     - 0.6320
   * - unit output at code 7 (uA)
     - 0.9541
     - 1.0221
     - 0.9591
   * - unit output at code 15 (uA)
     - 1.6330
     - 1.7424
     - 1.6419
   * - largest adjacent ratio
     - 1.0741
     - 1.0733
     - 1.0742
   * - smallest adjacent ratio
     - 1.0542
     - 1.0541
     - 1.0542
   * - largest step against design
     - 1.034
     - 1.031
     - 1.032
   * - smallest step against design
     - 0.932
     - 0.930
     - 0.931
   * - output error (%)
     - 0.0000
     - 0.0011
     - 0.0000
   * - power-up after the 1 us ramp (%)
     - 0.20
     - 0.52
     - 0.02
   * - power-up after the 1 ms ramp (%)
     - 0.05
     - 0.14
     - 0.06
   * - cell's VDD current at code 7 (uA)
     - 21.03
     - 22.69
     - 21.10
   * - D at -40 / 27 / 125 C
     - 1.263 / 1.279 / 1.283
     - 1.249 / 1.266 / 1.280
     - 1.277 / 1.290 / 1.267
   * - unit output at code 7 at -40 / 27 / 125 C (uA)
     - 0.798 / 0.954 / 1.140
     - 0.679 / 0.821 / 1.022
     - 0.959 / 1.135 / 1.221

The cell's area is 29,929 um\ :sup:`2` in that run, with 4.66 pF of wiring capacitance. The tightest rows
are the two reach rows. Code 0 at ff is 4.2 % below the 0.6594 uA it must reach, and code 15 at ss is 7.9 %
above the 1.615 uA. Over 40 tt_mm samples the unit output at code 7 spreads by 8.2 % (sigma over mean,
limit 11.5 %, samples from 0.779 to 1.099 uA), and D by 0.023 (sigma). The output error is nearly zero
because every output finger drives an identical diode at the same voltage. The equations predict 0.904,
0.984 and 0.890 uA at tt, ss and ff (``cual bias`` at commit 8d05324), 5 %, 4 % and 7 % below the extracted
cell, and D of 1.272, 1.275 and 1.267, within 0.02 of it.

Not checked
-----------

- The outputs into the biquad itself, with its common-mode loops and the IB pins of one transconductor
  tied together. The node loops' bias inputs are assumed equal to one gm cell's, and the cell that takes
  them is drawn with the biquad.
- Mismatch at ss and ff, and its effect on the reach rows. Samples run only at tt, and at the corners the
  reach rows keep 4.2 % and 7.9 %, about half a sigma and one sigma of the tt spread.
- Supply ramps slower than 1 ms, a supply that dips with the core running, and a restart from the
  zero-current state with the supply already up.
- The decoder's switching: the benches hold each code still, and no bench moves the code while the cell
  runs. Glitches of the trim are not simulated.
- Supply rejection. The core's current follows the supply through channel-length modulation of its
  L 0.5 fingers. The corners include the supply's range, but no bench measures the rejection itself.
- Antenna rules and the cell's share of the biquad's area, which the area row holds once the biquad is
  laid out.
