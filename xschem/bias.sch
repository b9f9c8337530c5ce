v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* bias.sch  Preamplifier tail reference from VREF
* ============================================================================} -700 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -800 0 0 {name=p1 lab=VREF}
C {devices/opin.sym} -600 -760 0 0 {name=p2 lab=NB}
C {devices/iopin.sym} -600 -720 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -600 -680 0 0 {name=p4 lab=VSS}
T {Reference branch} -200 -820 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -100 -700 0 0 {name=RB W=0.69 L=65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 -730 0 1 {name=l1 lab=VREF}
C {devices/lab_pin.sym} -100 -670 0 1 {name=l2 lab=NB}
C {devices/lab_pin.sym} -120 -700 0 0 {name=l3 lab=VSS}
T {about 31 kohm sets 10 uA at tt} -40 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 -550 0 0 {name=MB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 -580 0 1 {name=l4 lab=NB}
C {devices/lab_pin.sym} -100 -520 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -140 -550 0 0 {name=l6 lab=NB}
C {devices/lab_pin.sym} -100 -550 0 1 {name=l7 lab=VSS}
T {L=1 for mirror accuracy,
Vov near 0.1 V} -50 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -550 0 0 {name=CB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -580 0 1 {name=l8 lab=NB}
C {devices/lab_pin.sym} 150 -520 0 1 {name=l9 lab=VSS}
T {0.5 pF holds NB against kickback} 210 -560 0 0 0.2 0.2 {}
