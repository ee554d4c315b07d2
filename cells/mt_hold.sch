v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p131 lab=DM}
C {devices/ipin.sym} -600 40 0 0 {name=p132 lab=DE}
C {devices/ipin.sym} -600 80 0 0 {name=p133 lab=SEL}
C {devices/ipin.sym} -600 120 0 0 {name=p134 lab=CK}
C {devices/opin.sym} -600 160 0 0 {name=p135 lab=Q}
C {devices/opin.sym} -600 200 0 0 {name=p136 lab=QB}
C {devices/iopin.sym} -600 240 0 0 {name=p137 lab=VDD}
C {devices/iopin.sym} -600 280 0 0 {name=p138 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mseln L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=SEL}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=selb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {select inverter: static} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=Mselp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 220 0 0 {name=l5 lab=SEL}
C {devices/lab_pin.sym} 20 190 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 20 250 0 1 {name=l7 lab=selb}
C {devices/lab_pin.sym} 20 220 0 1 {name=l8 lab=VDD}
T {select inverter: static} 90 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Mmmn L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 440 0 0 {name=l9 lab=selb}
C {devices/lab_pin.sym} 20 410 0 1 {name=l10 lab=DM}
C {devices/lab_pin.sym} 20 470 0 1 {name=l11 lab=d}
C {devices/lab_pin.sym} 20 440 0 1 {name=l12 lab=VSS}
T {mux: DM while SEL is low; 0.84 um so the mux adds little to setup} 90 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=Mmmp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 660 0 0 {name=l13 lab=SEL}
C {devices/lab_pin.sym} 20 630 0 1 {name=l14 lab=d}
C {devices/lab_pin.sym} 20 690 0 1 {name=l15 lab=DM}
C {devices/lab_pin.sym} 20 660 0 1 {name=l16 lab=VDD}
T {mux: DM while SEL is low; 0.84 um so the mux adds little to setup} 90 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=Mmen L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 880 0 0 {name=l17 lab=SEL}
C {devices/lab_pin.sym} 20 850 0 1 {name=l18 lab=DE}
C {devices/lab_pin.sym} 20 910 0 1 {name=l19 lab=d}
C {devices/lab_pin.sym} 20 880 0 1 {name=l20 lab=VSS}
T {mux: DE while SEL is high} 90 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Mmep L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l21 lab=selb}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l22 lab=d}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l23 lab=DE}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l24 lab=VDD}
T {mux: DE while SEL is high} 90 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mck1n L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 0 0 0 {name=l25 lab=CK}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l26 lab=ckb}
C {devices/lab_pin.sym} 720 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l28 lab=VSS}
T {clock inverter: 4 TG gates and the next inverter} 790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 220 0 0 {name=Mck1p L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 220 0 0 {name=l29 lab=CK}
C {devices/lab_pin.sym} 720 190 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 720 250 0 1 {name=l31 lab=ckb}
C {devices/lab_pin.sym} 720 220 0 1 {name=l32 lab=VDD}
T {clock inverter: 4 TG gates and the next inverter} 790 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 440 0 0 {name=Mck2n L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 440 0 0 {name=l33 lab=ckb}
C {devices/lab_pin.sym} 720 410 0 1 {name=l34 lab=cki}
C {devices/lab_pin.sym} 720 470 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 720 440 0 1 {name=l36 lab=VSS}
T {clock inverter: the slave opens on its rise} 790 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 660 0 0 {name=Mck2p L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 660 0 0 {name=l37 lab=ckb}
C {devices/lab_pin.sym} 720 630 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 720 690 0 1 {name=l39 lab=cki}
C {devices/lab_pin.sym} 720 660 0 1 {name=l40 lab=VDD}
T {clock inverter: the slave opens on its rise} 790 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 880 0 0 {name=Mt1n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 880 0 0 {name=l41 lab=ckb}
C {devices/lab_pin.sym} 720 850 0 1 {name=l42 lab=d}
C {devices/lab_pin.sym} 720 910 0 1 {name=l43 lab=m1}
C {devices/lab_pin.sym} 720 880 0 1 {name=l44 lab=VSS}
T {master input: open while CK is low} 790 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1100 0 0 {name=Mt1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l45 lab=cki}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l46 lab=m1}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l47 lab=d}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l48 lab=VDD}
T {master input: open while CK is low} 790 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mmn L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l49 lab=m1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l50 lab=m2}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l52 lab=VSS}
T {master inverter: drives the slave gate} 1490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 220 0 0 {name=Mmp L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l53 lab=m1}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l55 lab=m2}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l56 lab=VDD}
T {master inverter: drives the slave gate} 1490 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 440 0 0 {name=Mmfn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 440 0 0 {name=l57 lab=m2}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l58 lab=m3}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1420 440 0 1 {name=l60 lab=VSS}
T {master feedback: weak, so the input gate wins} 1490 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 660 0 0 {name=Mmfp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 660 0 0 {name=l61 lab=m2}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l63 lab=m3}
C {devices/lab_pin.sym} 1420 660 0 1 {name=l64 lab=VDD}
T {master feedback: weak, so the input gate wins} 1490 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 880 0 0 {name=Mt2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 880 0 0 {name=l65 lab=cki}
C {devices/lab_pin.sym} 1420 850 0 1 {name=l66 lab=m3}
C {devices/lab_pin.sym} 1420 910 0 1 {name=l67 lab=m1}
C {devices/lab_pin.sym} 1420 880 0 1 {name=l68 lab=VSS}
T {master feedback gate: closed while CK is high} 1490 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=Mt2p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l69 lab=ckb}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l70 lab=m1}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l71 lab=m3}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l72 lab=VDD}
T {master feedback gate: closed while CK is high} 1490 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mt3n L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l73 lab=cki}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l74 lab=m2}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l75 lab=s1}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l76 lab=VSS}
T {slave input: open while CK is high, sets clock to Q} 2190 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 220 0 0 {name=Mt3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l77 lab=ckb}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l78 lab=s1}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l79 lab=m2}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l80 lab=VDD}
T {slave input: open while CK is high, sets clock to Q} 2190 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=Msn L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l81 lab=s1}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l82 lab=s2}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2120 440 0 1 {name=l84 lab=VSS}
T {slave inverter: feeds QB driver and feedback} 2190 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 660 0 0 {name=Msp L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l85 lab=s1}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l87 lab=s2}
C {devices/lab_pin.sym} 2120 660 0 1 {name=l88 lab=VDD}
T {slave inverter: feeds QB driver and feedback} 2190 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 880 0 0 {name=Msfn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 880 0 0 {name=l89 lab=s2}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l90 lab=s3}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2120 880 0 1 {name=l92 lab=VSS}
T {slave feedback: weak} 2190 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1100 0 0 {name=Msfp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l93 lab=s2}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 2120 1130 0 1 {name=l95 lab=s3}
C {devices/lab_pin.sym} 2120 1100 0 1 {name=l96 lab=VDD}
T {slave feedback: weak} 2190 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=Mt4n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l97 lab=ckb}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l98 lab=s3}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l99 lab=s1}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l100 lab=VSS}
T {slave feedback gate: closed while CK is low} 2890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 220 0 0 {name=Mt4p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 220 0 0 {name=l101 lab=cki}
C {devices/lab_pin.sym} 2820 190 0 1 {name=l102 lab=s1}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l103 lab=s3}
C {devices/lab_pin.sym} 2820 220 0 1 {name=l104 lab=VDD}
T {slave feedback gate: closed while CK is low} 2890 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 440 0 0 {name=Mqn L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 440 0 0 {name=l105 lab=s1}
C {devices/lab_pin.sym} 2820 410 0 1 {name=l106 lab=Q}
C {devices/lab_pin.sym} 2820 470 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2820 440 0 1 {name=l108 lab=VSS}
T {output: C3 tap gates, deserialiser and wire, about 15 fF} 2890 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 660 0 0 {name=Mqp L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 660 0 0 {name=l109 lab=s1}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 2820 690 0 1 {name=l111 lab=Q}
C {devices/lab_pin.sym} 2820 660 0 1 {name=l112 lab=VDD}
T {output: C3 tap gates, deserialiser and wire, about 15 fF} 2890 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 880 0 0 {name=Mqbn L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 880 0 0 {name=l113 lab=s2}
C {devices/lab_pin.sym} 2820 850 0 1 {name=l114 lab=QB}
C {devices/lab_pin.sym} 2820 910 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2820 880 0 1 {name=l116 lab=VSS}
T {output} 2890 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1100 0 0 {name=Mqbp L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=l117 lab=s2}
C {devices/lab_pin.sym} 2820 1070 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 2820 1130 0 1 {name=l119 lab=QB}
C {devices/lab_pin.sym} 2820 1100 0 1 {name=l120 lab=VDD}
T {output} 2890 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 0 0 0 {name=Cwd m=1 value=1f}
C {devices/lab_pin.sym} 3500 -30 0 1 {name=l121 lab=d}
C {devices/lab_pin.sym} 3500 30 0 1 {name=l122 lab=VSS}
T {wire estimate} 3540 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 220 0 0 {name=Cwm1 m=1 value=1f}
C {devices/lab_pin.sym} 3500 190 0 1 {name=l123 lab=m1}
C {devices/lab_pin.sym} 3500 250 0 1 {name=l124 lab=VSS}
T {wire estimate} 3540 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 440 0 0 {name=Cws1 m=1 value=1f}
C {devices/lab_pin.sym} 3500 410 0 1 {name=l125 lab=s1}
C {devices/lab_pin.sym} 3500 470 0 1 {name=l126 lab=VSS}
T {wire estimate} 3540 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 660 0 0 {name=Cwckb m=1 value=1f}
C {devices/lab_pin.sym} 3500 630 0 1 {name=l127 lab=ckb}
C {devices/lab_pin.sym} 3500 690 0 1 {name=l128 lab=VSS}
T {wire estimate} 3540 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 880 0 0 {name=Cwcki m=1 value=1f}
C {devices/lab_pin.sym} 3500 850 0 1 {name=l129 lab=cki}
C {devices/lab_pin.sym} 3500 910 0 1 {name=l130 lab=VSS}
T {wire estimate} 3540 860 0 0 0.2 0.2 {}
