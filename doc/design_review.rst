Design review
=============

This page is our record of the design review of the plan. Every finding has
one row with its severity, the fix the plan took, and the test or run that
covers it. Where that test does not exist yet, the row says so and names the
issue that brings it.

Findings R1 to R16
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 29 22

   * - id
     - finding and failing case
     - severity
     - fix
     - test or run
   * - R1
     - Capturing 0 from Q = 1 is a race. N1 and N2 both start high and
       discharge through M16 and M17 into the shared foot M18, and because
       N2 carries six gates against two on N1, equal devices let N1 fall
       first and the flop keeps the 1.
     - high
     - M17 and M18 are made strong (wide, L = 0.35 to 0.5 um) and M16 weak
       with a gate several microns long, with a stated margin over the
       capacitance ratio and 3 sigma of the pair. Both transitions at the
       fastest CK slew are yield events.
     - The flop's schematic study (``benches/flop/dfxtp_1.py``) shifted
       M17's threshold by 0 to 12 sigma of the pair at every corner in
       rounds 1 to 5. In round 6 every candidate had to pass with M17 at 3
       sigma of the pair at six corners, and at sf -40 C with a driven CK
       with each race device alone shifted by 3 sigma
       (``benches/flop/clocking.py round``). The chosen cell's mismatch run
       (``clocking.py mismatch``) found no failing copy in 1,000, 200 of them at sf -40 C with a driven CK. The yield events come
       with issue 8.
   * - R2
     - DB is a ratioed node. When D rises while Q = 0, M15 must pull DB down
       against M19 and M12 in series, and at fs -40 C the pfets are about
       five times stronger per micron, so an M15 of equal width loses.
     - high
     - M15 is sized against the M19 and M12 stack and shown at fs -40 C.
       Case 3 of the second review extends this to fs 85 C.
     - Capture of 1 from Q = 0 passes in the flop study at fs -40 C and
       fs 85 C with M15 at 0.42/0.5, and in the mismatch run at both
       corners (0 of 300 copies failed at fs -40 C and 0 of 100 at fs 85 C). M15 was not swept. With M15 5 sigma weak
       the capture fails at fs -40 C (F4 below).
   * - R3
     - The 0.1 block had no filler. A gap of one or two sites between placed
       cells breaks the nwell (nwell.2a asks 1.27 um), and DRC of the routed
       block fails.
     - high
     - alrow__fill_1 and alrow__fill_2 move into release 0.1, and
       filler_placement runs before routing.
     - alrow__fill_1 and alrow__fill_2 pass signoff's drc, abutment (every
       pair and flip with the other row cells), lvs, pex and lef checks in
       ``make test``. filler_placement and DRC of the routed block come with
       issue 7.
   * - R4
     - Thirty samples cannot show 99% yield. A clean 30-sample row bounds
       the failure rate only below 9.5% at 95% confidence, and a cell at
       exactly 99% fails such a row one time in four.
     - high
     - CI keeps a 20-sample smoke row on the continuous margin (log10 of
       allowed over actual settling time), passing when the mean less
       3 sigma is at least 0. ``make mc`` runs 300 or more samples of each
       cell as copies in one deck, allows no failure and prints the seed of
       every failing sample.
     - None yet. Both come with issue 8, the smoke row in the yield bench
       and the long run in ``make mc``.
   * - R5
     - Characterisation took hours. Every ngspice process spends 6 to 8 s
       loading the combined models, and one process per table point meant
       4,698 processes at 0.2 (4.6 h on two cores).
     - high
     - One process per cell and corner, with alter loops over slew and load
       and each bisection started from its neighbour. This brings the
       library at three corners to about 15 min.
     - ``alrow char`` runs one ngspice process per cell and corner in pipe
       mode, so the models load once and every table point is a few
       commands. alrow__inv_1 takes about 20 s a corner, and the CI budget
       page has the measured times. Bisection comes with the flop (issue 6).
   * - R6
     - The yield rows alone filled the sign-off budget. Each sample was its
       own process, and 12 cells at 30 samples took 21 min on two cores.
     - high
     - One yield bench holds every cell, so a sample is one process, and CI
       runs 20 samples (about 2.5 min).
     - None yet. Issue 8 (the yield bench).
   * - R7
     - Skew corners failed logic with the default step. At sf -40 C an inv_1
       output needs about 7 us to settle against the 6 ns default, and
       ss -40 C is not the slowest corner for rising edges.
     - high
     - sf and fs at -40 C are sign-off corners, and the logic vectors take
       step_ns from the slowest skew edge. The sizing study reports skew
       delays against ss. The rule that an arc more than 20% slower than at
       ss is resized or pending is under study (case 2 below).
     - signoff's logic check passes every cell at all five corners with a
       50 us step, taken from the slowest extracted edge at sf. The inv_1
       sizing study and ``alrow char`` at ss, sf and fs report the skew
       ratios (alrow__inv_1 sizing study, Skew corners against ss). The
       rising arc is 1.69 times its ss delay at sf and stays on
       signoff/pending (case 2 below).
   * - R8
     - The retention bench tested only the driven state. With Q = 0, CK low
       and D = 0, N2 is undriven and can rest near VPWR, so the next rising
       edge can pulse Q, and whether keeper_removed is caught depends on the
       leakage balance at the chosen corner.
     - high
     - Hold in both states at ff, sf and fs at 85 C, end with a rising edge
       at D = 0 and watch Q throughout (rows q1_hold_min_v, q1_edge_max_v
       and q0_max_v). The supply current during the hold is bounded.
     - None yet. Issue 9 (retention bench).
   * - R9
     - Setup and hold bisection could settle on a capture that reverts. A
       late capture can take N3 through mid-rail before N2 decides, and a
       50% crossing then scores a capture that later flips back.
     - medium
     - A run passes only when Q crosses within 1.1 times the nominal CK to Q
       delay and Q, N2 and N3 are within 10% of their rails at the end of
       CK high. A coarse scan comes first, and a job whose pass and fail are
       not monotone fails.
     - None yet. Issue 6 (sequential characterisation of dfxtp_1).
   * - R10
     - The build rewrote committed views. ``alrow char`` wrote the committed
       Liberty and specify lines, so a stale commit passed CI on fresh
       figures while users kept the stale files.
     - medium
     - ``alrow char`` writes only build/lib and build/verilog, signoff reads
       the committed files, and ``[[rebuilt]]`` compares each with its build
       copy.
     - ``alrow char`` writes build/lib and build/verilog only. signoff's
       rebuilt check compares the committed lib/ and cells/ models with
       them in every ``make test``.
   * - R11
     - signoff could not see a guarded specify block. The model is read
       without defines, so a specify block inside USE_POWER_PINS disappears
       and every arc reports no Verilog delay.
     - medium
     - Only the power ports sit under the guard.
     - The models keep only the power ports under the guard, and signoff's
       liberty check reads each specify delay and finds it inside its
       tables' range.
   * - R12
     - Fault builds re-characterised the library. Every fault patches
       generator code or a schematic, and the only redraw target also
       characterised, at about 20 min for each of the four faults.
     - medium
     - ``make views`` (cargo build, draw, extract) is the build of every
       fault.
     - None yet. The first ``[[fault]]`` entries come with the three flop
       faults in issue 9.
   * - R13
     - The CI budget broke at 0.3. The 0.2 table already summed to 56 of
       60 min without cargo test or the read-back, and tgff_1 pushed it
       past 60.
     - medium
     - The budget is set at the 0.3 cell count with every step of
       ``make test``, each step's measured time is recorded on the CI budget
       page, and 10% slack is kept.
     - The CI budget page records each step's measured time. It is not yet
       set at the 0.3 cell count, which waits for the cells.
   * - R14
     - The sizing lever was backwards for the nfet. At 0.5 V a longer gate
       makes the lvt nfet stronger up to about 1 um (W = 0.42 um at
       ss -40 C gives 0.54 nA at L = 0.15 um and 27.9 nA at L = 0.5 um), so
       the first cure for R1 failed the 0-capture at all five corners, while
       the pfet is nearly off at L = 0.5 um or more.
     - high
     - Strong nfets use L = 0.35 to 0.5 um, a weak nfet uses a gate several
       microns long, and pfets stay at L = 0.15 um. The current tables are
       in the plan, section Devices and sizing.
     - The inv_1 sizing study (``benches/sizing/inv_1.py``) sweeps nfet L
       from 0.15 to 1 um at the five corners and shows the stronger, better
       matched nfet at L = 0.5 um. The flop follows it: M16, M18B, M21 and
       M22 are short where they must be weak, and M14, M15, M17, M9 and MQN
       are 0.5 um long (alrow__dfxtp_1 study, Devices, from
       ``benches/flop/clocking.py round``).
   * - R15
     - ff 85 C alone cannot show that the N2 keeper is needed. With M2
       removed the stored 1 survived 1 ms at ff 85 C, held up by pfet
       off-current, but dropped after 46 us at sf 85 C.
     - high
     - The retention rows hold at ff, sf and fs at 85 C, and the
       keeper_removed fault must fail at least one of them.
     - None yet. Issue 9 (retention bench and the flop faults).
   * - R16
     - Bench drivers and periods could fail a good flop. At fs -40 C with a
       200 us period, 5 of 50 copies failed because their CK driver, an nfet
       at L = 0.15 um, had not pulled CK low in time.
     - medium
     - Benches drive through our own sized cells, and each corner's vector
       length follows that corner's slowest edge.
     - The flop study (``benches/flop/dfxtp_1.py function``) drives CK and D
       through alrow__inv_1, and the round 6 benches and the mismatch run
       (``benches/flop/clocking.py``) through a pair of alrow__inv_1, with
       each corner's half period at least 13 times the cell's slowest CK to
       Q there. The mismatch drivers carry mismatch too, and no copy of 1,000 failed at ss, sf and fs -40 C and fs 85 C.
       The retention and energy benches of the specification come with
       issue 9.

