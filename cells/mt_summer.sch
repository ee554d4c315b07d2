v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1200 -900 0 0 {name=p0 lab=XP}
C {devices/ipin.sym} -1200 -870 0 0 {name=p1 lab=XN}
C {devices/opin.sym} -1200 -840 0 0 {name=p2 lab=INTP}
C {devices/opin.sym} -1200 -810 0 0 {name=p3 lab=INTN}
C {devices/ipin.sym} -1200 -780 0 0 {name=p4 lab=CKI}
C {devices/ipin.sym} -1200 -750 0 0 {name=p5 lab=CKIB}
C {devices/ipin.sym} -1200 -720 0 0 {name=p6 lab=CKQ}
C {devices/ipin.sym} -1200 -690 0 0 {name=p7 lab=CKQB}
C {devices/ipin.sym} -1200 -660 0 0 {name=p8 lab=DPRE}
C {devices/ipin.sym} -1200 -630 0 0 {name=p9 lab=DPREB}
C {devices/ipin.sym} -1200 -600 0 0 {name=p10 lab=D1}
C {devices/ipin.sym} -1200 -570 0 0 {name=p11 lab=D1B}
C {devices/ipin.sym} -1200 -540 0 0 {name=p12 lab=D2}
C {devices/ipin.sym} -1200 -510 0 0 {name=p13 lab=D2B}
C {devices/ipin.sym} -1200 -480 0 0 {name=p14 lab=D3}
C {devices/ipin.sym} -1200 -450 0 0 {name=p15 lab=D3B}
C {devices/ipin.sym} -1200 -420 0 0 {name=p16 lab=S2}
C {devices/ipin.sym} -1200 -390 0 0 {name=p17 lab=S3}
C {devices/ipin.sym} -1200 -360 0 0 {name=p18 lab=IIN}
C {devices/iopin.sym} -1200 -330 0 0 {name=p19 lab=IPRE}
C {devices/iopin.sym} -1200 -300 0 0 {name=p20 lab=IC1}
C {devices/iopin.sym} -1200 -270 0 0 {name=p21 lab=IC2}
C {devices/iopin.sym} -1200 -240 0 0 {name=p22 lab=IC3}
C {devices/iopin.sym} -1200 -210 0 0 {name=p23 lab=VDD}
C {devices/iopin.sym} -1200 -180 0 0 {name=p24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MXP L=0.15 W=30 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=XDN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=XP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input pair: gm about 2.5 mS at 125 uA, gain gm T / C about 3} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MXN L=0.15 W=30 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=XDP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=XN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MCP L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=INTP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=CKI}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=XDP}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
T {steering at the drains: the pair never stops, so TAIL and its drains hold their voltage} 370 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MCPV L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 170 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 lab=CKIB}
C {devices/lab_pin.sym} 320 230 0 1 {name=l15 lab=XDP}
C {devices/lab_pin.sym} 320 200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MCN L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 370 0 1 {name=l17 lab=INTN}
C {devices/lab_pin.sym} 280 400 0 0 {name=l18 lab=CKI}
C {devices/lab_pin.sym} 320 430 0 1 {name=l19 lab=XDN}
C {devices/lab_pin.sym} 320 400 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MCNV L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 570 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l22 lab=CKIB}
C {devices/lab_pin.sym} 320 630 0 1 {name=l23 lab=XDN}
C {devices/lab_pin.sym} 320 600 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MTAIL L=0.5 W=2 nf=1 mult=10 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} -20 800 0 0 {name=l26 lab=IIN}
C {devices/lab_pin.sym} 20 830 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l28 lab=VSS}
T {tail: 5 x IIN, saturated down to 0.3 V} 70 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MBIAS L=0.5 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 1 {name=l29 lab=IIN}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l30 lab=IIN}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l32 lab=VSS}
T {bias diode for 50 uA from the bias block} 70 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 400 0 0 {name=CwXDP m=1 value=3f}
C {devices/lab_pin.sym} 500 370 0 1 {name=l33 lab=XDP}
C {devices/lab_pin.sym} 500 430 0 1 {name=l34 lab=VSS}
T {wire estimate} 530 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 600 0 0 {name=CwXDN m=1 value=3f}
C {devices/lab_pin.sym} 500 570 0 1 {name=l35 lab=XDN}
C {devices/lab_pin.sym} 500 630 0 1 {name=l36 lab=VSS}
T {wire estimate} 530 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 800 0 0 {name=CwTAIL m=1 value=3f}
C {devices/lab_pin.sym} 500 770 0 1 {name=l37 lab=TAIL}
C {devices/lab_pin.sym} 500 830 0 1 {name=l38 lab=VSS}
T {wire estimate} 530 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MRTP L=0.15 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l40 lab=CKI}
C {devices/lab_pin.sym} 820 30 0 1 {name=l41 lab=RSTP}
C {devices/lab_pin.sym} 820 0 0 1 {name=l42 lab=VDD}
T {reset: 80 um and 40 um in series, about 60 ps with the integrating load} 870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MRBP L=0.15 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l43 lab=RSTP}
C {devices/lab_pin.sym} 780 200 0 0 {name=l44 lab=CKQB}
C {devices/lab_pin.sym} 820 230 0 1 {name=l45 lab=INTP}
C {devices/lab_pin.sym} 820 200 0 1 {name=l46 lab=VDD}
T {CKQB next to the node so that nothing shares charge with it while it holds} 870 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MRDP L=0.15 W=20.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 1 {name=l47 lab=INTP}
C {devices/lab_pin.sym} 780 300 0 0 {name=l48 lab=CKQ}
C {devices/lab_pin.sym} 820 330 0 1 {name=l49 lab=INTP}
C {devices/lab_pin.sym} 820 300 0 1 {name=l50 lab=VDD}
T {half-size dummy takes back the charge MRBP lets go at 250 ps} 870 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=MRTN L=0.15 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 420 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 780 450 0 0 {name=l52 lab=CKI}
C {devices/lab_pin.sym} 820 480 0 1 {name=l53 lab=RSTN}
C {devices/lab_pin.sym} 820 450 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 650 0 0 {name=MRBN L=0.15 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 620 0 1 {name=l55 lab=RSTN}
C {devices/lab_pin.sym} 780 650 0 0 {name=l56 lab=CKQB}
C {devices/lab_pin.sym} 820 680 0 1 {name=l57 lab=INTN}
C {devices/lab_pin.sym} 820 650 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 750 0 0 {name=MRDN L=0.15 W=20.0 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 720 0 1 {name=l59 lab=INTN}
C {devices/lab_pin.sym} 780 750 0 0 {name=l60 lab=CKQ}
C {devices/lab_pin.sym} 820 780 0 1 {name=l61 lab=INTN}
C {devices/lab_pin.sym} 820 750 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 850 0 0 {name=CINTP model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 820 0 1 {name=l63 lab=INTP}
C {devices/lab_pin.sym} 800 880 0 1 {name=l64 lab=VSS}
T {200 fF, bottom plate on VSS} 850 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1050 0 0 {name=CINTN model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1020 0 1 {name=l65 lab=INTN}
C {devices/lab_pin.sym} 800 1080 0 1 {name=l66 lab=VSS}
C {devices/capa.sym} 1100 850 0 0 {name=CwINTP m=1 value=50f}
C {devices/lab_pin.sym} 1100 820 0 1 {name=l67 lab=INTP}
C {devices/lab_pin.sym} 1100 880 0 1 {name=l68 lab=VSS}
T {wire estimate} 1130 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 1050 0 0 {name=CwINTN m=1 value=50f}
C {devices/lab_pin.sym} 1100 1020 0 1 {name=l69 lab=INTN}
C {devices/lab_pin.sym} 1100 1080 0 1 {name=l70 lab=VSS}
T {wire estimate} 1130 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MPREI L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l71 lab=PREW}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l72 lab=CKI}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l73 lab=IPRE}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l74 lab=VSS}
T {window switches steer the tap to VDD outside its window, never stop it} 1670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=MPREIV L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l75 lab=PREV1}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l76 lab=CKIB}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l77 lab=IPRE}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=MPREQ L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l79 lab=PRED}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l80 lab=CKQ}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l81 lab=PREW}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=MPREQV L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l83 lab=PREV3}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l84 lab=CKQB}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l85 lab=PREW}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=MPRER1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l87 lab=PREV2}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l89 lab=PREV1}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l90 lab=VSS}
T {replica of the window stack, so the tap node keeps its voltage outside the window} 1370 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=MPRER2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l93 lab=PREV2}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 600 0 0 {name=MPRER3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l97 lab=PREV3}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 800 0 0 {name=MPREP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l99 lab=INTP}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l100 lab=DPRE}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l101 lab=PRED}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l102 lab=VSS}
T {data pair: 210 uA full scale, small drain on the integrator} 1670 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1000 0 0 {name=MPREN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l103 lab=INTN}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l104 lab=DPREB}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l105 lab=PRED}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1200 0 0 {name=MPREZ L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l108 lab=ZPRE}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l109 lab=PRED}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l110 lab=VSS}
T {dump while both return-to-zero data inputs are low} 1670 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 800 0 0 {name=MPREZA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l112 lab=DPRE}
C {devices/lab_pin.sym} 1920 830 0 1 {name=l113 lab=ZPREA}
C {devices/lab_pin.sym} 1920 800 0 1 {name=l114 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1000 0 0 {name=MPREZB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 970 0 1 {name=l115 lab=ZPREA}
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l116 lab=DPREB}
C {devices/lab_pin.sym} 1920 1030 0 1 {name=l117 lab=ZPRE}
C {devices/lab_pin.sym} 1920 1000 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1200 0 0 {name=MPREZC L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l119 lab=ZPRE}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=l120 lab=DPRE}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 1920 1200 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1400 0 0 {name=MPREZD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 1370 0 1 {name=l123 lab=ZPRE}
C {devices/lab_pin.sym} 1880 1400 0 0 {name=l124 lab=DPREB}
C {devices/lab_pin.sym} 1920 1430 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 1920 1400 0 1 {name=l126 lab=VSS}
C {devices/capa.sym} 2150 0 0 0 {name=CwPRE0 m=1 value=2f}
C {devices/lab_pin.sym} 2150 -30 0 1 {name=l127 lab=IPRE}
C {devices/lab_pin.sym} 2150 30 0 1 {name=l128 lab=VSS}
T {wire estimate} 2180 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2150 200 0 0 {name=CwPRE1 m=1 value=2f}
C {devices/lab_pin.sym} 2150 170 0 1 {name=l129 lab=PREW}
C {devices/lab_pin.sym} 2150 230 0 1 {name=l130 lab=VSS}
T {wire estimate} 2180 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2150 400 0 0 {name=CwPRE2 m=1 value=2f}
C {devices/lab_pin.sym} 2150 370 0 1 {name=l131 lab=PRED}
C {devices/lab_pin.sym} 2150 430 0 1 {name=l132 lab=VSS}
T {wire estimate} 2180 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MC1I L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l133 lab=C1W}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l134 lab=CKI}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l135 lab=IC1}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 200 0 0 {name=MC1IV L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l137 lab=C1V1}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l138 lab=CKIB}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l139 lab=IC1}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 400 0 0 {name=MC1Q L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l141 lab=C1D}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l142 lab=CKQB}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l143 lab=C1W}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 600 0 0 {name=MC1QV L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l145 lab=C1V3}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l146 lab=CKQ}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l147 lab=C1W}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=MC1R1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l149 lab=C1V2}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l151 lab=C1V1}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 400 0 0 {name=MC1R2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l155 lab=C1V2}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 600 0 0 {name=MC1R3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l159 lab=C1V3}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 800 0 0 {name=MC1P L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l161 lab=INTP}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l162 lab=D1}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l163 lab=C1D}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1000 0 0 {name=MC1N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l165 lab=INTN}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l166 lab=D1B}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l167 lab=C1D}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1200 0 0 {name=MC1Z L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l170 lab=ZC1}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l171 lab=C1D}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 800 0 0 {name=MC1ZA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l174 lab=D1}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l175 lab=ZC1A}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1000 0 0 {name=MC1ZB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 970 0 1 {name=l177 lab=ZC1A}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l178 lab=D1B}
C {devices/lab_pin.sym} 2720 1030 0 1 {name=l179 lab=ZC1}
C {devices/lab_pin.sym} 2720 1000 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1200 0 0 {name=MC1ZC L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 1170 0 1 {name=l181 lab=ZC1}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l182 lab=D1}
C {devices/lab_pin.sym} 2720 1230 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 2720 1200 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1400 0 0 {name=MC1ZD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 1370 0 1 {name=l185 lab=ZC1}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=l186 lab=D1B}
C {devices/lab_pin.sym} 2720 1430 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2720 1400 0 1 {name=l188 lab=VSS}
C {devices/capa.sym} 2950 0 0 0 {name=CwC10 m=1 value=2f}
C {devices/lab_pin.sym} 2950 -30 0 1 {name=l189 lab=IC1}
C {devices/lab_pin.sym} 2950 30 0 1 {name=l190 lab=VSS}
T {wire estimate} 2980 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2950 200 0 0 {name=CwC11 m=1 value=2f}
C {devices/lab_pin.sym} 2950 170 0 1 {name=l191 lab=C1W}
C {devices/lab_pin.sym} 2950 230 0 1 {name=l192 lab=VSS}
T {wire estimate} 2980 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2950 400 0 0 {name=CwC12 m=1 value=2f}
C {devices/lab_pin.sym} 2950 370 0 1 {name=l193 lab=C1D}
C {devices/lab_pin.sym} 2950 430 0 1 {name=l194 lab=VSS}
T {wire estimate} 2980 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=MC2I L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l195 lab=C2W}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l196 lab=CKI}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l197 lab=IC2}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l198 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 200 0 0 {name=MC2IV L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l199 lab=C2V1}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l200 lab=CKIB}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l201 lab=IC2}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l202 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 200 0 0 {name=MC2R1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 170 0 1 {name=l203 lab=C2V2}
C {devices/lab_pin.sym} 2880 200 0 0 {name=l204 lab=VDD}
C {devices/lab_pin.sym} 2920 230 0 1 {name=l205 lab=C2V1}
C {devices/lab_pin.sym} 2920 200 0 1 {name=l206 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 400 0 0 {name=MC2R2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 370 0 1 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 2880 400 0 0 {name=l208 lab=VDD}
C {devices/lab_pin.sym} 2920 430 0 1 {name=l209 lab=C2V2}
C {devices/lab_pin.sym} 2920 400 0 1 {name=l210 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 400 0 0 {name=MC2A L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l211 lab=C2A}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l212 lab=S2B}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l213 lab=C2W}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l214 lab=VSS}
T {sign: S low takes pair A, S high the crossed pair} 3270 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 600 0 0 {name=MC2X L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l215 lab=C2X}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l216 lab=S2}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l217 lab=C2W}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l218 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 800 0 0 {name=MC2AP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 770 0 1 {name=l219 lab=INTP}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l220 lab=D2}
C {devices/lab_pin.sym} 3220 830 0 1 {name=l221 lab=C2A}
C {devices/lab_pin.sym} 3220 800 0 1 {name=l222 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1000 0 0 {name=MC2AN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 970 0 1 {name=l223 lab=INTN}
C {devices/lab_pin.sym} 3180 1000 0 0 {name=l224 lab=D2B}
C {devices/lab_pin.sym} 3220 1030 0 1 {name=l225 lab=C2A}
C {devices/lab_pin.sym} 3220 1000 0 1 {name=l226 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1200 0 0 {name=MC2XP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 1170 0 1 {name=l227 lab=INTN}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l228 lab=D2}
C {devices/lab_pin.sym} 3220 1230 0 1 {name=l229 lab=C2X}
C {devices/lab_pin.sym} 3220 1200 0 1 {name=l230 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1400 0 0 {name=MC2XN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 1370 0 1 {name=l231 lab=INTP}
C {devices/lab_pin.sym} 3180 1400 0 0 {name=l232 lab=D2B}
C {devices/lab_pin.sym} 3220 1430 0 1 {name=l233 lab=C2X}
C {devices/lab_pin.sym} 3220 1400 0 1 {name=l234 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 400 0 0 {name=MC2SP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 370 0 1 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 3480 400 0 0 {name=l236 lab=S2}
C {devices/lab_pin.sym} 3520 430 0 1 {name=l237 lab=S2B}
C {devices/lab_pin.sym} 3520 400 0 1 {name=l238 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=MC2SN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 570 0 1 {name=l239 lab=S2B}
C {devices/lab_pin.sym} 3480 600 0 0 {name=l240 lab=S2}
C {devices/lab_pin.sym} 3520 630 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 3520 600 0 1 {name=l242 lab=VSS}
C {devices/capa.sym} 3750 0 0 0 {name=CwC20 m=1 value=2f}
C {devices/lab_pin.sym} 3750 -30 0 1 {name=l243 lab=IC2}
C {devices/lab_pin.sym} 3750 30 0 1 {name=l244 lab=VSS}
T {wire estimate} 3780 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3750 200 0 0 {name=CwC21 m=1 value=2f}
C {devices/lab_pin.sym} 3750 170 0 1 {name=l245 lab=C2W}
C {devices/lab_pin.sym} 3750 230 0 1 {name=l246 lab=VSS}
T {wire estimate} 3780 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 3750 400 0 0 {name=CwC22 m=1 value=2f}
C {devices/lab_pin.sym} 3750 370 0 1 {name=l247 lab=C2A}
C {devices/lab_pin.sym} 3750 430 0 1 {name=l248 lab=VSS}
T {wire estimate} 3780 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 3750 600 0 0 {name=CwC23 m=1 value=2f}
C {devices/lab_pin.sym} 3750 570 0 1 {name=l249 lab=C2X}
C {devices/lab_pin.sym} 3750 630 0 1 {name=l250 lab=VSS}
T {wire estimate} 3780 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 0 0 0 {name=MC3I L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l251 lab=C3W}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l252 lab=CKI}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l253 lab=IC3}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l254 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 200 0 0 {name=MC3IV L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 170 0 1 {name=l255 lab=C3V1}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l256 lab=CKIB}
C {devices/lab_pin.sym} 4020 230 0 1 {name=l257 lab=IC3}
C {devices/lab_pin.sym} 4020 200 0 1 {name=l258 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 200 0 0 {name=MC3R1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3720 170 0 1 {name=l259 lab=C3V2}
C {devices/lab_pin.sym} 3680 200 0 0 {name=l260 lab=VDD}
C {devices/lab_pin.sym} 3720 230 0 1 {name=l261 lab=C3V1}
C {devices/lab_pin.sym} 3720 200 0 1 {name=l262 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 400 0 0 {name=MC3R2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3720 370 0 1 {name=l263 lab=VDD}
C {devices/lab_pin.sym} 3680 400 0 0 {name=l264 lab=VDD}
C {devices/lab_pin.sym} 3720 430 0 1 {name=l265 lab=C3V2}
C {devices/lab_pin.sym} 3720 400 0 1 {name=l266 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 400 0 0 {name=MC3A L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 370 0 1 {name=l267 lab=C3A}
C {devices/lab_pin.sym} 3980 400 0 0 {name=l268 lab=S3B}
C {devices/lab_pin.sym} 4020 430 0 1 {name=l269 lab=C3W}
C {devices/lab_pin.sym} 4020 400 0 1 {name=l270 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 600 0 0 {name=MC3X L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l271 lab=C3X}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l272 lab=S3}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l273 lab=C3W}
C {devices/lab_pin.sym} 4020 600 0 1 {name=l274 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 800 0 0 {name=MC3AP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 770 0 1 {name=l275 lab=INTP}
C {devices/lab_pin.sym} 3980 800 0 0 {name=l276 lab=D3}
C {devices/lab_pin.sym} 4020 830 0 1 {name=l277 lab=C3A}
C {devices/lab_pin.sym} 4020 800 0 1 {name=l278 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 1000 0 0 {name=MC3AN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 970 0 1 {name=l279 lab=INTN}
C {devices/lab_pin.sym} 3980 1000 0 0 {name=l280 lab=D3B}
C {devices/lab_pin.sym} 4020 1030 0 1 {name=l281 lab=C3A}
C {devices/lab_pin.sym} 4020 1000 0 1 {name=l282 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 1200 0 0 {name=MC3XP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 1170 0 1 {name=l283 lab=INTN}
C {devices/lab_pin.sym} 3980 1200 0 0 {name=l284 lab=D3}
C {devices/lab_pin.sym} 4020 1230 0 1 {name=l285 lab=C3X}
C {devices/lab_pin.sym} 4020 1200 0 1 {name=l286 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 1400 0 0 {name=MC3XN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4020 1370 0 1 {name=l287 lab=INTP}
C {devices/lab_pin.sym} 3980 1400 0 0 {name=l288 lab=D3B}
C {devices/lab_pin.sym} 4020 1430 0 1 {name=l289 lab=C3X}
C {devices/lab_pin.sym} 4020 1400 0 1 {name=l290 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4300 400 0 0 {name=MC3SP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4320 370 0 1 {name=l291 lab=VDD}
C {devices/lab_pin.sym} 4280 400 0 0 {name=l292 lab=S3}
C {devices/lab_pin.sym} 4320 430 0 1 {name=l293 lab=S3B}
C {devices/lab_pin.sym} 4320 400 0 1 {name=l294 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4300 600 0 0 {name=MC3SN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4320 570 0 1 {name=l295 lab=S3B}
C {devices/lab_pin.sym} 4280 600 0 0 {name=l296 lab=S3}
C {devices/lab_pin.sym} 4320 630 0 1 {name=l297 lab=VSS}
C {devices/lab_pin.sym} 4320 600 0 1 {name=l298 lab=VSS}
C {devices/capa.sym} 4550 0 0 0 {name=CwC30 m=1 value=2f}
C {devices/lab_pin.sym} 4550 -30 0 1 {name=l299 lab=IC3}
C {devices/lab_pin.sym} 4550 30 0 1 {name=l300 lab=VSS}
T {wire estimate} 4580 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 4550 200 0 0 {name=CwC31 m=1 value=2f}
C {devices/lab_pin.sym} 4550 170 0 1 {name=l301 lab=C3W}
C {devices/lab_pin.sym} 4550 230 0 1 {name=l302 lab=VSS}
T {wire estimate} 4580 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 4550 400 0 0 {name=CwC32 m=1 value=2f}
C {devices/lab_pin.sym} 4550 370 0 1 {name=l303 lab=C3A}
C {devices/lab_pin.sym} 4550 430 0 1 {name=l304 lab=VSS}
T {wire estimate} 4580 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 4550 600 0 0 {name=CwC33 m=1 value=2f}
C {devices/lab_pin.sym} 4550 570 0 1 {name=l305 lab=C3X}
C {devices/lab_pin.sym} 4550 630 0 1 {name=l306 lab=VSS}
T {wire estimate} 4580 590 0 0 0.2 0.2 {}
