Row template
============

tehvrow's cells sit on rows of 12 Metal1 tracks (5.04 um) built from the kit's
thick-oxide devices ``sg13_hv_nmos`` and ``sg13_hv_pmos``, drawn with the SG13_dev
PCells ``nmosHV`` and ``pmosHV`` at a gate length of 0.45 um. Every number below
lives once in ``tech/template.toml``, next to the values of the rules it depends
on, and ``tehvrow.template`` refuses a table in which a template number breaks one
of those rules. Rule names are those of the kit's document "SG13G2 Layout Rules".

Summary
-------

.. list-table::
   :header-rows: 1

   * - item
     - tehvrow
     - kit's sg13g2_stdcell (1.2 V)
     - anchor sg13g2_stdcell_hv
   * - row height
     - 12 tracks, 5.04 um
     - 9 tracks, 3.78 um
     - 17 tracks, 7.14 um
   * - site
     - ``tehvrow_site``, 0.48 x 5.04 um
     - ``CoreSite``, 0.48 x 3.78 um
     -
   * - unit inverter
     - 3 sites, 7.26 um2 (Wn 0.73 um, Wp 2.19 um)
     - ``sg13g2_inv_1``, 3 sites, 5.44 um2
     -

The kit's figures were read from its technology and cell LEF under
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef``. The anchor library is not
installed on this machine, so its row height is quoted and was not measured here.

Cross-section of a row
----------------------

Heights are measured from the cell's bottom edge, which is the centre line of
the VSS rail. Rows alternate in orientation, so a row shares its VSS rail with
the row below and its VDD rail with the row above.

.. list-table::
   :header-rows: 1

   * - y (um)
     - edge
     - set by
   * - 0.00
     - VSS rail centre, Metal1 track 0
     -
   * - 0.22
     - VSS rail edge (rail 0.44 um wide)
     - M1.e
   * - 0.44
     - NMOS band floor
     - M1.e, 0.22 um from the rail
   * - 1.17
     - NMOS band ceiling
     - NW.d1, NW.f1 (0.62 um below the NWell)
   * - 1.79
     - NWell edge and pSD edge
     - pSD.j1 (0.62 um above NMOS gates, 0.40 um needed)
   * - 2.41
     - PMOS band floor
     - NW.c1 (0.62 um inside the NWell), pSD.i1
   * - 4.60
     - PMOS band ceiling
     - M1.e, 0.22 um from the rail
   * - 4.82
     - VDD rail edge
     -
   * - 5.04
     - VDD rail centre, Metal1 track 12, top of the pSD band
     - pSD.i1 (0.44 um past the PFET gates)
   * - 5.22
     - top of the NWell
     - NW.c1 (0.62 um past the PMOS band)

Drain and source straps of the PCells cover the whole width of a finger, so a
finger may not come closer to a rail than signal metal may. Signal Metal1 keeps
M1.e (0.22 um) from the rails, because a rail is wider than 0.3 um. That puts
both band edges 0.44 um from the cell edges. The NWell edge lies NW.d1 (0.62 um)
above the NMOS band and NW.c1 (0.62 um) below the PMOS band, which leaves a gap
of 1.24 um between the bands. The gap holds the gate landings and input pins,
on the Metal1 tracks at 1.26, 1.68 and 2.10 um. One finger pair then has
5.04 - 2 x 0.44 - 1.24 = 2.92 um for Wn plus Wp. Thirteen tracks would give
3.34 um, and 12 tracks are enough for the unit below.

Gate length and pitch
---------------------

Both devices are drawn at 0.45 um. Gat.a3 sets this for the NFET. Gat.a4 would
allow 0.40 um for the PFET, but one length lets every gate column run straight
from the NMOS band to the PMOS band on one GatPoly line, and keeps a single
contacted pitch. The contacted gate pitch is 0.45 + 2 x 0.11 (Cnt.f) + 0.16
(Cnt.a) = 0.83 um, which fits in two sites.

Site and tracks
---------------

The site is 0.48 um wide, the Metal2 pitch of the kit's technology LEF.

