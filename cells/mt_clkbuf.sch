v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=42 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {receiver: 3x NMOS evens rise and fall delays for duty cycle} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN1 L=0.15 W=14 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
T {receiver: about 70 fF on the 50 ohm source; fan-out 4.5 to the driver} 90 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MP2 L=0.15 W=160 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=mid}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=VDD}
T {driver: rise matches fall into 500 fF} 90 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MN2 L=0.15 W=60 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=VSS}
T {driver: 500 fF in 50 ps at ss (20-80%) needs about 20 mA peak} 90 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 640 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 0 610 0 1 {name=l17 lab=mid}
C {devices/lab_pin.sym} 0 670 0 1 {name=l18 lab=VSS}
T {wire estimate} 40 630 0 0 0.2 0.2 {}
T {Two stages only: the 50 ohm source drives the receiver gates, so the chain is short and its delay moves little with load.} -20 780 0 0 0.25 0.25 {}
