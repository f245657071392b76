alrow__inv_1 sizing study
=========================

The inverter (Y = !A) has one nfet_01v8_lvt and one pfet_01v8, one finger
each, on 3 sites of the alrow12 row. The study asked which widths and nfet
length give the soundest behaviour at the worst corner and under mismatch at
0.5 V, rather than the fastest cell at tt. We chose an nfet of 0.42/0.5 um
and a pfet of 1.65/0.15 um.

Every figure on this page comes from ``python3 benches/sizing/inv_1.py`` on
the schematic with the kit's combined models. The script writes its decks
and results to build/sizing/inv_1 and prints every table below.

Bench
-----

The decks run ngspice 45 on libs.tech/combined with gmin = 1e-18,
abstol = 1e-16, chgtol = 1e-19, vntol = 1e-7, reltol = 1e-4 and gear
integration, one thread per process. Each device gets a contacted source
and drain of 0.29 um, so AD = AS = 0.29 W and PD = PS = 2 (W + 0.29).
Without that geometry the models put a junction current of about 10 fA on
every drain, which swamps the leakage at the cold corners.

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
0.42, 0.65, 1 and 1.3 um and pfet W of 0.42, 0.65, 1, 1.3 and 1.65 um. Every
pfet narrower than its nfet was left out, which leaves 84 of the 120
combinations. The probe runs in the alrow architecture (sections Operating
point and Devices and sizing) show the pfet carrying less current per
micron than the lvt nfet at every corner except fs with an nfet shorter
than 0.35 um, so a narrower pfet would only skew VM further. All 84
candidates are in build/sizing/inv_1/candidates.csv.

Candidates
----------

A reduced table of the sweep. Every row is at its own table point. The
threshold sigmas are the kit's mismatch slopes over the root of the gate
area, and the VM range and the worst noise margin span all five corners.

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
is 2.9 times slower at sf than at ss on its rising edge, so it was not
taken.

Why this sizing
---------------

The nfet gate is 0.5 um long, the longest that keeps the cell at 3 sites.
The lvt nfet is at its weakest at minimum length at the cold corners, so a
longer gate makes it both stronger and better matched. At L = 0.15 um the
falling arc at fs is twice as slow as at ss, and the worst noise margin
drops to 60 to 78 mV with a 0.42 um nfet. Against L = 0.35 um, 0.5 um keeps
the delays within 10%, with a threshold sigma of 11.9 mV instead of 14.2 mV
and less leakage. Gates of 0.75 and 1 um cost one and two extra sites and
are slower at ss.

The nfet is 0.42 um wide, the narrowest that the kit models. At L = 0.5 um
it is the stronger device at every corner, so a wider nfet only adds input
capacitance, leakage and FO4 delay, and pulls VM further down at sf. Under
mismatch a 0.65 um nfet gave the same spread of the rising delay (0.21 in
ln) and nearly the same VM range (200 to 245 mV against 202 to 252 mV).

The pfet is 1.65 um wide, the widest single finger that the row takes, and
stays at L = 0.15 um because it is all but off at longer gates at 0.5 V. It
is the weaker device, and its width decides the worst arc of the cell, the
rising output at sf. On the ss table point that arc is 5.0 times slower at
sf than at ss with a 0.42 um pfet and 1.72 times with 1.65 um. The wide
pfet also gives the best pfet matching (11.8 mV against 18.8 mV at 0.65 um)
and the highest worst-case noise margin. It costs a larger input
capacitance (2.18 fF against 1.42 fF at tt) and twice the A = 1 leakage at
ff (3.45 nA against 1.71 nA). Against a 0.65 um pfet it is also slower into
FO4 at every corner but sf (by 4 to 8% at tt, about 40% at ss and twice at
fs), because the narrow pfet loads its driver less and at ss carries twice
the current per micron. At sf, however, the 0.65 um pfet gives the slowest
arc of all (a rising delay of 15.8 us against 11.7 us), and that arc sets
the step of the logic vectors.

