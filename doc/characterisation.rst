Characterisation
================

Every logic cell is characterised on the netlist that ``signoff extract`` writes
from its layout, the same netlist that sign-off simulates. The runs use ngspice
and the kit's models at each corner that ``signoff/tehvrow.toml`` and its locked
limits name. Their results become the Liberty files, the Verilog models and the
datasheets. ``make views`` builds all of them under ``build/views/``, and
``make commit-views`` copies them to the committed places that the flow and
sign-off read.

.. list-table::
   :header-rows: 1

   * - view
     - built
     - committed
     - generator
   * - Liberty, one file a corner
     - ``build/views/lib/tehvrow_CORNER.lib``
     - ``views/lib/``
     - ``tehvrow.liberty``
   * - Liberty of the first release's cells, one file a corner
     - ``build/views/lib/first/tehvrow_first_CORNER.lib``
     - ``views/lib/first/``
     - ``tehvrow.liberty --release signoff/tehvrow_first.toml``
   * - Verilog models
     - ``build/views/verilog/tehvrow.v``
     - ``views/verilog/``
     - ``tehvrow.verilog``
   * - datasheets, one page a cell
     - ``build/views/datasheets/CELL.rst``
     - ``doc/datasheets/``
     - ``tehvrow.datasheet``

Corners and models
------------------

.. list-table::
   :header-rows: 1

   * - corner
     - MOS and diode sections
     - VDD (V)
     - temperature (C)
   * - typ_3p30V_25C
     - mos_tt, dio_tt
     - 3.30
     - 25
   * - slow_3p00V_125C
     - mos_ss, dio_ss
     - 3.00
     - 125
   * - fast_3p60V_m40C
     - mos_ff, dio_ff
     - 3.60
     - -40

The locked limits name the typical and slow corners, and ``signoff/tehvrow.toml``
adds the fast one, where the devices are quickest and the dual-path buffer's
dead time is shortest. Every locked row holds at all three. The corners keep the
order in which the configuration first names them.

Each deck loads ``cornerMOSlv.lib`` and ``cornerMOShv.lib`` in the corner's MOS
section, ``cornerRES.lib`` (res_typ), ``cornerCAP.lib`` (cap_typ),
``cornerHBT.lib`` (hbt_typ), ``cornerDIO.lib`` and ``sg13g2_bondpad.lib``, which
are the libraries and sections that sign-off's own simulations load. The kit's
``.spiceinit`` is copied into every working folder, because ngspice reads it
from there and it loads the PSP models.

Conventions
-----------

The conventions are those of the kit's ``sg13g2_stdcell`` Liberty files.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - from the input crossing 50 % of VDD to the output crossing 50 % of VDD
   * - slew
     - 20 % to 80 % of VDD, written as measured (``slew_derate_from_library`` is 1)
   * - input edge
     - a straight ramp from rail to rail, lasting the slew divided by 0.6
   * - units
     - ns, pF, V, pJ for internal energy, nW for leakage
   * - pin capacitance
     - the charge that the input source delivers from the start of its edge until the cell has settled, divided by VDD. ``rise_capacitance`` comes from the rising edge. The value is taken at the middle input slew and the middle load, and the range covers the whole grid
   * - leakage
     - VDD times the current from VDD at DC, in each input state. ``cell_leakage_power`` is the mean of the states. A current within the leakage floor below, either way, is written as 0
   * - internal energy
     - the energy drawn from VDD from the start of the input edge until the cell has settled, less the leakage of the final state over that time, and less the load capacitance times VDD squared on the edge where the output rises

With this split the sum of the rise and fall energy is what the cell takes from
VDD in a whole cycle beyond leakage and the load's C VDD^2. The falling-output
figure can be negative, because the rising input pushes charge into VDD through
the gate capacitance of the PMOS.

Arcs follow the function in the cell's ``cell.toml``. For a gate with more than
one input, every side state that lets the input switch the output is run, and
each table takes the largest value at each point, so that an arc without a
``when`` condition gives the slowest side state.

