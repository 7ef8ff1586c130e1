Spiral study
============

The kit models three spiral inductors, ``sky130_fd_pr__ind_03_90``, ``ind_05_125`` and ``ind_05_220``. Each
is a subcircuit of two inductors either side of a centre tap ``ct``, with the winding's resistance, the
coupling into the substrate and a capacitor across the winding around them. ``sky130.lib.spice`` does not
load them, so every bench includes its model file from ``libs.ref/sky130_fd_pr/spice/`` by name. Cual sets
the best of them beside every active answer, so that the requester can see why no spiral was used.

Benches
-------

``cual spirals`` writes one ngspice deck per model (``cual.spirals.deck``). Port ``a`` is driven by a 1 A AC
current, ``b`` and ``sub`` are grounded and ``ct`` is left open, so V(a) is the impedance Z of the whole
winding. From it we take

    L = Im(Z)/ω,   Q = Im(Z)/Re(Z),   R = Re(Z)

at 1 kHz, 1 MHz, 10 MHz, 100 MHz and 1 GHz, each a one-point AC run. A sweep from 100 MHz to 100 GHz at 1000
points per decade gives the self-resonant frequency, the first zero crossing of Im(Z) found by ngspice's
``meas``, and the peak Q, which is refined by a parabola in log frequency through the three highest points.
The models have no process corners and no temperature terms, so one run at 27 °C covers them.

    cual spirals targets/bpf_10mhz.toml

prints every figure, then each model resonated at the target's f0. With ``--published FILE`` it also holds
the figures against the published ones and exits with status 1 on a miss. With ``--models DIR`` it reads the
model files from another folder, which is how the tests check that a changed model is caught.

Figures
-------

The tables below come from ``cual spirals targets/bpf_10mhz.toml`` at commit c36a123. A test runs the
benches again and holds these tables equal to what they give.

.. include:: spirals_figures.rst

Series resistance of ind_05_220 by hand
---------------------------------------

The winding of ``ind_05_220`` runs from ``a`` to ``b`` through six elements:

.. list-table::
   :header-rows: 1

   * - element
     - between
     - value
   * - R26
     - a, net23
     - 0.01 Ω
   * - R9
     - net23, net39
     - 2.059 Ω
   * - L1
     - net39, ct
     - 4.96 nH
   * - L3
     - ct, net41
     - 4.96 nH
   * - R4
     - net41, net27
     - 2.059 Ω
   * - R31
     - net27, b
     - 0.01 Ω

The series resistance is 2.059 + 2.059 + 0.01 + 0.01 = 4.138 Ω and the series inductance 4.96 + 4.96 =
9.92 nH. Everything else hangs off the winding: C25 (223.7 fF) and R10 (5.358 kΩ) from net23 to ``sub``, C2
and R5 with the same values from net27, and C24 (205 fF) with R13 (9.064 Ω) across the winding from net23
to net27. At 1 kHz every capacitor is open, so the bench's Re(Z) is 4.13800 Ω.

The bench's L at 1 kHz is 9.91271 nH, 7.3 pH below 9.92 nH. A capacitor C that shunts a resistance R in
series with L takes C·R² off the inductance at low frequency. C24 shunts R9, L1, L3 and R4 (4.118 Ω), which
takes 3.48 pH, and C25 shunts the whole winding to ground (4.128 Ω), which takes 3.81 pH. That leaves 9.91271
nH, as the bench gives. Q at 1 MHz is then ωL/R = 2π · 1 MHz · 9.91271 nH / 4.138 Ω = 0.0150516.

``cual.spirals.series_path`` finds the winding in the parsed subcircuit as the one path of resistors and
inductors from ``a`` to ``b``, and the tests sum it to these values.

Drawn coils
-----------

The model files carry no layout. The kit's only drawn spirals are three RF test coils in
``libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds``, separate cells from the three models. Their bounding boxes
are read with the KLayout module (``cual.coils``), and Magic reads the same GDS as a second reader. The two
readers give the same box at all three coils, and both give the boxes published in "Inductors on a chip",
section Area.

The kit ties no coil to a model, so the study pairs them by size: ``ind_03_90`` with ``rf_test_coil1``,
``ind_05_125`` with ``coil2`` and ``ind_05_220`` with ``coil3``. The coil area in the tables is therefore an
estimate of the right size, not the drawn layout of that model.

