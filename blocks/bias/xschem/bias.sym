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
T {bias} -50 -30 0 0 0.25 0.25 {}
T {@name} -50 -50 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ph1 dir=in}
T {ph1} -75 -8 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ph2 dir=in}
T {ph2} -75 12 0 0 0.15 0.15 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vbp dir=out}
T {vbp} 75 32 0 1 0.15 0.15 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=vbn dir=out}
T {vbn} 75 52 0 1 0.15 0.15 {}
L 4 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=iout dir=out}
T {iout} 75 72 0 1 0.15 0.15 {}
L 4 80 100 60 100 {}
B 5 77.5 97.5 82.5 102.5 {name=vdd dir=inout}
T {vdd} 75 92 0 1 0.15 0.15 {}
L 4 80 120 60 120 {}
B 5 77.5 117.5 82.5 122.5 {name=vss dir=inout}
T {vss} 75 112 0 1 0.15 0.15 {}
