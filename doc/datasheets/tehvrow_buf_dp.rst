tehvrow_buf_dp
==============

.. written by tehvrow.datasheet from the Liberty files, cells/tehvrow_buf_dp and the drive bench's results; the figures come from `make views`

Self-controlled dual-driving-path buffer: the output devices are switched off first and on after INV3, so they never conduct together.

The cell computes Y = A. Its area is 298 um2. The figures below were simulated on the netlist extracted from the layout, with ngspice and the kit's models.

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
     - 10.95u
     - 0.45u
     - 5
     - 1
   * - MINV2N
     - sg13_hv_nmos
     - 3.65u
     - 0.45u
     - 5
     - 1
   * - M3
     - sg13_hv_pmos
     - 43.80u
     - 0.45u
     - 20
     - 1
   * - M6
     - sg13_hv_nmos
     - 7.30u
     - 0.45u
     - 10
     - 1
   * - MINV3P
     - sg13_hv_pmos
     - 17.52u
     - 0.45u
     - 8
     - 1
   * - MINV3N
     - sg13_hv_nmos
     - 5.84u
     - 0.45u
     - 8
     - 1
   * - M4
     - sg13_hv_nmos
     - 9.49u
     - 0.45u
     - 13
     - 1
   * - M5
     - sg13_hv_pmos
     - 8.76u
     - 0.45u
     - 4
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
     - 646
     - 26.9
     - 676
     - 33.8
   * - 675
     - 795
     - 167
     - 848
     - 180
   * - 5400
     - 1470
     - 1110
     - 1640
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
     - 920
     - 41.9
     - 936
     - 52.1
   * - 675
     - 1150
     - 256
     - 1190
     - 267
   * - 5400
     - 2190
     - 1710
     - 2320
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
     - 496
     - 19.4
     - 535
     - 23.9
   * - 675
     - 603
     - 117
     - 665
     - 135
   * - 5400
     - 1080
     - 764
     - 1280
     - 926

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
     - 30.2
   * - typ_3p30V_25C
     - A
     - 34.5
   * - typ_3p30V_25C
     - worst (A)
     - 34.5
   * - slow_3p00V_125C
     - !A
     - 4070
   * - slow_3p00V_125C
     - A
     - 4290
   * - slow_3p00V_125C
     - worst (A)
     - 4290
   * - fast_3p60V_m40C
     - !A
     - 138
   * - fast_3p60V_m40C
     - A
     - 160
   * - fast_3p60V_m40C
     - worst (A)
     - 160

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
     - 3010
     - 3260
   * - slow_3p00V_125C
     - A to Y
     - 675
     - 2360
     - 2540
   * - fast_3p60V_m40C
     - A to Y
     - 675
     - 3870
     - 4240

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
     - 0.520
     - 1.72
     - 818
     - 875
     - 0.695
   * - slow_3p00V_125C
     - 0.464
     - 1.39
     - 1190
     - 1240
     - 0.628
   * - fast_3p60V_m40C
     - 0.584
     - 2.10
     - 616
     - 681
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
     - 0.391
     - 0.348
     - 0.439
   * - output bar Y
     - Metal1
     - 0.880 um
     - 1
     - 0.880
     - 0.695
     - 0.628
     - 0.764
   * - drain straps of M1 and M2
     - Metal1
     - 0.160 um
     - 14
     - 0.160
     - 0.0496
     - 0.0449
     - 0.0546
   * - source straps of M1 and M2
     - Metal1
     - 0.160 um
     - 14
     - 0.160
     - 0.0372
     - 0.0332
     - 0.0417
   * - NMOS drain contacts of M2
     - Cont
     - one cut
     - 28
     - 0.300
     - 0.0248
     - 0.0224
     - 0.0273
   * - NMOS source contacts of M2
     - Cont
     - one cut
     - 28
     - 0.300
     - 0.0186
     - 0.0166
     - 0.0209
   * - PMOS drain contacts of M1
     - Cont
     - one cut
     - 84
     - 0.300
     - 0.00827
     - 0.00748
     - 0.00910
   * - PMOS source contacts of M1
     - Cont
     - one cut
     - 84
     - 0.300
     - 0.00619
     - 0.00553
     - 0.00696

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
     - VSS
     - 35.12 to 35.195
     - 34.32 to 35.12
     - 69.1 %
     - 0.360
     - 0.321
     - 0.404
   * - lone
     - FN
     - VDD
     - 23.845 to 23.92
     - 23.92 to 24.72
     - 69.1 %
     - 0.360
     - 0.321
     - 0.404
   * - row, left N, right FN
     - N
     - VSS
     - 35.12 to 35.195
     - 34.32 to 35.12
     - 75.1 %
     - 0.391
     - 0.348
     - 0.439
   * - row, left N, right N
     - FN
     - VDD
     - 23.845 to 23.92
     - 23.92 to 24.72
     - 75.1 %
     - 0.391
     - 0.348
     - 0.439

The worst segment carries 0.439 mA at fast_3p60V_m40C, within the 0.440 mA that the rail may carry.
