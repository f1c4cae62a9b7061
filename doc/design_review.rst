Design review
=============

The findings below were raised against the plan before design work began. Each
is kept with the test or run that covers it. Where the part it concerns is not built yet, the
finding names the row of ``signoff/pending`` that keeps it open, and the rule it
sets for that part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - Every buffer has the function Y = A, so the flow's timing-driven placement removes them, including the buffer inside a ring.
     - The row block and the die are placed and routed by the project's own OpenROAD script, with dont_touch on every instance after the supplies are connected.
     - ``flow/row_block/row_block.tcl`` sets dont_touch on every instance. ``python -m tehvrow.block`` at the end of ``make row-block`` and ``tests/test_block.py`` count each master in ``build/row_block/6_final.def`` against ``flow/row_block/row_block.v``, and every item of sign-off's routed check that judges the block passes. That check runs DRC and LVS and does not cover the block's timing, antennas or density. The block holds two ``tehvrow_buf_tp`` and four ``tehvrow_buf_dp``, each kind in both flips, and the count finds all of them in the final database. Each other buffer joins the block when it is drawn, and until then its rows ``tehvrow:routed:*CELL`` stay in ``signoff/pending``.
   * - R2
     - high
     - INV3 and M4 sit on the turn-on path, so shrinking INV3 and enlarging M4 lengthens the dead time instead of closing it.
     - Plant that fault as worded and keep it as a listed miss with its dead times, and add a second fault (INV3 enlarged, M3 and M6 shrunk) that closes the gap in both directions.
     - The faults ``inv3_shrunk_m4_enlarged_rise`` and ``_fall`` (``tests/faults/inv3_shrunk_m4_enlarged.patch``, INV3 from 8 fingers to 1 and M4 from 13 to 26 in the schematic and the layout) and ``turn_on_faster_rise`` and ``_fall`` (``tests/faults/turn_on_faster.patch``, INV3 from 8 to 16, M3 from 20 to 7 and M6 from 10 to 3) in ``signoff/tehvrow.toml``, both planted on the sizes that ``make dp-search`` chose. In sign-off's faults check of ``bash .ci/run`` on a fresh clone of commit e131496, the closing fault failed both rows at every corner, with dead times of -136 and -87 ps typical, -186 and -128 ps slow and -112 and -65 ps fast (rise and fall). The fault as worded lengthened them to 236 and 151 ps typical, 355 and 240 ps slow and 166 and 106 ps fast, so neither row failed, and both entries stand in ``signoff/pending`` as listed misses with these dead times.
   * - R3
     - high
     - Under a planted layout fault a bench finds no net N2 or N3, because only nets labelled in the layout's top cell keep their names.
     - Label N1 to N4 in the layout's top cell as well as in the schematic.
     - ``cells/tehvrow_buf_dp/layout.py`` labels N1 to N4 on Metal1 in the top cell, and the extracted netlist keeps the four names. Under the four planted faults above, in the same run, sign-off's dead-time bench found N2 and N3 in each patched layout and measured both dead times at every corner.
   * - R4
     - high
     - Structures with their own supply pads in shared rows join through the merged NWell and the shared rail, and the bank's taps short its ground pad to the substrate.
     - One voltage domain per supply, with its own rows, taps and grid, bounded by NW.b1 spacing, and one substrate on the common ground.
     - Not built yet: ``project:die``.
   * - R5
     - high
     - Verilator ignores specify blocks, so a ring closed through the Verilog models has no delay and never converges.
     - Simulation models with a delay for each ring cell, taken from Liberty, and a watchdog in the die's testbench.
     - Not built yet: ``project:die``.
   * - R6
     - high
     - A ring of tehvrow_nand2_x1 and tehvrow_buf_tp draws about 1.8 mA at tt, against 0.44 mA on a 0.44 um Metal1 rail.
     - Size each structure's grid from its worst simulated current, and check every grid segment against the process specification's current densities.
     - Not built yet: ``project:current_density``.
   * - R7
     - high
     - Characterisation on 7 by 7 grids needs about 97 core-minutes, so CI on 2 cores would pass 60 minutes.
     - A budget in core-minutes, grids fixed in the repository, one thread per ngspice run, and a timed 2-core run whenever a heavy stage is added.
     - The stage table that ``make check`` and ``.ci/run`` print, with wall and CPU seconds of each stage, and the characterisation's own ngspice CPU time for each corner. The grids are fixed in ``tech/characterise.toml``. With ``tehvrow_inv_x1`` and ``tehvrow_buf_tp``, ``.ci/run`` on a fresh clone of commit ed81a4c under ``taskset -c 0,1`` spent 2.84 core-minutes on characterisation and 7.02 core-minutes in all, in 4.5 minutes of wall time. The buffer's own grid of 5 by 5, with its input ramp resolved in 4 steps, took 2.35 of those core-minutes (see ``doc/characterisation.rst``, Budget). With ``tehvrow_buf_dp`` added, ``.ci/run`` on a fresh clone of commit a4634e3 under ``taskset -c 0,1`` spent 12.86 core-minutes on characterisation and 38.86 core-minutes in all, in 22.2 minutes of wall time. That total counted some stages twice, because builds that sign-off made for its planted faults and the dual-path study's own build wrote rows to the same table. Each stage now appears once, and a stage inside another writes no row (``tests/test_stage.py``). On commit 050b970, with the buffers' first table load at 2.7 fF, ``.ci/run`` under ``taskset -c 0,1`` spent 18.93 core-minutes on characterisation and 51.67 in all, in 29.0 minutes of wall time (``doc/characterisation.rst``, Budget).
   * - R8
     - medium
     - The full configuration names cells the first release lacks, so ``--release`` can never pass on it.
     - A configuration of its own for the first release, with its own row block.
     - Not built yet: ``project:first_release``.
   * - R9
     - medium
     - Datasheets built from sign-off's own report can exist only after the run that checks them.
     - Datasheets from Liberty and the project's bench output only.
     - ``tehvrow.datasheet`` reads the Liberty files, the cell's sources and, for a cell with a ``straps.toml``, the drive bench's results under ``build/studies/drive``, never sign-off's report. The ``[[rebuilt]]`` entry of ``doc/datasheets`` holds the committed pages to the ones just built in every ``make check``.
   * - R10
     - medium
     - A generator that writes into ``views/`` makes the rebuilt check compare a view with itself, so a stale LEF goes unnoticed.
     - Generators write under ``build/views/``, and ``views/`` holds the committed copies that everything reads.
     - The ``[[rebuilt]]`` entries of ``views/lef``, ``views/lib``, ``views/verilog`` and ``doc/datasheets`` in ``signoff/tehvrow.toml``, and the fault ``stale_lef`` (``tests/faults/stale_lef.patch``), which widens the output strap in a copy of ``layout.py`` without its LEF and must fail the rebuilt check. Both run in every ``make check``.
   * - R11
     - medium
     - The integral of the smaller drain current over a transition counts displacement current into the off device, about 94 fC a cycle with a clean dead time.
     - Integrate only while both gates are past their constant-current thresholds, with ideal non-overlapping drive as a second opinion that must read zero.
     - ``tehvrow.paper_bench`` integrates only inside that window, and ``tests/test_paper_bench.py`` reads zero for written gate waves that do not overlap. Inside it, the output fingers' terminal currents still carry displacement current, so ``overlap_fc`` is an upper bound ("Buffer comparison", Overlap charge).
   * - R12
     - medium
     - With tap columns 40 um apart, the middle of a 53 um dual-path buffer lies about 26 um from a tie.
     - Tap columns at most 36 um apart, and a cell wider than the gap between columns carries its own ties.
     - ``doc/template.rst`` (Taps) states the 36 um column pitch and the widest tapless cell, 34.56 um. ``tehvrow.template`` refuses a column pitch whose middle lies farther than LU.a or LU.b from a tie, with a case just past that limit in ``tests/test_template.py``. Sign-off's drc check runs each cell between taps. The row block has tap columns at 0, 36, 72, 108 and 144 um of every row, less those at 36 and 108 um in the two upper rows, which the dual-path buffers cover, and its DRC in sign-off's routed check has no violation (``doc/row_block.rst``). ``tehvrow_buf_tp`` is 34.56 um wide, so it needs no ties of its own. Sign-off's drc check ran it between taps without violation, and the row block holds one in each flip, each filling a gap between two tap columns. ``tehvrow_buf_dp`` is 51.36 um wide and carries substrate and NWell ties at both ends and one column inside, so that no Activ lies more than 20 um from a tie. In the row block it takes the place of the tap column it covers (``tehvrow_place_taps`` leaves out a column under a cell named to it, and stops on any other, tested in ``tests/test_platform.py``), and ``tests/test_block.py`` checks that no two ties of a row lie more than 36 um apart. Sign-off's drc check ran the cell between taps, and its routed check ran the kit's DRC on the block, both without violation. None of these DRC results covers antennas or density. The drc check runs no antenna rules, and runs the density rules only on cells with density = true, which no cell of ``signoff/tehvrow.toml`` sets. The routed check does not cover the block's timing, antennas or density.
   * - R13
     - high
     - A library-wide pin-access count run as a sign-off bench reads no netlist and gives no value, so its locked rows could never pass.
     - The count is the project's own check in ``make check``, and its planted fault is a sign-off fault of the command kind.
     - ``make check`` runs ``python -m tehvrow.pin_access`` on every committed LEF, with its tests in ``tests/test_pin_access.py``. The fault ``metal2_track_off_pin`` of ``signoff/tehvrow.toml`` runs ``make pin-access`` on a copy with the Metal2 offset moved by half a pitch, and sign-off's faults check requires it to fail with ``no Metal2 access``.
   * - R14
     - high
     - The flow's own steps stop with RSZ-0022 without a buffer, and dont_touch set before global_connect leaves every supply pin unconnected.
     - The project's own OpenROAD script connects the supplies before it sets dont_touch.
     - ``flow/row_block/row_block.tcl`` runs global_connect and pdngen before set_dont_touch. Sign-off's routed LVS of the block matches every device with VDD and VSS connected (``doc/row_block.rst``). The routed check does not cover the block's timing, antennas or density.

