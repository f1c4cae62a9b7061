tehvrow_buf_dp
==============

.. written by tehvrow.datasheet from the Liberty files, cells/tehvrow_buf_dp and the drive bench's results; the figures come from `make views`

Self-controlled dual-driving-path buffer: the output devices are switched off first and on after INV3, so they never conduct together.

The cell computes Y = A. Its area is 259 um2. The figures below were simulated on the netlist extracted from the layout, with ngspice and the kit's models.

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
     - 5.87
     - 5.64
     - 6.14
   * - Y
     - output
     - signal, Y = A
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
   * - MINV1P
     - sg13_hv_pmos
     - 2.19u
     - 0.45u
     - 1
     - 1
   * - MINV1N
     - sg13_hv_nmos
     - 0.73u
     - 0.45u
     - 1
     - 1
   * - MINV2P
     - sg13_hv_pmos
     - 6.57u
     - 0.45u
     - 3
     - 1
   * - MINV2N
     - sg13_hv_nmos
     - 2.19u
     - 0.45u
     - 3
     - 1
   * - M3
     - sg13_hv_pmos
     - 37.23u
     - 0.45u
     - 17
     - 1
   * - M6
     - sg13_hv_nmos
     - 8.76u
     - 0.45u
     - 12
     - 1
   * - MINV3P
     - sg13_hv_pmos
     - 10.95u
     - 0.45u
     - 5
     - 1
   * - MINV3N
     - sg13_hv_nmos
     - 3.65u
     - 0.45u
     - 5
     - 1
   * - M4
     - sg13_hv_nmos
     - 5.84u
     - 0.45u
     - 8
     - 1
   * - M5
     - sg13_hv_pmos
     - 4.38u
     - 0.45u
     - 2
     - 1
   * - M1
     - sg13_hv_pmos
     - 59.13u
     - 0.45u
     - 27
     - 1
   * - M2
     - sg13_hv_nmos
     - 19.71u
     - 0.45u
     - 27
     - 1

Timing
------

A to Y at typ_3p30V_25C, with an input slew of 400 ps (20 % to 80 %). Delays are taken at 50 % of VDD.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - rise delay (ps)
     - rise slew (ps)
     - fall delay (ps)
     - fall slew (ps)
   * - 2.70
     - 671
     - 33.8
     - 730
     - 48.8
   * - 675
     - 844
     - 179
     - 940
     - 204
   * - 5400
     - 1530
     - 1100
     - 1750
     - 1210

A to Y at slow_3p00V_125C, with an input slew of 400 ps (20 % to 80 %). Delays are taken at 50 % of VDD.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - rise delay (ps)
     - rise slew (ps)
     - fall delay (ps)
     - fall slew (ps)
   * - 2.70
     - 978
     - 52.9
     - 1020
     - 75.8
   * - 675
     - 1240
     - 276
     - 1330
     - 305
   * - 5400
     - 2300
     - 1710
     - 2480
     - 1770

A to Y at fast_3p60V_m40C, with an input slew of 400 ps (20 % to 80 %). Delays are taken at 50 % of VDD.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - rise delay (ps)
     - rise slew (ps)
     - fall delay (ps)
     - fall slew (ps)
   * - 2.70
     - 505
     - 24.5
     - 574
     - 34.1
   * - 675
     - 629
     - 126
     - 732
     - 152
   * - 5400
     - 1110
     - 761
     - 1360
     - 925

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
     - 28.3
   * - typ_3p30V_25C
     - A
     - 27.8
   * - typ_3p30V_25C
     - worst (!A)
     - 28.3
   * - slow_3p00V_125C
     - !A
     - 3820
   * - slow_3p00V_125C
     - A
     - 3400
   * - slow_3p00V_125C
     - worst (!A)
     - 3820
   * - fast_3p60V_m40C
     - !A
     - 129
   * - fast_3p60V_m40C
     - A
     - 117
   * - fast_3p60V_m40C
     - worst (!A)
     - 129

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
     - 675
     - 2600
     - 2710
   * - slow_3p00V_125C
     - A to Y
     - 675
     - 2040
     - 2120
   * - fast_3p60V_m40C
     - A to Y
     - 675
     - 3310
     - 3510

Drive
-----

The cell drives 1.00 pF at 100 MHz from an input whose edges take 0.500 ns from rail to rail, on the extracted netlist. The supply current is the average from VDD over one period, the output current the average magnitude of the load's current.

