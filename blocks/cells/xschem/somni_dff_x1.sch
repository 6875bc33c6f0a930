v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {somni_dff_x1: dff, Wn=2.59 Wp=0.42 L=0.35 m=1 (blocks/cells/xschem.py)} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=D}
C {ipin.sym} -200 40 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 80 0 0 {name=p2 lab=RN}
C {opin.sym} -100 0 0 0 {name=p3 lab=Q}
C {iopin.sym} -100 60 0 0 {name=pvdd lab=VDD}
C {iopin.sym} -100 100 0 0 {name=pvss lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 160 0 0 {name=MNC1
W=2.59
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l_120_130 sig_type=std_logic lab=cb}
C {lab_pin.sym} 120 190 0 1 {name=l_120_190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 160 0 0 {name=l_80_160 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 160 0 1 {name=l_120_160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MPC1
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l_280_30 sig_type=std_logic lab=cb}
C {lab_pin.sym} 280 -30 0 1 {name=l_280_-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l_240_0 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 280 0 0 1 {name=l_280_0 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 160 0 0 {name=MNC2
W=2.59
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 440 130 0 1 {name=l_440_130 sig_type=std_logic lab=cc}
C {lab_pin.sym} 440 190 0 1 {name=l_440_190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 160 0 0 {name=l_400_160 sig_type=std_logic lab=cb}
C {lab_pin.sym} 440 160 0 1 {name=l_440_160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 0 0 0 {name=MPC2
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 600 30 0 1 {name=l_600_30 sig_type=std_logic lab=cc}
C {lab_pin.sym} 600 -30 0 1 {name=l_600_-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 0 0 0 {name=l_560_0 sig_type=std_logic lab=cb}
C {lab_pin.sym} 600 0 0 1 {name=l_600_0 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 160 0 0 {name=MNT1
W=2.59
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 760 130 0 1 {name=l_760_130 sig_type=std_logic lab=D}
C {lab_pin.sym} 760 190 0 1 {name=l_760_190 sig_type=std_logic lab=ma}
C {lab_pin.sym} 720 160 0 0 {name=l_720_160 sig_type=std_logic lab=cb}
C {lab_pin.sym} 760 160 0 1 {name=l_760_160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MPT1
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l_920_30 sig_type=std_logic lab=D}
C {lab_pin.sym} 920 -30 0 1 {name=l_920_-30 sig_type=std_logic lab=ma}
C {lab_pin.sym} 880 0 0 0 {name=l_880_0 sig_type=std_logic lab=cc}
C {lab_pin.sym} 920 0 0 1 {name=l_920_0 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 160 0 0 {name=MNM1
W=2.59
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1080 130 0 1 {name=l_1080_130 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1080 190 0 1 {name=l_1080_190 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1040 160 0 0 {name=l_1040_160 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1080 160 0 1 {name=l_1080_160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 160 0 0 {name=MNM2
W=2.59
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1240 130 0 1 {name=l_1240_130 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1240 190 0 1 {name=l_1240_190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 160 0 0 {name=l_1200_160 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1240 160 0 1 {name=l_1240_160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 0 0 0 {name=MPM1
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1400 30 0 1 {name=l_1400_30 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1400 -30 0 1 {name=l_1400_-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 0 0 0 {name=l_1360_0 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1400 0 0 1 {name=l_1400_0 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 0 0 0 {name=MPM2
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1560 30 0 1 {name=l_1560_30 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1560 -30 0 1 {name=l_1560_-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l_1520_0 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1560 0 0 1 {name=l_1560_0 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 160 0 0 {name=MNM3
W=2.59
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1720 130 0 1 {name=l_1720_130 sig_type=std_logic lab=mf}
C {lab_pin.sym} 1720 190 0 1 {name=l_1720_190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 160 0 0 {name=l_1680_160 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1720 160 0 1 {name=l_1720_160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 0 0 0 {name=MPM3
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1880 30 0 1 {name=l_1880_30 sig_type=std_logic lab=mf}
C {lab_pin.sym} 1880 -30 0 1 {name=l_1880_-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 0 0 0 {name=l_1840_0 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1880 0 0 1 {name=l_1880_0 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 160 0 0 {name=MNT2
W=2.59
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2040 130 0 1 {name=l_2040_130 sig_type=std_logic lab=mf}
C {lab_pin.sym} 2040 190 0 1 {name=l_2040_190 sig_type=std_logic lab=ma}
C {lab_pin.sym} 2000 160 0 0 {name=l_2000_160 sig_type=std_logic lab=cc}
C {lab_pin.sym} 2040 160 0 1 {name=l_2040_160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 0 0 0 {name=MPT2
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2200 30 0 1 {name=l_2200_30 sig_type=std_logic lab=mf}
C {lab_pin.sym} 2200 -30 0 1 {name=l_2200_-30 sig_type=std_logic lab=ma}
C {lab_pin.sym} 2160 0 0 0 {name=l_2160_0 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2200 0 0 1 {name=l_2200_0 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 160 0 0 {name=MNT3
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2360 130 0 1 {name=l_2360_130 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2360 190 0 1 {name=l_2360_190 sig_type=std_logic lab=sa}
C {lab_pin.sym} 2320 160 0 0 {name=l_2320_160 sig_type=std_logic lab=cc}
C {lab_pin.sym} 2360 160 0 1 {name=l_2360_160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=MPT3
W=0.48
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l_2520_30 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2520 -30 0 1 {name=l_2520_-30 sig_type=std_logic lab=sa}
C {lab_pin.sym} 2480 0 0 0 {name=l_2480_0 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2520 0 0 1 {name=l_2520_0 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 160 0 0 {name=MNS1
W=2.59
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2680 130 0 1 {name=l_2680_130 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2680 190 0 1 {name=l_2680_190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 160 0 0 {name=l_2640_160 sig_type=std_logic lab=sa}
C {lab_pin.sym} 2680 160 0 1 {name=l_2680_160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 0 0 0 {name=MPS1
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2840 30 0 1 {name=l_2840_30 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2840 -30 0 1 {name=l_2840_-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 0 0 0 {name=l_2800_0 sig_type=std_logic lab=sa}
C {lab_pin.sym} 2840 0 0 1 {name=l_2840_0 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2980 160 0 0 {name=MNS2
W=2.59
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3000 130 0 1 {name=l_3000_130 sig_type=std_logic lab=sf}
C {lab_pin.sym} 3000 190 0 1 {name=l_3000_190 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2960 160 0 0 {name=l_2960_160 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3000 160 0 1 {name=l_3000_160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3140 160 0 0 {name=MNS3
W=2.59
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3160 130 0 1 {name=l_3160_130 sig_type=std_logic lab=x2}
C {lab_pin.sym} 3160 190 0 1 {name=l_3160_190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 160 0 0 {name=l_3120_160 sig_type=std_logic lab=RN}
C {lab_pin.sym} 3160 160 0 1 {name=l_3160_160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 0 0 0 {name=MPS2
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3320 30 0 1 {name=l_3320_30 sig_type=std_logic lab=sf}
C {lab_pin.sym} 3320 -30 0 1 {name=l_3320_-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3280 0 0 0 {name=l_3280_0 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3320 0 0 1 {name=l_3320_0 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3460 0 0 0 {name=MPS3
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3480 30 0 1 {name=l_3480_30 sig_type=std_logic lab=sf}
C {lab_pin.sym} 3480 -30 0 1 {name=l_3480_-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3440 0 0 0 {name=l_3440_0 sig_type=std_logic lab=RN}
C {lab_pin.sym} 3480 0 0 1 {name=l_3480_0 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3620 160 0 0 {name=MNT4
W=2.59
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3640 130 0 1 {name=l_3640_130 sig_type=std_logic lab=sf}
C {lab_pin.sym} 3640 190 0 1 {name=l_3640_190 sig_type=std_logic lab=sa}
C {lab_pin.sym} 3600 160 0 0 {name=l_3600_160 sig_type=std_logic lab=cb}
C {lab_pin.sym} 3640 160 0 1 {name=l_3640_160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3780 0 0 0 {name=MPT4
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 3800 30 0 1 {name=l_3800_30 sig_type=std_logic lab=sf}
C {lab_pin.sym} 3800 -30 0 1 {name=l_3800_-30 sig_type=std_logic lab=sa}
C {lab_pin.sym} 3760 0 0 0 {name=l_3760_0 sig_type=std_logic lab=cc}
C {lab_pin.sym} 3800 0 0 1 {name=l_3800_0 sig_type=std_logic lab=VDD}
