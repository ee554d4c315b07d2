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
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=CTLE_0}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=CTLE_1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=CTLE_2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=IB}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
T {bias and tails} -20 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_bias L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l14 lab=VSS}
T {50 uA diode, unit of the tails} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=M_tail_p L=0.5 W=2 nf=1 mult=24 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 150 0 1 {name=l15 lab=source_p}
C {devices/lab_pin.sym} -20 180 0 0 {name=l16 lab=IB}
C {devices/lab_pin.sym} 20 210 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 20 180 0 1 {name=l18 lab=VSS}
T {24 units: about 1.15 mA a side, Vdsat about 0.2 V under 0.4 V of headroom} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M_tail_n L=0.5 W=2 nf=1 mult=24 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=source_n}
C {devices/lab_pin.sym} -20 360 0 0 {name=l20 lab=IB}
C {devices/lab_pin.sym} 20 390 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 20 360 0 1 {name=l22 lab=VSS}
T {24 units: about 1.15 mA a side, Vdsat about 0.2 V under 0.4 V of headroom} 60 350 0 0 0.2 0.2 {}
T {input pair and loads} 600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 0 0 0 {name=M_in_p L=0.15 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l23 lab=OUTN}
C {devices/lab_pin.sym} 600 0 0 0 {name=l24 lab=INP}
C {devices/lab_pin.sym} 640 30 0 1 {name=l25 lab=source_p}
C {devices/lab_pin.sym} 640 0 0 1 {name=l26 lab=VSS}
T {gm about 10 mA/V, 60 fF at the pad with its Miller part} 680 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 180 0 0 {name=M_in_n L=0.15 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 150 0 1 {name=l27 lab=OUTP}
C {devices/lab_pin.sym} 600 180 0 0 {name=l28 lab=INN}
C {devices/lab_pin.sym} 640 210 0 1 {name=l29 lab=source_n}
C {devices/lab_pin.sym} 640 180 0 1 {name=l30 lab=VSS}
T {matches M_in_p} 680 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 360 0 0 {name=R_load_p W=2.85 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 330 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 620 390 0 1 {name=l32 lab=OUTP}
C {devices/lab_pin.sym} 600 360 0 0 {name=l33 lab=VSS}
T {440 ohm: output common mode 1.30 V at tt, 1.14 V at ss} 660 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 540 0 0 {name=R_load_n W=2.85 L=2.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 510 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 620 570 0 1 {name=l35 lab=OUTN}
C {devices/lab_pin.sym} 600 540 0 0 {name=l36 lab=VSS}
T {matches R_load_p} 660 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 720 0 0 {name=Cw_out_p m=1 value=10f}
C {devices/lab_pin.sym} 620 690 0 1 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 620 750 0 1 {name=l38 lab=VSS}
T {wire estimate: route to the GCA} 660 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 900 0 0 {name=Cw_out_n m=1 value=10f}
C {devices/lab_pin.sym} 620 870 0 1 {name=l39 lab=OUTN}
C {devices/lab_pin.sym} 620 930 0 1 {name=l40 lab=VSS}
T {wire estimate: route to the GCA} 660 890 0 0 0.2 0.2 {}
T {degeneration: RS fixed, CS switched} 1220 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 0 0 0 {name=R_degen W=2.85 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l41 lab=source_p}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l42 lab=source_n}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l43 lab=VSS}
T {770 ohm: high-frequency boost up to 1 + gm RS/2, about 4.5} 1280 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 180 0 0 {name=C_base_p model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 150 0 1 {name=l44 lab=source_p}
C {devices/lab_pin.sym} 1240 210 0 1 {name=l45 lab=VSS}
T {0.3 pF a side always on: zero near 1.4 GHz at code 0} 1280 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 360 0 0 {name=C_base_n model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 330 0 1 {name=l46 lab=source_n}
C {devices/lab_pin.sym} 1240 390 0 1 {name=l47 lab=VSS}
T {matches C_base_p} 1280 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 540 0 0 {name=Cw_source_p m=1 value=5f}
C {devices/lab_pin.sym} 1240 510 0 1 {name=l48 lab=source_p}
C {devices/lab_pin.sym} 1240 570 0 1 {name=l49 lab=VSS}
T {wire estimate} 1280 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 720 0 0 {name=Cw_source_n m=1 value=5f}
C {devices/lab_pin.sym} 1240 690 0 1 {name=l50 lab=source_n}
C {devices/lab_pin.sym} 1240 750 0 1 {name=l51 lab=VSS}
T {wire estimate} 1280 710 0 0 0.2 0.2 {}
T {boost bit 0} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 0 0 0 {name=C_boost_0p model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -30 0 1 {name=l52 lab=source_p}
C {devices/lab_pin.sym} 1860 30 0 1 {name=l53 lab=boost_0p}
T {1 x 0.3 pF: zero moves down with the code} 1900 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 180 0 0 {name=M_boost_0p L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 150 0 1 {name=l54 lab=boost_0p}
C {devices/lab_pin.sym} 1840 180 0 0 {name=l55 lab=CTLE_0}
C {devices/lab_pin.sym} 1880 210 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1880 180 0 1 {name=l57 lab=VSS}
T {1 x 5 um: about 20 ohm, 6 ps against its 0.3 pF unit} 1920 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 360 0 0 {name=C_boost_0n model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 330 0 1 {name=l58 lab=source_n}
C {devices/lab_pin.sym} 1860 390 0 1 {name=l59 lab=boost_0n}
T {1 x 0.3 pF: zero moves down with the code} 1900 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 540 0 0 {name=M_boost_0n L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 510 0 1 {name=l60 lab=boost_0n}
C {devices/lab_pin.sym} 1840 540 0 0 {name=l61 lab=CTLE_0}
C {devices/lab_pin.sym} 1880 570 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1880 540 0 1 {name=l63 lab=VSS}
T {1 x 5 um: about 20 ohm, 6 ps against its 0.3 pF unit} 1920 530 0 0 0.2 0.2 {}
T {boost bit 1} 2460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 0 0 0 {name=C_boost_1p model=cap_mim_m3_1 W=12 L=12 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -30 0 1 {name=l64 lab=source_p}
C {devices/lab_pin.sym} 2480 30 0 1 {name=l65 lab=boost_1p}
T {2 x 0.3 pF: zero moves down with the code} 2520 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 180 0 0 {name=M_boost_1p L=0.15 W=5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2500 150 0 1 {name=l66 lab=boost_1p}
C {devices/lab_pin.sym} 2460 180 0 0 {name=l67 lab=CTLE_1}
C {devices/lab_pin.sym} 2500 210 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 2500 180 0 1 {name=l69 lab=VSS}
T {2 x 5 um: about 20 ohm, 6 ps against its 0.3 pF unit} 2540 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 360 0 0 {name=C_boost_1n model=cap_mim_m3_1 W=12 L=12 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2480 330 0 1 {name=l70 lab=source_n}
C {devices/lab_pin.sym} 2480 390 0 1 {name=l71 lab=boost_1n}
T {2 x 0.3 pF: zero moves down with the code} 2520 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 540 0 0 {name=M_boost_1n L=0.15 W=5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2500 510 0 1 {name=l72 lab=boost_1n}
C {devices/lab_pin.sym} 2460 540 0 0 {name=l73 lab=CTLE_1}
C {devices/lab_pin.sym} 2500 570 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 2500 540 0 1 {name=l75 lab=VSS}
T {2 x 5 um: about 20 ohm, 6 ps against its 0.3 pF unit} 2540 530 0 0 0.2 0.2 {}
T {boost bit 2} 3080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 0 0 0 {name=C_boost_2p model=cap_mim_m3_1 W=12 L=12 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3100 -30 0 1 {name=l76 lab=source_p}
C {devices/lab_pin.sym} 3100 30 0 1 {name=l77 lab=boost_2p}
T {4 x 0.3 pF: zero moves down with the code} 3140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 180 0 0 {name=M_boost_2p L=0.15 W=5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 150 0 1 {name=l78 lab=boost_2p}
C {devices/lab_pin.sym} 3080 180 0 0 {name=l79 lab=CTLE_2}
C {devices/lab_pin.sym} 3120 210 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 3120 180 0 1 {name=l81 lab=VSS}
T {4 x 5 um: about 20 ohm, 6 ps against its 0.3 pF unit} 3160 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 360 0 0 {name=C_boost_2n model=cap_mim_m3_1 W=12 L=12 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3100 330 0 1 {name=l82 lab=source_n}
C {devices/lab_pin.sym} 3100 390 0 1 {name=l83 lab=boost_2n}
T {4 x 0.3 pF: zero moves down with the code} 3140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 540 0 0 {name=M_boost_2n L=0.15 W=5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 510 0 1 {name=l84 lab=boost_2n}
C {devices/lab_pin.sym} 3080 540 0 0 {name=l85 lab=CTLE_2}
C {devices/lab_pin.sym} 3120 570 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 3120 540 0 1 {name=l87 lab=VSS}
T {4 x 5 um: about 20 ohm, 6 ps against its 0.3 pF unit} 3160 530 0 0 0.2 0.2 {}
