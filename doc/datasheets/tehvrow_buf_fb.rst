tehvrow_buf_fb
==============

.. written by tehvrow.datasheet from the Liberty files, cells/tehvrow_buf_fb and the drive bench's results; the figures come from `make views`

Feedback buffer: a NAND2 drives the output PMOS and a NOR2 the output NMOS, each gated by a feedback inverter on the other's gate, so neither output device turns on until the other is off.

The cell computes Y = A. Its area is 230 um2. The figures below were simulated on the netlist extracted from the layout, with ngspice and the kit's models.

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
   * - MNANDP1
     - sg13_hv_pmos
     - 15.33u
     - 0.45u
     - 7
     - 1
   * - MNANDP3
     - sg13_hv_pmos
     - 2.19u
     - 0.45u
     - 1
     - 1
   * - MNANDN3
     - sg13_hv_nmos
     - 2.92u
     - 0.45u
     - 4
     - 1
   * - MNANDN1
     - sg13_hv_nmos
     - 2.92u
     - 0.45u
     - 4
     - 1
   * - MNORN1
     - sg13_hv_nmos
     - 4.38u
     - 0.45u
     - 6
     - 1
   * - MNORN2
     - sg13_hv_nmos
     - 0.73u
     - 0.45u
     - 1
     - 1
   * - MNORP2
     - sg13_hv_pmos
     - 6.57u
     - 0.45u
     - 3
     - 1
   * - MNORP1
     - sg13_hv_pmos
     - 6.57u
     - 0.45u
     - 3
     - 1
   * - MFB2P
     - sg13_hv_pmos
     - 2.19u
     - 0.45u
     - 1
     - 1
   * - MFB2N
     - sg13_hv_nmos
     - 0.73u
     - 0.45u
     - 1
     - 1
   * - MFB3P
     - sg13_hv_pmos
     - 2.19u
     - 0.45u
     - 1
     - 1
   * - MFB3N
     - sg13_hv_nmos
     - 0.73u
     - 0.45u
     - 1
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
     - 668
     - 39.7
     - 702
     - 43.7
   * - 675
     - 866
     - 196
     - 912
     - 205
   * - 5400
     - 1570
     - 1110
     - 1720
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
     - 967
     - 61.6
     - 1010
     - 68.9
   * - 675
     - 1270
     - 300
     - 1320
     - 306
   * - 5400
     - 2350
     - 1720
     - 2480
     - 1760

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
     - 28.9
     - 532
     - 30.5
   * - 675
     - 649
     - 139
     - 689
     - 152
   * - 5400
     - 1140
     - 762
     - 1320
     - 920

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
     - 27.1
   * - typ_3p30V_25C
     - A
     - 17.6
   * - typ_3p30V_25C
     - worst (!A)
     - 27.1
   * - slow_3p00V_125C
     - !A
     - 3870
   * - slow_3p00V_125C
     - A
     - 1900
   * - slow_3p00V_125C
     - worst (!A)
     - 3870
   * - fast_3p60V_m40C
     - !A
     - 138
   * - fast_3p60V_m40C
     - A
     - 52.4
   * - fast_3p60V_m40C
     - worst (!A)
     - 138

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
     - 2180
     - 2120
   * - slow_3p00V_125C
     - A to Y
     - 675
     - 1730
     - 1680
   * - fast_3p60V_m40C
     - A to Y
     - 675
     - 2770
     - 2690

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
     - 0.462
     - 1.52
     - 904
     - 951
     - 0.690
   * - slow_3p00V_125C
     - 0.415
     - 1.24
     - 1330
     - 1380
     - 0.626
   * - fast_3p60V_m40C
     - 0.512
     - 1.84
     - 673
     - 714
     - 0.757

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
     - 0.348
     - 0.313
     - 0.386
   * - output bar Y
     - Metal1
     - 0.880 um
     - 1
     - 0.880
     - 0.690
     - 0.626
     - 0.757
   * - drain straps of M1 and M2
     - Metal1
     - 0.160 um
     - 14
     - 0.160
     - 0.0493
     - 0.0447
     - 0.0541
   * - source straps of M1 and M2
     - Metal1
     - 0.160 um
     - 14
     - 0.160
     - 0.0330
     - 0.0296
     - 0.0365
   * - NMOS drain contacts of M2
     - Cont
     - one cut
     - 28
     - 0.300
     - 0.0246
     - 0.0223
     - 0.0270
   * - NMOS source contacts of M2
     - Cont
     - one cut
     - 28
     - 0.300
     - 0.0165
     - 0.0148
     - 0.0183
   * - PMOS drain contacts of M1
     - Cont
     - one cut
     - 84
     - 0.300
     - 0.00821
     - 0.00745
     - 0.00901
   * - PMOS source contacts of M1
     - Cont
     - one cut
     - 84
     - 0.300
     - 0.00549
     - 0.00494
     - 0.00609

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
     - 21.84 to 21.93
     - 21.04 to 21.84
     - 69.1 %
     - 0.319
     - 0.287
     - 0.354
   * - lone
     - FN
     - VSS
     - 23.67 to 23.76
     - 23.76 to 24.56
     - 69.1 %
     - 0.319
     - 0.287
     - 0.354
   * - row, left N, right FN
     - N
     - VDD
     - 21.84 to 21.93
     - 21.04 to 21.84
     - 75.4 %
     - 0.348
     - 0.313
     - 0.386
   * - row, left N, right N
     - FN
     - VSS
     - 23.67 to 23.76
     - 23.76 to 24.56
     - 75.4 %
     - 0.348
     - 0.313
     - 0.386

The worst segment carries 0.386 mA at fast_3p60V_m40C, within the 0.440 mA that the rail may carry.
