alrow__dfxtp_1 study
====================

The flop captures D on the rising edge of CK and drives Q. It is a
retentive true single-phase-clocked (TSPC) flop with input-aware precharge,
after section 2 of "Design and Implementation of Low Power D flip flop for
Embedded Application", which summarises You et al., IEEE TVLSI 29(5), 2021.
It has 29 devices: the 20 of the reference, the output inverter, a clocked
foot of its own for M16 (M18B, two devices in series) and an N2 pull-down
(M21, M22) that we added, and second fingers on M6, M1 and M18. It is
23 sites (10.58 um) wide, 43.2 um2 against 20.0 um2 for
sky130_fd_sc_hd__dfxtp_1 on its 2.72 um row.

While CK is low, N1 follows the inverse of D through DB and M12, and N2 is
precharged only when it has to be: through M6 and M1 when D = 1, and
through M6 and the keeper M2 when Q = 1. When D = 0 and Q = 0, M21 and M22
hold N2 low. At the rising edge, a high N1 discharges N2 through M18 and
M17, which turns on M3 and pulls N3 up (Q falls). A low N1 leaves N2 high,
so M4 and M5 pull N3 down (Q rises). While CK is high, N1 and N2 hold each
other through M19, M20, M16 and M17, and N3 is held by M3 or by M4 and M5.
While CK is low, N3 is held by M7 and M8 (Q = 0) or by M9 and M10 (Q = 1).
With D held at 0 and Q = 0, no internal node toggles, which is the point of
the design.

The study asked whether the reference works at 0.5 V through every
operation at the five corners and at fs 85 C, and which sizes give the
least energy at 32.768 kHz while the flop still toggles at that rate at
ss -40 C. Where the reference failed, the netlist was changed (Changes from
the reference), and the sizes come from sizing round 6. Every figure comes
from the schematic. The flop has no Liberty yet (issue 6), so this study
stands in for its timing and power until the sequential characterisation
is written.

Devices
-------

Every nfet is sky130_fd_pr__nfet_01v8_lvt with body VNB, and every pfet is
sky130_fd_pr__pfet_01v8 with body VPB. A second device in series is named
NAME_1 and a second finger NAME_f1. Stack nodes are named a to h and
m18b_s1, except that the node between M4 and M5 is dn, because SPICE and
LVS read a net d and the pin D as one net.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W (um)
     - L (um)
     - drain, gate, source
     - role
   * - M11
     - p
     - 0.6
     - 0.15
     - DB, D, VPWR
     - DB pull-up, and N1 pull-up through M12
   * - M15
     - n
     - 0.42
     - 0.5
     - DB, D, VGND
     - DB pull-down, against M19 and M12 when D rises with Q = 0
   * - M12
     - p
     - 0.6
     - 0.15
     - N1, CK, DB
     - passes DB to N1 while CK is low
   * - M13, M14
     - n
     - 0.42
     - 0.25, 0.5
     - N1, N2, a and a, D, VGND
     - N1 pull-down when D = 1 and N2 is high
   * - M6, M6_f1
     - p
     - 0.5 each
     - 0.15
     - b, CK, VPWR
     - N2 precharge foot, two fingers for the precharge at ss -40 C
   * - M1, M1_f1
     - p
     - 0.5 each
     - 0.15
     - N2, DB, b
     - input-aware precharge, on only when D = 1
   * - M2
     - p
     - 0.42
     - 0.15
     - N2, N3, b
     - N2 keeper, on while Q = 1
   * - M21, M22
     - n
     - 0.42
     - 0.15
     - N2, DB, h and h, N3, VGND
     - N2 pull-down while D = 0 and Q = 0 (added)
   * - M19
     - p
     - 0.42
     - 0.25
     - N1, N2, VPWR
     - holds N1 high while CK is high, long against leakage at fs 85 C
   * - M20
     - p
     - 0.42
     - 0.15
     - N2, N1, VPWR
     - holds N2 high while CK is high
   * - M16
     - n
     - 0.42
     - 0.15
     - N1, N2, c
     - holds N1 low while CK is high
   * - M18B, M18B_1
     - n
     - 0.42
     - 0.15
     - c, CK, m18b_s1 and m18b_s1, CK, VGND
     - M16's clocked foot (added), two in series for the race with a slow CK
   * - M18, M18_f1
     - n
     - 0.42 each
     - 0.25
     - N2, CK, g
     - N2 discharge at the rising edge, two fingers
   * - M17
     - n
     - 0.42
     - 0.5
     - g, N1, VGND
     - N2 discharge, on when N1 is high
   * - M3
     - p
     - 0.6
     - 0.15
     - N3, N2, VPWR
     - pulls N3 high (capture of 0)
   * - M4, M5
     - n
     - 0.42
     - 0.25
     - N3, CK, dn and dn, N2, VGND
     - pull N3 low (capture of 1)
   * - M7, M8
     - p
     - 0.42
     - 0.15
     - e, Q, VPWR and N3, CK, e
     - keep N3 high while CK is low and Q = 0
   * - M9, M10
     - n
     - 0.42
     - 0.5, 0.15
     - N3, Q, f and f, N2, VGND
     - keep N3 low while Q = 1
   * - MQP, MQN
     - p, n
     - 0.6, 0.42
     - 0.15, 0.5
     - Q, N3, VPWR and Q, N3, VGND
     - output inverter

