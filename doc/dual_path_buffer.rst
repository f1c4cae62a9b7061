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
     - 3 and 3
   * - INV3
     - NMOS and PMOS
     - N1
     - N4 and the rails
     - 5 and 5
   * - M3
     - PMOS
     - N1
     - N2 and VDD
     - 17
   * - M4
     - NMOS
     - N1
     - N2 and N4
     - 8
   * - M5
     - PMOS
     - N1
     - N3 and N4
     - 2
   * - M6
     - NMOS
     - N1
     - N3 and VSS
     - 12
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

Apart from the schematic search under Choice of sizes, the figures on this page
come from ``make dual-path-study`` on the netlist that sign-off extracts from the
layout, ``build/extracted/tehvrow_buf_dp.spice``, with wire resistance
(``parasitics = "rc"``), in ``bash .ci/run`` on a fresh clone of commit 050b970
under ``taskset -c 0,1``. The cell is 51.36 um wide and carries its own ties, and its layout, ``layout.py``, draws
the finger counts of the table above.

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
     - 2.48
   * - slow_3p00V_125C
     - PMOS
     - 59.8
     - -1.51
     - -0.75
     - 2.48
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

Id/Vds of these thick-oxide devices bends over strongly in the upper part of the
gate range, so the fitted line is shallow and its intercept Vt lies below zero at
every corner. Vt is then a parameter of the on-resistance model and not the
threshold of the device, which the constant-current definition puts at 0.49 V to
0.62 V for M1 and M2 (table of gaps below). The fit is kept to the upper 30 % of
the range because r is taken at full gate swing, where the model holds within
0.9 % at every held-out point.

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
     - 413
     - 460
     - 153
     - 290
     - 1185
     - 190
     - 110
     - 9.3
     - 57.8
     - 3.7
   * - slow_3p00V_125C
     - 643
     - 746
     - 237
     - 434
     - 1900
     - 285
     - 107
     - 10.0
     - 55.7
     - 3.9
   * - fast_3p60V_m40C
     - 297
     - 309
     - 108
     - 218
     - 808
     - 141
     - 114
     - 8.7
     - 60.2
     - 3.6

The extracted wire on each path adds 7.5 ohm to r3n, 4.3 ohm to r3p, 18.6 ohm
to r3, 36.9 ohm to r4, 46.6 ohm to r5 and 20.5 ohm to r6, and the wiring
capacitors on N2 and N3 sum to 17.3 fF and 10.6 fF. The same study on the
schematic netlist, run on commit 050b970 as ``python -m tehvrow.studies.dual_path
--netlist build/netlist/tehvrow_buf_dp.spice``, where every wire is zero and each
device is one instance of many fingers, gave c2 of 135 fF to 147 fF (of which
13.6 fF to 14.6 fF the drivers' own) and c3 of 48.2 fF to 52.9 fF (4.5 fF to
4.8 fF). The reason that the extracted c2 is lower, although it carries 17 fF
of wiring more, was not looked into.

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
     - 66.4
     - 93.5
     - 78.3
     - 70.8
     - 858
     - 948
     - 0.531
     - 0.620
   * - slow_3p00V_125C
     - 99.4
     - 139
     - 122
     - 91.0
     - 1266
     - 1344
     - 0.524
     - 0.563
   * - fast_3p60V_m40C
     - 50.3
     - 67.9
     - 54.9
     - 65.4
     - 637
     - 735
     - 0.493
     - 0.616

The simulated dead time of the output's rise is 1.35 to 1.41 times the left
side of (3) at every corner. The fall follows (4) less closely, from 0.74 times
at the slow corner to 1.19 times at the fast one. The left sides are differences of
time constants. A dead time lies between two threshold crossings instead, where
the fast node covers most of its swing before its output device turns off and
the slow node only about a fifth of it before the other one turns on. The dead
time also holds the switching time of INV3 and the slope of N1, which neither
inequality contains.

Choice of sizes
---------------

The drawn sizes came from a schematic search over INV2, INV3, M3, M6, M4 and M5
at the typical and fast corners, with the output stage fixed at 27 fingers and
INV1 at one unit, so that the cell's input matches the tapered buffer's. The
search scored 160 random points and then stepped each size of the two best by
one and two fingers, on the paper's bench. It took the least power-delay product
among the sizes whose two dead times are at least 40 ps at the fast corner. Its
best point, INV2 3, INV3 5, M3 15, M6 11, M4 7 and M5 2, gave a power-delay
product of 1.54 pJ at the typical corner, against 0.95 pJ for the tapered
buffer on the same bench. The falling dead time of that point was only 27 ps and
26 ps at the typical and slow corners, which the search did not bound, so M3 was raised
to 17 and M6 to 12, with M4 at 8, which gave 62 ps and 69 ps there and 95 ps and
65 ps at the fast corner on the schematic, for a power-delay product of 1.6 pJ.

