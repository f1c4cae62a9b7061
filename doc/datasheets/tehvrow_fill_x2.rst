tehvrow_fill_x2
===============

.. written by tehvrow.datasheet from the Liberty files and cells/tehvrow_fill_x2; the figures come from `make views`

Fill cell of two sites.

The cell has no logic and no signal pin. It continues the rails, wells and implants across a gap in a row. Its area is 4.84 um2.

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
