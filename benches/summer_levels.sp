mt_summer: integrator levels, headroom, offset and linearity at the lane's conditions
.include ../build/netlist/mt_summer.spice
.include ../build/netlist/mt_tapdac6.spice
.include ../build/netlist/mt_tapdac5.spice
.include ../build/netlist/mt_strongarm.spice
.include ../build/netlist/mt_clkbuf.spice
.include ../build/netlist/mt_bias.spice

.include summer_slice.sp

* supply, bias current, clocks with 50 ps edges; CLK rises at 0.5, 1.5, 2.5, 3.5 ns
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 0.475n 50p 50p 450p 1n)
Vclkb clkb 0 PULSE({vdd} 0 0.475n 50p 50p 450p 1n)
Vclkp clkp 0 PULSE(0 {vdd} 0.225n 50p 50p 450p 1n)
Vclkpb clkpb 0 PULSE({vdd} 0 0.225n 50p 50p 450p 1n)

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
