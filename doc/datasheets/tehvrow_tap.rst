tehvrow_tap
===========

.. written by tehvrow.datasheet from the Liberty files and cells/tehvrow_tap; the figures come from `make views`

Tap cell, the substrate and NWell ties of the tapless cells.

The cell has no logic and no signal pin. It ties the substrate to VSS and the NWell to VDD for the tapless cells of its rows. Its area is 7.26 um2.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - use
   * - VDD
     - inout
     - supply
   * - VSS
     - inout
     - ground