.. list-table::
   :header-rows: 1

   * - layer
     - direction
     - pitch (um)
     - offset (um)
   * - Metal1
     - horizontal
     - 0.42
     - 0.00 (the rails lie on tracks 0 and 12)
   * - Metal2
     - vertical
     - 0.48
     - 0.24 (the site centres)

Every signal pin is drawn on Metal1 and holds a Via1 (V1.a 0.19 um, Metal1
enclosure 0.01 um by V1.c and 0.05 um at the ends by V1.c1) on a Metal1 track
and on a Metal2 track. ``make check`` counts this for every committed LEF with
``python -m tehvrow.pin_access``. For each signal pin it counts the Metal1
tracks on which some Via1 of the kit's technology LEF, centred on the track at
a point of the manufacturing grid, has all its Metal1 inside the pin, and the
Metal2 tracks on which the same holds. The run fails when a signal pin has no
track on Metal1 or none on Metal2, writes every count to
``build/pin_access/pin_access.tsv`` and prints the smallest count of each
layer. Tracks are counted from the cell's origin. Both offsets are symmetric
within a cell of whole sites and whole rows, so the counts hold in every flip.

The counts in the table below are those that ``bash .ci/run`` on commit d79ee4a
wrote to ``build/pin_access/pin_access.tsv``, but for the Y pins of the two
buffers, redrawn since: the output bar of ``tehvrow_buf_tp`` was cut for a gate
feed (see "Gate feeds and gate poly"), and ``tehvrow_buf_dp`` grew with its new
sizes (see "Dual-path buffer sizing", section "Choice of sizes"). Their rows come from ``bash .ci/run`` on a fresh clone of commit e131496. ``python -m tehvrow.pin_access
views/lef/*.lef``, run on the same commit, gave the same counts and printed
``smallest Metal1 access: 1 (tehvrow_buf_dp/A)`` and ``smallest Metal2 access:
1 (tehvrow_buf_dp/A)``. The A pin of ``tehvrow_buf_tp`` also has one track of
each layer, and the count names the first pin in sorted order on a tie. The
count gives no positions, so these were found by applying its Via1 fit to each
track of the committed LEF of that commit. The rows of ``tehvrow_inv_x2``,
``tehvrow_inv_x4`` and ``tehvrow_inv_x8`` come from ``make pin-access`` on
commit 571a24e, which printed the same smallest counts, and their positions were
found in the same way. The rows of the tie cells come the
same way from ``python -m tehvrow.pin_access views/lef/*.lef`` on commit 6a327e0,
which printed the same two smallest counts.

.. list-table::
   :header-rows: 1

   * - pin
     - Metal1 tracks (um)
     - Metal2 tracks (um)
   * - ``tehvrow_inv_x1`` A
     - 1.68, 2.10
     - 0.72
   * - ``tehvrow_inv_x1`` Y
     - 0.84 to 4.20, 9 tracks
     - 1.20
   * - ``tehvrow_inv_x2`` A
     - 2.10
     - 1.20
   * - ``tehvrow_inv_x2`` Y
     - 0.84 to 4.20, 9 tracks
     - 0.24, 2.16
   * - ``tehvrow_inv_x4`` A
     - 2.10
     - 1.68, 2.16
   * - ``tehvrow_inv_x4`` Y
     - 0.84 to 4.20, 9 tracks
     - 0.72, 3.12
   * - ``tehvrow_inv_x8`` A
     - 2.10
     - 3.60
   * - ``tehvrow_inv_x8`` Y
     - 0.84 to 4.20, 9 tracks
     - 1.20, 2.64, 4.56, 6.00
   * - ``tehvrow_buf_tp`` A
     - 2.10
     - 1.20
   * - ``tehvrow_buf_tp`` Y
     - 1.68, 2.10
     - 12.72 to 25.68 and 27.60 to 33.84, 42 tracks
   * - ``tehvrow_buf_dp`` A
     - 2.10
     - 2.16
   * - ``tehvrow_buf_dp`` Y
     - 1.68, 2.10
     - 36.24 to 57.36, 45 tracks
   * - ``tehvrow_tiehi`` Y
     - 2.94 to 4.20, 4 tracks
     - 1.20
   * - ``tehvrow_tielo`` Y
     - 0.84, 1.26
     - 1.20

A Via1 fits the 0.29 um wide input pin of the inverter exactly on its Metal2
track, with Via1_XX's Metal1 of 0.29 um. A planted fault that moves the Metal2
offset by half a pitch, to the site edges, leaves both pins of the inverter
without Metal2 access. It is a sign-off ``[[fault]]`` of the command kind, and
the count must fail with ``no Metal2 access``.

Active, wells and implants
--------------------------

.. list-table::
   :header-rows: 1

   * - layer
     - extent in every cell
     - set by
   * - Activ
     - at least 0.105 um inside the cell sides
     - Act.b (0.21 um across abutted cells in any flip)
   * - NWell
     - y from 1.79 to 5.22 um, 0.52 um past both sides
     - NW.c1 from an Activ 0.105 um inside a side, NW.e1 for the tap
   * - pSD
     - y from 1.79 to 5.04 um, 0.075 um past both sides
     - pSD.c (0.18 um from an Activ 0.105 um inside a side), pSD.i1, pSD.j1
   * - ThickGateOx
     - 0.52 um past every edge of the cell
     - TGO.e, TGO.f, and the PCells' own ThickGateOx

Wells and implants of abutted cells overlap, and so do those of rows that share
a rail. The pSD band reaches the top edge so that it continues into the mirrored
row above. An earlier draft in which the band stopped at the cell sides, and the
tap had no band at all, failed the abutment check on pSD.a and pSD.b, because
the edges of the band met the tap's gap in the next row at small corners. The
ThickGateOx of neighbours overlaps by 1.04 um, so TGO.e is met at every junction,
and it covers the PCells' own ThickGateOx, which ``pmosHV`` draws 0.62 um past
its Activ.

DigiBnd
-------

The cells do not use DigiBnd. The kit relaxes NW.c1 and NW.d1 to 0.31 um only
inside a DigiBnd ring, which is drawn around a whole digital region rather than
carried by a cell. A cell drawn to the relaxed spacings would fail NW.c1 and
NW.d1 in its own DRC, in the abutment check, and wherever the die places cells
outside such a ring, next to its analog pads and between its supply domains. The
relaxation would save 0.62 um of row height, but the 12-track row already holds
the unit finger pair, so the saving is not needed.

Unit device pair
----------------

``tehvrow_inv_x1`` has one finger each of Wn = 0.73 um and Wp = 2.19 um. The
cell's width is set by the contacted gate pitch and not by W, so the unit takes
the whole 2.92 um that one finger pair of the row allows. The split gives equal
fanout-of-4 rise and fall delays at the typical corner (tt, 3.30 V, 25 C). The
sweep below was made by ``make unit-ratio`` on commit 050b970, which runs
``benches/unit_ratio.sp`` on the schematic without wiring parasitics.

.. list-table::
   :header-rows: 1

   * - Wp / (Wn + Wp)
     - Wn, Wp (um)
     - fall delay (ps)
     - rise delay (ps)
   * - 0.60
     - 1.17, 1.75
     - 97.9
     - 165
   * - 0.65
     - 1.02, 1.90
     - 106
     - 151
   * - 0.70
     - 0.876, 2.04
     - 117
     - 142
   * - 0.75
     - 0.73, 2.19
     - 133
     - 135
   * - 0.80
     - 0.584, 2.34
     - 158
     - 131

Inverters of several units
--------------------------

``tehvrow_inv_x2``, ``tehvrow_inv_x4`` and ``tehvrow_inv_x8`` hold 2, 4 and 8
unit pairs, as one ``sg13_hv_nmos`` and one ``sg13_hv_pmos`` of that many
fingers. All three are drawn by one helper, ``Cell.inverter`` of
``tehvrow.layout``. The sources go to the rails and the drains cross the gap in
Metal1. The middle contact column is a source, so ``tehvrow_inv_x2`` has drains
at both ends and the two larger cells have sources at both ends.

The gate is fed as the kit's ``sg13g2_inv_4`` and ``sg13g2_inv_8`` feed theirs.
A GatPoly bar across the gap joins every finger, and one Metal1 landing over the
middle column contacts it. The kit's extraction gives gate poly no resistance, so
the bar is only as tall as its contacts need (0.64 um) and the landing holds two
rows of three contacts. The bands and the landing stack up the gap as below.

.. list-table::
   :header-rows: 1

   * - y (um)
     - edge
     - set by
   * - 1.17
     - NMOS band ceiling
     -
   * - 1.35 to 1.51
     - Y bar, joining every drain strap under the A landing
     - M1.b, M1.a
   * - 1.625 to 2.265
     - GatPoly bar
     - Cnt.d around the contacts
   * - 1.69 to 2.205
     - A landing, with a whole Via1 landing on the Metal1 track at 2.10 um
     - M1.b above the Y bar, V1.c at the top
   * - 2.41
     - PMOS band floor, where the PMOS straps begin, 0.205 um above the landing
     -

The landing lies between the two drain straps beside the middle column, which
leave 1.14 um for it, and is 0.94 um wide. Each drain strap widens over its whole
height to hold a Via1 on the nearest Metal2 track that keeps M1.e (0.22 um) from
the source straps and the A landing, as the Y strap of ``tehvrow_inv_x1`` does.
The drains of ``tehvrow_inv_x4`` stand beside the landing, so they widen away
from it, to the tracks at 0.72 and 3.12 um. Each cell is the fewest sites that
keep Activ 0.105 um inside its sides.

.. list-table::
   :header-rows: 1

   * - cell
     - fingers
     - sites
     - Activ to the sides (um)
   * - ``tehvrow_inv_x2``
     - 2
     - 5
     - 0.22
   * - ``tehvrow_inv_x4``
     - 4
     - 8
     - 0.11
   * - ``tehvrow_inv_x8``
     - 8
     - 15
     - 0.13

Tie cells
---------

``tehvrow_tiehi`` and ``tehvrow_tielo`` are the inverter's column with the same
unit pair, so that no gate of a block connects to a rail. In each, the shared
gate poly is contacted on the middle site's Metal2 column and strapped to the
drain of the device that acts as a diode, and the drain of the other device is
the Y pin.

.. list-table::
   :header-rows: 1

   * - cell
     - diode
     - Y driven by
     - gate contact, y (um)
     - Y pin (um)
   * - ``tehvrow_tiehi``
     - NMOS, holds the gate at VSS
     - PMOS, to VDD
     - 1.68
     - PMOS drain, y from 2.41 to 4.60
   * - ``tehvrow_tielo``
     - PMOS, holds the gate at VDD
     - NMOS, to VSS
     - 2.10
     - NMOS drain, y from 0.44 to 1.405

The gate contact of ``tehvrow_tielo`` sits one track higher than that of
``tehvrow_tiehi``, which leaves room for its Y pin to reach up to Metal1 track 3
and take a second Metal1 track.

Taps
----

The tapless cells carry no ties, and a cell wider than the gap between tap
columns carries its own (``tehvrow_buf_dp``). ``tehvrow_tap`` (3 sites,
1.44 um) holds a substrate tie of P+ Activ in the NMOS band, inside a pSD patch
0.03 um larger (pSD.c1), and an NWell tie of N+ Activ in the PMOS band, inside a
hole of the pSD band 0.03 um larger (pSD.d1). Both ties are 0.48 um wide and
strapped to their rails. The NWell encloses the NWell tie by 0.62 um below and
above and by 1.00 um at the sides (NW.e1), and the substrate tie lies 0.62 um
below the NWell (NW.f1). Two sites would leave pSD strips of 0.21 um beside the
hole, under pSD.a (0.31 um), so the tap is three sites wide.

Taps are placed in columns at most 36 um apart, with one at each end of a row.
The farthest Activ between two columns then lies (36 - 0.48) / 2 = 17.76 um
from a tie, within LU.a and LU.b (20 um). The widest cell that may be tapless is
34.56 um (72 sites), the gap between two columns. A wider cell must carry its own
ties, placed so that none of its Activ lies more than 20 um from one.
``tehvrow_buf_tp`` is exactly 72 sites wide, so it is tapless and takes a whole
gap. Its stages share two source columns, one between stages 1 and 2 and one
between stages 3 and 4, so that its 40 fingers fit. ``tehvrow_buf_dp`` is
59.04 um (123 sites) wide and carries substrate and NWell ties at both ends and
one column inside. ``tehvrow_buf_fb`` is 45.60 um (95 sites) wide and carries
ties at both ends and one column inside as well. In a row each takes the place
of the tap columns that it covers.

Cells on the template
---------------------

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - area (um2)
   * - ``tehvrow_inv_x1``
     - 3
     - 7.26
   * - ``tehvrow_inv_x2``
     - 5
     - 12.1
   * - ``tehvrow_inv_x4``
     - 8
     - 19.4
   * - ``tehvrow_inv_x8``
     - 15
     - 36.3
   * - ``tehvrow_buf_tp``
     - 72
     - 174
   * - ``tehvrow_buf_dp``
     - 123
     - 298
   * - ``tehvrow_buf_fb``
     - 95
     - 230
   * - ``tehvrow_tiehi``
     - 3
     - 7.26
   * - ``tehvrow_tielo``
     - 3
     - 7.26
   * - ``tehvrow_tap``
     - 3
     - 7.26
   * - ``tehvrow_fill_x1``
     - 1
     - 2.42
   * - ``tehvrow_fill_x2``
     - 2
     - 4.84
   * - ``tehvrow_fill_x4``
     - 4
     - 9.68

The fill cells carry the rails, NWell, pSD and ThickGateOx of the template and
nothing else, so that a gap filled in a row keeps the wells and ThickGateOx
unbroken. ``make check`` puts every cell through ``signoff run
signoff/tehvrow.toml``. Its drc check runs the kit's DRC deck on each cell
between taps. It runs no antenna rules, and it runs the density rules only on
cells with density = true, which no cell of ``signoff/tehvrow.toml`` sets, so no
cell is checked for density. The abutment check runs the deck on every pair of
cells side by side in every flip, in rows that share rails. Above and below, a
cell meets itself and only a sample of the others.

Area against the kit's cells
----------------------------

The kit's 1.2 V cells of the same function show what the thick-oxide devices and
the taller row cost. Their sizes were read from the kit's cell LEF of
``sg13g2_stdcell`` (its standard-cell LEF under
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef``) with
``tehvrow.lef_reader.read_macros`` on commit 67a6157, and tehvrow's from the
committed LEF of ``views/lef``.

.. list-table::
   :header-rows: 1

   * - tehvrow cell
     - area (um2)
     - kit cell
     - kit area (um2)
     - ratio
   * - ``tehvrow_inv_x1``
     - 7.26 (1.44 x 5.04)
     - ``sg13g2_inv_1``
     - 5.44 (1.44 x 3.78)
     - 1.33
   * - ``tehvrow_inv_x2``
     - 12.10 (2.40 x 5.04)
     - ``sg13g2_inv_2``
     - 7.26 (1.92 x 3.78)
     - 1.67
   * - ``tehvrow_inv_x4``
     - 19.35 (3.84 x 5.04)
     - ``sg13g2_inv_4``
     - 10.89 (2.88 x 3.78)
     - 1.78
   * - ``tehvrow_inv_x8``
     - 36.29 (7.20 x 5.04)
     - ``sg13g2_inv_8``
     - 18.14 (4.80 x 3.78)
     - 2.00
   * - ``tehvrow_tiehi``, ``tehvrow_tielo``
     - 7.26 (1.44 x 5.04)
     - ``sg13g2_tiehi``, ``sg13g2_tielo``
     - 7.26 (1.92 x 3.78)
     - 1.00

The unit inverter costs only the row height, because both libraries fit one
finger pair in three sites. A wider inverter also pays the contacted gate pitch
of 0.83 um, set by the 0.45 um gate, against about 0.5 um for the kit's 0.13 um
gates, so the ratio grows with the number of fingers and reaches 2 at eight.
The kit's drives also differ: its inv_8 has Wn 5.92 um and Wp 8.96 um in eight
fingers, against 5.84 um and 17.52 um here, so equal names are not equal
currents. The tie cells are as large as the kit's, whose four devices take four
sites of the shorter row.