The gate area is 2.97 um2, of which 0.74 um2 is on CK (1.40 um2 in the
round 5 cell).

Changes from the reference
--------------------------

We first read the reference with one foot M18 shared by M16 and M17
(N1 - M16 - c, N2 - M17 - c, c - M18 - VGND). At 0.5 V neither the
reference's floating-node analysis nor that shared foot holds up, and the
cell departs from the reference's netlist in four places. The three
features of the reference stay: M1 in N2's precharge path, the keeper M2,
and M11 merged with the N1 pull-up while M15 stays apart.

The reference's floating-node analysis holds that with Q = 0, CK low and
D = 0 the level of N2 does not matter, because M4 and M14 isolate N3 and N1
from it. That is true while CK is low, but not at the next rising edge.
When D rises and falls again while CK is low (case 1), N2 is precharged
through M1 and then left floating high. At the edge N1 and N2 are both
high, so the N1 and N2 branches race as in a capture of 0 from Q = 1, and
meanwhile M4 and M5 pull N3 down. At fs -40 C the same happens without any
D pulse, because pfet leakage through M6, M1 and M2 lifts a floating N2
towards VPWR during a long CK-low hold.

The first change is the split foot. With the shared foot, a floating-high
N2 charges c through M17 while N1 is high and CK is low, and the rising N1
lifts N2 above VPWR through the gate-drain overlap of M17. M17 then starts
the race with little gate drive, N1 falls first, and the flop captures 1
instead of 0. The table gives the levels just before the case 1 edge and Q
after it, in the reference netlist with the sizes of the feasibility probe
(M16 0.42/4 um, M17 and M18 4.02/0.35 um, benches/flop/reference.cdl) and
in the round 5 cell, which had the split foot but not yet the N2 pull-down
(``python3 benches/flop/dfxtp_1.py probe`` at round 5, nominal).

.. list-table::
   :header-rows: 1

   * - corner
     - netlist
     - N1 (V)
     - N2 (V)
     - c or g (V)
     - Q peak after the edge (mV)
     - Q at the end of CK high (mV)
   * - tt_025C_0v50
     - reference
     - 0.500
     - 0.565
     - 0.322 (c)
     - 118
     - 0.0
   * - ss_n40C_0v50
     - reference
     - 0.500
     - 0.598
     - 0.328 (c)
     - 500
     - 500
   * - sf_n40C_0v50
     - reference
     - 0.500
     - 0.658
     - 0.435 (c)
     - 500
     - 500
   * - tt_025C_0v50
     - round 5 cell
     - 0.500
     - 0.531
     - 0.000 (g)
     - 0.60
     - 0.0
   * - ss_n40C_0v50
     - round 5 cell
     - 0.500
     - 0.534
     - 0.000 (g)
     - 0.05
     - 0.0
   * - sf_n40C_0v50
     - round 5 cell
     - 0.500
     - 0.550
     - 0.000 (g)
     - 0.09
     - 0.0

We therefore moved the clocked device above M17 (N2 - M18 - g - M17 -
VGND) and gave M16 a foot of its own, M18B. Node g is held at VGND by M17
whenever N1 is high and CK is low, so at the edge N2 shares its charge with
a discharged node, and M17 no longer couples N1 into N2.

The split foot passed case 1 in nominal runs, but only by the strength of
the clocked N2 discharge (M17 and M18 were 2.68/0.35 um), which put two
thirds of the flop's CK gate area on M18. Under mismatch at sf -40 C, with
CK rising slowly from a driver, it still pulsed Q in about 4 of 100 copies,
and any sizing with a smaller M18 failed case 1 outright. The second change
removes the cause instead: M21 (gate DB) over M22 (gate N3) pull N2 low
whenever D = 0 and Q = 0. After a D pulse, N2 is discharged again as soon
as DB rises, so at the edge N2 is low and there is no race. During a CK-low
phase N2 is now always driven (high through M1 or M2, low through M21 and
M22), which also settles the floating N2 at fs -40 C. The devices are
short, so they are weak at ss and fs, and they cost no CK load. With them,
the case 1 peak of the chosen cell stays below 0.2 mV at every corner but
ff (0.6 mV) and fs 85 C (1.7 mV), and round 6 could shrink M18 to fingers
of 0.42/0.25 um.

The third change is a second device in M16's foot. With a slowly rising CK
at sf -40 C the race of a capture of 0 from Q = 1 is decided by which
clocked foot turns on first, M18 or M18B, not by M16 and M17. With one
M18B (candidate h1 of round 6) a 3 sigma threshold shift of either foot
alone made the flop keep its 1, and 5 of 100 mismatch copies at sf with a
driven CK failed so. M18B is therefore two short devices in series.

