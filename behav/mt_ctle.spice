* mt_ctle behavioural view
.subckt mt_ctle_beh INP INN OUTP OUTN CTLE_0 CTLE_1 CTLE_2 IB VDD VSS
* H(s) = A0 (1 + s tz)/(1 + s tz/r), tz = tau_unit (1 + code), r = 1 + gm RS/2, A0 = gm_dc RL
.param rload=320 gm_dc=1.88m ratio=4.0 tau_unit=110p tail_ratio=45

* bias diode; the tails mirror it 45 times
Vbias_sense IB bias_diode 0
Bbias_diode bias_diode VSS I = 1.4m*pow(max(v(bias_diode,VSS)-0.45,0),2) + 1n*v(bias_diode,VSS)
Btail tail VSS V = {tail_ratio}*i(Vbias_sense)
Rtail tail VSS 1meg

* input pair gates, Miller included
Cin_p INP VSS 60f
Cin_n INN VSS 60f

* code
Ccode_0 CTLE_0 VSS 4f
Ccode_1 CTLE_1 VSS 7f
Ccode_2 CTLE_2 VSS 14f
Bcode code VSS V = u(v(CTLE_0,VSS)-v(VDD,VSS)/2) + 2*u(v(CTLE_1,VSS)-v(VDD,VSS)/2) + 4*u(v(CTLE_2,VSS)-v(VDD,VSS)/2)
Rcode code VSS 1meg

* degeneration: pole of the low-pass state at tz/r
Ein input VSS INP INN 1
Clow low VSS 1p
Blow VSS low I = 1p*(v(input,VSS)-v(low,VSS))*{ratio}/({tau_unit}*(1+v(code,VSS)))
Bequalised equalised VSS V = v(low,VSS) + {ratio}*(v(input,VSS)-v(low,VSS))
Requalised equalised VSS 1meg

* pair current, limited by the tails
Bsink_p OUTN VSS I = v(tail,VSS)/2*(1+tanh({gm_dc}*v(equalised,VSS)/max(v(tail,VSS),1u)))
Bsink_n OUTP VSS I = v(tail,VSS)/2*(1-tanh({gm_dc}*v(equalised,VSS)/max(v(tail,VSS),1u)))

* loads
Rload_p VDD OUTP {rload}
Rload_n VDD OUTN {rload}
Cout_p OUTP VSS 40f
Cout_n OUTN VSS 40f
.ends mt_ctle_beh
