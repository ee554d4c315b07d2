v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: the bench's 100 uA into IBIAS, halved by an NMOS mirror into a PMOS diode; every output is that} -330 -420 0 0 0.25 0.25 {}
T {PMOS unit (2/1 um fingers, 2.5 uA each) in the number of fingers its consumer needs.} -330 -395 0 0 0.25 0.25 {}
N 20 100 120 100 {lab=IBIAS}
N -20 70 -20 40 {lab=IBIAS}
N -20 40 20 40 {lab=IBIAS}
N 20 40 20 100 {lab=IBIAS}
N -140 40 -20 40 {lab=IBIAS}
N -100 70 -100 40 {lab=IBIAS}
N -20 130 -20 180 {lab=VSS}
N -100 130 -100 180 {lab=VSS}
N -100 180 -20 180 {lab=VSS}
N -20 180 160 180 {lab=VSS}
N 160 130 160 180 {lab=VSS}
N -140 180 -100 180 {lab=VSS}
N 160 -120 160 70 {lab=pgate}
N 120 -150 120 -90 {lab=pgate}
N 120 -90 160 -90 {lab=pgate}
N 160 -180 160 -260 {lab=VDD}
N 40 -230 40 -260 {lab=VDD}
N 40 -260 160 -260 {lab=VDD}
N 40 -170 40 -150 {lab=pgate}
N 40 -150 40 -90 {lab=pgate}
N 40 -90 120 -90 {lab=pgate}
N -140 -260 40 -260 {lab=VDD}
N 120 -150 300 -150 {lab=pgate}
N 340 -180 340 -260 {lab=VDD}
N 340 -260 160 -260 {lab=VDD}
N 340 -120 340 -40 {lab=IB_CTLE}
N 300 -150 460 -150 {lab=pgate}
N 500 -180 500 -260 {lab=VDD}
N 500 -260 340 -260 {lab=VDD}
N 500 -120 500 -40 {lab=IB_GCA}
N 460 -150 620 -150 {lab=pgate}
N 660 -180 660 -260 {lab=VDD}
N 660 -260 500 -260 {lab=VDD}
N 660 -120 660 -40 {lab=IB_SUME}
N 620 -150 780 -150 {lab=pgate}
N 820 -180 820 -260 {lab=VDD}
N 820 -260 660 -260 {lab=VDD}
N 820 -120 820 -40 {lab=IB_SUMO}
N 780 -150 940 -150 {lab=pgate}
N 980 -180 980 -260 {lab=VDD}
N 980 -260 820 -260 {lab=VDD}
N 980 -120 980 -40 {lab=IB_PREE}
N 940 -150 1100 -150 {lab=pgate}
N 1140 -180 1140 -260 {lab=VDD}
N 1140 -260 980 -260 {lab=VDD}
N 1140 -120 1140 -40 {lab=IB_PREO}
N 1100 -150 1260 -150 {lab=pgate}
N 1300 -180 1300 -260 {lab=VDD}
N 1300 -260 1140 -260 {lab=VDD}
N 1300 -120 1300 -40 {lab=IB_C1E}
N 1260 -150 1420 -150 {lab=pgate}
N 1460 -180 1460 -260 {lab=VDD}
N 1460 -260 1300 -260 {lab=VDD}
N 1460 -120 1460 -40 {lab=IB_C1O}
N 1420 -150 1580 -150 {lab=pgate}
N 1620 -180 1620 -260 {lab=VDD}
N 1620 -260 1460 -260 {lab=VDD}
N 1620 -120 1620 -40 {lab=IB_C2E}
N 1580 -150 1740 -150 {lab=pgate}
N 1780 -180 1780 -260 {lab=VDD}
N 1780 -260 1620 -260 {lab=VDD}
N 1780 -120 1780 -40 {lab=IB_C2O}
N 1740 -150 1900 -150 {lab=pgate}
N 1940 -180 1940 -260 {lab=VDD}
N 1940 -260 1780 -260 {lab=VDD}
N 1940 -120 1940 -40 {lab=IB_C3E}
N 1900 -150 2060 -150 {lab=pgate}
N 2100 -180 2100 -260 {lab=VDD}
N 2100 -260 1940 -260 {lab=VDD}
N 2100 -120 2100 -40 {lab=IB_C3O}
N 2060 -150 2220 -150 {lab=pgate}
N 2260 -180 2260 -260 {lab=VDD}
N 2260 -260 2100 -260 {lab=VDD}
N 2260 -120 2260 -40 {lab=IB_MGE}
N 2220 -150 2380 -150 {lab=pgate}
N 2420 -180 2420 -260 {lab=VDD}
N 2420 -260 2260 -260 {lab=VDD}
N 2420 -120 2420 -40 {lab=IB_MGO}
C {devices/ipin.sym} -140 40 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} 340 -40 0 0 {name=p4 lab=IB_CTLE}
C {devices/opin.sym} 500 -40 0 0 {name=p5 lab=IB_GCA}
C {devices/opin.sym} 660 -40 0 0 {name=p6 lab=IB_SUME}
C {devices/opin.sym} 820 -40 0 0 {name=p7 lab=IB_SUMO}
C {devices/opin.sym} 980 -40 0 0 {name=p8 lab=IB_PREE}
C {devices/opin.sym} 1140 -40 0 0 {name=p9 lab=IB_PREO}
C {devices/opin.sym} 1300 -40 0 0 {name=p10 lab=IB_C1E}
C {devices/opin.sym} 1460 -40 0 0 {name=p11 lab=IB_C1O}
C {devices/opin.sym} 1620 -40 0 0 {name=p12 lab=IB_C2E}
C {devices/opin.sym} 1780 -40 0 0 {name=p13 lab=IB_C2O}
C {devices/opin.sym} 1940 -40 0 0 {name=p14 lab=IB_C3E}
C {devices/opin.sym} 2100 -40 0 0 {name=p15 lab=IB_C3O}
C {devices/opin.sym} 2260 -40 0 0 {name=p16 lab=IB_MGE}
C {devices/opin.sym} 2420 -40 0 0 {name=p17 lab=IB_MGO}
C {devices/iopin.sym} -140 -260 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -140 180 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 0 100 0 1 {name=MN1 L=1 W=8 nf=2 mult=2 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input diode: two units, 50 uA each, about 0.8 V at tt} -340 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 140 100 0 0 {name=MN2 L=1 W=8 nf=2 mult=1 body=VSS model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {one unit: half the input current; L = 1 um for matching} 180 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 100 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {filters the bench line, 0.8 pF} -330 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 140 -150 0 0 {name=MP0 L=1 W=40 nf=20 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {PMOS diode, same 2 um fingers as the outputs} -190 -158 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l1 sig_type=std_logic lab=pgate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -200 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {holds pgate to VDD against consumer kicks, 0.8 pF} -330 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -150 0 0 {name=MPCTLE L=1 W=40 nf=20 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {20 x 2/1} 345 -135 0 0 0.2 0.2 {}
T {50 uA} 345 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 480 -150 0 0 {name=MPGCA L=1 W=40 nf=20 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {20 x 2/1} 505 -135 0 0 0.2 0.2 {}
T {50 uA} 505 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 640 -150 0 0 {name=MPSUME L=1 W=40 nf=20 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {20 x 2/1} 665 -135 0 0 0.2 0.2 {}
T {50 uA: summer tail, 10.5x} 665 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -150 0 0 {name=MPSUMO L=1 W=40 nf=20 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {20 x 2/1} 825 -135 0 0 0.2 0.2 {}
T {50 uA} 825 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -150 0 0 {name=MPPREE L=1 W=16 nf=8 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {8 x 2/1} 985 -135 0 0 0.2 0.2 {}
T {20 uA: CPRE DAC, LSB 1.33 uA} 985 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1120 -150 0 0 {name=MPPREO L=1 W=16 nf=8 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {8 x 2/1} 1145 -135 0 0 0.2 0.2 {}
T {20 uA} 1145 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -150 0 0 {name=MPC1E L=1 W=16 nf=8 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {8 x 2/1} 1305 -135 0 0 0.2 0.2 {}
T {20 uA: C1 DAC} 1305 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1440 -150 0 0 {name=MPC1O L=1 W=16 nf=8 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {8 x 2/1} 1465 -135 0 0 0.2 0.2 {}
T {20 uA} 1465 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 -150 0 0 {name=MPC2E L=1 W=8 nf=4 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4 x 2/1} 1625 -135 0 0 0.2 0.2 {}
T {10 uA: C2 DAC, LSB 0.67 uA} 1625 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1760 -150 0 0 {name=MPC2O L=1 W=8 nf=4 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4 x 2/1} 1785 -135 0 0 0.2 0.2 {}
T {10 uA} 1785 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 -150 0 0 {name=MPC3E L=1 W=8 nf=4 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4 x 2/1} 1945 -135 0 0 0.2 0.2 {}
T {10 uA: C3 DAC} 1945 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2080 -150 0 0 {name=MPC3O L=1 W=8 nf=4 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {4 x 2/1} 2105 -135 0 0 0.2 0.2 {}
T {10 uA} 2105 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2240 -150 0 0 {name=MPMGE L=1 W=38 nf=19 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {19 x 2/1} 2265 -135 0 0 0.2 0.2 {}
T {47.5 uA: margin DAC, LSB 6.3 uA; whole-window reach at code 31 sized on the ff need} 2265 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 -150 0 0 {name=MPMGO L=1 W=38 nf=19 mult=1 body=VDD model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {19 x 2/1} 2425 -135 0 0 0.2 0.2 {}
T {47.5 uA} 2425 5 0 0 0.15 0.15 {}
