* tehvrow_inv_x1 behind 1 Gohm, so Y keeps its DC levels but never crosses 50 % in a run
.subckt tehvrow_inv_x1 A Y VDD VSS
X0 YI A VDD VDD sg13_hv_pmos w=2.19u l=0.45u
X1 YI A VSS VSS sg13_hv_nmos w=0.73u l=0.45u
R0 YI Y 1e9
.ends tehvrow_inv_x1
