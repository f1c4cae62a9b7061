Dual-path buffer sizing
=======================

``tehvrow_buf_dp`` is a non-inverting buffer whose output PMOS M1 and output
NMOS M2 are never on together. It follows section IV of the paper "A New CMOS
Buffer for Low Power with Self-Controlled Dual Driving Path". Each output device
has a gate node of its own, N2 for M1 and N3 for M2, and each node has a fast
and a slow driver. At every input edge the fast driver turns the conducting
output device off, and the slow one, which waits for INV3, turns the other
output device on later. The time between the two is the dead time.

Circuit
-------

One finger is 0.73 um of NMOS (``sg13_hv_nmos``) or 2.19 um of PMOS
(``sg13_hv_pmos``), with l = 0.45 um. The output stage has 27 fingers on each
side, as in ``tehvrow_buf_tp``.

.. list-table::
   :header-rows: 1

   * - device
     - kind
     - gate
     - between
     - fingers
   * - INV1
     - NMOS and PMOS
     - A
     - n0 and the rails
     - 1 and 1
   * - INV2
     - NMOS and PMOS
     - n0
     - N1 and the rails
     - 5 and 5
   * - INV3
     - NMOS and PMOS
     - N1
     - N4 and the rails
     - 8 and 8
   * - M3
     - PMOS
     - N1
     - N2 and VDD
     - 20
   * - M4
     - NMOS
     - N1
     - N2 and N4
     - 13
   * - M5
     - PMOS
     - N1
     - N3 and N4
     - 4
   * - M6
     - NMOS
     - N1
     - N3 and VSS
     - 10
   * - M1
     - PMOS
     - N2
     - Y and VDD
     - 27
   * - M2
     - NMOS
     - N3
     - Y and VSS
     - 27

INV1 and INV2 buffer A onto N1. When A rises, N1 rises and M6 pulls N3 low at
once, so M2 turns off first. M3 turns off and M4 turns on, and N2 follows N4
down once INV3 has switched, so M1 turns on through INV3's NMOS and M4 in
series. When A falls, M3 pulls N2 high at once and M1 turns off first, while N3
follows N4 up through INV3's PMOS and M5 and turns M2 on later.

The dead time of the output's rise runs from N3 falling through VTN to N2
falling through VDD - VTP, and that of its fall from N2 rising through VDD - VTP
to N3 rising through VTN. VTN and VTP are the constant-current thresholds
(100 nA x W/L) of M2 and M1, and ``tehvrow/dead_time.py`` makes the measurement
on the paper's bench (100 MHz, 0.5 ns input edges, 1 pF on Y).

Sizing inequalities
-------------------

Section IV of the paper sizes the cell by two inequalities, in its symbols::

   (r3n + r4) c2 - r6 c3 > dt_LH    (3)
   (r3p + r5) c3 - r3 c2 > dt_HL    (4)

r3n and r3p are INV3's NMOS and PMOS, and r3, r4, r5 and r6 are M3, M4, M5 and
M6. Each r is an on-resistance, 1/(beta (Vgs - Vt)), and c2 and c3 are the
capacitances of N2 and N3. The left side of (3) is the time constant of the slow
path on N2 less that of the fast path on N3 at the output's rise, and (4) is the
same for the fall. The study ``tehvrow/studies/dual_path.py`` takes each left
side as the predicted gap. The inequalities size the cell and are never a pass
mark. Sign-off judges the simulated dead time.

Apart from the search under Choice of sizes, the figures on this page come from
``make dual-path-study`` on the netlist that sign-off extracts from the layout,
``build/extracted/tehvrow_buf_dp.spice``, with wire resistance
(``parasitics = "rc"``), in ``bash .ci/run`` on a fresh clone of commit e131496. The cell is 59.04 um wide and carries its own
ties, and its layout, ``layout.py``, draws the finger counts of the table above.
The study runs at the three corners of ``signoff/tehvrow.toml`` and at the kit's
skewed sections, ``sf`` and ``fs``, at the supply and temperature of the fast
and of the slow corner.

