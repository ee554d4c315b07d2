mt_summer: tap pedestals, tap weights per LSB and integrator gain
.include ../build/netlist/mt_summer.spice
.include ../build/netlist/mt_tapdac6.spice
.include ../build/netlist/mt_tapdac5.spice
.include ../build/netlist/mt_bias.spice
.include ../build/netlist/mt_strongarm.spice
.include ../build/netlist/mt_clkbuf.spice

.param vd=0 cpre=0 cc1=0 cc2=0 cc3=0 dpre=1 dc1=1 dc2=1 dc3=1

* supplies: the summer's own, and one for the bias block
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}

* even-path clocks from 50 ohm with 50 ps edges into mt_clkbuf, one a phase as in the lane
Vclk clk_source 0 PULSE(0 {vdd} -25p 50p 50p 450p 1n)
Vclkb clkb_source 0 PULSE({vdd} 0 -25p 50p 50p 450p 1n)
Vclkpre clkpre_source 0 PULSE(0 {vdd} 725p 50p 50p 450p 1n)
Vclkpreb clkpreb_source 0 PULSE({vdd} 0 725p 50p 50p 450p 1n)
Rclk clk_source clk 50
Rclkb clkb_source clkb 50
Rclkpre clkpre_source clkpre 50
Rclkpreb clkpreb_source clkpreb 50
Xbck clk cki vdd 0 mt_clkbuf
Xbckb clkb ckib vdd 0 mt_clkbuf
Xbckq clkpre ckq vdd 0 mt_clkbuf
Xbckqb clkpreb ckqb vdd 0 mt_clkbuf

* input pair at a 1.2 V common mode
Vxp xp 0 {1.2+vd/2}
Vxn xn 0 {1.2-vd/2}

* return-to-zero data as the samplers give it: CPRE valid over [-100, 250), C1 over [150, 500)
Vdpre dpre_source 0 PULSE(0 {vdd*dpre} 875p 50p 50p 325p 1n)
Vdpreb dpreb_source 0 PULSE(0 {vdd*(1-dpre)} 875p 50p 50p 325p 1n)
Vd1 d1_source 0 PULSE(0 {vdd*dc1} 125p 50p 50p 325p 1n)
Vd1b d1b_source 0 PULSE(0 {vdd*(1-dc1)} 125p 50p 50p 325p 1n)
* each through a clock buffer as well, so that the data keep their place in the buffered window at every corner
Rdpre dpre_source dpre_r 50
Rdpreb dpreb_source dpreb_r 50
Rd1 d1_source d1_r 50
Rd1b d1b_source d1b_r 50
Xbdpre dpre_r dpre vdd 0 mt_clkbuf
Xbdpreb dpreb_r dpreb vdd 0 mt_clkbuf
Xbd1 d1_r d1 vdd 0 mt_clkbuf
Xbd1b d1b_r d1b vdd 0 mt_clkbuf

* static data and sign for C2, C3
Vd2 d2 0 {vdd*dc2}
Vd2b d2b 0 {vdd*(1-dc2)}
Vd3 d3 0 {vdd*dc3}
Vd3b d3b 0 {vdd*(1-dc3)}
Vlow low 0 0

* codes as DC levels
Vpre0 pre0 0 {vdd*(cpre-2*floor(cpre/2))}
Vpre1 pre1 0 {vdd*(floor(cpre/2)-2*floor(cpre/4))}
Vpre2 pre2 0 {vdd*(floor(cpre/4)-2*floor(cpre/8))}
Vpre3 pre3 0 {vdd*(floor(cpre/8)-2*floor(cpre/16))}
Vpre4 pre4 0 {vdd*(floor(cpre/16)-2*floor(cpre/32))}
Vpre5 pre5 0 {vdd*floor(cpre/32)}
Vc10 c10 0 {vdd*(cc1-2*floor(cc1/2))}
Vc11 c11 0 {vdd*(floor(cc1/2)-2*floor(cc1/4))}
Vc12 c12 0 {vdd*(floor(cc1/4)-2*floor(cc1/8))}
Vc13 c13 0 {vdd*(floor(cc1/8)-2*floor(cc1/16))}
Vc14 c14 0 {vdd*(floor(cc1/16)-2*floor(cc1/32))}
Vc15 c15 0 {vdd*floor(cc1/32)}
Vc20 c20 0 {vdd*(cc2-2*floor(cc2/2))}
Vc21 c21 0 {vdd*(floor(cc2/2)-2*floor(cc2/4))}
Vc22 c22 0 {vdd*(floor(cc2/4)-2*floor(cc2/8))}
Vc23 c23 0 {vdd*(floor(cc2/8)-2*floor(cc2/16))}
Vc24 c24 0 {vdd*floor(cc2/16)}
Vc30 c30 0 {vdd*(cc3-2*floor(cc3/2))}
Vc31 c31 0 {vdd*(floor(cc3/2)-2*floor(cc3/4))}
Vc32 c32 0 {vdd*(floor(cc3/4)-2*floor(cc3/8))}
Vc33 c33 0 {vdd*(floor(cc3/8)-2*floor(cc3/16))}
Vc34 c34 0 {vdd*floor(cc3/16)}

* the bias block as the lane has it, 100 uA in; its odd-path outputs and the other two into dummy loads
Ibias vbias ibias 100u
Rbias vbias ibias 100k
Xbias ibias ibc ibg iin iin_o refpre refpre_o refc1 refc1_o refc2 refc2_o refc3 refc3_o refmg refmg_o
+ vbias 0 mt_bias
Rbc ibc 0 10k
Rbg ibg 0 10k
Rsumo iin_o 0 10k
Rpreo refpre_o 0 10k
Rc1o refc1_o 0 10k
Rc2o refc2_o 0 10k
Rc3o refc3_o 0 10k
Rmgo refmg_o 0 10k

