CI budget
=========

CI runs ``.ci/run`` on a fresh clone: it installs what is missing and calls ``make test``, which prints the wall time of every step. The whole run must end within 60 minutes on a 2-core machine and keep 10% slack. The budget in the plan is set at the 0.3 cell count (16 cells), and each step's measured time is written here after every change that moves it.

Measured times
--------------

The times below come from one ``.ci/run`` on a clean clone of main with an empty HOME, pinned to two cores with ``taskset -c 6,7`` on the 8-core development machine while other simulations shared it (so they are on the slow side). The library then held alrow__inv_1, alrow__tiehi_1, alrow__tielo_1, alrow__tap_1, alrow__fill_1 and alrow__fill_2, and ``alrow char`` ran with two workers.

.. list-table::
   :header-rows: 1

   * - step
     - what it runs
     - time (s)
     - budget on 2 cores (min)
   * - install
     - tool checks, ``cargo fetch``
     - 1
     - 5, with the build and tests
   * - cargo-build
     - ``cargo build --release``
     - 25
     -
   * - cargo-test
     - unit tests, draw and characteriser tests, four independent ngspice checks
     - 31
     -
   * - draw, extract
     - ``alrow draw``, ``signoff extract``
     - 3
     - 2, with the read-back
   * - py-test, readback
     - .mag read-back tests and the read-back of every cell
     - 7
     -
   * - char
     - ``alrow char`` at tt, ss and ff
     - 102
     - 15
   * - signoff
     - ``signoff run``: drawn checks, logic at five corners, liberty, arcs, rebuilt
     - 14
     - 10 + 10 + 8
   * - total
     - ``make test``
     - 182
     - 60

The characteriser took about 20 s for alrow__inv_1 at each corner and 6 s for each tie cell, most of it the 6 to 8 s that ngspice spends loading the kit models. A run of the same commit before the tie cells, with the machine less loaded, gave the same signoff time.

What is not measured yet
------------------------

The routed block, the yield and retention benches and the faults are not built, so their steps (4 min for synthesis, place and route, and 8 min for the yield samples, benches and faults) have no measured time yet. alrow__nand2_1 took 50 to 58 s a corner with four workers on the development machine, so the library at 0.3 will need the characteriser's 15 minutes.