The leakage floor is 0.1 fA. ngspice resolves the supply current at DC only to
its round-off, and that is all the tie cells below draw. In ``make views
WORKERS=3`` on commit 6a327e0, their current from VDD lay between -18 aA and
2.2 aA at the three corners, where a negative current flows into VDD. The
smallest leakage of any other cell in the same run, 7.75 fA of
``tehvrow_inv_x1`` with A low at fast_3p60V_m40C, lies far above the floor.

Cells with no input
-------------------

The tie cells ``tehvrow_tiehi`` and ``tehvrow_tielo`` have an output and no
input, and their functions are the constants 1 and 0. Each drives Y through a
device whose gate is held by a diode-connected device of the other kind, so
that no gate connects to a rail. The characterisation runs only their leakage
deck, one operating point at each corner, whose check of each output's level
holds Y at its rail. Their supply current stays below the floor, because no off
device stands between the rails, so their leakage is written as 0. The leakage
record of every cell also keeps the level of each output in each state.

Their Liberty cells hold the function on the output pin, its
``max_capacitance`` and ``min_capacitance`` as for every other output, and one
``leakage_power`` group without a ``when`` condition, but no ``timing`` or
``internal_power`` group and no table templates. The writer refuses a
characterisation of such a cell that holds an arc, an input capacitance or a
leakage state other than its one. The Verilog model assigns the constant and
has no ``specify`` block, and the datasheet gives the function, pins, devices,
area and leakage.

Runs
----

One ngspice process, with one thread, runs both input edges of one arc at one
input slew, for every load of the grid. The load capacitor and the input's PWL
source are changed between runs with ``alter``, so the models are read once for
each process. The processes run in a pool of workers, each in its own folder
under ``build/characterise/work/``. The pool has one worker for each CPU that
the process may use (``taskset`` is honoured), or ``WORKERS=N`` on the make
command line, or ``TEHVROW_WORKERS``. The tables do not depend on the number of
workers.

Each run lasts the lead of 0.2 ns, the input ramp, 0.5 ns and eight guessed
output slews. Its largest step is the shorter of the ramp divided by
``input_steps`` and the guessed output slew divided by ``steps_per_edge``, both 30
in the library's settings. The guess is 25 ps plus 6 ns per pF of load and unit
of drive. These numbers, with the grids, are in ``tech/characterise.toml``. A
cell whose input drives only an inner stage can resolve its ramp in fewer steps,
because the kit's PWL breakpoints place the ramp's corners exactly and the output
edge is what the tables measure. ``tehvrow_buf_tp`` and ``tehvrow_buf_dp``
take 4 steps for the ramp and 20 for the output edge. ``tehvrow_buf_dp`` also
waits 2 ns in place of 0.5 ns after the ramp, because its five stages from A to
Y take over 1.2 ns at the slow corner with no load, and the shorter run ended
before its output crossed 50 % at the smallest slew and load. Sign-off's arcs
check simulates points of each delay and slew table again with steps of its own.
In ``bash .ci/run`` on a fresh clone of commit 050b970 under ``taskset -c 0,1``
every such point lay within 0.5 % of its table. The largest differences are
below.

.. list-table::
   :header-rows: 1

   * - cell
     - typ_3p30V_25C
     - slow_3p00V_125C
     - fast_3p60V_m40C
   * - ``tehvrow_inv_x1``
     - 2.0 ps (fall slew of 647 ps)
     - 3.2 ps (rise slew of 875 ps)
     - 4.2 ps (rise slew of 914 ps)
   * - ``tehvrow_buf_tp``
     - 0.2 ps (rise delay of 663 ps)
     - 0.3 ps (rise slew of 88.5 ps)
     - 3.7 ps (fall slew of 897 ps)
   * - ``tehvrow_buf_dp``
     - 5.0 ps (fall slew of 1209 ps)
     - 1.1 ps (slew of 272 ps)
     - 2.0 ps (rise delay of 1030 ps)

A check that fails stops the
characterisation before any file is written:

