v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 80 {}
T {dsm_boost} -50 -30 0 0 0.25 0.25 {}
T {@name} -50 -50 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
T {IN} -75 -8 0 0 0.15 0.15 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=OUT dir=out}
T {OUT} 75 12 0 1 0.15 0.15 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=VDD dir=inout}
T {VDD} 75 32 0 1 0.15 0.15 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
T {VSS} 75 52 0 1 0.15 0.15 {}
