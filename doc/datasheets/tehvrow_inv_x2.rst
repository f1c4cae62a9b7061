tehvrow_inv_x2
==============

.. written by tehvrow.datasheet from the Liberty files and cells/tehvrow_inv_x2; the figures come from `make views`

Inverter of 2 unit pairs.

The cell computes Y = !A. Its area is 12.1 um2. The figures below were simulated on the netlist extracted from the layout, with ngspice and the kit's models.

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
     - 11.3
     - 10.8
     - 11.8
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
     - 4.38u
     - 0.45u
     - 2
     - 1
   * - MN
     - sg13_hv_nmos
     - 1.46u
     - 0.45u
     - 2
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
   * - 2.00
     - 70.4
     - 66.5
     - 59.1
     - 64.9
   * - 50.0
     - 223
     - 189
     - 224
     - 198
   * - 400
     - 878
     - 1070
     - 990
     - 1180

A to Y at slow_3p00V_125C, with an input slew of 350 ps (20 % to 80 %). Delays are taken at 50 % of VDD.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - rise delay (ps)
     - rise slew (ps)
     - fall delay (ps)
     - fall slew (ps)
   * - 2.00
     - 84.0
     - 80.1
     - 90.4
     - 75.6
   * - 50.0
     - 287
     - 255
     - 297
     - 253
   * - 400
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
   * - 2.00
     - 59.4
     - 59.1
     - 43.6
     - 60.0
   * - 50.0
     - 181
     - 153
     - 178
     - 171
   * - 400
     - 638
     - 732
     - 774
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
     - 0.577
   * - typ_3p30V_25C
     - A
     - 1.55
   * - typ_3p30V_25C
     - worst (A)
     - 1.55
   * - slow_3p00V_125C
     - !A
     - 40.4
   * - slow_3p00V_125C
     - A
     - 232
   * - slow_3p00V_125C
     - worst (A)
     - 232
   * - fast_3p60V_m40C
     - !A
     - 0.0558
   * - fast_3p60V_m40C
     - A
     - 8.59
   * - fast_3p60V_m40C
     - worst (A)
     - 8.59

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
     - 50.0
     - 138
     - 2.68
   * - slow_3p00V_125C
     - A to Y
     - 50.0
     - 94.2
     - -13.1
   * - fast_3p60V_m40C
     - A to Y
     - 50.0
     - 224
     - 52.2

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
   * - tehvrow_inv_x2, typ_3p30V_25C
     - 154
     - 150
     - 158
     - 11.3
   * - tehvrow_inv_x2, slow_3p00V_125C
     - 226
     - 220
     - 231
     - 10.8
   * - tehvrow_inv_x2, fast_3p60V_m40C
     - 116
     - 112
     - 121
     - 11.8
