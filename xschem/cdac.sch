v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
cdac.sch  Binary capacitor DAC and its dummy array
============================================================================} -40 -1240 0 0 0.35 0.35 {}
C {devices/iopin.sym} -40 -1060 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -40 -1020 0 0 {name=p2 lab=TOPD}
C {devices/iopin.sym} -40 -980 0 0 {name=p3 lab=BP8}
C {devices/iopin.sym} -40 -940 0 0 {name=p4 lab=BP7}
C {devices/iopin.sym} -40 -900 0 0 {name=p5 lab=BP6}
C {devices/iopin.sym} -40 -860 0 0 {name=p6 lab=BP5}
C {devices/iopin.sym} -40 -820 0 0 {name=p7 lab=BP4}
C {devices/iopin.sym} -40 -780 0 0 {name=p8 lab=BP3}
C {devices/iopin.sym} -40 -740 0 0 {name=p9 lab=BP2}
C {devices/iopin.sym} -40 -700 0 0 {name=p10 lab=BP1}
C {devices/iopin.sym} -40 -660 0 0 {name=p11 lab=BP0}
C {devices/iopin.sym} -40 -620 0 0 {name=p12 lab=VSS}
T {Every unit of a weight is its own instance, so each draws its own
mismatch and a weight averages its units as the drawn array does.
The dummy array only loads TOPD and keeps one instance.} 200 -1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -900 0 0 {name=C8[127:0] model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -930 0 0 {name=l1 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 260 -870 0 0 {name=l2 sig_type=std_logic lab=BP8}
T {128 Cu} 320 -912 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -900 0 0 {name=C7[63:0] model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -930 0 0 {name=l3 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 440 -870 0 0 {name=l4 sig_type=std_logic lab=BP7}
T {64 Cu} 500 -912 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -900 0 0 {name=C6[31:0] model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -930 0 0 {name=l5 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 620 -870 0 0 {name=l6 sig_type=std_logic lab=BP6}
T {32 Cu} 680 -912 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -900 0 0 {name=C5[15:0] model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -930 0 0 {name=l7 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 800 -870 0 0 {name=l8 sig_type=std_logic lab=BP5}
T {16 Cu} 860 -912 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -900 0 0 {name=C4[7:0] model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -930 0 0 {name=l9 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 980 -870 0 0 {name=l10 sig_type=std_logic lab=BP4}
T {8 Cu} 1040 -912 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -900 0 0 {name=C3[3:0] model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -930 0 0 {name=l11 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1160 -870 0 0 {name=l12 sig_type=std_logic lab=BP3}
T {4 Cu} 1220 -912 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -900 0 0 {name=C2[1:0] model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -930 0 0 {name=l13 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1340 -870 0 0 {name=l14 sig_type=std_logic lab=BP2}
T {2 Cu} 1400 -912 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -900 0 0 {name=C1 model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -930 0 0 {name=l15 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1520 -870 0 0 {name=l16 sig_type=std_logic lab=BP1}
T {1 Cu} 1580 -912 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -900 0 0 {name=C0 model=cap_mim_m3_1 W=2.68 L=2.68 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -930 0 0 {name=l17 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1700 -870 0 0 {name=l18 sig_type=std_logic lab=BP0}
T {1 Cu, terminating} 1760 -912 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -600 0 0 {name=CD model=cap_mim_m3_1 W=2.68 L=2.68 MF=256 spiceprefix=X}
C {devices/lab_pin.sym} 260 -630 0 0 {name=l19 sig_type=std_logic lab=TOPD}
C {devices/lab_pin.sym} 260 -570 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {256 Cu, matches TOP} 320 -612 0 0 0.2 0.2 {}
T {W=L=2.68 gives Cu = 16.0 fF (13.3 to 19.1 fF over corners)} 200 -500 0 0 0.25 0.25 {}
