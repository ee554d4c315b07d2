v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=PADP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=PADN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {devices/capa.sym} 0 0 0 0 {name=Cw_pad_p m=1 value=60f}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l6 lab=PADP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l7 lab=VSS}
T {wire estimate: 60x60 um pad, met5 stack over field} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 180 0 0 {name=D_esd_low_p model=diode_pw2nd_05v5_esd area=16.6 perim=105 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 0 150 0 1 {name=l9 lab=PADP}
T {kit ESD model (1.1 ohm spreading, scales area by 1.54): 16.6 here is the 25.5 um2 drawn; the plain model has a near-zero series resistance that stalls the lane} 40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 360 0 0 {name=D_esd_high_p model=diode_pd2nw_05v5_esd area=16.6 perim=105 spiceprefix=X}
C {devices/lab_pin.sym} 0 390 0 1 {name=l10 lab=PADP}
C {devices/lab_pin.sym} 0 330 0 1 {name=l11 lab=VDD}
T {as the low diode, to the nwell at VDD} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 540 0 0 {name=R_term_p W=5.73 L=1.37 model=res_high_po spiceprefix=X mult=3}
C {devices/lab_pin.sym} 0 510 0 1 {name=l12 lab=PADP}
C {devices/lab_pin.sym} 0 570 0 1 {name=l13 lab=VCM}
C {devices/lab_pin.sym} -20 540 0 0 {name=l14 lab=VSS}
T {3 x 150 ohm in parallel: 73 ohm of heads each, 57 ohm/um body at 5.73 um} 40 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 0 0 0 {name=Cw_pad_n m=1 value=60f}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l15 lab=PADN}
C {devices/lab_pin.sym} 560 30 0 1 {name=l16 lab=VSS}
T {wire estimate: 60x60 um pad, met5 stack over field} 600 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 560 180 0 0 {name=D_esd_low_n model=diode_pw2nd_05v5_esd area=16.6 perim=105 spiceprefix=X}
C {devices/lab_pin.sym} 560 210 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 560 150 0 1 {name=l18 lab=PADN}
T {kit ESD model (1.1 ohm spreading, scales area by 1.54): 16.6 here is the 25.5 um2 drawn; the plain model has a near-zero series resistance that stalls the lane} 600 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 560 360 0 0 {name=D_esd_high_n model=diode_pd2nw_05v5_esd area=16.6 perim=105 spiceprefix=X}
C {devices/lab_pin.sym} 560 390 0 1 {name=l19 lab=PADN}
C {devices/lab_pin.sym} 560 330 0 1 {name=l20 lab=VDD}
T {as the low diode, to the nwell at VDD} 600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 540 0 0 {name=R_term_n W=5.73 L=1.37 model=res_high_po spiceprefix=X mult=3}
C {devices/lab_pin.sym} 560 510 0 1 {name=l21 lab=PADN}
C {devices/lab_pin.sym} 560 570 0 1 {name=l22 lab=VCM}
C {devices/lab_pin.sym} 540 540 0 0 {name=l23 lab=VSS}
T {3 x 150 ohm in parallel: 73 ohm of heads each, 57 ohm/um body at 5.73 um} 600 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=C_centre model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l24 lab=VCM}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l25 lab=VSS}
T {3.6 pF: centre tap AC ground down to 50 MHz} 1160 -10 0 0 0.2 0.2 {}
