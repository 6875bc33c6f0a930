v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dsm: SOMNI 2nd-order CIFF single-bit SC modulator, inverter integrators} 0 -120 0 0 0.6 0.6 {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=vin}
C {ipin.sym} 260 0 0 0 {name=p1 lab=clk}
C {ipin.sym} 520 0 0 0 {name=p2 lab=rstn}
C {ipin.sym} 780 0 0 0 {name=p3 lab=t1_0}
C {ipin.sym} 1040 0 0 0 {name=p4 lab=t1_1}
C {ipin.sym} 1300 0 0 0 {name=p5 lab=t1_2}
C {ipin.sym} 1560 0 0 0 {name=p6 lab=t2_0}
C {ipin.sym} 1820 0 0 0 {name=p7 lab=t2_1}
C {ipin.sym} 2080 0 0 0 {name=p8 lab=t2_2}
C {opin.sym} 2340 0 0 0 {name=p9 lab=dout}
C {opin.sym} 0 260 0 0 {name=p10 lab=x1}
C {opin.sym} 260 260 0 0 {name=p11 lab=x2}
C {iopin.sym} 520 260 0 0 {name=p12 lab=vdda}
C {iopin.sym} 780 260 0 0 {name=p13 lab=vddd}
C {iopin.sym} 1040 260 0 0 {name=p14 lab=vrefp}
C {iopin.sym} 1300 260 0 0 {name=p15 lab=vss}
C {cells/xschem/somni_inv_x1.sym} 1560 260 0 0 {name=xCK0}
C {lab_pin.sym} 1500 260 0 0 {name=l17 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1620 260 0 0 {name=l18 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1560 210 0 0 {name=l19 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1560 310 0 0 {name=l20 sig_type=std_logic lab=vss}
C {cells/xschem/somni_nor2_x1.sym} 1820 260 0 0 {name=xCK1}
C {lab_pin.sym} 1760 250 0 0 {name=l22 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1760 270 0 0 {name=l23 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1880 260 0 0 {name=l24 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1820 210 0 0 {name=l25 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1820 310 0 0 {name=l26 sig_type=std_logic lab=vss}
C {cells/xschem/somni_inv_x1.sym} 2080 260 0 0 {name=xCK2}
C {lab_pin.sym} 2020 260 0 0 {name=l28 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2140 260 0 0 {name=l29 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2080 210 0 0 {name=l30 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2080 310 0 0 {name=l31 sig_type=std_logic lab=vss}
C {cells/xschem/somni_inv_x1.sym} 2340 260 0 0 {name=xCK3}
C {lab_pin.sym} 2280 260 0 0 {name=l33 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2400 260 0 0 {name=l34 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2340 210 0 0 {name=l35 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2340 310 0 0 {name=l36 sig_type=std_logic lab=vss}
C {cells/xschem/somni_inv_x1.sym} 0 520 0 0 {name=xCK4}
C {lab_pin.sym} -60 520 0 0 {name=l38 sig_type=std_logic lab=p1}
C {lab_pin.sym} 60 520 0 0 {name=l39 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 0 470 0 0 {name=l40 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 0 570 0 0 {name=l41 sig_type=std_logic lab=vss}
C {cells/xschem/somni_inv_x1.sym} 260 520 0 0 {name=xCK5}
C {lab_pin.sym} 200 520 0 0 {name=l43 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 320 520 0 0 {name=l44 sig_type=std_logic lab=d1}
C {lab_pin.sym} 260 470 0 0 {name=l45 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 260 570 0 0 {name=l46 sig_type=std_logic lab=vss}
C {cells/xschem/somni_nor2_x1.sym} 520 520 0 0 {name=xCK6}
C {lab_pin.sym} 460 510 0 0 {name=l48 sig_type=std_logic lab=clk}
C {lab_pin.sym} 460 530 0 0 {name=l49 sig_type=std_logic lab=d1h}
C {lab_pin.sym} 580 520 0 0 {name=l50 sig_type=std_logic lab=a2}
C {lab_pin.sym} 520 470 0 0 {name=l51 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 520 570 0 0 {name=l52 sig_type=std_logic lab=vss}
C {cells/xschem/somni_inv_x1.sym} 780 520 0 0 {name=xCK7}
C {lab_pin.sym} 720 520 0 0 {name=l54 sig_type=std_logic lab=a2}
C {lab_pin.sym} 840 520 0 0 {name=l55 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 780 470 0 0 {name=l56 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 780 570 0 0 {name=l57 sig_type=std_logic lab=vss}
C {cells/xschem/somni_inv_x1.sym} 1040 520 0 0 {name=xCK8}
C {lab_pin.sym} 980 520 0 0 {name=l59 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1100 520 0 0 {name=l60 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1040 470 0 0 {name=l61 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1040 570 0 0 {name=l62 sig_type=std_logic lab=vss}
C {cells/xschem/somni_inv_x1.sym} 1300 520 0 0 {name=xCK9}
C {lab_pin.sym} 1240 520 0 0 {name=l64 sig_type=std_logic lab=p2h}
C {lab_pin.sym} 1360 520 0 0 {name=l65 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 1300 470 0 0 {name=l66 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1300 570 0 0 {name=l67 sig_type=std_logic lab=vss}
C {cells/xschem/somni_inv_x1.sym} 1560 520 0 0 {name=xCK10}
C {lab_pin.sym} 1500 520 0 0 {name=l69 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 1620 520 0 0 {name=l70 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1560 470 0 0 {name=l71 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1560 570 0 0 {name=l72 sig_type=std_logic lab=vss}
C {dsm/xschem/dsm_boost.sym} 1820 520 0 0 {name=xBp1}
C {lab_pin.sym} 1740 520 0 0 {name=l74 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1900 540 0 0 {name=l75 sig_type=std_logic lab=p1h}
C {lab_pin.sym} 1900 560 0 0 {name=l76 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1900 580 0 0 {name=l77 sig_type=std_logic lab=vss}
C {dsm/xschem/dsm_boost.sym} 2080 520 0 0 {name=xBp2}
C {lab_pin.sym} 2000 520 0 0 {name=l79 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2160 540 0 0 {name=l80 sig_type=std_logic lab=p2h}
C {lab_pin.sym} 2160 560 0 0 {name=l81 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2160 580 0 0 {name=l82 sig_type=std_logic lab=vss}
C {dsm/xschem/dsm_boost.sym} 2340 520 0 0 {name=xBd1}
C {lab_pin.sym} 2260 520 0 0 {name=l84 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2420 540 0 0 {name=l85 sig_type=std_logic lab=d1h}
C {lab_pin.sym} 2420 560 0 0 {name=l86 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2420 580 0 0 {name=l87 sig_type=std_logic lab=vss}
C {dsm/xschem/dsm_comp.sym} 0 780 0 0 {name=xCMP}
C {lab_pin.sym} -80 780 0 0 {name=l89 sig_type=std_logic lab=vin}
C {lab_pin.sym} -80 800 0 0 {name=l90 sig_type=std_logic lab=x1}
C {lab_pin.sym} -80 820 0 0 {name=l91 sig_type=std_logic lab=x2}
C {lab_pin.sym} -80 840 0 0 {name=l92 sig_type=std_logic lab=p1}
C {lab_pin.sym} -80 860 0 0 {name=l93 sig_type=std_logic lab=p1b}
C {lab_pin.sym} -80 880 0 0 {name=l94 sig_type=std_logic lab=p2}
C {lab_pin.sym} -80 900 0 0 {name=l95 sig_type=std_logic lab=p2b}
C {lab_pin.sym} -80 920 0 0 {name=l96 sig_type=std_logic lab=p1h}
C {lab_pin.sym} -80 940 0 0 {name=l97 sig_type=std_logic lab=p2h}
C {lab_pin.sym} -80 960 0 0 {name=l98 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 80 980 0 0 {name=l99 sig_type=std_logic lab=q}
C {lab_pin.sym} 80 1000 0 0 {name=l100 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 1020 0 0 {name=l101 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 80 1040 0 0 {name=l102 sig_type=std_logic lab=vss}
C {cells/xschem/somni_inv_x1.sym} 260 780 0 0 {name=xQB}
C {lab_pin.sym} 200 780 0 0 {name=l104 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 780 0 0 {name=l105 sig_type=std_logic lab=qb}
C {lab_pin.sym} 260 730 0 0 {name=l106 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 260 830 0 0 {name=l107 sig_type=std_logic lab=vss}
C {cells/xschem/somni_inv_x1.sym} 520 780 0 0 {name=xQO}
C {lab_pin.sym} 460 780 0 0 {name=l109 sig_type=std_logic lab=qb}
C {lab_pin.sym} 580 780 0 0 {name=l110 sig_type=std_logic lab=dout}
C {lab_pin.sym} 520 730 0 0 {name=l111 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 520 830 0 0 {name=l112 sig_type=std_logic lab=vss}
C {cells/xschem/somni_nand2_x1.sym} 780 780 0 0 {name=xDH}
C {lab_pin.sym} 720 770 0 0 {name=l114 sig_type=std_logic lab=p2h}
C {lab_pin.sym} 720 790 0 0 {name=l115 sig_type=std_logic lab=q}
C {lab_pin.sym} 840 780 0 0 {name=l116 sig_type=std_logic lab=ehb}
C {lab_pin.sym} 780 730 0 0 {name=l117 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 780 830 0 0 {name=l118 sig_type=std_logic lab=vss}
C {cells/xschem/somni_inv_x1.sym} 1040 780 0 0 {name=xDH1}
C {lab_pin.sym} 980 780 0 0 {name=l120 sig_type=std_logic lab=ehb}
C {lab_pin.sym} 1100 780 0 0 {name=l121 sig_type=std_logic lab=eh}
C {lab_pin.sym} 1040 730 0 0 {name=l122 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1040 830 0 0 {name=l123 sig_type=std_logic lab=vss}
C {cells/xschem/somni_nand2_x1.sym} 1300 780 0 0 {name=xDL}
C {lab_pin.sym} 1240 770 0 0 {name=l125 sig_type=std_logic lab=p2h}
C {lab_pin.sym} 1240 790 0 0 {name=l126 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1360 780 0 0 {name=l127 sig_type=std_logic lab=elb}
C {lab_pin.sym} 1300 730 0 0 {name=l128 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1300 830 0 0 {name=l129 sig_type=std_logic lab=vss}
C {cells/xschem/somni_inv_x1.sym} 1560 780 0 0 {name=xDL1}
C {lab_pin.sym} 1500 780 0 0 {name=l131 sig_type=std_logic lab=elb}
C {lab_pin.sym} 1620 780 0 0 {name=l132 sig_type=std_logic lab=el}
C {lab_pin.sym} 1560 730 0 0 {name=l133 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1560 830 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 780 0 0 {name=MNS1I
L=0.35
W=4.0
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1840 750 0 0 {name=l136 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1800 780 0 0 {name=l137 sig_type=std_logic lab=d1h}
C {lab_pin.sym} 1840 810 0 0 {name=l138 sig_type=std_logic lab=s1l}
C {lab_pin.sym} 1840 780 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 780 0 0 {name=MPS1I
L=0.35
W=4.0
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2100 810 0 0 {name=l141 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2060 780 0 0 {name=l142 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 2100 750 0 0 {name=l143 sig_type=std_logic lab=s1l}
C {lab_pin.sym} 2100 780 0 0 {name=l144 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 780 0 0 {name=MNS1H
L=0.35
W=4.0
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2360 750 0 0 {name=l146 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2320 780 0 0 {name=l147 sig_type=std_logic lab=eh}
C {lab_pin.sym} 2360 810 0 0 {name=l148 sig_type=std_logic lab=s1l}
C {lab_pin.sym} 2360 780 0 0 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MPS1H
L=0.35
W=4.0
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l151 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -20 1040 0 0 {name=l152 sig_type=std_logic lab=ehb}
C {lab_pin.sym} 20 1010 0 0 {name=l153 sig_type=std_logic lab=s1l}
C {lab_pin.sym} 20 1040 0 0 {name=l154 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1040 0 0 {name=MNS1L
L=0.35
W=4.0
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 280 1010 0 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1040 0 0 {name=l157 sig_type=std_logic lab=el}
C {lab_pin.sym} 280 1070 0 0 {name=l158 sig_type=std_logic lab=s1l}
C {lab_pin.sym} 280 1040 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1040 0 0 {name=MPS1L
L=0.35
W=4.0
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1040 0 0 {name=l162 sig_type=std_logic lab=elb}
C {lab_pin.sym} 540 1010 0 0 {name=l163 sig_type=std_logic lab=s1l}
C {lab_pin.sym} 540 1040 0 0 {name=l164 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1040 0 0 {name=MPS1A
L=1.0
W=1.1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l166 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 760 1040 0 0 {name=l167 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 800 1010 0 0 {name=l168 sig_type=std_logic lab=s1ra}
C {lab_pin.sym} 800 1040 0 0 {name=l169 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1040 0 0 {name=MNS1B
L=1.0
W=1.4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1040 0 0 {name=l172 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1060 1070 0 0 {name=l173 sig_type=std_logic lab=s1rb}
C {lab_pin.sym} 1060 1040 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1040 0 0 {name=MNS1VA
L=0.35
W=1.0
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1320 1010 0 0 {name=l176 sig_type=std_logic lab=vx1}
C {lab_pin.sym} 1280 1040 0 0 {name=l177 sig_type=std_logic lab=p2h}
C {lab_pin.sym} 1320 1070 0 0 {name=l178 sig_type=std_logic lab=s1ra}
C {lab_pin.sym} 1320 1040 0 0 {name=l179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1040 0 0 {name=MPS1VA
L=1.0
W=1.0
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l181 sig_type=std_logic lab=vx1}
C {lab_pin.sym} 1540 1040 0 0 {name=l182 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1580 1010 0 0 {name=l183 sig_type=std_logic lab=s1ra}
C {lab_pin.sym} 1580 1040 0 0 {name=l184 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1040 0 0 {name=MNS1VB
L=0.35
W=1.0
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1840 1010 0 0 {name=l186 sig_type=std_logic lab=vx1}
C {lab_pin.sym} 1800 1040 0 0 {name=l187 sig_type=std_logic lab=p2h}
C {lab_pin.sym} 1840 1070 0 0 {name=l188 sig_type=std_logic lab=s1rb}
C {lab_pin.sym} 1840 1040 0 0 {name=l189 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1040 0 0 {name=MPS1VB
L=1.0
W=1.0
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2100 1070 0 0 {name=l191 sig_type=std_logic lab=vx1}
C {lab_pin.sym} 2060 1040 0 0 {name=l192 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2100 1010 0 0 {name=l193 sig_type=std_logic lab=s1rb}
C {lab_pin.sym} 2100 1040 0 0 {name=l194 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 1040 0 0 {name=Cs1A
model=cap_mim_m3_1
W=4.85
L=4.85
MF=5
spiceprefix=X}
C {lab_pin.sym} 2340 1010 0 0 {name=l196 sig_type=std_logic lab=s1ra}
C {lab_pin.sym} 2340 1070 0 0 {name=l197 sig_type=std_logic lab=s1l}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=Cs1B
model=cap_mim_m3_1
W=4.85
L=4.85
MF=5
spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l199 sig_type=std_logic lab=s1rb}
C {lab_pin.sym} 0 1330 0 0 {name=l200 sig_type=std_logic lab=s1l}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1300 0 0 {name=Ci1
model=cap_mim_m3_1
W=6.921
L=6.921
MF=25
spiceprefix=X}
C {lab_pin.sym} 260 1270 0 0 {name=l202 sig_type=std_logic lab=vx1}
C {lab_pin.sym} 260 1330 0 0 {name=l203 sig_type=std_logic lab=x1}
C {dsm/xschem/dsm_int1inv.sym} 520 1300 0 0 {name=xI1}
C {lab_pin.sym} 440 1300 0 0 {name=l205 sig_type=std_logic lab=vx1}
C {lab_pin.sym} 600 1320 0 0 {name=l206 sig_type=std_logic lab=x1}
C {lab_pin.sym} 440 1340 0 0 {name=l207 sig_type=std_logic lab=t1_0}
C {lab_pin.sym} 440 1360 0 0 {name=l208 sig_type=std_logic lab=t1_1}
C {lab_pin.sym} 440 1380 0 0 {name=l209 sig_type=std_logic lab=t1_2}
C {lab_pin.sym} 600 1400 0 0 {name=l210 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 1420 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1300 0 0 {name=MNS2IA
L=0.35
W=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 800 1270 0 0 {name=l213 sig_type=std_logic lab=x1}
C {lab_pin.sym} 760 1300 0 0 {name=l214 sig_type=std_logic lab=d1h}
C {lab_pin.sym} 800 1330 0 0 {name=l215 sig_type=std_logic lab=s2la}
C {lab_pin.sym} 800 1300 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1300 0 0 {name=MPS2IA
L=0.35
W=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1060 1330 0 0 {name=l218 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1020 1300 0 0 {name=l219 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 1060 1270 0 0 {name=l220 sig_type=std_logic lab=s2la}
C {lab_pin.sym} 1060 1300 0 0 {name=l221 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1300 0 0 {name=MNS2CA
L=0.35
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1300 0 0 {name=l224 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1320 1330 0 0 {name=l225 sig_type=std_logic lab=s2la}
C {lab_pin.sym} 1320 1300 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1300 0 0 {name=MPS2RA
L=1.0
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1580 1330 0 0 {name=l228 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1540 1300 0 0 {name=l229 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1580 1270 0 0 {name=l230 sig_type=std_logic lab=s2ra}
C {lab_pin.sym} 1580 1300 0 0 {name=l231 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1300 0 0 {name=MNS2VA
L=0.35
W=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1840 1270 0 0 {name=l233 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 1800 1300 0 0 {name=l234 sig_type=std_logic lab=p2h}
C {lab_pin.sym} 1840 1330 0 0 {name=l235 sig_type=std_logic lab=s2ra}
C {lab_pin.sym} 1840 1300 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1300 0 0 {name=MPS2VA
L=1.0
W=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 2100 1330 0 0 {name=l238 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 2060 1300 0 0 {name=l239 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2100 1270 0 0 {name=l240 sig_type=std_logic lab=s2ra}
C {lab_pin.sym} 2100 1300 0 0 {name=l241 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 1300 0 0 {name=Cs2A
model=cap_mim_m3_1
W=4.85
L=4.85
MF=1
spiceprefix=X}
C {lab_pin.sym} 2340 1270 0 0 {name=l243 sig_type=std_logic lab=s2ra}
C {lab_pin.sym} 2340 1330 0 0 {name=l244 sig_type=std_logic lab=s2la}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1560 0 0 {name=MNS2IB
L=0.35
W=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l246 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 1560 0 0 {name=l247 sig_type=std_logic lab=d1h}
C {lab_pin.sym} 20 1590 0 0 {name=l248 sig_type=std_logic lab=s2lb}
C {lab_pin.sym} 20 1560 0 0 {name=l249 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1560 0 0 {name=MPS2IB
L=0.35
W=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 280 1590 0 0 {name=l251 sig_type=std_logic lab=x1}
C {lab_pin.sym} 240 1560 0 0 {name=l252 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 280 1530 0 0 {name=l253 sig_type=std_logic lab=s2lb}
C {lab_pin.sym} 280 1560 0 0 {name=l254 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1560 0 0 {name=MPS2CB
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 540 1590 0 0 {name=l256 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 1560 0 0 {name=l257 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 540 1530 0 0 {name=l258 sig_type=std_logic lab=s2lb}
C {lab_pin.sym} 540 1560 0 0 {name=l259 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1560 0 0 {name=MNS2RB
L=1.0
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 800 1530 0 0 {name=l261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1560 0 0 {name=l262 sig_type=std_logic lab=p1}
C {lab_pin.sym} 800 1590 0 0 {name=l263 sig_type=std_logic lab=s2rb}
C {lab_pin.sym} 800 1560 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1560 0 0 {name=MNS2VB
L=0.35
W=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 0 {name=l266 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 1020 1560 0 0 {name=l267 sig_type=std_logic lab=p2h}
C {lab_pin.sym} 1060 1590 0 0 {name=l268 sig_type=std_logic lab=s2rb}
C {lab_pin.sym} 1060 1560 0 0 {name=l269 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1560 0 0 {name=MPS2VB
L=1.0
W=0.5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1320 1590 0 0 {name=l271 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 1280 1560 0 0 {name=l272 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1320 1530 0 0 {name=l273 sig_type=std_logic lab=s2rb}
C {lab_pin.sym} 1320 1560 0 0 {name=l274 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1560 0 0 {name=Cs2B
model=cap_mim_m3_1
W=4.85
L=4.85
MF=1
spiceprefix=X}
C {lab_pin.sym} 1560 1530 0 0 {name=l276 sig_type=std_logic lab=s2rb}
C {lab_pin.sym} 1560 1590 0 0 {name=l277 sig_type=std_logic lab=s2lb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1560 0 0 {name=Ci2
model=cap_mim_m3_1
W=6.921
L=6.921
MF=2
spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l279 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 1820 1590 0 0 {name=l280 sig_type=std_logic lab=x2}
C {dsm/xschem/dsm_int2inv.sym} 2080 1560 0 0 {name=xI2}
C {lab_pin.sym} 2000 1560 0 0 {name=l282 sig_type=std_logic lab=vx2}
C {lab_pin.sym} 2160 1580 0 0 {name=l283 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2000 1600 0 0 {name=l284 sig_type=std_logic lab=t2_0}
C {lab_pin.sym} 2000 1620 0 0 {name=l285 sig_type=std_logic lab=t2_1}
C {lab_pin.sym} 2000 1640 0 0 {name=l286 sig_type=std_logic lab=t2_2}
C {lab_pin.sym} 2160 1660 0 0 {name=l287 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2160 1680 0 0 {name=l288 sig_type=std_logic lab=vss}
