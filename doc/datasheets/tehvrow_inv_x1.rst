tehvrow_inv_x1
==============

.. written by tehvrow.datasheet from the Liberty files and cells/tehvrow_inv_x1; the figures come from `make views`

Unit inverter, the reference for the sizes of the library.

The cell computes Y = !A. Its area is 7.26 um2. The figures below were simulated on the netlist extracted from the layout, with ngspice and the kit's models.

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
     - 5.63
     - 5.41
     - 5.91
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
   * - 1.00
     - 69.2
     - 65.6
     - 57.8
     - 63.9
   * - 25.0
     - 223
     - 188
     - 223
     - 198
   * - 200
     - 878
     - 1070
     - 989
     - 1180

A to Y at slow_3p00V_125C, with an input slew of 350 ps (20 % to 80 %). Delays are taken at 50 % of VDD.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - rise delay (ps)
     - rise slew (ps)
     - fall delay (ps)
     - fall slew (ps)
   * - 1.00
     - 82.3
     - 79.0
     - 88.7
     - 74.4
   * - 25.0
     - 286
     - 255
     - 296
     - 252
   * - 200
     - 1300
     - 1680
     - 1390
     - 1720

A to Y at fast_3p60V_m40C, with an input slew of 350 ps (20 % to 80 %). Delays are taken at 50 % of VDD.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - rise delay (ps)
     - rise slew (ps)
     - fall delay (ps)
     - fall slew (ps)
   * - 1.00
     - 58.4
     - 58.3
     - 42.5
     - 59.1
   * - 25.0
     - 180
     - 152
     - 178
     - 171
   * - 200
     - 638
     - 732
     - 773
     - 897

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
     - 0.288
   * - typ_3p30V_25C
     - A
     - 0.773
   * - typ_3p30V_25C
     - worst (A)
     - 0.773
   * - slow_3p00V_125C
     - !A
     - 20.2
   * - slow_3p00V_125C
     - A
     - 116
   * - slow_3p00V_125C
     - worst (A)
     - 116
   * - fast_3p60V_m40C
     - !A
     - 0.0279
   * - fast_3p60V_m40C
     - A
     - 4.30
   * - fast_3p60V_m40C
     - worst (A)
     - 4.30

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
     - 25.0
     - 68.0
     - 1.40
   * - slow_3p00V_125C
     - A to Y
     - 25.0
     - 46.1
     - -6.53
   * - fast_3p60V_m40C
     - A to Y
     - 25.0
     - 111
     - 26.2

Fanout of four
--------------

A stage drives four copies of its own input capacitance, and its input slew is the output slew of an equal stage. The delay is the mean of the rise and fall delays, interpolated in the Liberty tables. The figures of sg13g2_stdcell_hv's inv_1 are quoted from a schematic-level simulation of that library, which is not installed here, so they were not simulated again.

.. list-table::
   :header-rows: 1

   * - cell
     - delay (ps)
     - rise (ps)
     - fall (ps)
     - input capacitance (fF)
   * - tehvrow_inv_x1, typ_3p30V_25C
     - 153
     - 149
     - 157
     - 5.63
   * - tehvrow_inv_x1, slow_3p00V_125C
     - 224
     - 219
     - 230
     - 5.41
   * - tehvrow_inv_x1, fast_3p60V_m40C
     - 116
     - 111
     - 120
     - 5.91
   * - sg13g2_stdcell_hv inv_1, typical
     - 142
     - 
     - 
     - 5.87
