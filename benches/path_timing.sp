magpie-tap path timing: hold flops, deserialisers' capture and C3's windows
* Both paths' main decisions as return-to-zero pulses into their SR latches and hold flops, the four clocks
* through their buffers from 50 ohm, the divider with its reset, both deserialisers, lane loads.
* Each path's decisions alternate, so both hold flops change once a period, rising and falling in turn.
.include ../build/netlist/mt_clkbuf.spice
.include ../build/netlist/mt_srlatch.spice
.include ../build/netlist/mt_hold.spice
.include ../build/netlist/mt_clkdiv.spice
.include ../build/netlist/mt_deser.spice

* KLU: 7 to 19 % less CPU than the default solver on this deck, margins the same to 0.005 ps
.options klu

Vdd vdd 0 {vdd}

* four phases through 50 ohm, 50 ps edges, first CLK rise at 2 ns as in the lane
Vclk clk_src 0 PULSE(0 {vdd} 1.975n 50p 50p 450p 1n)
Vclkb clkb_src 0 PULSE(0 {vdd} 2.475n 50p 50p 450p 1n)
Vclkpre clkpre_src 0 PULSE(0 {vdd} 1.725n 50p 50p 450p 1n)
Vclkpreb clkpreb_src 0 PULSE(0 {vdd} 2.225n 50p 50p 450p 1n)
Rclk clk_src clk 50
Rclkb clkb_src clkb 50
Rclkpre clkpre_src clkpre 50
Rclkpreb clkpreb_src clkpreb 50
Xbck clk ck vdd 0 mt_clkbuf
Xbckb clkb ckb vdd 0 mt_clkbuf
Xbckp clkpre ckp vdd 0 mt_clkbuf
Xbckpb clkpreb ckpb vdd 0 mt_clkbuf
* the rest of each phase's lane load (summers, the other samplers), as the clock buffer bench
Cck ck 0 440f
Cckb ckb 0 460f
Cckp ckp 0 460f
Cckpb ckpb 0 460f

* main samplers' outputs as return-to-zero pulses through 200 ohm: each rises about 250 ps after its
* sampler's clock pin rises (buffer and resolve) and falls as the clock falls; decisions alternate,
* even path on CLKB (first rise 2.5 ns), odd path on CLK (3 ns)
Vspe spe_src 0 PULSE(0 {vdd} 2.73n 40p 40p 330p 2n)
Vsne sne_src 0 PULSE(0 {vdd} 3.73n 40p 40p 330p 2n)
Vspo spo_src 0 PULSE(0 {vdd} 3.23n 40p 40p 330p 2n)
Vsno sno_src 0 PULSE(0 {vdd} 4.23n 40p 40p 330p 2n)
Rspe spe_src mpe 200
Rsne sne_src mne 200
Rspo spo_src mpo 200
Rsno sno_src mno 200

* latches and hold flops (even on CKPB, odd on CKP)
Xsrme mpe mne d2e d2be vdd 0 mt_srlatch
Xsrmo mpo mno d2o d2bo vdd 0 mt_srlatch
Vsel sel 0 0
Xholde d2e 0 sel ckpb hqe hqbe vdd 0 mt_hold
Xholdo d2o 0 sel ckp hqo hqbo vdd 0 mt_hold

* lane loads: samplers' outputs drive the other path's C1 switches, latches the own C2 switches,
* hold flops the other path's C3 switches; each switch pair is two lvt gates of 2/0.15 um
Vintlevel intlevel 0 1.5
.subckt switchgates G VSS INT
XMa INT G INT VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
XMb INT G INT VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1
.ends
Xlmpe mpe 0 intlevel switchgates
Xlmne mne 0 intlevel switchgates
Xlmpo mpo 0 intlevel switchgates
Xlmno mno 0 intlevel switchgates
Xld2e d2e 0 intlevel switchgates
Xld2be d2be 0 intlevel switchgates
Xld2o d2o 0 intlevel switchgates
Xld2bo d2bo 0 intlevel switchgates
Xlhqe hqe 0 intlevel switchgates
Xlhqbe hqbe 0 intlevel switchgates
Xlhqo hqo 0 intlevel switchgates
Xlhqbo hqbo 0 intlevel switchgates
* the main samplers' routes to the other path's C1 switches, as mt_path's wire estimate on D1 and D1B
Cwmpe mpe 0 15f
Cwmne mne 0 15f
Cwmpo mpo 0 15f
Cwmno mno 0 15f
Cwhqe hqe 0 10f
Cwhqbe hqbe 0 10f
Cwhqo hqo 0 10f
Cwhqbo hqbo 0 10f

