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

**Start-up.** The core also has a zero-current state, and two branches take it out of that state. The
power-up branch acts while the supply rises. ``XCS``, a ``pfet_01v8`` of W 5 / L 5 used as a capacitor,
pulls the node ``SX`` up with the supply while the core is off, and ``SX`` turns on ``XMST``, which pulls
``VBP`` down and starts current in both branches. Once ``VBN`` rises, ``XMSX`` (W 1 / L 0.5) discharges
``SX`` and ``XMST`` turns off. Nothing in this branch conducts in DC.

The restart branch acts whenever the core stops with the supply up. ``XMSUA`` and ``XMSUB``, two
``pfet_01v8`` of W 0.42 / L 20 in series with their gates on VSS, pull the node ``SK`` up with a few
hundred nanoamperes. ``XMSY``, two fingers of the core's nfet on ``VBN``, sinks about twice the core's
current while the core runs, so ``SK`` stays near VSS and ``XMSK`` (W 0.5 / L 0.5) stays off. When the
core stops, ``VBN`` falls, ``SK`` rises and ``XMSK`` pulls ``VBP`` down as ``XMST`` does. The pull-ups'
current is the branch's only DC current. The two branches have separate nodes so that ``XMSY`` cannot hold
``SX`` down during a fast ramp, when ``VBN`` sits near the nfet's threshold with no current in the core.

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
``XSPk``) and a pull-up ``XSUk``. No switch carries the trim's current. When the code rises, every newly
selected gate net comes off VDD and shares its charge with ``VBP``. A large rise lifts ``VBP`` far enough
to turn the core mirror off, and the restart branch then starts the core again. Every output is back
within 2 % of its new current at most 1.94 us after each change of the code-change bench (section
Figures).

A 4-to-15 decoder of static CMOS gates makes T\ :sub:`k` = (code >= k) and its complement. The code
splits as 8 b3 + 4 b2 + (b1, b0). The low two bits give V1 = b1 or b0, V2 = b1 and V3 = b1 and b0. With
b2 they give U\ :sub:`j` = (b2 b1 b0 >= j), and then T\ :sub:`j` = b3 or U\ :sub:`j` and
T\ :sub:`8+j` = b3 and U\ :sub:`j`, with T8 = b3. The decoder has 22 two-input gates, 30 inverters and
148 transistors, and draws no current once its inputs are still.

Layout
------

The Magic script places the devices in rows with the row, track and ring procedures of
``src/cual/layout/rows.tcl``, the row placer. ``gm_ota`` no longer uses it, since it is now drawn from the
biquad's tiles ("Layout tiles"). The library takes more than one ``nwell`` row, each in its own well and
n-tap ring, and keeps a resistor's poly clear of the next tap strip. The core fingers sit in one row as
``XMN2A XMN2B XMN1 XMN2C XMN2D``, common centroid with a dummy at each end, and the restart branch's
``XMSY`` and ``XMSK`` follow beyond the right dummy. The core mirror sits as
``XMP3A XMP4A XMP4B XMP3B`` with a dummy at each end. The diode halves ``XMTA`` and ``XMTB`` flank ``XMM``,
with dummies. A substrate ring surrounds the cell, and tap strips between rows keep every device within 15
um of a tap. A row takes at most 22 nets above and below its devices for the same reason, and rows are
filled to about 45 um, the width that gave the least area of those tried (30 to 120 um). The cell is 89.6 by
344.33 um (30,852 um\ :sup:`2`, ``signoff run signoff/biquad.toml`` at commit 419e09c). Most of it is the
decoder's tracks and the channel of vertical trunks on the left, about 42 um wide, where every net that
spans two rows gets a trunk of its own. Every port is labelled on metal 2 at the left end of its first
track, and VSS on the ring. ``VBN`` and ``VBP`` are labelled the same way without being ports, so that the
benches' nodesets still reach them in a netlist extracted under a planted fault, where LVS names no inner
net.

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
   * - bias_code_change
     - every output from 5 us after each change of the code, while the cell runs, to the next change
     - within 2 % of its operating current at the new code
     - the code is stepped with the supply up, at test and after a reset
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