- a measurement that does not trigger, or a value that can't be read,
- an output that is not within 2 % of its rail at the end of a run,
- an output slew resolved in fewer than a third of the planned steps,
- an input charge that is not positive,
- a current into VDD at DC beyond the leakage floor (negative leakage), or an output further than 10 % of VDD from its function's level in any input state,
- a netlist that is missing or whose ports are not the symbol's pins in the same order,
- an ngspice error.

Grids
-----

The grids are fixed in ``tech/characterise.toml``. A cell's ``cell.toml`` can
replace them, and the load axis is given for one unit of drive and multiplied by
the cell's drive.

.. list-table::
   :header-rows: 1

   * - axis
     - points
   * - input slew (ns)
     - 0.02, 0.06, 0.15, 0.35, 0.8, 1.6, 3.2
   * - load for one unit of drive (pF)
     - 0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2

``tehvrow_buf_tp`` and ``tehvrow_buf_dp`` have a grid of their own, five by
five, so that their characterisation fits the budget below. Its load axis,
scaled by the drive of 27, reaches 5.4 pF. Its first load, 2.7 fF, lies below
one input of ``tehvrow_inv_x1`` at every corner (5.41 fF to 5.91 fF in the
committed Liberty files that the run of the Budget section rebuilt), so a
buffer that drives a single inverter is read inside its tables and not
extrapolated below them. ``tests/test_liberty.py`` holds the first load of every
table of the committed Liberty files to that limit.

.. list-table::
   :header-rows: 1

   * - axis of both buffers
     - points
   * - input slew (ns)
     - 0.02, 0.1, 0.4, 1.2, 3.2
   * - load (pF)
     - 0.0027, 0.162, 0.675, 1.62, 5.4

``tehvrow_inv_x8`` has a load axis of its own, the library's with a first point
of 0.5 fF in place of 1 fF for one unit of drive. Scaled by its drive of 8, the
axis starts at 4 fF, below one input of ``tehvrow_inv_x1``, where the library's
axis would start at 8 fF. The first loads of ``tehvrow_inv_x2`` and
``tehvrow_inv_x4``, 2 fF and 4 fF, already lie below it. At its first load the
output edge of ``tehvrow_inv_x8`` is shorter than the library's slew floor of
25 ps allows for, and the check on resolved steps stopped its characterisation,
so its ``[timing]`` sets a floor of 12 ps.

``max_transition`` of an input is the last slew of its grid, and
``max_capacitance`` of an output the last load.

Verilog and datasheets
----------------------

The Verilog models are written from the typical corner's Liberty file. Each
specify delay is the table's value at the middle index of both axes, which for a
cell of one unit is 0.35 ns of input slew and 25 fF of load. The datasheets are
written from the Liberty files and the cell's sources, and for a cell with a
``straps.toml`` also from the drive bench's results in ``build/studies/drive``.
The datasheet of every
inverter (footprint ``inv``) gives its fanout-of-four delay at each corner,
interpolated in the Liberty tables, with four times the cell's own input
capacitance as its load and the output slew of an equal stage as its input
slew. A cell with an ``[anchor]`` in its ``cell.toml`` (``tehvrow_inv_x1``) adds
the quoted figures of its anchor to that table.

Drive bench
-----------

``python -m tehvrow.studies.drive`` runs the bench of the paper's comparison on
each cell that has a ``straps.toml``, now ``tehvrow_buf_tp`` and ``tehvrow_buf_dp``: the extracted
netlist drives 1 pF at 100 MHz from an input whose edges take 0.5 ns from rail
to rail, at every corner. The average current from VDD, the power, the 50 %
delays and the average magnitude of the load current are taken over the second
period and written to ``build/studies/drive/CELL.json``. The datasheet tables
them.

``straps.toml`` lists the conductors that carry these currents, each with its
layer, width and the number of equal paths that share the current.
``tech/current_density.toml`` holds the allowed average currents of the kit's
document "SG13G2 Process Specification": 1 mA per um of Metal1, 2 mA per um
of Metal2, 0.3 mA a contact and 0.4 mA a Via1. The bench fails when one path carries more than its
layer allows at any corner. A contact of the output's NMOS columns is charged
with the whole output current, though it carries only the falling edges.

