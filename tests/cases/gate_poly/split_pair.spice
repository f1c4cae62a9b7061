* the two fingers between different pairs of nets, so two groups of one
.subckt gp_cell G D S T VSS
X1 D G S VSS sg13_hv_nmos w=0.73u l=0.45u
X2 T G D VSS sg13_hv_nmos w=0.73u l=0.45u
.ends gp_cell
