v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dsm_comp: passive summer + auto-zeroed inverter comparator + DFF latch (cells)} 0 -120 0 0 0.6 0.6 {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=vin}
C {ipin.sym} 260 0 0 0 {name=p1 lab=x1}
C {ipin.sym} 520 0 0 0 {name=p2 lab=x2}
C {ipin.sym} 780 0 0 0 {name=p3 lab=p1}
C {ipin.sym} 1040 0 0 0 {name=p4 lab=p1b}
C {ipin.sym} 1300 0 0 0 {name=p5 lab=p2}
C {ipin.sym} 1560 0 0 0 {name=p6 lab=p2b}
C {ipin.sym} 1820 0 0 0 {name=p7 lab=p1h}
C {ipin.sym} 2080 0 0 0 {name=p8 lab=p2h}
C {ipin.sym} 2340 0 0 0 {name=p9 lab=rstn}
C {opin.sym} 0 260 0 0 {name=p10 lab=q}
C {iopin.sym} 260 260 0 0 {name=p11 lab=vdda}
C {iopin.sym} 520 260 0 0 {name=p12 lab=vddd}
C {iopin.sym} 780 260 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 260 0 0 {name=MNF0AI
L=0.35
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l15 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1020 260 0 0 {name=l16 sig_type=std_logic lab=p1h}
C {lab_pin.sym} 1060 290 0 0 {name=l17 sig_type=std_logic lab=f0a}
C {lab_pin.sym} 1060 260 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 260 0 0 {name=MPF0AI
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1320 290 0 0 {name=l20 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1280 260 0 0 {name=l21 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1320 230 0 0 {name=l22 sig_type=std_logic lab=f0a}
C {lab_pin.sym} 1320 260 0 0 {name=l23 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 260 0 0 {name=Cf0A
model=cap_mim_m3_1
W=2.086
L=2.086
MF=1
spiceprefix=X}
C {lab_pin.sym} 1560 230 0 0 {name=l25 sig_type=std_logic lab=y}
C {lab_pin.sym} 1560 290 0 0 {name=l26 sig_type=std_logic lab=f0a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 260 0 0 {name=MNF0BI
L=0.35
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l28 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1800 260 0 0 {name=l29 sig_type=std_logic lab=p1h}
C {lab_pin.sym} 1840 290 0 0 {name=l30 sig_type=std_logic lab=f0b}
C {lab_pin.sym} 1840 260 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 260 0 0 {name=MPF0BI
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2100 290 0 0 {name=l33 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2060 260 0 0 {name=l34 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2100 230 0 0 {name=l35 sig_type=std_logic lab=f0b}
C {lab_pin.sym} 2100 260 0 0 {name=l36 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 260 0 0 {name=Cf0B
model=cap_mim_m3_1
W=2.086
L=2.086
MF=1
spiceprefix=X}
C {lab_pin.sym} 2340 230 0 0 {name=l38 sig_type=std_logic lab=y}
C {lab_pin.sym} 2340 290 0 0 {name=l39 sig_type=std_logic lab=f0b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MPF0A
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 20 490 0 0 {name=l43 sig_type=std_logic lab=f0a}
C {lab_pin.sym} 20 520 0 0 {name=l44 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 520 0 0 {name=MNF0B
L=0.35
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 520 0 0 {name=l47 sig_type=std_logic lab=p2}
C {lab_pin.sym} 280 550 0 0 {name=l48 sig_type=std_logic lab=f0b}
C {lab_pin.sym} 280 520 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 520 0 0 {name=MNF1AI
L=0.35
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l51 sig_type=std_logic lab=x1}
C {lab_pin.sym} 500 520 0 0 {name=l52 sig_type=std_logic lab=p1h}
C {lab_pin.sym} 540 550 0 0 {name=l53 sig_type=std_logic lab=f1a}
C {lab_pin.sym} 540 520 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 520 0 0 {name=MPF1AI
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 800 550 0 0 {name=l56 sig_type=std_logic lab=x1}
C {lab_pin.sym} 760 520 0 0 {name=l57 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 800 490 0 0 {name=l58 sig_type=std_logic lab=f1a}
C {lab_pin.sym} 800 520 0 0 {name=l59 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 520 0 0 {name=Cf1A
model=cap_mim_m3_1
W=6.921
L=6.921
MF=1
spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l61 sig_type=std_logic lab=y}
C {lab_pin.sym} 1040 550 0 0 {name=l62 sig_type=std_logic lab=f1a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 520 0 0 {name=MNF1BI
L=0.35
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l64 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1280 520 0 0 {name=l65 sig_type=std_logic lab=p1h}
C {lab_pin.sym} 1320 550 0 0 {name=l66 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 1320 520 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 520 0 0 {name=MPF1BI
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1580 550 0 0 {name=l69 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1540 520 0 0 {name=l70 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1580 490 0 0 {name=l71 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 1580 520 0 0 {name=l72 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 520 0 0 {name=Cf1B
model=cap_mim_m3_1
W=6.921
L=6.921
MF=1
spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l74 sig_type=std_logic lab=y}
C {lab_pin.sym} 1820 550 0 0 {name=l75 sig_type=std_logic lab=f1b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 520 0 0 {name=MPF1A
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2100 550 0 0 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2060 520 0 0 {name=l78 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2100 490 0 0 {name=l79 sig_type=std_logic lab=f1a}
C {lab_pin.sym} 2100 520 0 0 {name=l80 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 520 0 0 {name=MNF1B
L=0.35
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2360 490 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 520 0 0 {name=l83 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2360 550 0 0 {name=l84 sig_type=std_logic lab=f1b}
C {lab_pin.sym} 2360 520 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=MNF2AI
L=0.35
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l87 sig_type=std_logic lab=x2}
C {lab_pin.sym} -20 780 0 0 {name=l88 sig_type=std_logic lab=p1h}
C {lab_pin.sym} 20 810 0 0 {name=l89 sig_type=std_logic lab=f2a}
C {lab_pin.sym} 20 780 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 780 0 0 {name=MPF2AI
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 280 810 0 0 {name=l92 sig_type=std_logic lab=x2}
C {lab_pin.sym} 240 780 0 0 {name=l93 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 280 750 0 0 {name=l94 sig_type=std_logic lab=f2a}
C {lab_pin.sym} 280 780 0 0 {name=l95 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 780 0 0 {name=Cf2A
model=cap_mim_m3_1
W=6.921
L=6.921
MF=1
spiceprefix=X}
C {lab_pin.sym} 520 750 0 0 {name=l97 sig_type=std_logic lab=y}
C {lab_pin.sym} 520 810 0 0 {name=l98 sig_type=std_logic lab=f2a}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 780 0 0 {name=MNF2BI
L=0.35
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l100 sig_type=std_logic lab=x2}
C {lab_pin.sym} 760 780 0 0 {name=l101 sig_type=std_logic lab=p1h}
C {lab_pin.sym} 800 810 0 0 {name=l102 sig_type=std_logic lab=f2b}
C {lab_pin.sym} 800 780 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 780 0 0 {name=MPF2BI
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1060 810 0 0 {name=l105 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1020 780 0 0 {name=l106 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1060 750 0 0 {name=l107 sig_type=std_logic lab=f2b}
C {lab_pin.sym} 1060 780 0 0 {name=l108 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 780 0 0 {name=Cf2B
model=cap_mim_m3_1
W=6.921
L=6.921
MF=1
spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l110 sig_type=std_logic lab=y}
C {lab_pin.sym} 1300 810 0 0 {name=l111 sig_type=std_logic lab=f2b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 780 0 0 {name=MPF2A
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1580 810 0 0 {name=l113 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1540 780 0 0 {name=l114 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1580 750 0 0 {name=l115 sig_type=std_logic lab=f2a}
C {lab_pin.sym} 1580 780 0 0 {name=l116 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 780 0 0 {name=MNF2B
L=0.35
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1840 750 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 780 0 0 {name=l119 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1840 810 0 0 {name=l120 sig_type=std_logic lab=f2b}
C {lab_pin.sym} 1840 780 0 0 {name=l121 sig_type=std_logic lab=vss}
C {cells/xschem/somni_inv_x1.sym} 2080 780 0 0 {name=xCP1}
C {lab_pin.sym} 2020 780 0 0 {name=l123 sig_type=std_logic lab=y}
C {lab_pin.sym} 2140 780 0 0 {name=l124 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2080 730 0 0 {name=l125 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2080 830 0 0 {name=l126 sig_type=std_logic lab=vss}
C {cells/xschem/somni_inv_x1.sym} 2340 780 0 0 {name=xCP2}
C {lab_pin.sym} 2280 780 0 0 {name=l128 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2400 780 0 0 {name=l129 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2340 730 0 0 {name=l130 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2340 830 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MNAZ
L=0.35
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l133 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 1040 0 0 {name=l134 sig_type=std_logic lab=p2h}
C {lab_pin.sym} 20 1070 0 0 {name=l135 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 1040 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1040 0 0 {name=MPAZ
L=1.0
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l138 sig_type=std_logic lab=y}
C {lab_pin.sym} 240 1040 0 0 {name=l139 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 280 1010 0 0 {name=l140 sig_type=std_logic lab=c1}
C {lab_pin.sym} 280 1040 0 0 {name=l141 sig_type=std_logic lab=vddd}
C {cells/xschem/somni_dff_x1.sym} 520 1040 0 0 {name=xFF}
C {lab_pin.sym} 460 1020 0 0 {name=l143 sig_type=std_logic lab=c2}
C {lab_pin.sym} 460 1040 0 0 {name=l144 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 460 1060 0 0 {name=l145 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 580 1040 0 0 {name=l146 sig_type=std_logic lab=q}
C {lab_pin.sym} 520 980 0 0 {name=l147 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 520 1100 0 0 {name=l148 sig_type=std_logic lab=vss}