Figures of ``tehvrow_buf_tp`` from ``bash .ci/run`` on a fresh clone of commit
cfecef9 under ``taskset -c 0,1``:

.. list-table::
   :header-rows: 1

   * - corner
     - supply current (mA)
     - power (mW)
     - rise delay (ps)
     - fall delay (ps)
   * - typ_3p30V_25C
     - 0.441
     - 1.46
     - 577
     - 611
   * - slow_3p00V_125C
     - 0.396
     - 1.19
     - 831
     - 859
   * - fast_3p60V_m40C
     - 0.492
     - 1.77
     - 437
     - 474

The rails of the template are 0.44 um wide and may carry 0.44 mA. The row's
grid feeds them only through the Metal4 straps of ``pdn.tcl``, a VSS and a VDD
strap 0.8 um wide and 0.8 um apart in each gap between tap columns, every 36 um.
pdngen starts each pair with VSS and centres that strap on its offset, and the
offset puts the pair's middle on the gap's middle. In the gap that
``tehvrow_buf_tp`` fills, the VSS strap stands over 16.08 to 16.88 um of the
cell and the VDD strap over 17.68 to 18.48 um, which is where the routed row
block's DEF has them.

The rails are the ``[[rail]]`` entry of ``straps.toml``, whose share the bench
works out instead of reading a number of paths. It takes the strap positions
from ``tehvrow.platform`` and the source columns from the cell's GDS, and
treats each rail as a uniform Metal1 resistor chain held at the straps of its
net, the one in the cell's gap and those 36 um either side. A column between
two straps then draws from each in inverse proportion to its distance from it,
and a strap shields the rail beyond it. The whole supply current is drawn in
equal parts at the 14 source columns of stage 4, those beside a drain column of
Y. This is the conservative choice for the worst segment. Stages 1 to 3 switch
39 units of gate capacitance, about 0.22 pF, against stage 4's 1 pF, and their
columns stand on the far side of the straps from that segment.

The bench judges the worst segment over both rails, both orientations (FS and
S place the columns as N and FN do) and two placements: the cell alone, and a
row of buffers, where the gaps to the left and right hold the same cell in
whichever orientation loads the segment most. In the row, the span between two
straps carries stage 4 of one cell and, in the orientation that faces it, stage
4 of the next. The pair is centred on the gap, so N and FN mirror each other
and the worst VSS segment of one is the worst VDD segment of the other. The
figures below come from ``bash .ci/run`` on a fresh clone of commit cfecef9
under ``taskset -c 0,1``.
Each is a share of the supply current and its current in mA at each corner,
with the segment in um from the cell's left edge:

.. list-table::
   :header-rows: 1

   * - placement
     - orientation
     - rail
     - segment (um)
     - share
     - typ_3p30V_25C (mA)
     - slow_3p00V_125C (mA)
     - fast_3p60V_m40C (mA)
   * - lone
     - N
     - VSS
     - 16.88 to 18.365
     - 53.3 %
     - 0.235
     - 0.211
     - 0.262
   * - lone
     - FN
     - VDD
     - 16.195 to 17.68
     - 53.3 %
     - 0.235
     - 0.211
     - 0.262
   * - row, left N, right FN
     - N
     - VSS
     - 16.88 to 18.365
     - 68.2 %
     - 0.301
     - 0.270
     - 0.335
   * - row, left N, right N
     - FN
     - VDD
     - 16.195 to 17.68
     - 68.2 %
     - 0.301
     - 0.270
     - 0.335

The worst segment, beside a strap in a row of buffers, carries 0.335 mA at the
fast corner and 0.301 mA at the typical one, within the 0.44 mA the rail may
carry. A lone cell's worst segment carries 0.262 mA at the fast corner. ``test_two_columns_between_point_straps`` compares
the split with a worked case of two columns between two straps, and
``test_buffer_lone_n`` and ``test_buffer_row`` the buffer's figures with the
same sums written out.

