v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* comparator.sch  Auto-zeroed two-stage preamplifier and StrongARM latch
* ============================================================================} -1760 -1550 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1700 -1250 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -1700 -1210 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -1700 -1170 0 0 {name=p3 lab=NB}
C {devices/ipin.sym} -1700 -1130 0 0 {name=p4 lab=AZ}
C {devices/ipin.sym} -1700 -1090 0 0 {name=p5 lab=STROBE_EN}
C {devices/ipin.sym} -1700 -1050 0 0 {name=p6 lab=CLK}
C {devices/opin.sym} -1700 -1010 0 0 {name=p7 lab=DOUT}
C {devices/iopin.sym} -1700 -970 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -1700 -930 0 0 {name=p9 lab=VSS}
T {Input buffers} -1760 -880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1700 -700 0 0 {name=MCK1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1680 -670 0 1 {name=l1 lab=clk_n}
C {devices/lab_pin.sym} -1680 -730 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -1720 -700 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} -1680 -700 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1700 -560 0 0 {name=MCK1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1680 -590 0 1 {name=l5 lab=clk_n}
C {devices/lab_pin.sym} -1680 -530 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -1720 -560 0 0 {name=l7 lab=CLK}
C {devices/lab_pin.sym} -1680 -560 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -700 0 0 {name=MCK2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 -670 0 1 {name=l9 lab=clk_d}
C {devices/lab_pin.sym} -1380 -730 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -1420 -700 0 0 {name=l11 lab=clk_n}
C {devices/lab_pin.sym} -1380 -700 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -560 0 0 {name=MCK2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 -590 0 1 {name=l13 lab=clk_d}
C {devices/lab_pin.sym} -1380 -530 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -1420 -560 0 0 {name=l15 lab=clk_n}
C {devices/lab_pin.sym} -1380 -560 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -700 0 0 {name=MCK3P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -670 0 1 {name=l17 lab=clk_b}
C {devices/lab_pin.sym} -1080 -730 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} -1120 -700 0 0 {name=l19 lab=clk_d}
C {devices/lab_pin.sym} -1080 -700 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -560 0 0 {name=MCK3N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -590 0 1 {name=l21 lab=clk_b}
C {devices/lab_pin.sym} -1080 -530 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -1120 -560 0 0 {name=l23 lab=clk_d}
C {devices/lab_pin.sym} -1080 -560 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1700 -350 0 0 {name=MEN1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1680 -320 0 1 {name=l25 lab=en_n}
C {devices/lab_pin.sym} -1680 -380 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} -1720 -350 0 0 {name=l27 lab=STROBE_EN}
C {devices/lab_pin.sym} -1680 -350 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1700 -210 0 0 {name=MEN1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1680 -240 0 1 {name=l29 lab=en_n}
C {devices/lab_pin.sym} -1680 -180 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} -1720 -210 0 0 {name=l31 lab=STROBE_EN}
C {devices/lab_pin.sym} -1680 -210 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -350 0 0 {name=MEN2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 -320 0 1 {name=l33 lab=en_d}
C {devices/lab_pin.sym} -1380 -380 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} -1420 -350 0 0 {name=l35 lab=en_n}
C {devices/lab_pin.sym} -1380 -350 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -210 0 0 {name=MEN2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 -240 0 1 {name=l37 lab=en_d}
C {devices/lab_pin.sym} -1380 -180 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} -1420 -210 0 0 {name=l39 lab=en_n}
C {devices/lab_pin.sym} -1380 -210 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -350 0 0 {name=MSTPA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -320 0 1 {name=l41 lab=strobe_n}
C {devices/lab_pin.sym} -1080 -380 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} -1120 -350 0 0 {name=l43 lab=en_d}
C {devices/lab_pin.sym} -1080 -350 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -850 -350 0 0 {name=MSTPB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -830 -320 0 1 {name=l45 lab=strobe_n}
C {devices/lab_pin.sym} -830 -380 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} -870 -350 0 0 {name=l47 lab=clk_b}
C {devices/lab_pin.sym} -830 -350 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -210 0 0 {name=MSTNA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -240 0 1 {name=l49 lab=strobe_n}
C {devices/lab_pin.sym} -1080 -180 0 1 {name=l50 lab=mst_m}
C {devices/lab_pin.sym} -1120 -210 0 0 {name=l51 lab=en_d}
C {devices/lab_pin.sym} -1080 -210 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -70 0 0 {name=MSTNB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -100 0 1 {name=l53 lab=mst_m}
C {devices/lab_pin.sym} -1080 -40 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} -1120 -70 0 0 {name=l55 lab=clk_b}
C {devices/lab_pin.sym} -1080 -70 0 1 {name=l56 lab=VSS}
T {STROBE_EN and not CLK} -1140 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -550 -350 0 0 {name=MST3P W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -530 -320 0 1 {name=l57 lab=strobe}
C {devices/lab_pin.sym} -530 -380 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} -570 -350 0 0 {name=l59 lab=strobe_n}
C {devices/lab_pin.sym} -530 -350 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -550 -210 0 0 {name=MST3N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -530 -240 0 1 {name=l61 lab=strobe}
C {devices/lab_pin.sym} -530 -180 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} -570 -210 0 0 {name=l63 lab=strobe_n}
C {devices/lab_pin.sym} -530 -210 0 1 {name=l64 lab=VSS}
T {drives latch and delay} -590 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1700 150 0 0 {name=MAZ1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1680 180 0 1 {name=l65 lab=az_n}
C {devices/lab_pin.sym} -1680 120 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} -1720 150 0 0 {name=l67 lab=AZ}
C {devices/lab_pin.sym} -1680 150 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1700 290 0 0 {name=MAZ1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1680 260 0 1 {name=l69 lab=az_n}
C {devices/lab_pin.sym} -1680 320 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} -1720 290 0 0 {name=l71 lab=AZ}
C {devices/lab_pin.sym} -1680 290 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1400 150 0 0 {name=MAZ2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 180 0 1 {name=l73 lab=az1}
C {devices/lab_pin.sym} -1380 120 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} -1420 150 0 0 {name=l75 lab=az_n}
C {devices/lab_pin.sym} -1380 150 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1400 290 0 0 {name=MAZ2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 260 0 1 {name=l77 lab=az1}
C {devices/lab_pin.sym} -1380 320 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} -1420 290 0 0 {name=l79 lab=az_n}
C {devices/lab_pin.sym} -1380 290 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1100 150 0 0 {name=MAZ3P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 180 0 1 {name=l81 lab=az1_b}
C {devices/lab_pin.sym} -1080 120 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} -1120 150 0 0 {name=l83 lab=az1}
C {devices/lab_pin.sym} -1080 150 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1100 290 0 0 {name=MAZ3N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 260 0 1 {name=l85 lab=az1_b}
C {devices/lab_pin.sym} -1080 320 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} -1120 290 0 0 {name=l87 lab=az1}
C {devices/lab_pin.sym} -1080 290 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -800 150 0 0 {name=MAZ4P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 180 0 1 {name=l89 lab=az2}
C {devices/lab_pin.sym} -780 120 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} -820 150 0 0 {name=l91 lab=az1_b}
C {devices/lab_pin.sym} -780 150 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 290 0 0 {name=MAZ4N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 260 0 1 {name=l93 lab=az2}
C {devices/lab_pin.sym} -780 320 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} -820 290 0 0 {name=l95 lab=az1_b}
C {devices/lab_pin.sym} -780 290 0 1 {name=l96 lab=VSS}
T {latch nodes open last} -840 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 150 0 0 {name=MAZ5P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 180 0 1 {name=l97 lab=az2_b}
C {devices/lab_pin.sym} -480 120 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} -520 150 0 0 {name=l99 lab=az2}
C {devices/lab_pin.sym} -480 150 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -500 290 0 0 {name=MAZ5N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 260 0 1 {name=l101 lab=az2_b}
C {devices/lab_pin.sym} -480 320 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} -520 290 0 0 {name=l103 lab=az2}
C {devices/lab_pin.sym} -480 290 0 1 {name=l104 lab=VSS}
T {Equalizer delay} -1760 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1700 650 0 0 {name=MEQ1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1680 680 0 1 {name=l105 lab=eq_a}
C {devices/lab_pin.sym} -1680 620 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} -1720 650 0 0 {name=l107 lab=strobe}
C {devices/lab_pin.sym} -1680 650 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1700 790 0 0 {name=MEQ1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1680 760 0 1 {name=l109 lab=eq_a}
C {devices/lab_pin.sym} -1680 820 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} -1720 790 0 0 {name=l111 lab=strobe}
C {devices/lab_pin.sym} -1680 790 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1350 720 0 0 {name=REQ W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1350 690 0 1 {name=l113 lab=eq_a}
C {devices/lab_pin.sym} -1350 750 0 1 {name=l114 lab=eq_rc}
C {devices/lab_pin.sym} -1370 720 0 0 {name=l115 lab=VSS}
T {4.7 ns with CEQ} -1410 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1150 790 0 0 {name=CEQ W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -1150 760 0 1 {name=l116 lab=eq_rc}
C {devices/lab_pin.sym} -1150 820 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -950 650 0 0 {name=MEQ2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -930 680 0 1 {name=l118 lab=eq_d}
C {devices/lab_pin.sym} -930 620 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} -970 650 0 0 {name=l120 lab=eq_rc}
C {devices/lab_pin.sym} -930 650 0 1 {name=l121 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -950 790 0 0 {name=MEQ2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -930 760 0 1 {name=l122 lab=eq_d}
C {devices/lab_pin.sym} -930 820 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} -970 790 0 0 {name=l124 lab=eq_rc}
C {devices/lab_pin.sym} -930 790 0 1 {name=l125 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -650 650 0 0 {name=MEQ3P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -630 680 0 1 {name=l126 lab=eq_n}
C {devices/lab_pin.sym} -630 620 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} -670 650 0 0 {name=l128 lab=eq_d}
C {devices/lab_pin.sym} -630 650 0 1 {name=l129 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -650 790 0 0 {name=MEQ3N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -630 760 0 1 {name=l130 lab=eq_n}
C {devices/lab_pin.sym} -630 820 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} -670 790 0 0 {name=l132 lab=eq_d}
C {devices/lab_pin.sym} -630 790 0 1 {name=l133 lab=VSS}
T {Reset level} -1760 970 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -1600 1150 0 0 {name=RV1 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1600 1120 0 1 {name=l134 lab=VDD}
C {devices/lab_pin.sym} -1600 1180 0 1 {name=l135 lab=vr}
C {devices/lab_pin.sym} -1620 1150 0 0 {name=l136 lab=VSS}
T {VR near 0.65 VDD, 4 uA} -1660 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1600 1350 0 0 {name=RV2 W=0.35 L=280 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1600 1320 0 1 {name=l137 lab=vr}
C {devices/lab_pin.sym} -1600 1380 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} -1620 1350 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1300 1250 0 0 {name=CVR W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -1300 1220 0 1 {name=l140 lab=vr}
C {devices/lab_pin.sym} -1300 1280 0 1 {name=l141 lab=VSS}
T {holds VR at release} -1360 1170 0 0 0.2 0.2 {}
T {Preamplifier stage 1} -60 -1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 20 -1300 0 0 {name=R1P W=0.69 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -1330 0 1 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 20 -1270 0 1 {name=l143 lab=o1p}
C {devices/lab_pin.sym} 0 -1300 0 0 {name=l144 lab=VSS}
T {A1 near 10} -40 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 -1300 0 0 {name=R1N W=0.69 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -1330 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 320 -1270 0 1 {name=l146 lab=o1n}
C {devices/lab_pin.sym} 300 -1300 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1050 0 0 {name=M1P W=64 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1080 0 1 {name=l148 lab=o1n}
C {devices/lab_pin.sym} 20 -1020 0 1 {name=l149 lab=s1}
C {devices/lab_pin.sym} -20 -1050 0 0 {name=l150 lab=INP}
C {devices/lab_pin.sym} 20 -1050 0 1 {name=l151 lab=VSS}
T {gm/Id 20, low 1/f noise} -40 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1050 0 0 {name=M1N W=64 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1080 0 1 {name=l152 lab=o1p}
C {devices/lab_pin.sym} 320 -1020 0 1 {name=l153 lab=s1}
C {devices/lab_pin.sym} 280 -1050 0 0 {name=l154 lab=INN}
C {devices/lab_pin.sym} 320 -1050 0 1 {name=l155 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 -850 0 0 {name=M1T W=4 L=1 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -880 0 1 {name=l156 lab=s1}
C {devices/lab_pin.sym} 170 -820 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 130 -850 0 0 {name=l158 lab=NB}
C {devices/lab_pin.sym} 170 -850 0 1 {name=l159 lab=VSS}
T {9 NB units, 85 uA} 110 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -1280 0 0 {name=CB1 W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1310 0 1 {name=l160 lab=o1p}
C {devices/lab_pin.sym} 620 -1250 0 1 {name=l161 lab=o1n}
T {noise bandwidth, 5 ns} 560 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1050 0 0 {name=MEQA W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1020 0 1 {name=l162 lab=o1p}
C {devices/lab_pin.sym} 620 -1080 0 1 {name=l163 lab=o1n}
C {devices/lab_pin.sym} 580 -1050 0 0 {name=l164 lab=eq_n}
C {devices/lab_pin.sym} 620 -1050 0 1 {name=l165 lab=VDD}
T {clears the last residue} 560 -1130 0 0 0.2 0.2 {}
T {Offset storage 1} 990 -1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -1280 0 0 {name=C1P W=31.5 L=31.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -1310 0 1 {name=l166 lab=x2p}
C {devices/lab_pin.sym} 1050 -1250 0 1 {name=l167 lab=o1p}
T {2 pF, stored noise} 990 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -1280 0 0 {name=C1N W=31.5 L=31.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -1310 0 1 {name=l168 lab=x2n}
C {devices/lab_pin.sym} 1300 -1250 0 1 {name=l169 lab=o1n}
C {sky130_fd_pr/nfet_01v8.sym} 1030 -1050 0 0 {name=MZ1PN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -1080 0 1 {name=l170 lab=x2p}
C {devices/lab_pin.sym} 1050 -1020 0 1 {name=l171 lab=vr}
C {devices/lab_pin.sym} 1010 -1050 0 0 {name=l172 lab=az1}
C {devices/lab_pin.sym} 1050 -1050 0 1 {name=l173 lab=VSS}
T {minimum, low injection} 990 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -1050 0 0 {name=MZ1PP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -1020 0 1 {name=l174 lab=x2p}
C {devices/lab_pin.sym} 1350 -1080 0 1 {name=l175 lab=vr}
C {devices/lab_pin.sym} 1310 -1050 0 0 {name=l176 lab=az1_b}
C {devices/lab_pin.sym} 1350 -1050 0 1 {name=l177 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1030 -850 0 0 {name=MZ1NN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -880 0 1 {name=l178 lab=x2n}
C {devices/lab_pin.sym} 1050 -820 0 1 {name=l179 lab=vr}
C {devices/lab_pin.sym} 1010 -850 0 0 {name=l180 lab=az1}
C {devices/lab_pin.sym} 1050 -850 0 1 {name=l181 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -850 0 0 {name=MZ1NP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -820 0 1 {name=l182 lab=x2n}
C {devices/lab_pin.sym} 1350 -880 0 1 {name=l183 lab=vr}
C {devices/lab_pin.sym} 1310 -850 0 0 {name=l184 lab=az1_b}
C {devices/lab_pin.sym} 1350 -850 0 1 {name=l185 lab=VDD}
T {Preamplifier stage 2} 1840 -1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1920 -1300 0 0 {name=R2P W=0.69 L=114 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -1330 0 1 {name=l186 lab=VDD}
C {devices/lab_pin.sym} 1920 -1270 0 1 {name=l187 lab=o2p}
C {devices/lab_pin.sym} 1900 -1300 0 0 {name=l188 lab=VSS}
T {A2 near 10} 1860 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2220 -1300 0 0 {name=R2N W=0.69 L=114 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 -1330 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 2220 -1270 0 1 {name=l190 lab=o2n}
C {devices/lab_pin.sym} 2200 -1300 0 0 {name=l191 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1050 0 0 {name=M2P W=12 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -1080 0 1 {name=l192 lab=o2n}
C {devices/lab_pin.sym} 1920 -1020 0 1 {name=l193 lab=s2}
C {devices/lab_pin.sym} 1880 -1050 0 0 {name=l194 lab=x2p}
C {devices/lab_pin.sym} 1920 -1050 0 1 {name=l195 lab=VSS}
T {long L for gain} 1860 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -1050 0 0 {name=M2N W=12 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -1080 0 1 {name=l196 lab=o2p}
C {devices/lab_pin.sym} 2220 -1020 0 1 {name=l197 lab=s2}
C {devices/lab_pin.sym} 2180 -1050 0 0 {name=l198 lab=x2n}
C {devices/lab_pin.sym} 2220 -1050 0 1 {name=l199 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -850 0 0 {name=M2T W=4 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 -880 0 1 {name=l200 lab=s2}
C {devices/lab_pin.sym} 2070 -820 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 2030 -850 0 0 {name=l202 lab=NB}
C {devices/lab_pin.sym} 2070 -850 0 1 {name=l203 lab=VSS}
T {2 NB units, 19 uA} 2010 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 -1280 0 0 {name=CB2 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -1310 0 1 {name=l204 lab=o2p}
C {devices/lab_pin.sym} 2520 -1250 0 1 {name=l205 lab=o2n}
T {noise bandwidth, 8 ns} 2460 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -1050 0 0 {name=MEQB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -1020 0 1 {name=l206 lab=o2p}
C {devices/lab_pin.sym} 2520 -1080 0 1 {name=l207 lab=o2n}
C {devices/lab_pin.sym} 2480 -1050 0 0 {name=l208 lab=eq_n}
C {devices/lab_pin.sym} 2520 -1050 0 1 {name=l209 lab=VDD}
T {Offset storage 2} 2890 -1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 -1280 0 0 {name=C2P W=12.1 L=12.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2950 -1310 0 1 {name=l210 lab=x3p}
C {devices/lab_pin.sym} 2950 -1250 0 1 {name=l211 lab=o2p}
T {0.3 pF, 30 x latch gate} 2890 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -1280 0 0 {name=C2N W=12.1 L=12.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -1310 0 1 {name=l212 lab=x3n}
C {devices/lab_pin.sym} 3200 -1250 0 1 {name=l213 lab=o2n}
C {sky130_fd_pr/nfet_01v8.sym} 2930 -1050 0 0 {name=MZ2PN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2950 -1080 0 1 {name=l214 lab=x3p}
C {devices/lab_pin.sym} 2950 -1020 0 1 {name=l215 lab=vr}
C {devices/lab_pin.sym} 2910 -1050 0 0 {name=l216 lab=az2}
C {devices/lab_pin.sym} 2950 -1050 0 1 {name=l217 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3230 -1050 0 0 {name=MZ2PP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3250 -1020 0 1 {name=l218 lab=x3p}
C {devices/lab_pin.sym} 3250 -1080 0 1 {name=l219 lab=vr}
C {devices/lab_pin.sym} 3210 -1050 0 0 {name=l220 lab=az2_b}
C {devices/lab_pin.sym} 3250 -1050 0 1 {name=l221 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2930 -850 0 0 {name=MZ2NN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2950 -880 0 1 {name=l222 lab=x3n}
C {devices/lab_pin.sym} 2950 -820 0 1 {name=l223 lab=vr}
C {devices/lab_pin.sym} 2910 -850 0 0 {name=l224 lab=az2}
C {devices/lab_pin.sym} 2950 -850 0 1 {name=l225 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3230 -850 0 0 {name=MZ2NP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3250 -820 0 1 {name=l226 lab=x3n}
C {devices/lab_pin.sym} 3250 -880 0 1 {name=l227 lab=vr}
C {devices/lab_pin.sym} 3210 -850 0 0 {name=l228 lab=az2_b}
C {devices/lab_pin.sym} 3250 -850 0 1 {name=l229 lab=VDD}
T {StrongARM latch} -60 -430 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MLRP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l230 lab=lp}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l231 lab=VDD}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l232 lab=strobe}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l233 lab=VDD}
T {reset while STROBE low} -40 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=MLPP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l234 lab=lp}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l236 lab=ln}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l237 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MLPN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l238 lab=ln}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l240 lab=lp}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l241 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=MLRN W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l242 lab=ln}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l243 lab=VDD}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l244 lab=strobe}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l245 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MLFP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l246 lab=fp}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l247 lab=VDD}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l248 lab=strobe}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l249 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -50 0 0 {name=MLXP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l250 lab=lp}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l251 lab=fp}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l252 lab=ln}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l253 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=MLXN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l254 lab=ln}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l255 lab=fn}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l256 lab=lp}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l257 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -50 0 0 {name=MLFN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l258 lab=fn}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l259 lab=VDD}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l260 lab=strobe}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l261 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MLIP W=4 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l262 lab=fp}
C {devices/lab_pin.sym} 320 180 0 1 {name=l263 lab=tail}
C {devices/lab_pin.sym} 280 150 0 0 {name=l264 lab=x3p}
C {devices/lab_pin.sym} 320 150 0 1 {name=l265 lab=VSS}
T {offset under 10 mV rms} 260 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MLIN W=4 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 1 {name=l266 lab=fn}
C {devices/lab_pin.sym} 620 180 0 1 {name=l267 lab=tail}
C {devices/lab_pin.sym} 580 150 0 0 {name=l268 lab=x3n}
C {devices/lab_pin.sym} 620 150 0 1 {name=l269 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 350 0 0 {name=MLT W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 320 0 1 {name=l270 lab=tail}
C {devices/lab_pin.sym} 470 380 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 430 350 0 0 {name=l272 lab=strobe}
C {devices/lab_pin.sym} 470 350 0 1 {name=l273 lab=VSS}
T {SR latch and output} 1240 -430 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -250 0 0 {name=MBPP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l274 lab=set}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l275 lab=VDD}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l276 lab=lp}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l277 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -110 0 0 {name=MBPN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -140 0 1 {name=l278 lab=set}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 1280 -110 0 0 {name=l280 lab=lp}
C {devices/lab_pin.sym} 1320 -110 0 1 {name=l281 lab=VSS}
T {equal latch loads} 1260 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=MBNP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l282 lab=reset}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l283 lab=VDD}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l284 lab=ln}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l285 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -110 0 0 {name=MBNN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -140 0 1 {name=l286 lab=reset}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 1580 -110 0 0 {name=l288 lab=ln}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l289 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -250 0 0 {name=MSQPA W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -220 0 1 {name=l290 lab=msq_m}
C {devices/lab_pin.sym} 1920 -280 0 1 {name=l291 lab=VDD}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=l292 lab=reset}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l293 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -110 0 0 {name=MSQPB W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -80 0 1 {name=l294 lab=q}
C {devices/lab_pin.sym} 1920 -140 0 1 {name=l295 lab=msq_m}
C {devices/lab_pin.sym} 1880 -110 0 0 {name=l296 lab=q_b}
C {devices/lab_pin.sym} 1920 -110 0 1 {name=l297 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 30 0 0 {name=MSQNA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l298 lab=q}
C {devices/lab_pin.sym} 1920 60 0 1 {name=l299 lab=VSS}
C {devices/lab_pin.sym} 1880 30 0 0 {name=l300 lab=reset}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l301 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2150 30 0 0 {name=MSQNB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 0 0 1 {name=l302 lab=q}
C {devices/lab_pin.sym} 2170 60 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 2130 30 0 0 {name=l304 lab=q_b}
C {devices/lab_pin.sym} 2170 30 0 1 {name=l305 lab=VSS}
T {Q high for INP above INN} 1860 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -250 0 0 {name=MSBPA W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2470 -220 0 1 {name=l306 lab=msb_m}
C {devices/lab_pin.sym} 2470 -280 0 1 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 2430 -250 0 0 {name=l308 lab=set}
C {devices/lab_pin.sym} 2470 -250 0 1 {name=l309 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -110 0 0 {name=MSBPB W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2470 -80 0 1 {name=l310 lab=q_b}
C {devices/lab_pin.sym} 2470 -140 0 1 {name=l311 lab=msb_m}
C {devices/lab_pin.sym} 2430 -110 0 0 {name=l312 lab=q}
C {devices/lab_pin.sym} 2470 -110 0 1 {name=l313 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2450 30 0 0 {name=MSBNA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2470 0 0 1 {name=l314 lab=q_b}
C {devices/lab_pin.sym} 2470 60 0 1 {name=l315 lab=VSS}
C {devices/lab_pin.sym} 2430 30 0 0 {name=l316 lab=set}
C {devices/lab_pin.sym} 2470 30 0 1 {name=l317 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 30 0 0 {name=MSBNB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l318 lab=q_b}
C {devices/lab_pin.sym} 2720 60 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 2680 30 0 0 {name=l320 lab=q}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l321 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -250 0 0 {name=MOD1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -220 0 1 {name=l322 lab=dout_n}
C {devices/lab_pin.sym} 3020 -280 0 1 {name=l323 lab=VDD}
C {devices/lab_pin.sym} 2980 -250 0 0 {name=l324 lab=q}
C {devices/lab_pin.sym} 3020 -250 0 1 {name=l325 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -110 0 0 {name=MOD1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -140 0 1 {name=l326 lab=dout_n}
C {devices/lab_pin.sym} 3020 -80 0 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 2980 -110 0 0 {name=l328 lab=q}
C {devices/lab_pin.sym} 3020 -110 0 1 {name=l329 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -250 0 0 {name=MOD2P W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -220 0 1 {name=l330 lab=DOUT}
C {devices/lab_pin.sym} 3320 -280 0 1 {name=l331 lab=VDD}
C {devices/lab_pin.sym} 3280 -250 0 0 {name=l332 lab=dout_n}
C {devices/lab_pin.sym} 3320 -250 0 1 {name=l333 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -110 0 0 {name=MOD2N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -140 0 1 {name=l334 lab=DOUT}
C {devices/lab_pin.sym} 3320 -80 0 1 {name=l335 lab=VSS}
C {devices/lab_pin.sym} 3280 -110 0 0 {name=l336 lab=dout_n}
C {devices/lab_pin.sym} 3320 -110 0 1 {name=l337 lab=VSS}
T {drives DOUT} 3260 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -250 0 0 {name=MOBP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -220 0 1 {name=l338 lab=q_b_load}
C {devices/lab_pin.sym} 3620 -280 0 1 {name=l339 lab=VDD}
C {devices/lab_pin.sym} 3580 -250 0 0 {name=l340 lab=q_b}
C {devices/lab_pin.sym} 3620 -250 0 1 {name=l341 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -110 0 0 {name=MOBN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -140 0 1 {name=l342 lab=q_b_load}
C {devices/lab_pin.sym} 3620 -80 0 1 {name=l343 lab=VSS}
C {devices/lab_pin.sym} 3580 -110 0 0 {name=l344 lab=q_b}
C {devices/lab_pin.sym} 3620 -110 0 1 {name=l345 lab=VSS}
T {balances the SR load} 3560 -330 0 0 0.2 0.2 {}