Rows R1, R2, R3, R5, R7, R10, R11, R13, R14 and R16 are covered, in part, by
what runs today. Every other row waits for the issue named in it.

Second review of the plan
-------------------------

A second review of the plan raised five more cases. Case 2 was simulated on
the inverter and held, and cases 1 and 3 on the flop's schematic, where
case 1 held and led to two changes of the circuit. Cases 4 and 5 concern parts
that are not built yet. Every open case stands on signoff/pending. The fix
column gives the fix we intend to make.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 21 12

   * - case
     - finding and failing case
     - severity
     - fix
     - test or run
     - status
   * - 1
     - A D pulse inside CK low can pulse Q. From Q = 0, D rising and falling
       before the edge leaves N2 floating high (M1, M2 and M20 all off), and
       at the edge only the weak M3 restores N3 once M17 and M18 have
       discharged N2, so at -40 C Q can pulse for microseconds. The
       retention row (D = 0, 85 C only) and the yield figure (final
       settling) both miss it.
     - high
     - Run this sequence (Q = 0, D up and down within CK low, then a fast
       CK edge) at all five corners and with mismatch, limit peak Q to
       0.05 V, and size M4, M5 and M17 for it.
     - It held for the plan's netlist. A floating N2 charged the shared
       foot through M17, and at ss and sf the flop captured the wrong value
       (tt gave a 118 mV pulse). The study moved M18 above M17 and gave M16
       a foot of its own (M18B). That still failed 4 of 100 mismatch copies
       at sf -40 C with a driven CK, so round 6 added M21 and M22, which
       hold N2 low while D = 0 and Q = 0. The case 1 peak now stays below
       1.8 mV at six corners (``dfxtp_1.py function``), and the mismatch
       run found no failing copy in 300 at sf -40 C, 200 of them with a
       driven CK (alrow__dfxtp_1 study, Mismatch).
     - fixed in the schematic, and held with mismatch
   * - 2
     - ss is not the slowest corner. Pfets stay at L = 0.15 um and give
       0.41 nA/um at ss but 0.20 nA/um at sf (-40 C), so every pfet-driven
       rising edge is about twice as slow at sf whatever its width, and
       falling edges behave alike at fs (17.9 nA against 8.4 nA for a
       0.42/0.35 nfet). No resizing can meet the 20% rule, so its pending
       rows would block every release, and a highest clock taken from ss
       Liberty is too high.
     - high
     - Replace the 20% rule with the measured sf and fs delay ratio of each
       arc, setup and hold included, apply the ratios in the block's
       timing, and state the highest clock from the slowest of ss, sf
       and fs.
     - It held for the inverter. In the sizing study no candidate of 84
       brought the rising arc within 20% at sf (best 1.44), and after
       extraction the chosen sizing is 1.69 times slower at sf and its
       falling arc 1.71 times at fs (alrow__inv_1 sizing study, Skew
       corners against ss). The pfet's sf/ss current per micron does grow
       with width (0.26 at 0.42 um to 0.64 at 1.65 um), so the case's
       "whatever its width" is too strong.
       Timing at the slowest corner comes with the routed counter
       (issue 7).
     - open, listed
   * - 3
     - M15 must also win when hot. Capturing 1 from Q = 0 needs M15 to pull
       DB down against M19 and M12, and the n/p ratio falls with heat (at ss
       from 7.1 at -40 C to 0.6 at 100 C, and already 0.2 at fs -40 C), so
       an M15 that just wins at fs -40 C can lose at fs 85 C and the flop
       never captures the 1. The logic check and Monte Carlo visit the skew
       corners only at -40 C, and the retention bench visits fs 85 C without
       mismatch and with D = 0.
     - high
     - Size M15 at fs 85 C as well as fs -40 C, with mismatch, and add
       capture of 1 from Q = 0 at fs 85 C to the flop study and its benches
       before layout.
     - Capture of 1 from Q = 0 passes nominally at fs -40 C and fs 85 C in
       the flop study, and in the mismatch run at both corners
       (0 of 300 copies failed at fs -40 C and 0 of 100 at fs 85 C).
     - holds with mismatch at both corners; the review's 5 sigma probe of M15 is listed (F4)
   * - 4
     - Timing ignores mismatch between clock buffers. From 0.2 the clock
       tree uses buf_2, and at ss -40 C a 1 um pfet has a sigma of 15 mV
       against 28 mV per e-fold, so a 2 sigma slow pfet makes one buffer's
       rising edge about three times later than its sibling's. That skew of
       twice the nominal delay exceeds the flop's CK to Q and breaks hold on
       a direct flop-to-flop path, while OpenSTA on nominal Liberty sees
       equal buffers.
     - high
     - Take early and late delay spreads for every cell from the Monte Carlo
       runs, apply them as derates on clock and data paths in OpenSTA, and
       repair hold with them at every corner.
     - None yet. The spreads come from the Monte Carlo runs of issue 8, and
       the derates and hold repair with clock tree synthesis in release 0.2,
       which has no open issue yet.
     - not built yet
   * - 5
     - Reset and set are never judged. A flop's yield events are capture and
       hold only, so a dfrtp_1 sample at ss -40 C whose keeper beats the
       reset device keeps Q = 1 after RESET_B falls and still passes. Timing
       has no recovery, removal or minimum pulse width for RESET_B and
       SET_B.
     - high
     - Add assertion and release of RESET_B and SET_B, in both CK phases and
       against the opposite stored state, to the yield events, and
       characterise their delay to Q, recovery, removal and minimum pulse
       width.
     - None yet. dfrtp_1 and dfstp_1 come in release 0.2, which has no open
       issue yet.
     - not built yet