The fourth change settles the hold of a 1 through a long CK-high phase at
fs 85 C (design review, F2). After a capture of 1, D falls and DB rises,
and the off-current of M12 (from DB) and of M19 (from VPWR) flows into N1,
which only M16 and its foot hold low. In candidate i1, with M16 and M18B
each two short devices in series, N1 rose within 15 us, M17 turned on, and
N2 and Q fell. M19 is now 0.42/0.25 um, which leaks about a thirtieth as
much there, and M16 is a single device, so the pull-down of N1 has three
devices in series instead of four. A single M16 makes N1 fall faster at
the edge, and to keep the race at sf -40 C M18 got a second finger. With
one finger the race failed with M18 alone 3 sigma weak at every size
tried, 0.42/0.15 and widths of 0.42 to 0.84 um at L = 0.25 um (candidates
n1, n2, n11, n12 and n13 of round 6).

Sizing rounds 1 to 5
--------------------

Rounds 1 to 5 (``python3 benches/flop/dfxtp_1.py sizing --round N``) sized
the M16/M17 race of the netlist without the N2 pull-down and ended with the
round 5 cell (benches/flop/round5.cdl), whose sizes round 6 replaced. Each
candidate ran the whole vector (see Study) with the threshold of M17 raised
by 0, 3, 6 or more sigma of the M16-M17 pair, through a source in series
with its gate. The sigma is the kit's mismatch slope over the root of the
gate area, taken as the root sum of squares of M16 and M17.

What still holds from these rounds is the split foot. The shared foot
failed case 1 outright: at ss and sf -40 C with the sizes of the
feasibility probe (M16 0.42/4 um, M17 and M18 4.02/0.35 um), and at
sf -40 C with M16 as two 0.42/0.15 um devices in series. The split foot
with a single 0.42/0.15 um M16 and M17 and M18 at 2.68/0.35 um passed
every event at every corner with a race gate area of 2.00 um2, against
4.49 um2 for the probe's sizes. With M5 at minimum length (the round 5
cell) it passed up to 6 sigma of the pair at tt, ff and sf and 9 sigma at
ss, fs -40 C and fs 85 C. It also took 4.82 fJ per D change against
7.46 fJ for the probe's sizes at tt_025C_0v50 and 32.768 kHz
(``python3 benches/flop/dfxtp_1.py compare``), because the narrower M17 and
M18 put less gate and junction on N1, N2 and CK.

Sizing round 6
--------------

The round 5 cell worked, but it lost on the two figures the flop is for.
Its CK pin took 5.85 fF, so at 32.768 kHz and tt_025C_0v50 the CK driver
delivered 1.46 fJ a cycle into it, and the flop and its clock pin together
cost 1.72 fJ a cycle against 1.28 fJ for sky130_fd_sc_hd__dfxtp_1 on the
same bench. Fed back through alrow__nand2_1 it toggled no faster than every
73 us at ss -40 C and 293 us at sf -40 C, well short of the 30.5 us period
of a 32.768 kHz timer (``python3 benches/flop/clocking.py energy`` and
``period`` with ``--cell round5``). Round 6 sized the flop for both.

How the candidates were judged
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/flop/clocking.py`` holds the benches of this round and
``benches/flop/measure.py`` the measurements that they share. Every deck
runs in a folder of its own under build/flop/clocking/runs with the
options of the flop study (see Study).

Energy bench. CK and D each come from an ideal source through two
alrow__inv_1 in series, on a driver supply of their own, and then through a
0 V sense source into the pin. Q drives four alrow__inv_1 inputs. Each
pattern (D held at 0, D held at 1, 10% activity with exactly 20 changes in
200 cycles from ``random.Random(3301)``) has its own flop supply and
drivers. The flop's own energy and the energy into each pin follow the
library's definitions (Datasheet, Energy, leakage and pin capacitance),
over 200 cycles after two of warm-up. A pin capacitance is given only where
the pin swung rail to rail in every window, so a held pin has an energy
near zero and no capacitance. The chosen flop's CK capacitance from the
bench (3.32 fF, D held at 0, at tt over 200 cycles) agrees within 0.4% with
the small-signal charge of an AC current into CK, integrated over CK levels
from 0 to 0.5 V with D and Q held at 0 (3.33 fF, ``python3
benches/flop/clocking.py capacitance``).

Toggling period. The flop's D is fed from its own Q through alrow__nand2_1
with its other input high, and CK comes from an ideal pulse through two
alrow__inv_1. A period passes when Q, sampled at every rising CK crossing
after three warm-up cycles, lies within 10% of a rail and changes at each
of 20 edges in a row. Periods run on a grid of steps of the square root of
two from 10 us, then on steps of at most 10% between the longest failing
and the shortest passing one. The shortest period is the shortest one from
which every longer tested period passed. A flop that fails at the longest
tested period has no period.

Qualification. A candidate had to pass three sets of runs, in this order.
First, every event of the mismatch vector (see Mismatch) at sf -40 C with
CK from a driver pair, with no shift, with M17 raised by 3 sigma of the
M16-M17 pair, and with each device of the two racing branches (M16, M18B,
M18 and M17, stack members and fingers included) shifted alone by 3 sigma
of its own against the capture of 0 (RACE_SHIFTS in clocking.py). Second,
every event of the flop study's vector (see Study) at the six corners with
M17's threshold at 0 and at 3 sigma of the pair. Third, the same events as
the first set at fs 85 C, with each device that decides the hold of a 1
through a long CK-high phase (M12, M19, M16, M18B and M17) shifted alone by
3 sigma against it (HOLD_SHIFTS). Every candidate of the round was judged
with all three sets, and a candidate that failed was dropped. A threshold
shift is a voltage source in series with the gate, and the sigma is the
kit's mismatch slope over the root of the device's gate area. Note that one
finger shifted alone moves less current than a whole device shifted by the
same count, so for M18 with two fingers the mismatch run below is the
stronger test.

