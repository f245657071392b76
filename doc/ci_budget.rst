CI budget
=========

CI runs ``.ci/run`` on a fresh clone: it installs what is missing and calls ``make test``, which prints the wall time of every step. The whole run must end within 60 minutes on a 2-core machine and keep 10% slack. The budget in the plan is set at the 0.3 cell count (16 cells), and each step's measured time is written here after every change that moves it.

Measured times
--------------

The times below come from one ``.ci/run`` on a clean clone of main (commit 04bf5e9) with an empty HOME, pinned to two cores with ``taskset -c 6,7`` on the 8-core development machine, while other simulations ran on the remaining cores. The library held alrow__inv_1, alrow__nand2_1, alrow__tiehi_1, alrow__tielo_1, alrow__dfxtp_1, alrow__tap_1, alrow__fill_1 and alrow__fill_2, and ``alrow char`` ran with two workers. Every ngspice process, ours and signoff's, runs one thread through ``set num_threads=1`` in its .spiceinit. HOME and /tmp held nothing new after the run.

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
     - 45
     -
   * - cargo-test
     - unit tests, draw and characteriser tests, the failed-run and one-cell-run tests, four independent ngspice checks, the pin-capacitance stand-in
     - 68
     -
   * - draw, extract
     - ``alrow draw``, ``signoff extract``
     - 5
     - 2, with the read-back
   * - char
     - ``alrow char`` at tt, ss and ff, two workers, the flop included
     - 2006
     - 15
   * - py-test, readback
     - bench, datasheet, Makefile and report_power tests, the flop's checker and report tests, its pin-charge tests and Liberty energy cross-checks (ngspice), the read-back of every cell
     - 155
     -
   * - signoff
     - ``signoff run``: drawn checks, logic at five corners (the flop with 150 us steps), liberty, arcs, rebuilt, the pin-capacitance fault
     - 72
     - 10 + 10 + 8
   * - total
     - ``make test``
     - 2351
     - 60

Per corner, the same run gave these job times for ``alrow char`` (s):

.. list-table::
   :header-rows: 1

   * - cell
     - tt_025C_0v50
     - ss_n40C_0v50
     - ff_085C_0v50
   * - alrow__inv_1
     - 21.6
     - 30.4
     - 34.8
   * - alrow__nand2_1
     - 66.5
     - 80.6
     - 91.0
   * - alrow__tiehi_1
     - 10.2
     - 7.1
     - 7.0
   * - alrow__tielo_1
     - 9.8
     - 9.0
     - 7.7
   * - alrow__dfxtp_1
     - 879.1
     - 1071.5
     - 944.3

The flop takes 2,895 s of the 3,290 s of simulation, in some 650 transients a corner: 112 for CK to Q, about 500 for the four setup and hold tables of nine points each, about 50 for the pulse widths, and the pin energies and eight leakage states. The char step is more than twice its 15-minute budget, which is on signoff/pending. In that run the queue handed the ff flop to a worker only after the small ff jobs, so the two workers ended 900 s apart. The queue now starts the three flop jobs first, which bounds the step at about the longest flop job plus the next one, near 1,800 s; that order was not yet measured in CI when this was written.

What is not measured yet
------------------------

The routed block, the yield and retention benches and the spec faults are not built, so their steps (4 min for synthesis, place and route, and 8 min for the yield samples, benches and faults) have no measured time yet. With them and the flop's characterisation as it stands, the run would come to about 52 minutes of the 60, less than the 10% slack the budget keeps, so the flop's search (six coarse points, 1% resolution, nine points a table) is the first place to save.