Every ``bias_trim`` row passed in ``signoff run signoff/biquad.toml`` at commit 7c619cc. The predicted row
nearest its limit is ``bias_i_tuned_ff`` at 0.9591 uA against 1.023, and D reads 1.249 to 1.290 over the
three corners and temperatures, at least 11 % inside each corner's band.

The benches are ``benches/bias_trim/codes.sp`` (``bias_codes``, an operating point at each of the sixteen
codes with ``alter`` on the TRIM sources), ``powerup.sp`` (``bias_powerup``, from 0 V with every node
discharged), ``code_change.sp`` (``bias_code_change``, the code stepped while the cell runs) and ``gmr.sp``
(``bias_gmr``, where a gm cell's bias diode, a tail finger and a pair finger copy the unit output with the
pair finger's gate and drain at the 0.95 V common mode). Each output of the cell feeds as many bias diodes
of the gm cell as it has units. ``cual.bias_measure`` reads the first three benches' logs and waveforms
after each run and prints the step, power-up and code-change figures. The power-up figure is the largest
deviation of any output from its operating current from 1 us after the supply first reaches 99.9 % of its
final value to the end of the run (20 us for the fast ramp, 1.2 ms for the slow one), so a core that never
starts, or starts late, reads about 100 %. The operating currents come from an operating point that the
benches start near the running state with ``.nodeset``, because the solver can otherwise land in the
zero-current state. An operating current under 100 nA is taken as that state, and the largest final
current of the two runs stands in for it. When both runs also end under 100 nA, nothing ran and the
measurement fails. The power-up transients start with ``uic`` and ignore the ``.nodeset``.

The code-change bench drives the four TRIM bits together through 1 kohm with 1 ns edges, as logic outputs
would, every 20 us from 1 us on, through the codes 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8 15 0 14 1 13 2 12
3 11 4 10 5 9 6 8 7. Every rise and every fall of 1 to 15 codes comes once, among them the carries from 7
to 8 and back. Its transient starts from the operating point at code 0. The figure of each change is the
worst output's largest departure from its operating current at the new code, from 5 us after the change
to the next one, and the row holds the worst change. The operating currents come from an operating point
at each code. One under 100 nA fails the measurement, because the row would then compare currents of the
zero-current state, and so does an output whose current does not rise with the code. The deck prints how
many changes it makes, and the measurement fails unless it finds as many, so a run cut short cannot pass.
The bench integrates with Gear's method, because with the trapezoidal rule the outputs ring from one time
step to the next after a change, around a mean that equals the operating point.

The planted fault ``no_startup`` (``tests/faults/no_startup.patch``) deletes both start-up branches from
the generator. In the fault runs of ``signoff run signoff/biquad.toml`` at commit 7c619cc, the extracted
cell's unit output reaches 98 % of its operating current 14.3 us after a 1 us ramp starts at tt and 2.3 us
at ss, and not within the 20 us run at ff, against 0.98 to 1.13 us with the branches. After a 1 ms ramp it
does not start at ss. ``bias_powerup_fast`` reads 100.5, 22.7 and 100.0 % at tt, ss and ff and catches the
fault at every corner.

The planted fault ``startup_on_supply_edge`` (``tests/faults/startup_on_supply_edge.patch``) deletes the
restart branch and leaves the power-up branch alone. In the same run the first change, 0 to 15, stops the
core for good at every corner, and ``bias_code_change`` reads 99.993, 99.986 and 99.992 % at tt, ss and ff.

Figures
-------

From ``signoff run signoff/biquad.toml`` at commit 7c619cc, on the extracted layout. That run ended in
SIGNOFF OPEN with every ``bias_trim`` and ``gm_ota`` item passing (DRC, LVS, PEX, the rows at tt, ss and ff,
and the faults ``no_startup``, ``startup_on_supply_edge``, ``cm_first_cut`` and ``cmfb_narrow`` caught).
The latest return is read from the same run's code-change waveforms: the last moment, within each 20 us
hold, at which any output lies more than 2 % from its operating current at the new code.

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
     - 0.01
     - 0.03
     - 0.00
   * - power-up after the 1 ms ramp (%)
     - 0.12
     - 0.04
     - 0.08
   * - code change, worst of the sequence (%)
     - 0.0007
     - 0.0036
     - 0.0004
   * - code change, latest return within 2 % (us)
     - 1.28 (6 to 9)
     - 1.94 (8 to 15)
     - 0.88 (0 to 15)
   * - cell's VDD current at code 7 (uA)
     - 21.30
     - 22.84
     - 21.58
   * - D at -40 / 27 / 125 C
     - 1.263 / 1.279 / 1.283
     - 1.249 / 1.266 / 1.280
     - 1.277 / 1.290 / 1.267
   * - unit output at code 7 at -40 / 27 / 125 C (uA)
     - 0.798 / 0.954 / 1.140
     - 0.679 / 0.821 / 1.022
     - 0.959 / 1.135 / 1.221

The cell's area is 30,852 um\ :sup:`2` in that run, with 4.80 pF of wiring capacitance. The tightest rows
are the two reach rows. Code 0 at ff is 4.2 % below the 0.6594 uA it must reach, and code 15 at ss is 7.9 %
above the 1.615 uA. Over 40 tt_mm samples the unit output at code 7 spreads by 8.6 % (sigma over mean,
limit 11.5 %, samples from 0.767 to 1.153 uA), and D by 0.024 (sigma). The output error is nearly zero
because every output finger drives an identical diode at the same voltage. The equations predict 0.904,
0.984 and 0.890 uA at tt, ss and ff (``cual bias`` at commit 8d05324), 5 %, 4 % and 7 % below the extracted
cell, and D of 1.272, 1.275 and 1.267, within 0.02 of it. After a rise of the code the outputs overshoot
their new current by up to 161 % (ff, 0 to 15) for less than a microsecond, while the restart branch pulls
``VBP`` down.

The code change and the power-up were also run off the sign-off corners at commit 7c619cc, with
``signoff sim signoff/biquad.toml bias_code_change --schematic``, with ``--at edge=100n`` on the extracted
cell, and at the transistor crossings with ``signoff sim signoff/biquad.toml bias_powerup bias_code_change
--corner ss --at temp=-40 --at vdd=1.62,1.98`` and ``--corner ff --at temp=125 --at vdd=1.62,1.98``. Every
figure holds its row's limit.

.. list-table::
   :header-rows: 1

   * - run
     - code change (%)
     - power-up after 1 us / 1 ms (%)
   * - schematic, tt / ss / ff
     - 0.0007 / 0.0036 / 0.0004
     - not run
   * - extracted, 100 ns edges, tt / ss / ff
     - 0.0007 / 0.0036 / 0.0004
     - not run
   * - extracted, ss at -40 C, 1.62 V
     - 0.0109
     - 0.02 / 0.19
   * - extracted, ss at -40 C, 1.98 V
     - 0.0004
     - 0.05 / 0.08
   * - extracted, ff at 125 C, 1.62 V
     - 0.0020
     - 0.02 / 0.04
   * - extracted, ff at 125 C, 1.98 V
     - 0.0007
     - 0.01 / 0.05

Not checked
-----------

- The outputs into the biquad itself, with its common-mode loops and the IB pins of one transconductor
  tied together. The node loops' bias inputs are assumed equal to one gm cell's, and the cell that takes
  them is drawn with the biquad.
- Mismatch at ss and ff in sign-off. The samples in CI run at tt only. At ss, with the biquad's tiles
  extracted, the samples whose bias runs low do not reach 10 MHz at the highest code (failing). At the
  corners the reach rows keep 4.2 % and 7.9 %, about half a sigma and one sigma of the tt spread.
- Supply ramps slower than 1 ms, and a supply that dips with the core running.
- Code changes whose bits arrive at different times. The code-change bench switches all four bits together,
  and it runs at the three corners and on the crossings above, never on the tt_mm samples.
- A code change in the biquad, with the outputs feeding its common-mode loops. That bench goes with the
  biquad's layout (``cual:cell:biquad``).
- Supply rejection. The core's current follows the supply through channel-length modulation of its
  L 0.5 fingers. The corners include the supply's range, but no bench measures the rejection itself.
- Antenna rules and the cell's share of the biquad's area, which the area row holds once the biquad is
  laid out.
