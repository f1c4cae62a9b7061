* three NMOS fingers on the gate bar that holds two
.subckt gp_cell G D S VSS
X1 D G S VSS sg13_hv_nmos w=0.73u l=0.45u
X2 S G D VSS sg13_hv_nmos w=0.73u l=0.45u
X3 D G S VSS sg13_hv_nmos w=0.73u l=0.45u
.ends gp_cell
