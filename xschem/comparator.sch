v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* comparator.sch  Auto-zeroed two-stage preamplifier and StrongARM latch
* ============================================================================} -1400 -1400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1300 -1250 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -1300 -1210 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -1300 -1170 0 0 {name=p3 lab=NB}
C {devices/ipin.sym} -1300 -1130 0 0 {name=p4 lab=AZ}
C {devices/ipin.sym} -1300 -1090 0 0 {name=p5 lab=STROBE_EN}
C {devices/ipin.sym} -1300 -1050 0 0 {name=p6 lab=CLK}
C {devices/opin.sym} -1300 -1010 0 0 {name=p7 lab=DOUT}
C {devices/iopin.sym} -1300 -970 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -1300 -930 0 0 {name=p9 lab=VSS}
T {Input buffers} -1360 -850 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -700 0 0 {name=MCK1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1280 -670 0 1 {name=l1 lab=clk_n}
C {devices/lab_pin.sym} -1280 -730 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -1320 -700 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} -1280 -700 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -580 0 0 {name=MCK1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1280 -610 0 1 {name=l5 lab=clk_n}
C {devices/lab_pin.sym} -1280 -550 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -1320 -580 0 0 {name=l7 lab=CLK}
C {devices/lab_pin.sym} -1280 -580 0 1 {name=l8 lab=VSS}
T {CLK buffer} -1360 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1050 -700 0 0 {name=MCK2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1030 -670 0 1 {name=l9 lab=clk_d}
C {devices/lab_pin.sym} -1030 -730 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -1070 -700 0 0 {name=l11 lab=clk_n}
C {devices/lab_pin.sym} -1030 -700 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1050 -580 0 0 {name=MCK2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1030 -610 0 1 {name=l13 lab=clk_d}
C {devices/lab_pin.sym} -1030 -550 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -1070 -580 0 0 {name=l15 lab=clk_n}
C {devices/lab_pin.sym} -1030 -580 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -800 -700 0 0 {name=MCK3P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -670 0 1 {name=l17 lab=clk_b}
C {devices/lab_pin.sym} -780 -730 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} -820 -700 0 0 {name=l19 lab=clk_d}
C {devices/lab_pin.sym} -780 -700 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 -580 0 0 {name=MCK3N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -610 0 1 {name=l21 lab=clk_b}
C {devices/lab_pin.sym} -780 -550 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -820 -580 0 0 {name=l23 lab=clk_d}
C {devices/lab_pin.sym} -780 -580 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -400 0 0 {name=MEN1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1280 -370 0 1 {name=l25 lab=en_n}
C {devices/lab_pin.sym} -1280 -430 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} -1320 -400 0 0 {name=l27 lab=STROBE_EN}
C {devices/lab_pin.sym} -1280 -400 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -280 0 0 {name=MEN1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1280 -310 0 1 {name=l29 lab=en_n}
C {devices/lab_pin.sym} -1280 -250 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} -1320 -280 0 0 {name=l31 lab=STROBE_EN}
C {devices/lab_pin.sym} -1280 -280 0 1 {name=l32 lab=VSS}
T {STROBE_EN buffer} -1360 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1050 -400 0 0 {name=MEN2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1030 -370 0 1 {name=l33 lab=en_d}
C {devices/lab_pin.sym} -1030 -430 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} -1070 -400 0 0 {name=l35 lab=en_n}
C {devices/lab_pin.sym} -1030 -400 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1050 -280 0 0 {name=MEN2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1030 -310 0 1 {name=l37 lab=en_d}
C {devices/lab_pin.sym} -1030 -250 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} -1070 -280 0 0 {name=l39 lab=en_n}
C {devices/lab_pin.sym} -1030 -280 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -800 -400 0 0 {name=MSTPA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -370 0 1 {name=l41 lab=strobe_n}
C {devices/lab_pin.sym} -780 -430 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} -820 -400 0 0 {name=l43 lab=en_d}
C {devices/lab_pin.sym} -780 -400 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -640 -400 0 0 {name=MSTPB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -620 -370 0 1 {name=l45 lab=strobe_n}
C {devices/lab_pin.sym} -620 -430 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} -660 -400 0 0 {name=l47 lab=clk_b}
C {devices/lab_pin.sym} -620 -400 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 -280 0 0 {name=MSTNA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -310 0 1 {name=l49 lab=strobe_n}
C {devices/lab_pin.sym} -780 -250 0 1 {name=l50 lab=mst_m}
C {devices/lab_pin.sym} -820 -280 0 0 {name=l51 lab=en_d}
C {devices/lab_pin.sym} -780 -280 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -800 -160 0 0 {name=MSTNB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -190 0 1 {name=l53 lab=mst_m}
C {devices/lab_pin.sym} -780 -130 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} -820 -160 0 0 {name=l55 lab=clk_b}
C {devices/lab_pin.sym} -780 -160 0 1 {name=l56 lab=VSS}
T {STROBE = STROBE_EN and not CLK} -860 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=MST3P W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -370 0 1 {name=l57 lab=strobe}
C {devices/lab_pin.sym} -380 -430 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l59 lab=strobe_n}
C {devices/lab_pin.sym} -380 -400 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 -280 0 0 {name=MST3N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -310 0 1 {name=l61 lab=strobe}
C {devices/lab_pin.sym} -380 -250 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} -420 -280 0 0 {name=l63 lab=strobe_n}
C {devices/lab_pin.sym} -380 -280 0 1 {name=l64 lab=VSS}
T {drives latch tail and resets} -460 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 50 0 0 {name=MAZ1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1280 80 0 1 {name=l65 lab=az_n}
C {devices/lab_pin.sym} -1280 20 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} -1320 50 0 0 {name=l67 lab=AZ}
C {devices/lab_pin.sym} -1280 50 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1300 170 0 0 {name=MAZ1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1280 140 0 1 {name=l69 lab=az_n}
C {devices/lab_pin.sym} -1280 200 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} -1320 170 0 0 {name=l71 lab=AZ}
C {devices/lab_pin.sym} -1280 170 0 1 {name=l72 lab=VSS}
T {AZ buffer} -1360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1050 50 0 0 {name=MAZ2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1030 80 0 1 {name=l73 lab=az1}
C {devices/lab_pin.sym} -1030 20 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} -1070 50 0 0 {name=l75 lab=az_n}
C {devices/lab_pin.sym} -1030 50 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1050 170 0 0 {name=MAZ2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1030 140 0 1 {name=l77 lab=az1}
C {devices/lab_pin.sym} -1030 200 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} -1070 170 0 0 {name=l79 lab=az_n}
C {devices/lab_pin.sym} -1030 170 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -800 50 0 0 {name=MAZ3P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 80 0 1 {name=l81 lab=az1_b}
C {devices/lab_pin.sym} -780 20 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} -820 50 0 0 {name=l83 lab=az1}
C {devices/lab_pin.sym} -780 50 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 170 0 0 {name=MAZ3N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 140 0 1 {name=l85 lab=az1_b}
C {devices/lab_pin.sym} -780 200 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} -820 170 0 0 {name=l87 lab=az1}
C {devices/lab_pin.sym} -780 170 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -550 50 0 0 {name=MAZ4P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -530 80 0 1 {name=l89 lab=az2}
C {devices/lab_pin.sym} -530 20 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} -570 50 0 0 {name=l91 lab=az1_b}
C {devices/lab_pin.sym} -530 50 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -550 170 0 0 {name=MAZ4N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -530 140 0 1 {name=l93 lab=az2}
C {devices/lab_pin.sym} -530 200 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} -570 170 0 0 {name=l95 lab=az1_b}
C {devices/lab_pin.sym} -530 170 0 1 {name=l96 lab=VSS}
T {latch resets open last} -610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 50 0 0 {name=MAZ5P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 80 0 1 {name=l97 lab=az2_b}
C {devices/lab_pin.sym} -280 20 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} -320 50 0 0 {name=l99 lab=az2}
C {devices/lab_pin.sym} -280 50 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 170 0 0 {name=MAZ5N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 140 0 1 {name=l101 lab=az2_b}
C {devices/lab_pin.sym} -280 200 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} -320 170 0 0 {name=l103 lab=az2}
C {devices/lab_pin.sym} -280 170 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1300 350 0 0 {name=MEQ1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1280 380 0 1 {name=l105 lab=eq_a}
C {devices/lab_pin.sym} -1280 320 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} -1320 350 0 0 {name=l107 lab=strobe}
C {devices/lab_pin.sym} -1280 350 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1300 470 0 0 {name=MEQ1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1280 440 0 1 {name=l109 lab=eq_a}
C {devices/lab_pin.sym} -1280 500 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} -1320 470 0 0 {name=l111 lab=strobe}
C {devices/lab_pin.sym} -1280 470 0 1 {name=l112 lab=VSS}
T {equalizer delay} -1360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1050 350 0 0 {name=REQ W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1050 320 0 1 {name=l113 lab=eq_a}
C {devices/lab_pin.sym} -1050 380 0 1 {name=l114 lab=eq_rc}
C {devices/lab_pin.sym} -1070 350 0 0 {name=l115 lab=VSS}
T {4 ns with CEQ} -1020 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 350 0 0 {name=CEQ W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -900 320 0 1 {name=l116 lab=eq_rc}
C {devices/lab_pin.sym} -900 380 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -700 350 0 0 {name=MEQ2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 380 0 1 {name=l118 lab=eq_d}
C {devices/lab_pin.sym} -680 320 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} -720 350 0 0 {name=l120 lab=eq_rc}
C {devices/lab_pin.sym} -680 350 0 1 {name=l121 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -700 470 0 0 {name=MEQ2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 440 0 1 {name=l122 lab=eq_d}
C {devices/lab_pin.sym} -680 500 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} -720 470 0 0 {name=l124 lab=eq_rc}
C {devices/lab_pin.sym} -680 470 0 1 {name=l125 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -450 350 0 0 {name=MEQ3P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -430 380 0 1 {name=l126 lab=eq_n}
C {devices/lab_pin.sym} -430 320 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} -470 350 0 0 {name=l128 lab=eq_d}
C {devices/lab_pin.sym} -430 350 0 1 {name=l129 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -450 470 0 0 {name=MEQ3N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -430 440 0 1 {name=l130 lab=eq_n}
C {devices/lab_pin.sym} -430 500 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} -470 470 0 0 {name=l132 lab=eq_d}
C {devices/lab_pin.sym} -430 470 0 1 {name=l133 lab=VSS}
T {Reset level} -1360 350 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -1300 500 0 0 {name=RV1 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1300 470 0 1 {name=l134 lab=VDD}
C {devices/lab_pin.sym} -1300 530 0 1 {name=l135 lab=vr}
C {devices/lab_pin.sym} -1320 500 0 0 {name=l136 lab=VSS}
T {VR at 0.65 VDD, 4 uA} -1270 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1300 650 0 0 {name=RV2 W=0.35 L=280 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1300 620 0 1 {name=l137 lab=vr}
C {devices/lab_pin.sym} -1300 680 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} -1320 650 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 575 0 0 {name=CVR W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -1100 545 0 1 {name=l140 lab=vr}
C {devices/lab_pin.sym} -1100 605 0 1 {name=l141 lab=VSS}
T {holds VR during AZ release} -1070 565 0 0 0.2 0.2 {}
T {Preamplifier stage 1} -60 -1450 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1300 0 0 {name=R1P W=0.69 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -1330 0 1 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 0 -1270 0 1 {name=l143 lab=o1p}
C {devices/lab_pin.sym} -20 -1300 0 0 {name=l144 lab=VSS}
T {0.45 V drop at 35 uA} 30 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -1300 0 0 {name=R1N W=0.69 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -1330 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 300 -1270 0 1 {name=l146 lab=o1n}
C {devices/lab_pin.sym} 280 -1300 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -1200 0 0 {name=CB1 W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1230 0 1 {name=l148 lab=o1p}
C {devices/lab_pin.sym} 600 -1170 0 1 {name=l149 lab=o1n}
T {limits noise bandwidth} 630 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -1100 0 0 {name=M1P W=64 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1130 0 1 {name=l150 lab=o1n}
C {devices/lab_pin.sym} 0 -1070 0 1 {name=l151 lab=s1}
C {devices/lab_pin.sym} -40 -1100 0 0 {name=l152 lab=INP}
C {devices/lab_pin.sym} 0 -1100 0 1 {name=l153 lab=VSS}
T {gm/Id near 20, small Cgs} 50 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -1100 0 0 {name=M1N W=64 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -1130 0 1 {name=l154 lab=o1p}
C {devices/lab_pin.sym} 300 -1070 0 1 {name=l155 lab=s1}
C {devices/lab_pin.sym} 260 -1100 0 0 {name=l156 lab=INN}
C {devices/lab_pin.sym} 300 -1100 0 1 {name=l157 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 130 -950 0 0 {name=M1T W=4 L=1 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -980 0 1 {name=l158 lab=s1}
C {devices/lab_pin.sym} 150 -920 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 110 -950 0 0 {name=l160 lab=NB}
C {devices/lab_pin.sym} 150 -950 0 1 {name=l161 lab=VSS}
T {7 x NB diode, 70 uA} 200 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1050 0 0 {name=MEQA W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1020 0 1 {name=l162 lab=o1p}
C {devices/lab_pin.sym} 620 -1080 0 1 {name=l163 lab=o1n}
C {devices/lab_pin.sym} 580 -1050 0 0 {name=l164 lab=eq_n}
C {devices/lab_pin.sym} 620 -1050 0 1 {name=l165 lab=VDD}
T {clears the last residue} 670 -1060 0 0 0.2 0.2 {}
T {Offset storage 1} 840 -1450 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -1300 0 0 {name=C1P W=31.5 L=31.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -1330 0 1 {name=l166 lab=x2p}
C {devices/lab_pin.sym} 900 -1270 0 1 {name=l167 lab=o1p}
T {1 pF sets stored kT/C} 930 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -1300 0 0 {name=C1N W=31.5 L=31.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -1330 0 1 {name=l168 lab=x2n}
C {devices/lab_pin.sym} 1100 -1270 0 1 {name=l169 lab=o1n}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1100 0 0 {name=MZ1PN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -1130 0 1 {name=l170 lab=x2p}
C {devices/lab_pin.sym} 920 -1070 0 1 {name=l171 lab=vr}
C {devices/lab_pin.sym} 880 -1100 0 0 {name=l172 lab=az1}
C {devices/lab_pin.sym} 920 -1100 0 1 {name=l173 lab=VSS}
T {resets to VR} 970 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1100 0 0 {name=MZ1PP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -1070 0 1 {name=l174 lab=x2p}
C {devices/lab_pin.sym} 1120 -1130 0 1 {name=l175 lab=vr}
C {devices/lab_pin.sym} 1080 -1100 0 0 {name=l176 lab=az1_b}
C {devices/lab_pin.sym} 1120 -1100 0 1 {name=l177 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -950 0 0 {name=MZ1NN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -980 0 1 {name=l178 lab=x2n}
C {devices/lab_pin.sym} 920 -920 0 1 {name=l179 lab=vr}
C {devices/lab_pin.sym} 880 -950 0 0 {name=l180 lab=az1}
C {devices/lab_pin.sym} 920 -950 0 1 {name=l181 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -950 0 0 {name=MZ1NP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -920 0 1 {name=l182 lab=x2n}
C {devices/lab_pin.sym} 1120 -980 0 1 {name=l183 lab=vr}
C {devices/lab_pin.sym} 1080 -950 0 0 {name=l184 lab=az1_b}
C {devices/lab_pin.sym} 1120 -950 0 1 {name=l185 lab=VDD}
T {Preamplifier stage 2} 1540 -1450 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -1300 0 0 {name=R2P W=0.69 L=114 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -1330 0 1 {name=l186 lab=VDD}
C {devices/lab_pin.sym} 1600 -1270 0 1 {name=l187 lab=o2p}
C {devices/lab_pin.sym} 1580 -1300 0 0 {name=l188 lab=VSS}
T {0.45 V drop at 15 uA} 1630 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 -1300 0 0 {name=R2N W=0.69 L=114 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -1330 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 1900 -1270 0 1 {name=l190 lab=o2n}
C {devices/lab_pin.sym} 1880 -1300 0 0 {name=l191 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -1200 0 0 {name=CB2 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -1230 0 1 {name=l192 lab=o2p}
C {devices/lab_pin.sym} 2200 -1170 0 1 {name=l193 lab=o2n}
T {sets the dominant pole} 2230 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -1100 0 0 {name=M2P W=12 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -1130 0 1 {name=l194 lab=o2n}
C {devices/lab_pin.sym} 1600 -1070 0 1 {name=l195 lab=s2}
C {devices/lab_pin.sym} 1560 -1100 0 0 {name=l196 lab=x2p}
C {devices/lab_pin.sym} 1600 -1100 0 1 {name=l197 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -1100 0 0 {name=M2N W=12 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -1130 0 1 {name=l198 lab=o2p}
C {devices/lab_pin.sym} 1900 -1070 0 1 {name=l199 lab=s2}
C {devices/lab_pin.sym} 1860 -1100 0 0 {name=l200 lab=x2n}
C {devices/lab_pin.sym} 1900 -1100 0 1 {name=l201 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1730 -950 0 0 {name=M2T W=4 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1750 -980 0 1 {name=l202 lab=s2}
C {devices/lab_pin.sym} 1750 -920 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 1710 -950 0 0 {name=l204 lab=NB}
C {devices/lab_pin.sym} 1750 -950 0 1 {name=l205 lab=VSS}
T {3 x NB diode, 30 uA} 1800 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1050 0 0 {name=MEQB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -1020 0 1 {name=l206 lab=o2p}
C {devices/lab_pin.sym} 2220 -1080 0 1 {name=l207 lab=o2n}
C {devices/lab_pin.sym} 2180 -1050 0 0 {name=l208 lab=eq_n}
C {devices/lab_pin.sym} 2220 -1050 0 1 {name=l209 lab=VDD}
T {Offset storage 2} 2340 -1450 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -1300 0 0 {name=C2P W=12.1 L=12.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -1330 0 1 {name=l210 lab=x3p}
C {devices/lab_pin.sym} 2400 -1270 0 1 {name=l211 lab=o2p}
T {0.3 pF against latch gates} 2430 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -1300 0 0 {name=C2N W=12.1 L=12.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -1330 0 1 {name=l212 lab=x3n}
C {devices/lab_pin.sym} 2600 -1270 0 1 {name=l213 lab=o2n}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1100 0 0 {name=MZ2PN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -1130 0 1 {name=l214 lab=x3p}
C {devices/lab_pin.sym} 2420 -1070 0 1 {name=l215 lab=vr}
C {devices/lab_pin.sym} 2380 -1100 0 0 {name=l216 lab=az2}
C {devices/lab_pin.sym} 2420 -1100 0 1 {name=l217 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1100 0 0 {name=MZ2PP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -1070 0 1 {name=l218 lab=x3p}
C {devices/lab_pin.sym} 2620 -1130 0 1 {name=l219 lab=vr}
C {devices/lab_pin.sym} 2580 -1100 0 0 {name=l220 lab=az2_b}
C {devices/lab_pin.sym} 2620 -1100 0 1 {name=l221 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -950 0 0 {name=MZ2NN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -980 0 1 {name=l222 lab=x3n}
C {devices/lab_pin.sym} 2420 -920 0 1 {name=l223 lab=vr}
C {devices/lab_pin.sym} 2380 -950 0 0 {name=l224 lab=az2}
C {devices/lab_pin.sym} 2420 -950 0 1 {name=l225 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -950 0 0 {name=MZ2NP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -920 0 1 {name=l226 lab=x3n}
C {devices/lab_pin.sym} 2620 -980 0 1 {name=l227 lab=vr}
C {devices/lab_pin.sym} 2580 -950 0 0 {name=l228 lab=az2_b}
C {devices/lab_pin.sym} 2620 -950 0 1 {name=l229 lab=VDD}
T {StrongARM latch} -60 -550 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MLRP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l230 lab=lp}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l231 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l232 lab=strobe}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l233 lab=VDD}
T {precharge while STROBE low} 70 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MLPP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l234 lab=lp}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l236 lab=ln}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l237 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MLPN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l238 lab=ln}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l240 lab=lp}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l241 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MLRN W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l242 lab=ln}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l243 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l244 lab=strobe}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l245 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=MLXP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l246 lab=lp}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l247 lab=fp}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l248 lab=ln}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l249 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=MLXN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l250 lab=ln}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l251 lab=fn}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l252 lab=lp}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l253 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MLFP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l254 lab=fp}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l255 lab=VDD}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l256 lab=strobe}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l257 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MLFN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l258 lab=fn}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l259 lab=VDD}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l260 lab=strobe}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l261 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MLIP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l262 lab=fp}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l263 lab=tail}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l264 lab=x3p}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l265 lab=VSS}
T {latch offset over A1 A2} 270 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MLIN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l266 lab=fn}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l267 lab=tail}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l268 lab=x3n}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l269 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 0 {name=MLT W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 20 0 1 {name=l270 lab=tail}
C {devices/lab_pin.sym} 320 80 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 280 50 0 0 {name=l272 lab=strobe}
C {devices/lab_pin.sym} 320 50 0 1 {name=l273 lab=VSS}
T {SR latch and output} 940 -550 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MBPP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l274 lab=set}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l275 lab=VDD}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l276 lab=lp}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l277 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -280 0 0 {name=MBPN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -310 0 1 {name=l278 lab=set}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 980 -280 0 0 {name=l280 lab=lp}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l281 lab=VSS}
T {equal loads on both latch outputs} 940 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -400 0 0 {name=MBNP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -370 0 1 {name=l282 lab=reset}
C {devices/lab_pin.sym} 1270 -430 0 1 {name=l283 lab=VDD}
C {devices/lab_pin.sym} 1230 -400 0 0 {name=l284 lab=ln}
C {devices/lab_pin.sym} 1270 -400 0 1 {name=l285 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -280 0 0 {name=MBNN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -310 0 1 {name=l286 lab=reset}
C {devices/lab_pin.sym} 1270 -250 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 1230 -280 0 0 {name=l288 lab=ln}
C {devices/lab_pin.sym} 1270 -280 0 1 {name=l289 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MSQPA W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l290 lab=msq_m}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l291 lab=VDD}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l292 lab=reset}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l293 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -280 0 0 {name=MSQPB W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l294 lab=q}
C {devices/lab_pin.sym} 1520 -310 0 1 {name=l295 lab=msq_m}
C {devices/lab_pin.sym} 1480 -280 0 0 {name=l296 lab=q_b}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l297 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -160 0 0 {name=MSQNA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -190 0 1 {name=l298 lab=q}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l299 lab=VSS}
C {devices/lab_pin.sym} 1480 -160 0 0 {name=l300 lab=reset}
C {devices/lab_pin.sym} 1520 -160 0 1 {name=l301 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -160 0 0 {name=MSQNB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -190 0 1 {name=l302 lab=q}
C {devices/lab_pin.sym} 1680 -130 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 1640 -160 0 0 {name=l304 lab=q_b}
C {devices/lab_pin.sym} 1680 -160 0 1 {name=l305 lab=VSS}
T {Q high when INP above INN} 1440 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=MSBPA W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=l306 lab=msb_m}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l308 lab=set}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l309 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -280 0 0 {name=MSBPB W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l310 lab=q_b}
C {devices/lab_pin.sym} 1920 -310 0 1 {name=l311 lab=msb_m}
C {devices/lab_pin.sym} 1880 -280 0 0 {name=l312 lab=q}
C {devices/lab_pin.sym} 1920 -280 0 1 {name=l313 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -160 0 0 {name=MSBNA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -190 0 1 {name=l314 lab=q_b}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l315 lab=VSS}
C {devices/lab_pin.sym} 1880 -160 0 0 {name=l316 lab=set}
C {devices/lab_pin.sym} 1920 -160 0 1 {name=l317 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -160 0 0 {name=MSBNB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -190 0 1 {name=l318 lab=q_b}
C {devices/lab_pin.sym} 2080 -130 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 2040 -160 0 0 {name=l320 lab=q}
C {devices/lab_pin.sym} 2080 -160 0 1 {name=l321 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -400 0 0 {name=MOD1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l322 lab=dout_n}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l323 lab=VDD}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l324 lab=q}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l325 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -280 0 0 {name=MOD1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -310 0 1 {name=l326 lab=dout_n}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 2280 -280 0 0 {name=l328 lab=q}
C {devices/lab_pin.sym} 2320 -280 0 1 {name=l329 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2550 -400 0 0 {name=MOD2P W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 -370 0 1 {name=l330 lab=DOUT}
C {devices/lab_pin.sym} 2570 -430 0 1 {name=l331 lab=VDD}
C {devices/lab_pin.sym} 2530 -400 0 0 {name=l332 lab=dout_n}
C {devices/lab_pin.sym} 2570 -400 0 1 {name=l333 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -280 0 0 {name=MOD2N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 -310 0 1 {name=l334 lab=DOUT}
C {devices/lab_pin.sym} 2570 -250 0 1 {name=l335 lab=VSS}
C {devices/lab_pin.sym} 2530 -280 0 0 {name=l336 lab=dout_n}
C {devices/lab_pin.sym} 2570 -280 0 1 {name=l337 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=MOBP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l338 lab=q_b_load}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l339 lab=VDD}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l340 lab=q_b}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l341 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -280 0 0 {name=MOBN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -310 0 1 {name=l342 lab=q_b_load}
C {devices/lab_pin.sym} 2820 -250 0 1 {name=l343 lab=VSS}
C {devices/lab_pin.sym} 2780 -280 0 0 {name=l344 lab=q_b}
C {devices/lab_pin.sym} 2820 -280 0 1 {name=l345 lab=VSS}
T {balances the SR load} 2740 -470 0 0 0.2 0.2 {}
