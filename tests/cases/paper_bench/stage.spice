* one finger of each type behind a resistor on the output, whose inner node is named as a piece of Y
.subckt paper_stage GP GN Y VDD VSS
XP Y__rp GP VDD VDD sg13_hv_pmos w=2.19u l=0.45u
RP Y Y__rp 1meg
XN Y__rn GN VSS VSS sg13_hv_nmos w=0.73u l=0.45u
RN Y Y__rn 2meg
.ends paper_stage
