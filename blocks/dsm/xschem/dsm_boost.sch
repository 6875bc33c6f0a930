v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dsm_boost: clock booster (cross-coupled precharge, boosted-gate driver)} 0 -120 0 0 0.6 0.6 {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=IN}
C {opin.sym} 260 0 0 0 {name=p1 lab=OUT}
C {iopin.sym} 520 0 0 0 {name=p2 lab=VDD}
C {iopin.sym} 780 0 0 0 {name=p3 lab=VSS}
C {cells/xschem/somni_inv_x1.sym} 1040 0 0 0 {name=xIB}
C {lab_pin.sym} 980 0 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1100 0 0 0 {name=l6 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1040 -50 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 50 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MKN
L=0.35
W=4.0
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l10 sig_type=std_logic lab=K}
C {lab_pin.sym} 1280 0 0 0 {name=l11 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1320 30 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MKP
L=0.35
W=2.0
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l15 sig_type=std_logic lab=K}
C {lab_pin.sym} 1540 0 0 0 {name=l16 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1580 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 0 0 0 {name=Cb
model=cap_mim_m3_1
W=6.921
L=6.921
MF=9
spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l20 sig_type=std_logic lab=G}
C {lab_pin.sym} 1820 30 0 0 {name=l21 sig_type=std_logic lab=K}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 0 0 0 {name=Ch
model=cap_mim_m3_1
W=3.012
L=3.012
MF=3
spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l23 sig_type=std_logic lab=H}
C {lab_pin.sym} 2080 30 0 0 {name=l24 sig_type=std_logic lab=INB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 0 0 0 {name=MPG
L=0.35
W=2.0
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 0 0 0 {name=l27 sig_type=std_logic lab=H}
C {lab_pin.sym} 2360 30 0 0 {name=l28 sig_type=std_logic lab=G}
C {lab_pin.sym} 2360 0 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MPH
L=0.35
W=2.0
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l32 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 290 0 0 {name=l33 sig_type=std_logic lab=H}
C {lab_pin.sym} 20 260 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 260 0 0 {name=MDN
L=0.35
W=3.0
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l36 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 240 260 0 0 {name=l37 sig_type=std_logic lab=INB}
C {lab_pin.sym} 280 290 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 260 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 260 0 0 {name=MDP
L=0.35
W=2.0
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 500 260 0 0 {name=l42 sig_type=std_logic lab=H}
C {lab_pin.sym} 540 230 0 0 {name=l43 sig_type=std_logic lab=G}
C {lab_pin.sym} 540 260 0 0 {name=l44 sig_type=std_logic lab=G}
