alrow__nand2_1 sizing study
===========================

The two-input NAND (Y = !(A & B)) has two nfet_01v8_lvt in series and two
pfet_01v8 in parallel, one finger each, on 5 sites of the alrow12 row. MA,
gated by A, sits next to Y and MB, gated by B, next to VGND. As for
alrow__inv_1, the study asked for the soundest worst corner and mismatch
behaviour at 0.5 V rather than the fastest cell at tt, and we kept the
devices of the two cells alike so that the library stays balanced. We
chose nfets of 0.42/0.5 um and pfets of 1.65/0.15 um, the inverter's
devices.

Every figure on this page comes from one run of
``python3 benches/sizing/nand2_1.py`` on the schematic with the kit's
combined models. The script writes its decks and results to
build/sizing/nand2_1 and prints every table below.

Bench
-----

The decks use the simulator options and junction geometry of the
alrow__inv_1 study (alrow__inv_1 sizing study, Bench), one thread per
process. The node n1 between the nfets is an uncontacted diffusion 0.21 um
long and Y between the pfets one contacted diffusion, and each device gets
half of a shared diffusion.

The DC transfer curves run apart, one sizing per deck, with itl1 and itl2
raised to 500. With several stacks in one deck, whose middle nodes are
held only by leakage at the cold corners, every DC sweep point at ss fell
back to a transient operating point, so the sweep decks keep only the
operating point, for the leakage.

