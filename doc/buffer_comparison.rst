Buffer comparison
=================

The paper bench compares ``tehvrow_buf_tp``, ``tehvrow_buf_dp`` and the kit's
``sg13g2_buf_16`` on the bench of the paper "A New CMOS Buffer for Low Power
with Self-Controlled Dual Driving Path", as its table 1 compares its buffers.
The feedback buffer of that comparison, ``tehvrow_buf_fb``, runs on the same
bench (see "Feedback buffer"). The stimulus is that of
``benches/dead_time.sp``: a 100 MHz input with 0.5 ns edges, and 1 pF on the
output. The tehvrow buffers run on the netlists that sign-off extracts from
their layouts, and the kit's buffer on its schematic netlist.
``tehvrow/paper_bench.py`` is a sign-off command bench and prints its figures as
``name = number``.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - definition
   * - ``power_mw``
     - mW
     - supply power averaged over the third input cycle, 20 ns to 30 ns
   * - ``delay_rise_ns``, ``delay_fall_ns``
     - ns
     - 50 % delay from A to the output in that cycle, output rising and falling
   * - ``pdp_pj``
     - pJ
     - power times the mean of the two delays
   * - ``overlap_fc``
     - fC
     - integral over that cycle of the smaller of the output fingers' summed
       terminal currents while both output gates are past their thresholds; an
       upper bound on the charge through both output channels at once, not that
       charge

The kit's cell rides on the run of ``tehvrow_buf_tp``, and its figures carry the
prefix ``kit_`` (``kit_power_mw`` and so on).

Overlap charge
--------------

The overlap charge is the integral of the smaller of the two summed terminal
currents of the output fingers, taken only while the PMOS output gate is below
VDD less VTP and the NMOS output gate is above VTN at once. VTN and VTP are the
constant-current thresholds (100 nA times W/L) of copies of one output finger of
each type, found by a DC sweep in the same deck, as the dead-time and gate-poly
benches find them. Outside that window no current is counted.

A finger's terminal current is its channel current plus the displacement current
into its drain junction and its gate-drain overlap. That displacement current
charges the output's own capacitance as the output swings, and it flows whether
or not the other device conducts. Inside the window the figure counts it, so the
overlap charge is an upper bound on the charge through both output channels at
once, not that charge. The bench does not read the channel currents. Where the
window is empty, as the dead times of ``tehvrow_buf_dp`` and ``tehvrow_buf_fb``
keep it, the bound and the charge are both zero.

The bench writes a copy of the netlist with a 0 V source in series with the
output terminal of every output finger. The currents of the sources are summed
by type and taken in the direction from VDD to VSS. Where either sum runs
against that direction, the smaller current counts as zero. The output devices
of a tehvrow buffer are the device lines with a drain or source on Y (27 of each
type, one line a finger), and those of ``sg13g2_buf_16`` are the two devices
whose drain is X, each of 16 fingers.

The gates are read at the node on which the output fingers have their gates:
the stage-4 gate net of ``tehvrow_buf_tp``, the pieces of N2 and N3 under the
output fingers of ``tehvrow_buf_dp``, and the one gate net of the output stage of
``sg13g2_buf_16``.

The extraction of ``tehvrow_buf_dp`` with wire resistance cuts N2 and N3 into
pieces. All 27 fingers of M1 have their gates on one piece of the N2 bar, and
all 27 of M2 on one piece of the N3 bar, since the kit's extraction gives gate
poly no resistance. The bench reads those pieces because they carry the voltage
on the fingers' gates. The pieces that carry the labels N2 and N3 lie behind the
metal of the feeds. Output fingers of one type whose gates sit on more than one
node stop the bench, and ``paper_bench.txt`` in the run folder names the nodes
read, the thresholds and the ngspice time of each run.

The kit's buffer
----------------

``sg13g2_buf_16`` is taken from
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice``.
That netlist is at the schematic level, and no extraction of the kit cell is at
hand here, so its figures carry no wiring capacitance or resistance, while those
of the tehvrow buffers do. Its thin-oxide devices can't take 3.3 V, so it runs
on the kit's 1.2 V models at its own 1.2 V at every corner, while the tehvrow
buffers take the corner's supply. Its deck includes the corner's header with
1.2 V in place of the tehvrow supply.

.. list-table::
   :header-rows: 1

   * - corner
     - tehvrow buffers (V)
     - ``sg13g2_buf_16`` (V)
   * - typ_3p30V_25C
     - 3.30
     - 1.20
   * - slow_3p00V_125C
     - 3.00
     - 1.20
   * - fast_3p60V_m40C
     - 3.60
     - 1.20

Sign-off
--------