On-resistance model
-------------------

Beta and Vt of each device kind are fitted at every corner on one unit finger
from ngspice operating points. The drain is held 20 mV from the source, and the
gate is stepped from 70 % to 100 % of VDD in 13 equal steps. PMOS figures are
magnitudes. The linear-region model, Id = beta (Vgs - Vt - Vds/2) Vds, makes
Id/Vds a straight line in Vgs. The line is fitted by least squares through the 7
even points (70, 75 ... 100 % of VDD), and the 6 points between them are held
out. The model must give the drain current at every held-out point within 2 %,
or the study stops and names the point and its miss.

.. list-table::
   :header-rows: 1

   * - corner
     - kind
     - beta (uA/V^2)
     - Vt (V)
     - worst held-out miss (%)
     - at Vgs (V)
   * - typ_3p30V_25C
     - NMOS
     - 109
     - -1.21
     - -0.88
     - 2.72
   * - typ_3p30V_25C
     - PMOS
     - 107
     - -0.795
     - -0.49
     - 2.72
   * - slow_3p00V_125C
     - NMOS
     - 97.3
     - -0.234
     - -0.79
     - 2.47
   * - slow_3p00V_125C
     - PMOS
     - 59.8
     - -1.51
     - -0.75
     - 2.47
   * - fast_3p60V_m40C
     - NMOS
     - 106
     - -2.91
     - -0.86
     - 2.97
   * - fast_3p60V_m40C
     - PMOS
     - 154
     - -0.659
     - -0.43
     - 2.97
   * - sf_3p60V_m40C
     - NMOS
     - 92.1
     - -3.17
     - -1.04
     - 2.97
   * - sf_3p60V_m40C
     - PMOS
     - 135
     - -0.825
     - -0.44
     - 2.97
   * - fs_3p60V_m40C
     - NMOS
     - 100
     - -3.04
     - -0.92
     - 2.97
   * - fs_3p60V_m40C
     - PMOS
     - 82.7
     - -1.98
     - -0.55
     - 2.97
   * - sf_3p00V_125C
     - NMOS
     - 98.6
     - -0.294
     - -0.76
     - 2.47
   * - sf_3p00V_125C
     - PMOS
     - 113
     - -0.315
     - -0.38
     - 2.47
   * - fs_3p00V_125C
     - NMOS
     - 103
     - -0.394
     - -0.69
     - 2.47
   * - fs_3p00V_125C
     - PMOS
     - 80.8
     - -0.805
     - -0.55
     - 2.47

Id/Vds of these thick-oxide devices bends over strongly in the upper part of the
gate range, so the fitted line is shallow and its intercept Vt lies below zero at
every corner. Vt is then a parameter of the on-resistance model and not the
threshold of the device, which the constant-current definition puts at 0.49 V to
0.62 V for M1 and M2 at the three corners and at 0.41 V to 0.72 V at the skewed
points (table of gaps below). The fit is kept to the upper 30 % of the range
because r is taken at full gate swing. In the run named above, the largest
miss of the model at a held-out point, over the seven corners and sections, was
1.04 %.

Resistance and capacitance
--------------------------

The r of a device is 1/(beta n (VDD - Vt)) for its n fingers, with the gate at
the full swing and n read from the netlist. On an extracted netlist the wire
resistance of each path is added to the r of its device. The wire of a path is
the resistance, through the resistor network of each net it crosses, from the
rail's port or the driving device's terminals on that net (all joined) to the
terminals of what it drives there (all joined).

.. list-table::
   :header-rows: 1

   * - r
     - wire of the path
   * - r3
     - VDD from its port to the sources of M3, and N2 from the drains of M3 to the gates of M1
   * - r4
     - N2 from the terminals of M4 to the gates of M1
   * - r6
     - VSS from its port to the sources of M6, and N3 from the drains of M6 to the gates of M2
   * - r5
     - N3 from the terminals of M5 to the gates of M2
   * - r3n
     - VSS from its port to the sources of INV3's NMOS, and N4 from its drains to the terminals of M4
   * - r3p
     - VDD from its port to the sources of INV3's PMOS, and N4 from its drains to the terminals of M5