.. list-table:: The table point
   :header-rows: 1

   * - item
     - definition
   * - load
     - four alrow__inv_1 inputs on Y (the same load as the inverter's FO4)
   * - input
     - linear ramps whose 20 to 80% times are alrow__inv_1's own output
       slews into FO4 at that corner, found in the same run as in the
       inverter's study (they match within 1.4%)
   * - arcs
     - A switching with B high, B switching with A high, and both inputs
       switching together, each on its own copy of the cell
   * - reference
     - alrow__inv_1 on the same ramps and load, in the same deck
   * - delay, slew, settle
     - as for alrow__inv_1 (50% to 50%, 20 to 80%, until the output stays
       within 10% of its rail)
   * - leakage
     - DC current from VPWR for each of the four input states, no load
   * - input capacitance
     - charge drawn through pin A (B high) or pin B (A high) over a rising
       and a falling edge, divided by twice 0.5 V
   * - skew ratios
     - delay at sf or fs on the ss table point's ramps, over the delay at ss

The input ramps come out as 80.8 ns rising and 15.6 ns falling at tt,
10.7 us and 1.27 us at ss, 3.14 ns and 4.13 ns at ff, 20.6 us and 2.38 us
at sf and 562 ns and 176 ns at fs, and the reference inverter on them
repeats the delays of the alrow__inv_1 study within 1%.

The sweep covered nfet L of 0.15, 0.25, 0.3, 0.35, 0.5, 0.75 and 1 um,
nfet W of 0.42, 0.65, 1 and 1.34 um (the widest single finger) and pfet W
of 0.42, 0.65, 1, 1.3 and 1.65 um, 140 candidates in all, each at every
corner. All of them are in build/sizing/nand2_1/candidates.csv. The cell
width is ceil((1.0 + 2 L + 0.21) / 0.46) sites for an nfet length L in um,
so gates up to 0.315 um fit in 4 sites and up to 0.545 um in 5.

Candidates
----------

A reduced table of the sweep. Every row is at its own table point, the
skew ratios are the worse of the A and B arcs, and the worst delay is the
slowest single-input arc over the five corners.

.. list-table::
   :header-rows: 1

   * - nfet W/L (um)
     - pfet W (um)
     - sites
     - tt tpHL A / B (ns)
     - ss tpHL A / B (us)
     - ss tpLH A / B (us)
     - sf/ss rise
     - fs/ss fall
     - worst delay
     - sigma Vt n / p (mV)
     - tt input cap. A (fF)
   * - 0.42/0.15
     - 1.65
     - 4
     - 206 / 217
     - 22.7 / 23.5
     - 6.60 / 6.76
     - 1.77
     - 2.56
     - 52.6 us
     - 21.7 / 11.8
     - 1.71
   * - 1/0.15
     - 1.65
     - 4
     - 111 / 121
     - 10.2 / 10.9
     - 7.10 / 7.56
     - 1.77
     - 1.25
     - 14.1 us
     - 14.1 / 11.8
     - 2.38
   * - 0.42/0.25
     - 1.65
     - 4
     - 96.9 / 101
     - 8.18 / 8.46
     - 6.60 / 6.87
     - 1.76
     - 1.21
     - 12.8 us
     - 16.8 / 11.8
     - 1.83
   * - 0.42/0.3
     - 1.65
     - 4
     - 84.7 / 88.1
     - 7.41 / 7.71
     - 6.59 / 6.92
     - 1.76
     - 1.14
     - 12.9 us
     - 15.4 / 11.8
     - 1.90
   * - 0.65/0.3
     - 1.65
     - 4
     - 83.0 / 87.4
     - 7.36 / 7.62
     - 6.80 / 7.32
     - 1.77
     - 1.10
     - 13.6 us
     - 12.4 / 11.8
     - 2.29
   * - 0.42/0.35
     - 1.65
     - 5
     - 79.6 / 82.5
     - 6.94 / 7.23
     - 6.60 / 6.98
     - 1.77
     - 1.13
     - 13.0 us
     - 14.2 / 11.8
     - 1.97
   * - 0.42/0.5
     - 1.3
     - 5
     - 74.6 / 77.2
     - 6.23 / 6.53
     - 6.82 / 7.38
     - 1.98
     - 1.12
     - 15.3 us
     - 11.9 / 13.3
     - 1.93
   * - **0.42/0.5**
     - **1.65**
     - **5**
     - **75.4 / 78.0**
     - **6.27 / 6.57**
     - **6.61 / 7.13**
     - **1.77**
     - **1.11**
     - **13.4 us**
     - **11.9 / 11.8**
     - **2.18**
   * - 0.65/0.5
     - 1.65
     - 5
     - 74.0 / 77.5
     - 6.35 / 6.61
     - 6.83 / 7.63
     - 1.78
     - 1.08
     - 14.3 us
     - 9.6 / 11.8
     - 2.72
   * - 1/0.5
     - 1.65
     - 5
     - 70.5 / 74.9
     - 6.14 / 6.44
     - 7.14 / 8.38
     - 1.79
     - 1.07
     - 15.7 us
     - 7.7 / 11.8
     - 3.53
   * - 0.42/0.75
     - 1.65
     - 6
     - 77.0 / 80.3
     - 6.04 / 6.27
     - 6.65 / 7.39
     - 1.79
     - 1.09
     - 13.9 us
     - 9.7 / 11.8
     - 2.53
   * - 0.42/1
     - 1.65
     - 7
     - 81.0 / 85.6
     - 6.01 / 6.25
     - 6.69 / 7.65
     - 1.80
     - 1.08
     - 14.5 us
     - 8.4 / 11.8
     - 2.89

With both inputs high at ff, every candidate with 1.3 um pfets leaks
5.9 nA and every one with 1.65 um pfets 6.9 nA, whatever its nfets. The
shortest worst delay of the sweep, 12.8 us, belongs to the 4-site
0.42/0.25 stack, which pays for it with a falling arc 1.3 times slower at
ss and a threshold sigma of 16.8 mV.

Why this sizing
---------------

The nfets are 0.5 um long, like the inverter's. At 0.5 V the lvt nfet is
stronger and better matched at 0.5 um than at minimum length, and in a
stack of two the weakness of a short gate counts twice. With 0.42 um nfets
and a 1.65 um pfet, shortening the gates to 0.3 um would save one site
(4 sites instead of 5) but makes the falling arc 2.1 times slower at fs
(1.54 us against 0.745 us for B), 17 to 18% slower at ss, and raises the
threshold sigma from 11.9 to 15.4 mV. At 0.15 um the stack is 3.6 times
slower at ss than at 0.5 um and the falling arc is 2.6 times slower at fs
than at ss. A gate of 0.35 um costs the same 5 sites as 0.5 um, and its
falling arc is 10% slower at ss and 46% slower at fs, for 10% less input
capacitance and 3% less worst delay. Gates of 0.75 and 1 um cost one and
two more sites without making the worst arc faster.

The nfets are 0.42 um wide, the narrowest that the kit models. The slowest
arc of the cell is the rising one at sf, set by the pfet, and a wider nfet
makes that arc slower through its drain and gate capacitance. The worst
delay over the five corners grows from 13.4 us with 0.42 um nfets to
14.3 us with 0.65 um and 15.7 us with 1 um. A wider nfet does help the
falling arc at ff (tpHL over the inverter's falls from 1.88 to 1.78 with
0.65 um and 1.59 with 1 um) and at fs, but those arcs are short, and it
raises the input capacitance by 25 to 60%. Under mismatch at ss the 0.65 um
nfets narrow the falling delays only a little (sd of ln tpHL 0.06 against
0.07, slowest copy of the B arc 7.66 us against 7.91 us), while their
slowest rising copy is slower (11.4 us against 11.0 us).

The pfets are 1.65 um wide, like the inverter's, the widest single finger
that the row takes, at L = 0.15 um. In the worst case only one pfet pulls
Y up, and it must also charge the drains of the second pfet and of MA, so
the rising arc at sf sets the slowest edge of the cell. With 1.3 um pfets
that arc is 1.98 times its ss delay and 15.3 us long, with 1.65 um 1.77
times and 13.4 us. The cost is the input capacitance (2.18 fF against
1.93 fF at tt) and the leakage with both inputs high at ff (6.89 nA against
5.94 nA), where the two off pfets leak in parallel. As for the inverter,
fingers near 0.6 um were not studied, which is listed on signoff/pending.

The stack of two 0.42/0.5 nfets against one 1.65 um pfet also puts VM
within 4 mV of the inverter's at every corner (DC sweeps of one input with
the other high, next to alrow__inv_1 in the same deck), from 171 mV at sf
to 311 mV (A) and 312 mV (B) at ff, so the two cells switch at the same
input level. The worst noise margin is 124 mV (NMH at ff) against the
inverter's 129 mV. With 0.3 um nfets VM would move up by 1 to 18 mV and
the worst margin would drop to 119 mV.

