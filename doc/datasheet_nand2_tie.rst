alrow__nand2_1
--------------

The two-input NAND (Y = !(A & B)) has two nfet_01v8_lvt in series and two
pfet_01v8 in parallel, one finger each, and is 5 sites (2.30 um) wide on the
alrow12 row. MA, gated by A, sits next to Y and MB, gated by B, next to VGND,
so A is the faster input of the falling arc.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W (um)
     - L (um)
     - drain, gate, source, body
   * - MA
     - sky130_fd_pr__nfet_01v8_lvt
     - 0.42
     - 0.5
     - Y, A, n1, VNB
   * - MB
     - sky130_fd_pr__nfet_01v8_lvt
     - 0.42
     - 0.5
     - n1, B, VGND, VNB
   * - MPA
     - sky130_fd_pr__pfet_01v8
     - 1.65
     - 0.15
     - Y, A, VPWR, VPB
   * - MPB
     - sky130_fd_pr__pfet_01v8
     - 1.65
     - 0.15
     - Y, B, VPWR, VPB

Why this sizing
~~~~~~~~~~~~~~~

The sizes come from a schematic sweep over the five corners at 0.5 V, with
mismatch at ss -40 C. Every figure in this section comes from one run of
``python3 benches/sizing/nand2_1.py`` on the schematic with the kit's
combined models, as described below. As for alrow__inv_1, we took the
sizing with the soundest worst corner and mismatch behaviour, not the
fastest one at tt, and we kept the devices of the two cells alike so that
the library stays balanced.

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

The nfets are 0.42 um wide, the narrowest that the kit models. The stack
is slower than the inverter's single nfet, but the slowest arc of the cell
is the rising one at sf, set by the pfet, and a wider nfet makes that arc
slower through its drain and gate capacitance: the worst delay over the
five corners grows from 13.4 us with 0.42 um nfets to 14.3 us with 0.65 um
and 15.7 us with 1 um. A wider nfet does help the falling arc at ff (tpHL
over the inverter's falls from 1.88 to 1.78 with 0.65 um and 1.59 with
1 um) and at fs, but those arcs are short, and it raises the input
capacitance by 25 to 60%. MISMATCH_SENTENCE

The pfets are 1.65 um wide, like the inverter's, the widest single finger
that the row takes, at L = 0.15 um. In the worst case only one pfet pulls Y
up, and it must also charge the drains of the second pfet and of MA, so the
rising arc at sf sets the slowest edge of the cell. With 1.3 um pfets that
arc is 1.98 times its ss delay and 15.3 us long, with 1.65 um 1.77 times
and 13.4 us. The cost is the input capacitance (2.18 fF against 1.93 fF at
tt) and the leakage with both inputs high at ff (6.89 nA against 5.94 nA),
where the two off pfets leak in parallel.

How the figures are made
~~~~~~~~~~~~~~~~~~~~~~~~

``python3 benches/sizing/nand2_1.py`` writes its decks and results to
build/sizing/nand2_1 and prints every table of this section. It runs
ngspice 45 on the kit's combined models with the options and junction
geometry of the alrow__inv_1 study, one thread per process and two
processes at a time. The node n1 between the nfets is an uncontacted
diffusion 0.21 um long and Y between the pfets one contacted diffusion,
and each device gets half of a shared diffusion. RUNTIME_SENTENCE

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
10.7 us and 1.27 us at ss, 3.14 ns and 4.13 ns at ff, 20.6 us and 2.38 us at
sf and 562 ns and 176 ns at fs, and the reference inverter on them repeats
the delays in the alrow__inv_1 entry within 1%.

The sweep covered nfet L of 0.15, 0.25, 0.3, 0.35, 0.5, 0.75 and 1 um,
nfet W of 0.42, 0.65, 1 and 1.34 um (the widest single finger) and pfet W
of 0.42, 0.65, 1, 1.3 and 1.65 um, 140 candidates in all, each at every
corner. All of them are in build/sizing/nand2_1/candidates.csv. The cell
width is ceil((1.0 + 2 L + 0.21) / 0.46) sites for an nfet length L in um,
so gates up to 0.315 um fit in 4 sites and up to 0.545 um in 5.

Figures at the table point
~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``python3 benches/sizing/nand2_1.py`` on the schematic, kit combined
models, with the alrow__inv_1 reference from the same decks.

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