The study's sizing function, ``size()``, takes INV3, M4 and M5 and a target gap
and returns the least M6 that meets (3) and the least M3 that meets (4), with c2
and c3 held as measured. ``window()`` gives the targets for which a given count
is the least, here the drawn 12 fingers of M6 and 17 of M3. The last two columns
give the least counts for the 40 ps of the search.

.. list-table::
   :header-rows: 1

   * - corner
     - targets for M6 = 12 by (3) (ps)
     - targets for M3 = 17 by (4) (ps)
     - least M6 for 40 ps
     - least M3 for 40 ps
   * - typ_3p30V_25C
     - 65.5 to 66.4
     - 77.4 to 78.3
     - 4
     - 5
   * - slow_3p00V_125C
     - 98.0 to 99.4
     - 120.7 to 122.2
     - 3
     - 4
   * - fast_3p60V_m40C
     - 49.7 to 50.3
     - 54.2 to 54.9
     - 5
     - 7

No single target gives both drawn counts. At the fast corner, where the search
set its bound, a target of 49.7 ps to 50.3 ps gives M6 = 12 and one of 54.2 ps
to 54.9 ps gives M3 = 17, so the drawn sizes stand where both inequalities ask
for about 50 ps to 55 ps. With 40 ps as the target, (3) asks for 5 fingers of
M6 and (4) for 7 of M3. The search weighed power and delay, which the
inequalities leave out, and at the drawn sizes the simulated dead times at the
fast corner are 67.9 ps and 65.4 ps, against 50.3 ps and 54.9 ps predicted.
Sign-off's dead-time rows, run on the same extracted netlist, give the same
dead times at every corner (``signoff/tehvrow.toml``, bench ``dead_time``).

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

The tables above come from the layout before the feeds were redrawn. On the
redrawn layout the same study, in ``bash .ci/run`` on a fresh clone of commit e6ae650, gave:

.. list-table::
   :header-rows: 1

   * - corner
     - c2 (fF)
     - c3 (fF)
     - (3) (ps)
     - dead time, rise (ps)
     - (4) (ps)
     - dead time, fall (ps)
     - delay, rise (ps)
     - delay, fall (ps)
   * - typ_3p30V_25C
     - 114.3
     - 63.1
     - 68.0
     - 90.7
     - 86.8
     - 73.4
     - 876
     - 978
   * - slow_3p00V_125C
     - 111.2
     - 61.0
     - 102.1
     - 134.4
     - 135.6
     - 92.1
     - 1294
     - 1390
   * - fast_3p60V_m40C
     - 118.4
     - 65.5
     - 51.4
     - 66.0
     - 60.8
     - 68.9
     - 649
     - 757

The extracted wire adds 7.5 ohm to r3n, 4.3 ohm to r3p, 9.7 ohm to r3, 28.7 ohm
to r4, 38.5 ohm to r5 and 11.7 ohm to r6, and the wiring capacitors on N2 and N3
sum to 22.2 fF and 16.5 fF, 4.9 fF and 5.9 fF more than before. The fits of
beta and Vt are those of the table above, since they do not depend on the
layout. Against the tables above, the falling dead time is 1.1 ps to 3.5 ps
longer, the rising one 1.9 ps to 4.6 ps shorter, and the delays 12 ps to 46 ps
longer, the fall most. The added wire is 9 % of c3 against 4 % of c2, and N3
drives the output's fall.

Running the study
-----------------

``make dual-path-study`` runs ``python -m tehvrow.studies.dual_path`` on
``build/extracted/tehvrow_buf_dp.spice`` at every corner of
``signoff/tehvrow.toml`` and writes ``report.txt`` and ``report.json`` to
``build/studies/dual_path/``, printing the report as well. ``--netlist`` names
another netlist, and ``--out`` another folder. Each corner takes one fit run and
one bench run, with one ngspice thread each, and the runs go in parallel. The
bench run is ``benches/dead_time.sp`` itself, the deck of sign-off's dead-time
rows, with the copies of the drivers and the charge measurement added, so
``tehvrow.dead_time`` reads the same tables from both.

A missing netlist, a netlist without N2 or N3, a line or device it cannot read,
a failed ngspice run, a fit that misses a held-out point by more than 2 %, and a
node whose two edges disagree all stop the study with an error.
