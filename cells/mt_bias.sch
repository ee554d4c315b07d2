v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=IB_CTLE}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=IB_GCA}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=IB_SUME}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=IB_SUMO}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=IB_PREE}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=IB_PREO}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=IB_C1E}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=IB_C1O}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=IB_C2E}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=IB_C2O}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=IB_C3E}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=IB_C3O}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=VDD}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=1 W=8 nf=2 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input diode: two units, 50 uA each, about 0.8 V at tt} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN2 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=pgate}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
T {one unit: half the input current; L = 1 um for matching} 90 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MP0 L=1.0 W=40.0 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=pgate}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 lab=pgate}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 lab=VDD}
T {PMOS diode, same unit as the outputs: Vsg about 1.2 V} 90 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP1 L=1.0 W=40.0 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=pgate}
C {devices/lab_pin.sym} 20 510 0 1 {name=l15 lab=IB_CTLE}
C {devices/lab_pin.sym} 20 480 0 1 {name=l16 lab=VDD}
T {output unit: L = 1 um keeps the current within 1.5% from 0.4 to 1.0 V, no cascode needed} 90 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MP2 L=1.0 W=40.0 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 610 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 lab=pgate}
C {devices/lab_pin.sym} 20 670 0 1 {name=l19 lab=IB_GCA}
C {devices/lab_pin.sym} 20 640 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP3 L=1.0 W=40.0 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=pgate}
C {devices/lab_pin.sym} 20 830 0 1 {name=l23 lab=IB_SUME}
C {devices/lab_pin.sym} 20 800 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MP4 L=1.0 W=40.0 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 930 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 lab=pgate}
C {devices/lab_pin.sym} 20 990 0 1 {name=l27 lab=IB_SUMO}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MP5 L=1.0 W=40.0 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 lab=pgate}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l31 lab=IB_PREE}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MP6 L=1.0 W=40.0 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 400 0 0 0 {name=l34 lab=pgate}
C {devices/lab_pin.sym} 440 30 0 1 {name=l35 lab=IB_PREO}
C {devices/lab_pin.sym} 440 0 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 160 0 0 {name=MP7 L=1.0 W=40.0 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 130 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 400 160 0 0 {name=l38 lab=pgate}
C {devices/lab_pin.sym} 440 190 0 1 {name=l39 lab=IB_C1E}
C {devices/lab_pin.sym} 440 160 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 320 0 0 {name=MP8 L=1.0 W=40.0 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 290 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 400 320 0 0 {name=l42 lab=pgate}
C {devices/lab_pin.sym} 440 350 0 1 {name=l43 lab=IB_C1O}
C {devices/lab_pin.sym} 440 320 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 480 0 0 {name=MP9 L=1.0 W=40.0 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 450 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 400 480 0 0 {name=l46 lab=pgate}
C {devices/lab_pin.sym} 440 510 0 1 {name=l47 lab=IB_C2E}
C {devices/lab_pin.sym} 440 480 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 640 0 0 {name=MP10 L=1.0 W=40.0 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 610 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 400 640 0 0 {name=l50 lab=pgate}
C {devices/lab_pin.sym} 440 670 0 1 {name=l51 lab=IB_C2O}
C {devices/lab_pin.sym} 440 640 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=MP11 L=1.0 W=40.0 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 770 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 400 800 0 0 {name=l54 lab=pgate}
C {devices/lab_pin.sym} 440 830 0 1 {name=l55 lab=IB_C3E}
C {devices/lab_pin.sym} 440 800 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 960 0 0 {name=MP12 L=1.0 W=40.0 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 930 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 400 960 0 0 {name=l58 lab=pgate}
C {devices/lab_pin.sym} 440 990 0 1 {name=l59 lab=IB_C3O}
C {devices/lab_pin.sym} 440 960 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1120 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1090 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 420 1150 0 1 {name=l62 lab=pgate}
T {holds pgate to VDD against consumer kicks, 0.8 pF} 460 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l63 lab=IBIAS}
C {devices/lab_pin.sym} 840 30 0 1 {name=l64 lab=VSS}
T {filters the bench line, 0.8 pF} 880 -10 0 0 0.2 0.2 {}