Because the terminals of all fingers are joined, this is the least resistance of
the path, and how the current spreads over the fingers is left out.

c2 and c3 are measured in the same run as the dead times, over the third input
cycle from 22 ns to 32 ns. The study's copy of the netlist has a 0 V source in
series with each terminal that the node's drivers (M3 and M4 on N2, M6 and M5 on
N3) have on the node, one for every finger line of an extracted netlist. The
charge that these sources carry over the output's rise (22 ns to 27 ns) and over
its fall (27 ns to 32 ns), divided by the node's swing, is the capacitance of all
else on the node. That holds the gate of M1 or M2 with the swing of its drain,
the wire capacitors, and each capacitor between nets by the change of the
voltage across it. A capacitor to Y counts twice, and one between N2 and N3 not
at all, because both nodes fall together. Each window starts and ends in a
settled state, so the charge does not depend on the timing within it, and the
two edges must agree within 2 %.

The current at a driver's terminal leaves out the charge of the driver's own
junction and overlap on the node, which its channel must move as well. Copies of
the drivers, every finger line with its own parameters, are placed beside the
cell with gate and far terminal on the rail that holds them off and the node's
terminal on an ideal ramp of full swing in the same windows. The charge taken
from the ramp is the drivers' own part of c. The swing of the drivers' gates
during the transition is not counted. ``tests/test_dual_path.py`` checks the
measurement on a written netlist whose N2 carries 100 fF to VSS, 50 fF to VDD,
20 fF to Y and 30 fF to N3, and whose N3 carries 80 fF to ground. With and
without those capacitors, c2 differs by 190 fF and c3 by 80 fF, within 1 %.

.. list-table::
   :header-rows: 1

   * - corner
     - r3n (ohm)
     - r3p (ohm)
     - r3 (ohm)
     - r4 (ohm)
     - r5 (ohm)
     - r6 (ohm)
     - c2 (fF)
     - of which drivers' own (fF)
     - c3 (fF)
     - of which drivers' own (fF)
   * - typ_3p30V_25C
     - 260
     - 289
     - 123
     - 183
     - 602
     - 215
     - 118
     - 11.5
     - 63.6
     - 4.1
   * - slow_3p00V_125C
     - 404
     - 468
     - 195
     - 271
     - 960
     - 330
     - 115
     - 12.5
     - 61.5
     - 4.3
   * - fast_3p60V_m40C
     - 188
     - 194
     - 85
     - 138
     - 414
     - 157
     - 122
     - 10.8
     - 65.9
     - 3.9
   * - sf_3p60V_m40C
     - 207
     - 213
     - 93
     - 150
     - 452
     - 173
     - 120
     - 11.1
     - 63
     - 4.0
   * - fs_3p60V_m40C
     - 194
     - 275
     - 118
     - 142
     - 575
     - 162
     - 117
     - 11.4
     - 65
     - 4.0
   * - sf_3p00V_125C
     - 391
     - 338
     - 143
     - 264
     - 701
     - 320
     - 121
     - 11.8
     - 62.3
     - 4.2
   * - fs_3p00V_125C
     - 366
     - 411
     - 172
     - 248
     - 846
     - 299
     - 117
     - 12.1
     - 64.4
     - 4.2

The extracted wire on each path adds 6.7 ohm to r3n, 4.2 ohm to r3p, 9.2 ohm
to r3, 26.8 ohm to r4, 33.1 ohm to r5 and 12.3 ohm to r6, and the wiring
capacitors on N2 and N3 sum to 23.8 fF and 16.8 fF.

