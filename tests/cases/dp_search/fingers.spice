* tehvrow_buf_dp with one line a finger and gates on ladder nodes: INV2 3/3, INV3 2/2, M3 6, M6 3, M4 2, M5 1
.subckt tehvrow_buf_dp A Y VDD VSS
X1 n0 A VDD VDD sg13_hv_pmos w=2.19u l=0.45u
X2 n0 A VSS VSS sg13_hv_nmos w=0.73u l=0.45u
X3 n1 n0__gp1 VDD VDD sg13_hv_pmos w=2.19u l=0.45u
X4 n1 n0__gp1 VSS VSS sg13_hv_nmos w=0.73u l=0.45u
X5 VDD n0__gp2 n1__2 VDD sg13_hv_pmos w=2.19u l=0.45u
X6 VSS n0__gp2 n1__2 VSS sg13_hv_nmos w=0.73u l=0.45u
X7 n1__3 n0__gp3 VDD VDD sg13_hv_pmos w=2.19u l=0.45u
X8 n1__3 n0__gp3 VSS VSS sg13_hv_nmos w=0.73u l=0.45u
X9 n4 n1__gp1 VDD VDD sg13_hv_pmos w=2.19u l=0.45u
X10 n4 n1__gp1 VSS VSS sg13_hv_nmos w=0.73u l=0.45u
X11 VDD n1__gp2 n4__2 VDD sg13_hv_pmos w=2.19u l=0.45u
X12 VSS n1__gp2 n4__2 VSS sg13_hv_nmos w=0.73u l=0.45u
X13 n2 n1__gp3 VDD VDD sg13_hv_pmos w=2.19u l=0.45u
X14 VDD n1__gp4 n2 VDD sg13_hv_pmos w=2.19u l=0.45u
X15 n2__2 n1__gp5 VDD VDD sg13_hv_pmos w=2.19u l=0.45u
X16 VDD n1__gp6 n2__2 VDD sg13_hv_pmos w=2.19u l=0.45u
X17 n2__3 n1__gp7 VDD VDD sg13_hv_pmos w=2.19u l=0.45u
X18 VDD n1__gp8 n2__3 VDD sg13_hv_pmos
+ w=2.19u l=0.45u
X19 n3 n1__gp3 VSS VSS sg13_hv_nmos w=0.73u l=0.45u
X20 VSS n1__gp4 n3 VSS sg13_hv_nmos w=0.73u l=0.45u
X21 n3__2 n1__gp5 VSS VSS sg13_hv_nmos w=0.73u l=0.45u
X22 n2__4 n1__gp9 n4__3 VSS sg13_hv_nmos w=0.73u l=0.45u
X23 n4__3 n1__gp10 n2__4 VSS sg13_hv_nmos
+ w=0.73u l=0.45u
X24 n3__3 n1__gp9 n4__4 VDD sg13_hv_pmos w=2.19u l=0.45u
X25 Y n2__gp1 VDD VDD sg13_hv_pmos w=2.19u l=0.45u
X26 Y n3__gp1 VSS VSS sg13_hv_nmos w=0.73u l=0.45u
R1 n1 n1__2 0.5
R2 n1__2 n1__3 0.5
R3 n2 n2__2 1.2
R4 n2__3 n2__4 1.1
R5 n3 n3__2 0.9
R6 n3__2 n3__3 0.8
R7 n4 n4__2 0.3
R8 n4__3 n4__4 0.4
C1 n2 VSS 2f
C2 n3__3 VSS 1f
.ends
