CI budget
=========

CI runs ``.ci/run`` on a fresh clone: it installs what is missing and calls ``make test``, which prints the wall time of every step. The whole run must end within 60 minutes on a 2-core machine and keep 10% slack. The budget in the plan is set at the 0.3 cell count (16 cells), and each step's measured time is written here after every change that moves it.

Measured times
--------------

The times below come from one ``.ci/run`` on a clean clone of main (commit b0a4c79) with an empty HOME, pinned to two cores with ``taskset -c 6,7`` on the 8-core development machine, while other simulations ran on some of the remaining cores. The library held alrow__inv_1, alrow__nand2_1, alrow__tiehi_1, alrow__tielo_1, alrow__dfxtp_1, alrow__tap_1, alrow__fill_1 and alrow__fill_2, and ``alrow char`` ran with two workers. Every ngspice process, ours and signoff's, runs one thread through ``set num_threads=1`` in its .spiceinit. HOME and /tmp held nothing new after the run.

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
     - 42
     -
   * - cargo-test
     - unit tests, draw and characteriser tests, the failed-run and one-cell-run tests, four independent ngspice checks, the pin-capacitance stand-in
     - 70
     -
   * - draw, extract
     - ``alrow draw``, ``signoff extract``
     - 4
     - 2, with the read-back
   * - char
     - ``alrow char`` at tt, ss and ff, two workers, the flop included
     - 1843
     - 15
   * - py-test, readback
     - bench, datasheet, Makefile and report_power tests, the flop's checker and report tests, its pin-charge tests, Liberty energy cross-checks and CK to Q re-simulation (ngspice), the read-back of every cell
     - 187
     -
   * - signoff
     - ``signoff run``: drawn checks, logic at five corners (the flop with 150 us steps), liberty, arcs, rebuilt, the pin-capacitance fault
     - 78
     - 10 + 10 + 8
   * - total
     - ``make test``
     - 2224
     - 60

Per corner, the same run gave these job times for ``alrow char`` (s):

.. list-table::
   :header-rows: 1

   * - cell
     - tt_025C_0v50
     - ss_n40C_0v50
     - ff_085C_0v50
   * - alrow__inv_1
     - 30.2
     - 33.5
     - 35.3
   * - alrow__nand2_1
     - 82.0
     - 84.1
     - 88.5
   * - alrow__tiehi_1
     - 10.5
     - 8.6
     - 9.2
   * - alrow__tielo_1
     - 8.0
     - 9.5
     - 9.7
   * - alrow__dfxtp_1
     - 916.4
     - 1053.0
     - 926.7

The flop takes 2,896 s of the 3,345 s of simulation, in 680 to 706 transients a corner: 112 for CK to Q and a few more that find how long D must lead the measured edge, about 500 for the four setup and hold tables of nine points each, about 50 for the pulse widths, and the pin energies and eight leakage states. The queue starts the three flop jobs first, so the step takes about the longest flop job plus the next one. The char step is twice its 15-minute budget, which is on signoff/pending.

What is not measured yet
------------------------

The routed block, the yield and retention benches and the spec faults are not built, so their steps (4 min for synthesis, place and route, and 8 min for the yield samples, benches and faults) have no measured time yet. With them and the flop's characterisation as it stands, the run would come to about 49 minutes of the 60, less than the 10% slack the budget keeps, so the flop's search (six coarse points, 1% resolution, nine points a table) is the first place to save.