Second review
-------------

A second reading of the plan raised five cases, none of them simulated. The two
that a short simulation could test were run on the schematic with the kit's
hv models, and the results are below. Each case that held stays open in
``signoff/pending`` until the part it concerns is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 20 44

   * - id
     - case
     - outcome
     - rule, run and row
   * - S1
     - The dead time is sized at the slow corner, but shrinks at ff, 3.6 V, -40 C, which no locked row checks.
     - holds
     - The dead time is largest at the slow corner and smallest at the fast one (table below), so sizing for the least margin at the slow corner would leave the fast corner short first. ``signoff/tehvrow.toml`` now adds the corner fast_3p60V_m40C (ff, 3.60 V, -40 C) beside the locked two, with the locked file unchanged, and sign-off holds every row at every corner of the configuration, so the locked rows dead_time_rise and dead_time_fall are judged there too. ``tehvrow_buf_dp`` is sized for its smallest dead time. ``bash .ci/run`` on a fresh clone of commit cfecef9 passed logic, liberty, arcs and rebuilt at the fast corner for ``tehvrow_inv_x1`` and ``tehvrow_buf_tp``. ``tehvrow_buf_dp`` is sized by ``make dp-search`` for worst-pair dead times, with the gate poly in, of at least 15 ps at every corner (``doc/dual_path_buffer.rst``, Choice of sizes), and on the extracted netlist sign-off's rows gave 32.1 and 33.4 ps typical, 50.1 and 42.4 ps slow and 21.8 and 33.1 ps fast (rise and fall) in ``bash .ci/run`` on a fresh clone of commit e131496. Both are smallest at the fast corner, as the case expects.
   * - S2
     - Loads tied to the bank's own ground discharge on the die and bypass the ground pad's inductance.
     - holds in part
     - With the loads on the bank's ground, the charge through the pad at p = 8 falls from 30.1 pC to 3.07 pC, a tenth of the loads' 26.4 pC, so the study's model no longer describes the current in the inductance. The bounce does not vanish (169 mV against 235 mV), because the bank's rail rings with the pad, driven by the PMOS crowbar current and the input's gate charge. The loads return to the common core ground, and the bank is simulated with both pad inductances before layout. Open: ``project:bank_load_return``.
   * - S3
     - Nothing checks that the flip-flop divider follows a 1.2 GHz ring, so a divider that misses edges reads as a wrong buffer delay.
     - not built yet
     - Each extracted ring is simulated with its first two divider stages at every corner, and stages are added to the ring until it divides with a stated margin. Open: ``project:divider_margin``.
   * - S4
     - ``tehvrow_clkbuf_dp`` has no row for its dead time or its delay match, so it can sign off with overlapping output devices.
     - not built yet
     - Binding project rows for ``tehvrow_clkbuf_dp`` at every corner: at least 10 ps of dead time in each direction, and rise and fall delays within 5 % at the design load. Open: ``project:clkbuf_rows``.
   * - S5
     - A ring's supply pad also feeds its divider and its output driver, so the buffer's power can't be read.
     - holds
     - A 20 pF probe driven at 1.2 GHz / 16 = 75 MHz takes 20 pF x 3.3 V x 75 MHz = 4.95 mA, more than the 1.8 mA of the ring itself. The measured supply must carry only the ring and its enable gate. How the dividers and output drivers are supplied changes the die plan, so it is decided in the die's first issue with a review of that change. Open: ``project:ring_supply_split``.