Predicted and simulated gaps
----------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - dt_LH by (3) (ps)
     - dead time, rise (ps)
     - dt_HL by (4) (ps)
     - dead time, fall (ps)
     - delay, rise (ps)
     - delay, fall (ps)
     - VTN (V)
     - VTP (V)
   * - typ_3p30V_25C
     - 38.7
     - 32.1
     - 42.1
     - 33.4
     - 818
     - 875
     - 0.531
     - 0.620
   * - slow_3p00V_125C
     - 57.6
     - 50.1
     - 65.4
     - 42.4
     - 1193
     - 1238
     - 0.524
     - 0.563
   * - fast_3p60V_m40C
     - 29.5
     - 21.8
     - 29.7
     - 33.1
     - 616
     - 681
     - 0.493
     - 0.616
   * - sf_3p60V_m40C
     - 32.1
     - 24
     - 30.7
     - 42.1
     - 681
     - 757
     - 0.604
     - 0.649
   * - fs_3p60V_m40C
     - 28.8
     - 32.5
     - 41.5
     - 32.7
     - 691
     - 755
     - 0.530
     - 0.716
   * - sf_3p00V_125C
     - 59
     - 34.5
     - 47.6
     - 37.7
     - 1067
     - 1114
     - 0.487
     - 0.465
   * - fs_3p00V_125C
     - 52.4
     - 41.7
     - 60.9
     - 30
     - 1082
     - 1115
     - 0.411
     - 0.530

At the drawn sizes the simulated dead time of the output's rise is 0.58 to 1.13
times the left side of (3), and that of its fall 0.49 to 1.37 times the left
side of (4), over the three corners and the four skewed points. The left sides are differences of
time constants. A dead time lies between two threshold crossings instead, where
the fast node covers most of its swing before its output device turns off and
the slow node only about a fifth of it before the other one turns on. The dead
time also holds the switching time of INV3 and the slope of N1, which neither
inequality contains.

Choice of sizes
---------------

The drawn sizes come from ``make dp-search``, which runs ``python -m
tehvrow.studies.dp_search`` outside ``make check``. The search varies INV2 (odd,
3 to 7 fingers), INV3 (1 to 10), M3 (4 to 30), M6 (3 to 24), M4 (2 to 20) and M5
(1 to 12), with INV1 at one unit and the output stage at 27 fingers, so that the
cell's input and drive match the tapered buffer's. It scores the drawn point,
160 random points drawn from seed 1, and steps of one and two fingers in each
size of the two best points. Each point is scored at every corner on the
gate-poly bench's netlist of the drawn cell, with the finger count of each
driver group changed by dropping fingers or copying the last one, so the output
stage, its bars and feeds and the wiring stay as drawn. A point is feasible when
the worst-pair dead time of both edges, with the gate poly in, is at least
15 ps at every corner, which is the specification's 10 ps and a margin of 5 ps.
Of the margin, 1 ps covers the search's shorter deck (one input period, steps of
at most 4 ps), which at the drawn and the best point matched the full gate-poly
bench within 0.16 ps. The other 4 ps cover the layout, because a redraw moves
the bars and the wiring that the model keeps, and at the drawn point the bars
alone moved the dead times by up to 3.75 ps. The search takes the feasible point
with the least power-delay product at the typical corner.

``doc/reports/dp_search.txt`` is the report of the run that chose the drawn
sizes, on the layout of commit e6ae650 (INV2 3, INV3 5, M3 17, M6 12, M4 8 and
M5 2). It scored 203 points, of which 98 were feasible, in 261 CPU-minutes of
ngspice. Its best point, INV2 5, INV3 8, M3 20, M6 10, M4 13 and M5 4, is the
one drawn. On the model it gave a power-delay product of 1.404 pJ at the typical
corner against 1.507 pJ for the sizes before, and its least dead time was
15.5 ps, on the output's rise at the fast corner. All ten best points lie close
to it and all are bounded by the same edge. ``tests/test_dp_search.py`` holds
the drawn sizes to the best point of the committed report.

