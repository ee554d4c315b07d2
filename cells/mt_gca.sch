v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {GCA: degenerated lvt pair with cascoded tails; gain set by degeneration conductance, linear in the code; load and degeneration from one 13.2 kohm unit, so the ratio and the steps hold over corners} -1500 -1400 0 0 0.3 0.3 {}
T {DC gain about (12 + GAIN) / 42 at tt: -12.7 dB at code 0, -3.2 dB at code 31; outputs held at 2/3 VDD by the common-mode loop; CAL shorts the gates and opens them from the CTLE} -1500 -1350 0 0 0.25 0.25 {}
T {each row: 2 + 2 units of 13.2 kohm (0.35/12.3 um res_high_po) around a 1/0.15 um switch, 2 % of its row; rows of 12 (always on), 1, 2, 4, 8, 16} 40 -530 0 0 0.2 0.2 {}
T {sense 2 x 10 kohm a side (20 kohm, 3 % of the load)} 40 -650 0 0 0.2 0.2 {}
T {50 uA diode (8/0.5 um), unit of the tails: 28 units, 1.25 mA a side} -900 320 0 0 0.2 0.2 {}
T {cascode bias: 45 uA into a 2/0.15 um replica (1/25 of a cascode) over 4.9 kohm, so each tail keeps 0.20 to 0.23 V over corners (its Vdsat is 0.17 V at ss)} -900 -400 0 0 0.2 0.2 {}
T {cascode 50/0.15 um: tail impedance far above the 0.45 to 2.5 kohm of degeneration; 0.26 V across it at ss, Vdsat 0.16 V} 40 80 0 0 0.2 0.2 {}
T {CAL inverter} -1500 -1250 0 0 0.2 0.2 {}
T {pass gate, weak NMOS at 1.45 V: the 16 um PMOS carries it, about 200 ohm, pole near 7 GHz} -1230 -550 0 0 0.2 0.2 {}
T {10 kohm a side: 20 kohm across the CTLE's 640 ohm} 1960 -310 0 0 0.2 0.2 {}
T {CAL shorts the gates and holds them at the CTLE's common mode} 1150 -260 0 0 0.2 0.2 {}
T {error amplifier: 50 uA, output common mode on the diode side; C_loop 0.46 pF sets the loop's dominant pole} 1340 -360 0 0 0.2 0.2 {}
T {reference 2/3 VDD: four of six 10 kohm units below it; 0.2 pF filters the supply} 2240 -600 0 0 0.2 0.2 {}
N -1000 -980 -100 -980 {}
N -100 -980 0 -980 {}
N 0 -980 400 -980 {}
N 400 -980 800 -980 {}
N 800 -980 900 -980 {}
N 900 -980 1000 -980 {}
N 400 -1040 400 -980 {}
N -700 260 -440 260 {}
N -440 260 -280 260 {}
N -280 260 0 260 {}
N 0 260 400 260 {}
N 400 260 800 260 {}
N 800 260 1000 260 {}
N 400 260 400 320 {}
N 0 -980 0 -910 {}
N -100 -980 -100 -910 {}
N -100 -850 -100 -760 {}
N -200 -760 -100 -760 {}
N -100 -760 0 -760 {}
N 0 -850 0 -760 {}
N 0 -760 0 -710 {}
N 0 -710 0 -670 {}
N -100 -520 0 -520 {}
N -100 -520 -100 -500 {}
N 0 -610 0 -520 {}
N 0 -520 0 -480 {}
N 0 -480 0 -400 {}
N 0 -400 0 -320 {}
N 0 -320 0 -240 {}
N 0 -240 0 -160 {}
N 0 -160 0 -80 {}
N 0 -80 0 10 {}
N 0 70 0 130 {}
N 0 190 0 260 {}
N 800 -980 800 -910 {}
N 900 -980 900 -910 {}
N 900 -850 900 -760 {}
N 900 -760 1000 -760 {}
N 800 -760 900 -760 {}
N 800 -850 800 -760 {}
N 800 -760 800 -710 {}
N 800 -710 800 -670 {}
N 800 -520 900 -520 {}
N 900 -520 900 -500 {}
N 800 -610 800 -520 {}
N 800 -520 800 -480 {}
N 800 -480 800 -400 {}
N 800 -400 800 -320 {}
N 800 -320 800 -240 {}
N 800 -240 800 -160 {}
N 800 -160 800 -80 {}
N 800 -80 800 10 {}
N 800 70 800 130 {}
N 800 190 800 260 {}
N 0 -480 70 -480 {}
N 130 -480 190 -480 {}
N 250 -480 370 -480 {}
N 430 -480 550 -480 {}
N 610 -480 670 -480 {}
N 730 -480 800 -480 {}
N 100 -500 220 -500 {}
N 580 -500 700 -500 {}
N 0 -400 70 -400 {}
N 130 -400 190 -400 {}
N 250 -400 370 -400 {}
N 430 -400 550 -400 {}
N 610 -400 670 -400 {}
N 730 -400 800 -400 {}
N 100 -420 220 -420 {}
N 580 -420 700 -420 {}
N 0 -320 70 -320 {}
N 130 -320 190 -320 {}
N 250 -320 370 -320 {}
N 430 -320 550 -320 {}
N 610 -320 670 -320 {}
N 730 -320 800 -320 {}
N 100 -340 220 -340 {}
N 580 -340 700 -340 {}
N 0 -240 70 -240 {}
N 130 -240 190 -240 {}
N 250 -240 370 -240 {}
N 430 -240 550 -240 {}
N 610 -240 670 -240 {}
N 730 -240 800 -240 {}
N 100 -260 220 -260 {}
N 580 -260 700 -260 {}
N 0 -160 70 -160 {}
N 130 -160 190 -160 {}
N 250 -160 370 -160 {}
N 430 -160 550 -160 {}
N 610 -160 670 -160 {}
N 730 -160 800 -160 {}
N 100 -180 220 -180 {}
N 580 -180 700 -180 {}
N 0 -80 70 -80 {}
N 130 -80 190 -80 {}
N 250 -80 370 -80 {}
N 430 -80 550 -80 {}
N 610 -80 670 -80 {}
N 730 -80 800 -80 {}
N 100 -100 220 -100 {}
N 580 -100 700 -100 {}
N 0 -710 100 -710 {}
N 160 -710 260 -710 {}
N 320 -710 400 -710 {}
N 400 -710 480 -710 {}
N 540 -710 640 -710 {}
N 700 -710 800 -710 {}
N 400 -710 400 -670 {}
N -240 160 -220 160 {}
N -220 160 -40 160 {}
N -220 100 -220 160 {}
N -280 100 -220 100 {}
N -280 100 -280 130 {}
N -340 100 -280 100 {}
N -280 190 -280 260 {}
N -700 190 -700 260 {}
N -700 -300 -700 -250 {}
N -700 -300 -570 -300 {}
N -570 -300 -440 -300 {}
N -440 -300 -440 -250 {}
N -570 -340 -570 -300 {}
N -660 -220 -600 -220 {}
N -600 -220 -480 -220 {}
N -600 -220 -600 -150 {}
N -700 -150 -600 -150 {}
N -700 -190 -700 -150 {}
N -700 -150 -700 130 {}
N -440 -190 -440 -60 {}
N -440 -60 -440 -30 {}
N -400 -60 -400 0 {}
N -440 -60 -400 -60 {}
N -400 -60 -60 -60 {}
N -60 -60 -60 40 {}
N -60 40 -40 40 {}
N -440 30 -440 70 {}
N -440 130 -440 260 {}
N -800 260 -700 260 {}
N -1500 -1200 -1360 -1200 {}
N -1360 -1200 -1360 -1180 {}
N -1360 -1180 -1340 -1180 {}
N -1360 -1180 -1360 -1060 {}
N -1360 -1060 -1340 -1060 {}
N -1300 -1150 -1300 -1120 {}
N -1300 -1120 -1300 -1090 {}
N -1300 -1120 -1240 -1120 {}
N -1500 -1120 -1420 -1120 {}
N -1500 -1080 -1420 -1080 {}
N -1500 -1040 -1420 -1040 {}
N -1500 -1000 -1420 -1000 {}
N -1500 -960 -1420 -960 {}
N -1500 -640 -1300 -640 {}
N -1300 -640 -1160 -640 {}
N -1160 -760 -1160 -640 {}
N -1160 -640 -1130 -640 {}
N -1160 -760 -1130 -760 {}
N -1040 -640 -400 -640 {}
N -400 -640 -40 -640 {}
N -1040 -760 -1040 -640 {}
N -1070 -640 -1040 -640 {}
N -1070 -760 -1040 -760 {}
N -400 -680 -400 -640 {}
N 840 -640 1150 -640 {}
N 1150 -640 1200 -640 {}
N 1200 -640 1840 -640 {}
N 1840 -760 1840 -640 {}
N 1840 -640 1870 -640 {}
N 1840 -760 1870 -760 {}
N 1960 -640 2100 -640 {}
N 2100 -640 2300 -640 {}
N 1960 -760 1960 -640 {}
N 1930 -640 1960 -640 {}
N 1930 -760 1960 -760 {}
N 1200 -680 1200 -640 {}
N -1300 -640 -1300 -470 {}
N 2100 -640 2100 -470 {}
N 2100 -410 2100 -340 {}
N 1700 -340 2100 -340 {}
N 1150 -340 1240 -340 {}
N 1240 -460 1240 -340 {}
N 1240 -340 1270 -340 {}
N 1240 -460 1270 -460 {}
N 1360 -340 1500 -340 {}
N 1360 -460 1360 -340 {}
N 1330 -340 1360 -340 {}
N 1330 -460 1360 -460 {}
N 1150 -640 1150 -340 {}
N 1560 -340 1580 -340 {}
N 1580 -460 1580 -340 {}
N 1580 -340 1610 -340 {}
N 1580 -460 1610 -460 {}
N 1700 -460 1700 -340 {}
N 1670 -340 1700 -340 {}
N 1670 -460 1700 -460 {}
N 1500 190 1500 260 {}
N 1400 70 1400 100 {}
N 1400 100 1500 100 {}
N 1500 100 1600 100 {}
N 1600 70 1600 100 {}
N 1500 100 1500 130 {}
N 1440 -200 1500 -200 {}
N 1500 -200 1560 -200 {}
N 1500 -200 1500 -120 {}
N 1400 -120 1500 -120 {}
N 1400 -170 1400 -120 {}
N 1400 -120 1400 10 {}
N 1600 -170 1600 -60 {}
N 1600 -60 1600 10 {}
N 1400 -280 1400 -230 {}
N 1400 -280 1500 -280 {}
N 1500 -280 1600 -280 {}
N 1600 -280 1600 -230 {}
N 1600 -280 1700 -280 {}
N 1700 -280 1700 -240 {}
N 1700 -180 1700 -60 {}
N 1600 -60 1700 -60 {}
N 1700 -60 1800 -60 {}
N 1500 -320 1500 -280 {}
N 1500 260 2000 260 {}
N 2200 -620 2200 -590 {}
N 2200 -530 2200 -470 {}
N 2200 -410 2200 -380 {}
N 2200 -380 2200 -350 {}
N 2200 -290 2200 -230 {}
N 2200 -170 2200 -110 {}
N 2200 -50 2200 10 {}
N 2200 70 2200 260 {}
N 2000 260 2180 260 {}
N 2180 260 2200 260 {}
N 2180 -560 2180 -440 {}
N 2180 -440 2180 -320 {}
N 2180 -320 2180 -200 {}
N 2180 -200 2180 -80 {}
N 2180 -80 2180 40 {}
N 2180 40 2180 260 {}
N 2200 -380 2300 -380 {}
N 2300 -380 2300 -340 {}
N 2300 -280 2300 260 {}
N 2200 260 2300 260 {}
N 2060 -380 2200 -380 {}
N 2060 -380 2060 40 {}
N 1640 40 2060 40 {}
C {devices/ipin.sym} -1500 -640 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 2300 -640 0 1 {name=p2 lab=INN}
C {devices/opin.sym} 1000 -760 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -200 -760 0 1 {name=p4 lab=OUTN}
C {devices/ipin.sym} -1500 -1120 0 0 {name=p5 lab=GAIN_0}
C {devices/ipin.sym} -1500 -1080 0 0 {name=p6 lab=GAIN_1}
C {devices/ipin.sym} -1500 -1040 0 0 {name=p7 lab=GAIN_2}
C {devices/ipin.sym} -1500 -1000 0 0 {name=p8 lab=GAIN_3}
C {devices/ipin.sym} -1500 -960 0 0 {name=p9 lab=GAIN_4}
C {devices/ipin.sym} -1500 -1200 0 0 {name=p10 lab=CAL}
C {devices/ipin.sym} -340 100 0 0 {name=p11 lab=IB}
C {devices/iopin.sym} 400 -1040 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} 400 320 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -880 0 0 {name=R_load_n W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=22}
C {sky130_fd_pr/pfet3_01v8.sym} -120 -880 0 0 {name=M_inject_n L=0.35 W=32 body=VDD nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} -200 -790 2 0 {name=Cw_out_n m=1 value=5f}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -20 -640 0 0 {name=M_in_p L=0.15 W=48 body=VSS nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} -100 -470 0 0 {name=Cw_source_p m=1 value=5f}
C {sky130_fd_pr/nfet3_01v8.sym} -20 40 0 0 {name=M_casc_p L=0.15 W=50 body=VSS nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -20 160 0 0 {name=M_tail_p L=0.5 W=8 body=VSS nf=1 mult=28 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 800 -880 0 0 {name=R_load_p W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=22}
C {sky130_fd_pr/pfet3_01v8.sym} 920 -880 0 1 {name=M_inject_p L=0.35 W=32 body=VDD nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} 1000 -790 2 0 {name=Cw_out_p m=1 value=5f}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 820 -640 0 1 {name=M_in_n L=0.15 W=48 body=VSS nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/capa.sym} 900 -470 0 0 {name=Cw_source_n m=1 value=5f}
C {sky130_fd_pr/nfet3_01v8.sym} 820 40 0 1 {name=M_casc_n L=0.15 W=50 body=VSS nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 820 160 0 1 {name=M_tail_n L=0.5 W=8 body=VSS nf=1 mult=28 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 100 -480 1 0 {name=R_fixed_p1 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=12}
C {sky130_fd_pr/res_high_po.sym} 220 -480 1 0 {name=R_fixed_p2 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=12}
C {sky130_fd_pr/nfet3_01v8.sym} 400 -460 3 0 {name=M_fixed L=0.15 W=1 body=VSS nf=1 mult=12 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 580 -480 1 0 {name=R_fixed_n2 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=12}
C {sky130_fd_pr/res_high_po.sym} 700 -480 1 0 {name=R_fixed_n1 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=12}
C {sky130_fd_pr/res_high_po.sym} 100 -400 1 0 {name=R_gain_0_p1 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 220 -400 1 0 {name=R_gain_0_p2 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 400 -380 3 0 {name=M_gain_0 L=0.15 W=1 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 580 -400 1 0 {name=R_gain_0_n2 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 -400 1 0 {name=R_gain_0_n1 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 100 -320 1 0 {name=R_gain_1_p1 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 220 -320 1 0 {name=R_gain_1_p2 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/nfet3_01v8.sym} 400 -300 3 0 {name=M_gain_1 L=0.15 W=1 body=VSS nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 580 -320 1 0 {name=R_gain_1_n2 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 700 -320 1 0 {name=R_gain_1_n1 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=2}
C {sky130_fd_pr/res_high_po.sym} 100 -240 1 0 {name=R_gain_2_p1 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=4}
C {sky130_fd_pr/res_high_po.sym} 220 -240 1 0 {name=R_gain_2_p2 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=4}
C {sky130_fd_pr/nfet3_01v8.sym} 400 -220 3 0 {name=M_gain_2 L=0.15 W=1 body=VSS nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 580 -240 1 0 {name=R_gain_2_n2 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=4}
C {sky130_fd_pr/res_high_po.sym} 700 -240 1 0 {name=R_gain_2_n1 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=4}
C {sky130_fd_pr/res_high_po.sym} 100 -160 1 0 {name=R_gain_3_p1 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=8}
C {sky130_fd_pr/res_high_po.sym} 220 -160 1 0 {name=R_gain_3_p2 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=8}
C {sky130_fd_pr/nfet3_01v8.sym} 400 -140 3 0 {name=M_gain_3 L=0.15 W=1 body=VSS nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 580 -160 1 0 {name=R_gain_3_n2 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=8}
C {sky130_fd_pr/res_high_po.sym} 700 -160 1 0 {name=R_gain_3_n1 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=8}
C {sky130_fd_pr/res_high_po.sym} 100 -80 1 0 {name=R_gain_4_p1 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=16}
C {sky130_fd_pr/res_high_po.sym} 220 -80 1 0 {name=R_gain_4_p2 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=16}
C {sky130_fd_pr/nfet3_01v8.sym} 400 -60 3 0 {name=M_gain_4 L=0.15 W=1 body=VSS nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} 580 -80 1 0 {name=R_gain_4_n2 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=16}
C {sky130_fd_pr/res_high_po.sym} 700 -80 1 0 {name=R_gain_4_n1 W=0.35 L=12.3 model=res_high_po spiceprefix=X mult=16}
C {sky130_fd_pr/res_high_po.sym} 130 -710 1 0 {name=R_sense_out_na W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 290 -710 1 0 {name=R_sense_out_nb W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 510 -710 1 0 {name=R_sense_out_pb W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 670 -710 1 0 {name=R_sense_out_pa W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} -260 160 0 1 {name=M_bias L=0.5 W=8 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -720 160 0 0 {name=M_bp_sink L=0.5 W=8 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -680 -220 0 1 {name=M_bp_diode L=0.5 W=4 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -460 -220 0 0 {name=M_bp_src L=0.5 W=4 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -420 0 0 1 {name=M_cascode L=0.15 W=2 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} -440 100 0 0 {name=R_headroom W=0.69 L=9 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} -1320 -1180 0 0 {name=M_cal_inv_p L=0.15 W=2 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -1320 -1060 0 0 {name=M_cal_inv_n L=0.15 W=1 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} -1100 -620.0 3 0 {name=M_pass_pn L=0.15 W=4 body=VSS nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} -1100 -780.0 3 1 {name=M_pass_pp L=0.15 W=16 body=VDD nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 -620.0 1 1 {name=M_pass_nn L=0.15 W=4 body=VSS nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 -780.0 1 0 {name=M_pass_np L=0.15 W=16 body=VDD nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po.sym} -1300 -440 0 0 {name=R_sense_in_p W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2100 -440 0 0 {name=R_sense_in_n W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 -320.0 1 1 {name=M_short_n L=0.15 W=2 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -480.0 1 0 {name=M_short_p L=0.15 W=4 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 -320.0 3 0 {name=M_hold_n L=0.15 W=1 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 -480.0 3 1 {name=M_hold_p L=0.15 W=2 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 160 0 0 {name=M_amp_tail L=0.5 W=2 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 40 0 0 {name=M_amp_sense L=0.5 W=4 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 40 0 1 {name=M_amp_ref L=0.5 W=4 body=VSS nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1420 -200 0 1 {name=M_amp_diode L=0.5 W=2 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet3_01v8.sym} 1580 -200 0 0 {name=M_amp_out L=0.5 W=2 body=VDD nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -210 2 0 {name=C_loop W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2200 -560 0 0 {name=R_reference_0 W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2200 -440 0 0 {name=R_reference_1 W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2200 -320 0 0 {name=R_reference_2 W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2200 -200 0 0 {name=R_reference_3 W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2200 -80 0 0 {name=R_reference_4 W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2200 40 0 0 {name=R_reference_5 W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -310 0 0 {name=C_reference W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -20 -880 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} -140 -880 0 0 {name=l2 lab=cm_control}
C {devices/lab_pin.sym} -200 -820 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -100 -440 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 780 -880 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 940 -880 0 1 {name=l6 lab=cm_control}
C {devices/lab_pin.sym} 1000 -820 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 900 -440 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 400 -440 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 400 -360 0 1 {name=l14 lab=GAIN_0}
C {devices/lab_pin.sym} 220 -340 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 400 -280 0 1 {name=l17 lab=GAIN_1}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l20 lab=GAIN_2}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 400 -120 0 1 {name=l23 lab=GAIN_3}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 400 -40 0 1 {name=l26 lab=GAIN_4}
C {devices/lab_pin.sym} 400 -670 0 1 {name=l27 lab=output_cm}
C {devices/lab_pin.sym} 130 -730 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 290 -730 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 510 -730 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 670 -730 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 840 160 0 1 {name=l32 lab=IB}
C {devices/lab_pin.sym} -740 160 0 0 {name=l33 lab=IB}
C {devices/lab_pin.sym} -570 -340 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} -250 -60 0 1 {name=l35 lab=cascode}
C {devices/lab_pin.sym} 840 40 0 1 {name=l36 lab=cascode}
C {devices/lab_pin.sym} -460 100 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} -1240 -1120 0 1 {name=l38 lab=cal_b}
C {devices/lab_pin.sym} -1300 -1210 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} -1300 -1030 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} -1420 -1120 0 1 {name=l41 lab=GAIN_0}
C {devices/lab_pin.sym} -1420 -1080 0 1 {name=l42 lab=GAIN_1}
C {devices/lab_pin.sym} -1420 -1040 0 1 {name=l43 lab=GAIN_2}
C {devices/lab_pin.sym} -1420 -1000 0 1 {name=l44 lab=GAIN_3}
C {devices/lab_pin.sym} -1420 -960 0 1 {name=l45 lab=GAIN_4}
C {devices/lab_pin.sym} -1100 -600 0 1 {name=l46 lab=cal_b}
C {devices/lab_pin.sym} -1100 -800 0 1 {name=l47 lab=CAL}
C {devices/lab_pin.sym} -400 -680 0 1 {name=l48 lab=gate_p}
C {devices/lab_pin.sym} 1900 -600 0 1 {name=l49 lab=cal_b}
C {devices/lab_pin.sym} 1900 -800 0 1 {name=l50 lab=CAL}
C {devices/lab_pin.sym} 1200 -680 0 1 {name=l51 lab=gate_n}
C {devices/lab_pin.sym} -1300 -410 0 0 {name=l52 lab=input_cm}
C {devices/lab_pin.sym} -1320 -440 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 2100 -340 0 1 {name=l54 lab=input_cm}
C {devices/lab_pin.sym} 2080 -440 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1300 -300 0 1 {name=l56 lab=CAL}
C {devices/lab_pin.sym} 1300 -500 0 1 {name=l57 lab=cal_b}
C {devices/lab_pin.sym} 1500 -340 0 1 {name=l58 lab=gate_p}
C {devices/lab_pin.sym} 1640 -300 0 1 {name=l59 lab=CAL}
C {devices/lab_pin.sym} 1640 -500 0 1 {name=l60 lab=cal_b}
C {devices/lab_pin.sym} 1560 -340 0 0 {name=l61 lab=gate_n}
C {devices/lab_pin.sym} 1460 160 0 0 {name=l62 lab=IB}
C {devices/lab_pin.sym} 1360 40 0 0 {name=l63 lab=output_cm}
C {devices/lab_pin.sym} 1800 -60 0 1 {name=l64 lab=cm_control}
C {devices/lab_pin.sym} 1500 -320 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 2000 260 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 2200 -620 0 1 {name=l67 lab=VDD}