The kit's pfet is strongest per micron near W = 0.6 um
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Widening a pfet did little for the cold-corner period, and a direct
measurement of single devices showed why (0.5 V from gate and drain to
source, nfets at L = 0.5 um, pfets at L = 0.15 um, one finger each, from
``python3 benches/flop/clocking.py devices``). The kit's models shift the
threshold with width, so the pfet's current per micron peaks near 0.6 um
and falls to half of that as one 1.65 um finger, while the lvt nfet carries
the most per micron at its narrowest.

.. list-table::
   :header-rows: 1

   * - W (um)
     - pfet, ss -40 C (nA/um)
     - pfet, sf -40 C (nA/um)
     - pfet, tt 25 C (nA/um)
     - nfet, ss -40 C (nA/um)
   * - 0.42
     - 0.391
     - 0.100
     - 47.1
     - 67.4
   * - 0.6
     - 0.555
     - 0.198
     - 55.6
     - 45.2
   * - 0.84
     - 0.471
     - 0.214
     - 51.3
     - 37.0
   * - 1.0
     - 0.406
     - 0.204
     - 46.8
     - 34.3
   * - 1.65
     - 0.278
     - 0.179
     - 35.0
     - 42.1

So a strong pfet is drawn as fingers of 0.5 to 0.6 um, and each finger
must earn its place, because a narrow pfet also leaks more per micron. The
same holds for the 1.65 um pfets of alrow__inv_1 and alrow__nand2_1, whose
sizing studies swept a single finger (listed on signoff/pending).

Candidates and choice
~~~~~~~~~~~~~~~~~~~~~

The round tried 89 candidates in families, each a change of the round 5
cell: r6 (smaller M17 and M18 with M16 as two devices), k (with the N2
pull-down), c (lighter N2 and a stronger N3 pull-up), d (wider precharge,
weaker M19), e and f (fingers of 0.6 um), g and h (trims of the first to
toggle at 32.768 kHz at ss), i (M18B or M18 strengthened for the race),
j and m (a longer M19 and longer N1 pull-downs for the hold at fs 85 C) and
n (a shorter N1 pull-down with a stronger M18).