The study's sizing function, ``size()``, takes INV3, M4 and M5 and a target gap
and returns the least M6 that meets (3) and the least M3 that meets (4), with c2
and c3 held as measured. ``window()`` gives the targets for which a given count
is the least, here the drawn 12 fingers of M6 and 17 of M3. The last two columns
give the least counts for the 40 ps of the search.

.. list-table::
   :header-rows: 1

   * - corner
     - targets for M6 = 10 by (3) (ps)
     - targets for M3 = 20 by (4) (ps)
     - least M6 for 40 ps
     - least M3 for 40 ps
   * - typ_3p30V_25C
     - 37.3 to 38.7
     - 41.4 to 42.1
     - 12
     - 18
   * - slow_3p00V_125C
     - 55.4 to 57.6
     - 64.3 to 65.4
     - 6
     - 10
   * - fast_3p60V_m40C
     - 28.4 to 29.5
     - 29.2 to 29.7
     - none
     - none
   * - sf_3p60V_m40C
     - 31.0 to 32.1
     - 30.2 to 30.7
     - none
     - none
   * - fs_3p60V_m40C
     - 27.7 to 28.8
     - 40.9 to 41.5
     - none
     - none
   * - sf_3p00V_125C
     - 56.9 to 59.0
     - 46.7 to 47.6
     - 6
     - 14
   * - fs_3p00V_125C
     - 50.3 to 52.4
     - 59.9 to 60.9
     - 6
     - 10

No single target gives both drawn counts. At the fast corner, where the least
dead time lies, a target of 28.4 ps to 29.5 ps gives M6 = 10 and one of 29.2 ps
to 29.7 ps gives M3 = 20, so the drawn sizes stand where both inequalities ask
for about 29 ps. At the fast corner and at the fast skewed points, no count of
up to 200 fingers meets 40 ps. The search weighed power and delay, which the
inequalities leave out, and at the drawn sizes the simulated dead times at the
fast corner are 21.8 ps and 33.1 ps, against 29.5 ps and 29.7 ps predicted.
Sign-off's dead-time rows, run on the same extracted netlist, give the same
dead times at the three corners (``signoff/tehvrow.toml``, bench ``dead_time``).

Gate resistance
---------------

The kit's Magic extraction gives GatPoly no sheet resistance, so each gate bar
is a single node of the extracted netlist, and so of this study and of
sign-off's dead-time rows. The bars of N1, N2 and N3 are therefore fed at
several points, and the gate-poly bench puts the drawn bars back into the
extracted netlist as poly ladders. ``doc/gate_poly.rst`` describes both and
tables the dead times and delays with and without the poly, before and after the
feeds were redrawn. The rows ``dead_time_rise_poly`` and ``dead_time_fall_poly``
of ``signoff/tehvrow.toml`` hold the dead times with the poly in to 10 ps at
every corner.

Running the study
-----------------

``make dual-path-study`` runs ``python -m tehvrow.studies.dual_path`` on
``build/extracted/tehvrow_buf_dp.spice`` at every corner of
``signoff/tehvrow.toml`` and at the kit's skewed sections (``mos_sf`` and
``mos_fs``, slow NMOS with fast PMOS and the converse) at the supply and
temperature of the fast and of the slow corner. It writes ``report.txt`` and ``report.json`` to
``build/studies/dual_path/``, printing the report as well. ``--netlist`` names
another netlist, and ``--out`` another folder. Each corner takes one fit run and
one bench run, with one ngspice thread each, and the runs go in parallel. The
bench run is ``benches/dead_time.sp`` itself, the deck of sign-off's dead-time
rows, with the copies of the drivers and the charge measurement added, so
``tehvrow.dead_time`` reads the same tables from both.

A missing netlist, a netlist without N2 or N3, a line or device it cannot read,
a failed ngspice run, a fit that misses a held-out point by more than 2 %, and a
node whose two edges disagree all stop the study with an error.
