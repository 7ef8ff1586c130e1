CI budget
=========

CI must end within 60 minutes on a 2-core machine, with at least 10 minutes of that unspent ("Cual
architecture", section CI). The first number the plan asks for is one tt_mm trim run of the biquad. The
biquad has no layout yet, so it is the run on its schematic: 11.8 s on two cores, sample 1 of the
``f0_mc`` and ``q_mc`` rows in the two-core run at commit d2033b3 (16 AC sweeps and one operating point). The
tuned-code search of the noise bench took 9.5 s with its ``.noise``, and the THD bench 23.6 s with its
transient. Sign-off runs the trim bench 46 times (40 samples, three corners, and three more at 1.8 V for
the supply row), so the trim searches are about 9 of the 15 minutes of CPU that the spec stage takes.

The table holds the wall time of each stage of ``bash .ci/run`` on a fresh clone with an empty HOME, both
at commit cf4b98c, which adds the bias cell's code-change bench (three runs of a 621 us transient on the
extracted cell) and its planted fault ``startup_on_supply_edge``. The first column is this machine with its
8 cores. The second is the same commit held to two of the cores with ``taskset -c 0,1`` and nothing else
running. That stands in for a 2-core machine but shares its memory and disk with the other six. The
sign-off checks are the seconds that the report gives each of them. At commit 52bab46, before the
code-change bench, the 2-core run took 1214 s, and at commit 3ccd85b the 8-core run took 435 s.

.. list-table::
   :header-rows: 1

   * - stage
     - budget on 2 cores
     - 8 cores
     - 2 cores (taskset)
   * - install (venv and pip)
     - 5 min
     - 20 s
     - 20 s
   * - build (views, rows, tables, Magic layout of ``gm_ota``, ``bias_trim`` and the five tiles, the
       biquad's schematic)
     - 3 min
     - 8 s
     - 10 s
   * - layout rule deck on the built tiles, ``gm_ota`` and ``bias_trim`` (``make rules``), within the
       build's budget
     -
     - 1 s
     - 1 s
   * - pytest
     - 10 min
     - 75 s
     - 139 s
   * - sign-off: DRC, LVS, PEX
     - 10 min
     - 20 s
     - 65 s
   * - sign-off: spec at 3 corners and 40 tt_mm samples
     - 15 min
     - 198 s
     - 658 s
   * - sign-off: faults (four, ``cm_first_cut``, ``cmfb_narrow``, ``no_startup`` and
       ``startup_on_supply_edge``)
     - 7 min
     - 122 s
     - 219 s
   * - whole run
     - 50 min
     - 425 s
     - 1047 s

These are the times of the gm cell's and the bias cell's benches, the biquad's trim, noise and THD benches
on its schematic, the layouts of both cells and the five tiles, and every test. The pytest stage also runs
the biquad's trim, noise and THD benches on its schematic at tt, ss and ff once a session, nine ngspice runs
started together up to the count that ``os.cpu_count()`` gives, which is 8 under ``taskset`` too, and since
the tiles it builds them twice in Magic (at the committed point and with the pair at 8 fingers) and runs the
rule deck on them. At commit d2033b3, before the schematic runs were added, it took 50 s on two cores. The
spec stage took 658 s on two cores, against 804 s at commit 52bab46, 655 s at commit 1566e92 and 418 s at
commit d2033b3, although the code-change bench adds work. We have not traced why the two-core times move
this much between runs. The faults stage grew most: the fault ``startup_on_supply_edge`` rebuilds the cell
and runs the 621 us code-change transient at three corners, and on two cores the stage took 219 s against
124 s at 52bab46. The whole 2-core run, 1047 s, leaves about 42 minutes of the 60. The extracted biquad will
be slower: its netlist carries the wiring capacitance, and its layout adds DRC, LVS and PEX of the whole
block.

The biquad's first cut, ``cual size targets/bpf_10mhz.toml --first-cut``, is not a CI stage. Its search of
two grids of 10800 points took 25 min 22 s on 7 worker processes of this machine at commit 1e0adee, which we
estimate at about 90 minutes on 2 cores. CI holds the committed ``blocks/biquad/design.toml`` instead, by
rebuilding every row and size from its recorded choice in ``tests/test_design_point.py`` in well under a
second.
