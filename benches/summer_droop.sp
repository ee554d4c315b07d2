mt_summer: common-mode droop of the integrator, four taps at full scale
.include ../build/netlist/mt_summer.spice
.include ../build/netlist/mt_tapdac6.spice
.include ../build/netlist/mt_tapdac5.spice
.include ../build/netlist/mt_bias.spice
.include ../build/netlist/mt_strongarm.spice
.include ../build/netlist/mt_clkbuf.spice

* supplies: the summer's own, and one for the bias block
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}

* even-path clocks from 50 ohm with 50 ps edges into mt_clkbuf, one a phase as in the lane
Vclk clk_source 0 PULSE(0 {vdd} -25p 50p 50p 450p 1n)
Vclkb clkb_source 0 PULSE({vdd} 0 -25p 50p 50p 450p 1n)
Vclkpre clkpre_source 0 PULSE(0 {vdd} 725p 50p 50p 450p 1n)
Vclkpreb clkpreb_source 0 PULSE({vdd} 0 725p 50p 50p 450p 1n)
* (the buffers on a supply of their own, so that idd_summer_ua stays the summer's)
Vck vck 0 {vdd}
Rclk clk_source clk 50
Rclkb clkb_source clkb 50
Rclkpre clkpre_source clkpre 50
Rclkpreb clkpreb_source clkpreb 50
Xbck clk cki vck 0 mt_clkbuf
Xbckb clkb ckib vck 0 mt_clkbuf
Xbckq clkpre ckq vck 0 mt_clkbuf
Xbckqb clkpreb ckqb vck 0 mt_clkbuf

* input at its common mode, data static at 1, every tap into INTP
Vxp xp 0 1.2
Vxn xn 0 1.2
Vhigh high 0 {vdd}
Vlow low 0 0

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
Xsummer xp xn intp intn cki ckib ckq ckqb high low high low high low high low low low
+ low low low low low low low low
+ iin ipre iprec ic1 ic1c ic2 ic2c ic3 ic3c img imgc vdd 0 mt_summer
Xpre high high high high high high ipre iprec refpre 0 mt_tapdac6
Xc1 high high high high high high ic1 ic1c refc1 0 mt_tapdac6
Xc2 high high high high high ic2 ic2c refc2 0 mt_tapdac5
Xc3 high high high high high ic3 ic3c refc3 0 mt_tapdac5
* margin DAC as in the path: bit 0 held low, the magnitude on bits 1 to 5
Xmg low low low low low low img imgc refmg 0 mt_tapdac6

* the main and early samplers as the integrator's load, as in the lane (main on CKIB, early on CKQB, mid trim)
* (on a supply of their own, so that idd_summer_ua stays the summer's)
Vsa vsa 0 {vdd}
Xsam intp intn ckib mp mn low low low low vsa vsa 0 mt_strongarm
Xsae intp intn ckqb ep en low low low low vsa vsa 0 mt_strongarm

.control
set num_threads=1
tran 1p 6.3n
let half = v(vdd)[0]/2
* the ends of three integrations (the buffered CKIB's rises) and the end of the reset after the last (CKI's rise)
meas tran t_3 when v(ckib)=$&half rise=1 td=3.3n
meas tran t_4 when v(ckib)=$&half rise=1 td=4.3n
meas tran t_5 when v(ckib)=$&half rise=1 td=5.3n
meas tran t_6 when v(cki)=$&half rise=1 td=5.8n
let t_r = t_6 - 1e-11
let common = (v(intp)+v(intn))/2
let dv = v(intp)-v(intn)
meas tran cm_3 find common at=t_3
meas tran cm_4 find common at=t_4
meas tran cm_5 find common at=t_5
meas tran dv_end find dv at=t_5
meas tran dv_reset find dv at=t_r
meas tran supply avg i(vdd) from=4n to=6n
meas tran bias avg i(vbias) from=4n to=6n
let droop_mv = 1e3*(v(vdd)[0]-min(min(cm_3, cm_4), cm_5))
let cm_at_sample_v = cm_5
let reset_residual_pct = 100*dv_reset/dv_end
let idd_summer_ua = -1e6*supply
let idd_bias_ua = -1e6*bias
print droop_mv cm_at_sample_v reset_residual_pct idd_summer_ua idd_bias_ua
.endc
.end
