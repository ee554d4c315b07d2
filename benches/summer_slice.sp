* The even path as the lane has it, for the summer's block benches: summer, tap and margin DACs, both samplers
* as its load, and the other path's samplers giving CPRE and C1 their return-to-zero data (their inputs held
* 50 mV apart). The including deck gives the cells. Decks include this file from their own folder, and the
* sign-off command copies it into each run's deck.

* one path from its summer's inputs and the margin's magnitude bits
.subckt pathslice XP XN M0 M1 M2 M3 M4 CK CKB CKP CKPB IRSUM IRPRE IRC1 IRC2 IRC3 IRMG INTP INTN VDD
+ pre=0 c1=0 c2=0 c3=0 dpre=0 dc1=0 dc2=0 dc3=0 mgs=0 mw=0
vdph dph 0 {1.6+0.025*(2*dpre-1)}
vdpl dpl 0 {1.6-0.025*(2*dpre-1)}
vd1h d1h 0 {1.6+0.025*(2*dc1-1)}
vd1l d1l 0 {1.6-0.025*(2*dc1-1)}
xsoe dph dpl CKP dpre dpreb 0 0 0 0 VDD VDD 0 mt_strongarm
xsom d1h d1l CK d1 d1b 0 0 0 0 VDD VDD 0 mt_strongarm
vd2 d2 0 {vdd*dc2}
vd2b d2b 0 {vdd*(1-dc2)}
vd3 d3 0 {vdd*dc3}
vd3b d3b 0 {vdd*(1-dc3)}
vp0 p0 0 {vdd*(floor(pre/1)-2*floor(pre/2))}
vp1 p1 0 {vdd*(floor(pre/2)-2*floor(pre/4))}
vp2 p2 0 {vdd*(floor(pre/4)-2*floor(pre/8))}
vp3 p3 0 {vdd*(floor(pre/8)-2*floor(pre/16))}
vp4 p4 0 {vdd*(floor(pre/16)-2*floor(pre/32))}
vp5 p5 0 {vdd*floor(pre/32)}
vc10 q0 0 {vdd*(floor(c1/1)-2*floor(c1/2))}
vc11 q1 0 {vdd*(floor(c1/2)-2*floor(c1/4))}
vc12 q2 0 {vdd*(floor(c1/4)-2*floor(c1/8))}
vc13 q3 0 {vdd*(floor(c1/8)-2*floor(c1/16))}
vc14 q4 0 {vdd*(floor(c1/16)-2*floor(c1/32))}
vc15 q5 0 {vdd*floor(c1/32)}
vc20 r0 0 {vdd*(floor(c2/1)-2*floor(c2/2))}
vc21 r1 0 {vdd*(floor(c2/2)-2*floor(c2/4))}
vc22 r2 0 {vdd*(floor(c2/4)-2*floor(c2/8))}
vc23 r3 0 {vdd*(floor(c2/8)-2*floor(c2/16))}
vc24 r4 0 {vdd*floor(c2/16)}
vc30 s0 0 {vdd*(floor(c3/1)-2*floor(c3/2))}
vc31 s1 0 {vdd*(floor(c3/2)-2*floor(c3/4))}
vc32 s2 0 {vdd*(floor(c3/4)-2*floor(c3/8))}
vc33 s3 0 {vdd*(floor(c3/8)-2*floor(c3/16))}
vc34 s4 0 {vdd*floor(c3/16)}
vm5 m5 0 {vdd*mgs}
vw0 w0 0 {vdd*(floor(mw/1)-2*floor(mw/2))}
vw1 w1 0 {vdd*floor(mw/2)}
xsum XP XN INTP INTN CK CKB CKP CKPB dpre dpreb d1 d1b d2 d2b d3 d3b 0 0 M0 M1 M2 M3 M4 m5 w0 w1
+ IRSUM ipre iprec ic1 ic1c ic2 ic2c ic3 ic3c img imgc VDD 0 mt_summer
xdpre p0 p1 p2 p3 p4 p5 ipre iprec IRPRE 0 mt_tapdac6
xdc1 q0 q1 q2 q3 q4 q5 ic1 ic1c IRC1 0 mt_tapdac6
xdc2 r0 r1 r2 r3 r4 ic2 ic2c IRC2 0 mt_tapdac5
xdc3 s0 s1 s2 s3 s4 ic3 ic3c IRC3 0 mt_tapdac5
xdmg 0 M0 M1 M2 M3 M4 img imgc IRMG 0 mt_tapdac6
xsam INTP INTN CKB mp mn 0 0 0 0 VDD VDD 0 mt_strongarm
xsae INTP INTN CKPB ep en 0 0 0 0 VDD VDD 0 mt_strongarm
.ends pathslice

