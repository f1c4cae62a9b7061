tehvrow_inv_x8
==============

.. written by tehvrow.datasheet from the Liberty files and cells/tehvrow_inv_x8; the figures come from `make views`

Inverter of 8 unit pairs.

The cell computes Y = !A. Its area is 36.3 um2. The figures below were simulated on the netlist extracted from the layout, with ngspice and the kit's models.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - use
     - capacitance at typ_3p30V_25C (fF)
     - capacitance at slow_3p00V_125C (fF)
     - capacitance at fast_3p60V_m40C (fF)
   * - A
     - input
     - signal
     - 43.2
     - 41.4
     - 45.3
   * - Y
     - output
     - signal, Y = !A
     - 
     - 
     - 
   * - VDD
     - inout
     - supply
     - 
     - 
     - 
   * - VSS
     - inout
     - ground
     - 
     - 
     - 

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
     - 17.52u
     - 0.45u
     - 8
     - 1
   * - MN
     - sg13_hv_nmos
     - 5.84u
     - 0.45u
     - 8
     - 1

Timing
------

A to Y at typ_3p30V_25C, with an input slew of 350 ps (20 % to 80 %). Delays are taken at 50 % of VDD.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - rise delay (ps)
     - rise slew (ps)
     - fall delay (ps)
     - fall slew (ps)
   * - 4.00
     - 54.4
     - 54.2
     - 42.5
     - 51.7
   * - 200
     - 219
     - 186
     - 219
     - 195
   * - 1600
     - 875
     - 1070
     - 986
     - 1170

A to Y at slow_3p00V_125C, with an input slew of 350 ps (20 % to 80 %). Delays are taken at 50 % of VDD.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - rise delay (ps)
     - rise slew (ps)
     - fall delay (ps)
     - fall slew (ps)
   * - 4.00
     - 62.4
     - 63.9
     - 68.2
     - 58.9
   * - 200
     - 282
     - 250
     - 291
     - 248
   * - 1600
     - 1290
     - 1680
     - 1380
     - 1710

A to Y at fast_3p60V_m40C, with an input slew of 350 ps (20 % to 80 %). Delays are taken at 50 % of VDD.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - rise delay (ps)
     - rise slew (ps)
     - fall delay (ps)
     - fall slew (ps)
   * - 4.00
     - 46.6
     - 49.0
     - 30.4
     - 48.8
   * - 200
     - 178
     - 151
     - 175
     - 169
   * - 1600
     - 636
     - 730
     - 771
     - 894

Power
-----

Leakage from VDD in each input state:

.. list-table::
   :header-rows: 1

   * - corner
     - state
     - leakage (pW)
   * - typ_3p30V_25C
     - !A
     - 2.26
   * - typ_3p30V_25C
     - A
     - 6.17
   * - typ_3p30V_25C
     - worst (A)
     - 6.17
   * - slow_3p00V_125C
     - !A
     - 160
   * - slow_3p00V_125C
     - A
     - 921
   * - slow_3p00V_125C
     - worst (A)
     - 921
   * - fast_3p60V_m40C
     - !A
     - 0.219
   * - fast_3p60V_m40C
     - A
     - 34.4
   * - fast_3p60V_m40C
     - worst (A)
     - 34.4

Internal energy of each output edge at the middle of the grid, beyond leakage and the energy that charges the load. A negative figure means that the input edge pushed more charge into VDD through the gate capacitance than the cell drew from it.

.. list-table::
   :header-rows: 1

   * - corner
     - arc
     - load (fF)
     - rise (fJ)
     - fall (fJ)
   * - typ_3p30V_25C
     - A to Y
     - 200
     - 515
     - -11.8
   * - slow_3p00V_125C
     - A to Y
     - 200
     - 343
     - -74.8
   * - fast_3p60V_m40C
     - A to Y
     - 200
     - 855
     - 187

Fanout of four
--------------

A stage drives four copies of its own input capacitance, and its input slew is the output slew of an equal stage. The delay is the mean of the rise and fall delays, interpolated in the Liberty tables.

.. list-table::
   :header-rows: 1

   * - cell
     - delay (ps)
     - rise (ps)
     - fall (ps)
     - input capacitance (fF)
   * - tehvrow_inv_x8, typ_3p30V_25C
     - 144
     - 140
     - 147
     - 43.2
   * - tehvrow_inv_x8, slow_3p00V_125C
     - 209
     - 204
     - 214
     - 41.4
   * - tehvrow_inv_x8, fast_3p60V_m40C
     - 109
     - 105
     - 113
     - 45.3
