* tehvrow_buf_dp at the drawn sizes, as the schematic netlist holds it
.subckt tehvrow_buf_dp A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MMINV1P n0 A VDD VDD sg13_hv_pmos w=2.19u l=0.45u ng=1 m=1
MMINV1N n0 A VSS VSS sg13_hv_nmos w=0.73u l=0.45u ng=1 m=1
MMINV2P N1 n0 VDD VDD sg13_hv_pmos w=6.57u l=0.45u ng=3 m=1
MMINV2N N1 n0 VSS VSS sg13_hv_nmos w=2.19u l=0.45u ng=3 m=1
MM3 N2 N1 VDD VDD sg13_hv_pmos w=37.23u l=0.45u ng=17 m=1
MM6 N3 N1 VSS VSS sg13_hv_nmos w=8.76u l=0.45u ng=12 m=1
MMINV3P N4 N1 VDD VDD sg13_hv_pmos w=10.95u l=0.45u ng=5 m=1
MMINV3N N4 N1 VSS VSS sg13_hv_nmos w=3.65u l=0.45u ng=5 m=1
MM4 N2 N1 N4 VSS sg13_hv_nmos w=5.84u l=0.45u ng=8 m=1
MM5 N3 N1 N4 VDD sg13_hv_pmos w=4.38u l=0.45u ng=2 m=1
MM1 Y N2 VDD VDD sg13_hv_pmos w=59.13u l=0.45u ng=27 m=1
MM2 Y N3 VSS VSS sg13_hv_nmos w=19.71u l=0.45u ng=27 m=1
.ends
