v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Hold flop: 2:1 select into a transmission-gate master-slave flop that takes its input on the CK rise} -300 -1000 0 0 0.3 0.3 {}
T {select: static} -60 -700 0 0 0.2 0.2 {}
T {select gates 0.84 um: little added to setup} 40 -430 0 0 0.2 0.2 {}
T {master inverter 3/2 um: drives the slave gate} 470 -140 0 0 0.2 0.2 {}
T {master feedback: minimum, so the input gate wins} 300 400 0 0 0.2 0.2 {}
T {slave gate 1.68 um; CK on its NMOS: clock to Q about 150 ps at tt, 195 ps at ss} 640 -140 0 0 0.2 0.2 {}
T {Q 5/2.5 um: C3 tap gates, deserialiser and wire} 900 -140 0 0 0.2 0.2 {}
T {QB: second master inverter and slave gate, so QB moves with Q; its keeper takes the slave inverter} 1000 -560 0 0 0.2 0.2 {}
T {slave feedback: minimum} 700 700 0 0 0.2 0.2 {}
T {clock inverters 2.52/1.26 um: five gates and the next inverter} -200 800 0 0 0.2 0.2 {}
T {wire estimates 1 fF on d, m1, s1, ckb, cki} -300 860 0 0 0.2 0.2 {}
N -100 -670 -100 -640 {}
N -100 -640 -100 -610 {}
N -140 -700 -140 -640 {}
N -140 -640 -140 -580 {}
N -300 -640 -140 -640 {}
N -100 -640 0 -640 {}
N -200 0 40 0 {}
N 40 -120 40 0 {}
N 40 0 70 0 {}
N 40 -120 70 -120 {}
N 160 -120 160 0 {}
N 130 0 160 0 {}
N 130 -120 160 -120 {}
N -200 -260 40 -260 {}
N 40 -380 40 -260 {}
N 40 -260 70 -260 {}
N 40 -380 70 -380 {}
N 160 -380 160 -260 {}
N 130 -260 160 -260 {}
N 130 -380 160 -380 {}
N 160 -260 160 -120 {}
N 160 0 200 0 {}
N 200 0 260 0 {}
N 200 0 200 30 {}
N 260 -120 260 0 {}
N 260 0 290 0 {}
N 260 -120 290 -120 {}
N 380 -120 380 0 {}
N 350 0 360 0 {}
N 360 0 380 0 {}
N 350 -120 380 -120 {}
N 540 -30 540 0 {}
N 540 0 540 30 {}
N 500 -60 500 0 {}
N 500 0 500 60 {}
N 380 0 440 0 {}
N 440 0 500 0 {}
N 440 0 440 30 {}
N 500 270 500 300 {}
N 500 300 500 330 {}
N 540 240 540 300 {}
N 540 300 540 360 {}
N 540 0 600 0 {}
N 600 0 640 0 {}
N 600 0 600 300 {}
N 540 300 600 300 {}
N 360 180 360 300 {}
N 360 300 390 300 {}
N 360 180 390 180 {}
N 480 300 500 300 {}
N 480 180 480 300 {}
N 450 300 480 300 {}
N 450 180 480 180 {}
N 360 0 360 180 {}
N 360 180 360 300 {}
N 640 -120 640 0 {}
N 640 0 670 0 {}
N 640 -120 670 -120 {}
N 760 -120 760 0 {}
N 730 0 740 0 {}
N 740 0 760 0 {}
N 730 -120 760 -120 {}
N 920 -30 920 0 {}
N 920 0 920 30 {}
N 880 -60 880 0 {}
N 880 0 880 60 {}
N 760 0 790 0 {}
N 790 0 820 0 {}
N 820 0 880 0 {}
N 790 0 790 30 {}
N 920 0 1060 0 {}
N 920 270 920 300 {}
N 920 300 920 330 {}
N 880 240 880 300 {}
N 880 300 880 360 {}
N 820 0 820 300 {}
N 820 300 880 300 {}
N 920 300 980 300 {}
N 980 300 1300 300 {}
N 700 -430 700 -400 {}
N 700 -400 700 -370 {}
N 660 -460 660 -400 {}
N 660 -400 660 -340 {}
N 600 -400 600 0 {}
N 600 -400 660 -400 {}
N 700 -400 800 -400 {}
N 800 -520 800 -400 {}
N 800 -400 830 -400 {}
N 800 -520 830 -520 {}
N 920 -520 920 -400 {}
N 890 -400 920 -400 {}
N 890 -520 920 -520 {}
N 1100 -430 1100 -400 {}
N 1100 -400 1100 -370 {}
N 1060 -460 1060 -400 {}
N 1060 -400 1060 -340 {}
N 920 -400 950 -400 {}
N 950 -400 980 -400 {}
N 980 -400 1060 -400 {}
N 950 -400 950 -370 {}
N 1100 -400 1200 -400 {}
N 980 -820 980 -700 {}
N 980 -700 1010 -700 {}
N 980 -820 1010 -820 {}
N 1100 -820 1100 -700 {}
N 1070 -700 1100 -700 {}
N 1070 -820 1100 -820 {}
N 980 -700 980 -400 {}
N 1100 -700 1300 -700 {}
N 1300 -700 1300 300 {}
N 900 570 900 600 {}
N 900 600 900 630 {}
N 940 540 940 600 {}
N 940 600 940 660 {}
N 980 300 980 600 {}
N 940 600 980 600 {}
N 740 480 740 600 {}
N 740 600 770 600 {}
N 740 480 770 480 {}
N 860 600 900 600 {}
N 860 480 860 600 {}
N 830 600 860 600 {}
N 830 480 860 480 {}
N 740 0 740 480 {}
N 740 480 740 600 {}
N -100 610 -100 640 {}
N -100 640 -100 670 {}
N -140 580 -140 640 {}
N -140 640 -140 700 {}
N 80 610 80 640 {}
N 80 640 80 670 {}
N 40 580 40 640 {}
N 40 640 40 700 {}
N -300 640 -140 640 {}
N -100 640 -40 640 {}
N -40 640 40 640 {}
N -40 640 -40 710 {}
N 80 640 120 640 {}
N 120 640 160 640 {}
N 120 640 120 710 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=DM}
C {devices/ipin.sym} -200 -260 0 0 {name=p2 lab=DE}
C {devices/ipin.sym} -300 -640 0 0 {name=p3 lab=SEL}
C {devices/ipin.sym} -300 640 0 0 {name=p4 lab=CK}
C {devices/opin.sym} 1060 0 0 0 {name=p5 lab=Q}
C {devices/opin.sym} 1200 -400 0 0 {name=p6 lab=QB}
C {devices/iopin.sym} -300 -900 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 -860 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -120 -700 0 0 {name=Mselp L=0.15 W=0.84 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -120 -580 0 0 {name=Mseln L=0.15 W=0.42 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 100 20.0 3 0 {name=Mmmn L=0.15 W=0.84 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -140.0 1 0 {name=Mmmp L=0.15 W=0.84 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 100 -240.0 3 0 {name=Mmen L=0.15 W=0.84 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -400.0 1 0 {name=Mmep L=0.15 W=0.84 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} 200 60 0 0 {name=Cwd m=1 value=1f}
C {sky130_fd_pr/nfet3_01v8.sym} 320 20.0 3 0 {name=Mt1n L=0.15 W=0.84 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -140.0 1 0 {name=Mt1p L=0.15 W=0.84 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 520 -60 0 0 {name=Mmp L=0.15 W=3 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 520 60 0 0 {name=Mmn L=0.15 W=2 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} 440 60 0 0 {name=Cwm1 m=1 value=1f}
C {sky130_fd_pr/pfet3_01v8.sym} 520 240 0 1 {name=Mmfp L=0.15 W=0.42 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 520 360 0 1 {name=Mmfn L=0.15 W=0.42 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 420 320.0 1 1 {name=Mt2n L=0.15 W=0.42 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 420 160.0 3 1 {name=Mt2p L=0.15 W=0.42 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 700 20.0 3 0 {name=Mt3n L=0.15 W=1.68 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 700 -140.0 1 0 {name=Mt3p L=0.15 W=1.68 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 900 -60 0 0 {name=Mqp L=0.15 W=5 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 900 60 0 0 {name=Mqn L=0.15 W=2.5 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} 790 60 0 0 {name=Cws1 m=1 value=1f}
C {sky130_fd_pr/pfet3_01v8.sym} 900 240 0 0 {name=Msp L=0.15 W=2.52 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 900 360 0 0 {name=Msn L=0.15 W=1.26 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 680 -460 0 0 {name=Mm2p L=0.15 W=2 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 680 -340 0 0 {name=Mm2n L=0.15 W=1 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 860 -380.0 3 0 {name=Mt3bn L=0.15 W=1.68 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 860 -540.0 1 0 {name=Mt3bp L=0.15 W=1.68 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 -460 0 0 {name=Mqbp L=0.15 W=5 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 -340 0 0 {name=Mqbn L=0.15 W=2.5 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} 950 -340 0 0 {name=Cws1b m=1 value=1f}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 -680.0 1 1 {name=Mt4bn L=0.15 W=0.42 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1040 -840.0 3 1 {name=Mt4bp L=0.15 W=0.42 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 920 540 0 1 {name=Msfp L=0.15 W=0.42 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 920 660 0 1 {name=Msfn L=0.15 W=0.42 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 800 620.0 1 1 {name=Mt4n L=0.15 W=0.42 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 800 460.0 3 1 {name=Mt4p L=0.15 W=0.42 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -120 580 0 0 {name=Mck1p L=0.15 W=2.52 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -120 700 0 0 {name=Mck1n L=0.15 W=1.26 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 60 580 0 0 {name=Mck2p L=0.15 W=2.52 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 60 700 0 0 {name=Mck2n L=0.15 W=1.26 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} -40 740 0 0 {name=Cwckb m=1 value=1f}
C {devices/capa.sym} 120 740 0 0 {name=Cwcki m=1 value=1f}
C {devices/lab_pin.sym} -100 -730 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -100 -550 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 0 -640 0 1 {name=l3 lab=selb}
C {devices/lab_pin.sym} 100 40 0 1 {name=l4 lab=selb}
C {devices/lab_pin.sym} 100 -160 0 1 {name=l5 lab=SEL}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l6 lab=SEL}
C {devices/lab_pin.sym} 100 -420 0 1 {name=l7 lab=selb}
C {devices/lab_pin.sym} 200 90 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 320 40 0 1 {name=l9 lab=ckb}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l10 lab=cki}
C {devices/lab_pin.sym} 540 -90 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 540 90 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 440 90 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 500 210 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 500 390 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 340 0 1 {name=l16 lab=cki}
C {devices/lab_pin.sym} 420 140 0 1 {name=l17 lab=ckb}
C {devices/lab_pin.sym} 700 40 0 1 {name=l18 lab=CK}
C {devices/lab_pin.sym} 700 -160 0 1 {name=l19 lab=ckb}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 920 90 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 790 90 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 920 210 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 920 390 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 700 -490 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 700 -310 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 860 -360 0 1 {name=l27 lab=CK}
C {devices/lab_pin.sym} 860 -560 0 1 {name=l28 lab=ckb}
C {devices/lab_pin.sym} 1100 -490 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1100 -310 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 950 -310 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1040 -660 0 1 {name=l32 lab=ckb}
C {devices/lab_pin.sym} 1040 -860 0 1 {name=l33 lab=cki}
C {devices/lab_pin.sym} 900 510 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 900 690 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 800 640 0 1 {name=l36 lab=ckb}
C {devices/lab_pin.sym} 800 440 0 1 {name=l37 lab=cki}
C {devices/lab_pin.sym} -100 550 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} -100 730 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 80 550 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 80 730 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} -40 640 0 1 {name=l42 lab=ckb}
C {devices/lab_pin.sym} -40 770 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 160 640 0 1 {name=l44 lab=cki}
C {devices/lab_pin.sym} 120 770 0 1 {name=l45 lab=VSS}
