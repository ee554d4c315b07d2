v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -880 -70 0 0 {name=p1 lab=S}
C {devices/ipin.sym} 880 -70 0 1 {name=p3 lab=R}
C {devices/opin.sym} 60 140 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -60 140 0 1 {name=p2 lab=QB}
C {devices/iopin.sym} -880 -300 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -880 200 0 1 {name=p6 lab=VSS}
T {input inverter} -800 -390 0 0 0.2 0.2 {}
T {input inverter: 3 fF on the
StrongARM output, drives 6 um of
NAND gates} -800 230 0 0 0.2 0.2 {}
T {NAND Q: set edge, drives about 25 fF
of taps, flop and wire} -480 -390 0 0 0.2 0.2 {}
T {NAND Q feedback side: only holds} -260 -390 0 0 0.2 0.2 {}
T {NAND Q pull-down, stacked: 2 um to
fall about as fast as QB rises} -260 230 0 0 0.2 0.2 {}
T {NAND Q stack, feedback side} -260 290 0 0 0.2 0.2 {}
T {wire estimate} -570 5 0 0 0.2 0.2 {}
T {input inverter} 640 -390 0 0 0.2 0.2 {}
T {input inverter} 640 230 0 0 0.2 0.2 {}
T {NAND QB: reset edge} 320 -390 0 0 0.2 0.2 {}
T {NAND QB feedback side} 100 -390 0 0 0.2 0.2 {}
T {NAND QB pull-down, stacked} 100 230 0 0 0.2 0.2 {}
T {NAND QB stack, feedback side} 100 290 0 0 0.2 0.2 {}
T {wire estimate} 590 5 0 0 0.2 0.2 {}
N -880 -70 -780 -70 {}
N -780 -200 -740 -200 {}
N -780 -200 -780 -70 {}
N -780 -70 -780 60 {}
N -780 60 -740 60 {}
N -700 -170 -700 -70 {}
N -700 -70 -700 30 {}
N -700 -300 -700 -230 {}
N -700 90 -700 200 {}
N -700 -70 -580 -70 {}
N -580 -70 -460 -70 {}
N -460 -200 -420 -200 {}
N -460 -200 -460 -70 {}
N -460 -70 -460 60 {}
N -460 60 -220 60 {}
N -580 -10 -580 200 {}
N -380 -300 -380 -230 {}
N -180 -300 -180 -230 {}
N -380 -170 -380 -120 {}
N -380 -120 -180 -120 {}
N -180 -170 -180 -120 {}
N -180 -120 -180 -70 {}
N -180 -10 -180 10 {}
N -180 10 -180 30 {}
N -180 90 -180 200 {}
N -140 -200 -60 -200 {}
N -60 -200 -60 -100 {}
N -60 -100 -60 -40 {}
N -140 -40 -60 -40 {}
N -60 -40 -60 140 {}
N 780 -70 880 -70 {}
N 740 -200 780 -200 {}
N 780 -200 780 -70 {}
N 780 -70 780 60 {}
N 740 60 780 60 {}
N 700 -170 700 -70 {}
N 700 -70 700 30 {}
N 700 -300 700 -230 {}
N 700 90 700 200 {}
N 580 -70 700 -70 {}
N 460 -70 580 -70 {}
N 420 -200 460 -200 {}
N 460 -200 460 -70 {}
N 460 -70 460 60 {}
N 220 60 460 60 {}
N 580 -10 580 200 {}
N 380 -300 380 -230 {}
N 180 -300 180 -230 {}
N 380 -170 380 -120 {}
N 180 -120 380 -120 {}
N 180 -170 180 -120 {}
N 180 -120 180 -100 {}
N 180 -100 180 -70 {}
N 180 -10 180 10 {}
N 180 10 180 30 {}
N 180 90 180 200 {}
N 60 -200 140 -200 {}
N 60 -200 60 -120 {}
N 60 -120 60 -40 {}
N 60 -40 140 -40 {}
N 60 -40 60 140 {}
N -180 -120 60 -120 {}
N -60 -100 180 -100 {}
N -880 -300 -700 -300 {}
N -700 -300 -380 -300 {}
N -380 -300 -180 -300 {}
N -180 -300 180 -300 {}
N 180 -300 380 -300 {}
N 380 -300 700 -300 {}
N -880 200 -700 200 {}
N -700 200 -580 200 {}
N -580 200 -180 200 {}
N -180 200 180 200 {}
N 180 200 580 200 {}
N 580 200 700 200 {}
C {sky130_fd_pr/nfet3_01v8.sym} -720 60 0 0 {name=Mis_n L=0.15 W=0.84 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -720 -200 0 0 {name=Mis_p L=0.15 W=1.68 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 720 60 0 1 {name=Mir_n L=0.15 W=0.84 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 720 -200 0 1 {name=Mir_p L=0.15 W=1.68 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -200 60 0 0 {name=Mqa L=0.15 W=2 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -160 -40 0 1 {name=Mqb L=0.15 W=2 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -400 -200 0 0 {name=Mqp1 L=0.15 W=3 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -160 -200 0 1 {name=Mqp2 L=0.15 W=1 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 200 60 0 1 {name=Mra L=0.15 W=2 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 160 -40 0 0 {name=Mrb L=0.15 W=2 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -200 0 1 {name=Mrp1 L=0.15 W=3 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 160 -200 0 0 {name=Mrp2 L=0.15 W=1 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} -580 -40 0 0 {name=Cwsb m=1 value=1f}
C {devices/capa.sym} 580 -40 0 1 {name=Cwrb m=1 value=1f}
C {devices/lab_wire.sym} -180 10 0 0 {name=l1 lab=q1}
C {devices/lab_wire.sym} -460 -70 0 0 {name=l2 lab=sb}
C {devices/lab_wire.sym} 180 10 0 0 {name=l3 lab=r1}
C {devices/lab_wire.sym} 460 -70 0 0 {name=l4 lab=rb}
