* SOMNI DSM loop capacitors (test case for blocks.dsm.model.read_caps)
* xschem cap_mim_m3_1 format: W=@W L=@L MF=@MF m=@MF ; plain C elements with suffixes
.subckt dsm_caps vin vg1 o1 vg2 o2 ys
XCs1 vin vg1 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCi1 vg1 o1 sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=4 m=4
XCs2 o1 vg2 sky130_fd_pr__cap_mim_m3_1
+ W=6.92 L=6.92 MF=1 m=1
XCi2 vg2 o2 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 mult=1
Cf0 vin ys 20f
Cf1 o1 ys c=0.2p
Cf2 o2 ys 200e-15 m=1
Cpar vg1 0 1.5e-14 $ parasitic at the virtual ground
Rdummy vin 0 1meg
.ends
