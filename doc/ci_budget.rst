CI budget
=========

CI must end within 60 minutes on a 2-core machine, with at least 10 minutes of that unspent ("Cual
architecture", section CI). The table holds the wall time of each stage of ``bash .ci/run`` on a fresh clone
with an empty HOME, at commit b96fb23.
The first column is this machine with its 8 cores. The second is the same run held to two of them with
``taskset -c 0,1``, which stands in for a 2-core machine but shares its memory and disk with the other six.

.. list-table::
   :header-rows: 1

   * - stage
     - budget on 2 cores
     - 8 cores
     - 2 cores (taskset)
   * - install (venv and pip)
     - 5 min
     - 27 s
     - 27 s
   * - build (views, rows, tables, Magic layout)
     - 3 min
     - 3 s
     - 5 s
   * - pytest
     - 10 min
     - 10 s
     - 11 s
   * - sign-off: DRC, LVS, PEX
     - 10 min
     - 8 s
     - 7 s
   * - sign-off: spec at 3 corners
     - 15 min
     - 9 s
     - 18 s
   * - sign-off: faults (two, ``cm_first_cut`` and ``cmfb_narrow``)
     - 7 min
     - 9 s
     - 19 s
   * - whole run
     - 50 min
     - 60 s
     - 81 s

Only the gm cell is built, so these are the times of its five benches at three corners, its layout and its
tests. "Cual architecture", section CI, asks for the first number here to be one tt_mm trim run on the
extracted biquad. That run cannot be made until the biquad exists, so the budget of the trim searches
("Design review of the architecture", finding 9) is still unmeasured.

The biquad's first cut, ``cual size targets/bpf_10mhz.toml --first-cut``, is not a CI stage. Its search of
two grids of 10800 points took 25 min 22 s on 7 worker processes of this machine at commit 1e0adee, which we
estimate at about 90 minutes on 2 cores. CI holds the committed ``blocks/biquad/design.toml`` instead, by
rebuilding every row and size from its recorded choice in ``tests/test_design_point.py`` in well under a
second.
