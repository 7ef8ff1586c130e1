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
at commit 1566e92, which draws ``gm_ota`` from the layout tiles and signs off the tiles ``gm_core``,
``node_a`` and ``node_b`` as cells. The first column is this machine with its 8 cores. The second is the
same commit held to two of the cores with ``taskset -c 0,1``. That stands in for a 2-core machine but
shares its memory and disk with the other six. The sign-off checks are the seconds that the report gives
each of them. The runs before the tiles, at commits cc2cbbf (8 cores) and d8f2640 (2 cores), took 377 s
and 1041 s.

.. list-table::
   :header-rows: 1

   * - stage
     - budget on 2 cores
     - 8 cores
     - 2 cores (taskset)
   * - install (venv and pip)
     - 5 min
     - 26 s
     - 25 s
   * - build (views, rows, tables, Magic layout of ``gm_ota``, ``bias_trim`` and the three tiles, the
       biquad's schematic)
     - 3 min
     - 7 s
     - 14 s
   * - layout rule deck on the built tiles and ``gm_ota`` (``make rules``), within the build's budget
     -
     - 1 s
     - 2 s
   * - pytest
     - 10 min
     - 103 s
     - 299 s
   * - sign-off: DRC, LVS, PEX
     - 10 min
     - 22 s
     - 52 s
   * - sign-off: spec at 3 corners and 40 tt_mm samples
     - 15 min
     - 207 s
     - 655 s
   * - sign-off: faults (three, ``cm_first_cut``, ``cmfb_narrow`` and ``no_startup``)
     - 7 min
     - 62 s
     - 94 s
   * - whole run
     - 50 min
     - 404 s
     - 1094 s

These are the times of the gm cell's and the bias cell's benches, the biquad's trim, noise and THD benches
on its schematic, the layouts of both cells and the three tiles, and every test. The pytest stage also runs
the biquad's trim, noise and THD benches on its schematic at tt, ss and ff once a session, nine ngspice runs
started together up to the count that ``os.cpu_count()`` gives, which is 8 under ``taskset`` too, and since
the tiles it builds them twice in Magic (at the committed point and with the pair at 8 fingers) and runs the
rule deck on them. At commit d2033b3, before the schematic runs were added, it took 50 s on two cores. The
spec stage took 655 s on two cores against 418 s at that commit, and 207 s on eight cores against 159 s at
commit 31fd05e. We have not traced where the time went. The extracted biquad will be slower: its netlist carries the wiring capacitance, and its layout adds
DRC, LVS and PEX of the whole block.

The biquad's first cut, ``cual size targets/bpf_10mhz.toml --first-cut``, is not a CI stage. Its search of
two grids of 10800 points took 25 min 22 s on 7 worker processes of this machine at commit 1e0adee, which we
estimate at about 90 minutes on 2 cores. CI holds the committed ``blocks/biquad/design.toml`` instead, by
rebuilding every row and size from its recorded choice in ``tests/test_design_point.py`` in well under a
second.
