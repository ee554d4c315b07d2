v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -260 -220 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} 260 -220 0 1 {name=p6 lab=INN}
C {devices/ipin.sym} -120 -100 0 0 {name=p7 lab=CK}
C {devices/opin.sym} -520 -460 0 1 {name=p3 lab=OUTP}
C {devices/opin.sym} 520 -460 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -810 290 0 0 {name=p8 lab=T_0}
C {devices/ipin.sym} -490 290 0 0 {name=p9 lab=T_1}
C {devices/ipin.sym} -170 290 0 0 {name=p10 lab=T_2}
C {devices/ipin.sym} 150 290 0 0 {name=p11 lab=T_3}
C {devices/ipin.sym} 470 290 0 0 {name=p12 lab=T_4}
C {devices/iopin.sym} -560 -600 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -560 -40 0 1 {name=p2 lab=VSS}
N -560 -600 -460 -600 {}
N -460 -600 -280 -600 {}
N -280 -600 -240 -600 {}
N -240 -600 -160 -600 {}
N -160 -600 160 -600 {}
N 160 -600 240 -600 {}
N 240 -600 280 -600 {}
N 280 -600 460 -600 {}
N -560 -40 -460 -40 {}
N -460 -40 0 -40 {}
N 0 -40 460 -40 {}
C {sky130_fd_pr/pfet3_01v8.sym} -140 -520 0 1 {name=M5 L=0.15 W=2 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch PMOS: restores the high side only} -100 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 140 -520 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch PMOS} 60 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -220 -520 0 1 {name=M7 L=0.15 W=1.5 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharge: outputs back to zero inside the 500 ps reset at ss} -560 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 220 -520 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharge} 260 -640 0 0 0.2 0.2 {}
N -160 -600 -160 -550 {}
N 160 -600 160 -550 {}
N -240 -600 -240 -550 {}
N 240 -600 240 -550 {}
C {devices/lab_pin.sym} -200 -520 0 1 {name=l1 lab=CK}
C {devices/lab_pin.sym} 200 -520 0 0 {name=l2 lab=CK}
N -240 -490 -160 -490 {}
N 240 -490 160 -490 {}
N -160 -490 -160 -460 {}
N -160 -460 -160 -420 {}
N -160 -420 -160 -370 {}
N 160 -490 160 -460 {}
N 160 -460 160 -420 {}
N 160 -420 160 -370 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -440 1 0 {name=Meql L=0.15 W=3 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {equaliser: the side that fell in the last decision starts its reset at 0 V; sharing with the other side makes the reset symmetric. 3 um: smaller leaves memory at ss, larger kicks the integrator at ff} -560 -720 0 0 0.2 0.2 {}
N -30 -420 -160 -420 {}
N 30 -420 160 -420 {}
C {devices/lab_pin.sym} 0 -460 0 0 {name=l3 lab=CK}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -140 -340 0 1 {name=M3 L=0.15 W=6 nf=2 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch NMOS: lvt for fast regeneration} -440 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 140 -340 0 0 {name=M4 L=0.15 W=6 nf=2 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch NMOS} 190 -350 0 0 0.2 0.2 {}
N -120 -520 -120 -400 {}
N -120 -400 -120 -340 {}
N 120 -520 120 -400 {}
N 120 -400 120 -340 {}
N -120 -400 160 -370 {}
N 120 -400 -160 -370 {}
C {sky130_fd_pr/pfet3_01v8.sym} -440 -520 0 1 {name=Mop1 L=0.15 W=5 nf=2 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter: drives latch, two tap switches, 10 fF} -830 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -440 -400 0 1 {name=Mon1 L=0.15 W=1.5 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter: high threshold, so OUTP rises early} -830 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 440 -520 0 0 {name=Mop2 L=0.15 W=5 nf=2 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter} 480 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 440 -400 0 0 {name=Mon2 L=0.15 W=1.5 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output inverter} 480 -410 0 0 0.2 0.2 {}
N -460 -600 -460 -550 {}
N 460 -600 460 -550 {}
N -460 -370 -460 -40 {}
N 460 -370 460 -40 {}
N -460 -490 -460 -460 {}
N -460 -460 -460 -430 {}
N 460 -490 460 -460 {}
N 460 -460 460 -430 {}
N -420 -520 -420 -460 {}
N -420 -460 -420 -400 {}
N 420 -520 420 -460 {}
N 420 -460 420 -400 {}
N -420 -460 -360 -460 {}
N -360 -460 -160 -460 {}
N 420 -460 360 -460 {}
N 360 -460 160 -460 {}
N -460 -460 -520 -460 {}
N 460 -460 520 -460 {}
C {devices/capa.sym} -360 -430 0 0 {name=Cwla m=1 value=2f}
T {wire estimate} -340 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -360 -400 0 0 {name=l4 lab=VSS}
C {devices/capa.sym} 360 -430 0 0 {name=Cwlb m=1 value=2f}
T {wire estimate} 380 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 -400 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -300 -300 0 0 {name=M9 L=0.15 W=1.1 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharge of the pair drains: 1.1 um. The drains
end the reset short of VDD and the side with more
trim capacitance lags, which undoes the trim: at
0.84 um it spanned 10 to 16 mV at ss and -20 C.
Wider starts the evaluation higher, a slower decision} -560 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -300 0 1 {name=M10 L=0.15 W=1.1 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharge of the pair drains} 330 -250 0 0 0.2 0.2 {}
N -280 -330 -280 -600 {}
N 280 -330 280 -600 {}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l7 lab=CK}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -290 1 0 {name=Meqd L=0.15 W=3 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {equaliser of the pair drains: 3 um, or the side that fell last starts 30 mV high at ss} -230 -345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -310 0 0 {name=l8 lab=CK}
N -160 -310 -160 -270 {}
N -160 -270 -160 -250 {}
N 160 -310 160 -270 {}
N 160 -270 160 -250 {}
N -280 -270 -160 -270 {}
N 280 -270 160 -270 {}
N -30 -270 -100 -270 {}
N -100 -270 -160 -270 {}
N 30 -270 100 -270 {}
N 100 -270 160 -270 {}
C {devices/capa.sym} -100 -240 0 0 {name=Cwdp m=1 value=1f}
T {wire estimate} -130 -195 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 -210 0 0 {name=l9 lab=VSS}
C {devices/capa.sym} 100 -240 0 0 {name=Cwdn m=1 value=1f}
T {wire estimate} 120 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -210 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -100 -270 0 0 {name=l11 lab=dp}
C {devices/lab_pin.sym} 100 -270 0 1 {name=l12 lab=dn}
C {sky130_fd_pr/nfet3_01v8.sym} -180 -220 0 0 {name=M1 L=0.2 W=12 nf=2 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair: regular Vt matches better than lvt (3.4 against 5.5 mV um) and works from 1.0 V; 12/0.2 keeps the raw sigma near 5 mV with 10 mV resolved in 150 ps at ss} -830 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 180 -220 0 1 {name=M2 L=0.2 W=12 nf=2 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair} 230 -180 0 0 0.2 0.2 {}
N -200 -220 -260 -220 {}
N 200 -220 260 -220 {}
C {sky130_fd_pr/nfet3_01v8.sym} -20 -100 0 0 {name=Mtail L=0.15 W=16 nf=4 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail: wide, so the pair's sources reach VSS within 20 ps} 20 -110 0 0 0.2 0.2 {}
N -160 -190 -160 -160 {}
N -160 -160 0 -160 {}
N 0 -160 80 -160 {}
N 80 -160 160 -160 {}
N 160 -160 160 -190 {}
N 0 -160 0 -130 {}
N 0 -70 0 -40 {}
N -40 -100 -120 -100 {}
C {devices/capa.sym} 80 -130 0 0 {name=Cwtail m=1 value=2f}
T {wire estimate} 100 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 -100 0 1 {name=l13 lab=VSS}
T {Trim: offset binary, code 16 is zero. A code step moves one varactor unit from dp to dn, so the LSB is two units; the centring unit on dp puts the zero at code 16 rather than between 15 and 16.} -830 60 0 0 0.2 0.2 {}
N -830 180 -730 180 {}
N -730 180 -610 180 {}
N -610 180 -410 180 {}
N -410 180 -290 180 {}
N -290 180 -90 180 {}
N -90 180 30 180 {}
N 30 180 230 180 {}
N 230 180 350 180 {}
N 350 180 550 180 {}
N 550 180 670 180 {}
N 670 180 870 180 {}
N 870 180 990 180 {}
N -830 390 -730 390 {}
N -730 390 -610 390 {}
N -610 390 -410 390 {}
N -410 390 -290 390 {}
N -290 390 -90 390 {}
N -90 390 30 390 {}
N 30 390 230 390 {}
N 230 390 350 390 {}
N 350 390 550 390 {}
N 550 390 670 390 {}
N 670 390 870 390 {}
N 870 390 990 390 {}
C {devices/lab_pin.sym} -830 180 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} -830 390 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -750 240 0 0 {name=Map0 L=0.15 W=0.63 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {plate driver: one unit a varactor unit, so every bit bounces alike} -830 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -750 340 0 0 {name=Man0 L=0.15 W=0.42 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -630 240 0 0 {name=Mbp0 L=0.15 W=0.63 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -630 340 0 0 {name=Mbn0 L=0.15 W=0.42 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -730 210 -730 180 {}
N -610 210 -610 180 {}
N -730 370 -730 390 {}
N -610 370 -610 390 {}
N -770 240 -770 290 {}
N -770 290 -770 340 {}
N -650 240 -650 290 {}
N -650 290 -650 340 {}
N -730 270 -730 290 {}
N -730 290 -730 310 {}
N -610 270 -610 290 {}
N -610 290 -610 310 {}
N -730 290 -690 290 {}
N -690 290 -650 290 {}
N -610 290 -550 290 {}
N -770 290 -810 290 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -690 490 0 1 {name=Mvn0 L=0.15 W=0.42 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {trim varactor: lvt, so it stays inverted further down the fall of dn} -830 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -570 490 0 0 {name=Mvp0 L=0.15 W=0.42 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {trim varactor on dp in complement keeps the common load fixed} -830 700 0 0 0.2 0.2 {}
N -690 290 -690 420 {}
N -690 420 -710 420 {}
N -710 420 -710 460 {}
N -710 460 -710 520 {}
N -550 290 -550 460 {}
N -550 460 -550 520 {}
C {devices/lab_pin.sym} -670 490 0 1 {name=l16 lab=dn}
C {devices/lab_pin.sym} -590 490 0 0 {name=l17 lab=dp}
T {x1} -690 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -430 240 0 0 {name=Map1 L=0.15 W=0.63 nf=1 mult=2 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -430 340 0 0 {name=Man1 L=0.15 W=0.42 nf=1 mult=2 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -310 240 0 0 {name=Mbp1 L=0.15 W=0.63 nf=1 mult=2 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -310 340 0 0 {name=Mbn1 L=0.15 W=0.42 nf=1 mult=2 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -410 210 -410 180 {}
N -290 210 -290 180 {}
N -410 370 -410 390 {}
N -290 370 -290 390 {}
N -450 240 -450 290 {}
N -450 290 -450 340 {}
N -330 240 -330 290 {}
N -330 290 -330 340 {}
N -410 270 -410 290 {}
N -410 290 -410 310 {}
N -290 270 -290 290 {}
N -290 290 -290 310 {}
N -410 290 -370 290 {}
N -370 290 -330 290 {}
N -290 290 -230 290 {}
N -450 290 -490 290 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -370 490 0 1 {name=Mvn1 L=0.15 W=0.42 nf=1 mult=2 body=VSS model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -250 490 0 0 {name=Mvp1 L=0.15 W=0.42 nf=1 mult=2 body=VSS model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -370 290 -370 420 {}
N -370 420 -390 420 {}
N -390 420 -390 460 {}
N -390 460 -390 520 {}
N -230 290 -230 460 {}
N -230 460 -230 520 {}
C {devices/lab_pin.sym} -350 490 0 1 {name=l18 lab=dn}
C {devices/lab_pin.sym} -270 490 0 0 {name=l19 lab=dp}
T {x2} -370 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -110 240 0 0 {name=Map2 L=0.15 W=0.63 nf=1 mult=4 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -110 340 0 0 {name=Man2 L=0.15 W=0.42 nf=1 mult=4 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 10 240 0 0 {name=Mbp2 L=0.15 W=0.63 nf=1 mult=4 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 10 340 0 0 {name=Mbn2 L=0.15 W=0.42 nf=1 mult=4 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -90 210 -90 180 {}
N 30 210 30 180 {}
N -90 370 -90 390 {}
N 30 370 30 390 {}
N -130 240 -130 290 {}
N -130 290 -130 340 {}
N -10 240 -10 290 {}
N -10 290 -10 340 {}
N -90 270 -90 290 {}
N -90 290 -90 310 {}
N 30 270 30 290 {}
N 30 290 30 310 {}
N -90 290 -50 290 {}
N -50 290 -10 290 {}
N 30 290 90 290 {}
N -130 290 -170 290 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -50 490 0 1 {name=Mvn2 L=0.15 W=0.42 nf=1 mult=4 body=VSS model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 70 490 0 0 {name=Mvp2 L=0.15 W=0.42 nf=1 mult=4 body=VSS model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -50 290 -50 420 {}
N -50 420 -70 420 {}
N -70 420 -70 460 {}
N -70 460 -70 520 {}
N 90 290 90 460 {}
N 90 460 90 520 {}
C {devices/lab_pin.sym} -30 490 0 1 {name=l20 lab=dn}
C {devices/lab_pin.sym} 50 490 0 0 {name=l21 lab=dp}
T {x4} -50 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 210 240 0 0 {name=Map3 L=0.15 W=0.63 nf=1 mult=8 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 210 340 0 0 {name=Man3 L=0.15 W=0.42 nf=1 mult=8 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 330 240 0 0 {name=Mbp3 L=0.15 W=0.63 nf=1 mult=8 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 330 340 0 0 {name=Mbn3 L=0.15 W=0.42 nf=1 mult=8 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 230 210 230 180 {}
N 350 210 350 180 {}
N 230 370 230 390 {}
N 350 370 350 390 {}
N 190 240 190 290 {}
N 190 290 190 340 {}
N 310 240 310 290 {}
N 310 290 310 340 {}
N 230 270 230 290 {}
N 230 290 230 310 {}
N 350 270 350 290 {}
N 350 290 350 310 {}
N 230 290 270 290 {}
N 270 290 310 290 {}
N 350 290 410 290 {}
N 190 290 150 290 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 270 490 0 1 {name=Mvn3 L=0.15 W=0.42 nf=1 mult=8 body=VSS model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 390 490 0 0 {name=Mvp3 L=0.15 W=0.42 nf=1 mult=8 body=VSS model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 270 290 270 420 {}
N 270 420 250 420 {}
N 250 420 250 460 {}
N 250 460 250 520 {}
N 410 290 410 460 {}
N 410 460 410 520 {}
C {devices/lab_pin.sym} 290 490 0 1 {name=l22 lab=dn}
C {devices/lab_pin.sym} 370 490 0 0 {name=l23 lab=dp}
T {x8} 270 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 530 240 0 0 {name=Map4 L=0.15 W=0.63 nf=1 mult=16 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 530 340 0 0 {name=Man4 L=0.15 W=0.42 nf=1 mult=16 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 650 240 0 0 {name=Mbp4 L=0.15 W=0.63 nf=1 mult=16 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 650 340 0 0 {name=Mbn4 L=0.15 W=0.42 nf=1 mult=16 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 550 210 550 180 {}
N 670 210 670 180 {}
N 550 370 550 390 {}
N 670 370 670 390 {}
N 510 240 510 290 {}
N 510 290 510 340 {}
N 630 240 630 290 {}
N 630 290 630 340 {}
N 550 270 550 290 {}
N 550 290 550 310 {}
N 670 270 670 290 {}
N 670 290 670 310 {}
N 550 290 590 290 {}
N 590 290 630 290 {}
N 670 290 730 290 {}
N 510 290 470 290 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 590 490 0 1 {name=Mvn4 L=0.15 W=0.42 nf=1 mult=16 body=VSS model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 710 490 0 0 {name=Mvp4 L=0.15 W=0.42 nf=1 mult=16 body=VSS model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 590 290 590 420 {}
N 590 420 570 420 {}
N 570 420 570 460 {}
N 570 460 570 520 {}
N 730 290 730 460 {}
N 730 460 730 520 {}
C {devices/lab_pin.sym} 610 490 0 1 {name=l24 lab=dn}
C {devices/lab_pin.sym} 690 490 0 0 {name=l25 lab=dp}
T {x16} 590 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 850 240 0 0 {name=Mapc L=0.15 W=0.63 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 850 340 0 0 {name=Manc L=0.15 W=0.42 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 970 240 0 0 {name=Mbpc L=0.15 W=0.63 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 970 340 0 0 {name=Mbnc L=0.15 W=0.42 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 870 210 870 180 {}
N 990 210 990 180 {}
N 870 370 870 390 {}
N 990 370 990 390 {}
N 830 240 830 290 {}
N 830 290 830 340 {}
N 950 240 950 290 {}
N 950 290 950 340 {}
N 870 270 870 290 {}
N 870 290 870 310 {}
N 990 270 990 290 {}
N 990 290 990 310 {}
N 870 290 910 290 {}
N 910 290 950 290 {}
N 990 290 1050 290 {}
N 830 290 790 290 {}
C {devices/lab_pin.sym} 790 290 0 0 {name=l26 lab=VSS}
T {centring unit: input held low} 790 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 910 490 0 1 {name=Mvnc L=0.15 W=0.42 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1030 490 0 0 {name=Mvpc L=0.15 W=0.42 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 910 290 910 420 {}
N 910 420 890 420 {}
N 890 420 890 460 {}
N 890 460 890 520 {}
N 1050 290 1050 460 {}
N 1050 460 1050 520 {}
C {devices/lab_pin.sym} 930 490 0 1 {name=l27 lab=dn}
C {devices/lab_pin.sym} 1010 490 0 0 {name=l28 lab=dp}
T {x1} 910 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -250 3 0 {name=Meqdn L=0.15 W=2 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Meqdn, NMOS half of the pair-drain equaliser, on CKB: conducts while dp and dn are low, early in the reset, where the PMOS half is off. 2 um: at ss and -20 C the main drains then reach the edge within 3 mV of each other (30 mV without it, 7 mV with 1 um); hysteresis 1.5 against 6.2 mV} -830 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l29 lab=ckb}
C {sky130_fd_pr/pfet3_01v8.sym} 700 -300 0 0 {name=Mckp L=0.15 W=1 nf=1 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {CKB for the NMOS equaliser: 1/0.5 um, a few fF on CK; the 10 mV resolve rows move by under 1 ps at tt, ss and ff} 620 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 700 -200 0 0 {name=Mckn L=0.15 W=0.5 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 720 -270 720 -250 {}
N 720 -250 720 -230 {}
N 680 -300 680 -250 {}
N 680 -250 680 -200 {}
N 640 -250 680 -250 {}
N 720 -250 780 -250 {}
C {devices/lab_pin.sym} 640 -250 0 0 {name=l30 lab=CK}
C {devices/lab_pin.sym} 780 -250 0 1 {name=l31 lab=ckb}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l33 lab=VSS}