Review of the flop's re-sizing
------------------------------

A review of the plan for re-sizing the flop raised findings R17 to R21.
Sizing round 6 (alrow__dfxtp_1 study, Sizing round 6) answers them, and
each row names the run that covers it. The runs are commands of
``benches/flop/clocking.py``, and their results are written to
build/flop/clocking/results.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - id
     - finding and failing case
     - severity
     - fix
     - test or run
   * - R17
     - A cure for the race does nothing for case 1. Case 1 is N2
       discharging through M18 and M17 against N3 pulled down through M4
       and M5, and M16 is not in it. A sizing that halves M18 and stacks M16
       passes every nominal event and fails more mismatch copies at sf.
     - high
     - Every candidate must pass case 1 at sf -40 C with a driven CK and
       M17's threshold raised by 3 sigma of the pair, or is dropped. We also
       removed the cause. M21 and M22 hold N2 low while D = 0 and Q = 0, so
       N2 no longer floats high after a D pulse.
     - ``round``: every candidate ran every event at sf -40 C with CK from
       a driver pair, with M17 raised and with each race device shifted
       alone by 3 sigma. The chosen cell's case 1 peak stays below
       1.8 mV at every corner (``dfxtp_1.py function``), and
       ``mismatch`` found no failing copy in 300 at sf -40 C, 200 of them with a driven CK.
   * - R18
     - A setup judged at the end of CK high is optimistic, and CK to Q plus
       setup understates the period.
     - high
     - The period is measured directly on a flop that toggles through
       alrow__nand2_1, and setup uses the Liberty rule (Q crosses within 1.1
       times the nominal CK to Q, and Q, N2 and N3 end within 10% of their
       rails).
     - ``period`` and ``setup``, with the search code in
       benches/flop/measure.py and its cases in tests/test_flop_measure.py.
       The chosen cell toggles at 30.52 us at ss -40 C (``round``), and its
       setup there is 17.8 us for a capture of 0 and 13.2 us for a capture of 1.
   * - R19
     - 300 copies times two CK edges times four corners is 10 to 15
       core-hours, and a 300-copy deck ran out of memory.
     - high
     - 100 copies per cold corner and CK edge for the sizing, in decks of at
       most 50 copies with their own fixed seeds. The 300-copy yield run is
       ``make mc``.
     - ``mismatch``: 14 decks of 50 copies with the seeds of MC_SEEDS in
       clocking.py, 12 at the cold corners and 2 at fs 85 C. ``make mc``
       comes with issue 8.
   * - R20
     - A pin-energy hand check against C V^2 from the same charge cannot
       fail.
     - medium
     - A known 5 fF capacitor behind the same driver must read 5 fF and
       1.25 fJ within 2%, and the CK pin capacitance is compared once with a
       second method.
     - tests/test_flop_pins.py: the capacitor reads 4.98 fF and 1.246 fJ a
       cycle, and the CK capacitance from the pin charge agrees with the
       small-signal AC charge over the CK swing within the test's 20%. For
       the chosen cell they are 3.32 and 3.33 fF (``energy`` and
       ``capacitance``).
       tests/test_flop_measure.py covers a held pin, a window closed on the
       wrong edge and a garbled waveform.
   * - R21
     - The kit flop cannot run at 32.768 kHz at ss -40 C, so an energy
       figure there is that of a flop that does not work.
     - medium
     - At ss -40 C we report D held only, at each flop's working period,
       and say where a flop does not work. 10% activity is given at tt and
       ff.
     - ``energy --corner ss_n40C_0v50 --kit-period 14.4815e-3``: our flop at
       30.52 us and sky130_fd_sc_hd__dfxtp_1 at 14.48 ms, the shortest period
       at which it toggled there. The kit flop toggled at no period up to
       20.5 ms at sf -40 C.

