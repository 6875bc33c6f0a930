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
C {ipin.sym} 780 0 0 0 {name=p3 lab=vcm}
C {ipin.sym} 1040 0 0 0 {name=p4 lab=p1}
C {ipin.sym} 1300 0 0 0 {name=p5 lab=p1b}
C {ipin.sym} 1560 0 0 0 {name=p6 lab=p2}
C {ipin.sym} 1820 0 0 0 {name=p7 lab=p2b}
C {ipin.sym} 2080 0 0 0 {name=p8 lab=p1h}
C {ipin.sym} 2340 0 0 0 {name=p9 lab=p2h}
C {ipin.sym} 0 260 0 0 {name=p10 lab=rstn}
C {opin.sym} 260 260 0 0 {name=p11 lab=q}
C {iopin.sym} 520 260 0 0 {name=p12 lab=vdda}
C {iopin.sym} 780 260 0 0 {name=p13 lab=vddd}
C {iopin.sym} 1040 260 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 260 0 0 {name=MNF0I
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l16 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1280 260 0 0 {name=l17 sig_type=std_logic lab=p1h}
C {lab_pin.sym} 1320 290 0 0 {name=l18 sig_type=std_logic lab=f0}
C {lab_pin.sym} 1320 260 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 260 0 0 {name=MPF0I
L=0.35
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1580 290 0 0 {name=l21 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1540 260 0 0 {name=l22 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1580 230 0 0 {name=l23 sig_type=std_logic lab=f0}
C {lab_pin.sym} 1580 260 0 0 {name=l24 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 260 0 0 {name=MNF0C
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1800 260 0 0 {name=l27 sig_type=std_logic lab=p2h}
C {lab_pin.sym} 1840 290 0 0 {name=l28 sig_type=std_logic lab=f0}
C {lab_pin.sym} 1840 260 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 260 0 0 {name=MPF0C
L=0.35
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2100 290 0 0 {name=l31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2060 260 0 0 {name=l32 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2100 230 0 0 {name=l33 sig_type=std_logic lab=f0}
C {lab_pin.sym} 2100 260 0 0 {name=l34 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 260 0 0 {name=Cf0
model=cap_mim_m3_1
W=3.012
L=3.012
MF=1
spiceprefix=X}
C {lab_pin.sym} 2340 230 0 0 {name=l36 sig_type=std_logic lab=y}
C {lab_pin.sym} 2340 290 0 0 {name=l37 sig_type=std_logic lab=f0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=MNF1I
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l39 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 520 0 0 {name=l40 sig_type=std_logic lab=p1h}
C {lab_pin.sym} 20 550 0 0 {name=l41 sig_type=std_logic lab=f1}
C {lab_pin.sym} 20 520 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 520 0 0 {name=MPF1I
L=0.35
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 280 550 0 0 {name=l44 sig_type=std_logic lab=x1}
C {lab_pin.sym} 240 520 0 0 {name=l45 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 280 490 0 0 {name=l46 sig_type=std_logic lab=f1}
C {lab_pin.sym} 280 520 0 0 {name=l47 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 520 0 0 {name=MNF1C
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l49 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 500 520 0 0 {name=l50 sig_type=std_logic lab=p2h}
C {lab_pin.sym} 540 550 0 0 {name=l51 sig_type=std_logic lab=f1}
C {lab_pin.sym} 540 520 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 520 0 0 {name=MPF1C
L=0.35
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 800 550 0 0 {name=l54 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 760 520 0 0 {name=l55 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 800 490 0 0 {name=l56 sig_type=std_logic lab=f1}
C {lab_pin.sym} 800 520 0 0 {name=l57 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 520 0 0 {name=Cf1
model=cap_mim_m3_1
W=6.921
L=6.921
MF=2
spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l59 sig_type=std_logic lab=y}
C {lab_pin.sym} 1040 550 0 0 {name=l60 sig_type=std_logic lab=f1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 520 0 0 {name=MNF2I
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l62 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1280 520 0 0 {name=l63 sig_type=std_logic lab=p1h}
C {lab_pin.sym} 1320 550 0 0 {name=l64 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1320 520 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 520 0 0 {name=MPF2I
L=0.35
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1580 550 0 0 {name=l67 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1540 520 0 0 {name=l68 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1580 490 0 0 {name=l69 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1580 520 0 0 {name=l70 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 520 0 0 {name=MNF2C
L=0.35
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1840 490 0 0 {name=l72 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1800 520 0 0 {name=l73 sig_type=std_logic lab=p2h}
C {lab_pin.sym} 1840 550 0 0 {name=l74 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1840 520 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 520 0 0 {name=MPF2C
L=0.35
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2100 550 0 0 {name=l77 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2060 520 0 0 {name=l78 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2100 490 0 0 {name=l79 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2100 520 0 0 {name=l80 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 520 0 0 {name=Cf2
model=cap_mim_m3_1
W=6.921
L=6.921
MF=2
spiceprefix=X}
C {lab_pin.sym} 2340 490 0 0 {name=l82 sig_type=std_logic lab=y}
C {lab_pin.sym} 2340 550 0 0 {name=l83 sig_type=std_logic lab=f2}
C {cells/xschem/somni_inv_x1.sym} 0 780 0 0 {name=xCP1}
C {lab_pin.sym} -60 780 0 0 {name=l85 sig_type=std_logic lab=y}
C {lab_pin.sym} 60 780 0 0 {name=l86 sig_type=std_logic lab=c1}
C {lab_pin.sym} 0 730 0 0 {name=l87 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 0 830 0 0 {name=l88 sig_type=std_logic lab=vss}
C {cells/xschem/somni_inv_x1.sym} 260 780 0 0 {name=xCP2}
C {lab_pin.sym} 200 780 0 0 {name=l90 sig_type=std_logic lab=c1}
C {lab_pin.sym} 320 780 0 0 {name=l91 sig_type=std_logic lab=c2}
C {lab_pin.sym} 260 730 0 0 {name=l92 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 260 830 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 780 0 0 {name=MNAZ
L=0.35
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 540 750 0 0 {name=l95 sig_type=std_logic lab=y}
C {lab_pin.sym} 500 780 0 0 {name=l96 sig_type=std_logic lab=p2h}
C {lab_pin.sym} 540 810 0 0 {name=l97 sig_type=std_logic lab=c1}
C {lab_pin.sym} 540 780 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 780 0 0 {name=MPAZ
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 800 810 0 0 {name=l100 sig_type=std_logic lab=y}
C {lab_pin.sym} 760 780 0 0 {name=l101 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 800 750 0 0 {name=l102 sig_type=std_logic lab=c1}
C {lab_pin.sym} 800 780 0 0 {name=l103 sig_type=std_logic lab=vddd}
C {cells/xschem/somni_dff_x1.sym} 1040 780 0 0 {name=xFF}
C {lab_pin.sym} 980 760 0 0 {name=l105 sig_type=std_logic lab=c2}
C {lab_pin.sym} 980 780 0 0 {name=l106 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 980 800 0 0 {name=l107 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 1100 780 0 0 {name=l108 sig_type=std_logic lab=q}
C {lab_pin.sym} 1040 720 0 0 {name=l109 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1040 840 0 0 {name=l110 sig_type=std_logic lab=vss}
