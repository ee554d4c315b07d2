mt_summer: common-mode droop of the integrator, four taps at full scale
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/mt_summer.spice
.include ../build/netlist/mt_tapdac6.spice
.include ../build/netlist/mt_tapdac5.spice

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

* input at its common mode, data static at 1, every tap into INTP
Vxp xp 0 1.2
Vxn xn 0 1.2
Vhigh high 0 {vdd}
Vlow low 0 0

* 50 uA from the bias block into each diode
Iin vbias iin 50u
Ipre vbias refpre 50u
Ic1 vbias refc1 50u
Ic2 vbias refc2 50u
Ic3 vbias refc3 50u

Xsummer xp xn intp intn cki ckib ckq ckqb high low high low high low high low low low
+ iin ipre ic1 ic2 ic3 vdd 0 mt_summer
Xpre high high high high high high ipre refpre 0 mt_tapdac6
Xc1 high high high high high high ic1 refc1 0 mt_tapdac6
Xc2 high high high high high ic2 refc2 0 mt_tapdac5
Xc3 high high high high high ic3 refc3 0 mt_tapdac5

* main and early StrongARM inputs
Csamplerp intp 0 10f
Csamplern intn 0 10f

.control
set num_threads=1
tran 1p 6n
let common = (v(intp)+v(intn))/2
let dv = v(intp)-v(intn)
meas tran cm_3 find common at=3.5n
meas tran cm_4 find common at=4.5n
meas tran cm_5 find common at=5.5n
meas tran dv_end find dv at=5.5n
meas tran dv_reset find dv at=5.99n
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
