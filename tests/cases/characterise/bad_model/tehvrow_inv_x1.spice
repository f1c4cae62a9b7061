* tehvrow_inv_x1 whose NMOS names a model that no kit has, so ngspice stops
.subckt tehvrow_inv_x1 A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos w=2.19u l=0.45u
X1 Y A VSS VSS nokit_nmos w=0.73u l=0.45u
.ends tehvrow_inv_x1
