tehvrow_buf_tp
==============

.. written by tehvrow.datasheet from the Liberty files, cells/tehvrow_buf_tp and the drive bench's results; the figures come from `make views`

Tapered buffer, four inverting stages of 1, 3, 9 and 27 units, the reference for the dual-path buffer.

The cell computes Y = A. Its area is 174 um2. The figures below were simulated on the netlist extracted from the layout, with ngspice and the kit's models.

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
     - 6.13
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
   * - MP1
     - sg13_hv_pmos
     - 2.19u
     - 0.45u
     - 1
     - 1
   * - MN1
     - sg13_hv_nmos
     - 0.73u
     - 0.45u
     - 1
     - 1
   * - MP2
     - sg13_hv_pmos
     - 6.57u
     - 0.45u
     - 3
     - 1
   * - MN2
     - sg13_hv_nmos
     - 2.19u
     - 0.45u
     - 3
     - 1
   * - MP3
     - sg13_hv_pmos
     - 19.71u
     - 0.45u
     - 9
     - 1
   * - MN3
     - sg13_hv_nmos
     - 6.57u
     - 0.45u
     - 9
     - 1
   * - MP4
     - sg13_hv_pmos
     - 59.13u
     - 0.45u
     - 27
     - 1
   * - MN4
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
     - 446
     - 27.2
     - 462
     - 23.7
   * - 675
     - 563
     - 151
     - 594
     - 161
   * - 5400
     - 1220
     - 1070
     - 1370
     - 1180

A to Y at slow_3p00V_125C, with an input slew of 400 ps (20 % to 80 %). Delays are taken at 50 % of VDD.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - rise delay (ps)
     - rise slew (ps)
     - fall delay (ps)
     - fall slew (ps)
   * - 2.70
     - 622
     - 39.8
     - 635
     - 35.9
   * - 675
     - 805
     - 236
     - 827
     - 238
   * - 5400
     - 1820
     - 1680
     - 1930
     - 1720

A to Y at fast_3p60V_m40C, with an input slew of 400 ps (20 % to 80 %). Delays are taken at 50 % of VDD.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - rise delay (ps)
     - rise slew (ps)
     - fall delay (ps)
     - fall slew (ps)
   * - 2.70
     - 348
     - 21.0
     - 365
     - 17.3
   * - 675
     - 430
     - 105
     - 464
     - 122
   * - 5400
     - 883
     - 733
     - 1060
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
     - 26.0
   * - typ_3p30V_25C
     - A
     - 16.2
   * - typ_3p30V_25C
     - worst (!A)
     - 26.0
   * - slow_3p00V_125C
     - !A
     - 3660
   * - slow_3p00V_125C
     - A
     - 1750
   * - slow_3p00V_125C
     - worst (!A)
     - 3660
   * - fast_3p60V_m40C
     - !A
     - 129
   * - fast_3p60V_m40C
     - A
     - 43.8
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
     - 1940
     - 1870
   * - slow_3p00V_125C
     - A to Y
     - 675
     - 1510
     - 1470
   * - fast_3p60V_m40C
     - A to Y
     - 675
     - 2530
     - 2430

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
     - 0.445
     - 1.47
     - 588
     - 621
     - 0.674
   * - slow_3p00V_125C
     - 0.399
     - 1.20
     - 847
     - 875
     - 0.612
   * - fast_3p60V_m40C
     - 0.496
     - 1.78
     - 444
     - 482
     - 0.737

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
     - 0.303
     - 0.272
     - 0.338
   * - output bar Y
     - Metal1
     - 0.880 um
     - 1
     - 0.880
     - 0.674
     - 0.612
     - 0.737
   * - Y bridge over the second gate feed
     - Metal2
     - 0.420 um
     - 1
     - 0.840
     - 0.674
     - 0.612
     - 0.737
   * - Via1 at each end of the Y bridge
     - Via1
     - one cut
     - 2
     - 0.400
     - 0.337
     - 0.306
     - 0.369
   * - drain straps of stage 4
     - Metal1
     - 0.160 um
     - 14
     - 0.160
     - 0.0482
     - 0.0437
     - 0.0527
   * - source straps of stage 4
     - Metal1
     - 0.160 um
     - 14
     - 0.160
     - 0.0318
     - 0.0285
     - 0.0354
   * - NMOS drain contacts of stage 4
     - Cont
     - one cut
     - 28
     - 0.300
     - 0.0241
     - 0.0218
     - 0.0263
   * - NMOS source contacts of stage 4
     - Cont
     - one cut
     - 28
     - 0.300
     - 0.0159
     - 0.0143
     - 0.0177

The rails are the row's, 0.440 um wide, and the row's grid feeds them only through its Metal4 straps, one VSS and one VDD strap in each gap between tap columns, every 36 um. In the gap that the cell fills, the VSS strap stands over 16.08 to 16.88 um and the VDD strap stands over 17.68 to 18.48 um from the cell's left edge, in either orientation. Each rail is taken as a uniform Metal1 resistor chain held at the straps of its net, and the whole supply current is drawn from it in equal parts at the 14 source columns beside the drain columns of Y. The table gives the segment that carries the most, for a lone cell and for a row of these cells with the neighbours' orientations that load it most. A negative position lies under the neighbour to the left.

.. list-table::
   :header-rows: 1

   * - placement
     - orientation
     - rail
     - segment (um)
     - share of the supply current
     - at typ_3p30V_25C (mA)
     - at slow_3p00V_125C (mA)
     - at fast_3p60V_m40C (mA)
   * - lone
     - N
     - VSS
     - 16.88 to 18.365
     - 53.3 %
     - 0.237
     - 0.213
     - 0.264
   * - lone
     - FN
     - VDD
     - 16.195 to 17.68
     - 53.3 %
     - 0.237
     - 0.213
     - 0.264
   * - row, left N, right FN
     - N
     - VSS
     - 16.88 to 18.365
     - 68.2 %
     - 0.303
     - 0.272
     - 0.338
   * - row, left N, right N
     - FN
     - VSS
     - -19.12 to -17.635
     - 68.2 %
     - 0.303
     - 0.272
     - 0.338

The worst segment carries 0.338 mA at fast_3p60V_m40C, within the 0.440 mA that the rail may carry.
