* tehvrow_inv_x1 with its VSS port left off the subcircuit line
.subckt tehvrow_inv_x1 A Y VDD
X0 Y A VDD VDD sg13_hv_pmos w=2.19u l=0.45u
X1 Y A VSS VSS sg13_hv_nmos w=0.73u l=0.45u
.ends tehvrow_inv_x1
