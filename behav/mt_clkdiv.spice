* mt_clkdiv behavioural view
.subckt mt_clkdiv_beh CK RSTB CK2 CK4 WCLK CKD VDD VSS
.param ron_ck=600 ron_wclk=500

* clock and reset gate loads (the divider's buffer and the capture-clock chain)
Cck CK VSS 10f
Crstb RSTB VSS 3f

* levels scaled to the supply, thresholds at VDD/2
Bcklevel ckn 0 V = v(CK,VSS)/max(v(VDD,VSS),0.5)
Brstlevel rstn 0 V = v(RSTB,VSS)/max(v(VDD,VSS),0.5)
Asense [ckn rstn] [dck drstb] sense
.model sense adc_bridge(in_low=0.49 in_high=0.51 rise_delay=1p fall_delay=1p)

* two-bit counter on the CK fall, reset asynchronous
Ackinvert dck dckb inverter
Arstinvert drstb drst inverter
.model inverter d_inverter(rise_delay=25p fall_delay=25p)
Adiv2 dck2b dckb NULL drst dck2 dck2b flop2
Atoggle4 [dck2 dck4] dnext4 toggle
.model toggle d_xor(rise_delay=40p fall_delay=40p)
Adiv4 dnext4 dckb NULL drst dck4 dck4b flop4

* CK4 rises about 160 ps and falls about 225 ps after the CK fall, as the transistor cell at tt
.model flop2 d_dff(clk_delay=90p reset_delay=500p rise_delay=1p fall_delay=60p)
.model flop4 d_dff(clk_delay=105p reset_delay=500p rise_delay=1p fall_delay=65p)

* output drivers follow the supply
Awordclock dck4 dwclk wordclock
.model wordclock d_inverter(rise_delay=145p fall_delay=120p)
Aout [dck2 dck4 dwclk] [s2 s4 sw] level
.model level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=25p t_fall=25p)
Bck2up VDD CK2 I = v(s2)*v(VDD,CK2)/ron_ck
Bck2dn CK2 VSS I = (1-v(s2))*v(CK2,VSS)/ron_ck
Bck4up VDD CK4 I = v(s4)*v(VDD,CK4)/ron_ck
Bck4dn CK4 VSS I = (1-v(s4))*v(CK4,VSS)/ron_ck
Bwclkup VDD WCLK I = v(sw)*v(VDD,WCLK)/ron_wclk
Bwclkdn WCLK VSS I = (1-v(sw))*v(WCLK,VSS)/ron_wclk
* capture clock: CK delayed about 160 ps, as the four-inverter chain at tt with its load
Ackdelay dck dckd capture
.model capture d_buffer(rise_delay=135p fall_delay=135p)
Ackd [dckd] [sd] level
Bckdup VDD CKD I = v(sd)*v(VDD,CKD)/ron_wclk
Bckddn CKD VSS I = (1-v(sd))*v(CKD,VSS)/ron_wclk
Cckd CKD VSS 20f
Cck2 CK2 VSS 6f
Cck4 CK4 VSS 10f
Cwclk WCLK VSS 8f
.ends
