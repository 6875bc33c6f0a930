v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: constant-gm bias of the integrators, switched-capacitor resistor (blocks/bias/design.py)} 0 -120 0 0 0.6 0.6 {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=ph1}
C {ipin.sym} 260 0 0 0 {name=p1 lab=ph2}
C {opin.sym} 520 0 0 0 {name=p2 lab=vbp}
C {opin.sym} 780 0 0 0 {name=p3 lab=vbn}
C {opin.sym} 1040 0 0 0 {name=p4 lab=iout}
C {iopin.sym} 1300 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} 1560 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=MP1
L=4.0
W=12.0
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1800 0 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1840 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=MP2
L=4.0
W=12.0
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2100 30 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2060 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2100 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 0 0 0 {name=MN1
L=2.0
W=4.0
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2320 0 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2360 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MN2
L=2.0
W=4.0
nf=1
mult=4
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 260 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 290 0 0 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 260 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=MSA
L=0.5
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l28 sig_type=std_logic lab=x}
C {lab_pin.sym} 240 260 0 0 {name=l29 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 280 290 0 0 {name=l30 sig_type=std_logic lab=cr}
C {lab_pin.sym} 280 260 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MSB
L=0.5
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l33 sig_type=std_logic lab=cr}
C {lab_pin.sym} 500 260 0 0 {name=l34 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 540 290 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 260 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 260 0 0 {name=MPO
L=4.0
W=12.0
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l38 sig_type=std_logic lab=iout}
C {lab_pin.sym} 760 260 0 0 {name=l39 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 800 230 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 260 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 260 0 0 {name=CR
model=cap_mim_m3_1
W=24.345
L=24.345
MF=1
spiceprefix=X}
C {lab_pin.sym} 1040 230 0 0 {name=l43 sig_type=std_logic lab=cr}
C {lab_pin.sym} 1040 290 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 260 0 0 {name=CX
model=cap_mim_m3_1
W=31.473
L=31.473
MF=1
spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l46 sig_type=std_logic lab=x}
C {lab_pin.sym} 1300 290 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 260 0 0 {name=CSU
model=cap_mim_m3_1
W=31.473
L=31.473
MF=1
spiceprefix=X}
C {lab_pin.sym} 1560 230 0 0 {name=l49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1560 290 0 0 {name=l50 sig_type=std_logic lab=vss}
