mt_summer: tap pedestals, tap weights per LSB and integrator gain
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/mt_summer.spice
.include ../build/netlist/mt_tapdac6.spice
.include ../build/netlist/mt_tapdac5.spice

.param vd=0 cpre=0 cc1=0 cc2=0 cc3=0 dpre=1 dc1=1 dc2=1 dc3=1

* supplies: the summer's own, and one for the bias currents
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}

* even-path clocks through 50 ohm, 50 ps edges
Vclk clk_source 0 PULSE(0 {vdd} -25p 50p 50p 450p 1n)
Vclkb clkb_source 0 PULSE({vdd} 0 -25p 50p 50p 450p 1n)
Vclkpre clkpre_source 0 PULSE(0 {vdd} 725p 50p 50p 450p 1n)
Vclkpreb clkpreb_source 0 PULSE({vdd} 0 725p 50p 50p 450p 1n)
Rclk clk_source cki 50
Rclkb clkb_source ckib 50
Rclkpre clkpre_source ckq 50
Rclkpreb clkpreb_source ckqb 50

* input pair at a 1.2 V common mode
Vxp xp 0 {1.2+vd/2}
Vxn xn 0 {1.2-vd/2}

* return-to-zero data as the samplers give it: CPRE valid over [-100, 250), C1 over [150, 500)
Vdpre dpre_source 0 PULSE(0 {vdd*dpre} 875p 50p 50p 325p 1n)
Vdpreb dpreb_source 0 PULSE(0 {vdd*(1-dpre)} 875p 50p 50p 325p 1n)
Vd1 d1_source 0 PULSE(0 {vdd*dc1} 125p 50p 50p 325p 1n)
Vd1b d1b_source 0 PULSE(0 {vdd*(1-dc1)} 125p 50p 50p 325p 1n)
Rdpre dpre_source dpre 50
Rdpreb dpreb_source dpreb 50
Rd1 d1_source d1 50
Rd1b d1b_source d1b 50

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

* 50 uA from the bias block into each diode
Iin vbias iin 50u
Ipre vbias refpre 50u
Ic1 vbias refc1 50u
Ic2 vbias refc2 50u
Ic3 vbias refc3 50u

Xsummer xp xn intp intn cki ckib ckq ckqb dpre dpreb d1 d1b d2 d2b d3 d3b low low
+ iin ipre ic1 ic2 ic3 vdd 0 mt_summer
Xpre pre0 pre1 pre2 pre3 pre4 pre5 ipre refpre 0 mt_tapdac6
Xc1 c10 c11 c12 c13 c14 c15 ic1 refc1 0 mt_tapdac6
Xc2 c20 c21 c22 c23 c24 ic2 refc2 0 mt_tapdac5
Xc3 c30 c31 c32 c33 c34 ic3 refc3 0 mt_tapdac5

* main and early StrongARM inputs
Csamplerp intp 0 10f
Csamplern intn 0 10f

.control
set num_threads=1
* each run is one column of these tables; the third integration gives the early instant at 2.25 ns and the main one at 2.5 ns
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
let k = 0
while k < 18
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
  tran 1p 2.6n
  let dv = v(intp)-v(intn)
  meas tran at_main find dv at=2.5n
  meas tran at_early find dv at=2.25n
  let main[k] = at_main
  let early[k] = at_early
  let k = k + 1
end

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
print lsb_pre_early_mv lsb_c1_early_mv lsb_c2_early_mv lsb_c3_early_mv
print int_gain int_gain_early
.endc
.end
