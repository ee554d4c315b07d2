* mt_gca behavioural view
.subckt mt_gca_beh INP INN OUTP OUTN GAIN_0 GAIN_1 GAIN_2 GAIN_3 GAIN_4 CAL IB VDD VSS
* gain = gm RL/(1 + gm/(2 G)), G = g_zero + g_step code (12 + code units of the degeneration); outputs at 2/3 VDD
.param rload=600 gm_pair=4.97m g_zero=0.2083m g_step=17.36u tail_ratio=50

* bias diode; the tails mirror it 48 times
Vbias_sense IB bias_diode 0
Bbias_diode bias_diode VSS I = 1.4m*pow(max(v(bias_diode,VSS)-0.45,0),2) + 1n*v(bias_diode,VSS)
Btail tail VSS V = {tail_ratio}*i(Vbias_sense)
Rtail tail VSS 1meg

* reference divider and error amplifier, about 80 uA
Rhousekeeping VDD VSS 22.5k

* inputs through the pass gates, with the common-mode sense
Cin_p INP VSS 100f
Cin_n INN VSS 100f
Rsense_p INP input_cm 10k
Rsense_n INN input_cm 10k

* codes
Cgain_0 GAIN_0 VSS 3f
Cgain_1 GAIN_1 VSS 5f
Cgain_2 GAIN_2 VSS 10f
Cgain_3 GAIN_3 VSS 20f
Cgain_4 GAIN_4 VSS 40f
Ccal CAL VSS 5f
Bcode code VSS V = u(v(GAIN_0,VSS)-v(VDD,VSS)/2) + 2*u(v(GAIN_1,VSS)-v(VDD,VSS)/2)
+ + 4*u(v(GAIN_2,VSS)-v(VDD,VSS)/2) + 8*u(v(GAIN_3,VSS)-v(VDD,VSS)/2) + 16*u(v(GAIN_4,VSS)-v(VDD,VSS)/2)
Rcode code VSS 1meg
Bcal cal_on VSS V = u(v(CAL,VSS)-v(VDD,VSS)/2)
Rcal cal_on VSS 1meg

* degenerated transconductance; CAL shorts the input
Bgm gm_effective VSS V = {gm_pair}/(1+{gm_pair}/(2*({g_zero}+{g_step}*v(code,VSS))))
Rgm gm_effective VSS 1meg
Binput input VSS V = v(INP,INN)*(1-v(cal_on,VSS))
Rinput input VSS 1meg
Bsink_p OUTN VSS I = v(tail,VSS)/2*(1+tanh(v(gm_effective,VSS)*v(input,VSS)/max(v(tail,VSS),1u)))
Bsink_n OUTP VSS I = v(tail,VSS)/2*(1-tanh(v(gm_effective,VSS)*v(input,VSS)/max(v(tail,VSS),1u)))

* loads and the common-mode injection that leaves VDD/3 across each load
Rload_p VDD OUTP {rload}
Rload_n VDD OUTN {rload}
Binject_p VDD OUTP I = max(v(tail,VSS)/2 - v(VDD,VSS)/(3*{rload}), 0)
Binject_n VDD OUTN I = max(v(tail,VSS)/2 - v(VDD,VSS)/(3*{rload}), 0)
Cout_p OUTP VSS 57f
Cout_n OUTN VSS 57f
.ends mt_gca_beh
