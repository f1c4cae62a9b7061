tehvrow_tielo
=============

.. written by tehvrow.datasheet from the Liberty files and cells/tehvrow_tielo; the figures come from `make views`

Tie-low cell, an NMOS that drives Y to VSS while a diode-connected PMOS holds its gate high.

The cell has no input and ties Y = 0. Its area is 7.26 um2. The figures below were simulated on the netlist extracted from the layout, with ngspice and the kit's models.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - use
   * - Y
     - output
     - signal, Y = 0
   * - VDD
     - inout
     - supply
   * - VSS
     - inout
     - ground

Devices
-------

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W
     - L
     - fingers
     - m
   * - MP
     - sg13_hv_pmos
     - 2.19u
     - 0.45u
     - 1
     - 1
   * - MN
     - sg13_hv_nmos
     - 0.73u
     - 0.45u
     - 1
     - 1

Power
-----

Leakage from VDD in its one state:

.. list-table::
   :header-rows: 1

   * - corner
     - state
     - leakage (pW)
   * - typ_3p30V_25C
     - no input
     - 0
   * - slow_3p00V_125C
     - no input
     - 0
   * - fast_3p60V_m40C
     - no input
     - 0

A leakage of 0 is a supply current below the floor of the characterisation, where ngspice resolves only round-off.
