v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 600 0 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -160 -160 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} -160 160 0 1 {name=p4 lab=VSS}
T {receiver: 3x NMOS evens rise and fall
delays for duty cycle} -40 -240 0 0 0.2 0.2 {}
T {receiver: about 70 fF on the 50 ohm
source; fan-out 4.5 to the driver} -40 200 0 0 0.2 0.2 {}
T {driver: rise matches fall into 500 fF} 360 -240 0 0 0.2 0.2 {}
T {driver: 500 fF in 50 ps at ss (20-80%)
needs about 20 mA peak} 360 200 0 0 0.2 0.2 {}
T {wire estimate} 232 108 0 0 0.2 0.2 {}
T {Two stages only: the 50 ohm source drives the receiver
gates, so the chain is short and its delay moves little with
load.} -160 270 0 0 0.25 0.25 {}
N -160 0 -60 0 {}
N -60 -80 -20 -80 {}
N -60 -80 -60 0 {}
N -60 0 -60 80 {}
N -60 80 -20 80 {}
N 20 -50 20 0 {}
N 20 0 20 50 {}
N 20 -160 20 -110 {}
N 20 110 20 160 {}
N 20 0 220 0 {}
N 220 0 340 0 {}
N 220 0 220 30 {}
N 220 90 220 160 {}
N 340 -80 380 -80 {}
N 340 -80 340 0 {}
N 340 0 340 80 {}
N 340 80 380 80 {}
N 420 -50 420 0 {}
N 420 0 420 50 {}
N 420 0 600 0 {}
N 420 -160 420 -110 {}
N 420 110 420 160 {}
N -160 -160 20 -160 {}
N 20 -160 420 -160 {}
N -160 160 20 160 {}
N 20 160 220 160 {}
N 220 160 420 160 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -80 0 0 {name=MP1 L=0.15 W=42 body=VDD nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 0 80 0 0 {name=MN1 L=0.15 W=14 body=VSS nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -80 0 0 {name=MP2 L=0.15 W=160 body=VDD nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 400 80 0 0 {name=MN2 L=0.15 W=60 body=VSS nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} 220 60 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_wire.sym} 220 0 0 0 {name=l1 lab=mid}
