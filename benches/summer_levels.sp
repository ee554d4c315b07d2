mt_summer: integrator levels, headroom, offset and linearity at the lane's conditions
.include ../build/netlist/mt_summer.spice
.include ../build/netlist/mt_tapdac6.spice
.include ../build/netlist/mt_tapdac5.spice
.include ../build/netlist/mt_strongarm.spice
.include ../build/netlist/mt_clkbuf.spice
.include ../build/netlist/mt_bias.spice

* one even path as the lane has it: summer, tap and margin DACs, both samplers as its load, and the other
* path's samplers giving CPRE and C1 their return-to-zero data (their inputs held 50 mV apart)
.subckt slice CK CKB CKP CKPB IRSUM IRPRE IRC1 IRC2 IRC3 IRMG INTP INTN VDD
+ vd=0 pre=0 c1=0 c2=0 c3=0 dpre=0 dc1=0 dc2=0 dc3=0 mgm=0 mgs=0 mw=0
vxp xp 0 {1.2+vd/2}
vxn xn 0 {1.2-vd/2}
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
vm0 m0 0 {vdd*(floor(mgm/1)-2*floor(mgm/2))}
vm1 m1 0 {vdd*(floor(mgm/2)-2*floor(mgm/4))}
vm2 m2 0 {vdd*(floor(mgm/4)-2*floor(mgm/8))}
vm3 m3 0 {vdd*(floor(mgm/8)-2*floor(mgm/16))}
vm4 m4 0 {vdd*floor(mgm/16)}
vm5 m5 0 {vdd*mgs}
vw0 w0 0 {vdd*(floor(mw/1)-2*floor(mw/2))}
vw1 w1 0 {vdd*floor(mw/2)}
xsum xp xn INTP INTN CK CKB CKP CKPB dpre dpreb d1 d1b d2 d2b d3 d3b 0 0 m0 m1 m2 m3 m4 m5 w0 w1
+ IRSUM ipre iprec ic1 ic1c ic2 ic2c ic3 ic3c img imgc VDD 0 mt_summer
xdpre p0 p1 p2 p3 p4 p5 ipre iprec IRPRE 0 mt_tapdac6
xdc1 q0 q1 q2 q3 q4 q5 ic1 ic1c IRC1 0 mt_tapdac6
xdc2 r0 r1 r2 r3 r4 ic2 ic2c IRC2 0 mt_tapdac5
xdc3 s0 s1 s2 s3 s4 ic3 ic3c IRC3 0 mt_tapdac5
xdmg 0 m0 m1 m2 m3 m4 img imgc IRMG 0 mt_tapdac6
xsam INTP INTN CKB mp mn 0 0 0 0 VDD VDD 0 mt_strongarm
xsae INTP INTN CKPB ep en 0 0 0 0 VDD VDD 0 mt_strongarm
.ends slice

* supply, bias current, clocks with 50 ps edges; CLK rises at 0.5, 1.5, 2.5, 3.5 ns
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0.475n 50p 50p 450p 1n)
Vclkb clkb 0 PULSE({vdd} 0 0.475n 50p 50p 450p 1n)
Vclkp clkp 0 PULSE(0 {vdd} 0.225n 50p 50p 450p 1n)
Vclkpb clkpb 0 PULSE({vdd} 0 0.225n 50p 50p 450p 1n)

* one set of clock buffers and one bias block for each pair of slices, about their load in the lane; as at the
* lane's clock pins, each buffer has a 50 ohm source of its own (six buffers on one 50 ohm would slow their input
* edges, and with them the kick each buffer's output gives before its edge)
.subckt pairclocks CLK CLKB CLKP CLKPB CK CKB CKP CKPB IRSUM0 IRPRE0 IRC10 IRC20 IRC30 IRMG0
+ IRSUM1 IRPRE1 IRC11 IRC21 IRC31 IRMG1 VDD
rs1 CLK clk_r 50
rs2 CLKB clkb_r 50
rs3 CLKP clkp_r 50
rs4 CLKPB clkpb_r 50
xb1 clk_r CK VDD 0 mt_clkbuf
xb2 clkb_r CKB VDD 0 mt_clkbuf
xb3 clkp_r CKP VDD 0 mt_clkbuf
xb4 clkpb_r CKPB VDD 0 mt_clkbuf
ibias VDD ibias 100u
rbias VDD ibias 100k
xbias ibias ibc ibg IRSUM0 IRSUM1 IRPRE0 IRPRE1 IRC10 IRC11 IRC20 IRC21 IRC30 IRC31 IRMG0 IRMG1 VDD 0 mt_bias
rbc ibc 0 10k
rbg ibg 0 10k
.ends pairclocks

