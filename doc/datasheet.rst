Datasheet
=========

alrow is a near-threshold standard-cell library for SKY130 that runs from a
0.5 V supply, where both the lvt nfet and the pfet work below threshold. Each
cell's entry gives its devices and the reasons for their sizes, followed by
its figures at the five corners tt_025C_0v50, ss_n40C_0v50, ff_085C_0v50,
sf_n40C_0v50 and fs_n40C_0v50. A corner is named after the kit's library
section and its temperature. In our runs the ``sf`` section gives the fast
nfet and the slow pfet, and ``fs`` the slow nfet and the fast pfet, so an
arc driven by the pfet is slowest at sf and one driven by the nfet is slowest
at fs. Every figure names the run that made it.

alrow__inv_1
------------

The inverter (Y = !A) has one nfet_01v8_lvt and one pfet_01v8, one finger
each, and is 3 sites (1.38 um) wide on the alrow12 row.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W (um)
     - L (um)
     - drain, gate, source, body
   * - MN
     - sky130_fd_pr__nfet_01v8_lvt
     - 0.42
     - 0.5
     - Y, A, VGND, VNB
   * - MP
     - sky130_fd_pr__pfet_01v8
     - 1.65
     - 0.15
     - Y, A, VPWR, VPB

Why this sizing
~~~~~~~~~~~~~~~

The sizes come from a schematic sweep over the five corners at 0.5 V, with
mismatch at ss -40 C. Every figure in this section comes from
``python3 benches/sizing/inv_1.py`` on the schematic with the kit's combined
models, as described below. We chose the sizing whose worst corner and mismatch
behaviour are soundest, not the fastest one at tt.

The nfet gate is 0.5 um long, the longest that keeps the cell at 3 sites.
The lvt nfet is at its weakest at minimum length at the cold corners, so a
longer gate makes it both stronger and better matched. At L = 0.15 um the
falling arc at fs is twice as slow as at ss and the worst noise margin drops
to 60 to 78 mV with a 0.42 um nfet. Against L = 0.35 um, 0.5 um keeps the
delays within 10%, with a threshold sigma of 11.9 mV instead of 14.2 mV and
less leakage. Gates of 0.75 and 1 um cost one and two extra sites and are
slower at ss.

The nfet is 0.42 um wide, the narrowest that the kit models. At L = 0.5 um
it is the stronger device at every corner, so a wider nfet only adds input
capacitance, leakage and FO4 delay, and pulls VM further down at sf. A
mismatch run with a 0.65 um nfet showed the same spread of the rising delay
(0.21 in ln) and nearly the same VM range (200 to 245 mV against 202 to
252 mV).

The pfet is 1.65 um wide, the widest single finger that the row takes, and
stays at L = 0.15 um because it is all but off at longer gates at 0.5 V. It
is the weaker device, and its width decides the worst arc of the cell, the
rising output at sf. On the ss table point that arc is 5.0 times slower at
sf than at ss with a 0.42 um pfet and 1.72 times with 1.65 um. The wide
pfet also gives the best pfet matching (11.8 mV against 18.8 mV at 0.65 um)
and the highest worst-case noise margin. It costs a larger input capacitance
(2.18 fF against 1.42 fF at tt) and twice the A = 1 leakage at ff (3.45 nA
against 1.71 nA). Against a 0.65 um pfet it is also slower into FO4 at every
corner but sf (by 4 to 8% at tt, about 40% at ss and twice at fs), because
the narrow pfet loads its driver less and at ss carries twice the current
per micron. At sf, however, the 0.65 um pfet gives the slowest arc of all
(a rising delay of 15.8 us against 11.7 us), and that arc sets the step of
the logic vectors.

How the figures are made
~~~~~~~~~~~~~~~~~~~~~~~~

``python3 benches/sizing/inv_1.py`` writes its decks and results to
build/sizing/inv_1 and prints every table of this section. It runs ngspice 45
on the kit's combined models (libs.tech/combined) with gmin = 1e-18,
abstol = 1e-16, chgtol = 1e-19, vntol = 1e-7, reltol = 1e-4 and gear
integration, one thread per process and four processes at a time. The
whole script took 6.7 to 7.6 minutes in three runs on the development
machine, which other runs were sharing.

The schematic gives each device a contacted source and drain of 0.29 um, so
AD = AS = 0.29 W and PD = PS = 2 (W + 0.29). An earlier version of the
script left them out, and the models then put a junction current of about
10 fA on every drain, which swamped the leakage at the cold corners.

.. list-table:: The table point
   :header-rows: 1

   * - item
     - definition
   * - load
     - four copies of the same inverter (FO4)
   * - input
     - a linear ramp whose 20 to 80% time equals the cell's own output slew
       of the same edge at that corner, found in three passes (the ramps
       match the output slews within 1.1% at every corner)
   * - delay, slew
     - 50% of VPWR to 50%, output 20% to 80%
   * - settle
     - from the input's 50% crossing until the output stays within 10% of
       its rail, the worse edge
   * - leakage
     - DC current from VPWR with A low and with A high, no load
   * - input capacitance
     - charge drawn from the input source over a rising and a falling edge
       at the table point, divided by twice 0.5 V
   * - VM, noise margins
     - VM where Vout = Vin in a DC sweep, NML = VIL - VOL and NMH = VOH - VIH
       between the unity-gain points
   * - skew ratios
     - delay at sf or fs on the ss table point's ramps, over the delay at ss

The sweep covered nfet L of 0.15, 0.25, 0.35, 0.5, 0.75 and 1 um, nfet W of
0.42, 0.65, 1 and 1.3 um and pfet W of 0.42, 0.65, 1, 1.3 and 1.65 um. We
left out every pfet narrower than its nfet, which leaves 84 of the 120
combinations. The probe runs in the alrow architecture (sections Operating
point and Devices and sizing) show the pfet carrying less current per micron
than the lvt nfet at every corner except fs with an nfet shorter than
0.35 um, so a narrower pfet would only skew VM further. All 84 candidates
are in build/sizing/inv_1/candidates.csv.

Figures at the table point
~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``python3 benches/sizing/inv_1.py`` on the schematic, kit combined
models. The input ramps equal the output slews in each row.

.. list-table::
   :header-rows: 1

   * - corner
     - tpLH
     - tpHL
     - rise slew
     - fall slew
     - settle
     - leakage, A = 0
     - leakage, A = 1
     - input cap.
     - VM (mV)
     - NML (mV)
     - NMH (mV)
   * - tt_025C_0v50
     - 58.7 ns
     - 66.7 ns
     - 80.8 ns
     - 15.6 ns
     - 144 ns
     - 178 fA
     - 8.47 pA
     - 2.18 fF
     - 271
     - 226
     - 182
   * - ss_n40C_0v50
     - 6.40 us
     - 6.16 us
     - 10.7 us
     - 1.27 us
     - 16.1 us
     - 0.17 fA
     - 0.23 fA
     - 1.97 fF
     - 229
     - 191
     - 236
   * - ff_085C_0v50
     - 4.37 ns
     - 5.45 ns
     - 3.14 ns
     - 4.13 ns
     - 8.92 ns
     - 13.9 pA
     - 3.45 nA
     - 2.52 fF
     - 308
     - 253
     - 129
   * - sf_n40C_0v50
     - 11.7 us
     - 4.96 us
     - 20.6 us
     - 2.37 us
     - 31.0 us
     - 5.79 fA
     - 0.15 fA
     - 2.14 fF
     - 171
     - 126
     - 295
   * - fs_n40C_0v50
     - 469 ns
     - 563 ns
     - 561 ns
     - 176 ns
     - 1.08 us
     - 0.10 fA
     - 104 fA
     - 1.99 fF
     - 302
     - 266
     - 155

At ss the rising input ramp is the cell's own slow rising edge (10.7 us), so
tpHL there is mostly the time the ramp takes to reach VM. Leakage at the hot
corner is set by the pfet (A = 1), which leaks 250 times more than the nfet
at ff 85 C.

Candidates
~~~~~~~~~~