``python3 benches/flop/clocking.py round``, run over the families in parts,
writes its results to build/flop/clocking/results/round6*.json, and
``python3 benches/flop/clocking.py report`` turns them into the table of
every qualified candidate, least energy first, in
`dfxtp_1_round6.rst <dfxtp_1_round6.rst>`_, with the plot of energy against
the shortest toggling period at ss -40 C in
`dfxtp_1_round6.svg <dfxtp_1_round6.svg>`_. In that table the energy sum
is the flop's own energy plus the energy into CK and D at tt_025C_0v50 and
32.768 kHz, at 0% activity the larger of D held at 0 and D held at 1.
Leakage is the mean supply current over the eight states of Q, CK and D at
ff_085C_0v50 (the flop study's leakage deck). Periods are the shortest
toggling periods on the grid, and the toggling run at exactly 30.52 us is
a deck of its own. The kit's flop, at 1.28 fJ, toggles at ss -40 C only
with a period of 14.5 ms or more.

The rule was to take the candidate that toggles at 32.768 kHz at ss -40 C
with the least energy at 0% activity. Twice the choice failed a later
test: h1 failed the mismatch run at sf -40 C with a driven CK, and i1 lost
a 1 through a long CK-high phase at fs 85 C (the third and fourth changes
above). Each time the qualification was widened to the failing case and
every candidate was judged again. Four candidates qualified, and n8 is the
only one that toggled at 30.52 us at ss -40 C, so it is the chosen cell.
j6, j1 and j3 (i1 with the long M19 and M16 as two devices of 0.42/0.5 um)
take 0.09 to 0.15 fJ less a cycle, but they toggle at ss -40 C only at
36.7 us. n8 passed the mismatch run that the rule asks of the chosen cell
(see Mismatch).

Study
-----

``benches/flop/dfxtp_1.py`` writes its decks under build/flop/runs and
reads back only "name = number" measurements. A missing or garbled
measurement stops the run. CK and D each come through their own
alrow__inv_1 on a separate 0.5 V supply, driven by a 2 ns (tt), 0.5 ns (ff
and fs 85 C), 20 ns (fs -40 C) or 100 ns (ss and sf) input ramp, so that
CK has the fastest edge that inv_1 gives. Q drives four alrow__inv_1 inputs
on the driver supply. Every deck uses ``.option gmin=1e-18 abstol=1e-16
chgtol=1e-19 vntol=1e-7 reltol=1e-4 method=gear`` and ``klu``.

The vector has 16 cycles. Each CK phase lasts a half period set per corner
(tt 20 us, ss 2 ms, ff 2 us, sf 4 ms, fs -40 C 2 ms, fs 85 C 2 us). Two
CK-low phases are four times longer, and one CK-high phase eight times. A
half period is 120 to 950 times the slowest nominal CK to Q of the cell at
each corner but fs 85 C, where it is 36 times. D changes at quarter points
of a phase, and in the long CK-high phase at an eighth of it. A copy passes
an event when Q at the end of the phase is within 10% of the right rail (at
most 0.05 V, or at least 0.45 V). Watched events also require the extreme
of Q over the whole phase to stay in that band, so that a pulse on a held Q
fails. The judging code is benches/flop/checker.py, with its tests in
tests/test_flop_checker.py.

.. list-table::
   :header-rows: 1

   * - event
     - stored Q, D during the phase
     - judged
   * - cap0_q1
     - capture 0 from Q = 1 (the race of N1 and N2), D falls a quarter
       phase before the edge
     - end
   * - hold0_low, hold1_low
     - Q = 0 or 1 through a CK-low phase
     - watched
   * - cap0_q0_dpulse
     - capture 0 from Q = 0, D pulses high while CK is high
     - watched
   * - hold0_drise, cap1_q0
     - D rises with Q = 0 while CK is low (M15 against M19 and M12), then
       capture of 1
     - watched, end
   * - cap1_q1_dfall
     - capture 1 from Q = 1, D falls while CK is high
     - watched
   * - hold1_long_d0, cap0_q1_long
     - Q = 1, D = 0 through a long CK-low phase (N2 held by M2), then the
       race
     - watched, end
   * - hold0_long_float, cap0_q0_float
     - Q = 0, D = 0 through a long CK-low phase (N2 held low by M21 and
       M22), then an edge with D rising while CK is high
     - watched
   * - hold0_dpulse, case1
     - Q = 0, D rises and falls again while CK is low, then a rising edge
     - watched
   * - hold0_dfall, case1_dfall
     - as case 1, with D rising while CK was high and falling after a
       quarter of the CK-low phase
     - watched
   * - cap1_q0_after_case1, cap1_q1_dpulse, cap0_q1_late_d, hold0_end
     - repeats after the D pulse cases, D pulsing low while CK is high
     - end, watched
   * - cap1_before_long_high, hold1_long_high, cap0_after_long_high
     - capture 1, then D falls early in a CK-high phase eight half periods
       long (design review, F2), then capture 0
     - end, watched, end

Results at the corners
~~~~~~~~~~~~~~~~~~~~~~

From ``python3 benches/flop/dfxtp_1.py function`` with all six corners
named, one nominal copy each. Every event passed at every corner. The worst
margin is the smallest distance of a judged value inside its band, and the
case 1 peak is the highest Q after that edge.

.. list-table::
   :header-rows: 1

   * - corner
     - half period
     - events passed
     - worst margin (mV)
     - case 1 peak (mV)
     - lowest Q, hold1_long_high (mV)
   * - tt_025C_0v50
     - 20 us
     - 22 of 22
     - 48.9 (hold1_long_d0)
     - 0.10
     - 500
   * - ss_n40C_0v50
     - 2 ms
     - 22 of 22
     - 48.2 (hold1_long_d0)
     - 0.01
     - 500
   * - ff_085C_0v50
     - 2 us
     - 22 of 22
     - 49.3 (hold1_long_d0)
     - 0.62
     - 500
   * - sf_n40C_0v50
     - 4 ms
     - 22 of 22
     - 49.4 (hold1_long_d0)
     - 0.00
     - 500
   * - fs_n40C_0v50
     - 2 ms
     - 22 of 22
     - 49.5 (hold1_long_d0)
     - 0.07
     - 500
   * - fs_085C_0v50
     - 2 us
     - 22 of 22
     - 48.3 (case1)
     - 1.73
     - 500

CK to Q
~~~~~~~

CK to Q runs from CK crossing 0.25 V to Q crossing 0.25 V, on the FO4 load
and the inv_1 CK edge, from the same run.

.. list-table::
   :header-rows: 1

   * - corner
     - capture of 0 (cap0_q1)
     - capture of 1 (cap1_q0)
     - capture of 0 after a long hold (cap0_q1_long)
   * - tt_025C_0v50
     - 161 ns
     - 145 ns
     - 161 ns
   * - ss_n40C_0v50
     - 12 us
     - 12 us
     - 12.1 us
   * - ff_085C_0v50
     - 15.3 ns
     - 10.5 ns
     - 15.3 ns
   * - sf_n40C_0v50
     - 20.8 us
     - 29.5 us
     - 20.8 us
   * - fs_n40C_0v50
     - 1.61 us
     - 2.11 us
     - 1.61 us
   * - fs_085C_0v50
     - 55.2 ns
     - 52 ns
     - 55.2 ns

The capture of 1 is 2.5 times slower at sf -40 C than at ss -40 C and the
capture of 0 1.7 times, beyond the 20% that the plan allows a skew corner.
The capture of 1 ends with N3 pulled down through M4 and M5 and Q pulled up
by MQP, and the capture of 0 ends with M3 pulling N3 up, so both end on a
pfet, which is at its weakest at sf. Both arcs are listed on
signoff/pending with the skew arcs of alrow__inv_1.

Mismatch
--------

The kit's ``ss_mm``, ``sf_mm`` and ``fs_mm`` sections draw a threshold
shift for each device instance. ``python3 benches/flop/clocking.py draws``
puts two copies into one ``ss_mm`` deck with the seed of the first ss deck
and stops if any of M16, M17, M3 and MQP drew the same threshold in both.

The mismatch run (``python3 benches/flop/clocking.py mismatch --cell cell
--corner ss_n40C_0v50 --corner sf_n40C_0v50 --corner fs_n40C_0v50 --corner
fs_085C_0v50``) puts 50 copies of the flop into a deck, each with its own
CK and D drivers and its own load, and the drivers and loads carry mismatch
too. Each deck has its own fixed seed (MC_SEEDS in clocking.py), so a
failing copy can be rerun from its deck's seed and its index. At each cold
corner four decks drive CK through an alrow__inv_1 pair and two take CK
straight from a source with a 1 ns edge, and at fs 85 C two decks drive CK
through the pair. The table comes from two invocations, the second with
``--seed`` for the third and fourth pair decks of each cold corner. Each
copy runs the mismatch vector of nine cycles, with half periods of 10 us
(tt), 200 us (ss and fs -40 C), 400 us (sf) and 2 us (ff and fs 85 C):
capture of 0 from Q = 1, case 1, capture of 1 from Q = 0 after D rose in CK
low, holds through CK low, the capture of 0 after a CK-low phase with D
held at 0, a D pulse in CK high, and the hold of a 1 through a CK-high
phase eight half periods long with D falling early in it. A copy fails when
any event fails, by the rules of the flop study.

.. list-table::
   :header-rows: 1

   * - corner
     - CK
     - seeds
     - copies
     - failing copies (seed/copy)
     - worst margin (mV)
     - slowest CK to Q, 0
     - slowest CK to Q, 1
   * - ss_n40C_0v50
     - driver pair
     - 61001, 61002, 61003, 61004
     - 200
     - 0
     - 48.9 (hold1_d0, seed 61002, copy 46)
     - 23.4 us
     - 22.5 us
   * - ss_n40C_0v50
     - 1 ns edge
     - 61011, 61012
     - 100
     - 0
     - 47.7 (hold1_low, seed 61012, copy 11)
     - 15.2 us
     - 15.5 us
   * - sf_n40C_0v50
     - driver pair
     - 62001, 62002, 62003, 62004
     - 200
     - 0
     - 49.8 (hold1_low, seed 62003, copy 15)
     - 38.6 us
     - 66.4 us
   * - sf_n40C_0v50
     - 1 ns edge
     - 62011, 62012
     - 100
     - 0
     - 47.1 (hold1_d0, seed 62012, copy 5)
     - 59.1 us
     - 65.2 us
   * - fs_n40C_0v50
     - driver pair
     - 63001, 63002, 63003, 63004
     - 200
     - 0
     - 49.1 (hold1_d0, seed 63004, copy 37)
     - 2.44 us
     - 4.52 us
   * - fs_n40C_0v50
     - 1 ns edge
     - 63011, 63012
     - 100
     - 0
     - 47.7 (hold1_d0, seed 63011, copy 27)
     - 2.13 us
     - 4.33 us
   * - fs_085C_0v50
     - driver pair
     - 64001, 64002
     - 100
     - 0
     - 47.7 (cap1_q1_dfall, seed 64001, copy 10)
     - 72.2 ns
     - 98.1 ns

No copy failed. Zero failures in 300 copies bounds the failure rate of
these events at each cold corner below 1% at 95% confidence, and zero in
the 100 copies at fs 85 C below 3%. The worst margins are within 3 mV of
the 50 mV band, so every copy settled to its rail by the end of each phase.
The yield claim of the library, for every cell, comes with ``make mc``
(issue 8), in decks of the same size.

The slowest copies' CK to Q is about twice the nominal one at ss and
sf -40 C (23.4 against 12.0 us for a capture of 0 at ss with a driven CK).
The toggling period of round 6 is that of the nominal flop, so a
flop-to-flop path of mismatched flops at 32.768 kHz and ss -40 C is not
shown to close. The period under mismatch has not been measured, and it is
listed on signoff/pending.

Period and setup at the cold corners
------------------------------------

The toggling period is the bench of round 6 (the flop's D fed from its own
Q through alrow__nand2_1), from ``python3 benches/flop/clocking.py period
--cell cell``. Setup is from ``python3 benches/flop/clocking.py setup
--cell cell``. D comes through an alrow__inv_1 pair and changes at a given
time before the CK edge, which comes through a pair too, and a capture
passes when Q crosses 0.25 V within 1.1 times the nominal CK to Q (that of
the earliest D of the scan) and Q, N2 and N3 end the CK-high phase within
10% of their rails. A coarse scan is followed by a finer one between the
longest failing and the shortest passing setup. The table gives the least
setup from which every longer one passed and the longest failing one below
it, both from the crossings of D and CK at 0.25 V, and a scan whose passes
and failures are not monotone stops the run.

.. list-table::
   :header-rows: 1

   * - corner
     - shortest toggling period
     - CK to Q, capture of 0
     - CK to Q, capture of 1
     - setup, capture of 0
     - setup, capture of 1
   * - ss_n40C_0v50
     - 30.8 us (28.3 us failed)
     - 12 us
     - 12 us
     - 17.78 us (16.73 us failed)
     - 13.15 us (12.41 us failed)
   * - sf_n40C_0v50
     - 73.4 us (67.3 us failed)
     - 20.8 us
     - 29.5 us
     - 50.11 us (46.50 us failed)
     - 29.00 us (27.35 us failed)
   * - fs_n40C_0v50
     - 10.0 us or less (shortest tried)
     - 1.61 us
     - 2.11 us
     - 1.00 us (0.63 us failed)
     - 0.82 us (0.56 us failed)

At ss -40 C a toggling cycle is a CK to Q of 12.0 us and the setup of the
capture of 0 (17.8 us), 29.8 us together, and the D path through
alrow__nand2_1 brings it close to the period of 30.8 us found on the grid.
A separate toggling deck passed at exactly 30.52 us (32.768 kHz), so the
flop closes 32.768 kHz at ss -40 C with less than 2% to spare. The setup of
0 is long because DB and N1 must rise through M11 and M12 in series, pfets
at 0.4 nA per micron there. At sf -40 C the pfets are weaker still (0.2 nA
per micron), the setup of 0 is 50 us and the capture of 1 takes 29.6 us,
so the flop toggles only at 73 us, and a flop-to-flop path there needs a
clock of at most about 13.6 kHz. At fs -40 C it toggled at the grid's
shortest period, 10 us.

Energy
------

The energy bench of round 6 (see How the candidates were judged) gives the
flop's own energy from its VPWR, the energy that the CK and D drivers
deliver into the pins, and their sum, per cycle over 200 cycles. Our flop
and sky130_fd_sc_hd__dfxtp_1, read from the kit's netlist under $PDK_ROOT,
run on the same bench with the same drivers and load
(``python3 benches/flop/clocking.py energy --cell cell --cell
sky130_fd_sc_hd__dfxtp_1 --corner CORNER``, and at ss -40 C with
``--kit-period 14.4815e-3``). At tt and ff both run at 32.768 kHz. At
ss -40 C the kit flop does not work at 32.768 kHz, so D is held and each
flop runs at a period at which it toggles, ours at 30.52 us and the kit's
at 14.48 ms, the shortest at which it toggled there (it failed at
13.3 ms).

.. list-table::
   :header-rows: 1

   * - corner
     - flop
     - period
     - D
     - own VPWR (fJ)
     - into CK (fJ)
     - into D (fJ)
     - sum (fJ)
     - CK pin (fF)
   * - tt_025C_0v50
     - alrow__dfxtp_1
     - 30.5 us
     - D held at 0
     - 0.335
     - 0.829
     - 0.000
     - 1.164
     - 3.32
   * - tt_025C_0v50
     - alrow__dfxtp_1
     - 30.5 us
     - D held at 1
     - 0.249
     - 0.774
     - 0.000
     - 1.022
     - 3.09
   * - tt_025C_0v50
     - alrow__dfxtp_1
     - 30.5 us
     - 10% activity
     - 0.660
     - 0.808
     - 0.028
     - 1.495
     - 3.23
   * - tt_025C_0v50
     - sky130_fd_sc_hd__dfxtp_1
     - 30.5 us
     - D held at 0
     - 1.051
     - 0.225
     - 0.000
     - 1.276
     - 0.90
   * - tt_025C_0v50
     - sky130_fd_sc_hd__dfxtp_1
     - 30.5 us
     - D held at 1
     - 1.052
     - 0.225
     - 0.000
     - 1.277
     - 0.90
   * - tt_025C_0v50
     - sky130_fd_sc_hd__dfxtp_1
     - 30.5 us
     - 10% activity
     - 1.294
     - 0.225
     - 0.009
     - 1.529
     - 0.90
   * - ff_085C_0v50
     - alrow__dfxtp_1
     - 30.5 us
     - D held at 0
     - 68.526
     - 0.965
     - 0.000
     - 69.491
     - 3.86
   * - ff_085C_0v50
     - alrow__dfxtp_1
     - 30.5 us
     - D held at 1
     - 56.326
     - 0.833
     - 0.000
     - 57.159
     - 3.33
   * - ff_085C_0v50
     - alrow__dfxtp_1
     - 30.5 us
     - 10% activity
     - 63.315
     - 0.916
     - 0.032
     - 64.263
     - 3.66
   * - ff_085C_0v50
     - sky130_fd_sc_hd__dfxtp_1
     - 30.5 us
     - D held at 0
     - 1.693
     - 0.251
     - 0.000
     - 1.944
     - 1.01
   * - ff_085C_0v50
     - sky130_fd_sc_hd__dfxtp_1
     - 30.5 us
     - D held at 1
     - 1.686
     - 0.251
     - 0.000
     - 1.938
     - 1.01
   * - ff_085C_0v50
     - sky130_fd_sc_hd__dfxtp_1
     - 30.5 us
     - 10% activity
     - 1.972
     - 0.251
     - 0.010
     - 2.234
     - 1.01
   * - ss_n40C_0v50
     - alrow__dfxtp_1
     - 30.5 us
     - D held at 0
     - 0.001
     - 0.741
     - 0.000
     - 0.741
     - 2.96
   * - ss_n40C_0v50
     - alrow__dfxtp_1
     - 30.5 us
     - D held at 1
     - 0.001
     - 0.721
     - 0.000
     - 0.722
     - 2.89
   * - ss_n40C_0v50
     - sky130_fd_sc_hd__dfxtp_1
     - 14.5 ms
     - D held at 0
     - 2.011
     - 0.221
     - 0.000
     - 2.231
     - 0.88
   * - ss_n40C_0v50
     - sky130_fd_sc_hd__dfxtp_1
     - 14.5 ms
     - D held at 1
     - 2.008
     - 0.221
     - 0.000
     - 2.229
     - 0.88

At 0% activity and tt our flop and its pins take 1.16 fJ a cycle against
1.28 fJ for the kit's flop, and at 10% activity 1.50 fJ against 1.53 fJ.
A change of D costs 4.0 fJ against the kit flop's 2.5 fJ (the 10% sum less
the mean of the two 0% sums, times 200 cycles over 20 changes). We aimed at
0.7 fJ and did not get there. The CK pin, at 3.3 fF, takes 0.83 fJ of our
1.16 fJ, because M6, M12, M8, M4, M18 and M18B put 0.74 um2 of gate on CK,
against the kit's 0.9 fF. The flop's own energy at 0% activity is its
leakage. At tt the leakage table below gives 0.28 fJ a cycle for D held at
0 (mean of the CK-low and CK-high states times 0.5 V and 30.5 us), against
0.34 fJ measured, and the rest is charge that CK couples into internal
nodes. At ff 85 C the same estimate gives 68.4 fJ against 68.5 fJ
measured, 36 times the kit flop's 1.9 fJ, because our pfet_01v8 and
nfet_01v8_lvt leak far more when hot than the kit cell's high-threshold
pfets and standard nfets. At ss -40 C our flop's own energy is below
0.001 fJ a cycle and the sum is its CK pin's 0.74 fJ, against 2.23 fJ for
the kit flop at its 470 times longer period.

