v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=GAIN_0}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=GAIN_1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=GAIN_2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=GAIN_3}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=GAIN_4}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=CAL}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=IB}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=VSS}
T {calibration switches} -20 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M_cal_inv_p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l15 lab=CAL}
C {devices/lab_pin.sym} 20 30 0 1 {name=l16 lab=cal_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l17 lab=VDD}
T {CAL inverter} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=M_cal_inv_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 150 0 1 {name=l18 lab=cal_b}
C {devices/lab_pin.sym} -20 180 0 0 {name=l19 lab=CAL}
C {devices/lab_pin.sym} 20 210 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l21 lab=VSS}
T {CAL inverter} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M_pass_pn L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 330 0 1 {name=l22 lab=INP}
C {devices/lab_pin.sym} -20 360 0 0 {name=l23 lab=cal_b}
C {devices/lab_pin.sym} 20 390 0 1 {name=l24 lab=gate_p}
C {devices/lab_pin.sym} 20 360 0 1 {name=l25 lab=VSS}
T {pass gate, weak at 1.2 V: the PMOS carries it} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=M_pass_pp L=0.15 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 510 0 1 {name=l26 lab=INP}
C {devices/lab_pin.sym} -20 540 0 0 {name=l27 lab=CAL}
C {devices/lab_pin.sym} 20 570 0 1 {name=l28 lab=gate_p}
C {devices/lab_pin.sym} 20 540 0 1 {name=l29 lab=VDD}
T {about 200 ohm: pole near 7 GHz with the 100 fF behind it} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M_pass_nn L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 690 0 1 {name=l30 lab=INN}
C {devices/lab_pin.sym} -20 720 0 0 {name=l31 lab=cal_b}
C {devices/lab_pin.sym} 20 750 0 1 {name=l32 lab=gate_n}
C {devices/lab_pin.sym} 20 720 0 1 {name=l33 lab=VSS}
T {pass gate, weak at 1.2 V: the PMOS carries it} 60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M_pass_np L=0.15 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 1 {name=l34 lab=INN}
C {devices/lab_pin.sym} -20 900 0 0 {name=l35 lab=CAL}
C {devices/lab_pin.sym} 20 930 0 1 {name=l36 lab=gate_n}
C {devices/lab_pin.sym} 20 900 0 1 {name=l37 lab=VDD}
T {about 200 ohm: pole near 7 GHz with the 100 fF behind it} 60 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=M_short_n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l38 lab=gate_p}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l39 lab=CAL}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l40 lab=gate_n}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l41 lab=VSS}
T {CAL shorts the gates} 60 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1260 0 0 {name=M_short_p L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l42 lab=gate_p}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l43 lab=cal_b}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l44 lab=gate_n}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l45 lab=VDD}
T {CAL shorts the gates} 60 1250 0 0 0.2 0.2 {}
T {input common mode for CAL} 600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M_hold_n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l46 lab=gate_n}
C {devices/lab_pin.sym} 600 0 0 0 {name=l47 lab=CAL}
C {devices/lab_pin.sym} 640 30 0 1 {name=l48 lab=input_cm}
C {devices/lab_pin.sym} 640 0 0 1 {name=l49 lab=VSS}
T {CAL holds the shorted gates at the CTLE's common mode} 680 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 180 0 0 {name=M_hold_p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 150 0 1 {name=l50 lab=gate_n}
C {devices/lab_pin.sym} 600 180 0 0 {name=l51 lab=cal_b}
C {devices/lab_pin.sym} 640 210 0 1 {name=l52 lab=input_cm}
C {devices/lab_pin.sym} 640 180 0 1 {name=l53 lab=VDD}
T {as M_hold_n} 680 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 360 0 0 {name=R_sense_in_p W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 330 0 1 {name=l54 lab=INP}
C {devices/lab_pin.sym} 620 390 0 1 {name=l55 lab=input_cm}
C {devices/lab_pin.sym} 600 360 0 0 {name=l56 lab=VSS}
T {10 kohm: 20 kohm across the CTLE's 880 ohm} 660 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 540 0 0 {name=R_sense_in_n W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 510 0 1 {name=l57 lab=INN}
C {devices/lab_pin.sym} 620 570 0 1 {name=l58 lab=input_cm}
C {devices/lab_pin.sym} 600 540 0 0 {name=l59 lab=VSS}
T {matches R_sense_in_p} 660 530 0 0 0.2 0.2 {}
T {bias, tails and pair} 1220 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=M_bias L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l60 lab=IB}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l61 lab=IB}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l63 lab=VSS}
T {50 uA diode, unit of the tails} 1300 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 180 0 0 {name=M_tail_p L=0.5 W=2 nf=1 mult=25 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 150 0 1 {name=l64 lab=source_p}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l65 lab=IB}
C {devices/lab_pin.sym} 1260 210 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1260 180 0 1 {name=l67 lab=VSS}
T {25 units: 1.25 mA a side} 1300 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 360 0 0 {name=M_tail_n L=0.5 W=2 nf=1 mult=25 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l68 lab=source_n}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l69 lab=IB}
C {devices/lab_pin.sym} 1260 390 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1260 360 0 1 {name=l71 lab=VSS}
T {25 units: 1.25 mA a side} 1300 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 540 0 0 {name=M_in_p L=0.15 W=48 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 510 0 1 {name=l72 lab=OUTN}
C {devices/lab_pin.sym} 1220 540 0 0 {name=l73 lab=gate_p}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l74 lab=source_p}
C {devices/lab_pin.sym} 1260 540 0 1 {name=l75 lab=VSS}
T {gm about 13 mA/V: +9 dB needs gm RL near 7} 1300 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 720 0 0 {name=M_in_n L=0.15 W=48 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 690 0 1 {name=l76 lab=OUTP}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l77 lab=gate_n}
C {devices/lab_pin.sym} 1260 750 0 1 {name=l78 lab=source_n}
C {devices/lab_pin.sym} 1260 720 0 1 {name=l79 lab=VSS}
T {matches M_in_p} 1300 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 900 0 0 {name=Cw_source_p m=1 value=5f}
C {devices/lab_pin.sym} 1240 870 0 1 {name=l80 lab=source_p}
C {devices/lab_pin.sym} 1240 930 0 1 {name=l81 lab=VSS}
T {wire estimate} 1280 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 1080 0 0 {name=Cw_source_n m=1 value=5f}
C {devices/lab_pin.sym} 1240 1050 0 1 {name=l82 lab=source_n}
C {devices/lab_pin.sym} 1240 1110 0 1 {name=l83 lab=VSS}
T {wire estimate} 1280 1070 0 0 0.2 0.2 {}
T {gain: degeneration conductance, linear in the code} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1860 0 0 0 {name=R_degen W=0.69 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 -30 0 1 {name=l84 lab=source_p}
C {devices/lab_pin.sym} 1860 30 0 1 {name=l85 lab=source_n}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l86 lab=VSS}
T {1.75 kohm alone at code 0: -5 dB at tt, -2 dB at ss} 1900 -10 0 0 0.2 0.2 {}
T {gain bit 0: 1 unit segment} 2460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2480 0 0 0 {name=R_gain_0a W=0.69 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2480 -30 0 1 {name=l87 lab=source_p}
C {devices/lab_pin.sym} 2480 30 0 1 {name=l88 lab=segment_0a}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l89 lab=VSS}
T {half of a 3.5 kohm unit} 2520 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 180 0 0 {name=M_gain_0 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2500 150 0 1 {name=l90 lab=segment_0a}
C {devices/lab_pin.sym} 2460 180 0 0 {name=l91 lab=GAIN_0}
C {devices/lab_pin.sym} 2500 210 0 1 {name=l92 lab=segment_0b}
C {devices/lab_pin.sym} 2500 180 0 1 {name=l93 lab=VSS}
T {about 150 ohm, 4 % of its unit, so steps stay binary} 2540 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2480 360 0 0 {name=R_gain_0b W=0.69 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2480 330 0 1 {name=l94 lab=segment_0b}
C {devices/lab_pin.sym} 2480 390 0 1 {name=l95 lab=source_n}
C {devices/lab_pin.sym} 2460 360 0 0 {name=l96 lab=VSS}
T {other half, keeps the switch at the sources' level} 2520 350 0 0 0.2 0.2 {}
T {gain bit 1: 2 unit segments} 3080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3100 0 0 0 {name=R_gain_1a W=0.69 L=2.6 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 3100 -30 0 1 {name=l97 lab=source_p}
C {devices/lab_pin.sym} 3100 30 0 1 {name=l98 lab=segment_1a}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l99 lab=VSS}
T {half of a 3.5 kohm unit} 3140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 180 0 0 {name=M_gain_1 L=0.15 W=5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 150 0 1 {name=l100 lab=segment_1a}
C {devices/lab_pin.sym} 3080 180 0 0 {name=l101 lab=GAIN_1}
C {devices/lab_pin.sym} 3120 210 0 1 {name=l102 lab=segment_1b}
C {devices/lab_pin.sym} 3120 180 0 1 {name=l103 lab=VSS}
T {about 150 ohm, 4 % of its unit, so steps stay binary} 3160 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3100 360 0 0 {name=R_gain_1b W=0.69 L=2.6 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 3100 330 0 1 {name=l104 lab=segment_1b}
C {devices/lab_pin.sym} 3100 390 0 1 {name=l105 lab=source_n}
C {devices/lab_pin.sym} 3080 360 0 0 {name=l106 lab=VSS}
T {other half, keeps the switch at the sources' level} 3140 350 0 0 0.2 0.2 {}
T {gain bit 2: 4 unit segments} 3700 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3720 0 0 0 {name=R_gain_2a W=0.69 L=2.6 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l107 lab=source_p}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l108 lab=segment_2a}
C {devices/lab_pin.sym} 3700 0 0 0 {name=l109 lab=VSS}
T {half of a 3.5 kohm unit} 3760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3720 180 0 0 {name=M_gain_2 L=0.15 W=5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3740 150 0 1 {name=l110 lab=segment_2a}
C {devices/lab_pin.sym} 3700 180 0 0 {name=l111 lab=GAIN_2}
C {devices/lab_pin.sym} 3740 210 0 1 {name=l112 lab=segment_2b}
C {devices/lab_pin.sym} 3740 180 0 1 {name=l113 lab=VSS}
T {about 150 ohm, 4 % of its unit, so steps stay binary} 3780 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3720 360 0 0 {name=R_gain_2b W=0.69 L=2.6 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 3720 330 0 1 {name=l114 lab=segment_2b}
C {devices/lab_pin.sym} 3720 390 0 1 {name=l115 lab=source_n}
C {devices/lab_pin.sym} 3700 360 0 0 {name=l116 lab=VSS}
T {other half, keeps the switch at the sources' level} 3760 350 0 0 0.2 0.2 {}
T {gain bit 3: 8 unit segments} 4320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4340 0 0 0 {name=R_gain_3a W=0.69 L=2.6 model=res_high_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 4340 -30 0 1 {name=l117 lab=source_p}
C {devices/lab_pin.sym} 4340 30 0 1 {name=l118 lab=segment_3a}
C {devices/lab_pin.sym} 4320 0 0 0 {name=l119 lab=VSS}
T {half of a 3.5 kohm unit} 4380 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4340 180 0 0 {name=M_gain_3 L=0.15 W=5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4360 150 0 1 {name=l120 lab=segment_3a}
C {devices/lab_pin.sym} 4320 180 0 0 {name=l121 lab=GAIN_3}
C {devices/lab_pin.sym} 4360 210 0 1 {name=l122 lab=segment_3b}
C {devices/lab_pin.sym} 4360 180 0 1 {name=l123 lab=VSS}
T {about 150 ohm, 4 % of its unit, so steps stay binary} 4400 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4340 360 0 0 {name=R_gain_3b W=0.69 L=2.6 model=res_high_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 4340 330 0 1 {name=l124 lab=segment_3b}
C {devices/lab_pin.sym} 4340 390 0 1 {name=l125 lab=source_n}
C {devices/lab_pin.sym} 4320 360 0 0 {name=l126 lab=VSS}
T {other half, keeps the switch at the sources' level} 4380 350 0 0 0.2 0.2 {}
T {gain bit 4: 16 unit segments} 4940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4960 0 0 0 {name=R_gain_4a W=0.69 L=2.6 model=res_high_po spiceprefix=X mult=16}
C {devices/lab_pin.sym} 4960 -30 0 1 {name=l127 lab=source_p}
C {devices/lab_pin.sym} 4960 30 0 1 {name=l128 lab=segment_4a}
C {devices/lab_pin.sym} 4940 0 0 0 {name=l129 lab=VSS}
T {half of a 3.5 kohm unit} 5000 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4960 180 0 0 {name=M_gain_4 L=0.15 W=5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4980 150 0 1 {name=l130 lab=segment_4a}
C {devices/lab_pin.sym} 4940 180 0 0 {name=l131 lab=GAIN_4}
C {devices/lab_pin.sym} 4980 210 0 1 {name=l132 lab=segment_4b}
C {devices/lab_pin.sym} 4980 180 0 1 {name=l133 lab=VSS}
T {about 150 ohm, 4 % of its unit, so steps stay binary} 5020 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4960 360 0 0 {name=R_gain_4b W=0.69 L=2.6 model=res_high_po spiceprefix=X mult=16}
C {devices/lab_pin.sym} 4960 330 0 1 {name=l134 lab=segment_4b}
C {devices/lab_pin.sym} 4960 390 0 1 {name=l135 lab=source_n}
C {devices/lab_pin.sym} 4940 360 0 0 {name=l136 lab=VSS}
T {other half, keeps the switch at the sources' level} 5000 350 0 0 0.2 0.2 {}
T {loads and common-mode injection} 5560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5580 0 0 0 {name=R_load_p W=2.85 L=3.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5580 -30 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 5580 30 0 1 {name=l138 lab=OUTP}
C {devices/lab_pin.sym} 5560 0 0 0 {name=l139 lab=VSS}
T {580 ohm: drops VDD/3 at ff with no injection, bandwidth about 1.5 GHz at ss with 80 fF of summers and wire} 5620 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5580 180 0 0 {name=M_inject_p L=0.35 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5600 150 0 1 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 5560 180 0 0 {name=l141 lab=cm_control}
C {devices/lab_pin.sym} 5600 210 0 1 {name=l142 lab=OUTP}
C {devices/lab_pin.sym} 5600 180 0 1 {name=l143 lab=VDD}
T {0 to 0.35 mA so that the load drops VDD/3} 5640 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 5580 360 0 0 {name=Cw_out_p m=1 value=5f}
C {devices/lab_pin.sym} 5580 330 0 1 {name=l144 lab=OUTP}
C {devices/lab_pin.sym} 5580 390 0 1 {name=l145 lab=VSS}
T {wire estimate inside the cell} 5620 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5580 540 0 0 {name=R_load_n W=2.85 L=3.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5580 510 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 5580 570 0 1 {name=l147 lab=OUTN}
C {devices/lab_pin.sym} 5560 540 0 0 {name=l148 lab=VSS}
T {580 ohm: drops VDD/3 at ff with no injection, bandwidth about 1.5 GHz at ss with 80 fF of summers and wire} 5620 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5580 720 0 0 {name=M_inject_n L=0.35 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5600 690 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 5560 720 0 0 {name=l150 lab=cm_control}
C {devices/lab_pin.sym} 5600 750 0 1 {name=l151 lab=OUTN}
C {devices/lab_pin.sym} 5600 720 0 1 {name=l152 lab=VDD}
T {0 to 0.35 mA so that the load drops VDD/3} 5640 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 5580 900 0 0 {name=Cw_out_n m=1 value=5f}
C {devices/lab_pin.sym} 5580 870 0 1 {name=l153 lab=OUTN}
C {devices/lab_pin.sym} 5580 930 0 1 {name=l154 lab=VSS}
T {wire estimate inside the cell} 5620 890 0 0 0.2 0.2 {}
T {common-mode loop: outputs held at 2/3 VDD} 6180 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6200 0 0 0 {name=R_sense_out_pa W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6200 -30 0 1 {name=l155 lab=OUTP}
C {devices/lab_pin.sym} 6200 30 0 1 {name=l156 lab=sense_p}
C {devices/lab_pin.sym} 6180 0 0 0 {name=l157 lab=VSS}
T {10 kohm} 6240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6200 180 0 0 {name=R_sense_out_pb W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6200 150 0 1 {name=l158 lab=sense_p}
C {devices/lab_pin.sym} 6200 210 0 1 {name=l159 lab=output_cm}
C {devices/lab_pin.sym} 6180 180 0 0 {name=l160 lab=VSS}
T {20 kohm a side, 3 % of the load} 6240 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6200 360 0 0 {name=R_sense_out_na W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6200 330 0 1 {name=l161 lab=OUTN}
C {devices/lab_pin.sym} 6200 390 0 1 {name=l162 lab=sense_n}
C {devices/lab_pin.sym} 6180 360 0 0 {name=l163 lab=VSS}
T {10 kohm} 6240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6200 540 0 0 {name=R_sense_out_nb W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6200 510 0 1 {name=l164 lab=sense_n}
C {devices/lab_pin.sym} 6200 570 0 1 {name=l165 lab=output_cm}
C {devices/lab_pin.sym} 6180 540 0 0 {name=l166 lab=VSS}
T {20 kohm a side, 3 % of the load} 6240 530 0 0 0.2 0.2 {}
T {reference: 20 k over 40 k from VDD} 6800 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6820 0 0 0 {name=R_reference_0 W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6820 -30 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 6820 30 0 1 {name=l168 lab=reference_top}
C {devices/lab_pin.sym} 6800 0 0 0 {name=l169 lab=VSS}
T {10 kohm units: the ratio holds over corners} 6860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6820 180 0 0 {name=R_reference_1 W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6820 150 0 1 {name=l170 lab=reference_top}
C {devices/lab_pin.sym} 6820 210 0 1 {name=l171 lab=reference}
C {devices/lab_pin.sym} 6800 180 0 0 {name=l172 lab=VSS}
T {10 kohm units: the ratio holds over corners} 6860 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6820 360 0 0 {name=R_reference_2 W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6820 330 0 1 {name=l173 lab=reference}
C {devices/lab_pin.sym} 6820 390 0 1 {name=l174 lab=reference_1}
C {devices/lab_pin.sym} 6800 360 0 0 {name=l175 lab=VSS}
T {10 kohm units: the ratio holds over corners} 6860 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6820 540 0 0 {name=R_reference_3 W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6820 510 0 1 {name=l176 lab=reference_1}
C {devices/lab_pin.sym} 6820 570 0 1 {name=l177 lab=reference_2}
C {devices/lab_pin.sym} 6800 540 0 0 {name=l178 lab=VSS}
T {10 kohm units: the ratio holds over corners} 6860 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6820 720 0 0 {name=R_reference_4 W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6820 690 0 1 {name=l179 lab=reference_2}
C {devices/lab_pin.sym} 6820 750 0 1 {name=l180 lab=reference_3}
C {devices/lab_pin.sym} 6800 720 0 0 {name=l181 lab=VSS}
T {10 kohm units: the ratio holds over corners} 6860 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6820 900 0 0 {name=R_reference_5 W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6820 870 0 1 {name=l182 lab=reference_3}
C {devices/lab_pin.sym} 6820 930 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 6800 900 0 0 {name=l184 lab=VSS}
T {10 kohm units: the ratio holds over corners} 6860 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6820 1080 0 0 {name=C_reference model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 6820 1050 0 1 {name=l185 lab=reference}
C {devices/lab_pin.sym} 6820 1110 0 1 {name=l186 lab=VSS}
T {0.2 pF: filters supply noise from the reference} 6860 1070 0 0 0.2 0.2 {}
T {error amplifier} 7420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7440 0 0 0 {name=M_amp_tail L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7460 -30 0 1 {name=l187 lab=amp_tail}
C {devices/lab_pin.sym} 7420 0 0 0 {name=l188 lab=IB}
C {devices/lab_pin.sym} 7460 30 0 1 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 7460 0 0 1 {name=l190 lab=VSS}
T {50 uA} 7500 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7440 180 0 0 {name=M_amp_sense L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7460 150 0 1 {name=l191 lab=amp_mirror}
C {devices/lab_pin.sym} 7420 180 0 0 {name=l192 lab=output_cm}
C {devices/lab_pin.sym} 7460 210 0 1 {name=l193 lab=amp_tail}
C {devices/lab_pin.sym} 7460 180 0 1 {name=l194 lab=VSS}
T {output common mode on the diode side} 7500 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7440 360 0 0 {name=M_amp_ref L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7460 330 0 1 {name=l195 lab=cm_control}
C {devices/lab_pin.sym} 7420 360 0 0 {name=l196 lab=reference}
C {devices/lab_pin.sym} 7460 390 0 1 {name=l197 lab=amp_tail}
C {devices/lab_pin.sym} 7460 360 0 1 {name=l198 lab=VSS}
T {reference side} 7500 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7440 540 0 0 {name=M_amp_diode L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7460 510 0 1 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 7420 540 0 0 {name=l200 lab=amp_mirror}
C {devices/lab_pin.sym} 7460 570 0 1 {name=l201 lab=amp_mirror}
C {devices/lab_pin.sym} 7460 540 0 1 {name=l202 lab=VDD}
T {mirror} 7500 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7440 720 0 0 {name=M_amp_out L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 7460 690 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 7420 720 0 0 {name=l204 lab=amp_mirror}
C {devices/lab_pin.sym} 7460 750 0 1 {name=l205 lab=cm_control}
C {devices/lab_pin.sym} 7460 720 0 1 {name=l206 lab=VDD}
T {mirror} 7500 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7440 900 0 0 {name=C_loop model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 7440 870 0 1 {name=l207 lab=cm_control}
C {devices/lab_pin.sym} 7440 930 0 1 {name=l208 lab=VDD}
T {0.46 pF: dominant pole of the common-mode loop} 7480 890 0 0 0.2 0.2 {}
