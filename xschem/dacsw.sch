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
C {devices/lab_pin.sym} 280 -1070 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 280 -1040 280 -1070 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -930 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -900 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 280 -930 280 -900 {lab=VSS}
N 240 -1040 240 -930 {lab=BIT}
N 200 -985 240 -985 {lab=BIT}
C {devices/lab_pin.sym} 200 -985 0 0 {name=l3 sig_type=std_logic lab=BIT}
N 280 -1010 280 -960 {lab=bitb}
N 280 -985 330 -985 {lab=bitb}
C {devices/lab_pin.sym} 330 -985 0 1 {name=l4 sig_type=std_logic lab=bitb}
C {sky130_fd_pr/pfet_01v8.sym} 560 -1040 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -1070 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 580 -1040 580 -1070 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 -930 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -900 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 580 -930 580 -900 {lab=VSS}
N 540 -1040 540 -930 {lab=bitb}
N 500 -985 540 -985 {lab=bitb}
C {devices/lab_pin.sym} 500 -985 0 0 {name=l7 sig_type=std_logic lab=bitb}
N 580 -1010 580 -960 {lab=bitd}
N 580 -985 630 -985 {lab=bitd}
C {devices/lab_pin.sym} 630 -985 0 1 {name=l8 sig_type=std_logic lab=bitd}
T {Break-before-make} 200 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -720 0 0 {name=MPXA W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -690 0 1 {name=l9 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 280 -750 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -720 0 0 {name=l11 sig_type=std_logic lab=bitb}
N 280 -720 280 -750 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 -620 0 0 {name=MPXB W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -590 0 1 {name=l12 sig_type=std_logic lab=tgon}
C {devices/lab_pin.sym} 280 -650 0 1 {name=l13 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 240 -620 0 0 {name=l14 sig_type=std_logic lab=pdg}
C {devices/lab_pin.sym} 280 -620 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -510 0 0 {name=MNXA W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -540 0 1 {name=l16 sig_type=std_logic lab=tgon}
C {devices/lab_pin.sym} 280 -480 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -510 0 0 {name=l18 sig_type=std_logic lab=bitb}
N 280 -510 280 -480 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 430 -510 0 0 {name=MNXB W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 -540 0 1 {name=l19 sig_type=std_logic lab=tgon}
C {devices/lab_pin.sym} 450 -480 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 410 -510 0 0 {name=l21 sig_type=std_logic lab=pdg}
N 450 -510 450 -480 {lab=VSS}
T {waits for pulldown off} 330 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -720 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -750 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 680 -720 680 -750 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 660 -610 0 0 {name=MN3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -580 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 680 -610 680 -580 {lab=VSS}
N 640 -720 640 -610 {lab=tgon}
N 600 -665 640 -665 {lab=tgon}
C {devices/lab_pin.sym} 600 -665 0 0 {name=l24 sig_type=std_logic lab=tgon}
N 680 -690 680 -640 {lab=tgp}
N 680 -665 730 -665 {lab=tgp}
C {devices/lab_pin.sym} 730 -665 0 1 {name=l25 sig_type=std_logic lab=tgp}
C {sky130_fd_pr/pfet_01v8.sym} 960 -720 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -750 0 1 {name=l26 sig_type=std_logic lab=vsw}
N 980 -720 980 -750 {lab=vsw}
C {sky130_fd_pr/nfet_01v8.sym} 960 -610 0 0 {name=MN4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -580 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 980 -610 980 -580 {lab=VSS}
N 940 -720 940 -610 {lab=tgp}
N 900 -665 940 -665 {lab=tgp}
C {devices/lab_pin.sym} 900 -665 0 0 {name=l28 sig_type=std_logic lab=tgp}
N 980 -690 980 -640 {lab=tgn}
N 980 -665 1030 -665 {lab=tgn}
C {devices/lab_pin.sym} 1030 -665 0 1 {name=l29 sig_type=std_logic lab=tgn}
C {sky130_fd_pr/pfet_01v8.sym} 260 -360 0 0 {name=MPYA W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -330 0 1 {name=l30 sig_type=std_logic lab=ny}
C {devices/lab_pin.sym} 280 -390 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -360 0 0 {name=l32 sig_type=std_logic lab=bitd}
N 280 -360 280 -390 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 -260 0 0 {name=MPYB W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -230 0 1 {name=l33 sig_type=std_logic lab=pdon}
C {devices/lab_pin.sym} 280 -290 0 1 {name=l34 sig_type=std_logic lab=ny}
C {devices/lab_pin.sym} 240 -260 0 0 {name=l35 sig_type=std_logic lab=tgn}
C {devices/lab_pin.sym} 280 -260 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -150 0 0 {name=MNYA W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -180 0 1 {name=l37 sig_type=std_logic lab=pdon}
C {devices/lab_pin.sym} 280 -120 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -150 0 0 {name=l39 sig_type=std_logic lab=bitd}
N 280 -150 280 -120 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 430 -150 0 0 {name=MNYB W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 -180 0 1 {name=l40 sig_type=std_logic lab=pdon}
C {devices/lab_pin.sym} 450 -120 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 410 -150 0 0 {name=l42 sig_type=std_logic lab=tgn}
N 450 -150 450 -120 {lab=VSS}
T {waits for gate off} 330 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 -360 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -390 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 680 -360 680 -390 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 660 -250 0 0 {name=MN5 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -220 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 680 -250 680 -220 {lab=VSS}
N 640 -360 640 -250 {lab=pdon}
N 600 -305 640 -305 {lab=pdon}
C {devices/lab_pin.sym} 600 -305 0 0 {name=l45 sig_type=std_logic lab=pdon}
N 680 -330 680 -280 {lab=pdb}
N 680 -305 730 -305 {lab=pdb}
C {devices/lab_pin.sym} 730 -305 0 1 {name=l46 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/pfet_01v8.sym} 960 -360 0 0 {name=MP6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -390 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 980 -360 980 -390 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 -250 0 0 {name=MN6 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -220 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 980 -250 980 -220 {lab=VSS}
N 940 -360 940 -250 {lab=pdb}
N 900 -305 940 -305 {lab=pdb}
C {devices/lab_pin.sym} 900 -305 0 0 {name=l49 sig_type=std_logic lab=pdb}
N 980 -330 980 -280 {lab=pdg}
N 980 -305 1030 -305 {lab=pdg}
C {devices/lab_pin.sym} 1030 -305 0 1 {name=l50 sig_type=std_logic lab=pdg}
T {Switches} 1400 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -720 0 0 {name=MTN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -750 0 1 {name=l51 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1480 -690 0 1 {name=l52 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1440 -720 0 0 {name=l53 sig_type=std_logic lab=tgn}
C {devices/lab_pin.sym} 1480 -720 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {1k at 256 mV, ss} 1610 -732 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -540 0 0 {name=MTP W=4 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -510 0 1 {name=l55 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1480 -570 0 1 {name=l56 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1440 -540 0 0 {name=l57 sig_type=std_logic lab=tgp}
C {devices/lab_pin.sym} 1480 -540 0 1 {name=l58 sig_type=std_logic lab=vsw}
T {lvt for the VREF tap, nf=2, well on vsw} 1610 -552 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -360 0 0 {name=MPD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -390 0 1 {name=l59 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 1480 -330 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -360 0 0 {name=l61 sig_type=std_logic lab=pdg}
N 1480 -360 1480 -330 {lab=VSS}
T {0.8k at ss into 128 fF} 1610 -372 0 0 0.2 0.2 {}
T {Switch rail, filtered VDD} 1400 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -1040 0 0 {name=MR1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -1070 0 1 {name=lsw1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -1010 0 1 {name=lsw2 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 1440 -1040 0 0 {name=lsw3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -1040 0 1 {name=lsw4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -940 0 0 {name=MR2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -970 0 1 {name=lsw5 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 1480 -910 0 1 {name=lsw6 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 1440 -940 0 0 {name=lsw7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -940 0 1 {name=lsw8 sig_type=std_logic lab=vsw}
T {two long pfets, 1.4M in all} 1610 -1052 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -1040 0 0 {name=CSW W=5 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -1040 0 0 {name=lsw9 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 1780 -1070 0 1 {name=lsw10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -1010 0 1 {name=lsw11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -1040 0 1 {name=lsw12 sig_type=std_logic lab=VSS}
T {0.2 pF, 280 ns with MR1 and MR2} 1910 -1052 0 0 0.2 0.2 {}
T {tgn and the well of MTP couple to VB in track. A rail of its own in
every unit keeps the pair scaled with m.} 1400 -880 0 0 0.2 0.2 {}