Leakage
-------

Supply current of the flop's VPWR, averaged over the last fifth of a hold
of 20 half periods after the state was set by the vector
(``python3 benches/flop/dfxtp_1.py leakage``).

.. list-table::
   :header-rows: 1

   * - Q
     - CK
     - D
     - tt_025C_0v50
     - ff_085C_0v50
   * - 0
     - 0
     - 0
     - 22.6 pA
     - 5.52 nA
   * - 0
     - 0
     - 1
     - 14.1 pA
     - 3.17 nA
   * - 0
     - 1
     - 0
     - 13.7 pA
     - 3.45 nA
   * - 0
     - 1
     - 1
     - 31.5 pA
     - 7.40 nA
   * - 1
     - 0
     - 0
     - 10.4 pA
     - 2.41 nA
   * - 1
     - 0
     - 1
     - 16.2 pA
     - 3.88 nA
   * - 1
     - 1
     - 0
     - 15.3 pA
     - 3.52 nA
   * - 1
     - 1
     - 1
     - 15.0 pA
     - 3.50 nA

The pfet off-current sets the leakage at ff 85 C. The state with Q = 0, CK
low and D = 0 leaks through M1 and M2 into the N2 pull-down (design review,
F3), and the state with Q = 0 and CK and D high leaks most.

