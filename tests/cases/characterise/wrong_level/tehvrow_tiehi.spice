* tehvrow_tiehi wired as a tie-low: the PMOS is the diode and the NMOS drives Y
.subckt tehvrow_tiehi Y VDD VSS
X0 gate gate VDD VDD sg13_hv_pmos w=2.19u l=0.45u
X1 Y gate VSS VSS sg13_hv_nmos w=0.73u l=0.45u
.ends tehvrow_tiehi