A reduced table of the sweep, from the same run. Every row is at its own
table point. The threshold sigmas are the kit's mismatch slopes over the
root of the gate area, and the VM range and the worst noise margin span all
five corners.

.. list-table::
   :header-rows: 1

   * - nfet W/L (um)
     - pfet W (um)
     - sites
     - tt tpHL / tpLH (ns)
     - ss tpHL / tpLH (us)
     - sf/ss rise
     - fs/ss fall
     - VM (mV)
     - worst NM (mV)
     - sigma Vt n / p (mV)
     - ff leakage A = 0 / A = 1
     - tt input cap. (fF)
   * - 0.42/0.15
     - 0.65
     - 3
     - 57.9 / 55.6
     - 5.42 / 5.22
     - 2.30
     - 2.04
     - 162 to 384
     - 60
     - 21.7 / 18.8
     - 39 pA / 1.71 nA
     - 0.95
   * - 0.42/0.15
     - 1.65
     - 3
     - 88.5 / 81.7
     - 9.36 / 8.68
     - 1.44
     - 1.98
     - 172 to 362
     - 78
     - 21.7 / 11.8
     - 39 pA / 3.45 nA
     - 1.71
   * - 0.42/0.25
     - 1.65
     - 3
     - 62.0 / 56.0
     - 6.11 / 5.75
     - 1.69
     - 1.13
     - 173 to 331
     - 118
     - 16.8 / 11.8
     - 16.3 pA / 3.45 nA
     - 1.83
   * - 0.42/0.35
     - 0.65
     - 3
     - 51.9 / 47.7
     - 4.24 / 4.24
     - 3.06
     - 1.12
     - 162 to 329
     - 120
     - 14.2 / 18.8
     - 15.8 pA / 1.71 nA
     - 1.21
   * - 0.42/0.35
     - 1.65
     - 3
     - 61.4 / 55.1
     - 6.35 / 6.06
     - 1.71
     - 1.12
     - 171 to 313
     - 124
     - 14.2 / 11.8
     - 15.8 pA / 3.45 nA
     - 1.97
   * - 0.42/0.5
     - 0.65
     - 3
     - 64.2 / 54.4
     - 4.31 / 4.67
     - 3.14
     - 1.11
     - 162 to 317
     - 121
     - 11.9 / 18.8
     - 13.9 pA / 1.71 nA
     - 1.42
   * - **0.42/0.5**
     - **1.65**
     - **3**
     - **66.7 / 58.7**
     - **6.16 / 6.40**
     - **1.72**
     - **1.11**
     - **171 to 308**
     - **126**
     - **11.9 / 11.8**
     - **13.9 pA / 3.45 nA**
     - **2.18**
   * - 0.65/0.5
     - 1.65
     - 3
     - 82.3 / 70.0
     - 7.57 / 7.64
     - 1.70
     - 1.07
     - 173 to 307
     - 127
     - 9.6 / 11.8
     - 17.8 pA / 3.45 nA
     - 2.72
   * - 1/0.5
     - 1.65
     - 3
     - 114 / 88.8
     - 9.26 / 9.54
     - 1.71
     - 1.07
     - 171 to 302
     - 125
     - 7.7 / 11.8
     - 24.5 pA / 3.45 nA
     - 3.53
   * - 0.42/0.75
     - 1.65
     - 4
     - 77.1 / 66.0
     - 6.62 / 6.98
     - 1.72
     - 1.09
     - 173 to 311
     - 126
     - 9.7 / 11.8
     - 10.7 pA / 3.45 nA
     - 2.54
   * - 0.42/1
     - 1.65
     - 5
     - 88.1 / 74.0
     - 7.29 / 7.59
     - 1.71
     - 1.08
     - 175 to 316
     - 122
     - 8.4 / 11.8
     - 8.66 pA / 3.45 nA
     - 2.89

The fastest candidate at tt (0.42/0.25 with a 0.65 um pfet, 47.4 / 45.0 ns)
is 2.9 times slower at sf than at ss on its rising edge, which is why it was
not taken.

Skew corners against ss
~~~~~~~~~~~~~~~~~~~~~~~

The alrow architecture (section Operating point) asks that an arc more than
20% slower at sf or fs than at ss, on the same table point, be resized or
listed as pending. These are the
delays on the ss table point's ramps (10.7 us rising, 1.27 us falling for
the chosen sizing) into FO4, from the same run.

.. list-table::
   :header-rows: 1

   * - sizing (nfet, pfet)
     - corner
     - tpLH
     - tpLH / ss
     - tpHL
     - tpHL / ss
   * - 0.42/0.5, 1.65/0.15
     - sf_n40C_0v50
     - 11.0 us
     - 1.72
     - 3.22 us
     - 0.52
   * - 0.42/0.5, 1.65/0.15
     - fs_n40C_0v50
     - 1.17 us
     - 0.18
     - 6.85 us
     - 1.11
   * - 0.65/0.5, 1.65/0.15
     - sf_n40C_0v50
     - 13.0 us
     - 1.70
     - 4.34 us
     - 0.57
   * - 0.65/0.5, 1.65/0.15
     - fs_n40C_0v50
     - 1.39 us
     - 0.18
     - 8.14 us
     - 1.07
   * - 0.42/0.35, 1.65/0.15
     - sf_n40C_0v50
     - 10.3 us
     - 1.71
     - 3.06 us
     - 0.48
   * - 0.42/0.35, 1.65/0.15
     - fs_n40C_0v50
     - 1.14 us
     - 0.19
     - 7.12 us
     - 1.12

The falling arc is within the limit at fs (1.11). The rising arc at sf is
1.72 times its ss delay, and no candidate of the sweep brings it within 20%.
The lowest ratio of all 84 candidates is 1.44 (0.42/0.15 nfet, 1.65 pfet),
and that candidate is 1.98 times slower at fs on its falling arc. The rising
arc of alrow__inv_1 at sf_n40C_0v50 therefore belongs on the pending list.

The second review held that no resizing can help, because the pfet at sf
-40 C carries about half the current per micron of ss -40 C whatever its
width. Our runs agree that resizing cannot meet the limit, but not that the
width does not matter. The kit's pfet model multiplies the corner shift of
threshold by 0.972 + 0.196/W (W in um), so a narrow pfet moves further
between corners. The sf to ss ratio of the on-current per micron
(L = 0.15 um, Vgs = Vds = -0.5 V, same run) grows from 0.26 at 0.42 um
to 0.64 at 1.65 um, and it is one half only near W = 1 um.

.. list-table::
   :header-rows: 1

   * - pfet W (um)
     - ss -40 C (nA/um)
     - sf -40 C (nA/um)
     - sf / ss
     - inverter tpLH, sf / ss (nfet 0.42/0.5)
   * - 0.42
     - 0.391
     - 0.100
     - 0.26
     - 5.00
   * - 0.65
     - 0.548
     - 0.209
     - 0.38
     - 3.14
   * - 1
     - 0.406
     - 0.204
     - 0.50
     - 2.28
   * - 1.3
     - 0.328
     - 0.191
     - 0.58
     - 1.92
   * - 1.65
     - 0.278
     - 0.179
     - 0.64
     - 1.72

The delay ratio is larger than the inverse of the current ratio. We put
this down to VM, which the far stronger nfet pulls down to 171 mV at sf, so
that the falling input must travel further before the output turns, but the
study does not separate it from other causes. The trend flattens towards
1.65 um, and a wider pfet needs a second finger, which this study did not
cover.

Mismatch
~~~~~~~~

From ``python3 benches/sizing/inv_1.py`` with the kit's ``ss_mm`` section
(MC_MM_SWITCH = 1), which draws a threshold shift for every device instance.
Each row is one deck of 100 FO4 copies with seed 4177 (``.option seed``),
driven by the nominal table-point ramps of its corner, so the loads carry
mismatch of their own. VM and the noise margins come from a DC sweep of the
same copies. The hold before each input edge is four times the nominal one.
The chosen sizing was also run at sf and fs with ``sf_mm`` and ``fs_mm``.
The kit's ``mc`` section varies the process at tt instead
(MC_PR_SWITCH = 1) and was not used.

