* tehvrow_buf_dp at the drawn sizes in the extracted form: wire pieces joined by resistors, M3 and M4 in two
* lines each (one with drain and source swapped), and capacitors of 100 fF to VSS, 50 fF to VDD, 20 fF to Y
* and 30 fF to N3 on N2, and 80 fF to VSS on N3
.subckt tehvrow_buf_dp A Y VDD VSS
X0 n0 A VDD VDD sg13_hv_pmos w=2.19u l=0.45u
X1 n0 A VSS VSS sg13_hv_nmos w=0.73u l=0.45u
X2 N1 n0 VDD VDD sg13_hv_pmos w=6.57u l=0.45u ng=3
X3 N1 n0 VSS VSS sg13_hv_nmos w=2.19u l=0.45u ng=3
X4 N2__1 N1 VDD__1 VDD sg13_hv_pmos w=19.71u l=0.45u ng=9
X5 VDD__1 N1 N2__1 VDD sg13_hv_pmos w=17.52u l=0.45u ng=8
X6 N3__1 N1 VSS__1 VSS sg13_hv_nmos w=8.76u l=0.45u ng=12
X7 N4__1 N1 VDD VDD sg13_hv_pmos w=10.95u l=0.45u ng=5
X8 N4 N1 VSS VSS sg13_hv_nmos w=3.65u l=0.45u ng=5
X9 N2__2 N1 N4__2 VSS sg13_hv_nmos w=2.92u l=0.45u ng=4
X10 N4__2 N1 N2__2 VSS sg13_hv_nmos w=2.92u l=0.45u ng=4
X11 N3 N1 N4 VDD sg13_hv_pmos w=4.38u l=0.45u ng=2
X12 Y N2 VDD VDD sg13_hv_pmos w=59.13u l=0.45u ng=27
X13 Y N3__2 VSS VSS sg13_hv_nmos w=19.71u l=0.45u ng=27
R0 VDD VDD__1 5
R1 VSS VSS__1 8
R2 VSS__1 VSS 8
R3 N2__1 N2 20
R4 N2__2 N2 30
R5 N3__1 N3 10
R6 N3 N3__2 40
R7 N4 N4__2 15
R8 N4__1 N4 25
C0 N2__1 VSS 100f
C1 N2 VDD 50f
C2 N2__2 Y 20f
C3 N2 N3__1 30f
C4 N3__2 0 80f
.ends tehvrow_buf_dp
