* mt_term behavioural view
.subckt mt_term_beh PADP PADN VCM VDD VSS

* pad, ESD and resistor parasitics: 116 fF a side at tt
Cpad_p PADP VSS 116f
Cpad_n PADN VSS 116f

* ESD clamps, forward above VDD or below VSS
Bclamp_high_p PADP VDD I = 1e-12*(exp(min(v(PADP,VDD),1.0)/0.026)-1)
Bclamp_high_n PADN VDD I = 1e-12*(exp(min(v(PADN,VDD),1.0)/0.026)-1)
Bclamp_low_p VSS PADP I = 1e-12*(exp(min(v(VSS,PADP),1.0)/0.026)-1)
Bclamp_low_n VSS PADN I = 1e-12*(exp(min(v(VSS,PADN),1.0)/0.026)-1)

* termination to the centre tap
Rterm_p PADP VCM 50
Rterm_n PADN VCM 50

* centre tap decoupling
Ccentre VCM VSS 3.6p
.ends mt_term_beh