The chosen sizing at the table point
------------------------------------

The alrow__inv_1 reference comes from the same decks.

.. list-table::
   :header-rows: 1

   * - corner
     - tpHL A / B / both
     - tpHL inv_1
     - tpLH A / B / both
     - tpLH inv_1
     - fall slew A / B
     - rise slew A / B
     - settle
   * - tt_025C_0v50
     - 75.4 / 78.0 / 81.3 ns
     - 66.8 ns
     - 60.6 / 65.5 / 36.1 ns
     - 58.7 ns
     - 27.3 / 26.8 ns
     - 83.7 / 87.4 ns
     - 154 ns
   * - ss_n40C_0v50
     - 6.27 / 6.57 / 7.07 us
     - 6.17 us
     - 6.61 / 7.13 / 3.82 us
     - 6.40 us
     - 1.34 / 1.15 us
     - 11.0 / 11.3 us
     - 17.2 us
   * - ff_085C_0v50
     - 9.65 / 10.2 / 10.5 ns
     - 5.45 ns
     - 4.41 / 4.59 / 3.44 ns
     - 4.36 ns
     - 9.55 / 9.55 ns
     - 3.22 / 3.36 ns
     - 17.8 ns
   * - sf_n40C_0v50
     - 5.04 / 5.37 / 6.57 us
     - 4.96 us
     - 12.1 / 13.4 / 6.81 us
     - 11.7 us
     - 2.40 / 2.20 us
     - 21.2 / 22.1 us
     - 33.5 us
   * - fs_n40C_0v50
     - 719 / 745 / 763 ns
     - 565 ns
     - 480 / 503 / 302 ns
     - 467 ns
     - 369 / 369 ns
     - 582 / 595 ns
     - 1.15 us

The series nfets give about half the pull-down current of the inverter's
single 0.42/0.5 nfet, and how much of that shows depends on the input
ramp. At the cold corners the rising input is the inverter's own slow edge,
the output falls as soon as the input passes VM, and the stack adds only 2
to 8% to the single-input tpHL. Where the input is fast against the
pull-down, tpHL is 1.13 to 1.17 times the inverter's at tt, 1.27 to 1.32 at
fs and 1.77 to 1.88 at ff. The rising arcs stay within 1 to 15% of the
inverter's, because one pfet of the same width pulls up in both cells.

