whole-path offset with CAL on: front end, GCA with its inputs shorted, the even path's summer and samplers, with mismatch
.include ../build/netlist/mt_term.spice
.include ../build/netlist/mt_ctle.spice
.include ../build/netlist/mt_gca.spice
.include ../build/netlist/mt_summer.spice
.include ../build/netlist/mt_tapdac6.spice
.include ../build/netlist/mt_tapdac5.spice
.include ../build/netlist/mt_strongarm.spice
.include ../build/netlist/mt_clkbuf.spice
.include ../build/netlist/mt_bias.spice

* The offset that the OFFSET step's trims and margin DAC must cancel (reviews R6, S2): with CAL high the GCA's
* input pair sees its gates joined at the CTLE's common mode, so what reaches the decision points is the GCA's
* own offset times the summer's gain, the summer's offset, the bias mirrors' and the clocks' share. Every device
* carries its mismatch; the samplers at trim code 16 are the load, their own offset is not in these figures.
*
* Windows (the even path integrates while CK is high): 3 and 4 with every tap at code 0 and the taps' data
* first low then high, so that the code-0 pedestal cancels in their mean (the sequencer's search sees both
* data); 5 and 6 the same with 10 mV added at the summer's input, for the integrator's gain. The first two
* windows let the clock buffers and the integrator's reset settle.
* With every device nominal the samplers see about 1 mV, resolve slowly, and the main figure moves by up to
* 2 mV with the solver's tolerance; with mismatch they see tens of mV, and two tt samples agree with a run at
* reltol=1e-4 to 0.1 mV, so the default tolerance stands.

* KLU: a third less CPU than the default solver on this deck of about 1100 devices, figures the same to 1 uV
.options klu

* the lane's reference codes (CTLE 7, GAIN 15); OFFSET runs again at the trained GAIN. This line wins over --at.
.param ctle=7 gain=15

* one path as the lane has it: summer, tap and margin DACs, main and early samplers as the integrator's load.
* CPRE and C1 take return-to-zero data from two samplers standing for the other path's (inputs 50 mV apart);
* C2's and C3's data are static; all of them flip at t1 and back at t2, both in the reset half of the clock
.subckt path XP XN CKI CKIB CKQ CKQB IRSUM IRPRE IRC1 IRC2 IRC3 IRMG INTP INTN VDD t1=3.1n t2=5.1n
vdh dh 0 PWL(0 {1.6-0.025} {t1} {1.6-0.025} {t1+50p} {1.6+0.025} {t2} {1.6+0.025} {t2+50p} {1.6-0.025})
vdl dl 0 PWL(0 {1.6+0.025} {t1} {1.6+0.025} {t1+50p} {1.6-0.025} {t2} {1.6-0.025} {t2+50p} {1.6+0.025})
xsoe dh dl CKQ dpre dpreb 0 0 0 0 VDD VDD 0 mt_strongarm
xsom dh dl CKI d1 d1b 0 0 0 0 VDD VDD 0 mt_strongarm
vd2 d2 0 PWL(0 0 {t1} 0 {t1+50p} {vdd} {t2} {vdd} {t2+50p} 0)
vd2b d2b 0 PWL(0 {vdd} {t1} {vdd} {t1+50p} 0 {t2} 0 {t2+50p} {vdd})
vd3 d3 0 PWL(0 0 {t1} 0 {t1+50p} {vdd} {t2} {vdd} {t2+50p} 0)
vd3b d3b 0 PWL(0 {vdd} {t1} {vdd} {t1+50p} 0 {t2} 0 {t2+50p} {vdd})
* every tap code, the margin's magnitude, sign and window select at 0: the margin DAC is off
vlow lo 0 0
xsum XP XN INTP INTN CKI CKIB CKQ CKQB dpre dpreb d1 d1b d2 d2b d3 d3b lo lo lo lo lo lo lo lo lo lo
+ IRSUM ipre iprec ic1 ic1c ic2 ic2c ic3 ic3c img imgc VDD 0 mt_summer
xdpre lo lo lo lo lo lo ipre iprec IRPRE 0 mt_tapdac6
xdc1 lo lo lo lo lo lo ic1 ic1c IRC1 0 mt_tapdac6
xdc2 lo lo lo lo lo ic2 ic2c IRC2 0 mt_tapdac5
xdc3 lo lo lo lo lo ic3 ic3c IRC3 0 mt_tapdac5
xdmg 0 lo lo lo lo lo img imgc IRMG 0 mt_tapdac6
* main sampler at the end of integration, early one half way; trims at code 16, their zero
xsam INTP INTN CKIB mp mn 0 0 0 0 VDD VDD 0 mt_strongarm
xsae INTP INTN CKQB ep en 0 0 0 0 VDD VDD 0 mt_strongarm
.ends path