.. list-table::
   :header-rows: 1

   * - corner
     - supply current (mA)
     - power (mW)
     - rise delay (ps)
     - fall delay (ps)
     - output current (mA)
   * - typ_3p30V_25C
     - 0.492
     - 1.62
     - 876
     - 978
     - 0.693
   * - slow_3p00V_125C
     - 0.440
     - 1.32
     - 1290
     - 1390
     - 0.627
   * - fast_3p60V_m40C
     - 0.550
     - 1.98
     - 649
     - 757
     - 0.764

Each conductor but the rails is split into equal paths, and each path is taken to carry an equal share. The allowed average currents are those of the kit's document "SG13G2 Process Specification" (Metal1 1.00 mA/um, Metal2 2.00 mA/um, Cont 0.300 mA a cut, Via1 0.400 mA a cut). A contact on the output is charged with the whole output current, though it carries only the edges of its own device.

.. list-table::
   :header-rows: 1

   * - conductor
     - layer
     - width
     - paths
     - allowed a path (mA)
     - at typ_3p30V_25C (mA)
     - at slow_3p00V_125C (mA)
     - at fast_3p60V_m40C (mA)
   * - VDD and VSS rails, fed by the row's straps
     - Metal1
     - 0.440 um
     - worst segment
     - 0.440
     - 0.371
     - 0.332
     - 0.415
   * - output bar Y
     - Metal1
     - 0.880 um
     - 1
     - 0.880
     - 0.693
     - 0.627
     - 0.764
   * - drain straps of M1 and M2
     - Metal1
     - 0.160 um
     - 14
     - 0.160
     - 0.0495
     - 0.0448
     - 0.0545
   * - source straps of M1 and M2
     - Metal1
     - 0.160 um
     - 14
     - 0.160
     - 0.0351
     - 0.0314
     - 0.0393
   * - NMOS drain contacts of M2
     - Cont
     - one cut
     - 28
     - 0.300
     - 0.0247
     - 0.0224
     - 0.0273
   * - NMOS source contacts of M2
     - Cont
     - one cut
     - 28
     - 0.300
     - 0.0176
     - 0.0157
     - 0.0196
   * - PMOS drain contacts of M1
     - Cont
     - one cut
     - 84
     - 0.300
     - 0.00825
     - 0.00747
     - 0.00909
   * - PMOS source contacts of M1
     - Cont
     - one cut
     - 84
     - 0.300
     - 0.00585
     - 0.00523
     - 0.00654

The rails are the row's, 0.440 um wide, and the row's grid feeds them only through its Metal4 straps, one VSS and one VDD strap every 36 um. The cell carries its own ties, so it stands in for the tap columns it covers and can be placed at any site of the row. Each rail is taken as a uniform Metal1 resistor chain held at the straps of its net, and the whole supply current is drawn from it in equal parts at the 14 source columns beside the drain columns of Y. The cell is placed at each of the 75 sites of one column pitch, which puts the strap grid under it at every offset it can take. The table gives the segment that carries the most over these offsets, for a lone cell and for a row of these cells abutting on both sides with the neighbours' orientations that load it most, and where the straps of that rail stand over the cell in that worst case. Positions count from the cell's left edge, and a position below 0 or beyond the cell's width lies under a neighbour.

.. list-table::
   :header-rows: 1

   * - placement
     - orientation
     - rail
     - segment (um)
     - straps of the rail (um)
     - share of the supply current
     - at typ_3p30V_25C (mA)
     - at slow_3p00V_125C (mA)
     - at fast_3p60V_m40C (mA)
   * - lone
     - N
     - VDD
     - 27.6 to 27.62
     - 26.8 to 27.6
     - 69.3 %
     - 0.341
     - 0.305
     - 0.381
   * - lone
     - FN
     - VSS
     - 23.74 to 23.76
     - 23.76 to 24.56
     - 69.3 %
     - 0.341
     - 0.305
     - 0.381
   * - row, left N, right FN
     - N
     - VDD
     - 27.6 to 27.62
     - 26.8 to 27.6
     - 75.5 %
     - 0.371
     - 0.332
     - 0.415
   * - row, left N, right N
     - FN
     - VSS
     - 23.74 to 23.76
     - 23.76 to 24.56
     - 75.5 %
     - 0.371
     - 0.332
     - 0.415

The worst segment carries 0.415 mA at fast_3p60V_m40C, within the 0.440 mA that the rail may carry.