``signoff/tehvrow.toml`` runs the bench at every corner as the command benches
``paper_bench_tp``, which also runs ``sg13g2_buf_16``, and ``paper_bench_dp``.
Every printed figure has a stretch row, ``paper_bench_FIGURE_tp``, ``_dp`` and
``_kit``, which is reported and gates nothing. The bounds state only what a
figure must be to make sense. Power, delays and power-delay product are at least
zero, and so is every overlap charge. The overlap charge of ``tehvrow_buf_dp``
is also at most zero, because its dead times keep M1 and M2 from conducting
together.

``signoff sim signoff/tehvrow.toml paper_bench_tp --corner typ_3p30V_25C`` runs
one bench at one corner. Outside sign-off, ``python -m tehvrow.paper_bench --cell CELL
--corner CORNER --folder DIR`` runs a cell on ``build/extracted/CELL.spice``,
and ``--kit-cell sg13g2_buf_16`` adds the kit's buffer. ``--kit-vdd`` sets
another supply for it. A netlist without the output, without an output device of
either type, or without the kit cell stops the bench before any simulation, and
a failed run prints no figure.

Checks
------

``tests/test_paper_bench.py`` drives a written output stage, one finger of each
type behind a resistor on the output (1 Mohm for the PMOS, 2 Mohm for the NMOS),
with the output held at VDD/2 and the gates on written waves. Where the gates
let both devices conduct for 4 ns, the smaller current is the NMOS's
0.825 uA, so the overlap charge is 3.3 fC. The bench reads it within 1 %, and
zero where the gate waves do not overlap, although each device then conducts in
its turn. The output of that stage does not move, so its terminal currents carry
no displacement current, and the test does not show how much of a switching
output's terminal current is displacement current.

The power of ``tehvrow_buf_tp`` at the typical corner is checked against C V^2 f
with the capacitance taken from the extracted netlist and the devices. The load
is 1 pF. The extracted capacitors add 68.9 fF, each weighted by the square of
the change of the voltage across it, so a capacitor between two nets that swing
apart counts four times. The gates add 250.7 fF, the oxide capacitance of the
kit's thick-oxide models (from their oxide thickness) times W times L of every
device but those of the input stage, whose gates the input source charges. At
3.3 V and 100 MHz that gives 1.437 mW against the bench's 1.468 mW, and a
power-delay product of 0.869 pJ against 0.888 pJ. The junctions and the overlap
charge are left out of the hand figure, which is why the bench reads 2.2 %
above it. The test allows 10 %, which an error of a factor of 2 in either figure
would break.

The current probes leave the circuit as it was. On commit b2bf0ba at the typical
corner, the gate-poly bench on the same netlist of ``tehvrow_buf_tp``, whose
deck has no probes, gave the same power, 1.46835 mW, and delays within 1 fs.

Figures
-------

The figures of ``tehvrow_buf_tp``, ``tehvrow_buf_dp`` and ``sg13g2_buf_16`` come
from sign-off's paper benches of ``signoff/tehvrow_first.toml`` in ``bash .ci/run``
on a fresh clone of commit 6199f4b. Those of ``tehvrow_buf_fb`` come from its
bench ``paper_bench_fb`` in ``signoff run -v signoff/tehvrow.toml`` on commit
29cf00b, in which the other two tehvrow buffers gave the same figures to four
digits.

At typ_3p30V_25C:

.. list-table::
   :header-rows: 1

   * - figure
     - ``tehvrow_buf_tp``
     - ``tehvrow_buf_dp``
     - ``tehvrow_buf_fb``
     - ``sg13g2_buf_16`` at 1.2 V
   * - power (mW)
     - 1.468
     - 1.717
     - 1.523
     - 0.157
   * - delay, rise (ps)
     - 588
     - 818
     - 904
     - 313
   * - delay, fall (ps)
     - 621
     - 875
     - 950
     - 291
   * - power-delay product (pJ)
     - 0.888
     - 1.454
     - 1.412
     - 0.047
   * - overlap charge (fC)
     - 114.8
     - 0.0
     - 0.0
     - 5.8

At slow_3p00V_125C:

.. list-table::
   :header-rows: 1

   * - figure
     - ``tehvrow_buf_tp``
     - ``tehvrow_buf_dp``
     - ``tehvrow_buf_fb``
     - ``sg13g2_buf_16`` at 1.2 V
   * - power (mW)
     - 1.198
     - 1.393
     - 1.245
     - 0.157
   * - delay, rise (ps)
     - 847
     - 1193
     - 1328
     - 376
   * - delay, fall (ps)
     - 875
     - 1238
     - 1383
     - 358
   * - power-delay product (pJ)
     - 1.032
     - 1.693
     - 1.688
     - 0.058
   * - overlap charge (fC)
     - 89.1
     - 0.0
     - 0.0
     - 5.8

