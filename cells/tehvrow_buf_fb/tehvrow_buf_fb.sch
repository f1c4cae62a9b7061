v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MINV1P
l=0.45u
w=2.19u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=n0}
C {lab_pin.sym} 20 -90 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MINV1N
l=0.45u
w=0.73u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=n0}
C {lab_pin.sym} 20 90 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MINV2P
l=0.45u
w=6.57u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 -90 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=l11 sig_type=std_logic lab=n0}
C {lab_pin.sym} 220 -60 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=MINV2N
l=0.45u
w=2.19u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l13 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 90 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 60 0 0 {name=l15 sig_type=std_logic lab=n0}
C {lab_pin.sym} 220 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -260 0 0 {name=MNANDP1
l=0.45u
w=19.71u
ng=9
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 1 {name=l17 sig_type=std_logic lab=N2}
C {lab_pin.sym} 420 -290 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -260 0 0 {name=l19 sig_type=std_logic lab=N1}
C {lab_pin.sym} 420 -260 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -260 0 0 {name=MNANDP3
l=0.45u
w=2.19u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l21 sig_type=std_logic lab=N2}
C {lab_pin.sym} 620 -290 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -260 0 0 {name=l23 sig_type=std_logic lab=F3}
C {lab_pin.sym} 620 -260 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -60 0 0 {name=MNANDN3
l=0.45u
w=2.92u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -90 0 1 {name=l25 sig_type=std_logic lab=N2}
C {lab_pin.sym} 380 -60 0 0 {name=l26 sig_type=std_logic lab=F3}
C {lab_pin.sym} 420 -60 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 40 0 0 {name=MNANDN1
l=0.45u
w=2.92u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 40 0 0 {name=l29 sig_type=std_logic lab=N1}
C {lab_pin.sym} 420 40 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 420 -30 420 10 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=MNORN1
l=0.45u
w=4.38u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 230 0 1 {name=l31 sig_type=std_logic lab=N3}
C {lab_pin.sym} 820 290 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 260 0 0 {name=l33 sig_type=std_logic lab=N1}
C {lab_pin.sym} 820 260 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 260 0 0 {name=MNORN2
l=0.45u
w=0.73u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 230 0 1 {name=l35 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1020 290 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 260 0 0 {name=l37 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1020 260 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -40 0 0 {name=MNORP1
l=0.45u
w=6.57u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -70 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -40 0 0 {name=l40 sig_type=std_logic lab=N1}
C {lab_pin.sym} 820 -40 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 60 0 0 {name=MNORP2
l=0.45u
w=6.57u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 90 0 1 {name=l42 sig_type=std_logic lab=N3}
C {lab_pin.sym} 780 60 0 0 {name=l43 sig_type=std_logic lab=F2}
C {lab_pin.sym} 820 60 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 820 -10 820 30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -60 0 0 {name=MFB2P
l=0.45u
w=2.19u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l45 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1220 -90 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -60 0 0 {name=l47 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1220 -60 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 60 0 0 {name=MFB2N
l=0.45u
w=0.73u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 1 {name=l49 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1220 90 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 60 0 0 {name=l51 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1220 60 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -60 0 0 {name=MFB3P
l=0.45u
w=2.19u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l53 sig_type=std_logic lab=F3}
C {lab_pin.sym} 1420 -90 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -60 0 0 {name=l55 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1420 -60 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 60 0 0 {name=MFB3N
l=0.45u
w=0.73u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 30 0 1 {name=l57 sig_type=std_logic lab=F3}
C {lab_pin.sym} 1420 90 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 60 0 0 {name=l59 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1420 60 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -60 0 0 {name=M1
l=0.45u
w=59.13u
ng=27
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l61 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1620 -90 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -60 0 0 {name=l63 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1620 -60 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 60 0 0 {name=M2
l=0.45u
w=19.71u
ng=27
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 30 0 1 {name=l65 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1620 90 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 60 0 0 {name=l67 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1620 60 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {opin.sym} 1800 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -200 2 0 {name=p3 lab=VDD}
C {iopin.sym} -200 200 2 0 {name=p4 lab=VSS}
C {lab_pin.sym} -200 0 0 1 {name=l69 sig_type=std_logic lab=A}
C {lab_pin.sym} 1800 0 0 0 {name=l70 sig_type=std_logic lab=Y}
C {lab_pin.sym} -200 -200 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 200 0 1 {name=l72 sig_type=std_logic lab=VSS}