.. list-table::
   :header-rows: 1

   * - corner
     - sizing (nfet, pfet W)
     - tpHL median (min to max)
     - sd of ln tpHL
     - tpLH median (min to max)
     - sd of ln tpLH
     - VM (mV)
     - worst NML / NMH (mV)
     - worst settle
     - samples settled
   * - ss_n40C_0v50
     - **0.42/0.5, 1.65**
     - **6.23 us (5.15 to 7.20)**
     - **0.07**
     - **6.25 us (3.88 to 11.4)**
     - **0.21**
     - **202 to 252**
     - **163 / 211**
     - **29.9 us**
     - **100 of 100**
   * - ss_n40C_0v50
     - 0.65/0.5, 1.65
     - 7.63 us (6.59 to 8.58)
     - 0.05
     - 7.46 us (4.63 to 13.6)
     - 0.21
     - 200 to 245
     - 161 / 218
     - 36.4 us
     - 100 of 100
   * - ss_n40C_0v50
     - 0.42/0.35, 1.65
     - 6.42 us (5.21 to 7.51)
     - 0.07
     - 5.92 us (3.69 to 10.8)
     - 0.21
     - 207 to 262
     - 167 / 199
     - 28.0 us
     - 100 of 100
   * - sf_n40C_0v50
     - 0.42/0.5, 1.65
     - 5.08 us (3.02 to 6.94)
     - 0.16
     - 11.5 us (7.01 to 22.2)
     - 0.24
     - 145 to 194
     - 98 / 270
     - 59.3 us
     - 100 of 100
   * - fs_n40C_0v50
     - 0.42/0.5, 1.65
     - 573 ns (474 to 796)
     - 0.10
     - 460 ns (318 to 745)
     - 0.17
     - 277 to 326
     - 239 / 129
     - 1.95 us
     - 100 of 100

Every sample at every corner settled within 10% of its rail before the next
input edge. The slowest sample at ss took 29.9 us to settle and the slowest
at sf 59.3 us, which bounds the step of the logic vectors from below. The
rising delay spreads most (the worst sample at ss is 1.8 times the median),
because the pfet alone sets it, while the slow input ramp sets most of the
falling delay at ss. The lowest VM of all runs is 145 mV at sf, and the
worst noise margin low there is 98 mV.

A hundred samples are a check of the sizing, not a yield claim, which needs
300 or more samples with no failure (``make mc``).

After extraction
~~~~~~~~~~~~~~~~

The Liberty files are characterised on the netlist that ``signoff extract``
writes from the layout, not on the schematic. At the middle point of each
corner's tables (the point that the Verilog model's specify block takes),
``alrow char`` gave:

.. list-table::
   :header-rows: 1

   * - corner
     - input slew (ns)
     - load (fF)
     - rise delay (ns)
     - fall delay (ns)
     - A capacitance (fF)
     - leakage, A = 0 / A = 1 (pW)
   * - tt_025C_0v50
     - 50
     - 4
     - 64.0
     - 41.4
     - 2.58
     - 0.089 / 4.24
   * - ss_n40C_0v50
     - 2500
     - 4
     - 5831
     - 1689
     - 2.36
     - 8.8e-5 / 1.2e-4
   * - ff_085C_0v50
     - 15
     - 4
     - 7.67
     - 11.3
     - 2.92
     - 6.94 / 1725

Over every point that the ss and skew tables share, the same run at the skew
corners (``alrow char alrow__inv_1 --corner ss_n40C_0v50 --corner
sf_n40C_0v50 --corner fs_n40C_0v50``) found the rising delay at most 1.69
times its ss value at sf (input slew 25 ns, load 32 fF) and the falling delay
at most 1.71 times at fs (the same point). Both arcs stay on signoff/pending
until the routed block is timed at the slowest of the three corners.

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
capacitance by 25 to 60%. Under mismatch at ss the 0.65 um nfets narrow
the falling delays only a little (sd of ln tpHL 0.06 against 0.07, slowest
copy of the B arc 7.66 us against 7.91 us), while their slowest rising copy
is slower (11.4 us against 11.0 us).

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
and each device gets half of a shared diffusion. The run quoted here took
71 minutes (4262 s) on the development machine, which other runs were
sharing: 38 minutes for the sweep and 31 for the mismatch decks.

The DC transfer curves are run apart, one sizing per deck, with raised
iteration limits (itl1 and itl2 of 500). With several stacks in one deck,
whose middle nodes are held only by leakage at the cold corners, every DC
sweep point at ss fell back to a transient operating point, and the sweep
of a deck with four candidates took 283 s against 7 s for one. The sweep
decks therefore keep only the operating point, for the leakage.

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
(same run, same load). For the chosen sizing:

.. list-table::
   :header-rows: 1

   * - corner
     - both ramps
     - tpHL A / B / both
     - tpHL inv_1
     - tpHL over inv_1, A / B
     - fall slew over inv_1, A / B
   * - tt_025C_0v50
     - 15.6 ns
     - 34.3 / 36.4 / 37.1 ns
     - 22.2 ns
     - 1.55 / 1.64
     - 2.11 / 2.11
   * - ss_n40C_0v50
     - 1.27 us
     - 1.06 / 1.10 / 1.13 us
     - 1.00 us
     - 1.06 / 1.10
     - 1.42 / 1.33
   * - ff_085C_0v50
     - 3.14 ns
     - 9.64 / 10.2 / 10.5 ns
     - 5.45 ns
     - 1.77 / 1.88
     - 2.31 / 2.31
   * - sf_n40C_0v50
     - 2.38 us
     - 1.08 / 1.13 / 1.26 us
     - 1.06 us
     - 1.02 / 1.06
     - 1.03 / 0.92
   * - fs_n40C_0v50
     - 176 ns
     - 453 / 476 / 482 ns
     - 283 ns
     - 1.60 / 1.68
     - 2.09 / 2.09

Wherever the pull-down and not the input sets the fall (tt, ff and fs),
the fall slew is 2.1 to 2.3 times the inverter's, about what two equal
nfets in series give, and tpHL is 1.5 to 1.9 times. At sf the nfet is so
strong that even the fast ramp sets the fall, and at ss the stack shows
in the slew (1.3 to 1.4 times) more than in the delay. The rising arcs
stay within 1 to 15% of the inverter's on either ramp, because one pfet of
the same width pulls up in both cells.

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

The skew ratios are the worse of the A and B arcs. With both inputs high at
ff, every candidate with 1.3 um pfets leaks 5.9 nA and every one with
1.65 um pfets 6.9 nA, whatever its nfets. The shortest worst delay of the sweep, 12.8 us,
belongs to the 4-site 0.42/0.25 stack, which pays for it with a falling arc
1.3 times slower at ss and a threshold sigma of 16.8 mV.

Skew corners against ss
~~~~~~~~~~~~~~~~~~~~~~~

The alrow architecture (section Operating point) asks that an arc more than
20% slower at sf or fs than at ss, on the same table point, be resized or
listed as pending. These are the delays on the ss table point's ramps
(10.7 us rising, 1.27 us falling) into four inverter loads, from the same
run, over the ss delays of the same arc.

