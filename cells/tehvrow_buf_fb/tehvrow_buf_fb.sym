v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
L 4 -40 0 -20 0 {}
L 4 15 0 40 0 {}
L 7 0 -40 0 -12 {}
L 7 0 12 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@symname} -25 25 0 0 0.15 0.15 {}
T {@name} 10 -30 0 0 0.2 0.2 {}
T {A} -38 -12 0 0 0.15 0.15 {}
T {Y} 30 -12 0 0 0.15 0.15 {}
