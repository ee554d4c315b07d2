v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Binary-weighted current DAC with a complementary leg: bit k steers 2^k unit sinks to IOUT when B_k is high,} -400 -420 0 0 0.25 0.25 {}
T {else to IOUTC, so IOUT + IOUTC is always full scale. Each complementary switch is driven by its bit inverted,} -400 -395 0 0 0.25 0.25 {}
T {an inverter supplied from IREF, so it is fully off when the bit is high. IOUT sinks code x IREF/15.} -400 -370 0 0 0.25 0.25 {}
N -40 30 -40 0 {lab=IREF}
N -40 0 0 0 {lab=IREF}
N 0 60 0 120 {lab=}
N -40 150 -40 120 {lab=}
N -40 120 0 120 {lab=}
N 0 -140 0 0 {lab=IREF}
N 0 180 0 210 {lab=VSS}
N 200 30 200 60 {lab=}
N 200 60 240 60 {lab=}
N 280 30 280 60 {lab=}
N 280 60 240 60 {lab=}
N 240 60 240 120 {lab=}
N -40 150 200 150 {lab=}
N 240 180 240 210 {lab=VSS}
N 240 210 0 210 {lab=VSS}
N 200 -30 200 -60 {lab=}
N 280 -30 280 -90 {lab=IOUTC}
N 130 0 160 0 {lab=B_0}
N 440 30 440 60 {lab=}
N 440 60 480 60 {lab=}
N 520 30 520 60 {lab=}
N 520 60 480 60 {lab=}
N 480 60 480 120 {lab=}
N 200 150 440 150 {lab=}
N 480 180 480 210 {lab=VSS}
N 480 210 240 210 {lab=VSS}
N 440 -30 440 -60 {lab=}
N 520 -30 520 -90 {lab=IOUTC}
N 200 -60 440 -60 {lab=}
N 280 -90 520 -90 {lab=IOUTC}
N 370 0 400 0 {lab=B_1}
N 680 30 680 60 {lab=}
N 680 60 720 60 {lab=}
N 760 30 760 60 {lab=}
N 760 60 720 60 {lab=}
N 720 60 720 120 {lab=}
N 440 150 680 150 {lab=}
N 720 180 720 210 {lab=VSS}
N 720 210 480 210 {lab=VSS}
N 680 -30 680 -60 {lab=}
N 760 -30 760 -90 {lab=IOUTC}
N 440 -60 680 -60 {lab=}
N 520 -90 760 -90 {lab=IOUTC}
N 610 0 640 0 {lab=B_2}
N 920 30 920 60 {lab=}
N 920 60 960 60 {lab=}
N 1000 30 1000 60 {lab=}
N 1000 60 960 60 {lab=}
N 960 60 960 120 {lab=}
N 680 150 920 150 {lab=}
N 960 180 960 210 {lab=VSS}
N 960 210 720 210 {lab=VSS}
N 920 -30 920 -60 {lab=}
N 1000 -30 1000 -90 {lab=IOUTC}
N 680 -60 920 -60 {lab=}
N 760 -90 1000 -90 {lab=IOUTC}
N 850 0 880 0 {lab=B_3}
N 1160 30 1160 60 {lab=}
N 1160 60 1200 60 {lab=}
N 1240 30 1240 60 {lab=}
N 1240 60 1200 60 {lab=}
N 1200 60 1200 120 {lab=}
N 920 150 1160 150 {lab=}
N 1200 180 1200 210 {lab=VSS}
N 1200 210 960 210 {lab=VSS}
N 1160 -30 1160 -60 {lab=}
N 1240 -30 1240 -90 {lab=IOUTC}
N 920 -60 1160 -60 {lab=}
N 1000 -90 1240 -90 {lab=IOUTC}
N 1090 0 1120 0 {lab=B_4}
N 1160 -60 1460 -60 {lab=}
N 1460 -60 1460 -110 {lab=}
N 1460 -170 1460 -260 {lab=IOUT}
N 1240 -90 1560 -90 {lab=IOUTC}
N 1560 -90 1560 -260 {lab=IOUTC}
N 0 210 0 260 {lab=VSS}
N 1460 -260 1360 -260 {lab=IOUT}
N 1360 -260 1360 -230 {lab=IOUT}
N 1360 -170 1360 -150 {lab=VSS}
N 1560 -90 1760 -90 {lab=IOUTC}
N 1760 -90 1760 -60 {lab=IOUTC}
N 1760 0 1760 20 {lab=VSS}
C {devices/ipin.sym} 130 0 0 0 {name=p2 lab=B_0}
C {devices/ipin.sym} 370 0 0 0 {name=p3 lab=B_1}
C {devices/ipin.sym} 610 0 0 0 {name=p4 lab=B_2}
C {devices/ipin.sym} 850 0 0 0 {name=p5 lab=B_3}
C {devices/ipin.sym} 1090 0 0 0 {name=p6 lab=B_4}
C {devices/iopin.sym} 1460 -260 0 0 {name=p7 lab=IOUT}
C {devices/iopin.sym} 1560 -260 0 0 {name=p8 lab=IOUTC}
C {devices/ipin.sym} 0 -140 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} 0 260 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -20 30 0 0 {name=MCAS L=0.5 W=20 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sets IREF a diode above VG: the cascode's gate and the inverters' supply} -350 22 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -20 150 0 0 {name=MREF L=1 W=1 nf=1 mult=15 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reference diode: 15 units, one unit is IREF/15} -320 142 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 180 0 0 0 {name=MSW0 L=0.15 W=0.5 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {bit switch} 50 -8 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 300 0 0 1 {name=MSC0 L=0.15 W=0.5 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {complementary switch} 340 -8 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 220 150 0 0 {name=MSINK0 L=1 W=1 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2^k unit sinks, L = 1 for matching} 250 142 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 0 0 1 {name=l1 sig_type=std_logic lab=BB_0}
C {sky130_fd_pr/nfet3_01v8.sym} 420 0 0 0 {name=MSW1 L=0.15 W=0.5 nf=1 mult=2 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 540 0 0 1 {name=MSC1 L=0.15 W=0.5 nf=1 mult=2 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 460 150 0 0 {name=MSINK1 L=1 W=1 nf=1 mult=2 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 0 0 1 {name=l2 sig_type=std_logic lab=BB_1}
C {sky130_fd_pr/nfet3_01v8.sym} 660 0 0 0 {name=MSW2 L=0.15 W=0.5 nf=1 mult=4 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 780 0 0 1 {name=MSC2 L=0.15 W=0.5 nf=1 mult=4 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 700 150 0 0 {name=MSINK2 L=1 W=1 nf=1 mult=4 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 800 0 0 1 {name=l3 sig_type=std_logic lab=BB_2}
C {sky130_fd_pr/nfet3_01v8.sym} 900 0 0 0 {name=MSW3 L=0.15 W=0.5 nf=1 mult=8 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 0 0 1 {name=MSC3 L=0.15 W=0.5 nf=1 mult=8 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 940 150 0 0 {name=MSINK3 L=1 W=1 nf=1 mult=8 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l4 sig_type=std_logic lab=BB_3}
C {sky130_fd_pr/nfet3_01v8.sym} 1140 0 0 0 {name=MSW4 L=0.15 W=0.5 nf=1 mult=16 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 0 0 1 {name=MSC4 L=0.15 W=0.5 nf=1 mult=16 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 150 0 0 {name=MSINK4 L=1 W=1 nf=1 mult=16 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l5 sig_type=std_logic lab=BB_4}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1440 -140 0 0 {name=MCO L=0.15 W=2 nf=1 mult=1 body=VSS model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {output cascode: IOUT's node is small, the switches' drains hold} 1480 -148 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -140 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/capa.sym} 1360 -200 0 0 {name=CwOUT m=1 value=5f}
T {wire estimate} 1380 -208 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1360 -150 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1760 -30 0 0 {name=CwOUTC m=1 value=5f}
T {wire estimate} 1780 -38 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1760 20 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 160 300 0 0 {name=MIP0 L=0.15 W=0.42 nf=1 mult=1 body=IREF model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 160 400 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 180 330 180 350 {lab=BB_0}
N 180 350 180 370 {lab=BB_0}
N 180 350 220 350 {lab=BB_0}
N 140 300 140 350 {lab=B_0}
N 140 350 140 400 {lab=B_0}
N 120 350 140 350 {lab=B_0}
C {devices/lab_pin.sym} 180 270 0 0 {name=l100 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 180 430 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 350 0 1 {name=l102 sig_type=std_logic lab=BB_0}
C {devices/lab_pin.sym} 120 350 0 0 {name=l103 sig_type=std_logic lab=B_0}
C {sky130_fd_pr/pfet3_01v8.sym} 400 300 0 0 {name=MIP1 L=0.15 W=0.42 nf=1 mult=1 body=IREF model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 400 400 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 420 330 420 350 {lab=BB_1}
N 420 350 420 370 {lab=BB_1}
N 420 350 460 350 {lab=BB_1}
N 380 300 380 350 {lab=B_1}
N 380 350 380 400 {lab=B_1}
N 360 350 380 350 {lab=B_1}
C {devices/lab_pin.sym} 420 270 0 0 {name=l104 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 420 430 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 350 0 1 {name=l106 sig_type=std_logic lab=BB_1}
C {devices/lab_pin.sym} 360 350 0 0 {name=l107 sig_type=std_logic lab=B_1}
C {sky130_fd_pr/pfet3_01v8.sym} 640 300 0 0 {name=MIP2 L=0.15 W=0.42 nf=1 mult=1 body=IREF model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 640 400 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 660 330 660 350 {lab=BB_2}
N 660 350 660 370 {lab=BB_2}
N 660 350 700 350 {lab=BB_2}
N 620 300 620 350 {lab=B_2}
N 620 350 620 400 {lab=B_2}
N 600 350 620 350 {lab=B_2}
C {devices/lab_pin.sym} 660 270 0 0 {name=l108 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 660 430 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 350 0 1 {name=l110 sig_type=std_logic lab=BB_2}
C {devices/lab_pin.sym} 600 350 0 0 {name=l111 sig_type=std_logic lab=B_2}
C {sky130_fd_pr/pfet3_01v8.sym} 880 300 0 0 {name=MIP3 L=0.15 W=0.42 nf=1 mult=1 body=IREF model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 880 400 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 900 330 900 350 {lab=BB_3}
N 900 350 900 370 {lab=BB_3}
N 900 350 940 350 {lab=BB_3}
N 860 300 860 350 {lab=B_3}
N 860 350 860 400 {lab=B_3}
N 840 350 860 350 {lab=B_3}
C {devices/lab_pin.sym} 900 270 0 0 {name=l112 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 900 430 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 350 0 1 {name=l114 sig_type=std_logic lab=BB_3}
C {devices/lab_pin.sym} 840 350 0 0 {name=l115 sig_type=std_logic lab=B_3}
C {sky130_fd_pr/pfet3_01v8.sym} 1120 300 0 0 {name=MIP4 L=0.15 W=0.42 nf=1 mult=1 body=IREF model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 400 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1140 330 1140 350 {lab=BB_4}
N 1140 350 1140 370 {lab=BB_4}
N 1140 350 1180 350 {lab=BB_4}
N 1100 300 1100 350 {lab=B_4}
N 1100 350 1100 400 {lab=B_4}
N 1080 350 1100 350 {lab=B_4}
C {devices/lab_pin.sym} 1140 270 0 0 {name=l116 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1140 430 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 350 0 1 {name=l118 sig_type=std_logic lab=BB_4}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l119 sig_type=std_logic lab=B_4}
T {bit inverters on IREF: no supply pin, no static current; their wells on IREF} 140 460 0 0 0.2 0.2 {}
