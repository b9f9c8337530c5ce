v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* ladder.sch  Reference ladder and one-hot tap mux
* ============================================================================} -1400 -1500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1300 -1350 0 0 {name=p1 lab=VREF}
C {devices/iopin.sym} -1300 -1310 0 0 {name=p2 lab=VB}
C {devices/ipin.sym} -1300 -1270 0 0 {name=p3 lab=SEL3}
C {devices/ipin.sym} -1300 -1230 0 0 {name=p4 lab=SEL2}
C {devices/ipin.sym} -1300 -1190 0 0 {name=p5 lab=SEL1}
C {devices/ipin.sym} -1300 -1150 0 0 {name=p6 lab=SEL0}
C {devices/ipin.sym} -1300 -1030 0 0 {name=p9 lab=ON}
C {devices/iopin.sym} -1300 -1110 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -1300 -1070 0 0 {name=p8 lab=VSS}
T {Ladder, sixteen equal units} -900 -1420 0 0 0.4 0.4 {}
T {Every unit uses one strip,
W=5.73 L=7.53 (500 ohm), so head
and body shares track over corners} -640 -1400 0 0 0.2 0.2 {}
T {R16 is shorter by about the switch's
Ron, 3.4 % of a unit, which centres the
tap error over the corners and their
crossings} -1900 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -800 -1320 0 0 {name=R16 W=5.73 L=7.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -1350 0 1 {name=l1 lab=r16}
C {devices/lab_pin.sym} -800 -1290 0 1 {name=l2 lab=r15}
C {devices/lab_pin.sym} -820 -1320 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 -1240 0 0 {name=R15 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -1270 0 1 {name=l4 lab=r15}
C {devices/lab_pin.sym} -800 -1210 0 1 {name=l5 lab=r14}
C {devices/lab_pin.sym} -820 -1240 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 -1160 0 0 {name=R14 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -1190 0 1 {name=l7 lab=r14}
C {devices/lab_pin.sym} -800 -1130 0 1 {name=l8 lab=r13}
C {devices/lab_pin.sym} -820 -1160 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 -1080 0 0 {name=R13 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -1110 0 1 {name=l10 lab=r13}
C {devices/lab_pin.sym} -800 -1050 0 1 {name=l11 lab=r12}
C {devices/lab_pin.sym} -820 -1080 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 -1000 0 0 {name=R12 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -1030 0 1 {name=l13 lab=r12}
C {devices/lab_pin.sym} -800 -970 0 1 {name=l14 lab=r11}
C {devices/lab_pin.sym} -820 -1000 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 -920 0 0 {name=R11 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -950 0 1 {name=l16 lab=r11}
C {devices/lab_pin.sym} -800 -890 0 1 {name=l17 lab=r10}
C {devices/lab_pin.sym} -820 -920 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 -840 0 0 {name=R10 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -870 0 1 {name=l19 lab=r10}
C {devices/lab_pin.sym} -800 -810 0 1 {name=l20 lab=r9}
C {devices/lab_pin.sym} -820 -840 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 -760 0 0 {name=R9 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -790 0 1 {name=l22 lab=r9}
C {devices/lab_pin.sym} -800 -730 0 1 {name=l23 lab=r8}
C {devices/lab_pin.sym} -820 -760 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 -680 0 0 {name=R8 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -710 0 1 {name=l25 lab=r8}
C {devices/lab_pin.sym} -800 -650 0 1 {name=l26 lab=r7}
C {devices/lab_pin.sym} -820 -680 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 -600 0 0 {name=R7 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -630 0 1 {name=l28 lab=r7}
C {devices/lab_pin.sym} -800 -570 0 1 {name=l29 lab=r6}
C {devices/lab_pin.sym} -820 -600 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 -520 0 0 {name=R6 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -550 0 1 {name=l31 lab=r6}
C {devices/lab_pin.sym} -800 -490 0 1 {name=l32 lab=r5}
C {devices/lab_pin.sym} -820 -520 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 -440 0 0 {name=R5 W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -470 0 1 {name=l34 lab=r5}
C {devices/lab_pin.sym} -800 -410 0 1 {name=l35 lab=T256}
C {devices/lab_pin.sym} -820 -440 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 -360 0 0 {name=R4A[2:0] W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -390 0 1 {name=l37 lab=T256}
C {devices/lab_pin.sym} -800 -330 0 1 {name=l38 lab=u4a}
C {devices/lab_pin.sym} -820 -360 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 -280 0 0 {name=R4B[2:0] W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -310 0 1 {name=l40 lab=u4a}
C {devices/lab_pin.sym} -800 -250 0 1 {name=l41 lab=u4b}
C {devices/lab_pin.sym} -820 -280 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 -200 0 0 {name=R4C[2:0] W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -230 0 1 {name=l43 lab=u4b}
C {devices/lab_pin.sym} -800 -170 0 1 {name=l44 lab=r3}
C {devices/lab_pin.sym} -820 -200 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 -100 0 0 {name=R3A[2:0] W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -130 0 1 {name=l46 lab=r3}
C {devices/lab_pin.sym} -800 -70 0 1 {name=l47 lab=u3a}
C {devices/lab_pin.sym} -820 -100 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 -20 0 0 {name=R3B[2:0] W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 -50 0 1 {name=l49 lab=u3a}
C {devices/lab_pin.sym} -800 10 0 1 {name=l50 lab=u3b}
C {devices/lab_pin.sym} -820 -20 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 60 0 0 {name=R3C[2:0] W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 30 0 1 {name=l52 lab=u3b}
C {devices/lab_pin.sym} -800 90 0 1 {name=l53 lab=T128}
C {devices/lab_pin.sym} -820 60 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 160 0 0 {name=R2A[2:0] W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 130 0 1 {name=l55 lab=T128}
C {devices/lab_pin.sym} -800 190 0 1 {name=l56 lab=u2a}
C {devices/lab_pin.sym} -820 160 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 240 0 0 {name=R2B[2:0] W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 210 0 1 {name=l58 lab=u2a}
C {devices/lab_pin.sym} -800 270 0 1 {name=l59 lab=u2b}
C {devices/lab_pin.sym} -820 240 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 320 0 0 {name=R2C[2:0] W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 290 0 1 {name=l61 lab=u2b}
C {devices/lab_pin.sym} -800 350 0 1 {name=l62 lab=T64}
C {devices/lab_pin.sym} -820 320 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 420 0 0 {name=R1A[2:0] W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 390 0 1 {name=l64 lab=T64}
C {devices/lab_pin.sym} -800 450 0 1 {name=l65 lab=u1a}
C {devices/lab_pin.sym} -820 420 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 500 0 0 {name=R1B[2:0] W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 470 0 1 {name=l67 lab=u1a}
C {devices/lab_pin.sym} -800 530 0 1 {name=l68 lab=u1b}
C {devices/lab_pin.sym} -820 500 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 580 0 0 {name=R1C[2:0] W=5.73 L=7.53 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 550 0 1 {name=l70 lab=u1b}
C {devices/lab_pin.sym} -800 610 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} -820 580 0 0 {name=l72 lab=VSS}
T {Units 1 to 4 are 3 x 3 strips, each
strip its own instance: sigma near 0.12 %, tap ratios
hold to 0.3 LSB at 3 sigma} -640 -320 0 0 0.2 0.2 {}
T {Units 5 to 16 are single strips:
they scale the low taps together,
and their low capacitance keeps VB fast} -640 -1080 0 0 0.2 0.2 {}
T {Tap switches} -300 -1420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -1300 0 0 {name=MS0 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -1330 0 1 {name=l73 lab=VB}
C {devices/lab_pin.sym} -180 -1270 0 1 {name=l74 lab=T64}
C {devices/lab_pin.sym} -220 -1300 0 0 {name=l75 lab=sel0_on}
C {devices/lab_pin.sym} -180 -1300 0 1 {name=l76 lab=VSS}
T {W=4 keeps Ron under 300 ohm} -130 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -1150 0 0 {name=MS1 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -1180 0 1 {name=l77 lab=VB}
C {devices/lab_pin.sym} -180 -1120 0 1 {name=l78 lab=T128}
C {devices/lab_pin.sym} -220 -1150 0 0 {name=l79 lab=sel1_on}
C {devices/lab_pin.sym} -180 -1150 0 1 {name=l80 lab=VSS}
T {W=8 keeps Ron under 150 ohm} -130 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -1000 0 0 {name=MS2 W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -1030 0 1 {name=l81 lab=VB}
C {devices/lab_pin.sym} -180 -970 0 1 {name=l82 lab=T256}
C {devices/lab_pin.sym} -220 -1000 0 0 {name=l83 lab=sel2_on}
C {devices/lab_pin.sym} -180 -1000 0 1 {name=l84 lab=VSS}
T {W=16, Ron 70 ohm on 3Ru tap} -130 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -850 0 0 {name=MS3P W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -820 0 1 {name=l85 lab=VB}
C {devices/lab_pin.sym} -180 -880 0 1 {name=l86 lab=VREF}
C {devices/lab_pin.sym} -220 -850 0 0 {name=l87 lab=sel3_off}
C {devices/lab_pin.sym} -180 -850 0 1 {name=l88 lab=VDD}
T {lvt: pfet_01v8 barely conducts
at 1.024 V, ss, -40 C} -130 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -700 0 0 {name=MS3N W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -730 0 1 {name=l89 lab=VB}
C {devices/lab_pin.sym} -180 -670 0 1 {name=l90 lab=VREF}
C {devices/lab_pin.sym} -220 -700 0 0 {name=l91 lab=sel3_on}
C {devices/lab_pin.sym} -180 -700 0 1 {name=l92 lab=VSS}
T {speeds rising steps from low VB} -130 -710 0 0 0.2 0.2 {}
T {Only nMOS on the three low taps:
a pMOS never turns on at 256 mV or less.} -300 -600 0 0 0.2 0.2 {}
T {Select buffers} 300 -1420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1300 0 0 {name=MB0AP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -1270 0 1 {name=l93 lab=sel0_n}
C {devices/lab_pin.sym} 420 -1330 0 1 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 380 -1300 0 0 {name=l95 lab=SEL0}
C {devices/lab_pin.sym} 420 -1300 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1200 0 0 {name=MB0AN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -1230 0 1 {name=l97 lab=sel0_n}
C {devices/lab_pin.sym} 420 -1170 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 380 -1200 0 0 {name=l99 lab=SEL0}
C {devices/lab_pin.sym} 420 -1200 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 -1300 0 0 {name=MB0BP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -1270 0 1 {name=l101 lab=sel0_on}
C {devices/lab_pin.sym} 670 -1330 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 630 -1300 0 0 {name=l103 lab=sel0_n}
C {devices/lab_pin.sym} 670 -1300 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 -1200 0 0 {name=MB0BN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -1230 0 1 {name=l105 lab=sel0_on}
C {devices/lab_pin.sym} 670 -1170 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 630 -1200 0 0 {name=l107 lab=sel0_n}
C {devices/lab_pin.sym} 670 -1200 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1050 0 0 {name=MB1AP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -1020 0 1 {name=l109 lab=sel1_n}
C {devices/lab_pin.sym} 420 -1080 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 380 -1050 0 0 {name=l111 lab=SEL1}
C {devices/lab_pin.sym} 420 -1050 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -950 0 0 {name=MB1AN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -980 0 1 {name=l113 lab=sel1_n}
C {devices/lab_pin.sym} 420 -920 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 380 -950 0 0 {name=l115 lab=SEL1}
C {devices/lab_pin.sym} 420 -950 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 -1050 0 0 {name=MB1BP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -1020 0 1 {name=l117 lab=sel1_on}
C {devices/lab_pin.sym} 670 -1080 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 630 -1050 0 0 {name=l119 lab=sel1_n}
C {devices/lab_pin.sym} 670 -1050 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 -950 0 0 {name=MB1BN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -980 0 1 {name=l121 lab=sel1_on}
C {devices/lab_pin.sym} 670 -920 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 630 -950 0 0 {name=l123 lab=sel1_n}
C {devices/lab_pin.sym} 670 -950 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=MB2AP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l125 lab=sel2_n}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l127 lab=SEL2}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=MB2AN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l129 lab=sel2_n}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l131 lab=SEL2}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 -800 0 0 {name=MB2BP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -770 0 1 {name=l133 lab=sel2_on}
C {devices/lab_pin.sym} 670 -830 0 1 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 630 -800 0 0 {name=l135 lab=sel2_n}
C {devices/lab_pin.sym} 670 -800 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 -700 0 0 {name=MB2BN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -730 0 1 {name=l137 lab=sel2_on}
C {devices/lab_pin.sym} 670 -670 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 630 -700 0 0 {name=l139 lab=sel2_n}
C {devices/lab_pin.sym} 670 -700 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -550 0 0 {name=MB3AP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -520 0 1 {name=l141 lab=sel3_n}
C {devices/lab_pin.sym} 420 -580 0 1 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 380 -550 0 0 {name=l143 lab=SEL3}
C {devices/lab_pin.sym} 420 -550 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -450 0 0 {name=MB3AN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l145 lab=sel3_n}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l147 lab=SEL3}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 -550 0 0 {name=MB3BP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -520 0 1 {name=l149 lab=sel3_on}
C {devices/lab_pin.sym} 670 -580 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 630 -550 0 0 {name=l151 lab=sel3_n}
C {devices/lab_pin.sym} 670 -550 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 -450 0 0 {name=MB3BN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -480 0 1 {name=l153 lab=sel3_on}
C {devices/lab_pin.sym} 670 -420 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 630 -450 0 0 {name=l155 lab=sel3_n}
C {devices/lab_pin.sym} 670 -450 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -550 0 0 {name=MB3CP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -520 0 1 {name=l157 lab=sel3_off}
C {devices/lab_pin.sym} 920 -580 0 1 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 880 -550 0 0 {name=l159 lab=sel3_on}
C {devices/lab_pin.sym} 920 -550 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -450 0 0 {name=MB3CN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -480 0 1 {name=l161 lab=sel3_off}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l163 lab=sel3_on}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l164 lab=VSS}
T {drives pMOS switch gate} 970 -460 0 0 0.2 0.2 {}
T {Ladder enable} 1200 -1420 0 0 0.4 0.4 {}
T {ON from the control, high from the rising
edge of clock 3 to the end of clock 13: the
switch-on settles in track, a clock before
SEL first picks a tap. Minimum input buffer,
then two stages up to the 600 um switch gate} 1200 -1340 0 0 0.2 0.2 {}
T {Ladder switch} -1760 -1260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1700 -1150 0 0 {name=MSW W=600 L=0.35 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1680 -1180 0 1 {name=l217 lab=VREF}
C {devices/lab_pin.sym} -1680 -1120 0 1 {name=l218 lab=r16}
C {devices/lab_pin.sym} -1720 -1150 0 0 {name=l219 lab=switch_n}
C {devices/lab_pin.sym} -1680 -1150 0 1 {name=l220 lab=VREF}
T {At the top its Ron only scales the taps, and
its capacitance sits on VREF. lvt in a well at
VREF for drive at 1.024 V. W=600: Ron 15 to
18 ohm, which R16 takes back, and 1.7 pF of gate} -1900 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1000 0 0 {name=MEAP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1030 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 1320 -970 0 1 {name=l222 lab=enable_n}
C {devices/lab_pin.sym} 1280 -1000 0 0 {name=l223 lab=ON}
C {devices/lab_pin.sym} 1320 -1000 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -900 0 0 {name=MEAN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -930 0 1 {name=l225 lab=enable_n}
C {devices/lab_pin.sym} 1320 -870 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 1280 -900 0 0 {name=l227 lab=ON}
C {devices/lab_pin.sym} 1320 -900 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -1000 0 0 {name=MEBP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -1030 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 1570 -970 0 1 {name=l230 lab=enable_on}
C {devices/lab_pin.sym} 1530 -1000 0 0 {name=l231 lab=enable_n}
C {devices/lab_pin.sym} 1570 -1000 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -900 0 0 {name=MEBN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -930 0 1 {name=l233 lab=enable_on}
C {devices/lab_pin.sym} 1570 -870 0 1 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 1530 -900 0 0 {name=l235 lab=enable_n}
C {devices/lab_pin.sym} 1570 -900 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1000 0 0 {name=MECP W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1030 0 1 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 1820 -970 0 1 {name=l238 lab=switch_n}
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=l239 lab=enable_on}
C {devices/lab_pin.sym} 1820 -1000 0 1 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -900 0 0 {name=MECN W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -930 0 1 {name=l241 lab=switch_n}
C {devices/lab_pin.sym} 1820 -870 0 1 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=l243 lab=enable_on}
C {devices/lab_pin.sym} 1820 -900 0 1 {name=l244 lab=VSS}
T {From VDD: off, the switch gate sits 0.8 V
above VREF, where an lvt gate at VREF
leaks 80 nA/um at ff, 85 C} 1950 -1060 0 0 0.2 0.2 {}
