CI budget
=========

CI runs ``.ci/run`` on a fresh clone: it installs what is missing and calls ``make test``, which prints the wall time of every step. The whole run must end within 60 minutes on a 2-core machine and keep 10% slack. The budget in the plan is set at the 0.3 cell count (16 cells), and each step's measured time is written here after every change that moves it.

Measured times
--------------

The times below come from one ``.ci/run`` on a clean clone of main (commit 28df7ee) with an empty HOME, pinned to two cores with ``taskset -c 6,7`` on the 8-core development machine, with nothing else running. The library held alrow__inv_1, alrow__nand2_1, alrow__tiehi_1, alrow__tielo_1, alrow__dfxtp_1, alrow__tap_1, alrow__fill_1 and alrow__fill_2, and ``alrow char`` ran with two workers. The flop is drawn, extracted and judged by signoff's drawn and logic checks, but not yet characterised. Every ngspice process, ours and signoff's, runs one thread through ``set num_threads=1`` in its .spiceinit.

.. list-table::
   :header-rows: 1

   * - step
     - what it runs
     - time (s)
     - budget on 2 cores (min)
   * - install
     - tool checks, ``cargo fetch``
     - 2
     - 5, with the build and tests
   * - cargo-build
     - ``cargo build --release``
     - 47
     -
   * - cargo-test
     - unit tests, draw and characteriser tests, four independent ngspice checks
     - 56
     -
   * - draw, extract
     - ``alrow draw``, ``signoff extract``
     - 6
     - 2, with the read-back
   * - py-test, readback
     - .mag read-back tests, the flop's checker, measurement and report tests, its pin-charge tests (ngspice), the read-back of every cell
     - 61
     -
   * - char
     - ``alrow char`` at tt, ss and ff, two workers
     - 243
     - 15
   * - signoff
     - ``signoff run``: drawn checks, logic at five corners (the flop with 150 us steps), liberty, arcs, rebuilt
     - 26
     - 10 + 10 + 8
   * - total
     - ``make test``
     - 440
     - 60

The previous run, before the flop was drawn, took 233 s. The char step ran the same twelve jobs as then, and it took 150 s then, 213 s in a run of commit 1b04571 while two other simulations shared the machine, and 243 s here. We have not found the cause of that spread.

Per corner, an earlier run of the same cells with one worker (and two other simulations sharing the machine) took 18.8 to 23.1 s for alrow__inv_1, 56.4 to 62.0 s for alrow__nand2_1 and 5.1 to 6.8 s for each tie cell, so about 92 s for tt, 87 s for ss and 98 s for ff, 278 s in all. Most of a tie cell's time is the 6 to 8 s that ngspice spends loading the kit models.

What is not measured yet
------------------------

The routed block, the yield and retention benches and the faults are not built, so their steps (4 min for synthesis, place and route, and 8 min for the yield samples, benches and faults) have no measured time yet. Two-input cells take about three times an inverter's characterisation, and the flop's sequential characterisation is not written, so the 15 minutes of the characteriser at 0.3 are not yet shown to hold.
