v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock divider: /2 and /4 of CK in two master-slave flops that move just after the CK fall; WCLK is CK4 inverted; CKD is CK delayed by about the hold flops' clock to Q} -700 -1500 0 0 0.3 0.3 {}
T {CK input 2.6/1.0 um twice: about 5 fF each on CK} -560 -900 0 0 0.2 0.2 {}
T {CKD: four inverters after CK, 157 ps at tt, 202 ps at ss, 125 ps at ff, so the deserialisers capture about a clock to Q after the CK rise, mid-way between both hold flops' changes; 5.2/2.0 um output drives both deserialisers (about 20 fF) and 20 fF of wire} -560 -1260 0 0 0.2 0.2 {}
T {RSTB buffer: resetb drives four NAND gates} -560 -400 0 0 0.2 0.2 {}
T {Divide by two: master gates 0.64 um, NAND with resetb forces the master output high; slave gates 1.5 um drive the output inverters directly} 40 -250 0 0 0.2 0.2 {}
T {keepers minimum (0.42 um): they lose to the gates} 120 720 0 0 0.2 0.2 {}
T {CK2: spare output, 20 fF} 700 -420 0 0 0.2 0.2 {}
T {passes fourback while CK2 is high, four while it is low} -560 1720 0 0 0.2 0.2 {}
T {CK4 5.2/2.0 um: two clock inputs and wire, about 40 fF} 700 780 0 0 0.2 0.2 {}
T {WCLK 5.2/2.0 um: 50 fF off the cell} 1100 1400 0 0 0.2 0.2 {}
N -400 -830 -400 -800 {}
N -400 -800 -400 -770 {}
N -440 -860 -440 -800 {}
N -440 -800 -440 -740 {}
N -200 -830 -200 -800 {}
N -200 -800 -200 -770 {}
N -240 -860 -240 -800 {}
N -240 -800 -240 -740 {}
N -700 -800 -520 -800 {}
N -520 -800 -440 -800 {}
N -400 -800 -340 -800 {}
N -340 -800 -300 -800 {}
N -300 -800 -240 -800 {}
N -300 -800 -300 -730 {}
N -200 -800 -100 -800 {}
N -100 -800 -60 -800 {}
N -100 -800 -100 -730 {}
N -520 -1100 -520 -800 {}
N -400 -1130 -400 -1100 {}
N -400 -1100 -400 -1070 {}
N -440 -1160 -440 -1100 {}
N -440 -1100 -440 -1040 {}
N -520 -1100 -440 -1100 {}
N -200 -1130 -200 -1100 {}
N -200 -1100 -200 -1070 {}
N -240 -1160 -240 -1100 {}
N -240 -1100 -240 -1040 {}
N -400 -1100 -240 -1100 {}
N 0 -1130 0 -1100 {}
N 0 -1100 0 -1070 {}
N -40 -1160 -40 -1100 {}
N -40 -1100 -40 -1040 {}
N -200 -1100 -40 -1100 {}
N 200 -1130 200 -1100 {}
N 200 -1100 200 -1070 {}
N 160 -1160 160 -1100 {}
N 160 -1100 160 -1040 {}
N 0 -1100 160 -1100 {}
N 200 -1100 320 -1100 {}
N 320 -1100 500 -1100 {}
N 320 -1100 320 -1070 {}
N -400 -530 -400 -500 {}
N -400 -500 -400 -470 {}
N -440 -560 -440 -500 {}
N -440 -500 -440 -440 {}
N -200 -530 -200 -500 {}
N -200 -500 -200 -470 {}
N -240 -560 -240 -500 {}
N -240 -500 -240 -440 {}
N -700 -500 -440 -500 {}
N -400 -500 -240 -500 {}
N -200 -500 -60 -500 {}
N 40 -120 40 0 {}
N 40 0 70 0 {}
N 40 -120 70 -120 {}
N 160 -120 160 0 {}
N 130 0 160 0 {}
N 130 -120 160 -120 {}
N 400 -30 400 0 {}
N 400 0 400 30 {}
N 440 -30 440 0 {}
N 400 0 440 0 {}
N 360 -60 360 0 {}
N 360 0 360 60 {}
N 400 90 400 120 {}
N 400 -100 400 -90 {}
N 400 -100 440 -100 {}
N 440 -100 440 -90 {}
N 160 0 360 0 {}
N 400 0 440 0 {}
N 440 0 480 0 {}
N 480 0 500 0 {}
N 500 -120 500 0 {}
N 500 0 530 0 {}
N 500 -120 530 -120 {}
N 620 -120 620 0 {}
N 590 0 620 0 {}
N 590 -120 620 -120 {}
N 800 -30 800 0 {}
N 800 0 800 30 {}
N 760 -60 760 0 {}
N 760 0 760 60 {}
N 620 0 660 0 {}
N 660 0 700 0 {}
N 700 0 760 0 {}
N 660 0 660 30 {}
N 800 0 980 0 {}
N 980 0 1100 0 {}
N 300 370 300 400 {}
N 300 400 300 430 {}
N 340 340 340 400 {}
N 340 400 340 460 {}
N 480 0 480 400 {}
N 340 400 480 400 {}
N 160 280 160 400 {}
N 160 400 190 400 {}
N 160 280 190 280 {}
N 280 400 300 400 {}
N 280 280 280 400 {}
N 250 400 280 400 {}
N 250 280 280 280 {}
N 160 0 160 280 {}
N 160 280 160 400 {}
N 900 370 900 400 {}
N 900 400 900 430 {}
N 860 370 860 400 {}
N 860 400 900 400 {}
N 940 340 940 400 {}
N 940 400 940 460 {}
N 900 490 900 520 {}
N 900 300 900 310 {}
N 860 300 900 300 {}
N 860 300 860 310 {}
N 980 0 980 400 {}
N 940 400 980 400 {}
N 620 280 620 400 {}
N 620 400 650 400 {}
N 620 280 650 280 {}
N 740 400 860 400 {}
N 860 400 900 400 {}
N 740 280 740 400 {}
N 710 400 740 400 {}
N 710 280 740 280 {}
N 620 0 620 280 {}
N 620 280 620 400 {}
N 740 400 740 660 {}
N -40 660 740 660 {}
N -40 0 -40 660 {}
N -40 0 40 0 {}
N 800 -330 800 -300 {}
N 800 -300 800 -270 {}
N 760 -360 760 -300 {}
N 760 -300 760 -240 {}
N 700 -300 700 0 {}
N 700 -300 760 -300 {}
N 800 -300 1200 -300 {}
N -500 1200 -360 1200 {}
N -360 1080 -360 1200 {}
N -360 1200 -330 1200 {}
N -360 1080 -330 1080 {}
N -240 1080 -240 1200 {}
N -270 1200 -240 1200 {}
N -270 1080 -240 1080 {}
N -500 1560 -360 1560 {}
N -360 1440 -360 1560 {}
N -360 1560 -330 1560 {}
N -360 1440 -330 1440 {}
N -240 1440 -240 1560 {}
N -270 1560 -240 1560 {}
N -270 1440 -240 1440 {}
N -240 1440 -240 1560 {}
N -240 1200 -240 1440 {}
N -240 1200 40 1200 {}
N 40 1080 40 1200 {}
N 40 1200 70 1200 {}
N 40 1080 70 1080 {}
N 160 1080 160 1200 {}
N 130 1200 160 1200 {}
N 130 1080 160 1080 {}
N 400 1170 400 1200 {}
N 400 1200 400 1230 {}
N 440 1170 440 1200 {}
N 400 1200 440 1200 {}
N 360 1140 360 1200 {}
N 360 1200 360 1260 {}
N 400 1290 400 1320 {}
N 400 1100 400 1110 {}
N 400 1100 440 1100 {}
N 440 1100 440 1110 {}
N 160 1200 360 1200 {}
N 400 1200 440 1200 {}
N 440 1200 480 1200 {}
N 480 1200 500 1200 {}
N 500 1080 500 1200 {}
N 500 1200 530 1200 {}
N 500 1080 530 1080 {}
N 620 1080 620 1200 {}
N 590 1200 620 1200 {}
N 590 1080 620 1080 {}
N 800 1170 800 1200 {}
N 800 1200 800 1230 {}
N 760 1140 760 1200 {}
N 760 1200 760 1260 {}
N 620 1200 660 1200 {}
N 660 1200 700 1200 {}
N 700 1200 760 1200 {}
N 660 1200 660 1230 {}
N 800 1200 980 1200 {}
N 980 1200 1060 1200 {}
N 1060 1200 1100 1200 {}
N 300 1570 300 1600 {}
N 300 1600 300 1630 {}
N 340 1540 340 1600 {}
N 340 1600 340 1660 {}
N 480 1200 480 1600 {}
N 340 1600 480 1600 {}
N 160 1480 160 1600 {}
N 160 1600 190 1600 {}
N 160 1480 190 1480 {}
N 280 1600 300 1600 {}
N 280 1480 280 1600 {}
N 250 1600 280 1600 {}
N 250 1480 280 1480 {}
N 160 1200 160 1480 {}
N 160 1480 160 1600 {}
N 900 1570 900 1600 {}
N 900 1600 900 1630 {}
N 860 1570 860 1600 {}
N 860 1600 900 1600 {}
N 940 1540 940 1600 {}
N 940 1600 940 1660 {}
N 900 1690 900 1720 {}
N 900 1500 900 1510 {}
N 860 1500 900 1500 {}
N 860 1500 860 1510 {}
N 980 1200 980 1600 {}
N 940 1600 980 1600 {}
N 620 1480 620 1600 {}
N 620 1600 650 1600 {}
N 620 1480 650 1480 {}
N 740 1600 860 1600 {}
N 860 1600 900 1600 {}
N 740 1480 740 1600 {}
N 710 1600 740 1600 {}
N 710 1480 740 1480 {}
N 620 1200 620 1480 {}
N 620 1480 620 1600 {}
N 800 870 800 900 {}
N 800 900 800 930 {}
N 760 840 760 900 {}
N 760 900 760 960 {}
N 700 900 700 1200 {}
N 700 900 760 900 {}
N 800 900 1200 900 {}
N 1200 1170 1200 1200 {}
N 1200 1200 1200 1230 {}
N 1160 1140 1160 1200 {}
N 1160 1200 1160 1260 {}
N 1100 1200 1160 1200 {}
N 1200 1200 1300 1200 {}
N 1060 1200 1060 1230 {}
C {devices/ipin.sym} -700 -800 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -700 -500 0 0 {name=p2 lab=RSTB}
C {devices/opin.sym} 1200 -300 0 0 {name=p3 lab=CK2}
C {devices/opin.sym} 1200 900 0 0 {name=p4 lab=CK4}
C {devices/opin.sym} 1300 1200 0 0 {name=p5 lab=WCLK}
C {devices/opin.sym} 500 -1100 0 0 {name=p6 lab=CKD}
C {devices/iopin.sym} -700 -1400 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -700 -1360 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -420 -860 0 0 {name=MPK1 L=0.15 W=2.6 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -420 -740 0 0 {name=MNK1 L=0.15 W=1.0 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -220 -860 0 0 {name=MPK2 L=0.15 W=2.6 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -220 -740 0 0 {name=MNK2 L=0.15 W=1.0 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} -300 -700 0 0 {name=Cwclockb m=1 value=3f}
C {devices/capa.sym} -100 -700 0 0 {name=Cwclock m=1 value=3f}
C {sky130_fd_pr/pfet3_01v8.sym} -420 -1160 0 0 {name=MPD1 L=0.15 W=2.6 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -420 -1040 0 0 {name=MND1 L=0.15 W=1.0 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -220 -1160 0 0 {name=MPD2 L=0.15 W=2.6 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -220 -1040 0 0 {name=MND2 L=0.15 W=1.0 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -20 -1160 0 0 {name=MPD3 L=0.15 W=2.6 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -20 -1040 0 0 {name=MND3 L=0.15 W=1.0 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 180 -1160 0 0 {name=MPD4 L=0.15 W=5.2 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 180 -1040 0 0 {name=MND4 L=0.15 W=2.0 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} 320 -1040 0 0 {name=Cwckd m=1 value=20f}
C {sky130_fd_pr/pfet3_01v8.sym} -420 -560 0 0 {name=MPR1 L=0.15 W=1.6 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -420 -440 0 0 {name=MNR1 L=0.15 W=0.64 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -220 -560 0 0 {name=MPR2 L=0.15 W=1.6 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -220 -440 0 0 {name=MNR2 L=0.15 W=0.64 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 100 20.0 3 0 {name=MNAA L=0.15 W=0.64 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -140.0 3 1 {name=MPAA L=0.15 W=0.64 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 380 -60 0 0 {name=MPAB L=0.15 W=1.5 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 460 -60 0 1 {name=MPAB2 L=0.15 W=1.5 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 380 60 0 0 {name=MNAB L=0.15 W=1.5 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 380 150 0 0 {name=MNAB2 L=0.15 W=1.5 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 560 20.0 3 0 {name=MNAE L=0.15 W=1.5 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 560 -140.0 3 1 {name=MPAE L=0.15 W=1.5 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 780 -60 0 0 {name=MPAF L=0.15 W=2.6 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 780 60 0 0 {name=MNAF L=0.15 W=1.0 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} 660 60 0 0 {name=Cwaslave m=1 value=2f}
C {sky130_fd_pr/pfet3_01v8.sym} 320 340 0 1 {name=MPAC L=0.15 W=0.42 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 320 460 0 1 {name=MNAC L=0.15 W=0.42 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 220 420.0 1 1 {name=MNAD L=0.15 W=0.42 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 220 260.0 1 0 {name=MPAD L=0.15 W=0.42 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 920 340 0 1 {name=MPAG L=0.15 W=0.42 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 840 340 0 0 {name=MPAG2 L=0.15 W=0.42 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 920 460 0 1 {name=MNAG L=0.15 W=0.42 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 920 550 0 1 {name=MNAG2 L=0.15 W=0.42 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 680 420.0 1 1 {name=MNAH L=0.15 W=0.42 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 680 260.0 1 0 {name=MPAH L=0.15 W=0.42 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 780 -360 0 0 {name=MPO1 L=0.15 W=2.6 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 780 -240 0 0 {name=MNO1 L=0.15 W=1.0 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -300 1220.0 3 0 {name=MNX1 L=0.15 W=0.64 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -300 1060.0 3 1 {name=MPX1 L=0.15 W=0.64 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -300 1580.0 3 0 {name=MNX2 L=0.15 W=0.64 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -300 1420.0 3 1 {name=MPX2 L=0.15 W=0.64 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 100 1220.0 3 0 {name=MNBA L=0.15 W=0.64 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 100 1060.0 3 1 {name=MPBA L=0.15 W=0.64 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 380 1140 0 0 {name=MPBB L=0.15 W=1.5 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 460 1140 0 1 {name=MPBB2 L=0.15 W=1.5 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 380 1260 0 0 {name=MNBB L=0.15 W=1.5 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 380 1350 0 0 {name=MNBB2 L=0.15 W=1.5 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 560 1220.0 3 0 {name=MNBE L=0.15 W=1.5 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 560 1060.0 3 1 {name=MPBE L=0.15 W=1.5 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 780 1140 0 0 {name=MPBF L=0.15 W=2.6 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 780 1260 0 0 {name=MNBF L=0.15 W=1.0 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} 660 1260 0 0 {name=Cwbslave m=1 value=2f}
C {sky130_fd_pr/pfet3_01v8.sym} 320 1540 0 1 {name=MPBC L=0.15 W=0.42 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 320 1660 0 1 {name=MNBC L=0.15 W=0.42 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 220 1620.0 1 1 {name=MNBD L=0.15 W=0.42 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 220 1460.0 1 0 {name=MPBD L=0.15 W=0.42 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 920 1540 0 1 {name=MPBG L=0.15 W=0.42 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 840 1540 0 0 {name=MPBG2 L=0.15 W=0.42 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 920 1660 0 1 {name=MNBG L=0.15 W=0.42 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 920 1750 0 1 {name=MNBG2 L=0.15 W=0.42 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 680 1620.0 1 1 {name=MNBH L=0.15 W=0.42 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 680 1460.0 1 0 {name=MPBH L=0.15 W=0.42 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 780 840 0 0 {name=MPO2 L=0.15 W=5.2 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 780 960 0 0 {name=MNO2 L=0.15 W=2.0 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1180 1140 0 0 {name=MPO3 L=0.15 W=5.2 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 1260 0 0 {name=MNO3 L=0.15 W=2.0 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} 1060 1260 0 0 {name=Cwfour m=1 value=2f}
C {devices/lab_pin.sym} -400 -890 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -400 -710 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -200 -890 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -200 -710 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} -340 -800 0 1 {name=l5 lab=clockb}
C {devices/lab_pin.sym} -300 -670 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -60 -800 0 1 {name=l7 lab=clock}
C {devices/lab_pin.sym} -100 -670 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -400 -1190 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -400 -1010 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -200 -1190 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} -200 -1010 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 0 -1190 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 0 -1010 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 200 -1190 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 200 -1010 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 320 -1010 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} -400 -590 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} -400 -410 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -200 -590 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} -200 -410 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} -380 -500 0 1 {name=l22 lab=reset}
C {devices/lab_pin.sym} -60 -500 0 1 {name=l23 lab=resetb}
C {devices/lab_pin.sym} 100 40 0 1 {name=l24 lab=clock}
C {devices/lab_pin.sym} 100 -160 0 1 {name=l25 lab=clockb}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 480 -60 0 1 {name=l27 lab=resetb}
C {devices/lab_pin.sym} 360 150 0 0 {name=l28 lab=resetb}
C {devices/lab_pin.sym} 400 180 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 560 40 0 1 {name=l30 lab=clockb}
C {devices/lab_pin.sym} 560 -160 0 1 {name=l31 lab=clock}
C {devices/lab_pin.sym} 800 -90 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 800 90 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 660 90 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l35 lab=half}
C {devices/lab_pin.sym} 300 310 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 300 490 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 220 440 0 1 {name=l38 lab=clockb}
C {devices/lab_pin.sym} 220 240 0 1 {name=l39 lab=clock}
C {devices/lab_pin.sym} 900 300 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 820 340 0 0 {name=l41 lab=resetb}
C {devices/lab_pin.sym} 940 550 0 1 {name=l42 lab=resetb}
C {devices/lab_pin.sym} 900 580 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 680 440 0 1 {name=l44 lab=clock}
C {devices/lab_pin.sym} 680 240 0 1 {name=l45 lab=clockb}
C {devices/lab_pin.sym} 800 400 0 1 {name=l46 lab=halfback}
C {devices/lab_pin.sym} 800 -390 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 800 -210 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} -300 1240 0 1 {name=l49 lab=half}
C {devices/lab_pin.sym} -300 1040 0 1 {name=l50 lab=halfback}
C {devices/lab_pin.sym} -300 1600 0 1 {name=l51 lab=halfback}
C {devices/lab_pin.sym} -300 1400 0 1 {name=l52 lab=half}
C {devices/lab_pin.sym} -500 1200 0 0 {name=l53 lab=fourback}
C {devices/lab_pin.sym} -500 1560 0 0 {name=l54 lab=four}
C {devices/lab_pin.sym} 100 1240 0 1 {name=l55 lab=clock}
C {devices/lab_pin.sym} 100 1040 0 1 {name=l56 lab=clockb}
C {devices/lab_pin.sym} 400 1100 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 480 1140 0 1 {name=l58 lab=resetb}
C {devices/lab_pin.sym} 360 1350 0 0 {name=l59 lab=resetb}
C {devices/lab_pin.sym} 400 1380 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 560 1240 0 1 {name=l61 lab=clockb}
C {devices/lab_pin.sym} 560 1040 0 1 {name=l62 lab=clock}
C {devices/lab_pin.sym} 800 1110 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 800 1290 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 660 1290 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1100 1200 0 1 {name=l66 lab=four}
C {devices/lab_pin.sym} 300 1510 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 300 1690 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 220 1640 0 1 {name=l69 lab=clockb}
C {devices/lab_pin.sym} 220 1440 0 1 {name=l70 lab=clock}
C {devices/lab_pin.sym} 900 1500 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l72 lab=resetb}
C {devices/lab_pin.sym} 940 1750 0 1 {name=l73 lab=resetb}
C {devices/lab_pin.sym} 900 1780 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 680 1640 0 1 {name=l75 lab=clock}
C {devices/lab_pin.sym} 680 1440 0 1 {name=l76 lab=clockb}
C {devices/lab_pin.sym} 800 1600 0 1 {name=l77 lab=fourback}
C {devices/lab_pin.sym} 800 810 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 800 990 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1200 1110 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 1200 1290 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1060 1290 0 1 {name=l82 lab=VSS}
