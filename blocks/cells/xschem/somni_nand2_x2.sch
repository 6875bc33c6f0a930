v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {somni_nand2_x2: nand2, Wn=4.195 Wp=0.42 L=0.35 m=2 (blocks/cells/xschem.py)} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=A}
C {ipin.sym} -200 40 0 0 {name=p1 lab=B}
C {opin.sym} -100 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -100 60 0 0 {name=pvdd lab=VDD}
C {iopin.sym} -100 100 0 0 {name=pvss lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 160 0 0 {name=MNA
W=4.195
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
C {lab_pin.sym} 120 190 0 1 {name=l_120_190 sig_type=std_logic lab=n1}
C {lab_pin.sym} 80 160 0 0 {name=l_80_160 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 160 0 1 {name=l_120_160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 160 0 0 {name=MNB
W=4.195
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
C {lab_pin.sym} 280 130 0 1 {name=l_280_130 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 190 0 1 {name=l_280_190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 160 0 0 {name=l_240_160 sig_type=std_logic lab=B}
C {lab_pin.sym} 280 160 0 1 {name=l_280_160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MPA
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
C {lab_pin.sym} 440 30 0 1 {name=l_440_30 sig_type=std_logic lab=Y}
C {lab_pin.sym} 440 -30 0 1 {name=l_440_-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l_400_0 sig_type=std_logic lab=A}
C {lab_pin.sym} 440 0 0 1 {name=l_440_0 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 0 0 0 {name=MPB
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
C {lab_pin.sym} 600 30 0 1 {name=l_600_30 sig_type=std_logic lab=Y}
C {lab_pin.sym} 600 -30 0 1 {name=l_600_-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 0 0 0 {name=l_560_0 sig_type=std_logic lab=B}
C {lab_pin.sym} 600 0 0 1 {name=l_600_0 sig_type=std_logic lab=VDD}
