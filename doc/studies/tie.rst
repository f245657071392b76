Tie cells study
===============

alrow__tiehi_1 and alrow__tielo_1 give a constant 1 (HI) and a constant 0
(LO) to inputs that a netlist ties off. The output device's gate is never
wired to a rail but held by a second device. In alrow__tiehi_1 the pfet MP
drives HI from VPWR with its gate on the inner node N, and the nfet MN
holds N at VGND with its gate on HI, so HI high keeps N low and N low keeps
HI high. alrow__tielo_1 mirrors this. Its nfet MN drives LO to VGND with
its gate on the inner node P, and its pfet MP holds P at VPWR with its gate
on LO.

Drawn out, the two cells are the same two devices connected the same way
(a pfet from VPWR whose gate is the nfet's drain, and an nfet to VGND whose
gate is the pfet's drain). alrow__tiehi_1 brings out the pfet's drain and
alrow__tielo_1 the nfet's drain. With equal sizes the two schematics are
identical, and a start or a supply ramp of one cell is the same event in
the other, watched at the other node.

A tie output drives only gates, so it needs little current. The study
asked how small the devices can be while the output holds its rail, and
how the cell comes up from a supply ramp or a wrong start. We chose a pfet
of 0.42/0.15 um and an nfet of 0.42/0.5 um in both cells.

Every figure on this page comes from one run of
``python3 benches/sizing/tie.py`` on the schematic with the kit's combined
models. The script writes its decks and results to build/sizing/tie and
prints every table below.

Bench
-----

The decks use the simulator options and junction geometry of the
alrow__inv_1 study (alrow__inv_1 sizing study, Bench). Each corner is one
deck holding every candidate of both cells, each on its own copies, and
each copy is one of these benches:

.. list-table::
   :header-rows: 1

   * - bench
     - what is measured
   * - no load
     - output and inner node from the operating point, and the current from
       the cell's own VPWR source
   * - leakage load
     - output level with ten alrow__inv_1 inputs on it
   * - drive
     - current through a source that holds the output 10% of VPWR off its
       rail (0.45 V for HI, 0.05 V for LO)
   * - start states
     - VPWR at 0.5 V from the start, inner node and output set by ``.ic``
       to each of the four combinations of 0 V and 0.5 V, then 100 s of
       transient
   * - supply ramps
     - VPWR ramped from 0 V to 0.5 V in 10 ns, 1 us or 1 ms, starting at
       1 us with every node at 0 V, then the same 100 s

A start or a ramp passes when the output ends within 10% of its rail, the
band that the yield bench allows a tie cell. The time to the band is
counted from the start of the transient or of the ramp to the last entry
of the output into its band. The transient begins with 0.1 ns steps,
because with a print step of a thousandth of the run ngspice takes 1 ms as
its first step and a fast recovery at ff falls inside it.

Candidates
----------

A reduced table of the sweep (nfet W of 0.42 and 0.65 um, L of 0.15, 0.5
and 1 um, pfet W of 0.42, 0.65 and 1 um, 18 sizings per cell). Each figure
is the worst over the five corners, which is the weakest drive, the slowest
time and the deepest glitch (from a start with the output right and the
inner node wrong). Every candidate ended in the right state from every
start and ramp, and every output level was within 1 nV of its rail. All 18
are in build/sizing/tie/candidates.csv.

.. list-table::
   :header-rows: 1

   * - nfet W/L, pfet W (um)
     - gate area (um2)
     - HI drive
     - LO drive
     - wrong start
     - HI after 1 us ramp
     - LO after 1 us ramp
     - glitch HI / LO
   * - 0.42/0.15, 0.42
     - 0.126
     - 21.1 pA (sf)
     - 71.7 pA (fs)
     - 306 ms
     - 72.3 us
     - 72.4 us
     - 93 / 97 mV
   * - **0.42/0.5, 0.42**
     - **0.273**
     - **21.1 pA (sf)**
     - **11.0 nA (fs)**
     - **162 ms**
     - **52.9 us**
     - **51.3 us**
     - **68 / 99 mV**
   * - 0.42/0.5, 0.65
     - 0.307
     - 50.3 pA (sf)
     - 11.0 nA (fs)
     - 74.7 ms
     - 38.1 us
     - 37.2 us
     - 67 / 84 mV
   * - 0.42/0.5, 1
     - 0.360
     - 58.7 pA (sf)
     - 11.0 nA (fs)
     - 139 ms
     - 24.4 us
     - 23.3 us
     - 66 / 69 mV
   * - 0.42/1, 0.42
     - 0.483
     - 21.1 pA (sf)
     - 14.8 nA (fs)
     - 186 ms
     - 120 us
     - 108 us
     - 58 / 139 mV
   * - 0.65/0.5, 0.42
     - 0.388
     - 21.1 pA (sf)
     - 13.4 nA (fs)
     - 147 ms
     - 75.7 us
     - 57.7 us
     - 71 / 112 mV

The wrong-start times of the two cells are close where their sizes match,
because it is the same circuit watched at two nodes, and the worse of the
two is shown. A wider pfet shortens the recovery after a ramp. It also
shortens the recovery from the wrong start, which rests on off-currents
alone, but not steadily (the 1 um pfet is slower there than the 0.65 um
one), and the study did not separate why.

Why these sizes
---------------

The pfet is 0.42/0.15 um, the smallest in the sweep. As the output device
of alrow__tiehi_1 it still sources 21 pA at its weakest corner (sf -40 C)
with HI held 50 mV below VPWR, and the kit models draw no current from a
gate at all. A 0.65 um pfet would more than double that figure and halve
the recovery from a wrong start, but nothing in the study needs it.

The nfet is 0.42 um wide and 0.5 um long, the same device as in
alrow__inv_1 and alrow__nand2_1. As the output device of alrow__tielo_1 at
0.5 um it sinks 11 nA at its weakest corner (fs -40 C) with LO held 50 mV
above VGND, against 72 pA at 0.15 um, and it has the lower threshold sigma
(11.9 mV against 21.7 mV). In alrow__tiehi_1 the same nfet discharges N
after a supply ramp, and the 0.5 um gate brings HI into its band sooner at
ss (52.9 us after a 1 us ramp, against 72.3 us at 0.15 um). A 1 um gate is
slower again (120 us at sf) and couples a deeper glitch into LO.

Levels and drive
----------------

.. list-table::
   :header-rows: 1

   * - corner
     - HI below VPWR, no load / ten loads
     - drive of HI at 0.45 V
     - LO above VGND, no load / ten loads
     - drive of LO at 0.05 V
   * - tt_025C_0v50
     - below 1 nV / below 1 nV
     - 11.2 nA
     - below 1 nV / below 1 nV
     - 157 nA
   * - ss_n40C_0v50
     - below 1 nV / below 1 nV
     - 97.3 pA
     - below 1 nV / below 1 nV
     - 18.4 nA
   * - ff_085C_0v50
     - below 1 nV / below 1 nV
     - 209 nA
     - below 1 nV / below 1 nV
     - 476 nA
   * - sf_n40C_0v50
     - below 1 nV / below 1 nV
     - 21.1 pA
     - below 1 nV / below 1 nV
     - 174 nA
   * - fs_n40C_0v50
     - below 1 nV / below 1 nV
     - 6.22 nA
     - below 1 nV / below 1 nV
     - 11.0 nA

The output sits on its rail at every corner, with or without the ten
inverter inputs, and the inner node on the other rail. Neither the cell nor
its load draws DC current in the kit models, which carry no gate current,
and in the correct state every junction of the cell sits at zero bias. The
current from the cell's own VPWR comes out at the same 3.5 aA at every
corner, which we read as the simulator's floor rather than a leakage. The
load test therefore shows only that nothing in the models pulls the
output. A real load leakage of up to the drive figure in the table would
keep the output within 50 mV of its rail. The weakest is HI at sf, where
the slow pfet still gives 21 pA.

Power-up
--------

Every start state and every ramp ended with the output in its band, at
every corner and for every candidate of the sweep. Times are to the last
entry into the band.

.. list-table:: Supply ramps from 0 V, time from the ramp start until the output stays in its band
   :header-rows: 1

   * - corner
     - HI, 10 ns / 1 us / 1 ms ramp
     - N highest, 10 ns ramp
     - LO, 10 ns / 1 us / 1 ms ramp
     - LO highest, 10 ns ramp
   * - tt_025C_0v50
     - 255 ns / 1.05 us / 900 us
     - 245 mV
     - 242 ns / 1.04 us / never left
     - 245 mV
   * - ss_n40C_0v50
     - 52.0 us / 52.9 us / 901 us
     - 225 mV
     - 50.4 us / 51.3 us / 889 us
     - 225 mV
   * - ff_085C_0v50
     - 20.3 ns / 900 ns / 900 us
     - 279 mV
     - 19.9 ns / 347 ns / never left
     - 279 mV
   * - sf_n40C_0v50
     - 27.1 us / 28.0 us / 904 us
     - 280 mV
     - 14.5 us / 15.4 us / 633 us
     - 280 mV
   * - fs_n40C_0v50
     - 1.35 us / 2.17 us / 900 us
     - 247 mV
     - 1.36 us / 2.17 us / 496 us
     - 247 mV

A fast supply ramp couples the inner node of alrow__tiehi_1 (and LO of
alrow__tielo_1, the same node) up to 225 to 280 mV through the gate
capacitance of the pfet to VPWR, because both devices are still off while
VPWR rises. The nfet then discharges that node, and the tie output is valid
only tens of microseconds after the ramp at the cold corners (52.9 us at ss
after a 1 us ramp). Logic that samples a tie output right after power-up
must wait for that, and the delay is listed on signoff/pending. With a 1 ms
ramp HI follows VPWR into its band at 0.9 ms, when VPWR itself reaches
0.45 V. LO stays below 13 mV during a 1 ms ramp at tt, but at ss it still
rises to 163 mV and is back in its band only at 889 us, near the end of
the ramp.

A start with the inner node on the wrong rail and the output already right
(N at 0.5 V with HI at 0.5 V, or P at 0 V with LO at 0 V) pushes the output
out of its band for a moment, by up to 99 mV for LO at ff and 68 mV for HI
at sf, because the inner node swings across the output device's gate-drain
capacitance as the holder corrects it. Every such glitch ended within
3.91 us.

A start with both nodes wrong (N at 0.5 V and HI at 0 V, which is P at 0 V
and LO at 0.5 V in the other cell) holds both devices off, and only leakage
moves the cell out of it. It recovered at every corner, in 36.6 us at tt,
291 ns at ff and 679 us at fs, but only after 162 ms at ss and 29.2 ms at
sf. This state cannot arise from a supply ramp, where all nodes start at
0 V, but a supply dip that leaves N charged would leave the tie output
wrong for that long at the cold corners.

Mismatch
--------

The mismatch decks use the kit's ``ss_mm`` and ``ff_mm`` sections. Each
row is one deck of 100 copies of the chosen cell with seed 7307, each copy
with its own no-load, ten-load and drive benches, one start with both nodes
wrong and one 1 us supply ramp. The ten inverter loads carry mismatch too.

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - worst output off its rail, no load / ten loads
     - drive, lowest (median)
     - wrong start, median (slowest)
     - after a 1 us ramp, median (slowest)
     - ended right
   * - ss_n40C_0v50
     - alrow__tiehi_1
     - below 1 nV / below 1 nV
     - 31 pA (103 pA)
     - 170 ms (384 ms)
     - 52.4 us (126 us)
     - 100 of 100
   * - ss_n40C_0v50
     - alrow__tielo_1
     - below 1 nV / below 1 nV
     - 8.42 nA (17.5 nA)
     - 157 ms (506 ms)
     - 53.9 us (174 us)
     - 100 of 100
   * - ff_085C_0v50
     - alrow__tiehi_1
     - below 1 nV / below 1 nV
     - 117 nA (215 nA)
     - 305 ns (529 ns)
     - 900 ns (901 ns)
     - 100 of 100
   * - ff_085C_0v50
     - alrow__tielo_1
     - below 1 nV / below 1 nV
     - 339 nA (466 nA)
     - 293 ns (517 ns)
     - 353 ns (427 ns)
     - 100 of 100

In every copy the output sat within 1 nV of its rail, with and without the
ten loads, so the worst output level under mismatch is the nominal one. The
weakest copy of alrow__tiehi_1 at ss sources 31 pA at 0.45 V, a third of
the median, because the single 0.42 um pfet carries a threshold sigma of
23 mV. Every copy recovered from the wrong start and from the ramp, but
the slowest copy at ss needed 506 ms for the wrong start and 174 us after a
1 us ramp, about three times the median. The wrong start was not run with
mismatch at sf, where the nominal cell is the slowest after ss.

A hundred copies are a check of the sizing, not a yield claim, which needs
300 or more samples with no failure (``make mc``).