.. list-table::
   :header-rows: 1

   * - sizing (nfet, pfet W)
     - corner
     - tpHL A
     - tpLH A
     - tpHL B
     - tpLH B
     - tpHL both
     - tpLH both
   * - **0.42/0.5, 1.65**
     - **sf_n40C_0v50**
     - **3.27 us (0.52)**
     - **11.4 us (1.72)**
     - **3.46 us (0.53)**
     - **12.6 us (1.77)**
     - **4.08 us (0.58)**
     - **6.09 us (1.59)**
   * - **0.42/0.5, 1.65**
     - **fs_n40C_0v50**
     - **6.99 us (1.11)**
     - **1.18 us (0.18)**
     - **7.21 us (1.10)**
     - **1.21 us (0.17)**
     - **7.71 us (1.09)**
     - **1.00 us (0.26)**
   * - 0.65/0.5, 1.65
     - sf_n40C_0v50
     - 3.62 us (0.57)
     - 11.7 us (1.71)
     - 3.83 us (0.58)
     - 13.6 us (1.78)
     - 4.44 us (0.62)
     - 6.29 us (1.59)
   * - 0.65/0.5, 1.65
     - fs_n40C_0v50
     - 6.82 us (1.08)
     - 1.20 us (0.18)
     - 7.05 us (1.07)
     - 1.23 us (0.16)
     - 7.57 us (1.06)
     - 1.01 us (0.26)
   * - 0.42/0.3, 1.65
     - sf_n40C_0v50
     - 3.45 us (0.47)
     - 11.3 us (1.72)
     - 3.68 us (0.48)
     - 12.2 us (1.76)
     - 4.32 us (0.53)
     - 6.05 us (1.59)
   * - 0.42/0.3, 1.65
     - fs_n40C_0v50
     - 8.48 us (1.14)
     - 1.18 us (0.18)
     - 8.72 us (1.13)
     - 1.20 us (0.17)
     - 9.04 us (1.11)
     - 0.999 us (0.26)

The falling arcs are within the limit at fs (1.09 to 1.11) and far inside
it at sf. The rising arcs are 1.72 (A) and 1.77 (B) times their ss delays
at sf, and no candidate of the sweep brings them within 20%: the lowest
worst-arc ratio of all 140 is 1.76 (0.42/0.25 nfets, 1.65 um pfets). As for
the inverter, the pfet is weaker at sf -40 C than at ss -40 C at every
width that one finger allows, so the rising arcs of alrow__nand2_1 at
sf_n40C_0v50 belong on the pending list, next to the inverter's rising arc
(1.72 in the alrow__inv_1 entry). The rise with both inputs falling is also
1.59 times its ss delay, but it is the fastest rise in any case.

Transfer curves
~~~~~~~~~~~~~~~

From DC sweeps of the same run, one input swept with the other high, next
to alrow__inv_1 in the same deck. VM is where Vout = Vin and the noise
margins lie between the unity-gain points, as for the inverter.

.. list-table::
   :header-rows: 1

   * - corner
     - VM A / B (mV)
     - VM inv_1 (mV)
     - NML / NMH, A (mV)
     - NML / NMH, inv_1 (mV)
   * - tt_025C_0v50
     - 271 / 272
     - 271
     - 226 / 181
     - 226 / 182
   * - ss_n40C_0v50
     - 229 / 229
     - 229
     - 191 / 236
     - 191 / 236
   * - ff_085C_0v50
     - 311 / 312
     - 308
     - 253 / 124
     - 253 / 129
   * - sf_n40C_0v50
     - 171 / 171
     - 171
     - 126 / 295
     - 126 / 295
   * - fs_n40C_0v50
     - 302 / 304
     - 302
     - 266 / 155
     - 266 / 155

The B curves lie within 3 mV of the A curves. The stack of two 0.42/0.5
nfets against one 1.65 um pfet puts VM within 4 mV of the inverter's at
every corner, so the two cells switch at the same input level, and the
worst noise margin is 124 mV (NMH at ff) against the inverter's 129 mV.
With 0.3 um nfets VM would move up by 1 to 18 mV and the worst margin
would drop to 119 mV.

Mismatch
~~~~~~~~

From the same run, with the kit's ``ss_mm``, ``sf_mm`` and ``fs_mm``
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
input edge. The slowest copy at ss settled in 28.6 us and the slowest at sf
in 56.4 us, close to the inverter's 29.9 us and 59.3 us, so the nand2 does
not raise the lower bound that the inverter sets on the step of the logic
vectors. The spread of the rising delay
(0.18 at ss, 0.21 at sf) is close to the inverter's (0.21 and 0.24),
because the same pfet width sets it.

Mismatch also blurs the side-state finding. The nominal difference between
B and A switching last is only 3 to 7%, and across the copies the ratio of
tpHL B over tpHL A ran from 0.82 to 1.33 at ss, 0.59 to 1.80 at sf and
0.65 to 1.75 at fs, with B the slower input in 68, 66 and 59 of 100 copies.
The order of the stack should therefore be taken as the nominal choice it
is, and timing margins must cover either input.

A hundred copies are a check of the sizing, not a yield claim, which needs
300 or more samples with no failure (``make mc``).

alrow__tiehi_1 and alrow__tielo_1
---------------------------------

The tie cells give a constant 1 (HI) and a constant 0 (LO) to inputs that a
netlist ties off. The output device's gate is never wired to a rail but
held by a second device. In alrow__tiehi_1 the pfet MP drives HI from VPWR
with its gate on the inner node N, and the nfet MN holds N at VGND with its
gate on HI, so HI high keeps N low and N low keeps HI high. alrow__tielo_1
mirrors this. Its nfet MN drives LO to VGND with its gate on the inner node
P, and its pfet MP holds P at VPWR with its gate on LO.

