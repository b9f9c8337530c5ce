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
C {devices/ipin.sym} -40 -1100 0 0 {name=p9 lab=AZ}
C {devices/iopin.sym} -40 -820 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -40 -780 0 0 {name=p8 lab=VSS}
T {TRACK input buffer} 200 -1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -1040 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -1070 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 280 -1040 280 -1070 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -930 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -900 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 280 -930 280 -900 {lab=VSS}
N 240 -1040 240 -930 {lab=TRACK}
N 200 -985 240 -985 {lab=TRACK}
C {devices/lab_pin.sym} 200 -985 0 0 {name=l3 sig_type=std_logic lab=TRACK}
N 280 -1010 280 -960 {lab=trackb}
N 280 -985 330 -985 {lab=trackb}
C {devices/lab_pin.sym} 330 -985 0 1 {name=l4 sig_type=std_logic lab=trackb}
C {sky130_fd_pr/pfet_01v8.sym} 560 -1040 0 0 {name=MP2 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -1070 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 580 -1040 580 -1070 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 -930 0 0 {name=MN2 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -900 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 580 -930 580 -900 {lab=VSS}
N 540 -1040 540 -930 {lab=trackb}
N 500 -985 540 -985 {lab=trackb}
C {devices/lab_pin.sym} 500 -985 0 0 {name=l7 sig_type=std_logic lab=trackb}
N 580 -1010 580 -960 {lab=track_buf}
N 580 -985 630 -985 {lab=track_buf}
C {devices/lab_pin.sym} 630 -985 0 1 {name=l8 sig_type=std_logic lab=track_buf}
T {Top-plate reset driver, on in track and auto-zero} 900 -1140 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 980 -1070 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 980 -1040 980 -1070 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 -930 0 0 {name=MN3 W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -900 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 980 -930 980 -900 {lab=VSS}
N 940 -1040 940 -930 {lab=track_buf}
N 900 -985 940 -985 {lab=track_buf}
C {devices/lab_pin.sym} 900 -985 0 0 {name=l11 sig_type=std_logic lab=track_buf}
N 980 -1010 980 -960 {lab=rstg}
N 980 -985 1030 -985 {lab=rstg}
C {devices/lab_pin.sym} 1030 -985 0 1 {name=l12 sig_type=std_logic lab=rstg}
T {NOR of TRACK and AZ, sharp edge} 1050 -1020 0 0 0.2 0.2 {}
T {Top-plate reset} 1400 -1140 0 0 0.25 0.25 {}
T {pfet_01v8 is near threshold at VCM with VDD at 1.7 V, so the
reset is lvt. A small switch with a sharp gate edge splits its
charge evenly, although TOP sees a floating bottom plate and
TOPD a grounded one.} 1400 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -1040 0 0 {name=MRT W=24 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -1010 0 1 {name=l13 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1480 -1070 0 1 {name=l14 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1440 -1040 0 0 {name=l15 sig_type=std_logic lab=rstg}
C {devices/lab_pin.sym} 1480 -1040 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {lvt W=24, top follows the input in track} 1610 -1052 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -860 0 0 {name=MRD W=24 L=0.35 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -830 0 1 {name=l17 sig_type=std_logic lab=TOPD}
C {devices/lab_pin.sym} 1480 -890 0 1 {name=l18 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1440 -860 0 0 {name=l19 sig_type=std_logic lab=rstg}
C {devices/lab_pin.sym} 1480 -860 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {identical to MRT} 1610 -872 0 0 0.2 0.2 {}
T {Bottom-plate gate delay} 200 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -600 0 0 {name=MPD1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -630 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 280 -600 280 -630 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 -490 0 0 {name=MND1 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -460 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 280 -490 280 -460 {lab=VSS}
N 240 -600 240 -490 {lab=track_buf}
N 200 -545 240 -545 {lab=track_buf}
C {devices/lab_pin.sym} 200 -545 0 0 {name=l23 sig_type=std_logic lab=track_buf}
N 280 -570 280 -520 {lab=d1}
N 280 -545 330 -545 {lab=d1}
C {devices/lab_pin.sym} 330 -545 0 1 {name=l24 sig_type=std_logic lab=d1}
T {L=1 stages set 1 ns} 350 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -600 0 0 {name=MPD2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -630 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 580 -600 580 -630 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 -490 0 0 {name=MND2 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -460 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 580 -490 580 -460 {lab=VSS}
N 540 -600 540 -490 {lab=d1}
N 500 -545 540 -545 {lab=d1}
C {devices/lab_pin.sym} 500 -545 0 0 {name=l27 sig_type=std_logic lab=d1}
N 580 -570 580 -520 {lab=delayed}
N 580 -545 630 -545 {lab=delayed}
C {devices/lab_pin.sym} 630 -545 0 1 {name=l28 sig_type=std_logic lab=delayed}
T {Bottom-plate gate drivers} 1500 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -600 0 0 {name=MP5 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -630 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 1580 -600 1580 -630 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -490 0 0 {name=MN5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -460 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 1580 -490 1580 -460 {lab=VSS}
N 1540 -600 1540 -490 {lab=delayed}
N 1500 -545 1540 -545 {lab=delayed}
C {devices/lab_pin.sym} 1500 -545 0 0 {name=l31 sig_type=std_logic lab=delayed}
N 1580 -570 1580 -520 {lab=bp}
N 1580 -545 1630 -545 {lab=bp}
C {devices/lab_pin.sym} 1630 -545 0 1 {name=l32 sig_type=std_logic lab=bp}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -600 0 0 {name=MP6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -630 0 1 {name=l33 sig_type=std_logic lab=vsw}
N 1880 -600 1880 -630 {lab=vsw}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -490 0 0 {name=MN6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -460 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1880 -490 1880 -460 {lab=VSS}
N 1840 -600 1840 -490 {lab=bp}
N 1800 -545 1840 -545 {lab=bp}
C {devices/lab_pin.sym} 1800 -545 0 0 {name=l35 sig_type=std_logic lab=bp}
N 1880 -570 1880 -520 {lab=bn}
N 1880 -545 1930 -545 {lab=bn}
C {devices/lab_pin.sym} 1930 -545 0 1 {name=l36 sig_type=std_logic lab=bn}
T {Bottom-plate transmission gate} 200 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -160 0 0 {name=MSN W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -190 0 1 {name=l37 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 280 -130 0 1 {name=l38 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 240 -160 0 0 {name=l39 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 280 -160 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {lvt, under 0.6k with MSP at ss} 410 -172 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -160 0 0 {name=MSP W=32 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -130 0 1 {name=l41 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 780 -190 0 1 {name=l42 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 740 -160 0 0 {name=l43 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 780 -160 0 1 {name=l44 sig_type=std_logic lab=vsw}
T {lvt, carries 0.7 to 1.1 V, well on vsw} 910 -172 0 0 0.2 0.2 {}

T {AZ input buffer and reset NOR} 2340 -1700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1600 0 0 {name=MPA1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -1600 0 0 {name=laz1 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 2420 -1570 0 0 {name=laz2 sig_type=std_logic lab=az_n}
C {devices/lab_pin.sym} 2420 -1630 0 0 {name=laz3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -1600 0 0 {name=laz4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -1600 0 0 {name=MNA1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -1600 0 0 {name=laz5 sig_type=std_logic lab=AZ}
C {devices/lab_pin.sym} 2620 -1630 0 0 {name=laz6 sig_type=std_logic lab=az_n}
C {devices/lab_pin.sym} 2620 -1570 0 0 {name=laz7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 -1600 0 0 {name=laz8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1500 0 0 {name=MPA2 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -1500 0 0 {name=laz9 sig_type=std_logic lab=az_n}
C {devices/lab_pin.sym} 2420 -1470 0 0 {name=laz10 sig_type=std_logic lab=az_buf}
C {devices/lab_pin.sym} 2420 -1530 0 0 {name=laz11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -1500 0 0 {name=laz12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -1500 0 0 {name=MNA2 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -1500 0 0 {name=laz13 sig_type=std_logic lab=az_n}
C {devices/lab_pin.sym} 2620 -1530 0 0 {name=laz14 sig_type=std_logic lab=az_buf}
C {devices/lab_pin.sym} 2620 -1470 0 0 {name=laz15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 -1500 0 0 {name=laz16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1400 0 0 {name=MP3 W=48 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -1400 0 0 {name=laz17 sig_type=std_logic lab=track_buf}
C {devices/lab_pin.sym} 2420 -1370 0 0 {name=laz18 sig_type=std_logic lab=rsts}
C {devices/lab_pin.sym} 2420 -1430 0 0 {name=laz19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 -1400 0 0 {name=laz20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1300 0 0 {name=MP7 W=48 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -1300 0 0 {name=laz21 sig_type=std_logic lab=az_buf}
C {devices/lab_pin.sym} 2420 -1270 0 0 {name=laz22 sig_type=std_logic lab=rstg}
C {devices/lab_pin.sym} 2420 -1330 0 0 {name=laz23 sig_type=std_logic lab=rsts}
C {devices/lab_pin.sym} 2420 -1300 0 0 {name=laz24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -1300 0 0 {name=MN7 W=12 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -1300 0 0 {name=laz25 sig_type=std_logic lab=az_buf}
C {devices/lab_pin.sym} 2620 -1330 0 0 {name=laz26 sig_type=std_logic lab=rstg}
C {devices/lab_pin.sym} 2620 -1270 0 0 {name=laz27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 -1300 0 0 {name=laz28 sig_type=std_logic lab=VSS}
T {series pair doubled for the same edge} 2460 -1350 0 0 0.2 0.2 {}T {AZ buffer, 1/0.5 input like TRACK} 2340 -1660 0 0 0.2 0.2 {}
T {6/3 drives the NOR inputs} 2460 -1530 0 0 0.2 0.2 {}
T {TRACK leg of the NOR} 2460 -1430 0 0 0.2 0.2 {}
T {AZ pull-down, as MN3} 2660 -1330 0 0 0.2 0.2 {}
T {Switch rail, filtered VDD} 2340 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -600 0 0 {name=RSW W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -630 0 1 {name=lsw1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 -570 0 1 {name=lsw2 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=lsw3 sig_type=std_logic lab=VSS}
T {122k, with CSW 250 ns} 2460 -612 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -600 0 0 {name=CSW W=16 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=lsw4 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 2620 -630 0 1 {name=lsw5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 -570 0 1 {name=lsw6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 -600 0 1 {name=lsw7 sig_type=std_logic lab=VSS}
T {2 pF, 36 mV droop when bn rises} 2660 -612 0 0 0.2 0.2 {}
T {bn and the well of MSP couple to VB. They are held on vsw, so that
a VDD edge reaches VB slowed to the rail time constant and is not
sampled through the source resistance.} 2340 -480 0 0 0.2 0.2 {}
