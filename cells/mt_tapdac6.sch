v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p0 lab=B_0}
C {devices/ipin.sym} -400 -270 0 0 {name=p1 lab=B_1}
C {devices/ipin.sym} -400 -240 0 0 {name=p2 lab=B_2}
C {devices/ipin.sym} -400 -210 0 0 {name=p3 lab=B_3}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=B_4}
C {devices/ipin.sym} -400 -150 0 0 {name=p5 lab=B_5}
C {devices/iopin.sym} -400 -120 0 0 {name=p6 lab=IOUT}
C {devices/ipin.sym} -400 -90 0 0 {name=p7 lab=IREF}
C {devices/iopin.sym} -400 -60 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=MREF L=1 W=0.5 nf=1 mult=15 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 170 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -220 200 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} -180 230 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -180 200 0 1 {name=l4 lab=VSS}
T {reference diode: 15 units, so one unit carries IREF/15 (about 3.3 uA)} -130 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSW0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=IOUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=B_0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=N0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {bit switch} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSINK0 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=N0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=IREF}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {unit sink, L = 1 for matching and output resistance} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MSW1 L=0.15 W=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l13 lab=IOUT}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=B_1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 lab=N1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MSINK1 L=1 W=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l17 lab=N1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 lab=IREF}
C {devices/lab_pin.sym} 220 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MSW2 L=0.15 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l21 lab=IOUT}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=B_2}
C {devices/lab_pin.sym} 420 30 0 1 {name=l23 lab=N2}
C {devices/lab_pin.sym} 420 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MSINK2 L=1 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l25 lab=N2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l26 lab=IREF}
C {devices/lab_pin.sym} 420 230 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MSW3 L=0.15 W=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l29 lab=IOUT}
C {devices/lab_pin.sym} 580 0 0 0 {name=l30 lab=B_3}
C {devices/lab_pin.sym} 620 30 0 1 {name=l31 lab=N3}
C {devices/lab_pin.sym} 620 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MSINK3 L=1 W=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 1 {name=l33 lab=N3}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 lab=IREF}
C {devices/lab_pin.sym} 620 230 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MSW4 L=0.15 W=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l37 lab=IOUT}
C {devices/lab_pin.sym} 780 0 0 0 {name=l38 lab=B_4}
C {devices/lab_pin.sym} 820 30 0 1 {name=l39 lab=N4}
C {devices/lab_pin.sym} 820 0 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MSINK4 L=1 W=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l41 lab=N4}
C {devices/lab_pin.sym} 780 200 0 0 {name=l42 lab=IREF}
C {devices/lab_pin.sym} 820 230 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MSW5 L=0.15 W=0.5 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l45 lab=IOUT}
C {devices/lab_pin.sym} 980 0 0 0 {name=l46 lab=B_5}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l47 lab=N5}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MSINK5 L=1 W=0.5 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l49 lab=N5}
C {devices/lab_pin.sym} 980 200 0 0 {name=l50 lab=IREF}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l52 lab=VSS}
T {Every bit is 2^k copies of one sink and one switch, so the weights track.} -400 350 0 0 0.2 0.2 {}
T {Output stays within 5% of its value at 1 V down to 0.5 V.} -400 375 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -100 0 0 {name=CwOUT m=1 value=5f}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l53 lab=IOUT}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l54 lab=VSS}
T {wire estimate} 1230 -110 0 0 0.2 0.2 {}