With one input low the cell leaks about as much as the inverter with A low
(178 fA at tt for both), and with both inputs low less than half of that,
because the two off nfets in series share the drain voltage. With both
inputs high the two pfets leak in parallel, and the cell draws twice the
inverter's A = 1 leakage at ff (6.89 nA against 3.45 nA).

Side-input state
----------------

In every one of the 140 candidates and at every corner, B switching last
(A already high) gives a slower fall than A switching last (B already
high). When A rises last, n1 is already at VGND through MB and only Y has
to be discharged. When B rises last, n1 has been charged through MA to near
VPWR, and MB must discharge n1 and Y together. Both inputs rising together
are slower still, because the stack conducts only once both gates are high.
The rising arc is also slower from B, because MA stays on and the one pfet
must charge n1 as well as Y.

.. list-table:: Ratios over all 140 candidates
   :header-rows: 1

   * - corner
     - tpHL B last / A last
     - tpHL both / slower single
     - tpLH B / A
   * - tt_025C_0v50
     - 1.035 to 1.110
     - 1.007 to 1.042
     - 1.030 to 1.519
   * - ss_n40C_0v50
     - 1.035 to 1.085
     - 1.017 to 1.087
     - 1.024 to 1.522
   * - ff_085C_0v50
     - 1.040 to 1.229
     - 1.007 to 1.026
     - 1.017 to 1.362
   * - sf_n40C_0v50
     - 1.064 to 1.213
     - 1.148 to 1.230
     - 1.051 to 1.609
   * - fs_n40C_0v50
     - 1.007 to 1.079
     - 1.009 to 1.045
     - 1.004 to 1.282

Of the single-input arcs, B is the slower one in both directions, so the
late input of a path should be tied to A, and MA stays next to Y. For the
chosen sizing the simultaneous fall at sf is 1.22 times the slower
single-input fall (6.57 us against 5.37 us). Characterisation must cover
the both-inputs case or derate for it, because a single-input table misses
it, and it is listed on signoff/pending.

Mismatch blurs the side-state finding (see Mismatch below). The nominal
difference between B and A switching last is only 3 to 7%, and across the
copies the ratio of tpHL B over tpHL A ran from 0.82 to 1.33 at ss, 0.59 to
1.80 at sf and 0.65 to 1.75 at fs, with B the slower input in 68, 66 and 59
of 100 copies. The order of the stack is therefore a nominal choice, and
timing margins must cover either input.

Skew corners against ss
-----------------------

The alrow architecture (section Operating point) asks that an arc more than
20% slower at sf or fs than at ss, on the same table point, be resized or
listed as pending. These are the delays of the chosen sizing on the ss
table point's ramps (10.7 us rising, 1.27 us falling) into four inverter
loads, with the ratio over the ss delay of the same arc.

.. list-table::
   :header-rows: 1

   * - corner
     - tpHL A
     - tpLH A
     - tpHL B
     - tpLH B
     - tpHL both
     - tpLH both
   * - sf_n40C_0v50
     - 3.27 us (0.52)
     - 11.4 us (1.72)
     - 3.46 us (0.53)
     - 12.6 us (1.77)
     - 4.08 us (0.58)
     - 6.09 us (1.59)
   * - fs_n40C_0v50
     - 6.99 us (1.11)
     - 1.18 us (0.18)
     - 7.21 us (1.10)
     - 1.21 us (0.17)
     - 7.71 us (1.09)
     - 1.00 us (0.26)

The falling arcs are within the limit at fs (1.09 to 1.11) and far inside
it at sf. The rising arcs are 1.72 (A) and 1.77 (B) times their ss delays
at sf, and no candidate of the sweep brings them within 20%. The lowest
worst-arc ratio of all 140 is 1.76 (0.42/0.25 nfets, 1.65 um pfets). As
for the inverter, the pfet is weaker at sf -40 C than at ss -40 C at every
width that one finger allows, so the rising arcs of alrow__nand2_1 at
sf_n40C_0v50 are listed on signoff/pending next to the inverter's. The rise
with both inputs falling is also 1.59 times its ss delay, but it is the
fastest rise in any case.

Mismatch
--------