* slices: 0, 1 all taps at 0 with their data low and high (levels, offset); 2, 3 +-10 mV (gain);
* 4, 5 +-150 mV (compression, headroom); the margin DAC's slices are in summer_margin.sp (one deck of
* twelve slices took over 4 GB of memory)
xk0 clk clkb clkp clkpb ck0 ckb0 ckp0 ckpb0 rs0 rp0 rq0 rr0 rt0 rm0 rs1 rp1 rq1 rr1 rt1 rm1 vdd pairclocks
xk2 clk clkb clkp clkpb ck2 ckb2 ckp2 ckpb2 rs2 rp2 rq2 rr2 rt2 rm2 rs3 rp3 rq3 rr3 rt3 rm3 vdd pairclocks
xk4 clk clkb clkp clkpb ck4 ckb4 ckp4 ckpb4 rs4 rp4 rq4 rr4 rt4 rm4 rs5 rp5 rq5 rr5 rt5 rm5 vdd pairclocks
xs0 ck0 ckb0 ckp0 ckpb0 rs0 rp0 rq0 rr0 rt0 rm0 ip0 in0 vdd slice
xs1 ck0 ckb0 ckp0 ckpb0 rs1 rp1 rq1 rr1 rt1 rm1 ip1 in1 vdd slice dpre=1 dc1=1 dc2=1 dc3=1
xs2 ck2 ckb2 ckp2 ckpb2 rs2 rp2 rq2 rr2 rt2 rm2 ip2 in2 vdd slice vd=0.01
xs3 ck2 ckb2 ckp2 ckpb2 rs3 rp3 rq3 rr3 rt3 rm3 ip3 in3 vdd slice vd=-0.01
xs4 ck4 ckb4 ckp4 ckpb4 rs4 rp4 rq4 rr4 rt4 rm4 ip4 in4 vdd slice vd=0.15
xs5 ck4 ckb4 ckp4 ckpb4 rs5 rp5 rq5 rr5 rt5 rm5 ip5 in5 vdd slice vd=-0.15

* KLU: 29 % less CPU than the default solver, the two decks run side by side; figures the same within 2e-5 relative
.options klu

.control
set num_threads=1
tran 2p 4.25n 0 10p
let half = v(vdd)[0]/2
* the fourth window: its start, the early instant (CKPB rise) and the main instant (CKB rise)
meas tran ts when v(ck0)=$&half rise=4
meas tran te when v(ckpb0)=$&half rise=4
meas tran tm when v(ckb0)=$&half rise=4
let k = 0
let dm = vector(6)
let de = vector(6)
let cm = vector(6)
let ce = vector(6)
let top = vector(6)
while k < 6
  let dv = v(ip$&k) - v(in$&k)
  let com = (v(ip$&k) + v(in$&k))/2
  let hi = (v(ip$&k) + v(in$&k) + abs(v(ip$&k) - v(in$&k)))/2
  meas tran a find dv at=tm
  meas tran b find dv at=te
  meas tran c find com at=tm
  meas tran d find com at=te
  meas tran e max hi from=1n to=4.25n
  let dm[k] = a
  let de[k] = b
  let cm[k] = c
  let ce[k] = d
  let top[k] = e
  let k = k + 1
end
let vdd_now = v(vdd)[0]
* headroom: the highest integrator node at any time after the first window, below VDD (positive is below)
let int_headroom_mv = 1e3*(vdd_now - vecmax(top))
* common modes with every tap at 0 (slices 0 and 1 averaged)
let main_cm_v = (cm[0]+cm[1])/2
let early_cm_v = (ce[0]+ce[1])/2
let early_cm_below_vdd_mv = 1e3*(vdd_now - early_cm_v)
* offset with no mismatch: the mean of the taps' data low and high, at both instants, and its size
let int_offset_mv = 1e3*(dm[0]+dm[1])/2
let int_offset_early_mv = 1e3*(de[0]+de[1])/2
let int_offset_abs_mv = abs(int_offset_mv)
let int_offset_early_abs_mv = abs(int_offset_early_mv)
* linearity: gain for 20 mV held, and at +-150 mV
let int_gain = (dm[2]-dm[3])/0.02
let int_gain_early = (de[2]-de[3])/0.02
let int_gain_150 = (dm[4]-dm[5])/0.3
let summer_compression_db = 20*log10(int_gain/int_gain_150)
print int_headroom_mv main_cm_v early_cm_v early_cm_below_vdd_mv
print int_offset_mv int_offset_early_mv int_offset_abs_mv int_offset_early_abs_mv
print int_gain int_gain_early int_gain_150 summer_compression_db
.endc
.end