At fast_3p60V_m40C:

.. list-table::
   :header-rows: 1

   * - figure
     - ``tehvrow_buf_tp``
     - ``tehvrow_buf_dp``
     - ``tehvrow_buf_fb``
     - ``sg13g2_buf_16`` at 1.2 V
   * - power (mW)
     - 1.784
     - 2.104
     - 1.842
     - 0.158
   * - delay, rise (ps)
     - 444
     - 616
     - 673
     - 256
   * - delay, fall (ps)
     - 482
     - 681
     - 714
     - 240
   * - power-delay product (pJ)
     - 0.826
     - 1.364
     - 1.277
     - 0.039
   * - overlap charge (fC)
     - 159.0
     - 0.0
     - 0.0
     - 7.0

The overlap charge of ``tehvrow_buf_tp`` at the typical corner, 114.8 fC, is
2.6 % of the charge it draws from the supply in a cycle (4.45 pC). It is an
upper bound on the charge through both of its output channels at once, which is
not measured here. The dead times of the dual-path buffer leave no time in which
both of its output devices conduct, but it draws 17 % more power and takes 1.40
times the mean delay, so its power-delay product is 1.64 times that of the
tapered buffer at the typical and at the slow corner, and 1.65 times at the fast
corner. The kit's ``sg13g2_buf_16`` at 1.2 V is not a 3.3 V buffer and is not
compared with the others on these figures.

The feedback buffer's dead times also leave no such time. It draws 3.7 % more
power than the tapered buffer at the typical corner and takes 1.54 times its
mean delay, so its power-delay product is 1.59 times the tapered buffer's at the
typical corner, 1.64 times at the slow corner and 1.55 times at the fast corner.
That is 3 % below the dual-path buffer's at the typical corner, and 0.3 % and
6 % below it at the slow and fast corners. The paper reports its own comparison
for a 0.6 um process, which is context only and is not compared here.

Sweep over load and input edge
------------------------------

The buffer sweep runs the paper bench at every combination of five loads
(0.25, 0.5, 1, 2 and 4 pF) and five input edges (0.1, 0.5, 1, 2 and 5 ns) at
typ_3p30V_25C. ``tehvrow_buf_tp``, ``tehvrow_buf_dp`` and ``tehvrow_buf_fb`` run
on their extracted netlists, and ``sg13g2_buf_16`` runs at 1.2 V on the kit's netlist, as above.
The cells are listed in one tuple, ``CELLS`` in
``tehvrow/studies/buffer_sweep.py``. A cell listed there without an extracted
netlist stops the sweep before any simulation. ``make buffer-sweep`` runs the
sweep outside ``make check``, three ngspice runs at a time, and writes the table
``buffer_sweep.txt`` and the two figures below to ``build/studies/buffer_sweep``.

Every figure is taken as on the paper bench. Each output crossing is sought from
the start of its input edge to the start of the next, so a delay must fit in a
half period. The period is 10 ns. At 5 ns edges the input is a triangle that
touches each rail for an instant only. ngspice takes a pulse width of zero as
none given, so such an input is given a plateau of 1 fs.

A point has settled when, in the half period that starts with each input edge,
the output comes within 10 % of VDD of the far rail. Where any cell misses at a
point, every cell runs that point again at 20 ns, and then at 40 ns, so the
buffers are always compared at one period. A point that misses at 40 ns stops the
sweep. A longer period draws less power for the same energy per cycle, so the
figures of a lengthened point can be compared between the buffers but not with
its neighbours. The plots mark such points with an open circle.

The sweep's table is read by ``read_results`` in the same module and by nothing
else. The reader fails on a missing or repeated point, on a garbled line and on
a point whose output did not settle. ``tests/test_buffer_sweep.py`` also runs the
sweep's point of ``tehvrow_buf_tp`` at 1 pF and 0.5 ns and compares each figure
with that of sign-off's ``paper_bench_tp`` at typ_3p30V_25C, or with one direct
run of the paper bench where sign-off has not run, within 1 %. An error of a
factor of 2 would break that, and so would rise and fall swapped, because the
two delays differ by 5.7 %.

The figures below come from ``make buffer-sweep WORKERS=8`` on commit 0396294,
whose report is ``doc/reports/buffer_sweep.txt``. It made 104 runs on eight
workers in 732 s of wall time and 5078 s of CPU time. An earlier run on commit
29cf00b, on four workers beside a sign-off run, gave the same table. Its
figures of ``tehvrow_buf_tp`` at 1 pF and 0.5 ns (1.46835 mW, 0.587692 and
0.621257 ns, 0.887581 pJ and 114.799 fC) are those that the paper bench printed
for the same netlist on commit 7e89b25, before the sweep was added, to all six
digits.

