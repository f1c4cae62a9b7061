Feedback buffer
===============

``tehvrow_buf_fb`` is a non-inverting buffer whose output PMOS M1 and output
NMOS M2 are never on together. It is the buffer with a feedback loop that
section II of the paper "A New CMOS Buffer for Low Power with Self-Controlled
Dual Driving Path" sets beside its own (its Fig. 5). A NAND2 drives N2, the gate
of M1, and a NOR2 drives N3, the gate of M2. One input of each gate is N1, the
buffered input. The other is fed back from the opposite output gate through a
small inverter, so neither output device turns on until the other is off.

Circuit
-------

One finger is 0.73 um of NMOS (``sg13_hv_nmos``) or 2.19 um of PMOS
(``sg13_hv_pmos``), with l = 0.45 um. The output stage has 27 fingers on each
side, as in ``tehvrow_buf_tp`` and ``tehvrow_buf_dp``. The finger counts are
those of the schematic, ``cells/tehvrow_buf_fb/tehvrow_buf_fb.sch``.

.. list-table::
   :header-rows: 1

   * - device
     - kind
     - gate
     - between
     - fingers
   * - MINV1N, MINV1P
     - NMOS and PMOS
     - A
     - n0 and the rails
     - 1 and 1
   * - MINV2N, MINV2P
     - NMOS and PMOS
     - n0
     - N1 and the rails
     - 3 and 3
   * - MNANDP1
     - PMOS
     - N1
     - N2 and VDD
     - 7
   * - MNANDP3
     - PMOS
     - F3
     - N2 and VDD
     - 1
   * - MNANDN3
     - NMOS
     - F3
     - N2 and n4
     - 4
   * - MNANDN1
     - NMOS
     - N1
     - n4 and VSS
     - 4
   * - MNORN1
     - NMOS
     - N1
     - N3 and VSS
     - 6
   * - MNORN2
     - NMOS
     - F2
     - N3 and VSS
     - 1
   * - MNORP2
     - PMOS
     - F2
     - N3 and n5
     - 3
   * - MNORP1
     - PMOS
     - N1
     - n5 and VDD
     - 3
   * - MFB2N, MFB2P (FB2)
     - NMOS and PMOS
     - N2
     - F2 and the rails
     - 1 and 1
   * - MFB3N, MFB3P (FB3)
     - NMOS and PMOS
     - N3
     - F3 and the rails
     - 1 and 1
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

When A rises, N1 rises and MNORN1 pulls N3 low at once, so M2 turns off first.
FB3 then raises F3, and N2 falls through MNANDN3 and MNANDN1 in series, so M1
turns on. When A falls, MNANDP1 pulls N2 high at once and M1 turns off, FB2
lowers F2, and N3 rises through MNORP1 and MNORP2, so M2 turns on. MNANDP1 and
MNORN1 carry the fast turn-off edges and are the large devices of each gate.
MNANDP3 and MNORN2 only hold their node while N1 sits at the other level. F3 and
F2 arrive last at their stacks and are placed next to the output node, N2 or N3.

