v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 280 {}
T {dsm_comp} -50 -30 0 0 0.25 0.25 {}
T {@name} -50 -50 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vin dir=in}
T {vin} -75 -8 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=x1 dir=in}
T {x1} -75 12 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=x2 dir=in}
T {x2} -75 32 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=p1 dir=in}
T {p1} -75 52 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=p1b dir=in}
T {p1b} -75 72 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=p2 dir=in}
T {p2} -75 92 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=p2b dir=in}
T {p2b} -75 112 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=p1h dir=in}
T {p1h} -75 132 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=p2h dir=in}
T {p2h} -75 152 0 0 0.15 0.15 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=rstn dir=in}
T {rstn} -75 172 0 0 0.15 0.15 {}
L 4 80 200 60 200 {}
B 5 77.5 197.5 82.5 202.5 {name=q dir=out}
T {q} 75 192 0 1 0.15 0.15 {}
L 4 80 220 60 220 {}
B 5 77.5 217.5 82.5 222.5 {name=vdda dir=inout}
T {vdda} 75 212 0 1 0.15 0.15 {}
L 4 80 240 60 240 {}
B 5 77.5 237.5 82.5 242.5 {name=vddd dir=inout}
T {vddd} 75 232 0 1 0.15 0.15 {}
L 4 80 260 60 260 {}
B 5 77.5 257.5 82.5 262.5 {name=vss dir=inout}
T {vss} 75 252 0 1 0.15 0.15 {}
