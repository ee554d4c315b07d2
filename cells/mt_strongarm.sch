v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p191 lab=INP}
C {devices/ipin.sym} -600 40 0 0 {name=p192 lab=INN}
C {devices/ipin.sym} -600 80 0 0 {name=p193 lab=CK}
C {devices/opin.sym} -600 120 0 0 {name=p194 lab=OUTP}
C {devices/opin.sym} -600 160 0 0 {name=p195 lab=OUTN}
C {devices/ipin.sym} -600 200 0 0 {name=p196 lab=T_0}
C {devices/ipin.sym} -600 240 0 0 {name=p197 lab=T_1}
C {devices/ipin.sym} -600 280 0 0 {name=p198 lab=T_2}
C {devices/ipin.sym} -600 320 0 0 {name=p199 lab=T_3}
C {devices/ipin.sym} -600 360 0 0 {name=p200 lab=T_4}
C {devices/iopin.sym} -600 400 0 0 {name=p201 lab=VDD}
C {devices/iopin.sym} -600 440 0 0 {name=p202 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtail L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=CK}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=tail}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {tail: wide so the pair sees its source at VSS within 20 ps} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=M1 L=0.3 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 220 0 0 {name=l5 lab=INP}
C {devices/lab_pin.sym} 20 190 0 1 {name=l6 lab=dp}
C {devices/lab_pin.sym} 20 250 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 20 220 0 1 {name=l8 lab=VSS}
T {input pair: lvt for 1.0 V input CM; 2.4 um2 keeps the raw sigma near 7 mV with the trim varactors} 90 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=M2 L=0.3 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 440 0 0 {name=l9 lab=INN}
C {devices/lab_pin.sym} 20 410 0 1 {name=l10 lab=dn}
C {devices/lab_pin.sym} 20 470 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 20 440 0 1 {name=l12 lab=VSS}
T {input pair} 90 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=M3 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 660 0 0 {name=l13 lab=lb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l14 lab=la}
C {devices/lab_pin.sym} 20 690 0 1 {name=l15 lab=dp}
C {devices/lab_pin.sym} 20 660 0 1 {name=l16 lab=VSS}
T {latch NMOS: gm over C sets the regeneration, 5 mV in 170 ps at ss} 90 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 880 0 0 {name=M4 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 880 0 0 {name=l17 lab=la}
C {devices/lab_pin.sym} 20 850 0 1 {name=l18 lab=lb}
C {devices/lab_pin.sym} 20 910 0 1 {name=l19 lab=dn}
C {devices/lab_pin.sym} 20 880 0 1 {name=l20 lab=VSS}
T {latch NMOS} 90 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l21 lab=lb}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l23 lab=la}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l24 lab=VDD}
T {latch PMOS: restores the high side only} 90 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 0 0 0 {name=l25 lab=la}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 720 30 0 1 {name=l27 lab=lb}
C {devices/lab_pin.sym} 720 0 0 1 {name=l28 lab=VDD}
T {latch PMOS} 790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 220 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 220 0 0 {name=l29 lab=CK}
C {devices/lab_pin.sym} 720 190 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 720 250 0 1 {name=l31 lab=la}
C {devices/lab_pin.sym} 720 220 0 1 {name=l32 lab=VDD}
T {precharge: outputs back to zero within 390 ps at ss, inside the 500 ps reset} 790 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 440 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 440 0 0 {name=l33 lab=CK}
C {devices/lab_pin.sym} 720 410 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 720 470 0 1 {name=l35 lab=lb}
C {devices/lab_pin.sym} 720 440 0 1 {name=l36 lab=VDD}
T {precharge} 790 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 660 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 660 0 0 {name=l37 lab=CK}
C {devices/lab_pin.sym} 720 630 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 720 690 0 1 {name=l39 lab=dp}
C {devices/lab_pin.sym} 720 660 0 1 {name=l40 lab=VDD}
T {precharge of the pair drains: no memory of the last decision} 790 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 880 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 880 0 0 {name=l41 lab=CK}
C {devices/lab_pin.sym} 720 850 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 720 910 0 1 {name=l43 lab=dn}
C {devices/lab_pin.sym} 720 880 0 1 {name=l44 lab=VDD}
T {precharge of the pair drains} 790 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=Mon1 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l45 lab=la}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l46 lab=OUTP}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l48 lab=VSS}
T {output inverter: 20 fF load} 790 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Mop1 L=0.15 W=3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l49 lab=la}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l51 lab=OUTP}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l52 lab=VDD}
T {output inverter: rising edge is the decision} 1490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 220 0 0 {name=Mon2 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l53 lab=lb}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l54 lab=OUTN}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l56 lab=VSS}
T {output inverter} 1490 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 440 0 0 {name=Mop2 L=0.15 W=3 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 440 0 0 {name=l57 lab=lb}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l59 lab=OUTN}
C {devices/lab_pin.sym} 1420 440 0 1 {name=l60 lab=VDD}
T {output inverter} 1490 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 660 0 0 {name=Mvn0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 660 0 0 {name=l61 lab=dn}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l62 lab=tb0}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l63 lab=tb0}
C {devices/lab_pin.sym} 1420 660 0 1 {name=l64 lab=VSS}
T {trim varactor x1: lvt, so it stays inverted further down the dn fall and its Vth matters less} 1490 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 880 0 0 {name=Mvp0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 880 0 0 {name=l65 lab=dp}
C {devices/lab_pin.sym} 1420 850 0 1 {name=l66 lab=tt0}
C {devices/lab_pin.sym} 1420 910 0 1 {name=l67 lab=tt0}
C {devices/lab_pin.sym} 1420 880 0 1 {name=l68 lab=VSS}
T {trim varactor x1: the complement on dp keeps the common load fixed} 1490 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=Man0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l69 lab=T_0}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l70 lab=tb0}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l72 lab=VSS}
T {plate driver x1: one driver unit a varactor unit, so every bit bounces alike and the weights stay binary} 1490 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=Map0 L=0.15 W=0.63 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l73 lab=T_0}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l75 lab=tb0}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l76 lab=VDD}
T {plate driver} 2190 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=Mbn0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l77 lab=tb0}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l78 lab=tt0}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l80 lab=VSS}
T {plate driver} 2190 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 440 0 0 {name=Mbp0 L=0.15 W=0.63 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l81 lab=tb0}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l83 lab=tt0}
C {devices/lab_pin.sym} 2120 440 0 1 {name=l84 lab=VDD}
T {plate driver} 2190 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 660 0 0 {name=Mvn1 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l85 lab=dn}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l86 lab=tb1}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l87 lab=tb1}
C {devices/lab_pin.sym} 2120 660 0 1 {name=l88 lab=VSS}
T {trim varactor x2: lvt, so it stays inverted further down the dn fall and its Vth matters less} 2190 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 880 0 0 {name=Mvp1 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 880 0 0 {name=l89 lab=dp}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l90 lab=tt1}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l91 lab=tt1}
C {devices/lab_pin.sym} 2120 880 0 1 {name=l92 lab=VSS}
T {trim varactor x2: the complement on dp keeps the common load fixed} 2190 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1100 0 0 {name=Man1 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l93 lab=T_1}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l94 lab=tb1}
C {devices/lab_pin.sym} 2120 1130 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2120 1100 0 1 {name=l96 lab=VSS}
T {plate driver x2: one driver unit a varactor unit, so every bit bounces alike and the weights stay binary} 2190 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=Map1 L=0.15 W=0.63 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l97 lab=T_1}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l99 lab=tb1}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l100 lab=VDD}
T {plate driver} 2890 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 220 0 0 {name=Mbn1 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 220 0 0 {name=l101 lab=tb1}
C {devices/lab_pin.sym} 2820 190 0 1 {name=l102 lab=tt1}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2820 220 0 1 {name=l104 lab=VSS}
T {plate driver} 2890 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 440 0 0 {name=Mbp1 L=0.15 W=0.63 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 440 0 0 {name=l105 lab=tb1}
C {devices/lab_pin.sym} 2820 410 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 2820 470 0 1 {name=l107 lab=tt1}
C {devices/lab_pin.sym} 2820 440 0 1 {name=l108 lab=VDD}
T {plate driver} 2890 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 660 0 0 {name=Mvn2 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 660 0 0 {name=l109 lab=dn}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l110 lab=tb2}
C {devices/lab_pin.sym} 2820 690 0 1 {name=l111 lab=tb2}
C {devices/lab_pin.sym} 2820 660 0 1 {name=l112 lab=VSS}
T {trim varactor x4: lvt, so it stays inverted further down the dn fall and its Vth matters less} 2890 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 880 0 0 {name=Mvp2 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 880 0 0 {name=l113 lab=dp}
C {devices/lab_pin.sym} 2820 850 0 1 {name=l114 lab=tt2}
C {devices/lab_pin.sym} 2820 910 0 1 {name=l115 lab=tt2}
C {devices/lab_pin.sym} 2820 880 0 1 {name=l116 lab=VSS}
T {trim varactor x4: the complement on dp keeps the common load fixed} 2890 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1100 0 0 {name=Man2 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=l117 lab=T_2}
C {devices/lab_pin.sym} 2820 1070 0 1 {name=l118 lab=tb2}
C {devices/lab_pin.sym} 2820 1130 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2820 1100 0 1 {name=l120 lab=VSS}
T {plate driver x4: one driver unit a varactor unit, so every bit bounces alike and the weights stay binary} 2890 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=Map2 L=0.15 W=0.63 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l121 lab=T_2}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l123 lab=tb2}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l124 lab=VDD}
T {plate driver} 3590 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 220 0 0 {name=Mbn2 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3480 220 0 0 {name=l125 lab=tb2}
C {devices/lab_pin.sym} 3520 190 0 1 {name=l126 lab=tt2}
C {devices/lab_pin.sym} 3520 250 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 3520 220 0 1 {name=l128 lab=VSS}
T {plate driver} 3590 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 440 0 0 {name=Mbp2 L=0.15 W=0.63 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3480 440 0 0 {name=l129 lab=tb2}
C {devices/lab_pin.sym} 3520 410 0 1 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 3520 470 0 1 {name=l131 lab=tt2}
C {devices/lab_pin.sym} 3520 440 0 1 {name=l132 lab=VDD}
T {plate driver} 3590 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 660 0 0 {name=Mvn3 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3480 660 0 0 {name=l133 lab=dn}
C {devices/lab_pin.sym} 3520 630 0 1 {name=l134 lab=tb3}
C {devices/lab_pin.sym} 3520 690 0 1 {name=l135 lab=tb3}
C {devices/lab_pin.sym} 3520 660 0 1 {name=l136 lab=VSS}
T {trim varactor x8: lvt, so it stays inverted further down the dn fall and its Vth matters less} 3590 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 880 0 0 {name=Mvp3 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3480 880 0 0 {name=l137 lab=dp}
C {devices/lab_pin.sym} 3520 850 0 1 {name=l138 lab=tt3}
C {devices/lab_pin.sym} 3520 910 0 1 {name=l139 lab=tt3}
C {devices/lab_pin.sym} 3520 880 0 1 {name=l140 lab=VSS}
T {trim varactor x8: the complement on dp keeps the common load fixed} 3590 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1100 0 0 {name=Man3 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3480 1100 0 0 {name=l141 lab=T_3}
C {devices/lab_pin.sym} 3520 1070 0 1 {name=l142 lab=tb3}
C {devices/lab_pin.sym} 3520 1130 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 3520 1100 0 1 {name=l144 lab=VSS}
T {plate driver x8: one driver unit a varactor unit, so every bit bounces alike and the weights stay binary} 3590 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=Map3 L=0.15 W=0.63 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l145 lab=T_3}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l147 lab=tb3}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l148 lab=VDD}
T {plate driver} 4290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 220 0 0 {name=Mbn3 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4180 220 0 0 {name=l149 lab=tb3}
C {devices/lab_pin.sym} 4220 190 0 1 {name=l150 lab=tt3}
C {devices/lab_pin.sym} 4220 250 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 4220 220 0 1 {name=l152 lab=VSS}
T {plate driver} 4290 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 440 0 0 {name=Mbp3 L=0.15 W=0.63 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4180 440 0 0 {name=l153 lab=tb3}
C {devices/lab_pin.sym} 4220 410 0 1 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 4220 470 0 1 {name=l155 lab=tt3}
C {devices/lab_pin.sym} 4220 440 0 1 {name=l156 lab=VDD}
T {plate driver} 4290 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 660 0 0 {name=Mvn4 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4180 660 0 0 {name=l157 lab=dn}
C {devices/lab_pin.sym} 4220 630 0 1 {name=l158 lab=tb4}
C {devices/lab_pin.sym} 4220 690 0 1 {name=l159 lab=tb4}
C {devices/lab_pin.sym} 4220 660 0 1 {name=l160 lab=VSS}
T {trim varactor x16: lvt, so it stays inverted further down the dn fall and its Vth matters less} 4290 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 880 0 0 {name=Mvp4 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4180 880 0 0 {name=l161 lab=dp}
C {devices/lab_pin.sym} 4220 850 0 1 {name=l162 lab=tt4}
C {devices/lab_pin.sym} 4220 910 0 1 {name=l163 lab=tt4}
C {devices/lab_pin.sym} 4220 880 0 1 {name=l164 lab=VSS}
T {trim varactor x16: the complement on dp keeps the common load fixed} 4290 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1100 0 0 {name=Man4 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4180 1100 0 0 {name=l165 lab=T_4}
C {devices/lab_pin.sym} 4220 1070 0 1 {name=l166 lab=tb4}
C {devices/lab_pin.sym} 4220 1130 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 4220 1100 0 1 {name=l168 lab=VSS}
T {plate driver x16: one driver unit a varactor unit, so every bit bounces alike and the weights stay binary} 4290 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 0 0 0 {name=Map4 L=0.15 W=0.63 nf=1 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l169 lab=T_4}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l171 lab=tb4}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l172 lab=VDD}
T {plate driver} 4990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 220 0 0 {name=Mbn4 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4880 220 0 0 {name=l173 lab=tb4}
C {devices/lab_pin.sym} 4920 190 0 1 {name=l174 lab=tt4}
C {devices/lab_pin.sym} 4920 250 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 4920 220 0 1 {name=l176 lab=VSS}
T {plate driver} 4990 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 440 0 0 {name=Mbp4 L=0.15 W=0.63 nf=1 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4880 440 0 0 {name=l177 lab=tb4}
C {devices/lab_pin.sym} 4920 410 0 1 {name=l178 lab=VDD}
C {devices/lab_pin.sym} 4920 470 0 1 {name=l179 lab=tt4}
C {devices/lab_pin.sym} 4920 440 0 1 {name=l180 lab=VDD}
T {plate driver} 4990 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 4900 660 0 0 {name=Cwla m=1 value=2f}
C {devices/lab_pin.sym} 4900 630 0 1 {name=l181 lab=la}
C {devices/lab_pin.sym} 4900 690 0 1 {name=l182 lab=VSS}
T {wire estimate} 4940 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 4900 880 0 0 {name=Cwlb m=1 value=2f}
C {devices/lab_pin.sym} 4900 850 0 1 {name=l183 lab=lb}
C {devices/lab_pin.sym} 4900 910 0 1 {name=l184 lab=VSS}
T {wire estimate} 4940 860 0 0 0.2 0.2 {}
C {devices/capa.sym} 4900 1100 0 0 {name=Cwdp m=1 value=1f}
C {devices/lab_pin.sym} 4900 1070 0 1 {name=l185 lab=dp}
C {devices/lab_pin.sym} 4900 1130 0 1 {name=l186 lab=VSS}
T {wire estimate} 4940 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 5600 0 0 0 {name=Cwdn m=1 value=1f}
C {devices/lab_pin.sym} 5600 -30 0 1 {name=l187 lab=dn}
C {devices/lab_pin.sym} 5600 30 0 1 {name=l188 lab=VSS}
T {wire estimate} 5640 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 5600 220 0 0 {name=Cwtail m=1 value=2f}
C {devices/lab_pin.sym} 5600 190 0 1 {name=l189 lab=tail}
C {devices/lab_pin.sym} 5600 250 0 1 {name=l190 lab=VSS}
T {wire estimate} 5640 200 0 0 0.2 0.2 {}
T {Trim: code 16 is about zero. A step moves one varactor unit from dp to dn, so the LSB is two units.} -600 -120 0 0 0.2 0.2 {}
