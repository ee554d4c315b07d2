v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=RSTB}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=CK2}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=CK4}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=WCLK}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
T {Both flops are master-slave with the master open while CK is high, so CK2 and CK4 move just after the CK fall. Slave gates 1.5 um: they drive the output inverters directly} -20 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPK1 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 160 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 20 190 0 1 {name=l3 lab=clockb}
C {devices/lab_pin.sym} 20 160 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNK1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 290 0 1 {name=l5 lab=clockb}
C {devices/lab_pin.sym} -20 320 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 20 350 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 320 0 1 {name=l8 lab=VSS}
T {CK input: about 5 fF} 90 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPK2 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 480 0 0 {name=l10 lab=clockb}
C {devices/lab_pin.sym} 20 510 0 1 {name=l11 lab=clock}
C {devices/lab_pin.sym} 20 480 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNK2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 610 0 1 {name=l13 lab=clock}
C {devices/lab_pin.sym} -20 640 0 0 {name=l14 lab=clockb}
C {devices/lab_pin.sym} 20 670 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 640 0 1 {name=l16 lab=VSS}
T {clock follows clockb fast to shorten the clock overlap} 90 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPR1 L=0.15 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=RSTB}
C {devices/lab_pin.sym} 20 830 0 1 {name=l19 lab=reset}
C {devices/lab_pin.sym} 20 800 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNR1 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 930 0 1 {name=l21 lab=reset}
C {devices/lab_pin.sym} -20 960 0 0 {name=l22 lab=RSTB}
C {devices/lab_pin.sym} 20 990 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 960 0 1 {name=l24 lab=VSS}
T {RSTB buffer, two stages} 90 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MPR2 L=0.15 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l26 lab=reset}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l27 lab=resetb}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MNR2 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l29 lab=resetb}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l30 lab=reset}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l32 lab=VSS}
T {resetb drives four NAND gates} 90 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1440 0 0 {name=Cwclockb m=1 value=3f}
C {devices/lab_pin.sym} 0 1410 0 1 {name=l33 lab=clockb}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l34 lab=VSS}
T {wire estimate} 40 1430 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 0 0 0 {name=Cwclock m=1 value=3f}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l35 lab=clock}
C {devices/lab_pin.sym} 420 30 0 1 {name=l36 lab=VSS}
T {wire estimate} 460 -10 0 0 0.2 0.2 {}
T {Divide by two: D is its own QB} 400 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 320 0 0 {name=MNAA L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 290 0 1 {name=l37 lab=halfback}
C {devices/lab_pin.sym} 400 320 0 0 {name=l38 lab=clock}
C {devices/lab_pin.sym} 440 350 0 1 {name=l39 lab=amaster}
C {devices/lab_pin.sym} 440 320 0 1 {name=l40 lab=VSS}
T {master gate} 510 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 480 0 0 {name=MPAA L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 450 0 1 {name=l41 lab=halfback}
C {devices/lab_pin.sym} 400 480 0 0 {name=l42 lab=clockb}
C {devices/lab_pin.sym} 440 510 0 1 {name=l43 lab=amaster}
C {devices/lab_pin.sym} 440 480 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 640 0 0 {name=MPAB L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 610 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 400 640 0 0 {name=l46 lab=amaster}
C {devices/lab_pin.sym} 440 670 0 1 {name=l47 lab=amid}
C {devices/lab_pin.sym} 440 640 0 1 {name=l48 lab=VDD}
T {NAND with resetb: reset forces the master output high} 510 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=MPAB2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 770 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 400 800 0 0 {name=l50 lab=resetb}
C {devices/lab_pin.sym} 440 830 0 1 {name=l51 lab=amid}
C {devices/lab_pin.sym} 440 800 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 960 0 0 {name=MNAB L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 930 0 1 {name=l53 lab=amid}
C {devices/lab_pin.sym} 400 960 0 0 {name=l54 lab=amaster}
C {devices/lab_pin.sym} 440 990 0 1 {name=l55 lab=astack}
C {devices/lab_pin.sym} 440 960 0 1 {name=l56 lab=VSS}
T {series pair doubled for pull-down} 510 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1120 0 0 {name=MNAB2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1090 0 1 {name=l57 lab=astack}
C {devices/lab_pin.sym} 400 1120 0 0 {name=l58 lab=resetb}
C {devices/lab_pin.sym} 440 1150 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 440 1120 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 1280 0 0 {name=MPAC L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1250 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 400 1280 0 0 {name=l62 lab=amid}
C {devices/lab_pin.sym} 440 1310 0 1 {name=l63 lab=akeep}
C {devices/lab_pin.sym} 440 1280 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 1440 0 0 {name=MNAC L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1410 0 1 {name=l65 lab=akeep}
C {devices/lab_pin.sym} 400 1440 0 0 {name=l66 lab=amid}
C {devices/lab_pin.sym} 440 1470 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 440 1440 0 1 {name=l68 lab=VSS}
T {keeper: minimum, loses to the gates} 510 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNAD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l69 lab=akeep}
C {devices/lab_pin.sym} 820 0 0 0 {name=l70 lab=clockb}
C {devices/lab_pin.sym} 860 30 0 1 {name=l71 lab=amaster}
C {devices/lab_pin.sym} 860 0 0 1 {name=l72 lab=VSS}
T {master keeper gate} 930 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 160 0 0 {name=MPAD L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 130 0 1 {name=l73 lab=akeep}
C {devices/lab_pin.sym} 820 160 0 0 {name=l74 lab=clock}
C {devices/lab_pin.sym} 860 190 0 1 {name=l75 lab=amaster}
C {devices/lab_pin.sym} 860 160 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 320 0 0 {name=MNAE L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 290 0 1 {name=l77 lab=amid}
C {devices/lab_pin.sym} 820 320 0 0 {name=l78 lab=clockb}
C {devices/lab_pin.sym} 860 350 0 1 {name=l79 lab=aslave}
C {devices/lab_pin.sym} 860 320 0 1 {name=l80 lab=VSS}
T {slave gate} 930 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 480 0 0 {name=MPAE L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 450 0 1 {name=l81 lab=amid}
C {devices/lab_pin.sym} 820 480 0 0 {name=l82 lab=clock}
C {devices/lab_pin.sym} 860 510 0 1 {name=l83 lab=aslave}
C {devices/lab_pin.sym} 860 480 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 640 0 0 {name=MPAF L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 610 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 820 640 0 0 {name=l86 lab=aslave}
C {devices/lab_pin.sym} 860 670 0 1 {name=l87 lab=half}
C {devices/lab_pin.sym} 860 640 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=MNAF L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 770 0 1 {name=l89 lab=half}
C {devices/lab_pin.sym} 820 800 0 0 {name=l90 lab=aslave}
C {devices/lab_pin.sym} 860 830 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 860 800 0 1 {name=l92 lab=VSS}
T {slave inverter drives Q} 930 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 960 0 0 {name=MPAG L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 930 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 820 960 0 0 {name=l94 lab=half}
C {devices/lab_pin.sym} 860 990 0 1 {name=l95 lab=halfback}
C {devices/lab_pin.sym} 860 960 0 1 {name=l96 lab=VDD}
T {slave keeper NAND: reset pushes the slave node high through its gate} 930 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1120 0 0 {name=MPAG2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1090 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l98 lab=resetb}
C {devices/lab_pin.sym} 860 1150 0 1 {name=l99 lab=halfback}
C {devices/lab_pin.sym} 860 1120 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 1280 0 0 {name=MNAG L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1250 0 1 {name=l101 lab=halfback}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l102 lab=half}
C {devices/lab_pin.sym} 860 1310 0 1 {name=l103 lab=akeepstack}
C {devices/lab_pin.sym} 860 1280 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 1440 0 0 {name=MNAG2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1410 0 1 {name=l105 lab=akeepstack}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l106 lab=resetb}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 860 1440 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MNAH L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l109 lab=halfback}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l110 lab=clock}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l111 lab=aslave}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l112 lab=VSS}
T {slave keeper gate} 1350 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 160 0 0 {name=MPAH L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l113 lab=halfback}
C {devices/lab_pin.sym} 1240 160 0 0 {name=l114 lab=clockb}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l115 lab=aslave}
C {devices/lab_pin.sym} 1280 160 0 1 {name=l116 lab=VDD}
T {Divide by four: D = CK4 xor CK2, a transmission-gate mux on CK2} 1240 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 480 0 0 {name=MNX1 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l117 lab=fourback}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l118 lab=half}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l119 lab=fournext}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l120 lab=VSS}
T {passes QB of CK4 while CK2 is high} 1350 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 640 0 0 {name=MPX1 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l121 lab=fourback}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l122 lab=halfback}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l123 lab=fournext}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=MNX2 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 770 0 1 {name=l125 lab=four}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l126 lab=halfback}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l127 lab=fournext}
C {devices/lab_pin.sym} 1280 800 0 1 {name=l128 lab=VSS}
T {passes Q of CK4 while CK2 is low} 1350 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 960 0 0 {name=MPX2 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l129 lab=four}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l130 lab=half}
C {devices/lab_pin.sym} 1280 990 0 1 {name=l131 lab=fournext}
C {devices/lab_pin.sym} 1280 960 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1120 0 0 {name=MNBA L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1090 0 1 {name=l133 lab=fournext}
C {devices/lab_pin.sym} 1240 1120 0 0 {name=l134 lab=clock}
C {devices/lab_pin.sym} 1280 1150 0 1 {name=l135 lab=bmaster}
C {devices/lab_pin.sym} 1280 1120 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1280 0 0 {name=MPBA L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1250 0 1 {name=l137 lab=fournext}
C {devices/lab_pin.sym} 1240 1280 0 0 {name=l138 lab=clockb}
C {devices/lab_pin.sym} 1280 1310 0 1 {name=l139 lab=bmaster}
C {devices/lab_pin.sym} 1280 1280 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1440 0 0 {name=MPBB L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1410 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 1240 1440 0 0 {name=l142 lab=bmaster}
C {devices/lab_pin.sym} 1280 1470 0 1 {name=l143 lab=bmid}
C {devices/lab_pin.sym} 1280 1440 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MPBB2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l146 lab=resetb}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l147 lab=bmid}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 160 0 0 {name=MNBB L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l149 lab=bmid}
C {devices/lab_pin.sym} 1660 160 0 0 {name=l150 lab=bmaster}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l151 lab=bstack}
C {devices/lab_pin.sym} 1700 160 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 320 0 0 {name=MNBB2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l153 lab=bstack}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l154 lab=resetb}
C {devices/lab_pin.sym} 1700 350 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1700 320 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 480 0 0 {name=MPBC L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l158 lab=bmid}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l159 lab=bkeep}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=MNBC L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 610 0 1 {name=l161 lab=bkeep}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l162 lab=bmid}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1700 640 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=MNBD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 770 0 1 {name=l165 lab=bkeep}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l166 lab=clockb}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l167 lab=bmaster}
C {devices/lab_pin.sym} 1700 800 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 960 0 0 {name=MPBD L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 930 0 1 {name=l169 lab=bkeep}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l170 lab=clock}
C {devices/lab_pin.sym} 1700 990 0 1 {name=l171 lab=bmaster}
C {devices/lab_pin.sym} 1700 960 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1120 0 0 {name=MNBE L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1090 0 1 {name=l173 lab=bmid}
C {devices/lab_pin.sym} 1660 1120 0 0 {name=l174 lab=clockb}
C {devices/lab_pin.sym} 1700 1150 0 1 {name=l175 lab=bslave}
C {devices/lab_pin.sym} 1700 1120 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1280 0 0 {name=MPBE L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1250 0 1 {name=l177 lab=bmid}
C {devices/lab_pin.sym} 1660 1280 0 0 {name=l178 lab=clock}
C {devices/lab_pin.sym} 1700 1310 0 1 {name=l179 lab=bslave}
C {devices/lab_pin.sym} 1700 1280 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1440 0 0 {name=MPBF L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1410 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 1660 1440 0 0 {name=l182 lab=bslave}
C {devices/lab_pin.sym} 1700 1470 0 1 {name=l183 lab=four}
C {devices/lab_pin.sym} 1700 1440 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNBF L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l185 lab=four}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l186 lab=bslave}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 160 0 0 {name=MPBG L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 2080 160 0 0 {name=l190 lab=four}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l191 lab=fourback}
C {devices/lab_pin.sym} 2120 160 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 320 0 0 {name=MPBG2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l194 lab=resetb}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l195 lab=fourback}
C {devices/lab_pin.sym} 2120 320 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=MNBG L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l197 lab=fourback}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l198 lab=four}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l199 lab=bkeepstack}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 640 0 0 {name=MNBG2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 610 0 1 {name=l201 lab=bkeepstack}
C {devices/lab_pin.sym} 2080 640 0 0 {name=l202 lab=resetb}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 2120 640 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MNBH L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l205 lab=fourback}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l206 lab=clock}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l207 lab=bslave}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 960 0 0 {name=MPBH L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l209 lab=fourback}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l210 lab=clockb}
C {devices/lab_pin.sym} 2120 990 0 1 {name=l211 lab=bslave}
C {devices/lab_pin.sym} 2120 960 0 1 {name=l212 lab=VDD}
T {Output drivers hang on the slave nodes, one stage after the clock, so CK4 moves early in the CK low phase} 2080 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1280 0 0 {name=MPO1 L=0.15 W=2.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1250 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 2080 1280 0 0 {name=l214 lab=aslave}
C {devices/lab_pin.sym} 2120 1310 0 1 {name=l215 lab=CK2}
C {devices/lab_pin.sym} 2120 1280 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1440 0 0 {name=MNO1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1410 0 1 {name=l217 lab=CK2}
C {devices/lab_pin.sym} 2080 1440 0 0 {name=l218 lab=aslave}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 2120 1440 0 1 {name=l220 lab=VSS}
T {CK2: spare output, 20 fF} 2190 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MPO2 L=0.15 W=5.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l222 lab=bslave}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l223 lab=CK4}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 160 0 0 {name=MNO2 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 130 0 1 {name=l225 lab=CK4}
C {devices/lab_pin.sym} 2500 160 0 0 {name=l226 lab=bslave}
C {devices/lab_pin.sym} 2540 190 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 2540 160 0 1 {name=l228 lab=VSS}
T {CK4: two 7 fF clock inputs and wire, about 40 fF} 2610 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 320 0 0 {name=MPO3 L=0.15 W=5.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 290 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 2500 320 0 0 {name=l230 lab=four}
C {devices/lab_pin.sym} 2540 350 0 1 {name=l231 lab=WCLK}
C {devices/lab_pin.sym} 2540 320 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 480 0 0 {name=MNO3 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 450 0 1 {name=l233 lab=WCLK}
C {devices/lab_pin.sym} 2500 480 0 0 {name=l234 lab=four}
C {devices/lab_pin.sym} 2540 510 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 2540 480 0 1 {name=l236 lab=VSS}
T {WCLK: 50 fF off the cell, one stage behind CK4} 2610 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2520 640 0 0 {name=Cwaslave m=1 value=2f}
C {devices/lab_pin.sym} 2520 610 0 1 {name=l237 lab=aslave}
C {devices/lab_pin.sym} 2520 670 0 1 {name=l238 lab=VSS}
T {wire estimate} 2560 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 2520 800 0 0 {name=Cwbslave m=1 value=2f}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l239 lab=bslave}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l240 lab=VSS}
T {wire estimate} 2560 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 2520 960 0 0 {name=Cwfour m=1 value=2f}
C {devices/lab_pin.sym} 2520 930 0 1 {name=l241 lab=four}
C {devices/lab_pin.sym} 2520 990 0 1 {name=l242 lab=VSS}
T {wire estimate} 2560 950 0 0 0.2 0.2 {}