* supply, the lane's bias current, clocks from 50 ohm with 50 ps edges into mt_clkbuf; CLK rises at 0.5, 1.5, ... ns
Vdd vdd 0 {vdd}
ibias vdd ibias 100u
rbias vdd ibias 100k
Vclk clk_s 0 PULSE(0 {vdd} 0.475n 50p 50p 450p 1n)
Vclkb clkb_s 0 PULSE({vdd} 0 0.475n 50p 50p 450p 1n)
Vclkp clkp_s 0 PULSE(0 {vdd} 0.225n 50p 50p 450p 1n)
Vclkpb clkpb_s 0 PULSE({vdd} 0 0.225n 50p 50p 450p 1n)
Rclk clk_s clk 50
Rclkb clkb_s clkb 50
Rclkp clkp_s clkp 50
Rclkpb clkpb_s clkpb 50
xbck clk ck vdd 0 mt_clkbuf
xbckb clkb ckb vdd 0 mt_clkbuf
xbckp clkp ckp vdd 0 mt_clkbuf
xbckpb clkpb ckpb vdd 0 mt_clkbuf
xbias ibias ib_ctle ib_gca ib_sume ib_sumo ib_pree ib_preo ib_c1e ib_c1o ib_c2e ib_c2o ib_c3e ib_c3o
+ ib_mge ib_mgo vdd 0 mt_bias

* front end: a quiet transmitter (1.2 V through 50 ohm a side) at the pads, termination, CTLE, GCA with CAL high
vtx tx 0 1.2
rtxp tx padp 50
rtxn tx padn 50
xterm padp padn vcm vdd 0 mt_term
xctle padp padn ctp ctn c0 c1 c2 ib_ctle vdd 0 mt_ctle
cwctp ctp 0 10f
cwctn ctn 0 10f
vc0 c0 0 {vdd*(floor(ctle/1)-2*floor(ctle/2))}
vc1 c1 0 {vdd*(floor(ctle/2)-2*floor(ctle/4))}
vc2 c2 0 {vdd*floor(ctle/4)}
vg0 g0 0 {vdd*(floor(gain/1)-2*floor(gain/2))}
vg1 g1 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
vg2 g2 0 {vdd*(floor(gain/4)-2*floor(gain/8))}
vg3 g3 0 {vdd*(floor(gain/8)-2*floor(gain/16))}
vg4 g4 0 {vdd*floor(gain/16)}
vcal cal 0 {vdd}
xgca ctp ctn xpg xng g0 g1 g2 g3 g4 cal ib_gca vdd 0 mt_gca

* 10 mV differential added at the summers' inputs from 4.2 ns (the reset half after window 4), for the gain
vinp xp xpg PWL(0 0 4.2n 0 4.25n 5m)
vinn xn xng PWL(0 0 4.2n 0 4.25n -5m)
* the wire to both paths, 20 fF a side
cwxp xp 0 20f
cwxn xn 0 20f

* even path, measured; odd path, clocks swapped, as the load the lane puts on the GCA, clocks and bias
xpe xp xn ck ckb ckp ckpb ib_sume ib_pree ib_c1e ib_c2e ib_c3e ib_mge inte intne vdd path
xpo xp xn ckb ck ckpb ckp ib_sumo ib_preo ib_c1o ib_c2o ib_c3o ib_mgo into intno vdd path t1=3.6n t2=5.6n

.control
set num_threads=1
tran 2p 6.25n 0 10p
let half = v(vdd)[0]/2
let dint = v(inte) - v(intne)
let dgca = v(xpg) - v(xng)
* each window's early instant (CKPB rise) and main instant (CKB rise), windows 3 to 6
let k = 3
let dm = vector(7)
let de = vector(7)
while k < 7
  meas tran te when v(ckpb)=$&half rise=$&k
  meas tran tm when v(ckb)=$&half rise=$&k
  meas tran a find dint at=tm
  meas tran b find dint at=te
  let dm[k] = a
  let de[k] = b
  let k = k + 1
end
* the GCA's own output offset, its mean over windows 3 and 4
meas tran gca_mean avg dgca from=2.5n to=4.2n
* offset at the decision points: the mean over the taps' data low and high; the integrator's gain from the 10 mV
let path_offset_main_mv = 1e3*(dm[3]+dm[4])/2
let path_offset_early_mv = 1e3*(de[3]+de[4])/2
let path_gain_main = 1e3*((dm[5]+dm[6])/2 - (dm[3]+dm[4])/2)/10
let path_gain_early = 1e3*((de[5]+de[6])/2 - (de[3]+de[4])/2)/10
let path_offset_main_in_mv = path_offset_main_mv/path_gain_main
let path_offset_early_in_mv = path_offset_early_mv/path_gain_early
let gca_offset_mv = 1e3*gca_mean
* half the difference between the taps' data high and low, the code-0 pedestal the offset search also meets
let path_pedestal_main_mv = 1e3*(dm[4]-dm[3])/2
let path_pedestal_early_mv = 1e3*(de[4]-de[3])/2
print path_offset_main_mv path_offset_early_mv
print path_gain_main path_gain_early path_offset_main_in_mv path_offset_early_in_mv gca_offset_mv
print path_pedestal_main_mv path_pedestal_early_mv
.endc
.end