Not covered
-----------

These parts of the flop's verification have not been run yet:

* The sequential characterisation (issue 6): Liberty at the three Liberty
  corners, hold times, minimum pulse widths and the specify block. Setup is
  measured above at the cold corners only, and hold not at all.
* The study on the extracted netlist. Every figure of this study is from
  the schematic. Only signoff's logic check has run the extracted flop, at
  five corners.
* The 300 copies per corner of the yield claim (``make mc``, issue 8), and
  mismatch at tt_025C_0v50 and ff_085C_0v50.
* The retention bench and the flop faults (issue 9). The longest holds in
  this study are four half periods of CK low (8 ms at ss and fs -40 C,
  16 ms at sf, 8 us at ff and fs 85 C) and eight of CK high.
* Energy at 1 MHz, and energy and leakage at the skew corners.

Weaknesses that are measured and open, each on signoff/pending:

* The flop toggles at 32.768 kHz at ss -40 C with less than 2% to spare,
  and at sf -40 C only with a period of 73 us.
* Its CK to Q at sf -40 C is 1.7 (capture of 0) and 2.5 (capture of 1)
  times that at ss -40 C.
* At tt the flop and its pins take 1.16 fJ a cycle at 0% activity, below
  the kit flop's 1.28 fJ but above the 0.7 fJ we aimed at, and at ff 85 C
  its leakage makes it 36 times the kit flop's energy.
* The area is 43.2 um2, 2.2 times the kit flop's 20.0 um2.
* With M15 5 sigma weak, D rising with Q = 0 at fs -40 C is never captured
  (design review, F4).
