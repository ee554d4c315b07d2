* mt_tapdac6 behavioural view
.subckt mt_tapdac6_beh B_0 B_1 B_2 B_3 B_4 B_5 IOUT IOUTC IREF VSS
+ ratio=0.0667 kd=0.5m vt=0.5 vsw=0.7 full=63

* reference: sink diode and the diode above it, about 1.3 V at 20 uA
BREF IREF VSS I = {kd}*pow(0.03*ln(1+exp((V(IREF,VSS)-0.45-{vt})/0.03)), 2)
CREF IREF VSS 60f

* bit switches, on above about 0.7 V
BCODE CODE VSS V = 1*(0.5+0.5*tanh((V(B_0,VSS)-{vsw})/0.05))
+ + 2*(0.5+0.5*tanh((V(B_1,VSS)-{vsw})/0.05))
+ + 4*(0.5+0.5*tanh((V(B_2,VSS)-{vsw})/0.05))
+ + 8*(0.5+0.5*tanh((V(B_3,VSS)-{vsw})/0.05))
+ + 16*(0.5+0.5*tanh((V(B_4,VSS)-{vsw})/0.05))
+ + 32*(0.5+0.5*tanh((V(B_5,VSS)-{vsw})/0.05))
RCODE CODE VSS 1meg

* one unit is IREF/15; IOUT takes the code, IOUTC the rest of full scale, each compliant down to about 0.4 V
BUNIT UNIT VSS V = {ratio}*{kd}*pow(0.03*ln(1+exp((V(IREF,VSS)-0.45-{vt})/0.03)), 2)
RUNIT UNIT VSS 1meg
BOUT IOUT VSS I = V(UNIT,VSS)*V(CODE,VSS)*tanh(max(V(IOUT,VSS),0)/0.12)
BOUTC IOUTC VSS I = V(UNIT,VSS)*({full}-V(CODE,VSS))*tanh(max(V(IOUTC,VSS),0)/0.12)
COUT IOUT VSS 8f
COUTC IOUTC VSS 30f

* gate loads
CB0 B_0 VSS 1f
CB1 B_1 VSS 1f
CB2 B_2 VSS 2f
CB3 B_3 VSS 4f
CB4 B_4 VSS 8f
CB5 B_5 VSS 16f
.ends mt_tapdac6_beh
