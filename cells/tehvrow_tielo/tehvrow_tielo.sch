v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 20 30 20 0 {lab=Y}
N 20 0 80 0 {lab=Y}
N -40 -60 -20 -60 {lab=gate}
N -40 60 -20 60 {lab=gate}
N -40 -60 -40 -30 {lab=gate}
N -40 -30 -40 60 {lab=gate}
N -40 -30 20 -30 {lab=gate}
N 20 -120 20 -90 {lab=VDD}
N 20 -60 60 -60 {lab=VDD}
N 60 -120 60 -60 {lab=VDD}
N 20 -120 60 -120 {lab=VDD}
N 20 90 20 120 {lab=VSS}
N 20 60 60 60 {lab=VSS}
N 60 60 60 120 {lab=VSS}
N 20 120 60 120 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP
l=0.45u
w=2.19u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN
l=0.45u
w=0.73u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -40 -30 0 0 {name=l1 sig_type=std_logic lab=gate}
C {opin.sym} 80 0 0 0 {name=p2 lab=Y}
C {iopin.sym} 20 -120 2 0 {name=p3 lab=VDD}
C {iopin.sym} 20 120 2 0 {name=p4 lab=VSS}
