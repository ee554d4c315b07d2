* mt_bias behavioural view
.subckt mt_bias_beh IBIAS IB_CTLE IB_GCA IB_SUME IB_SUMO IB_PREE IB_PREO IB_C1E IB_C1O IB_C2E IB_C2O
+ IB_C3E IB_C3O IB_MGE IB_MGO VDD VSS
.param kdiode=1.54m vth=0.55 ratio=0.491 early=43 vknee=0.15

* input diode, about 0.82 V at 110 uA
Bdiode IBIAS VSS I = kdiode*pow(max(v(IBIAS,VSS)-vth,0),2) + 1n*v(IBIAS,VSS)
Cin IBIAS VSS 0.85p

* mirrored reference, half the input current less the mirror's systematic error
Bref ref VSS V = ratio*kdiode*pow(max(v(IBIAS,VSS)-vth,0),2)

* reference branch draws 50 uA from VDD; the gate line's MIM capacitor sits on VDD
Bbranch VDD VSS I = v(ref,VSS)
Cgate VDD VSS 0.8p

* each output sources a multiple of the reference from VDD (its fingers over the diode's 20), with the
* mirror's finite output resistance
Bctle VDD IB_CTLE I = v(ref,VSS)*tanh(max(v(VDD,IB_CTLE),0)/vknee)*(1+(v(VDD,IB_CTLE)-1.1)/early)
Bgca  VDD IB_GCA  I = v(ref,VSS)*tanh(max(v(VDD,IB_GCA),0)/vknee)*(1+(v(VDD,IB_GCA)-1.1)/early)
Bsume VDD IB_SUME I = v(ref,VSS)*tanh(max(v(VDD,IB_SUME),0)/vknee)*(1+(v(VDD,IB_SUME)-1.1)/early)
Bsumo VDD IB_SUMO I = v(ref,VSS)*tanh(max(v(VDD,IB_SUMO),0)/vknee)*(1+(v(VDD,IB_SUMO)-1.1)/early)
Bpree VDD IB_PREE I = 0.4*v(ref,VSS)*tanh(max(v(VDD,IB_PREE),0)/vknee)*(1+(v(VDD,IB_PREE)-1.1)/early)
Bpreo VDD IB_PREO I = 0.4*v(ref,VSS)*tanh(max(v(VDD,IB_PREO),0)/vknee)*(1+(v(VDD,IB_PREO)-1.1)/early)
Bc1e  VDD IB_C1E  I = 0.4*v(ref,VSS)*tanh(max(v(VDD,IB_C1E),0)/vknee)*(1+(v(VDD,IB_C1E)-1.1)/early)
Bc1o  VDD IB_C1O  I = 0.4*v(ref,VSS)*tanh(max(v(VDD,IB_C1O),0)/vknee)*(1+(v(VDD,IB_C1O)-1.1)/early)
Bc2e  VDD IB_C2E  I = 0.2*v(ref,VSS)*tanh(max(v(VDD,IB_C2E),0)/vknee)*(1+(v(VDD,IB_C2E)-1.1)/early)
Bc2o  VDD IB_C2O  I = 0.2*v(ref,VSS)*tanh(max(v(VDD,IB_C2O),0)/vknee)*(1+(v(VDD,IB_C2O)-1.1)/early)
Bc3e  VDD IB_C3E  I = 0.2*v(ref,VSS)*tanh(max(v(VDD,IB_C3E),0)/vknee)*(1+(v(VDD,IB_C3E)-1.1)/early)
Bc3o  VDD IB_C3O  I = 0.2*v(ref,VSS)*tanh(max(v(VDD,IB_C3O),0)/vknee)*(1+(v(VDD,IB_C3O)-1.1)/early)
Bmge  VDD IB_MGE  I = 0.95*v(ref,VSS)*tanh(max(v(VDD,IB_MGE),0)/vknee)*(1+(v(VDD,IB_MGE)-1.1)/early)
Bmgo  VDD IB_MGO  I = 0.95*v(ref,VSS)*tanh(max(v(VDD,IB_MGO),0)/vknee)*(1+(v(VDD,IB_MGO)-1.1)/early)

* drain capacitance of each output
Cctle IB_CTLE VSS 20f
Cgca  IB_GCA  VSS 20f
Csume IB_SUME VSS 20f
Csumo IB_SUMO VSS 20f
Cpree IB_PREE VSS 20f
Cpreo IB_PREO VSS 20f
Cc1e  IB_C1E  VSS 20f
Cc1o  IB_C1O  VSS 20f
Cc2e  IB_C2E  VSS 20f
Cc2o  IB_C2O  VSS 20f
Cc3e  IB_C3E  VSS 20f
Cc3o  IB_C3O  VSS 20f
Cmge  IB_MGE  VSS 20f
Cmgo  IB_MGO  VSS 20f
.ends
