v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 140 {}
T {dsm_int1inv} -50 -30 0 0 0.25 0.25 {}
T {@name} -50 -50 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
T {IN} -75 -8 0 0 0.15 0.15 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=OUT dir=out}
T {OUT} 75 12 0 1 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=T0 dir=in}
T {T0} -75 32 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=T1 dir=in}
T {T1} -75 52 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=T2 dir=in}
T {T2} -75 72 0 0 0.15 0.15 {}
L 4 80 100 60 100 {}
B 5 77.5 97.5 82.5 102.5 {name=VDD dir=inout}
T {VDD} 75 92 0 1 0.15 0.15 {}
L 4 80 120 60 120 {}
B 5 77.5 117.5 82.5 122.5 {name=VSS dir=inout}
T {VSS} 75 112 0 1 0.15 0.15 {}
