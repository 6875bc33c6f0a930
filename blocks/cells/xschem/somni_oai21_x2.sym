v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A1 dir=in}
L 4 -60 -20 -40 -20 {}
T {A1} -35 -25 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A2 dir=in}
L 4 -60 0 -40 0 {}
T {A2} -35 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in}
L 4 -60 20 -40 20 {}
T {B} -35 15 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
L 4 40 0 60 0 {}
T {Y} 35 -5 0 1 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -40 {}
T {VDD} 5 -38 0 0 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 40 0 60 {}
T {VSS} 5 28 0 0 0.15 0.15 {}
T {@symname} -38 -54 0 0 0.15 0.15 {}
T {@name} 42 -54 0 0 0.15 0.15 {}
