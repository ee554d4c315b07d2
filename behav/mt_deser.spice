* mt_deser behavioural view
.subckt mt_deser_beh D CK CK4 Q_0 Q_1 Q_2 Q_3 VDD VSS
.param ron=1.5k

* gate loads
Cd D VSS 4f
Cck CK VSS 7f
Cck4 CK4 VSS 7f

* levels scaled to the supply, thresholds at VDD/2
Bdlevel dn 0 V = v(D,VSS)/max(v(VDD,VSS),0.5)
Bcklevel ckn 0 V = v(CK,VSS)/max(v(VDD,VSS),0.5)
Bck4level ck4n 0 V = v(CK4,VSS)/max(v(VDD,VSS),0.5)
Asense [dn ckn ck4n] [dd dck dck4] sense
.model sense adc_bridge(in_low=0.49 in_high=0.51 rise_delay=1p fall_delay=1p)

* shift register on the CK rise, first stage takes D
Ashift0 dd dck NULL NULL s0 NULL flop
Ashift1 s0 dck NULL NULL s1 NULL flop
Ashift2 s1 dck NULL NULL s2 NULL flop
Ashift3 s2 dck NULL NULL s3 NULL flop
.model flop d_dff(clk_delay=165p rise_delay=1p fall_delay=1p)

* output register on the CK4 rise, Q_0 oldest
Aword0 s3 dck4 NULL NULL w0 NULL wordflop
Aword1 s2 dck4 NULL NULL w1 NULL wordflop
Aword2 s1 dck4 NULL NULL w2 NULL wordflop
Aword3 s0 dck4 NULL NULL w3 NULL wordflop
.model wordflop d_dff(clk_delay=215p rise_delay=1p fall_delay=1p)

* output drivers follow the supply
Aout [w0 w1 w2 w3] [a0 a1 a2 a3] level
.model level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
Bq0up VDD Q_0 I = v(a0)*v(VDD,Q_0)/ron
Bq0dn Q_0 VSS I = (1-v(a0))*v(Q_0,VSS)/ron
Bq1up VDD Q_1 I = v(a1)*v(VDD,Q_1)/ron
Bq1dn Q_1 VSS I = (1-v(a1))*v(Q_1,VSS)/ron
Bq2up VDD Q_2 I = v(a2)*v(VDD,Q_2)/ron
Bq2dn Q_2 VSS I = (1-v(a2))*v(Q_2,VSS)/ron
Bq3up VDD Q_3 I = v(a3)*v(VDD,Q_3)/ron
Bq3dn Q_3 VSS I = (1-v(a3))*v(Q_3,VSS)/ron
Cq0 Q_0 VSS 4f
Cq1 Q_1 VSS 4f
Cq2 Q_2 VSS 4f
Cq3 Q_3 VSS 4f
.ends
