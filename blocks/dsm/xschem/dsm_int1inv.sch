v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dsm_int1inv: integrator inverter, L = 0.7 um, 3-bit trip trim (bit k: +P segment k, -N segment k)} 0 -120 0 0 0.6 0.6 {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=IN}
C {opin.sym} 260 0 0 0 {name=p1 lab=OUT}
C {ipin.sym} 520 0 0 0 {name=p2 lab=T0}
C {ipin.sym} 780 0 0 0 {name=p3 lab=T1}
C {ipin.sym} 1040 0 0 0 {name=p4 lab=T2}
C {iopin.sym} 1300 0 0 0 {name=p5 lab=VDD}
C {iopin.sym} 1560 0 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 0 0 0 {name=MN0
L=0.7
W=84.92
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l8 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1800 0 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1840 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=MP0
L=0.7
W=29.805
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2100 30 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2060 0 0 0 {name=l14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 2100 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {cells/xschem/somni_inv_x1.sym} 2340 0 0 0 {name=xTB0}
C {lab_pin.sym} 2280 0 0 0 {name=l18 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2400 0 0 0 {name=l19 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 2340 -50 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2340 50 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MNS0
L=0.7
W=58.595
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l23 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 260 0 0 {name=l24 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 290 0 0 {name=l25 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 20 260 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 260 0 0 {name=MNW0
L=0.35
W=14.65
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l28 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 240 260 0 0 {name=l29 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 280 290 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 260 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 260 0 0 {name=MPS0
L=0.7
W=20.565
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l33 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 500 260 0 0 {name=l34 sig_type=std_logic lab=IN}
C {lab_pin.sym} 540 230 0 0 {name=l35 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 540 260 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 260 0 0 {name=MPW0
L=0.35
W=10.28
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l38 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 760 260 0 0 {name=l39 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 800 230 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 260 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {cells/xschem/somni_inv_x1.sym} 1040 260 0 0 {name=xTB1}
C {lab_pin.sym} 980 260 0 0 {name=l43 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1100 260 0 0 {name=l44 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1040 210 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 310 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 260 0 0 {name=MNS1
L=0.7
W=117.19
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l48 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1280 260 0 0 {name=l49 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1320 290 0 0 {name=l50 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1320 260 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 260 0 0 {name=MNW1
L=0.35
W=29.3
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l53 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1540 260 0 0 {name=l54 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1580 290 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 260 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 260 0 0 {name=MPS1
L=0.7
W=41.135
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1840 290 0 0 {name=l58 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1800 260 0 0 {name=l59 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1840 230 0 0 {name=l60 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1840 260 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 260 0 0 {name=MPW1
L=0.35
W=20.57
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2100 290 0 0 {name=l63 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 2060 260 0 0 {name=l64 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 2100 230 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 260 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {cells/xschem/somni_inv_x1.sym} 2340 260 0 0 {name=xTB2}
C {lab_pin.sym} 2280 260 0 0 {name=l68 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2400 260 0 0 {name=l69 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 2340 210 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2340 310 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=MNS2
L=0.7
W=234.38
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l73 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 520 0 0 {name=l74 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 550 0 0 {name=l75 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 20 520 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 520 0 0 {name=MNW2
L=0.35
W=58.595
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l78 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 240 520 0 0 {name=l79 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 280 550 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 520 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 520 0 0 {name=MPS2
L=0.7
W=82.265
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 540 550 0 0 {name=l83 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 500 520 0 0 {name=l84 sig_type=std_logic lab=IN}
C {lab_pin.sym} 540 490 0 0 {name=l85 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 540 520 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 520 0 0 {name=MPW2
L=0.35
W=41.13
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 800 550 0 0 {name=l88 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 760 520 0 0 {name=l89 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 800 490 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 520 0 0 {name=l91 sig_type=std_logic lab=VDD}
