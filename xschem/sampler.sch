v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
sampler.sch  Bottom-plate sampler with ordered top-plate reset
============================================================================} -40 -1240 0 0 0.35 0.35 {}
C {devices/iopin.sym} -40 -1060 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -40 -1020 0 0 {name=p2 lab=VB}
C {devices/iopin.sym} -40 -980 0 0 {name=p3 lab=TOP}
C {devices/iopin.sym} -40 -940 0 0 {name=p4 lab=TOPD}
C {devices/iopin.sym} -40 -900 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -40 -860 0 0 {name=p6 lab=TRACK}
C {devices/iopin.sym} -40 -820 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -40 -780 0 0 {name=p8 lab=VSS}
T {TRACK input buffer} 200 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -1040 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -1010 0 1 {name=l1 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} 280 -1070 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -1040 0 0 {name=l3 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 280 -1040 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -930 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -960 0 1 {name=l5 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} 280 -900 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -930 0 0 {name=l7 sig_type=std_logic lab=TRACK}
C {devices/lab_pin.sym} 280 -930 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 -1040 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -1010 0 1 {name=l9 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 580 -1070 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -1040 0 0 {name=l11 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} 580 -1040 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 -930 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -960 0 1 {name=l13 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 580 -900 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -930 0 0 {name=l15 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} 580 -930 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Top-plate reset driver} 900 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -1040 0 0 {name=MP3 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -1010 0 1 {name=l17 sig_type=std_logic lab=rstg}
C {devices/lab_pin.sym} 980 -1070 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 -1040 0 0 {name=l19 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 980 -1040 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 -930 0 0 {name=MN3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -960 0 1 {name=l21 sig_type=std_logic lab=rstg}
C {devices/lab_pin.sym} 980 -900 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 -930 0 0 {name=l23 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 980 -930 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {fast edge, equal split} 1030 -1000 0 0 0.2 0.2 {}
T {Top-plate reset} 1400 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -1040 0 0 {name=MRT W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -1010 0 1 {name=l25 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1480 -1070 0 1 {name=l26 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1440 -1040 0 0 {name=l27 sig_type=std_logic lab=rstg}
C {devices/lab_pin.sym} 1480 -1040 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {small W keeps injection equal} 1530 -1052 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -860 0 0 {name=MRD W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -830 0 1 {name=l29 sig_type=std_logic lab=TOPD}
C {devices/lab_pin.sym} 1480 -890 0 1 {name=l30 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1440 -860 0 0 {name=l31 sig_type=std_logic lab=rstg}
C {devices/lab_pin.sym} 1480 -860 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {matches MRT exactly} 1530 -872 0 0 0.2 0.2 {}
T {Bottom-plate gate delay} 200 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -600 0 0 {name=MPD1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -570 0 1 {name=l33 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 280 -630 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -600 0 0 {name=l35 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 280 -600 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -490 0 0 {name=MND1 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -520 0 1 {name=l37 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 280 -460 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -490 0 0 {name=l39 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 280 -490 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {L=1 sets the delay} 330 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -600 0 0 {name=MPD2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -570 0 1 {name=l41 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 580 -630 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l43 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 580 -600 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 -490 0 0 {name=MND2 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -520 0 1 {name=l45 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 580 -460 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -490 0 0 {name=l47 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 580 -490 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {Bottom-plate gate drivers} 1500 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -600 0 0 {name=MP5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -570 0 1 {name=l49 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1580 -630 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l51 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 1580 -600 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -490 0 0 {name=MN5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -520 0 1 {name=l53 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1580 -460 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 -490 0 0 {name=l55 sig_type=std_logic lab=delayed}
C {devices/lab_pin.sym} 1580 -490 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -600 0 0 {name=MP6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -570 0 1 {name=l57 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1880 -630 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1840 -600 0 0 {name=l59 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1880 -600 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -490 0 0 {name=MN6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -520 0 1 {name=l61 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1880 -460 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 -490 0 0 {name=l63 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1880 -490 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {Bottom-plate transmission gate} 200 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -160 0 0 {name=MSN W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -190 0 1 {name=l65 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 280 -130 0 1 {name=l66 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 240 -160 0 0 {name=l67 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 280 -160 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {lvt keeps Ron low mid-range} 330 -172 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -160 0 0 {name=MSP W=32 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -130 0 1 {name=l69 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 780 -190 0 1 {name=l70 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 740 -160 0 0 {name=l71 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 780 -160 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {Ron under 0.6k to 1.1 V} 830 -172 0 0 0.2 0.2 {}