The 1.65 um pfet is a single finger. The kit's pfet carries the most
current per micron near W = 0.6 um (alrow__dfxtp_1 study, The kit's pfet is
strongest per micron near W = 0.6 um), and two or three fingers were not
swept, which is listed on signoff/pending.

The chosen sizing at the table point
------------------------------------

The input ramps equal the output slews in each row.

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

At ss the rising input ramp is the cell's own slow rising edge (10.7 us),
so tpHL there is mostly the time the ramp takes to reach VM. Leakage at the
hot corner is set by the pfet (A = 1), which leaks 250 times more than the
nfet at ff 85 C.

Skew corners against ss
-----------------------

The alrow architecture (section Operating point) asks that an arc more than
20% slower at sf or fs than at ss, on the same table point, be resized or
listed as pending. These are the delays of the chosen sizing on the ss
table point's ramps (10.7 us rising, 1.27 us falling) into FO4.

.. list-table::
   :header-rows: 1

   * - corner
     - tpLH
     - tpLH / ss
     - tpHL
     - tpHL / ss
   * - sf_n40C_0v50
     - 11.0 us
     - 1.72
     - 3.22 us
     - 0.52
   * - fs_n40C_0v50
     - 1.17 us
     - 0.18
     - 6.85 us
     - 1.11

The falling arc is within the limit at fs (1.11). The rising arc at sf is
1.72 times its ss delay, and no candidate of the sweep brings it within
20%. The nfets of 0.65/0.5 and 0.42/0.35 um give 1.70 and 1.71. The lowest
ratio of all 84 candidates is 1.44 (0.42/0.15 nfet, 1.65 pfet), and that
candidate is 1.98 times slower at fs on its falling arc.

The skew corners have no Liberty yet. On the extracted netlist,
``alrow char alrow__inv_1 --corner ss_n40C_0v50 --corner sf_n40C_0v50
--corner fs_n40C_0v50`` found, over every point that the ss and skew tables
share, the rising delay at most 1.69 times its ss value at sf (input slew
25 ns, load 32 fF) and the falling delay at most 1.71 times at fs (the same
point). Both arcs are therefore listed on signoff/pending until the routed
block is timed at the slowest of the three corners.

Resizing cannot meet the limit, but the pfet width does matter. The kit's
pfet model multiplies the corner shift of threshold by 0.972 + 0.196/W
(W in um), so a narrow pfet moves further between corners. The sf to ss
ratio of the on-current per micron (L = 0.15 um, Vgs = Vds = -0.5 V, same
run) grows from 0.26 at 0.42 um to 0.64 at 1.65 um.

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
the falling input must travel further before the output turns, but the
study does not separate it from other causes. The trend flattens towards
1.65 um, and a wider pfet needs a second finger, which this study did not
cover.

Mismatch
--------

The mismatch decks use the kit's ``ss_mm`` section (MC_MM_SWITCH = 1),
which draws a threshold shift for every device instance, and ``sf_mm`` and
``fs_mm`` for the chosen sizing. Each row is one deck of 100 FO4 copies
with seed 4177 (``.option seed``), driven by the nominal table-point ramps
of its corner, so the loads carry mismatch of their own. VM and the noise
margins come from a DC sweep of the same copies. The hold before each
input edge is four times the nominal one. The kit's ``mc`` section, which
varies the process at tt (MC_PR_SWITCH = 1), was not run.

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

Every sample at every corner settled within 10% of its rail before the
next input edge. The slowest sample took 29.9 us to settle at ss and
59.3 us at sf, which bounds the step of the logic vectors from below. The
rising delay spreads most (the worst sample at ss is 1.8 times the median),
because the pfet alone sets it, while the slow input ramp sets most of the
falling delay at ss. The lowest VM of all runs is 145 mV at sf, and the
worst noise margin low there is 98 mV.

A hundred samples are a check of the sizing, not a yield claim, which
needs 300 or more samples with no failure (``make mc``).
