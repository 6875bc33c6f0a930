v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
L 4 -60 0 -40 0 {}
T {A} -35 -5 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
L 4 40 0 60 0 {}
T {Y} 35 -5 0 1 0.15 0.15 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
L 4 0 -50 0 -30 {}
T {VDD} 5 -28 0 0 0.15 0.15 {}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
L 4 0 30 0 50 {}
T {VSS} 5 18 0 0 0.15 0.15 {}
T {@symname} -38 -44 0 0 0.15 0.15 {}
T {@name} 42 -44 0 0 0.15 0.15 {}
