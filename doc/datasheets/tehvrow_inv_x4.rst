tehvrow_inv_x4
==============

.. written by tehvrow.datasheet from the Liberty files and cells/tehvrow_inv_x4; the figures come from `make views`

Inverter of 4 unit pairs.

The cell computes Y = !A. Its area is 19.4 um2. The figures below were simulated on the netlist extracted from the layout, with ngspice and the kit's models.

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
     - 21.9
     - 21.0
     - 23.0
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
     - 8.76u
     - 0.45u
     - 4
     - 1
   * - MN
     - sg13_hv_nmos
     - 2.92u
     - 0.45u
     - 4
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
     - 64.1
     - 61.5
     - 52.3
     - 59.8
   * - 100
     - 221
     - 187
     - 220
     - 196
   * - 800
     - 876
     - 1070
     - 987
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
     - 75.1
     - 73.2
     - 80.8
     - 68.8
   * - 100
     - 283
     - 251
     - 293
     - 249
   * - 800
     - 1300
     - 1680
     - 1390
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
     - 54.6
     - 55.2
     - 38.4
     - 55.9
   * - 100
     - 179
     - 151
     - 176
     - 170
   * - 800
     - 637
     - 730
     - 772
     - 895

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
     - 1.13
   * - typ_3p30V_25C
     - A
     - 3.09
   * - typ_3p30V_25C
     - worst (A)
     - 3.09
   * - slow_3p00V_125C
     - !A
     - 80.1
   * - slow_3p00V_125C
     - A
     - 461
   * - slow_3p00V_125C
     - worst (A)
     - 461
   * - fast_3p60V_m40C
     - !A
     - 0.110
   * - fast_3p60V_m40C
     - A
     - 17.2
   * - fast_3p60V_m40C
     - worst (A)
     - 17.2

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
     - 100
     - 262
     - -2.31
   * - slow_3p00V_125C
     - A to Y
     - 100
     - 176
     - -34.3
   * - fast_3p60V_m40C
     - A to Y
     - 100
     - 433
     - 97.3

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
   * - tehvrow_inv_x4, typ_3p30V_25C
     - 147
     - 144
     - 150
     - 21.9
   * - tehvrow_inv_x4, slow_3p00V_125C
     - 214
     - 209
     - 219
     - 21.0
   * - tehvrow_inv_x4, fast_3p60V_m40C
     - 111
     - 107
     - 116
     - 23.0
