CI budget
=========

CI must end within 60 minutes on a 2-core machine, with at least 10 minutes of that unspent ("Cual
architecture", section CI). The table holds the wall time of each stage of ``bash .ci/run`` on a fresh clone
with an empty HOME. The first column is this machine with its 8 cores, at commit 11d50bf. The second is the
same run at commit a35ac9b, which adds one test and documents, held to two of the cores with
``taskset -c 0,1``. That stands in for a 2-core machine but shares its memory and disk with the other six.

.. list-table::
   :header-rows: 1

   * - stage
     - budget on 2 cores
     - 8 cores
     - 2 cores (taskset)
   * - install (venv and pip)
     - 5 min
     - 22 s
     - 22 s
   * - build (views, rows, tables, Magic layout of both cells)
     - 3 min
     - 4 s
     - 5 s
   * - pytest
     - 10 min
     - 24 s
     - 24 s
   * - sign-off: DRC, LVS, PEX
     - 10 min
     - 16 s
     - 12 s
   * - sign-off: spec at 3 corners and 40 tt_mm samples
     - 15 min
     - 32 s
     - 79 s
   * - sign-off: faults (three, ``cm_first_cut``, ``cmfb_narrow`` and ``no_startup``)
     - 7 min
     - 44 s
     - 74 s
   * - whole run
     - 50 min
     - 127 s
     - 206 s

Only the gm cell and the bias cell are built, so these are the times of their eight benches at three
corners, the bias cell's 40 tt_mm samples and its temperatures, their layouts and their tests. "Cual
architecture", section CI, asks for the first number here to be one tt_mm trim run on the extracted biquad.
That run cannot be made until the biquad exists, so the budget of the trim searches ("Design review of the
architecture", finding 9) is still unmeasured.

The biquad's first cut, ``cual size targets/bpf_10mhz.toml --first-cut``, is not a CI stage. Its search of
two grids of 10800 points took 25 min 22 s on 7 worker processes of this machine at commit 1e0adee, which we
estimate at about 90 minutes on 2 cores. CI holds the committed ``blocks/biquad/design.toml`` instead, by
rebuilding every row and size from its recorded choice in ``tests/test_design_point.py`` in well under a
second.
