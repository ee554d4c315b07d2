v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTLE: source-degenerated lvt pair; RS fixed, CS switched by CTLE_0..2 (code 7 peaks most)} -360 -660 0 0 0.3 0.3 {}
T {R_load: 2.85/1.4 um, 320 ohm: output common mode 1.46 V at tt, 1.32 V at ss, so the GCA's tails have headroom} -60 -480 0 0 0.2 0.2 {}
T {lvt 40/0.15 um: gm about 10 mA/V, 60 fF at the pad with its Miller part} 130 -240 0 0 0.2 0.2 {}
T {24 units of the 50 uA diode: about 1.15 mA a side} 130 20 0 0 0.2 0.2 {}
T {50 uA diode, unit of the tails} -320 60 0 0 0.2 0.2 {}
T {R_degen 2.85/5.5 um, 770 ohm: boost up to 1 + gm RS/2} 460 -260 0 0 0.2 0.2 {}
T {0.3 pF base a side, zero near 1.4 GHz at code 0; boost bits 1, 2, 4 x 0.3 pF move the zero down} 160 -20 0 0 0.2 0.2 {}
T {switches 5 um a unit: about 20 ohm, 6 ps against 0.3 pF} 160 90 0 0 0.2 0.2 {}
T {wire estimate: route to the GCA} -200 -280 0 0 0.2 0.2 {}
T {wire estimate} 520 -80 0 0 0.2 0.2 {}
N -20 -560 600 -560 {}
N 600 -560 1220 -560 {}
N 600 -560 600 -600 {}
N -160 140 600 140 {}
N 600 140 1220 140 {}
N 600 140 600 180 {}
N 100 -490 100 -560 {}
N 100 -430 100 -380 {}
N 100 -380 100 -310 {}
N 0 -380 0 -350 {}
N 100 -380 0 -380 {}
N 0 -380 -200 -380 {}
N 60 -280 -200 -280 {}
N 100 -250 100 -180 {}
N 100 -180 200 -180 {}
N 200 -180 280 -180 {}
N 280 -180 360 -180 {}
N 360 -180 440 -180 {}
N 440 -180 520 -180 {}
N 520 -180 570 -180 {}
N 100 -30 100 -180 {}
N 100 30 100 140 {}
N 200 -180 200 -130 {}
N 200 -70 200 140 {}
N 280 -180 280 -130 {}
N 280 -70 280 10 {}
N 280 70 280 140 {}
N 360 -180 360 -130 {}
N 360 -70 360 10 {}
N 360 70 360 140 {}
N 440 -180 440 -130 {}
N 440 -70 440 10 {}
N 440 70 440 140 {}
N 520 -180 520 -150 {}
N 520 -90 520 140 {}
N 1100 -490 1100 -560 {}
N 1100 -430 1100 -380 {}
N 1100 -380 1100 -310 {}
N 1200 -380 1200 -350 {}
N 1100 -380 1200 -380 {}
N 1200 -380 1400 -380 {}
N 1140 -280 1400 -280 {}
N 1100 -250 1100 -180 {}
N 1100 -180 1000 -180 {}
N 1000 -180 920 -180 {}
N 920 -180 840 -180 {}
N 840 -180 760 -180 {}
N 760 -180 680 -180 {}
N 680 -180 630 -180 {}
N 1100 -30 1100 -180 {}
N 1100 30 1100 140 {}
N 1000 -180 1000 -130 {}
N 1000 -70 1000 140 {}
N 920 -180 920 -130 {}
N 920 -70 920 10 {}
N 920 70 920 140 {}
N 840 -180 840 -130 {}
N 840 -70 840 10 {}
N 840 70 840 140 {}
N 760 -180 760 -130 {}
N 760 -70 760 10 {}
N 760 70 760 140 {}
N 680 -180 680 -150 {}
N 680 -90 680 140 {}
N -80 0 60 0 {}
N -40 0 -40 -60 {}
N -40 -60 -120 -60 {}
N -120 -30 -120 -60 {}
N -120 -60 -340 -60 {}
N -120 30 -120 140 {}
N -340 -200 -280 -200 {}
N -340 -160 -280 -160 {}
N -340 -120 -280 -120 {}
C {devices/ipin.sym} -100 -280 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 1300 -280 0 1 {name=p2 lab=INN}
C {devices/opin.sym} 1300 -380 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -100 -380 0 1 {name=p4 lab=OUTN}
C {devices/ipin.sym} -340 -200 0 0 {name=p5 lab=CTLE_0}
C {devices/ipin.sym} -340 -160 0 0 {name=p6 lab=CTLE_1}
C {devices/ipin.sym} -340 -120 0 0 {name=p7 lab=CTLE_2}
C {devices/ipin.sym} -340 -60 0 0 {name=p8 lab=IB}
C {devices/iopin.sym} 600 -600 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} 600 180 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 -460 0 0 {name=R_load_n W=2.85 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 80 -280 0 0 {name=M_in_p L=0.15 W=40 body=VSS nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} 0 -320 0 0 {name=Cw_out_n m=1 value=10f}
C {sky130_fd_pr/nfet3_01v8.sym} 80 0 0 0 {name=M_tail_p L=0.5 W=2 body=VSS nf=1 mult=24 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=C_base_p W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -100 0 0 {name=C_boost_0p W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 260 40 0 0 {name=M_boost_0p L=0.15 W=5 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -100 0 0 {name=C_boost_1p W=12 L=12 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 340 40 0 0 {name=M_boost_1p L=0.15 W=5 body=VSS nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -100 0 0 {name=C_boost_2p W=12 L=12 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 40 0 0 {name=M_boost_2p L=0.15 W=5 body=VSS nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} 520 -120 0 0 {name=Cw_source_p m=1 value=5f}
C {sky130_fd_pr/res_high_po.sym} 1100 -460 0 0 {name=R_load_p W=2.85 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1120 -280 0 1 {name=M_in_n L=0.15 W=40 body=VSS nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} 1200 -320 0 0 {name=Cw_out_p m=1 value=10f}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 0 0 1 {name=M_tail_n L=0.5 W=2 body=VSS nf=1 mult=24 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=C_base_n W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -100 0 0 {name=C_boost_0n W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 940 40 0 1 {name=M_boost_0n L=0.15 W=5 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -100 0 0 {name=C_boost_1n W=12 L=12 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 860 40 0 1 {name=M_boost_1n L=0.15 W=5 body=VSS nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -100 0 0 {name=C_boost_2n W=12 L=12 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 780 40 0 1 {name=M_boost_2n L=0.15 W=5 body=VSS nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} 680 -120 0 0 {name=Cw_source_n m=1 value=5f}
C {sky130_fd_pr/res_high_po.sym} 600 -180 1 0 {name=R_degen W=2.85 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} -100 0 0 1 {name=M_bias L=0.5 W=2 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -460 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 0 -290 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 240 40 0 0 {name=l3 lab=CTLE_0}
C {devices/lab_pin.sym} 320 40 0 0 {name=l4 lab=CTLE_1}
C {devices/lab_pin.sym} 400 40 0 0 {name=l5 lab=CTLE_2}
C {devices/lab_pin.sym} 1080 -460 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 1200 -290 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 960 40 0 1 {name=l8 lab=CTLE_0}
C {devices/lab_pin.sym} 880 40 0 1 {name=l9 lab=CTLE_1}
C {devices/lab_pin.sym} 800 40 0 1 {name=l10 lab=CTLE_2}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l12 lab=IB}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l13 lab=CTLE_0}
C {devices/lab_pin.sym} -280 -160 0 1 {name=l14 lab=CTLE_1}
C {devices/lab_pin.sym} -280 -120 0 1 {name=l15 lab=CTLE_2}
