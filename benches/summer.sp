mt_summer: integrator gain at the main instant over a 20 mV differential input held through the window
.include ../build/netlist/mt_summer.spice
.include ../build/netlist/mt_tapdac6.spice
.include ../build/netlist/mt_tapdac5.spice
.include ../build/netlist/mt_strongarm.spice
.include ../build/netlist/mt_clkbuf.spice
.include ../build/netlist/mt_bias.spice
.include ../build/netlist/mt_term.spice
.include ../build/netlist/mt_ctle.spice
.include ../build/netlist/mt_gca.spice

.include summer_slice.sp

* the lane's reference codes (CTLE 7, GAIN 15), as in path_offset.sp; at the trained CTLE 4, GAIN 11 the ss
* gain was the same to 1e-4 and the input common mode to 0.1 mV
.param ctle=7 gain=15

* supply, the lane's bias current into one bias block, clocks with 50 ps edges; CLK rises at 0.5, 1.5, ... ns
Vdd vdd 0 {vdd}
ibias vdd ibias 100u
rbias vdd ibias 100k
xbias ibias ib_ctle ib_gca rsa rsb rpa rpb rqa rqb rra rrb rta rtb rma rmb vdd 0 mt_bias
Vclk clk 0 PULSE(0 {vdd} 0.475n 50p 50p 450p 1n)
Vclkb clkb 0 PULSE({vdd} 0 0.475n 50p 50p 450p 1n)
Vclkp clkp 0 PULSE(0 {vdd} 0.225n 50p 50p 450p 1n)
Vclkpb clkpb 0 PULSE({vdd} 0 0.225n 50p 50p 450p 1n)
xclk clk clkb clkp clkpb ck ckb ckp ckpb vdd clockbuffers

* front end in data mode, so that the summers' inputs sit at the GCA's own common mode and see its output
* resistance: a quiet transmitter (1.2 V through 50 ohm a side) at the pads, termination, CTLE, GCA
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
xgca ctp ctn xp xn g0 g1 g2 g3 g4 0 ib_gca vdd 0 mt_gca
* the wire to both summers, 20 fF a side
cwxp xp 0 20f
cwxn xn 0 20f

* two slices on the GCA, as the lane's two paths, held at +20 mV and -20 mV from the start; every tap at
* code 0 with its data low, the margin at magnitude 0
vap xap xp 10m
van xan xn -10m
vbp xbp xp -10m
vbn xbn xn 10m
xsa xap xan 0 0 0 0 0 ck ckb ckp ckpb rsa rpa rqa rra rta rma ipa ina vdd pathslice
xsb xbp xbn 0 0 0 0 0 ck ckb ckp ckpb rsb rpb rqb rrb rtb rmb ipb inb vdd pathslice

* KLU, as in summer_levels.sp
.options klu

.control
set num_threads=1
tran 2p 4.25n 0 10p
let half = v(vdd)[0]/2
* the fourth window's main instant (CKB rise, which fires the main samplers) and early instant (CKPB rise)
meas tran tm when v(ckb)=$&half rise=4
meas tran te when v(ckpb)=$&half rise=4
let da = v(ipa) - v(ina)
let db = v(ipb) - v(inb)
let cmx = (v(xp) + v(xn))/2
meas tran a find da at=tm
meas tran b find db at=tm
meas tran ae find da at=te
meas tran be find db at=te
* the GCA's output common mode at the operating point
meas tran x find cmx at=0
* gain over the 20 mV held, from +20 against -20 mV so that the offset and the taps' pedestal cancel
let gain = (a - b)/0.04
let gain_early = (ae - be)/0.04
let input_cm_v = x
print gain gain_early input_cm_v
.endc
.end