* divider with its reset released at 4.5 ns, and both deserialisers on its capture clock CKD, as in the lane
Vrstb rstb 0 PWL(0 0 4.5n 0 4.55n {vdd})
Xdiv ck rstb ck2 ck4 wclk ckd vdd 0 mt_clkdiv
Xdese hqe ckd ck4 dout_0 dout_2 dout_4 dout_6 vdd 0 mt_deser
Xdeso hqo ckd ck4 dout_1 dout_3 dout_5 dout_7 vdd 0 mt_deser
Cwclk wclk 0 50f
Cdout0 dout_0 0 20f
Cdout1 dout_1 0 20f
Cdout2 dout_2 0 20f
Cdout3 dout_3 0 20f
Cdout4 dout_4 0 20f
Cdout5 dout_5 0 20f
Cdout6 dout_6 0 20f
Cdout7 dout_7 0 20f

.control
set num_threads=1
save v(vdd) v(ck) v(ckb) v(ckp) v(ckd) v(hqe) v(hqo) v(hqbe) v(hqbo)
tran 2p 18n
let half = v(vdd)[0]/2
let capture = v(ckd)

* deserialisers' capture: both hold flops against each CKD rise from 7 ns on
let setup = 1
let hold = 1
let d3 = 1
let d3b = 1
let edge = 6
while edge le 14
  meas tran tcap when capture=$&half rise=$&edge
  let before = tcap - 1.5n
  let after = tcap + 1.5n
  meas tran elast when v(hqe)=$&half cross=last from=$&before to=$&tcap
  meas tran olast when v(hqo)=$&half cross=last from=$&before to=$&tcap
  meas tran enext when v(hqe)=$&half cross=1 from=$&tcap to=$&after
  meas tran onext when v(hqo)=$&half cross=1 from=$&tcap to=$&after
  let setup = min(setup, tcap - max(elast, olast))
  let hold = min(hold, min(enext, onext) - tcap)

* C3's data: the odd hold flop over the even path's window [CK rise, CK fall), the even one over
* the odd path's [CKB rise, CKB fall); a change inside a window counts negative
  meas tran wstart when v(ck)=$&half rise=$&edge
  meas tran wend when v(ck)=$&half fall=$&edge
  let before = wend - 1.5n
  let after = wstart + 1.5n
  meas tran olast when v(hqo)=$&half cross=last from=$&before to=$&wend
  meas tran onext when v(hqo)=$&half cross=1 from=$&wstart to=$&after
  let d3 = min(d3, min(wstart - olast, onext - wend))
  meas tran olast when v(hqbo)=$&half cross=last from=$&before to=$&wend
  meas tran onext when v(hqbo)=$&half cross=1 from=$&wstart to=$&after
  let d3b = min(d3b, min(wstart - olast, onext - wend))
  meas tran wstart when v(ckb)=$&half rise=$&edge
  meas tran wend when v(ckb)=$&half fall=$&edge
  let before = wend - 1.5n
  let after = wstart + 1.5n
  meas tran elast when v(hqe)=$&half cross=last from=$&before to=$&wend
  meas tran enext when v(hqe)=$&half cross=1 from=$&wstart to=$&after
  let d3 = min(d3, min(wstart - elast, enext - wend))
  meas tran elast when v(hqbe)=$&half cross=last from=$&before to=$&wend
  meas tran enext when v(hqbe)=$&half cross=1 from=$&wstart to=$&after
  let d3b = min(d3b, min(wstart - elast, enext - wend))
  let edge = edge + 1
end
let des_setup_margin_ps = 1e12*setup
let des_hold_margin_ps = 1e12*hold
let d3_margin_ps = 1e12*d3
* the same for the complementary outputs, which the C3 switches take as D3B
let d3b_margin_ps = 1e12*d3b

* capture delay CK to CKD, and the odd hold flop's clock to Q (both edges) from CKP
meas tran tck when v(ck)=$&half rise=10
meas tran tckd when v(ckd)=$&half rise=10
let capture_delay_ps = 1e12*(tckd - tck)
meas tran tckp when v(ckp)=$&half rise=10
meas tran tq1 when v(hqo)=$&half cross=1 from=$&tckp to=16n
meas tran tckp2 when v(ckp)=$&half rise=11
meas tran tq2 when v(hqo)=$&half cross=1 from=$&tckp2 to=17n
let hold_c2q_ps = 1e12*max(tq1 - tckp, tq2 - tckp2)
print des_setup_margin_ps des_hold_margin_ps d3_margin_ps d3b_margin_ps capture_delay_ps hold_c2q_ps
.endc
.end
