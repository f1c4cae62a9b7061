v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 30 {lab=n1}
N -40 -60 -20 -60 {lab=A}
N -40 60 -20 60 {lab=A}
N -40 -60 -40 60 {lab=A}
N -80 0 -40 0 {lab=A}
N 20 0 120 0 {lab=n1}
N 20 -120 20 -90 {lab=VDD}
N 20 -60 60 -60 {lab=VDD}
N 60 -120 60 -60 {lab=VDD}
N 20 -120 60 -120 {lab=VDD}
N 20 90 20 120 {lab=VSS}
N 20 60 60 60 {lab=VSS}
N 60 60 60 120 {lab=VSS}
N 20 120 60 120 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP1
l=0.45u
w=2.19u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN1
l=0.45u
w=0.73u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 -30 220 30 {lab=n2}
N 160 -60 180 -60 {lab=n1}
N 160 60 180 60 {lab=n1}
N 160 -60 160 60 {lab=n1}
N 120 0 160 0 {lab=n1}
N 220 0 320 0 {lab=n2}
N 220 -120 220 -90 {lab=VDD}
N 220 -60 260 -60 {lab=VDD}
N 260 -120 260 -60 {lab=VDD}
N 220 -120 260 -120 {lab=VDD}
N 220 90 220 120 {lab=VSS}
N 220 60 260 60 {lab=VSS}
N 260 60 260 120 {lab=VSS}
N 220 120 260 120 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MP2
l=0.45u
w=6.57u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=MN2
l=0.45u
w=2.19u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 420 -30 420 30 {lab=n3}
N 360 -60 380 -60 {lab=n2}
N 360 60 380 60 {lab=n2}
N 360 -60 360 60 {lab=n2}
N 320 0 360 0 {lab=n2}
N 420 0 520 0 {lab=n3}
N 420 -120 420 -90 {lab=VDD}
N 420 -60 460 -60 {lab=VDD}
N 460 -120 460 -60 {lab=VDD}
N 420 -120 460 -120 {lab=VDD}
N 420 90 420 120 {lab=VSS}
N 420 60 460 60 {lab=VSS}
N 460 60 460 120 {lab=VSS}
N 420 120 460 120 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -60 0 0 {name=MP3
l=0.45u
w=19.71u
ng=9
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=MN3
l=0.45u
w=6.57u
ng=9
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 -30 620 30 {lab=Y}
N 560 -60 580 -60 {lab=n3}
N 560 60 580 60 {lab=n3}
N 560 -60 560 60 {lab=n3}
N 520 0 560 0 {lab=n3}
N 620 0 720 0 {lab=Y}
N 620 -120 620 -90 {lab=VDD}
N 620 -60 660 -60 {lab=VDD}
N 660 -120 660 -60 {lab=VDD}
N 620 -120 660 -120 {lab=VDD}
N 620 90 620 120 {lab=VSS}
N 620 60 660 60 {lab=VSS}
N 660 60 660 120 {lab=VSS}
N 620 120 660 120 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -60 0 0 {name=MP4
l=0.45u
w=59.13u
ng=27
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=MN4
l=0.45u
w=19.71u
ng=27
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} -80 0 0 0 {name=p1 lab=A}
C {opin.sym} 720 0 0 0 {name=p2 lab=Y}
C {iopin.sym} 20 -120 2 0 {name=p3 lab=VDD}
C {iopin.sym} 20 120 2 0 {name=p4 lab=VSS}
N 20 -120 620 -120 {lab=VDD}
N 20 120 620 120 {lab=VSS}