.. list-table:: Leakage from VPWR by input state (A B) and input capacitance
   :header-rows: 1

   * - corner
     - 00
     - 01
     - 10
     - 11
     - Cin A / B
   * - tt_025C_0v50
     - 80.9 fA
     - 178 fA
     - 171 fA
     - 16.9 pA
     - 2.18 / 2.16 fF
   * - ss_n40C_0v50
     - 0.07 fA
     - 0.17 fA
     - 0.16 fA
     - 0.46 fA
     - 1.97 / 1.95 fF
   * - ff_085C_0v50
     - 6.76 pA
     - 13.9 pA
     - 13.6 pA
     - 6.89 nA
     - 2.52 / 2.50 fF
   * - sf_n40C_0v50
     - 2.48 fA
     - 5.78 fA
     - 5.53 fA
     - 0.31 fA
     - 2.14 / 2.12 fF
   * - fs_n40C_0v50
     - 0.06 fA
     - 0.10 fA
     - 1.17 pA
     - 207 fA
     - 1.99 / 1.95 fF

With one input low the cell leaks about as much as the inverter with A low
(178 fA at tt for both), and with both inputs low less than half of that,
because the two off nfets in series share the drain voltage. With both
inputs high the two pfets leak in parallel, and the cell draws twice the
inverter's A = 1 leakage at ff (6.89 nA against 3.45 nA).

The stack against alrow__inv_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The series nfets give about half the pull-down current of the inverter's
single 0.42/0.5 nfet. How much of that shows in the delay depends on the
input ramp. At the table point of the cold corners the rising input is the
inverter's own slow rising edge (10.7 us at ss, 20.6 us at sf), and the
output falls as soon as the input passes VM, so the stack adds only 2 to 8%
to the single-input tpHL there and the fall slew stays within 10% of the
inverter's. Where the
rising input is fast against the pull-down, the stack shows: tpHL is 1.13
to 1.17 times the inverter's at tt, 1.27 to 1.32 at fs and 1.77 to 1.88 at
ff, and the fall slew is 1.7 to 2.3 times the inverter's.

To separate the pull-down from the input ramp, the contenders were also run
with both input ramps as fast as the faster inverter edge at each corner
(same run, same load):

FAST_TABLE

Side-input state
~~~~~~~~~~~~~~~~

In every one of the 140 candidates and at every corner, B switching last
(A already high) gives a slower fall than A switching last (B already high).
When A rises last, n1 is already at VGND through MB and only Y has to be
discharged. When B rises last, n1 has been charged through MA to near VPWR,
and MB must discharge n1 and Y together. Both inputs rising together are
slower still, because the stack conducts only once both gates are high. The
rising arc is also slower from B, because MA stays on and the one pfet
must charge n1 as well as Y, while both inputs falling together turn on
both pfets and make the fastest rise.

.. list-table:: Ratios over all 140 candidates, from the same run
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

The slowest side state is therefore both inputs rising together for the
falling output, and B falling with A high for the rising output. Of the
single-input arcs, B is the slower one in both directions, so the late
input of a path should be tied to A, and the order MA next to Y stays. For
the chosen sizing the simultaneous fall at sf is 1.22 times the slower
single-input fall (6.57 us against 5.37 us). Characterisation must cover
the both-inputs case or derate for it, because a single-input table
misses it.

Candidates
~~~~~~~~~~

A reduced table of the sweep, from the same run. Every row is at its own
table point, and the worst delay is the slowest single-input arc over the
five corners.

CANDIDATE_TABLE

Skew corners against ss
~~~~~~~~~~~~~~~~~~~~~~~

The alrow architecture (section Operating point) asks that an arc more than
20% slower at sf or fs than at ss, on the same table point, be resized or
listed as pending. These are the delays on the ss table point's ramps
(10.7 us rising, 1.27 us falling) into four inverter loads, from the same
run, over the ss delays of the same arc.

SKEW_TABLE

The falling arcs are within the limit at fs (1.09 to 1.11) and far inside
it at sf. The rising arcs are 1.72 (A) and 1.77 (B) times their ss delays
at sf, and no candidate of the sweep brings them within 20%: the lowest
worst-arc ratio of all 140 is 1.76 (0.42/0.25 nfets, 1.65 um pfets). As for
the inverter, the pfet is weaker at sf -40 C than at ss -40 C at every
width that one finger allows, so the rising arcs of alrow__nand2_1 at
sf_n40C_0v50 belong on the pending list. The simultaneous rise is within
its own ratio of 1.59 and is the fastest rise in any case.

Transfer curves
~~~~~~~~~~~~~~~

VTC_TEXT

Mismatch
~~~~~~~~

MC_TEXT