The mismatch decks use the kit's ``ss_mm``, ``sf_mm`` and ``fs_mm``
sections as in the alrow__inv_1 study. Each row is one deck of 100 copies
with seed 5281, each copy with its own A, B and both-inputs instances and
its own four inverter loads (which carry mismatch too), driven by the
nominal table-point ramps of the corner.

.. list-table::
   :header-rows: 1

   * - corner
     - sizing (nfet, pfet W)
     - arc
     - tpHL median (min to max)
     - sd of ln tpHL
     - tpLH median (min to max)
     - sd of ln tpLH
     - worst settle
   * - ss_n40C_0v50
     - **0.42/0.5, 1.65**
     - A
     - 6.24 us (5.21 to 7.51)
     - 0.07
     - 6.28 us (4.74 to 11.0)
     - 0.18
     - 28.6 us
   * - ss_n40C_0v50
     - **0.42/0.5, 1.65**
     - B
     - 6.49 us (5.20 to 7.91)
     - 0.07
     - 7.04 us (4.43 to 10.4)
     - 0.18
     - 25.9 us
   * - ss_n40C_0v50
     - **0.42/0.5, 1.65**
     - both
     - 7.18 us (6.43 to 7.77)
     - 0.04
     - 3.80 us (3.03 to 4.81)
     - 0.10
     - 11.5 us
   * - ss_n40C_0v50
     - 0.65/0.5, 1.65
     - A
     - 6.32 us (5.50 to 7.34)
     - 0.06
     - 6.48 us (4.89 to 11.4)
     - 0.19
     - 29.2 us
   * - ss_n40C_0v50
     - 0.65/0.5, 1.65
     - B
     - 6.52 us (5.49 to 7.66)
     - 0.06
     - 7.52 us (4.71 to 11.2)
     - 0.18
     - 26.9 us
   * - ss_n40C_0v50
     - 0.42/0.3, 1.65
     - A
     - 7.40 us (6.02 to 9.08)
     - 0.08
     - 6.26 us (4.73 to 10.9)
     - 0.18
     - 28.6 us
   * - ss_n40C_0v50
     - 0.42/0.3, 1.65
     - B
     - 7.66 us (6.00 to 9.60)
     - 0.08
     - 6.83 us (4.30 to 10.1)
     - 0.18
     - 25.5 us
   * - sf_n40C_0v50
     - 0.42/0.5, 1.65
     - A
     - 4.96 us (3.03 to 7.37)
     - 0.18
     - 11.7 us (8.46 to 22.5)
     - 0.21
     - 56.4 us
   * - sf_n40C_0v50
     - 0.42/0.5, 1.65
     - B
     - 5.26 us (2.78 to 7.99)
     - 0.18
     - 13.2 us (8.17 to 20.2)
     - 0.20
     - 51.1 us
   * - sf_n40C_0v50
     - 0.42/0.5, 1.65
     - both
     - 6.79 us (5.36 to 7.93)
     - 0.09
     - 6.77 us (5.39 to 8.58)
     - 0.11
     - 22.2 us
   * - fs_n40C_0v50
     - 0.42/0.5, 1.65
     - A
     - 714 ns (570 to 1130)
     - 0.13
     - 461 ns (369 to 720)
     - 0.15
     - 1.86 us
   * - fs_n40C_0v50
     - 0.42/0.5, 1.65
     - B
     - 744 ns (581 to 1210)
     - 0.14
     - 497 ns (344 to 683)
     - 0.15
     - 1.85 us
   * - fs_n40C_0v50
     - 0.42/0.5, 1.65
     - both
     - 798 ns (617 to 1070)
     - 0.13
     - 301 ns (256 to 358)
     - 0.08
     - 1.62 us

Every copy of every deck settled within 10% of its rail before the next
input edge. The slowest copy settled in 28.6 us at ss and 56.4 us at sf,
close to the inverter's 29.9 us and 59.3 us, so the nand2 does not raise
the lower bound that the inverter sets on the step of the logic vectors.
The spread of the rising delay (0.18 at ss, 0.21 at sf) is close to the
inverter's (0.21 and 0.24), because the same pfet width sets it.

A hundred copies are a check of the sizing, not a yield claim, which needs
300 or more samples with no failure (``make mc``).
