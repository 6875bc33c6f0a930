v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {somni_inv_x2: inv, Wn=2.59 Wp=0.42 L=0.35 m=2 (blocks/cells/xschem.py)} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=A}
C {opin.sym} -100 0 0 0 {name=p1 lab=Y}
C {iopin.sym} -100 60 0 0 {name=pvdd lab=VDD}
C {iopin.sym} -100 100 0 0 {name=pvss lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 160 0 0 {name=MN
W=2.59
L=0.35
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l_120_130 sig_type=std_logic lab=Y}
C {lab_pin.sym} 120 190 0 1 {name=l_120_190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 160 0 0 {name=l_80_160 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 160 0 1 {name=l_120_160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MP
W=0.42
L=0.35
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l_280_30 sig_type=std_logic lab=Y}
C {lab_pin.sym} 280 -30 0 1 {name=l_280_-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l_240_0 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 0 0 1 {name=l_280_0 sig_type=std_logic lab=VDD}
