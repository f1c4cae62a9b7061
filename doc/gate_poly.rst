Gate feeds and gate poly
========================

The wide stages of ``tehvrow_buf_tp`` and ``tehvrow_buf_dp`` hang their fingers
on poly bars in the gap between the NMOS and PMOS bands. Each bar is fed at
several points, as the kit's own buffers feed theirs, with two contacts at each
feed, and is as tall as the gap allows. Where a bar reaches past Metal1 of
another net, its feeds are reached through Metal2.

.. list-table::
   :header-rows: 1

   * - cell
     - bar
     - fingers
     - height (um)
     - feeds
   * - ``tehvrow_buf_tp``
     - stage 3
     - 9
     - 1.10
     - each of its four source columns, under stage 2's channel
   * - ``tehvrow_buf_tp``
     - stage 4
     - 27
     - 1.10
     - its first gate, from stage 3's last drain in Metal1, and source column 27
       of its strip, from a Metal2 strap over the NMOS band
   * - ``tehvrow_buf_dp``
     - N1
     - 49
     - 1.10
     - INV3's first source column, under INV2's channel, and the gap between M4
       and M6, through Metal2 over the PMOS band
   * - ``tehvrow_buf_dp``
     - N2 (M1)
     - 27
     - 0.46
     - both ends, in the tie column before the output stage and in the last tie
       column, joined by Metal2 over the NMOS band
   * - ``tehvrow_buf_dp``
     - N3 (M2)
     - 27
     - 0.46
     - both ends, as N2, joined by Metal2 over the PMOS band

A bar is 1.10 um tall where it has the gap to itself, which is the gap of
1.24 um less 0.07 um (Gat.d) on either side. The output bars of
``tehvrow_buf_dp`` share the gap, 0.18 um (Gat.b) apart.

The output bars of ``tehvrow_buf_dp`` are fed only at their ends, because a feed
inside the output stage must sit in a notch of the Y bar. A notch leaves 0.45 um
of the 0.88 um bar, and the drive bench found 0.763 mA a path in it at the fast
corner, over the 0.45 mA that Metal1 of that width may carry. Stage 4 of
``tehvrow_buf_tp`` has no tie column at its far end, so its second feed stands
inside the stage. The Y bar is cut there, and a Metal2 bridge 0.42 um wide with
two Via1 at each end carries the output across. The drive bench holds the bridge
and its Via1 to the current densities of ``tech/current_density.toml``.

Gate-poly bench
---------------

The kit's Magic extraction gives GatPoly no resistance, so each bar is one node
of the extracted netlist, and every check of sign-off that simulates the
extracted netlist sees the gates of all fingers switch together. With several
feeds, Magic cuts a bar into pieces that it joins with a few milliohms, which
is no resistance either.

``python -m tehvrow.gate_poly`` puts the bars back. It reads the cell's GDS,
finds each poly net that carries fingers and the contacts on it, and builds a
ladder with a node at each finger and each feed. Between two nodes the ladder
has 7.0 ohm a square times the integral of dx over the bar's height, and each
feed joins the extracted gate node through 15 ohm a contact. Both values come
from the kit's typical interconnect technology file (the GatPoly conductor and
the Cont via). A finger's own poly from the bar to its channel, about one square
on one finger's gate, is left out, and so is the poly over the channel. The
kit's PSP models have a gate resistance parameter (rshg) of their own, whose
effect was not checked here. The metal that joins the feeds of one bar is taken
as one node, as the extraction leaves it. The fingers are matched to the
devices of the extracted netlist by type and by the nets of their drain and
source, and a poly net that matches no gate net, or more than one, stops the
bench.

The bench then runs the paper's stimulus, that of ``benches/dead_time.sp``
(100 MHz, 0.5 ns input edges, 1 pF), once on the netlist with the ladders and
once on the netlist as extracted. It reports the dead time of the worst finger
pair in each direction: on a rising output, from the last NMOS output finger
whose gate falls through VTN to the first PMOS output finger whose gate falls
through VDD less VTP, and on a falling output the converse. It also reports the
50 % delays and how far the ladders move them. The fingers of the output stage
of ``tehvrow_buf_tp`` share one gate each, so its dead times are negative, the
time for which every pair conducts together. On the netlist as extracted the
bench reads the gate pieces of the fingers, while the locked dead-time rows read
N2 and N3 at their labels, behind some metal. In the run named below the two
agreed within 0.6 ps at every corner.

Sign-off runs the bench at every corner as the command benches ``gate_poly_dp``
and ``gate_poly_tp`` of ``signoff/tehvrow.toml``. The binding rows
``dead_time_rise_poly`` and ``dead_time_fall_poly`` hold the dual-path buffer's
dead times with the ladders to the specification's 10 ps, as the locked rows do
without them. Stretch rows report the delay shift of both buffers against 5 ps.
``signoff sim signoff/tehvrow.toml gate_poly_dp`` runs one bench alone, and
``python -m tehvrow.gate_poly --cell CELL --corner CORNER --folder DIR`` runs it
on ``build/gds`` and ``build/extracted``. Each run writes ``gate_poly.txt`` with
each bar's resistance, its feeds and the largest resistance from a finger to a
feed, and the ngspice time of both decks. In the run named below, sign-off's six
runs of the bench took 10.9 CPU-minutes of ngspice, 7.6 of them for the
dual-path buffer.