The best spiral at a target
---------------------------

For a target f0 each model is resonated with the capacitance C = 1/(ω0² L), where L is the model's
inductance at f0. That capacitance is priced as ``cap_mim_m3_1`` plate at the kit's nominal density of
2 fF/µm² (``sw_cap_mim_ca`` in ``parameters_cap_nom.spice``), and the paired coil's box is added. The best
spiral is the one with the highest Q at f0.

At the proving block's 10 MHz the best is ``ind_05_220``, with a Q of 0.1505 against the 5 asked for. It
resonates with 25.55 nF, which is 12.78 mm² of MIM plate, and with its coil the tank takes 12.91 mm². For
scale, one ``gm_ota`` cell is 1,061.6 µm² (``signoff run signoff/biquad.toml`` at commit 353defb), and the
whole biquad's area row is 25,000 µm². A spiral tank's Q is never more than the spiral's, so no capacitor
can lift it to 5.

Why no spiral serves below 1 GHz
--------------------------------

Q = ωL/R, and in these models L and R hold nearly constant up to about 100 MHz, so Q rises in step with
frequency ("Inductors on a chip", section Q). It is 1.5 at 100 MHz for the largest spiral and falls a decade
for every decade down. Making the spiral larger does not help, because inductance comes only from area
enclosed by the current, and the same field reaches the substrate ("Inductors on a chip", section Why
spirals are large and lossy). The fix has to go in the circuit ("Inductors on a chip", section Inductors
below a gigahertz), which is what Cual's active circuits are.

The study puts a number on where the line falls for a request's Q. The last column of the resonance table is
the lowest frequency at which each spiral reaches the target's Q. For Q = 5 that is 342 MHz for
``ind_05_220``, 504 MHz for ``ind_05_125`` and 1082 MHz for ``ind_03_90``. Between 342 MHz and 1 GHz a spiral
can therefore meet a Q of 5, with a coil of 0.07 to 0.14 mm² by the pairing above. Below 342 MHz no kit
spiral reaches it.

Against the published figures
-----------------------------

"Inductors on a chip" (sections Q and Self-resonance) publishes 17 figures of the three models. They are in
``tests/fixtures/spirals_published.toml``, and the benches must reproduce each to four significant figures,
meaning within half a unit of the published value's fourth figure, and the peak-Q frequencies within 0.1 %.
``cual spirals --published tests/fixtures/spirals_published.toml`` at commit c36a123 meets 14 of them and
misses three:

.. list-table::
   :header-rows: 1

   * - model
     - figure
     - bench
     - published
     - allowed
   * - ind_05_220
     - self-resonance
     - 3.52894 GHz
     - 3.52777 GHz
     - 0.5 MHz
   * - ind_05_125
     - self-resonance
     - 6.51444 GHz
     - 6.49382 GHz
     - 0.5 MHz
   * - ind_05_220
     - peak-Q frequency
     - 1.38595 GHz
     - 1.38835 GHz
     - 1.39 MHz

All three are frequencies of a zero or a peak. The tests solve the parsed subcircuit a second way, by nodal
analysis in numpy with a root finder and a bounded search, and get the bench's values to 1 part in 10⁵ for
the resonances and 1 in 10⁴ for the peaks. Both solvers therefore agree that the model has these values,
and the published ones differ. They look like figures read off a coarse sweep. The published peak of
``ind_03_90``, 6.38263 GHz, is the point of a 200 points per decade sweep that lies nearest the peak, while
the refined peak is 6.38892 GHz, just under 0.1 % away. None of the sweeps run for this study, 10 to 200
points per decade starting at 1 Hz or at 1 kHz, gives both published resonances.

The three misses stay in the tests as expected failures, and the ``cual:spirals`` row of
``signoff/pending`` stays open with them.

Not checked
-----------

- The MIM area is plate area alone. It leaves out the 0.15 µm the kit adds to each side, the spacing
  between plates and the largest plate the rules allow, so the real capacitor is larger.
- The tank's Q is taken as the spiral's. The MIM capacitor's own loss would lower it further.
- The pairing of models with coils is by size, as above.
