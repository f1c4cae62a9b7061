Releases
========

No release has been cut. The first is held by the rows that ``signoff/pending``
still holds, as the rule of the project is that no tag or version is made while
the list has a row. The first release's own configuration passes sign-off's
release bars already.

First release
-------------

The first release is a working library on its own: the inverter of one unit,
the two buffers of the paper's comparison, the tap and the fill cells, each with
its layout script, schematic, LEF, Liberty at three corners, Verilog model and
datasheet.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - area (um2)
     - delay, typ_3p30V_25C (ps)
     - delay, slow_3p00V_125C (ps)
   * - ``tehvrow_inv_x1``
     - Y = !A
     - 7.26
     - 153 (fanout of four)
     - 224 (fanout of four)
   * - ``tehvrow_buf_tp``
     - Y = A
     - 174.18
     - 588 and 621
     - 847 and 875
   * - ``tehvrow_buf_dp``
     - Y = A
     - 297.56
     - 818 and 875
     - 1193 and 1238
   * - ``tehvrow_tap``
     - substrate and NWell ties
     - 7.26
     - 
     - 
   * - ``tehvrow_fill_x1``
     - fill
     - 2.42
     - 
     - 
   * - ``tehvrow_fill_x2``
     - fill
     - 4.84
     - 
     - 
   * - ``tehvrow_fill_x4``
     - fill
     - 9.68
     - 
     - 

The inverter's delay is its fanout-of-four delay, the mean of rise and fall, from
its datasheet. The buffers' delays are those of the paper bench (1 pF, 0.5 ns
input edges, 100 MHz), rise and fall, on their extracted netlists. The areas are
sign-off's figures.

``signoff/tehvrow_first.toml`` names only these cells, includes the locked
limits of ``signoff/tehvrow.limits.toml`` and routes a block of its own,
``flow/first_block``, which holds every one of the cells in both flips with
dont_touch on every instance, as the row block does. The release reads Liberty
files of its own, ``views/lib/first/tehvrow_first_CORNER.lib``, which
``python -m tehvrow.liberty --release signoff/tehvrow_first.toml`` writes with
only the release's cells. Sign-off's liberty check refuses a Liberty file that
holds a cell its configuration does not name, so the library's files, which
now also hold the inverter drives and the tie cells, can't serve the release. ``make check`` runs
``signoff run -v signoff/tehvrow_first.toml --release`` after the library's own
sign-off, and ``bash .ci/run`` fails when it fails. The faults of the first
release are those of the library but the fault that the specification words as
INV3 shrunk and M4 enlarged, which can't fail a row of this topology and stays a
listed miss of ``signoff/tehvrow.toml``.

The figures above and the verdict come from ``bash .ci/run`` on a fresh clone of commit 6199f4b, where sign-off ended with
``SIGNOFF PASS tehvrow_first``.

What holds the cut
------------------

The rows of ``signoff/pending`` that hold the cut, as the file stands with this page:

.. list-table::
   :header-rows: 1

   * - rows
     - reason
   * - ``tehvrow_clkbuf_dp``: drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, routed
     - not drawn yet, the dual-path clock buffer comes after the first release
   * - ``tehvrow_dff_x1``: drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, routed
     - not drawn yet, the flip-flop of the die's dividers comes after the first release
   * - ``tehvrow_nand2_x1``: drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, routed
     - not drawn yet, the ring enable gate comes with the die
   * - ``tehvrow:logic:corners/hbt``
     - this item reads every cell's schematic and the undrawn cells have none yet
   * - ``tehvrow:faults:inv3_shrunk_m4_enlarged_rise``
     - listed miss: INV3 shrunk and M4 enlarged, as worded, lengthen the turn-on path, so the rising dead time grew to 236 ps typ, 355 ps slow and 166 ps fast (32.1, 50.1 and 21.8 ps as drawn) and dead_time_rise can't fail
   * - ``tehvrow:faults:inv3_shrunk_m4_enlarged_fall``
     - listed miss: INV3 shrunk and M4 enlarged, as worded, lengthen the turn-on path, so the falling dead time grew to 151 ps typ, 240 ps slow and 106 ps fast (33.4, 42.4 and 33.1 ps as drawn) and dead_time_fall can't fail
   * - ``project:short_circuit_study``
     - the short-circuit power study of tehvrow_inv_x1 against the handout formula is not built yet
   * - ``project:alpha_power_fit``
     - the alpha-power fit of sg13_hv_nmos at each corner is not built yet
   * - ``project:switching_noise_study``
     - the ground-bounce study of the cubic (12) against ngspice is not built yet
   * - ``project:die``
     - the padded shuttle die, its rings, switching bank, shift register and signoff/die.toml are not built yet
   * - ``project:current_density``
     - the check of every grid segment's current against the process specification is not written yet
   * - ``project:bank_load_return``
     - second review case 2, the bank's loads must return to the common core ground so that their discharge crosses the bank's ground pad
   * - ``project:divider_margin``
     - second review case 3, each extracted ring with its first two divider stages must divide at every corner
   * - ``project:clkbuf_rows``
     - second review case 4, tehvrow_clkbuf_dp needs binding rows of 10 ps dead time and 5 % delay match
   * - ``project:ring_supply_split``
     - second review case 5, a ring's measured supply must carry only the ring and its enable gate