Drawn out, the two cells are the same two devices connected the same way
(a pfet from VPWR whose gate is the nfet's drain, and an nfet to VGND whose
gate is the pfet's drain). alrow__tiehi_1 brings out the pfet's drain and
alrow__tielo_1 the nfet's drain. With the sizes below the two schematics
are identical, and a start or a supply ramp of one cell is the same event
in the other, watched at the other node.

.. list-table:: alrow__tiehi_1
   :header-rows: 1

   * - device
     - model
     - W (um)
     - L (um)
     - drain, gate, source, body
   * - MP
     - sky130_fd_pr__pfet_01v8
     - 0.42
     - 0.15
     - HI, N, VPWR, VPB
   * - MN
     - sky130_fd_pr__nfet_01v8_lvt
     - 0.42
     - 0.5
     - N, HI, VGND, VNB

.. list-table:: alrow__tielo_1
   :header-rows: 1

   * - device
     - model
     - W (um)
     - L (um)
     - drain, gate, source, body
   * - MN
     - sky130_fd_pr__nfet_01v8_lvt
     - 0.42
     - 0.5
     - LO, P, VGND, VNB
   * - MP
     - sky130_fd_pr__pfet_01v8
     - 0.42
     - 0.15
     - P, LO, VPWR, VPB

Why these sizes
~~~~~~~~~~~~~~~

A tie output drives only gates, so it needs little current, and we kept
both devices small. Every figure in this section comes from one run of
``python3 benches/sizing/tie.py`` on the schematic with the kit's combined
models.

The pfet is 0.42/0.15 um, the smallest in the sweep. As the output device
of alrow__tiehi_1 it still sources 21 pA at its weakest corner (sf -40 C)
with HI held 50 mV below VPWR, and the kit models draw no current from a
gate at all. A 0.65 um pfet would more than double that figure and halve
the recovery from a wrong start (see Power-up below), but nothing in the
study needs it.

The nfet is 0.42 um wide and 0.5 um long, the same device as in alrow__inv_1
and alrow__nand2_1. As the output device of alrow__tielo_1 at 0.5 um it
sinks 11 nA at its weakest corner (fs -40 C) with LO held 50 mV above VGND,
against 72 pA at 0.15 um, and it has the lower threshold sigma (11.9 mV
against 21.7 mV). In alrow__tiehi_1 the same nfet discharges N after a
supply ramp, and the 0.5 um gate brings HI into its band sooner at ss
(52.9 us after a 1 us ramp, against 72.3 us at 0.15 um). A 1 um gate is
slower again (120 us at sf) and couples a deeper glitch into LO.

How the figures are made
~~~~~~~~~~~~~~~~~~~~~~~~

``python3 benches/sizing/tie.py`` writes its decks and results to
build/sizing/tie and prints every table of this section. It uses the
simulator options and junction geometry of the alrow__inv_1 study. Each
corner is one deck holding every candidate of both cells, each on its own
copies, and each copy is one of these benches:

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
of the output into its band. The transient begins with 0.1 ns steps. With
a print step of a thousandth of the run, as in the delay decks, ngspice
took 1 ms as its first step, and a fast recovery at ff fell inside it and
its time was lost. The run quoted here took 27 minutes (1617 s) with two
ngspice processes at a time, on the development machine, which other runs
were sharing. The five corner decks took 10 minutes and the mismatch decks
17.

Levels and drive
~~~~~~~~~~~~~~~~

From ``python3 benches/sizing/tie.py``, chosen sizes.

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
its load draws DC current in the kit models. The models carry no gate
current, and in the correct state every junction of the cell sits at zero
bias. The current from the cell's own VPWR comes out at the same 3.5 aA at
every corner, which we read as the simulator's floor rather than a leakage.
The load test therefore shows only that nothing in the models pulls the
output. A real load leakage of up to the drive figure in the table would
keep the output within 50 mV of its rail. The weakest is HI at sf, where
the slow pfet still gives 21 pA.

Power-up
~~~~~~~~

From ``python3 benches/sizing/tie.py``, chosen sizes. Every start state and
every ramp ended with the output in its band, at every corner and for every
candidate of the sweep. Times are to the last entry into the band.

.. list-table:: alrow__tiehi_1, start states with VPWR at 0.5 V
   :header-rows: 1

   * - corner
     - N = 0.5, HI = 0.5 V
     - N = 0, HI = 0 V
     - N = 0.5, HI = 0 V
   * - tt_025C_0v50
     - HI dips 63 mV, back in 5.8 ns
     - 56 ns
     - 36.6 us
   * - ss_n40C_0v50
     - HI dips 61 mV, back in 202 ns
     - 5.73 us
     - 162 ms
   * - ff_085C_0v50
     - HI dips 57 mV, back in 0.8 ns
     - 3.07 ns
     - 291 ns
   * - sf_n40C_0v50
     - HI dips 68 mV, back in 1.21 us
     - 20.4 us
     - 29.2 ms
   * - fs_n40C_0v50
     - HI dips 40 mV, stays in band
     - 122 ns
     - 679 us

.. list-table:: alrow__tielo_1, start states with VPWR at 0.5 V
   :header-rows: 1

   * - corner
     - P = 0, LO = 0 V
     - P = 0.5, LO = 0.5 V
     - P = 0, LO = 0.5 V
   * - tt_025C_0v50
     - LO rises 78 mV, back in 41.5 ns
     - 2.31 ns
     - 36.6 us
   * - ss_n40C_0v50
     - LO rises 61 mV, back in 3.91 us
     - 23.3 ns
     - 162 ms
   * - ff_085C_0v50
     - LO rises 99 mV, back in 2.6 ns
     - 0.64 ns
     - 290 ns
   * - sf_n40C_0v50
     - LO rises 41 mV, stays in band
     - 1.94 ns
     - 29.2 ms
   * - fs_n40C_0v50
     - LO rises 88 mV, back in 124 ns
     - 47.5 ns
     - 679 us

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

Both cells power up into the right state from both states of the inner
node and from every ramp, but three things are worth knowing.

A fast supply ramp couples the inner node of alrow__tiehi_1 (and LO of
alrow__tielo_1, the same node) up to 225 to 280 mV through the gate
capacitance of the pfet to VPWR, because both devices are still off while
VPWR rises. The nfet then discharges that node, and the tie output is valid only
tens of microseconds after the ramp at the cold corners (52.9 us at ss after
a 1 us ramp). Logic that samples a tie output right after power-up must
wait for that. With a 1 ms ramp HI follows VPWR into its band at 0.9 ms,
when VPWR itself reaches 0.45 V. LO stays below 13 mV during a 1 ms ramp at
tt, but at ss it still rises to 163 mV and is back in its band only at
889 us, near the end of the ramp.

A start with the inner node on the wrong rail and the output already right
(N at 0.5 V with HI at 0.5 V, or P at 0 V with LO at 0 V) pushes the output
out of its band for a moment, by up to 99 mV for LO at ff and 68 mV for HI
at sf, because the inner node swings across the output device's
gate-drain capacitance as the holder corrects it. Every such glitch ended
within 3.91 us.

A start with both nodes wrong (N at 0.5 V and HI at 0 V, which is P at 0 V
and LO at 0.5 V in the other cell) holds both devices off, and only
leakage moves the cell out of it. It recovered at every corner, but only
after 162 ms at ss and 29.2 ms at sf. This state cannot arise from a
supply ramp, where all nodes start at 0 V, but a supply dip that leaves N
charged would leave the tie output wrong for that long at the cold corners.

Candidates
~~~~~~~~~~

A reduced table of the sweep (nfet W of 0.42 and 0.65 um, L of 0.15, 0.5
and 1 um, pfet W of 0.42, 0.65 and 1 um, 18 sizings per cell), from the
same run. Each figure is the worst over the five corners, which is the
weakest drive, the slowest time and the deepest glitch (from a start with
the output right and the inner node wrong). Every candidate ended in the
right state from every start and ramp, and every output level was within
1 nV of its rail. All 18 are in build/sizing/tie/candidates.csv.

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

Mismatch
~~~~~~~~

From the same run, with the kit's ``ss_mm`` and ``ff_mm`` sections. Each row
is one deck of 100 copies of the chosen cell with seed 7307, each copy with
its own no-load, ten-load and drive benches, one start with both nodes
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
23 mV. Every copy recovered from the wrong start and from the ramp, but the
slowest copy at ss needed 506 ms for the wrong start and 174 us after a
1 us ramp, about three times the median. The wrong start was not run with
mismatch at sf, where the nominal cell is the slowest after ss.

A hundred copies are a check of the sizing, not a yield claim, which needs
300 or more samples with no failure (``make mc``).

alrow__dfxtp_1
--------------

The flop captures D on the rising edge of CK and drives Q. It is a
retentive true single-phase-clocked (TSPC) flop with input-aware precharge,
after section 2 of "Design and Implementation of Low Power D flip flop for
Embedded Application", which summarises You et al., IEEE TVLSI 29(5), 2021.
It has 29 devices: the 20 of the reference, the output inverter, a clocked
foot of its own for M16 (M18B, two devices in series) and an N2 pull-down
(M21, M22) that we added, and second fingers on M6, M1 and M18. It is
23 sites (10.58 um) wide, 43.2 um2 against 20.0 um2 for
sky130_fd_sc_hd__dfxtp_1 on its 2.72 um row. The figures below come from
the schematic. The flop has no Liberty yet (issue 6).

While CK is low, N1 follows the inverse of D through DB and M12, and N2 is
precharged only when it has to be: through M6 and M1 when D = 1, and through
M6 and the keeper M2 when Q = 1. When D = 0 and Q = 0, M21 and M22 hold N2
low. At the rising edge, a high N1 discharges N2 through M18 and M17, which
turns on M3 and pulls N3 up (Q falls). A low N1 leaves N2 high, so M4 and M5
pull N3 down (Q rises). While CK is high, N1 and N2 hold each other through
M19, M20, M16 and M17, and N3 is held by M3 or by M4 and M5. While CK is
low, N3 is held by M7 and M8 (Q = 0) or by M9 and M10 (Q = 1). With D held
at 0 and Q = 0, no internal node toggles, which is the point of the design.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - CK
     - input
     - clock, D is captured on the rising edge
   * - D
     - input
     - data
   * - Q
     - output
     - stored value
   * - VPWR, VGND
     - power
     - 0.5 V supply and ground
   * - VPB, VNB
     - well
     - nwell and substrate, tied by alrow__tap_1

Devices
~~~~~~~

Every nfet is sky130_fd_pr__nfet_01v8_lvt with body VNB, and every pfet is
sky130_fd_pr__pfet_01v8 with body VPB. A second device in series is named
NAME_1 and a second finger NAME_f1. Stack nodes are named a to h and
m18b_s1, except that the node between M4 and M5 is dn,
because SPICE and LVS read a net d and the pin D as one net. The sizes come
from sizing round 6 (below).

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
~~~~~~~~~~~~~~~~~~~~~~~~~~

We first read the reference with one foot M18 shared by M16 and M17
(N1 - M16 - c, N2 - M17 - c, c - M18 - VGND). At 0.5 V neither the
reference's floating-node analysis nor that shared foot holds up, and the
cell departs from the reference's netlist in four places. The three
features of the reference stay: M1 in N2's precharge path, the keeper M2,
and M11 merged with the N1 pull-up while M15 stays apart.

The reference's floating-node analysis holds that with Q = 0, CK low and
D = 0 the level of N2 does not matter, because M4 and M14 isolate N3 and N1
from it. That is true while CK is low, but not at the next rising edge. When
D rises and falls again while CK is low (case 1), N2 is precharged through
M1 and then left floating high. At the edge N1 and N2 are both high, so the
N1 and N2 branches race as in a capture of 0 from Q = 1, and meanwhile M4
and M5 pull N3 down. At fs -40 C the same happens without any D pulse,
because pfet leakage through M6, M1 and M2 lifts a floating N2 towards VPWR
during a long CK-low hold.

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

We therefore moved the clocked device above M17 (N2 - M18 - g - M17 - VGND)
and gave M16 a foot of its own, M18B. Node g is held at VGND by M17 whenever
N1 is high and CK is low, so at the edge N2 shares its charge with a
discharged node, and M17 no longer couples N1 into N2.

The split foot passed case 1 in nominal runs, but only by the strength of
the clocked N2 discharge (M17 and M18 were 2.68/0.35 um), which put two
thirds of the flop's CK gate area on M18. Under mismatch at sf -40 C, with
CK rising slowly from a driver, it still pulsed Q in about 4 of 100 copies,
and any sizing with a smaller M18 failed case 1 outright. The second change
removes the cause instead: M21 (gate DB) over M22 (gate N3) pull N2 low
whenever D = 0 and Q = 0. After a D pulse, N2 is discharged again as soon as
DB rises, so at the edge N2 is low and there is no race. During a CK-low
phase N2 is now always driven (high through M1 or M2, low through M21 and
M22), which also settles the floating N2 at fs -40 C. The devices are short,
so they are weak at ss and fs, and they cost no CK load. With them, the
case 1 peak of the chosen cell stays below 0.2 mV at every corner but ff
(0.6 mV) and fs 85 C (1.7 mV), and round 6 could shrink M18 to fingers of
0.42/0.25 um.

The third change is a second device in M16's foot. With a slowly rising CK
at sf -40 C the race of a capture of 0 from Q = 1 is decided by which
clocked foot turns on first, M18 or M18B, not by M16 and M17. In the first
choice of round 6 (h1, with one M18B) a 3 sigma threshold shift of either
foot alone made the flop keep its 1, and 5 of 100 mismatch copies at sf
with a driven CK failed so. M18B is therefore two short devices in series.

The fourth change settles the hold of a 1 through a long CK-high phase at
fs 85 C, which the review of the round 6 schematic found (design review,
F2). After a capture of 1, D falls and DB rises, and the off-current of M12
(from DB) and of M19 (from VPWR) flows into N1, which only M16 and its foot
hold low. In i1, with M16 and M18B each two short devices in series, N1
rose within 15 us, M17 turned on, and N2 and Q fell. M19 is now 0.42/0.25 um,
which leaks about a thirtieth as much there, and M16 is a single device, so
the pull-down of N1 has three devices in series instead of four. A single
M16 makes N1 fall faster at the edge, and to keep the race at sf -40 C M18
got a second finger. With one finger the race failed with M18 alone 3 sigma
weak at every size tried, 0.42/0.15 and widths of 0.42 to 0.84 um at
L = 0.25 um (candidates n1, n2, n11, n12 and n13 of round 6).

Sizing rounds 1 to 5
~~~~~~~~~~~~~~~~~~~~

Rounds 1 to 5 sized the race of the split-foot netlist without the N2
pull-down, and ended with the round 5 cell (benches/flop/round5.cdl).
Round 6 below started from it and replaced its sizes.

The race decides the sizes of M16, M17, M18 and M18B, and case 1 also
involves M4 and M5. Each candidate was run through the whole vector
(below) with the threshold of M17 raised by 0, 3, 6 or more sigma of the
M16-M17 pair, through a source in series with its gate. The sigma is the
kit's mismatch slope over the root of the gate area, taken as the root sum
of squares of M16 and M17, so for a minimum M16 it is about 22 mV. The table
gives the largest tested shift that still passed every event at the worst
corner. Energy and leakage are at tt_025C_0v50 with a 32.768 kHz clock.

.. list-table::
   :header-rows: 1

   * - candidate (run)
     - feet
     - M16 W/L
     - M17, M18 W/L
     - M5 W/L
     - race gate area (um2)
     - total gate area (um2)
     - largest shift passed at the worst corner
     - energy per D change (fJ)
     - energy at 0%, D = 0 / D = 1 (fJ)
     - mean leakage (pA)
   * - a, feasibility probe sizes (round 1)
     - shared
     - 0.42/4
     - 4.02/0.35
     - 0.42/0.5
     - 4.49
     - 7.05
     - none: case 1 captures 1 at ss and sf -40 C
     - 7.46
     - 0.255 / 0.205
     - 13.8
   * - d (round 2)
     - shared
     - two of 0.42/0.15 in series
     - 2.68/0.35
     - 0.42/0.5
     - 2.00
     - 4.56
     - none: case 1 captures 1 at sf -40 C (round 1)
     - 5.60
     - 0.255 / 0.193
     - 13.3
   * - s1 (round 3)
     - split
     - 0.42/0.15
     - 1.34/0.35
     - 0.42/0.5
     - 1.06
     - 3.62
     - 0 at sf -40 C (case 1 peak 82 mV at 3 sigma)
     - not run
     - not run
     - not run
   * - s2 (round 3)
     - split
     - 0.42/0.15
     - 2.68/0.35
     - 0.42/0.5
     - 2.00
     - 4.56
     - 3 sigma at fs -40 C and fs 85 C
     - 4.91
     - 0.261 / 0.192
     - 13.1
   * - **s7, chosen (rounds 4 and 5)**
     - **split**
     - **0.42/0.15**
     - **2.68/0.35**
     - **0.42/0.15**
     - **2.00**
     - **4.41**
     - **6 sigma at tt, ff and sf; 9 sigma at ss, fs -40 C and fs 85 C**
     - **4.82**
     - **0.261 / 0.191**
     - **13.1**

The shifts come from ``python3 benches/flop/dfxtp_1.py sizing --round N``
(round 1 at ss and sf -40 C, round 2 at ss and fs -40 C, rounds 3 and 5 at
all five corners and fs 85 C, round 4 at fs -40 C). Round 1 ran under an
earlier version of the script with the same netlists and vector, whose logs
are build/flop/runs/sizing_CORNER.log, and its rerun under the current
version was stopped to free a process for the mismatch runs. Energy, leakage
and area come from ``python3 benches/flop/dfxtp_1.py compare``, at tt_025C_0v50 and 32.768 kHz. The mean
leakage is over the eight states of CK, D and Q. Candidate a is the
reference netlist in benches/flop/reference.cdl.

A separate run of the race alone, a capture of 0 from Q = 1 without the D
pulse cases, on the reference netlist (``python3 benches/flop/dfxtp_1.py
race``) agreed with the feasibility probe. M16 at 0.42/1 um with M17 and
M18 at 1/0.15 um failed unshifted at all five corners. M16 at 0.42/4 um with
M17 and M18 at 4.02/0.35 um passed, but only up to 6 sigma of its own pair
(37 mV) at ss and sf and 3 sigma (19 mV) at fs -40 C, and the D pulse cases
above defeat it outright.

The cure of the feasibility probe (candidate a) is not enough, because a
long M16 adds 1.68 um2 of gate to N2 and is strong at sf. Keeping M16 short
and stacking it (round 2) helped at ss and fs but not at sf, where the short
lvt nfet is strong and the shared foot is the real problem. The split foot
passes case 1 at every corner with less than half the race gate area of
candidate a.
A minimum-length M5 (s7 against s2) then raises the tolerated shift at fs
-40 C from 3 to 9 sigma, at the cost of a slower capture of 1 at fs (below).
The split foot also saves a third of the energy per D change, because the
narrower M17 and M18 put less gate and junction on N1, N2 and CK.

The static margin of the chosen sizing, from the branch currents at the
start of the race (gates and drains at VPWR, foot on) and the capacitances
of N1 and N2 before the edge (an AC current into each, at 1 GHz), is the
log of the ratio of discharge rates times the measured mV per e-fold of the
M17 branch (``python3 benches/flop/dfxtp_1.py ratio``).

.. list-table::
   :header-rows: 1

   * - corner
     - M18-M17 branch
     - M16-M18B branch
     - C(N1) fF
     - C(N2) fF
     - rate ratio
     - mV per e-fold
     - margin (mV)
     - margin (pair sigma)
   * - tt_025C_0v50
     - 453 nA
     - 17.9 nA
     - 6.78
     - 5.75
     - 29.9
     - 82
     - 278
     - 12.4
   * - ss_n40C_0v50
     - 46.9 nA
     - 166 pA
     - 6.02
     - 5.46
     - 311
     - 52
     - 300
     - 13.4
   * - ff_085C_0v50
     - 1.67 uA
     - 232 nA
     - 8.10
     - 6.32
     - 9.21
     - 122
     - 270
     - 12.0
   * - sf_n40C_0v50
     - 371 nA
     - 52 nA
     - 6.59
     - 5.42
     - 8.66
     - 63
     - 136
     - 6.0
   * - fs_n40C_0v50
     - 31.1 nA
     - 56 pA
     - 6.05
     - 5.53
     - 607
     - 51
     - 325
     - 14.5
   * - fs_085C_0v50
     - 468 nA
     - 7.9 nA
     - 7.47
     - 6.62
     - 66.9
     - 100
     - 420
     - 18.7

N1 is now the larger node, because the 2.68 um gate of M17 sits on it. The
smallest margin is at sf -40 C, 6.0 sigma of the pair, where the short M16
is strongest.

Clock load and cold-corner timing (sizing round 6)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Rounds 1 to 5 (``python3 benches/flop/dfxtp_1.py sizing --round N``) sized
the flop for the M16/M17 race alone and ended with M17 and M18 at
2.68/0.35 um (benches/flop/round5.cdl). That cell worked, but it lost on
the two figures the flop is for. Its CK pin took 5.85 fF, so at 32.768 kHz
and tt_025C_0v50 the CK driver delivered 1.46 fJ a cycle into it, and the
flop and its clock pin together cost 1.72 fJ a cycle against 1.28 fJ for
sky130_fd_sc_hd__dfxtp_1 on the same bench. Fed back through
alrow__nand2_1 it toggled no faster than every 73 us at ss -40 C and 293 us
at sf -40 C, well short of the 30.5 us period of a 32.768 kHz timer
(``python3 benches/flop/clocking.py energy`` and ``period`` with
``--cell round5``). Round 6 sized the flop for both.

How the candidates were judged
''''''''''''''''''''''''''''''

``benches/flop/clocking.py`` holds the benches of this round, and
``benches/flop/measure.py`` the measurements that they share (tests in
tests/test_flop_measure.py, tests/test_flop_pins.py and
tests/test_flop_report.py). Every deck runs in a folder of its own under
build/flop/clocking/runs with the options of the flop study.

Energy bench. CK and D each come from an ideal source through two
alrow__inv_1 in series, on a driver supply of their own, and then through a
0 V sense source into the pin. Q drives four alrow__inv_1 inputs. Each
pattern (D held at 0, D held at 1, 10% activity with exactly 20 changes in
200 cycles from ``random.Random(3301)``) has its own flop supply and
drivers. The flop's own energy is the charge from its VPWR over 200 cycles,
after two of warm-up, times 0.5 V. A pin's energy is the charge that its
sense source carries from each rising edge of the pin's source to the next
falling edge, times 0.5 V, so it is the energy that the driver's supply
gives up to charge the pin. The pin capacitance is that charge over the
swing, and it is given only where the pin swung rail to rail in every
window, so a held pin has an energy near zero and no capacitance. A 5 fF
capacitor behind the same driver reads 4.98 fF and 1.246 fJ a cycle
(tests/test_flop_pins.py). The chosen flop's CK capacitance from the bench
(3.32 fF, D held at 0, at tt over 200 cycles) agrees within 0.4% with the
small-signal charge of an AC current into CK, integrated over CK levels from
0 to 0.5 V with D and Q held at 0 (3.33 fF, ``python3
benches/flop/clocking.py capacitance``).

Toggling period. The flop's D is fed from its own Q through alrow__nand2_1
with its other input high, and CK comes from an ideal pulse through two
alrow__inv_1. A period passes when Q, sampled at every rising CK crossing
after three warm-up cycles, lies within 10% of a rail and changes at each of
20 edges in a row. Periods run on a grid of steps of the square root of two
from 10 us, then on steps of at most 10% between the longest failing and the
shortest passing one. The shortest period is the shortest one from which
every longer tested period passed. A flop that fails at the longest tested
period has no period.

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
3 sigma against it (HOLD_SHIFTS). The single-device shifts and the third set
were added during the round, after the first two choices failed (the third
and fourth changes above), and every candidate of the table was judged with
all three. A candidate that failed was dropped. A threshold shift is a
voltage source in series with the gate, and the sigma is the kit's mismatch
slope over the root of the device's gate area. Note that one finger shifted
alone moves less current than a whole device shifted by the same count, so
for M18 with two fingers the mismatch run below is the stronger test.

The kit's pfet is strongest per micron near W = 0.6 um
'''''''''''''''''''''''''''''''''''''''''''''''''''''''

Widening a pfet did little for the cold-corner period, and a direct
measurement of single devices showed why (0.5 V from gate and drain to source, nfets at
L = 0.5 um, pfets at L = 0.15 um, one finger each, from
``python3 benches/flop/clocking.py devices``). The
kit's models shift the threshold with width, so the pfet's current per
micron peaks near 0.6 um and falls to half of that as one 1.65 um finger,
while the lvt nfet carries the most per micron at its narrowest.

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
'''''''''''''''''''''

The round tried 89 candidates in families, each a change of the round 5
cell: r6 (smaller M17 and M18 with M16 as two devices), k (with the N2
pull-down), c (lighter N2 and a stronger N3 pull-up), d (wider precharge,
weaker M19), e and f (fingers of 0.6 um), g and h (trims of the first to
toggle at 32.768 kHz at ss), i (M18B or M18 strengthened for the race),
j and m (a longer M19 and longer N1 pull-downs for the hold at fs 85 C) and
n (a shorter N1 pull-down with a stronger M18). The table holds every
candidate that qualified, with the least energy first, from
``python3 benches/flop/clocking.py round`` run over the families in parts
(results in build/flop/clocking/results/round6*.json). The energy sum is
the flop's own energy plus the energy into CK and D at tt_025C_0v50 and
32.768 kHz, at 0% activity the larger of D held at 0 and D held at 1.
Leakage is the mean supply current over the eight states of Q, CK and D at
ff_085C_0v50 (the flop study's leakage deck). Periods are the shortest
toggling periods on the grid, and the toggling run at exactly 30.52 us is
a deck of its own.

.. include:: dfxtp_1_round6.rst

.. figure:: dfxtp_1_round6.svg

   Flop and pin energy at 0% activity against the shortest toggling period
   at ss -40 C, qualified candidates of round 6. The kit's flop, at
   1.28 fJ, toggles at ss -40 C only with a period of 14.5 ms or more.

The rule was to take the candidate that toggles at 32.768 kHz at ss -40 C
with the least energy at 0% activity. Twice the choice failed a later test.
h1, chosen first, failed the mismatch run at sf -40 C with a driven CK, and
i1, chosen next, lost a 1 through a long CK-high phase at fs 85 C in the
review. Each time the qualification was widened to the failing case and
every candidate was judged again. Four candidates qualified, and n8 is the only one that toggled at 30.52 us
at ss -40 C, so it is the chosen cell. j6, j1 and j3 (i1 with the long M19
and M16 as two devices of 0.42/0.5 um) take 0.09 to 0.15 fJ less a cycle,
but they toggle at ss -40 C only at 36.7 us. n8 passed the mismatch run
that the rule asks of the chosen cell (see Mismatch).

Study
~~~~~

``benches/flop/dfxtp_1.py`` writes its decks under build/flop/runs and
reads back only "name = number" measurements. A missing or garbled
measurement stops the run. CK and D each come through their own
alrow__inv_1 on a separate 0.5 V supply, driven by a 2 ns (tt), 0.5 ns (ff
and fs 85 C), 20 ns (fs -40 C) or 100 ns (ss and sf) input ramp, so that CK
has the fastest edge that inv_1 gives. Q drives four alrow__inv_1 inputs on
the driver supply. Every deck uses ``.option gmin=1e-18 abstol=1e-16
chgtol=1e-19 vntol=1e-7 reltol=1e-4 method=gear`` and ``klu``.

The vector has 16 cycles. Each CK phase lasts a half period set per corner
(tt 20 us, ss 2 ms, ff 2 us, sf 4 ms, fs -40 C 2 ms, fs 85 C 2 us). Two
CK-low phases are four times longer, and one CK-high phase eight times. A
half period is 120 to 950 times the slowest nominal CK to Q of the cell at
each corner but fs 85 C, where it is 36 times. D changes at
quarter points of a phase, and in the long CK-high phase at an eighth of
it. A copy passes an event when Q at the end of the phase is within 10% of
the right rail (at most 0.05 V, or at least 0.45 V). Watched events also
require the extreme of Q over the whole phase to stay in that band, so that
a pulse on a held Q fails. The judging code is benches/flop/checker.py, with
its tests in tests/test_flop_checker.py.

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
pfet, which is at its weakest at sf. Both arcs stand on signoff/pending with
the skew arcs of alrow__inv_1.

Mismatch
~~~~~~~~

The kit's ``ss_mm``, ``sf_mm`` and ``fs_mm`` sections draw a threshold
shift for each device instance. ``python3 benches/flop/clocking.py draws``
puts two copies into one ``ss_mm`` deck with the seed of the first ss deck
and stops if any of M16, M17, M3 and MQP drew the same threshold in both.
For the chosen cell they drew 745.5 and 738.1 mV (M16), 593.9 and 601.3 mV
(M17), 909.4 and 913.2 mV (M3), and 872.0 and 843.6 mV (MQP).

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
low, holds through CK low, the capture of 0 after a CK-low phase with D held
at 0, a D pulse in CK high, and the hold of a 1
through a CK-high phase eight half periods long with D falling early in it.
A copy fails when any event fails, by the rules of the flop study.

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

The slowest copies' CK to Q is about twice the nominal one at ss and sf
-40 C (23.4 against 12.0 us for a capture of 0 at ss with a driven CK). The
toggling period of round 6 is that of the nominal flop, so a flop-to-flop
path of mismatched flops at 32.768 kHz and ss -40 C is not shown to close.
The period under mismatch has not been measured, and it is listed on
signoff/pending.

Period and setup at the cold corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The toggling period is the bench of round 6 (the flop's D fed from its own
Q through alrow__nand2_1), from ``python3 benches/flop/clocking.py period
--cell cell``. Setup is from ``python3 benches/flop/clocking.py setup --cell
cell``. D comes through an alrow__inv_1 pair and changes at a given time
before the CK edge, which comes through a pair too, and a capture passes
when Q crosses 0.25 V within 1.1 times the nominal CK to Q (that of the
earliest D of the scan) and Q, N2 and N3 end the CK-high phase within 10% of
their rails. A coarse scan is followed by a finer one between the longest
failing and the shortest passing setup. The table gives the least setup
from which every longer one passed and the longest failing one below it,
both from the crossings of D and CK at 0.25 V, and a scan whose passes and
failures are not monotone stops the run.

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
alrow__nand2_1 brings it close to the period of 30.8 us found on the grid. A separate toggling deck passed at exactly
30.52 us (32.768 kHz), so the flop closes 32.768 kHz at ss -40 C with less
than 2% to spare. The setup of 0 is long because DB and N1 must rise
through M11 and M12 in series, pfets at 0.4 nA per micron there. At
sf -40 C the pfets are weaker still (0.2 nA per micron), the setup of 0 is
50 us and the capture of 1 takes 29.6 us, so the flop toggles only at
73 us, and a flop-to-flop path there needs a clock of at most about
13.6 kHz. At fs -40 C it toggled at the grid's shortest period, 10 us.

Energy
~~~~~~

The energy bench of round 6 (see How the candidates were judged) gives
the flop's own energy from its VPWR, the energy that the CK and D drivers
deliver into the pins, and their sum, per cycle over 200 cycles. Our flop
and sky130_fd_sc_hd__dfxtp_1, read from the kit's netlist under $PDK_ROOT,
run on the same bench with the same drivers and load
(``python3 benches/flop/clocking.py energy --cell cell --cell
sky130_fd_sc_hd__dfxtp_1 --corner CORNER``, and at ss -40 C with
``--kit-period 14.4815e-3``). At tt and ff both run at 32.768 kHz. At
ss -40 C the kit flop does not work at 32.768 kHz, so D is held and each
flop runs at a period at which it toggles, ours at 30.52 us and the kit's at
14.48 ms, the shortest at which it toggled there (it failed at 13.3 ms).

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
the mean of the two 0% sums, times 200 cycles over 20 changes). We
aimed at 0.7 fJ and did not get there. The CK pin, at 3.3 fF, takes 0.83 fJ
of our 1.16 fJ, because M6, M12, M8, M4, M18 and M18B put 0.74 um2 of gate on
CK, against the kit's 0.9 fF. The flop's own energy at 0% activity is its
leakage. At tt the leakage table below gives 0.28 fJ a cycle for D held at 0
(mean of the CK-low and CK-high states times 0.5 V and 30.5 us), against
0.34 fJ measured, and the rest is charge that CK couples into internal
nodes. At ff 85 C the same estimate gives 68.4 fJ against 68.5 fJ measured,
36 times the kit flop's 1.9 fJ, because our pfet_01v8 and nfet_01v8_lvt leak
far more when hot than the kit cell's high-threshold pfets and standard
nfets. At ss -40 C our flop's own energy is below 0.001 fJ a cycle and the
sum is its CK pin's 0.74 fJ, against 2.23 fJ for the kit flop at its
470 times longer period.

Leakage
~~~~~~~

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
~~~~~~~~~~~

These parts of the flop's verification have not been run yet:

* The sequential characterisation (issue 6): Liberty at the three Liberty
  corners, hold times, minimum pulse widths and the specify block. Setup is
  measured above at the cold corners only, and hold not at all.
* The study on the extracted netlist. Every figure of this entry is from the
  schematic. Only signoff's logic check has run the extracted flop, at five
  corners.
* The 300 copies per corner of the yield claim (``make mc``, issue 8), and
  mismatch at tt_025C_0v50 and ff_085C_0v50.
* The retention bench and the flop faults (issue 9). The longest holds in
  this study are four half periods of CK low (8 ms at ss and fs -40 C,
  16 ms at sf, 8 us at ff and fs 85 C) and eight of CK high.
* Energy at 1 MHz, and energy and leakage at the skew corners.

Weaknesses that are measured and open, each on signoff/pending:

* The flop toggles at 32.768 kHz at ss -40 C with less than 2% to spare, and
  at sf -40 C only with a period of 73 us.
* Its CK to Q at sf -40 C is 1.7 (capture of 0) and 2.5 (capture of 1) times
  that at ss -40 C.
* At tt the flop and its pins take 1.16 fJ a cycle at 0% activity, below the
  kit flop's 1.28 fJ but above the 0.7 fJ we aimed at, and at ff 85 C its
  leakage makes it 36 times the kit flop's energy.
* The area is 43.2 um2, 2.2 times the kit flop's 20.0 um2.
* With M15 5 sigma weak, D rising with Q = 0 at fs -40 C is never captured
  (design review, F4).