A cell wider than the gap, such as ``tehvrow_buf_dp``, carries its own ties.
It takes the place of the tap columns it covers and can stand at any site, so
it has no fixed place under the straps. The bench places it at each of the 75
sites of one column pitch, alone and in a row where the same cell abuts it on
both sides in each pair of orientations. The grid is drawn far enough out that
every column of the cell and its neighbours has a strap of each net on both
sides. Only the segments under the cell are judged, because the neighbours' own
neighbours are not drawn. For each placement, orientation and rail the bench
reports the worst segment over the 75 offsets, the offset at which it occurs
and the straps of that rail over the cell there. A Metal1 column on Activ that
no GatPoly crosses is a tie, which is not counted as a source column even where
it stands beside a drain column of Y. ``test_wide_lone`` and ``test_wide_row``
hold a worked case of a small row.

Figures of ``tehvrow_buf_dp`` from ``bash .ci/run`` on a fresh clone of commit a4634e3 under ``taskset -c 0,1``. Its worst rail
segment lies in a row of these cells, at an offset of 28.32 um (VDD, N) or
29.76 um (VSS, FN) from a tap column, and takes 75.5 % of the supply current.

.. list-table::
   :header-rows: 1

   * - corner
     - supply current (mA)
     - power (mW)
     - rise delay (ps)
     - fall delay (ps)
     - worst rail segment (mA)
   * - typ_3p30V_25C
     - 0.485
     - 1.60
     - 858
     - 948
     - 0.366
   * - slow_3p00V_125C
     - 0.434
     - 1.30
     - 1266
     - 1344
     - 0.328
   * - fast_3p60V_m40C
     - 0.542
     - 1.95
     - 637
     - 735
     - 0.410

The worst segment carries 0.410 mA at the fast corner, 93 % of the 0.44 mA that
the rail may carry, so the rail and not the cell's own straps bounds this cell's
drive at 100 MHz into 1 pF. The output bar carries 0.756 mA of its 0.88 mA.

Checks
------

Sign-off's arcs check simulates the tables again at chosen points and compares
delays and slews within 5 % or 2 ps, and pin capacitance, leakage and energy
within a factor of 1.35. The project's tests compare the characteriser's own
figures with a second calculation.

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - test
   * - delay and slew of both edges
     - the crossing times read from the waveform file of the same ngspice run, within 0.1 %, at a point where the rise and fall delays differ by more than 10 %
     - ``test_delay_against_waveform``
   * - pin capacitance, both edges
     - the time that a constant 20 uA takes to swing the input from rail to rail, within 3 %
     - ``test_pin_capacitance_against_current_charge``
   * - every table
     - the same characterisation on one worker instead of two
     - ``test_same_tables_on_fewer_workers``
   * - rise and fall delay of ``tehvrow_inv_x1`` at fast_3p60V_m40C
     - a deck of the same extracted netlist whose corner lines are literal rather than taken from ``tehvrow.spice`` (``mos_ff`` of ``cornerMOShv.lib``, 3.6 V, -40 C), at 150 ps and 25 fF, within 1 %. The same deck at tt, at 3.3 V or at 25 C moves a delay by more than 2 %
     - ``test_delay_against_literal_corner``, ``test_slip_moves_delay``
   * - output level and leakage of both tie cells at typ_3p30V_25C
     - their leakage decks run again on the extracted netlists, with Y within 1 mV of its rail and the leakage written as 0
     - ``test_ties_on_their_netlists``
   * - drive bench, output current
     - the hand calculation 2 C V f, within 5 %, at every corner
     - ``test_output_current``
   * - drive bench, supply current
     - the Liberty tables: f (C V^2 + rise and fall internal energy) / V plus leakage, within 10 %, at every corner
     - ``test_supply_against_liberty``
   * - drive bench, rise and fall delay
     - cell_rise and cell_fall interpolated at 0.3 ns and 1 pF, within 1.5 %, which the two edges, about 3.4 % apart at the slow corner, can't pass swapped
     - ``test_delays_against_liberty``

The rise and fall capacitance of ``tehvrow_inv_x1`` differ by less than 0.1 %,
so the capacitance test can't tell the edges apart. The delay test does.
Sign-off's arcs check has no arc of a tie cell to simulate, so it compares
neither their leakage nor anything else of them, and their level is judged by
its logic check and by the test above.