Figures
-------

Before the gate feeds were redrawn, every wide stage was fed by one contact at
or near one end of a bar 0.30 um tall. Those figures come from the bench run outside sign-off on
the GDS and extracted netlists of commit eb7f94c, as ``python -m
tehvrow.gate_poly --cell CELL --gds GDS --netlist NETLIST --corner CORNER``.
The figures after come from sign-off's benches in ``bash .ci/run`` on a fresh clone of commit e6ae650.

Dead time of the worst finger pair of ``tehvrow_buf_dp``, in ps:

.. list-table::
   :header-rows: 1

   * - corner
     - edge
     - before, extracted
     - before, poly in
     - after, extracted
     - after, poly in
   * - typ_3p30V_25C
     - rise
     - 94.3
     - 81.8
     - 91.3
     - 89.3
   * - typ_3p30V_25C
     - fall
     - 69.8
     - 49.5
     - 72.9
     - 69.7
   * - slow_3p00V_125C
     - rise
     - 140.0
     - 127.7
     - 134.9
     - 133.0
   * - slow_3p00V_125C
     - fall
     - 90.1
     - 71.1
     - 91.6
     - 88.8
   * - fast_3p60V_m40C
     - rise
     - 68.8
     - 56.0
     - 66.6
     - 64.6
   * - fast_3p60V_m40C
     - fall
     - 64.3
     - 42.2
     - 68.3
     - 64.6

Delays, in ps:

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - edge
     - before, extracted
     - before, poly in
     - after, extracted
     - after, poly in
   * - ``tehvrow_buf_tp``
     - typ_3p30V_25C
     - rise
     - 577.3
     - 586.4
     - 587.7
     - 588.6
   * - ``tehvrow_buf_tp``
     - typ_3p30V_25C
     - fall
     - 610.8
     - 620.5
     - 621.3
     - 622.2
   * - ``tehvrow_buf_tp``
     - slow_3p00V_125C
     - rise
     - 830.6
     - 839.4
     - 846.8
     - 847.7
   * - ``tehvrow_buf_tp``
     - slow_3p00V_125C
     - fall
     - 859.1
     - 868.7
     - 875.2
     - 876.1
   * - ``tehvrow_buf_tp``
     - fast_3p60V_m40C
     - rise
     - 437.1
     - 446.4
     - 444.4
     - 445.3
   * - ``tehvrow_buf_tp``
     - fast_3p60V_m40C
     - fall
     - 474.2
     - 484.3
     - 481.7
     - 482.6
   * - ``tehvrow_buf_dp``
     - typ_3p30V_25C
     - rise
     - 858.0
     - 871.9
     - 875.5
     - 877.8
   * - ``tehvrow_buf_dp``
     - typ_3p30V_25C
     - fall
     - 947.9
     - 957.1
     - 977.8
     - 979.4
   * - ``tehvrow_buf_dp``
     - slow_3p00V_125C
     - rise
     - 1265.9
     - 1279.4
     - 1293.6
     - 1295.9
   * - ``tehvrow_buf_dp``
     - slow_3p00V_125C
     - fall
     - 1344.2
     - 1353.1
     - 1389.7
     - 1391.4
   * - ``tehvrow_buf_dp``
     - fast_3p60V_m40C
     - rise
     - 636.9
     - 651.5
     - 648.8
     - 651.2
   * - ``tehvrow_buf_dp``
     - fast_3p60V_m40C
     - fall
     - 735.3
     - 745.3
     - 757.0
     - 758.5

Before, the poly cut the dual-path buffer's falling dead time by up to 22 ps and
added up to 15 ps of delay to either buffer. After, it moves no dead time by
more than 3.7 ps and no delay by more than 2.4 ps. The redrawn feeds add
capacitance of their own, Metal2 and wider poly on N1, N2 and N3 above all. With
the poly in, the delays of ``tehvrow_buf_tp`` moved by -1.7 ps to +8.3 ps and
those of ``tehvrow_buf_dp`` by -0.3 ps to +38.3 ps, the fall at the slow corner
most, and the dual-path buffer's dead times with the poly in grew by 5.3 ps to
22.4 ps.

The dual-path buffer was then resized (``doc/dual_path_buffer.rst``, Choice of
sizes). On the resized layout, in ``bash .ci/run`` on a fresh clone of commit e131496, its worst-pair dead times with the poly
in were 31.2 and 29.8 ps typical, 49.2 and 39.1 ps slow and 20.9 and 28.7 ps fast
(rise and fall), 1.5 ps to 4.2 ps below those of the netlist as extracted, and
the poly moved its delays by 2.0 ps to 3.0 ps.
