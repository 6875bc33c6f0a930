v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 -40 50 40 50 {}
L 4 -40 -50 -40 50 {}
L 4 40 -50 40 50 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=A1 dir=in}
L 4 -60 -30 -40 -30 {}
T {A1} -35 -35 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=A2 dir=in}
L 4 -60 -10 -40 -10 {}
T {A2} -35 -15 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=B1 dir=in}
L 4 -60 10 -40 10 {}
T {B1} -35 5 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=B2 dir=in}
L 4 -60 30 -40 30 {}
T {B2} -35 25 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
L 4 40 0 60 0 {}
T {Y} 35 -5 0 1 0.15 0.15 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 4 0 -70 0 -50 {}
T {VDD} 5 -48 0 0 0.15 0.15 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 4 0 50 0 70 {}
T {VSS} 5 38 0 0 0.15 0.15 {}
T {@symname} -38 -64 0 0 0.15 0.15 {}
T {@name} 42 -64 0 0 0.15 0.15 {}