Only the point at 4 pF and 5 ns needed a longer period. At 10 ns the outputs of
``tehvrow_buf_dp`` and ``tehvrow_buf_fb`` fell only to 0.457 V and 0.432 V
before the next input edge began, against the 0.33 V that settling needs, so all
four cells ran that point at 20 ns. Every other point settled at 10 ns.

.. figure:: figures/pdp_load.svg

   Power-delay product against load at 0.5 ns input edges.

.. figure:: figures/pdp_edge.svg

   Power-delay product against input edge at 1 pF.

The power-delay product in pJ at every point:

.. list-table::
   :header-rows: 1

   * - load (pF)
     - edge (ns)
     - period (ns)
     - ``tehvrow_buf_tp``
     - ``tehvrow_buf_dp``
     - ``tehvrow_buf_fb``
     - ``sg13g2_buf_16`` at 1.2 V
   * - 0.25
     - 0.1
     - 10
     - 0.269
     - 0.561
     - 0.477
     - 0.0054
   * - 0.25
     - 0.5
     - 10
     - 0.317
     - 0.628
     - 0.529
     - 0.00899
   * - 0.25
     - 1
     - 10
     - 0.363
     - 0.707
     - 0.579
     - 0.0118
   * - 0.25
     - 2
     - 10
     - 0.435
     - 0.831
     - 0.659
     - 0.0162
   * - 0.25
     - 5
     - 10
     - 0.601
     - 1.13
     - 0.844
     - 0.0269
   * - 0.5
     - 0.1
     - 10
     - 0.42
     - 0.798
     - 0.733
     - 0.0128
   * - 0.5
     - 0.5
     - 10
     - 0.487
     - 0.887
     - 0.804
     - 0.019
   * - 0.5
     - 1
     - 10
     - 0.55
     - 0.988
     - 0.873
     - 0.0239
   * - 0.5
     - 2
     - 10
     - 0.647
     - 1.15
     - 0.979
     - 0.0311
   * - 0.5
     - 5
     - 10
     - 0.862
     - 1.51
     - 1.22
     - 0.0476
   * - 1
     - 0.1
     - 10
     - 0.782
     - 1.32
     - 1.3
     - 0.0358
   * - 1
     - 0.5
     - 10
     - 0.888
     - 1.45
     - 1.41
     - 0.0475
   * - 1
     - 1
     - 10
     - 0.986
     - 1.6
     - 1.52
     - 0.0562
   * - 1
     - 2
     - 10
     - 1.13
     - 1.82
     - 1.67
     - 0.0688
   * - 1
     - 5
     - 10
     - 1.45
     - 2.32
     - 2.01
     - 0.0965
   * - 2
     - 0.1
     - 10
     - 1.75
     - 2.61
     - 2.68
     - 0.115
   * - 2
     - 0.5
     - 10
     - 1.93
     - 2.82
     - 2.86
     - 0.138
   * - 2
     - 1
     - 10
     - 2.1
     - 3.06
     - 3.04
     - 0.154
   * - 2
     - 2
     - 10
     - 2.35
     - 3.41
     - 3.3
     - 0.177
   * - 2
     - 5
     - 10
     - 2.86
     - 4.17
     - 3.83
     - 0.227
   * - 4
     - 0.1
     - 10
     - 4.67
     - 6.18
     - 6.4
     - 0.407
   * - 4
     - 0.5
     - 10
     - 5
     - 6.55
     - 6.74
     - 0.451
   * - 4
     - 1
     - 10
     - 5.31
     - 6.97
     - 7.06
     - 0.483
   * - 4
     - 2
     - 10
     - 5.76
     - 7.58
     - 7.52
     - 0.528
   * - 4
     - 5
     - 20
     - 3.33
     - 4.43
     - 4.22
     - 0.311

Neither the dual-path buffer's product nor the feedback buffer's falls below
the tapered buffer's anywhere in the range, along load at any edge or along
edge at any load. The dual-path buffer's ratio to the tapered buffer's falls
with load, from 2.08 at 0.25 pF and 0.1 ns to 1.31 at 4 pF and 0.5 ns. At 1 pF
it falls with the edge from 1.69 at 0.1 ns to 1.61 at 5 ns. The feedback
buffer's ratio runs from 1.77 at 0.25 pF and 0.1 ns to 1.27 at 4 pF and 5 ns
(the point run at 20 ns). Its product lies below the dual-path buffer's at
every point up to 1 pF, by 15 to 25 % at 0.25 pF, and above it by up to 3.5 %
at 2 and 4 pF with the shorter edges. The overlap charge of both is zero at
every point.

The report ends with the crossing notes of both buffers against the tapered
one, which say the same.
