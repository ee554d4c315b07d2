v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -920 0 0 1 {name=p1 lab=PADP}
C {devices/iopin.sym} 920 0 0 0 {name=p2 lab=PADN}
C {devices/iopin.sym} -80 -120 0 1 {name=p3 lab=VCM}
C {devices/iopin.sym} -920 -200 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -920 260 0 1 {name=p5 lab=VSS}
T {wire estimate: 60x60 um pad, met5
stack over field} -840 300 0 0 0.2 0.2 {}
T {kit ESD model (1.1 ohm spreading,
scales area by 1.54): 16.6 here is
the 25.5 um2 drawn; the plain model
has a near-zero series resistance
that stalls the lane} -620 300 0 0 0.2 0.2 {}
T {as the low diode, to the nwell at
VDD} -400 -300 0 0 0.2 0.2 {}
T {3 x 150 ohm in parallel:
73 ohm of heads each, 57
ohm/um body at 5.73 um} -340 300 0 0 0.2 0.2 {}
T {wire estimate: 60x60 um pad, met5
stack over field} 590 300 0 0 0.2 0.2 {}
T {kit ESD model (1.1 ohm spreading,
scales area by 1.54): 16.6 here is
the 25.5 um2 drawn; the plain model
has a near-zero series resistance
that stalls the lane} 370 300 0 0 0.2 0.2 {}
T {as the low diode, to the nwell at
VDD} 260 -300 0 0 0.2 0.2 {}
T {3 x 150 ohm in parallel:
73 ohm of heads each, 57
ohm/um body at 5.73 um} 120 300 0 0 0.2 0.2 {}
T {3.6 pF: centre tap AC
ground down to 50 MHz} 20 190 0 0 0.2 0.2 {}
N -920 0 -800 0 {}
N -800 0 -580 0 {}
N -580 0 -360 0 {}
N -360 0 -200 0 {}
N -200 0 -200 30 {}
N -800 60 -800 260 {}
N -580 60 -580 260 {}
N -360 -200 -360 -60 {}
N -260 60 -220 60 {}
N -260 60 -260 260 {}
N -200 90 -200 120 {}
N -200 120 0 120 {}
N 800 0 920 0 {}
N 580 0 800 0 {}
N 360 0 580 0 {}
N 200 0 360 0 {}
N 200 0 200 30 {}
N 800 60 800 260 {}
N 580 60 580 260 {}
N 360 -200 360 -60 {}
N 220 60 260 60 {}
N 260 60 260 260 {}
N 200 90 200 120 {}
N 0 120 200 120 {}
N 0 180 0 260 {}
N -80 -120 0 -120 {}
N 0 -120 0 120 {}
N -920 -200 -360 -200 {}
N -360 -200 360 -200 {}
N -920 260 -800 260 {}
N -800 260 -580 260 {}
N -580 260 -260 260 {}
N -260 260 0 260 {}
N 0 260 260 260 {}
N 260 260 580 260 {}
N 580 260 800 260 {}
C {devices/capa.sym} -800 30 0 0 {name=Cw_pad_p m=1 value=60f}
C {sky130_fd_pr/diode.sym} -580 30 0 0 {name=D_esd_low_p model=diode_pw2nd_05v5_esd area=16.6 perim=105 spiceprefix=X}
C {sky130_fd_pr/diode.sym} -360 -30 0 0 {name=D_esd_high_p model=diode_pd2nw_05v5_esd area=16.6 perim=105 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -200 60 0 0 {name=R_term_p W=5.73 L=1.37 model=res_high_po spiceprefix=X mult=3}
C {devices/capa.sym} 800 30 0 0 {name=Cw_pad_n m=1 value=60f}
C {sky130_fd_pr/diode.sym} 580 30 0 0 {name=D_esd_low_n model=diode_pw2nd_05v5_esd area=16.6 perim=105 spiceprefix=X}
C {sky130_fd_pr/diode.sym} 360 -30 0 0 {name=D_esd_high_n model=diode_pd2nw_05v5_esd area=16.6 perim=105 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 200 60 0 1 {name=R_term_n W=5.73 L=1.37 model=res_high_po spiceprefix=X mult=3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=C_centre model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