Review of the changed schematic
-------------------------------

Before the layout, the round 6 schematic (candidate h1, then i1) was given
to a reviewer with no part in it, who worked by reading and by short runs of
benches of their own (CK and D through two alrow__inv_1, Q into four). The
findings, the fixes and the runs that cover them:

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - id
     - finding and failing case
     - severity
     - fix
     - test or run
   * - F1
     - With a slowly rising CK at sf -40 C the capture of 0 from Q = 1 is
       decided by the clocked feet M18 and M18B, not by M16 and M17. h1 kept
       its 1 with either foot alone shifted by 3 sigma, and 5 of 100
       mismatch copies at sf with a driven CK failed so.
     - high
     - M18B became two short devices in series (i1), and later M18 two
       fingers (n8). Each race device alone shifted by 3 sigma became part
       of the qualification.
     - ``round`` (RACE_SHIFTS in clocking.py) and ``mismatch`` at sf -40 C
       with a driven CK: 0 of 200 copies failed.
   * - F2
     - Q = 1 is lost during a long CK-high phase at fs 85 C. After a
       capture of 1 with D falling, the off-current of M12 and M19 lifts N1
       against the weak M16 stack and M18B, M17 turns on and N2 falls. i1
       failed in a nominal run with CK high for 15.26 us, and in 20 of 24
       mismatch copies.
     - high
     - M19 is 0.42/0.25 um, which leaks about a thirtieth as much there, and
       M16 is one device, so that the N1 pull-down has three devices in
       series instead of four. With a shorter N1 stack the race at sf needs
       M18 as two fingers (n8). j5 (i1 with the long M19 alone) passed
       nominally but lost its 1 with M12 3 sigma leakier.
     - The events hold1_long_high and cap1_before_long_high of the function
       vector, the HOLD_SHIFTS runs of ``round``, and ``mismatch`` at
       fs 85 C: 0 of 100 copies failed.
   * - F3
     - The N2 pull-down costs leakage. With Q = 0, D = 0 and CK low, M21
       and M22 hold N2 low while M6 holds node b high, so the off-current of
       M1 and M2 now flows to ground, where N2 used to float up to b. In that
       state the supply current rose from 7.7 to 22.5 pA at tt and from
       1.65 to 5.5 nA at ff 85 C.
     - medium
     - Accepted as the cost of removing case 1. Both devices are minimum
       size.
     - ``dfxtp_1.py leakage`` gives the leakage of every state of the chosen
       cell (alrow__dfxtp_1 study, Leakage).
   * - F4
     - D rising with Q = 0 at fs -40 C never captures when M15 is 5 sigma
       weak, because M15 loses to M12 and M19.
     - low
     - None. It passes with M15 shifted by 3 sigma, and the mismatch runs
       include the capture of 1 from Q = 0 at fs -40 C.
     - ``mismatch`` at fs -40 C (events hold0_drise and cap1_q0):
       0 of 300 copies failed.
   * - F5
     - Two comments of the CDL were false. The pfet's current per micron
       peaks near 0.6 um at ss and tt only (at sf near 0.8 um, and at fs the
       narrowest is best), and M16 was called weak at every corner, which
       F2 contradicts.
     - low
     - Both comments were rewritten with the schematic.
     - Read in cells/alrow__dfxtp_1/alrow__dfxtp_1.cdl.

Found in the Liberty
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - finding and failing case
     - severity
     - fix
     - test or run
   * - L1
     - At ss the flop's CK to Q at CK slew 25 ns was up to 8% long,
       because D led the edge only just past its setup.
     - low
     - D's lead doubles until CK to Q moves by less than 1%.
     - tests/test_flop_clock_to_q.py