The dead times are measured as for the dual-path buffer (see "Dual-path buffer
sizing"), by ``tehvrow/dead_time.py`` on N2 and N3. ``benches/dead_time_fb.sp``
is ``benches/dead_time.sp`` with ``tehvrow_buf_fb`` in place and writes F2 and
F3 as well. The sign-off rows ``dead_time_rise_fb`` and ``dead_time_fall_fb``
require both dead times to be at least 10 ps at every corner, on the netlist
that sign-off extracts from the layout with wire resistance.

Layout
------

``cells/tehvrow_buf_fb/layout.py`` draws the cell from a table of finger counts,
``FINGERS``, at the top of the script, so that other sizes redraw it. The
searched sizes give 95 sites, 45.60 by 5.04 um (229.8 um2), against 174.2 um2
for ``tehvrow_buf_tp`` and 297.6 um2 for ``tehvrow_buf_dp``. Left to right, a tie
column is followed by INV1 and INV2, a core that holds the NOR2, the NAND2 and
FB2, then FB3, a second tie column with the near feeds of the output gate bars,
M1 over M2, and a last tie column with their far feeds. FB2's PMOS shares the
NAND's last VDD column. The input strip and the output stage follow
``tehvrow_buf_dp``, and both cells draw the input strip and the three Metal1
levels of the gap with one helper, ``Gap`` of ``tehvrow.layout``.

The cell is wider than the gap between tap columns (34.56 um), so it carries
substrate and NWell ties at 0.42 to 0.90 um, 21.09 to 21.57 um and 44.70 to
45.18 um from its left edge, and no Activ lies more than about 12 um from a tie.
In a row it stands in for the tap columns it covers. It is extracted with wire
resistance (``parasitics = "rc"`` in ``signoff/tehvrow.toml``).

Every wide gate is fed at several points with short poly and two contacts at
each point, because the kit's extraction gives gate poly no resistance.

.. list-table::
   :header-rows: 1

   * - gate bar
     - fingers
     - feed points
   * - N1 (INV2's output, to the NAND and the NOR)
     - 22
     - 4, spread over the bar
   * - N2 (M1)
     - 27
     - 2, one at each end of the bar
   * - N3 (M2)
     - 27
     - 2, one at each end of the bar
   * - F2, F3
     - 4 and 5
     - 1 each

N2 and N3 are labelled on Metal1 in the top cell, so that the benches probe
``v(xdut.n2)`` and ``v(xdut.n3)``, and N1, F2 and F3 are labelled as well. In
the NAND, MNANDN3 (on F3) sits at N2 and MNANDN1 at VSS, and in the NOR MNORP2
(on F2) sits at N3 and MNORP1 at VDD, as in the schematic, because netgen does
not swap series devices. ``straps.toml`` is that of ``tehvrow_buf_dp``, whose
output stage is the same, and the drive bench's rows for the cell are in its
datasheet. ``tests/test_buf_fb.py`` checks the labels, the feeds of each wide
bar and the reach of the ties from the drawn GDS.

The gate-poly bench (see "Gate feeds and gate poly") does not run on this cell.
The gate of FB2 is a poly piece of its own that joins N2 in metal, and the bench
needs the gate of each node to be one poly net, so it refuses the cell. The
sizing margin's 4 ps for the gate poly is therefore not checked on this layout.

Sizing search
-------------

``make fb-search`` runs ``tehvrow/studies/fb_search.py``. It looks for the least
power-delay product at the typical corner with both dead times at least 27 ps
(10 ps and a margin of 17 ps) at all three corners of ``signoff/tehvrow.toml``.
The search draws the first sizes and 100 random points with seed 1, then steps
each size of the two best feasible points by one and two fingers. The output
stage, INV1 and the NMOS of FB2 and PMOS of FB3 stay at their counts.

.. list-table::
   :header-rows: 1

   * - size
     - devices
     - fingers searched
     - first set
   * - INV2
     - MINV2N and MINV2P alike
     - 1 to 8
     - 3
   * - MNANDP1
     - NAND2 PMOS on N1
     - 3 to 20
     - 9
   * - MNANDP3
     - NAND2 PMOS on F3
     - 1 to 2
     - 1
   * - MNANDN1, MNANDN3
     - NAND2 NMOS stack
     - 1 to 12 each
     - 4 and 4
   * - MNORN1
     - NOR2 NMOS on N1
     - 2 to 14
     - 6
   * - MNORN2
     - NOR2 NMOS on F2
     - 1 to 2
     - 1
   * - MNORP1, MNORP2
     - NOR2 PMOS stack
     - 1 to 10 each
     - 3 and 3
   * - MFB2P
     - PMOS of FB2 on one NMOS finger, a higher threshold
     - 1 to 3
     - 1
   * - MFB3N
     - NMOS of FB3 on one PMOS finger, a lower threshold
     - 1 to 3
     - 1

Each point is scored on a subcircuit that the study writes from its sizes, with
the kit's models and ``pre_layout=0`` on every device. A capacitor from each
inner net to VSS stands for its wiring. It is 0.356 fF for each finger terminal
(drain, gate or source of one finger) on the net, the mean of the wiring on the
inner nets of the extracted ``tehvrow_buf_dp``. The kit's own pre-layout
estimate is turned off because the wiring estimate stands for the layout, and
with both in, the schematic of ``tehvrow_buf_dp`` ran up to 230 ps slower than
its extracted netlist.

The points run on the deck of ``tehvrow/paper_bench.py`` (100 MHz, 0.5 ns input
edges, 1 pF), shortened to one input period from the DC state. The short deck
runs on 2 ns past that period, to the start of the second rising edge, so that
a falling output is sought over the same span as on the full deck. The initial
and the best point also run the full deck of three periods, and the study stops
unless the short deck comes within 1 ps of it on the dead times, 2 ps on the
delays and 0.2 % on the power. The delays are allowed more because the stack
nodes n4 and n5 start from their DC state in the short deck.

Margin
------

The margin of 17 ps is the sum of three allowances.

.. list-table::
   :header-rows: 1

   * - allowance
     - ps
     - what it covers and how it is held
   * - wiring and layout
     - 12
     - The study runs the schematic of ``tehvrow_buf_dp`` with the same estimate
       against its extracted netlist and stops if a dead time lies further apart.
       It lay 11.08 ps apart at most (falling, slow corner).
   * - gate poly
     - 4
     - The drawn gate bars of the 27-finger output devices moved the dead times
       of ``tehvrow_buf_dp`` by at most 3.75 ps (see "Gate feeds and gate poly").
   * - search deck
     - 1
     - The short deck against the full deck, checked as above.

The estimate is checked on the dual-path buffer, not on this cell. The feedback
nets F2 and F3 run from one output gate to the other gate's stack, and their
wires may be longer than the mean of the estimate. The layout's extraction will
show how far the schematic figures hold.

Results
-------

The search ran as ``python -m tehvrow.studies.fb_search --seed 1 --count 100
--workers 3`` on commit 5afee2d, and ``doc/reports/fb_search.txt`` is its
report. It scored 169 points at three corners, 168 of them feasible, in 17.9
minutes on 3 workers (38.2 CPU-minutes of ngspice). The best point differs from
the first sizes only in MNANDP1, 7 fingers instead of 9. It was reached by a
step of two fingers, and fewer fingers of MNANDP1 were not tried.

The best point on the full deck of the study, beside the extracted netlists of
the two drawn buffers on the same deck:

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - dead time rise (ps)
     - dead time fall (ps)
     - delay rise (ps)
     - delay fall (ps)
     - power (mW)
     - PDP (pJ)
   * - typ_3p30V_25C
     - ``tehvrow_buf_fb``
     - 91.6
     - 82.5
     - 853.2
     - 892.1
     - 1.4847
     - 1.296
   * - typ_3p30V_25C
     - ``tehvrow_buf_dp``
     - 32.8
     - 32.8
     - 818.4
     - 874.9
     - 1.7171
     - 1.454
   * - typ_3p30V_25C
     - ``tehvrow_buf_tp``
     - -122.4
     - -122.4
     - 587.7
     - 621.3
     - 1.4684
     - 0.888
   * - slow_3p00V_125C
     - ``tehvrow_buf_fb``
     - 150.3
     - 133.6
     - 1259.7
     - 1299.2
     - 1.2135
     - 1.553
   * - slow_3p00V_125C
     - ``tehvrow_buf_dp``
     - 50.7
     - 41.8
     - 1193.2
     - 1237.9
     - 1.3928
     - 1.693
   * - slow_3p00V_125C
     - ``tehvrow_buf_tp``
     - -171.0
     - -177.1
     - 846.8
     - 875.2
     - 1.1983
     - 1.032
   * - fast_3p60V_m40C
     - ``tehvrow_buf_fb``
     - 56.5
     - 53.0
     - 632.3
     - 669.1
     - 1.7963
     - 1.169
   * - fast_3p60V_m40C
     - ``tehvrow_buf_dp``
     - 22.5
     - 32.4
     - 615.8
     - 681.0
     - 2.1040
     - 1.364
   * - fast_3p60V_m40C
     - ``tehvrow_buf_tp``
     - -103.0
     - -96.7
     - 444.4
     - 481.7
     - 1.7837
     - 0.826

The feedback buffer's figures are those of a schematic with estimated wiring,
while the other two are extracted. On the same model, the schematic of
``tehvrow_buf_dp`` came out 28 ps to 42 ps faster than its extracted netlist,
because the model has no wire resistance. No point carries overlap charge. The
least dead time is 53.0 ps (falling, fast corner), about twice the bound, so
the bound does not limit the sizes. In the report, larger drivers cost more
power than they save in delay, and the skewed feedback inverters that were tried
lengthened the delay, so the search settles close to the first sizes.

``signoff sim signoff/tehvrow.toml dead_time_fb --schematic`` on commit
180511a runs the schematic netlist with the kit's pre-layout estimate and no
wiring, and prints both figures at each corner:

.. list-table::
   :header-rows: 1

   * - corner
     - dead time rise (ps)
     - dead time fall (ps)
     - delay rise (ps)
     - delay fall (ps)
   * - typ_3p30V_25C
     - 107.8
     - 83.9
     - 942.4
     - 953.0
   * - slow_3p00V_125C
     - 174.6
     - 135.0
     - 1387.3
     - 1378.5
   * - fast_3p60V_m40C
     - 68.3
     - 54.1
     - 701.2
     - 720.5

Extracted cell
--------------

``signoff run -v signoff/tehvrow.toml`` on commit 29cf00b ran the dead-time bench
``dead_time_fb`` and the paper bench ``paper_bench_fb`` on the netlist extracted
from the layout with wire resistance. Both rows hold at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - dead time rise (ps)
     - dead time fall (ps)
     - delay rise (ps)
     - delay fall (ps)
     - power (mW)
     - PDP (pJ)
   * - typ_3p30V_25C
     - 99.9
     - 99.6
     - 904
     - 950
     - 1.523
     - 1.412
   * - slow_3p00V_125C
     - 161.7
     - 158.7
     - 1328
     - 1383
     - 1.245
     - 1.688
   * - fast_3p60V_m40C
     - 62.2
     - 64.8
     - 673
     - 714
     - 1.842
     - 1.277

The extracted dead times are longer than the search's model gave (91.6 and
82.5 ps at the typical corner), and the delays 51 and 58 ps longer, so the
wiring estimate of the search was low for this cell, in the safe direction for
the dead times. The least dead time, 62.2 ps at the fast corner, is six times
the bound. The overlap charge is zero at every corner.

Planted fault
-------------

``tests/faults/fb_turn_on_early.patch`` shrinks the two turn-off devices,
MNANDP1 from 7 fingers to 2 and MNORN1 from 6 to 2, and skews both feedback
inverters to flip early, MFB3P and MFB2N from 1 finger to 4, in the schematic
and the layout alike. N2 and N3 then leave their rails slowly while the
feedback already lets the other gate move, so each output device turns on
before the other is off. The sign-off faults ``fb_turn_on_early_rise`` and
``fb_turn_on_early_fall`` plant it and rerun one row each. In the run on commit
29cf00b the rising dead time fell to between -60.3 and -39.5 ps and the falling
one to between -141.3 and -108.7 ps over the three corners, so both rows
failed and both faults were caught. Shrinking the turn-off devices alone to one
finger each was tried first on the schematic with ``signoff sim --schematic``:
it drove the falling dead time negative at every corner, but the rising one
stayed at +25.7 ps at the slow corner, and the layout script refuses an N1 bar
of so few fingers, so the feedback inverters were skewed as well.
