* two NMOS fingers on one gate net that the extraction cut into two pieces joined by a few milliohms
.subckt gp_cell G D S VSS
X1 D G__1 S VSS sg13_hv_nmos w=0.73u l=0.45u
X2 S G__2 D VSS sg13_hv_nmos w=0.73u l=0.45u
X3 S G__2 D VSS sg13_hv_nmos w=0.73u l=0.45u
R1 G__1 G__2 0.004
R2 G G__2 10
.ends gp_cell