* C2 and C3 signs positive; margin DAC at code 0 over no window (MG_0..MG_5 and MW_0, MW_1 low)
Xsummer xp xn intp intn cki ckib ckq ckqb dpre dpreb d1 d1b d2 d2b d3 d3b low low
+ low low low low low low low low
+ iin ipre iprec ic1 ic1c ic2 ic2c ic3 ic3c img imgc vdd 0 mt_summer
Xpre pre0 pre1 pre2 pre3 pre4 pre5 ipre iprec refpre 0 mt_tapdac6
Xc1 c10 c11 c12 c13 c14 c15 ic1 ic1c refc1 0 mt_tapdac6
Xc2 c20 c21 c22 c23 c24 ic2 ic2c refc2 0 mt_tapdac5
Xc3 c30 c31 c32 c33 c34 ic3 ic3c refc3 0 mt_tapdac5
* margin DAC as in the path: bit 0 held low, the magnitude on bits 1 to 5
Xmg low low low low low low img imgc refmg 0 mt_tapdac6

* the main and early samplers as the integrator's load, as in the lane (main on CKIB, early on CKQB, mid trim)
Xsam intp intn ckib mp mn low low low low vdd vdd 0 mt_strongarm
Xsae intp intn ckqb ep en low low low low vdd vdd 0 mt_strongarm

.control
set num_threads=1
* each run is one column of these tables; in the third integration the early instant is the buffered CKQB's rise
* (about 2.33 ns at tt) and the main one the buffered CKIB's rise (about 2.58 ns), where the lane's samplers fire
compose table_cpre values 0 0 24 40 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose table_dpre values 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose table_cc1 values 0 0 0 0 0 0 24 40 0 0 0 0 0 0 0 0 0 0
compose table_dc1 values 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1
compose table_cc2 values 0 0 0 0 0 0 0 0 0 0 8 24 0 0 0 0 0 0
compose table_dc2 values 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1
compose table_cc3 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 8 24 0 0
compose table_dc3 values 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 1 1 1
let table_vd = vector(18)*0
let table_vd[16] = 0.02
let table_vd[17] = -0.02
let main = vector(18)
let early = vector(18)
* columns 4, 8 and 12 have column 0's setting (every code 0, every data high, no input): taken from it below
compose runs values 0 1 2 3 5 6 7 9 10 11 13 14 15 16 17
let n = 0
while n < 15
  let k = runs[n]
  let value = table_cpre[k]
  alterparam cpre = $&value
  let value = table_dpre[k]
  alterparam dpre = $&value
  let value = table_cc1[k]
  alterparam cc1 = $&value
  let value = table_dc1[k]
  alterparam dc1 = $&value
  let value = table_cc2[k]
  alterparam cc2 = $&value
  let value = table_dc2[k]
  alterparam dc2 = $&value
  let value = table_cc3[k]
  alterparam cc3 = $&value
  let value = table_dc3[k]
  alterparam dc3 = $&value
  let value = table_vd[k]
  alterparam vd = $&value
  reset
  tran 1p 2.8n
  let half = v(vdd)[0]/2
  meas tran te when v(ckqb)=$&half rise=1 td=2.1n
  meas tran tm when v(ckib)=$&half rise=1 td=2.3n
  let dv = v(intp)-v(intn)
  meas tran at_main find dv at=tm
  meas tran at_early find dv at=te
  let main[k] = at_main
  let early[k] = at_early
  let n = n + 1
end
let main[4] = main[0]
let main[8] = main[0]
let main[12] = main[0]
let early[4] = early[0]
let early[8] = early[0]
let early[12] = early[0]

* pedestal: code 0, data 1 less data 0; LSB: a data-1 tap's pull on INTP - INTN per code step
let ped_pre_mv = 1e3*(main[0]-main[1])
let ped_c1_mv = 1e3*(main[4]-main[5])
let ped_c2_mv = 1e3*(main[8]-main[9])
let ped_c3_mv = 1e3*(main[12]-main[13])
let lsb_pre_mv = 1e3*(main[2]-main[3])/16
let lsb_c1_mv = 1e3*(main[6]-main[7])/16
let lsb_c2_mv = 1e3*(main[10]-main[11])/16
let lsb_c3_mv = 1e3*(main[14]-main[15])/16
let lsb_pre_early_mv = 1e3*(early[2]-early[3])/16
let lsb_c1_early_mv = 1e3*(early[6]-early[7])/16
let lsb_c2_early_mv = 1e3*(early[10]-early[11])/16
let lsb_c3_early_mv = 1e3*(early[14]-early[15])/16
let int_gain = (main[16]-main[17])/0.04
let int_gain_early = (early[16]-early[17])/0.04
print ped_pre_mv ped_c1_mv ped_c2_mv ped_c3_mv
print lsb_pre_mv lsb_c1_mv lsb_c2_mv lsb_c3_mv
* CPRE acts over the first half alone, so its weight at the main instant is what the early one saw, held (review L6)
let cpre_main_over_early = lsb_pre_mv/lsb_pre_early_mv
print lsb_pre_early_mv lsb_c1_early_mv lsb_c2_early_mv lsb_c3_early_mv
print cpre_main_over_early
print int_gain int_gain_early
.endc
.end
