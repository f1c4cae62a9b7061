* an inverter whose output NMOS is missing
.subckt paper_no_nmos A Y VDD VSS
XP Y A VDD VDD sg13_hv_pmos w=2.19u l=0.45u
.ends paper_no_nmos

* an inverter whose output net is not a port
.subckt paper_no_y A Z VDD VSS
XP Z A VDD VDD sg13_hv_pmos w=2.19u l=0.45u
XN Z A VSS VSS sg13_hv_nmos w=0.73u l=0.45u
.ends paper_no_y

* an inverter as it should be
.subckt paper_inv A Y VDD VSS
XP Y A VDD VDD sg13_hv_pmos w=2.19u l=0.45u
XN Y A VSS VSS sg13_hv_nmos w=0.73u l=0.45u
.ends paper_inv