Dead time of the dual-path buffer at the plan's first-guess sizes (INV1 1/2 um,
INV2 6/12 um, INV3 1/2 um, M3 24 um, M6 12 um, M4 6 um, M5 12 um, M1 54 um,
M2 27 um), schematic only, 100 MHz with 0.5 ns edges into 1 pF, made by
``build/venv/bin/python benches/review/run_dead_time_corners.py`` on commit
050b970. VTN and VTP are the constant-current thresholds (100 nA x W/L) of M2
and M1. ``tests/test_review_benches.py`` runs the typical corner again and
holds it to the first row of the table.

.. list-table::
   :header-rows: 1

   * - corner
     - VTN (V)
     - VTP (V)
     - dead time, rise (ps)
     - dead time, fall (ps)
     - delay, rise (ps)
     - delay, fall (ps)
   * - typ_3p30V_25C
     - 0.548
     - 0.627
     - 181
     - 100
     - 1220
     - 1110
   * - slow_3p00V_125C
     - 0.539
     - 0.569
     - 274
     - 177
     - 1750
     - 1640
   * - fast_3p60V_m40C
     - 0.515
     - 0.624
     - 128
     - 56.7
     - 928
     - 827

The plan's own run at the typical corner gave 183 ps and 92 ps. The run above
splits every device into the fewest fingers of at most 10 um, which the plan does
not state, and that split moves the falling dead time by some tens of ps. The
measurement in ``tehvrow/dead_time.py`` is tested in ``tests/test_dead_time.py``
on synthetic waveforms with known crossings in both directions, with a negative
gap and with a crossing that never comes.

Peak bounce of the bank's ground with eight drivers of 27 units, each into
1 pF, a 1 nH and 0.1 ohm ground pad, 0.5 ns input edges and the typical corner,
quiet drivers with their inputs held high, made by
``build/venv/bin/python benches/review/run_bank_ground_return.py`` on commit
050b970. Its peak,
lowest point and charge are tested on a synthetic table with a known integral in
``tests/test_review_benches.py``.

.. list-table::
   :header-rows: 1

   * - load return
     - p
     - peak bounce (mV)
     - peak pad current (mA)
     - charge through the pad (pC)
   * - bank's ground
     - 1
     - 19.6
     - 1.70
     - 0.426
   * - bank's ground
     - 4
     - 84.0
     - 6.85
     - 1.63
   * - bank's ground
     - 8
     - 169
     - 13.1
     - 3.07
   * - core ground behind its own pad
     - 1
     - 42.3
     - 11.6
     - 3.74
   * - core ground behind its own pad
     - 4
     - 164
     - 43.3
     - 15.0
   * - core ground behind its own pad
     - 8
     - 235
     - 76.1
     - 30.1