* the same, its input held at 1.2 V common mode and vd apart, the margin's magnitude at mgm
.subckt slice CK CKB CKP CKPB IRSUM IRPRE IRC1 IRC2 IRC3 IRMG INTP INTN VDD
+ vd=0 pre=0 c1=0 c2=0 c3=0 dpre=0 dc1=0 dc2=0 dc3=0 mgm=0 mgs=0 mw=0
vxp xp 0 {1.2+vd/2}
vxn xn 0 {1.2-vd/2}
vm0 m0 0 {vdd*(floor(mgm/1)-2*floor(mgm/2))}
vm1 m1 0 {vdd*(floor(mgm/2)-2*floor(mgm/4))}
vm2 m2 0 {vdd*(floor(mgm/4)-2*floor(mgm/8))}
vm3 m3 0 {vdd*(floor(mgm/8)-2*floor(mgm/16))}
vm4 m4 0 {vdd*floor(mgm/16)}
xpath xp xn m0 m1 m2 m3 m4 CK CKB CKP CKPB IRSUM IRPRE IRC1 IRC2 IRC3 IRMG INTP INTN VDD pathslice
+ pre={pre} c1={c1} c2={c2} c3={c3} dpre={dpre} dc1={dc1} dc2={dc2} dc3={dc3} mgs={mgs} mw={mw}
.ends slice

* as slice, with st=1 the margin's magnitude stepping from 0 to mgm at mgt
.subckt stepslice CK CKB CKP CKPB IRSUM IRPRE IRC1 IRC2 IRC3 IRMG INTP INTN VDD
+ vd=0 pre=0 c1=0 c2=0 c3=0 dpre=0 dc1=0 dc2=0 dc3=0 mgm=0 mgs=0 mw=0 st=0 mgt=3.6n
vxp xp 0 {1.2+vd/2}
vxn xn 0 {1.2-vd/2}
vm0 m0 0 PULSE({vdd*(floor(mgm/1)-2*floor(mgm/2))*(1-st)} {vdd*(floor(mgm/1)-2*floor(mgm/2))} {mgt} 30p 30p 1 2)
vm1 m1 0 PULSE({vdd*(floor(mgm/2)-2*floor(mgm/4))*(1-st)} {vdd*(floor(mgm/2)-2*floor(mgm/4))} {mgt} 30p 30p 1 2)
vm2 m2 0 PULSE({vdd*(floor(mgm/4)-2*floor(mgm/8))*(1-st)} {vdd*(floor(mgm/4)-2*floor(mgm/8))} {mgt} 30p 30p 1 2)
vm3 m3 0 PULSE({vdd*(floor(mgm/8)-2*floor(mgm/16))*(1-st)} {vdd*(floor(mgm/8)-2*floor(mgm/16))} {mgt} 30p 30p 1 2)
vm4 m4 0 PULSE({vdd*floor(mgm/16)*(1-st)} {vdd*floor(mgm/16)} {mgt} 30p 30p 1 2)
xpath xp xn m0 m1 m2 m3 m4 CK CKB CKP CKPB IRSUM IRPRE IRC1 IRC2 IRC3 IRMG INTP INTN VDD pathslice
+ pre={pre} c1={c1} c2={c2} c3={c3} dpre={dpre} dc1={dc1} dc2={dc2} dc3={dc3} mgs={mgs} mw={mw}
.ends stepslice

* the four clock phases into mt_clkbuf, each from a 50 ohm source of its own as at the lane's clock pins (six
* buffers on one 50 ohm would slow their input edges, and with them the kick each buffer's output gives before
* its edge)
.subckt clockbuffers CLK CLKB CLKP CLKPB CK CKB CKP CKPB VDD
rs1 CLK clk_r 50
rs2 CLKB clkb_r 50
rs3 CLKP clkp_r 50
rs4 CLKPB clkpb_r 50
xb1 clk_r CK VDD 0 mt_clkbuf
xb2 clkb_r CKB VDD 0 mt_clkbuf
xb3 clkp_r CKP VDD 0 mt_clkbuf
xb4 clkpb_r CKPB VDD 0 mt_clkbuf
.ends clockbuffers

* one set of clock buffers and one bias block for each pair of slices, about their load in the lane
.subckt pairclocks CLK CLKB CLKP CLKPB CK CKB CKP CKPB IRSUM0 IRPRE0 IRC10 IRC20 IRC30 IRMG0
+ IRSUM1 IRPRE1 IRC11 IRC21 IRC31 IRMG1 VDD
xclk CLK CLKB CLKP CLKPB CK CKB CKP CKPB VDD clockbuffers
ibias VDD ibias 100u
rbias VDD ibias 100k
xbias ibias ibc ibg IRSUM0 IRSUM1 IRPRE0 IRPRE1 IRC10 IRC11 IRC20 IRC21 IRC30 IRC31 IRMG0 IRMG1 VDD 0 mt_bias
rbc ibc 0 10k
rbg ibg 0 10k
.ends pairclocks