Budget
------

The characterisation prints the ngspice CPU time of each corner and of each
cell, and ``.ci/run`` prints the wall and CPU time of each stage, with each
corner's ngspice time under the characterise stage. Each stage appears once in
the table. A stage that runs inside another stage of the same table, such as a
build that sign-off makes in its own copy of the project for a planted fault,
writes no row of its own, because its time is already inside the outer stage.
The figures below come from ``bash .ci/run`` on a fresh clone of commit 050b970
under ``taskset -c 0,1``, with no other job on the machine.

.. list-table::
   :header-rows: 1

   * - stage
     - wall (s)
     - CPU (s)
     - core-minutes
   * - install, layouts, netlists, LEF and extraction
     - 30.6
     - 30.0
     - 0.50
   * - characterise, typ_3p30V_25C
     -
     -
     - 5.98 of ngspice: 0.22 for ``tehvrow_inv_x1``, 1.59 for ``tehvrow_buf_tp``, 4.16 for ``tehvrow_buf_dp``
   * - characterise, slow_3p00V_125C
     -
     -
     - 6.48 of ngspice: 0.21, 1.78 and 4.49
   * - characterise, fast_3p60V_m40C
     -
     -
     - 6.46 of ngspice: 0.21, 1.47 and 4.78
   * - characterise, three corners
     - 597.2
     - 1135.5
     - 18.93
   * - drive bench
     - 87.7
     - 87.4
     - 1.46
   * - row block
     - 29.6
     - 50.3
     - 0.84
   * - dual-path study
     - 182.3
     - 291.2
     - 4.85
   * - signoff
     - 731.0
     - 1419.2
     - 23.65
   * - pytest
     - 72.9
     - 77.0
     - 1.28
   * - Liberty, Verilog, datasheets, platform scripts and pin access
     - 9.6
     - 9.6
     - 0.16
   * - the whole run
     - 1740.9
     - 3100.2
     - 51.67

The same commit, run once before in the same way while other jobs used the
remaining cores of the machine during its characterisation, took 1481.8 s and
43.70 core-minutes, with 14.68 core-minutes of characterisation and 21.42 of
sign-off. The CPU time of one stage thus moves by up to a third between runs of
the same inputs on this machine, and the budget is read with that spread. Both
runs are far inside the 60 minutes that CI may take on 2 cores.

The tie cells run one operating point for each corner. In ``make views
WORKERS=3`` on commit 6a327e0, the characterise stage printed 0.01 core-minutes
or less for each tie cell at each corner, out of 1296.6 s of CPU for the whole
stage.

The buffers' first load of 2.7 fF, in place of 54 fF, shortens the largest time
step of the runs at that load. On 8 CPUs, ``bash .ci/run`` spent 10.46
core-minutes on the characterisation on commit d79ee4a and 13.22 on commit
1cb00c2, which has the new first load. Extraction and characterisation of
the three logic cells take 19.05 core-minutes of the 35 that the plan gives the
whole library over two corners, although the three corners here are one more
than the plan counts. The grids of the other buffers are sized when those cells
are added.

The inverters of several units were added after that run. In ``make WORKERS=3
views`` on commit 571a24e, the characterisation of all six logic cells took
29.11 core-minutes of ngspice over the three corners (633 s of wall time on 3
workers), of which the three new inverters took 7.14.

.. list-table::
   :header-rows: 1

   * - cell
     - typ_3p30V_25C (core-minutes)
     - slow_3p00V_125C (core-minutes)
     - fast_3p60V_m40C (core-minutes)
   * - ``tehvrow_inv_x2``
     - 0.39
     - 0.36
     - 0.28
   * - ``tehvrow_inv_x4``
     - 0.68
     - 0.64
     - 0.58
   * - ``tehvrow_inv_x8``
     - 1.48
     - 1.31
     - 1.42

Sign-off's time is mostly its arcs check and the dead-time bench,
which runs once for the rows and once more under each of the four planted faults
of ``tehvrow_buf_dp``.
