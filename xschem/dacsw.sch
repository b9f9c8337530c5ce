v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
dacsw.sch  Bottom-plate switch for one unit weight group
============================================================================} -40 -1240 0 0 0.35 0.35 {}
C {devices/iopin.sym} -40 -1060 0 0 {name=p1 lab=VB}
C {devices/iopin.sym} -40 -1020 0 0 {name=p2 lab=BP}
C {devices/ipin.sym} -40 -980 0 0 {name=p3 lab=BIT}
C {devices/iopin.sym} -40 -940 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -40 -900 0 0 {name=p5 lab=VSS}
T {BIT input buffer} 200 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -1040 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -1010 0 1 {name=l1 sig_type=std_logic lab=bitb}
C {devices/lab_pin.sym} 280 -1070 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -1040 0 0 {name=l3 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 280 -1040 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -930 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -960 0 1 {name=l5 sig_type=std_logic lab=bitb}
C {devices/lab_pin.sym} 280 -900 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -930 0 0 {name=l7 sig_type=std_logic lab=BIT}
C {devices/lab_pin.sym} 280 -930 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 -1040 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -1010 0 1 {name=l9 sig_type=std_logic lab=bitd}
C {devices/lab_pin.sym} 580 -1070 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -1040 0 0 {name=l11 sig_type=std_logic lab=bitb}
C {devices/lab_pin.sym} 580 -1040 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 -930 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -960 0 1 {name=l13 sig_type=std_logic lab=bitd}
C {devices/lab_pin.sym} 580 -900 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -930 0 0 {name=l15 sig_type=std_logic lab=bitb}
C {devices/lab_pin.sym} 580 -930 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Break-before-make} 200 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -720 0 0 {name=MPXA W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -690 0 1 {name=l17 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 280 -750 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -720 0 0 {name=l19 sig_type=std_logic lab=bitb}
C {devices/lab_pin.sym} 280 -720 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 -620 0 0 {name=MPXB W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -590 0 1 {name=l21 sig_type=std_logic lab=tgon}
C {devices/lab_pin.sym} 280 -650 0 1 {name=l22 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 240 -620 0 0 {name=l23 sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} 280 -620 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -510 0 0 {name=MNXA W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -540 0 1 {name=l25 sig_type=std_logic lab=tgon}
C {devices/lab_pin.sym} 280 -480 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -510 0 0 {name=l27 sig_type=std_logic lab=bitb}
C {devices/lab_pin.sym} 280 -510 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 430 -510 0 0 {name=MNXB W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 -540 0 1 {name=l29 sig_type=std_logic lab=tgon}
C {devices/lab_pin.sym} 450 -480 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 410 -510 0 0 {name=l31 sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} 450 -510 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {waits for pulldown off} 330 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -720 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -690 0 1 {name=l33 sig_type=std_logic lab=tgp}
C {devices/lab_pin.sym} 680 -750 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -720 0 0 {name=l35 sig_type=std_logic lab=tgon}
C {devices/lab_pin.sym} 680 -720 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 660 -610 0 0 {name=MN3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -640 0 1 {name=l37 sig_type=std_logic lab=tgp}
C {devices/lab_pin.sym} 680 -580 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -610 0 0 {name=l39 sig_type=std_logic lab=tgon}
C {devices/lab_pin.sym} 680 -610 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 -720 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -690 0 1 {name=l41 sig_type=std_logic lab=tgn}
C {devices/lab_pin.sym} 980 -750 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 -720 0 0 {name=l43 sig_type=std_logic lab=tgp}
C {devices/lab_pin.sym} 980 -720 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 -610 0 0 {name=MN4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -640 0 1 {name=l45 sig_type=std_logic lab=tgn}
C {devices/lab_pin.sym} 980 -580 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 -610 0 0 {name=l47 sig_type=std_logic lab=tgp}
C {devices/lab_pin.sym} 980 -610 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 -360 0 0 {name=MPYA W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -330 0 1 {name=l49 sig_type=std_logic lab=ny}
C {devices/lab_pin.sym} 280 -390 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -360 0 0 {name=l51 sig_type=std_logic lab=bitd}
C {devices/lab_pin.sym} 280 -360 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 -260 0 0 {name=MPYB W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -230 0 1 {name=l53 sig_type=std_logic lab=pdon}
C {devices/lab_pin.sym} 280 -290 0 1 {name=l54 sig_type=std_logic lab=ny}
C {devices/lab_pin.sym} 240 -260 0 0 {name=l55 sig_type=std_logic lab=tgn}
C {devices/lab_pin.sym} 280 -260 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -150 0 0 {name=MNYA W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -180 0 1 {name=l57 sig_type=std_logic lab=pdon}
C {devices/lab_pin.sym} 280 -120 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -150 0 0 {name=l59 sig_type=std_logic lab=bitd}
C {devices/lab_pin.sym} 280 -150 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 430 -150 0 0 {name=MNYB W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 -180 0 1 {name=l61 sig_type=std_logic lab=pdon}
C {devices/lab_pin.sym} 450 -120 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 410 -150 0 0 {name=l63 sig_type=std_logic lab=tgn}
C {devices/lab_pin.sym} 450 -150 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {waits for gate off} 330 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -360 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -330 0 1 {name=l65 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 680 -390 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -360 0 0 {name=l67 sig_type=std_logic lab=pdon}
C {devices/lab_pin.sym} 680 -360 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 660 -250 0 0 {name=MN5 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -280 0 1 {name=l69 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 680 -220 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -250 0 0 {name=l71 sig_type=std_logic lab=pdon}
C {devices/lab_pin.sym} 680 -250 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 -360 0 0 {name=MP6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -330 0 1 {name=l73 sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} 980 -390 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 -360 0 0 {name=l75 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 980 -360 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 -250 0 0 {name=MN6 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -280 0 1 {name=l77 sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} 980 -220 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 -250 0 0 {name=l79 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 980 -250 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {Switches} 1400 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -720 0 0 {name=MTN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -750 0 1 {name=l81 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1480 -690 0 1 {name=l82 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1440 -720 0 0 {name=l83 sig_type=std_logic lab=tgn}
C {devices/lab_pin.sym} 1480 -720 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {carries taps to 256 mV} 1530 -732 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -540 0 0 {name=MTP W=4 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -510 0 1 {name=l85 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1480 -570 0 1 {name=l86 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1440 -540 0 0 {name=l87 sig_type=std_logic lab=tgp}
C {devices/lab_pin.sym} 1480 -540 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {nf=2 halves VB junction} 1530 -552 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -360 0 0 {name=MPD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -390 0 1 {name=l89 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1480 -330 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -360 0 0 {name=l91 sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} 1480 -360 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {0.8k at ss into 128 fF} 1530 -372 0 0 0.2 0.2 {}
