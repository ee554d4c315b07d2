v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p53 lab=S}
C {devices/ipin.sym} -600 40 0 0 {name=p54 lab=R}
C {devices/opin.sym} -600 80 0 0 {name=p55 lab=Q}
C {devices/opin.sym} -600 120 0 0 {name=p56 lab=QB}
C {devices/iopin.sym} -600 160 0 0 {name=p57 lab=VDD}
C {devices/iopin.sym} -600 200 0 0 {name=p58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mis_n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=S}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=sb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input inverter: 3 fF on the StrongARM output, drives 6 um of NAND gates} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=Mis_p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 220 0 0 {name=l5 lab=S}
C {devices/lab_pin.sym} 20 190 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 20 250 0 1 {name=l7 lab=sb}
C {devices/lab_pin.sym} 20 220 0 1 {name=l8 lab=VDD}
T {input inverter} 90 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Mir_n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 440 0 0 {name=l9 lab=R}
C {devices/lab_pin.sym} 20 410 0 1 {name=l10 lab=rb}
C {devices/lab_pin.sym} 20 470 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l12 lab=VSS}
T {input inverter} 90 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=Mir_p L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 660 0 0 {name=l13 lab=R}
C {devices/lab_pin.sym} 20 630 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 20 690 0 1 {name=l15 lab=rb}
C {devices/lab_pin.sym} 20 660 0 1 {name=l16 lab=VDD}
T {input inverter} 90 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=Mqa L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 880 0 0 {name=l17 lab=sb}
C {devices/lab_pin.sym} 20 850 0 1 {name=l18 lab=q1}
C {devices/lab_pin.sym} 20 910 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 880 0 1 {name=l20 lab=VSS}
T {NAND Q pull-down, stacked: 2 um to fall about as fast as QB rises} 90 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Mqb L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l21 lab=QB}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l22 lab=Q}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l23 lab=q1}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l24 lab=VSS}
T {NAND Q stack, feedback side} 90 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mqp1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 0 0 0 {name=l25 lab=sb}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 720 30 0 1 {name=l27 lab=Q}
C {devices/lab_pin.sym} 720 0 0 1 {name=l28 lab=VDD}
T {NAND Q: set edge, drives about 25 fF of taps, flop and wire} 790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 220 0 0 {name=Mqp2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 220 0 0 {name=l29 lab=QB}
C {devices/lab_pin.sym} 720 190 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 720 250 0 1 {name=l31 lab=Q}
C {devices/lab_pin.sym} 720 220 0 1 {name=l32 lab=VDD}
T {NAND Q feedback side: only holds} 790 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 440 0 0 {name=Mra L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 440 0 0 {name=l33 lab=rb}
C {devices/lab_pin.sym} 720 410 0 1 {name=l34 lab=r1}
C {devices/lab_pin.sym} 720 470 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 720 440 0 1 {name=l36 lab=VSS}
T {NAND QB pull-down, stacked} 790 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 660 0 0 {name=Mrb L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 660 0 0 {name=l37 lab=Q}
C {devices/lab_pin.sym} 720 630 0 1 {name=l38 lab=QB}
C {devices/lab_pin.sym} 720 690 0 1 {name=l39 lab=r1}
C {devices/lab_pin.sym} 720 660 0 1 {name=l40 lab=VSS}
T {NAND QB stack, feedback side} 790 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 880 0 0 {name=Mrp1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 880 0 0 {name=l41 lab=rb}
C {devices/lab_pin.sym} 720 850 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 720 910 0 1 {name=l43 lab=QB}
C {devices/lab_pin.sym} 720 880 0 1 {name=l44 lab=VDD}
T {NAND QB: reset edge} 790 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1100 0 0 {name=Mrp2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l45 lab=Q}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l47 lab=QB}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l48 lab=VDD}
T {NAND QB feedback side} 790 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 0 0 0 {name=Cwsb m=1 value=1f}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l49 lab=sb}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l50 lab=VSS}
T {wire estimate} 1440 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 220 0 0 {name=Cwrb m=1 value=1f}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l51 lab=rb}
C {devices/lab_pin.sym} 1400 250 0 1 {name=l52 lab=VSS}
T {wire estimate} 1440 200 0 0 0.2 0.2 {}
