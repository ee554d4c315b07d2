* mt_tapdac5 behavioural view
.subckt mt_tapdac5_beh B_0 B_1 B_2 B_3 B_4 IOUT IREF VSS
+ ratio=0.0667 kd=0.5m vt=0.5 vsw=0.7

* diode-connected reference, about 0.82 V at 50 uA
BREF IREF VSS I = {kd}*pow(0.03*ln(1+exp((V(IREF,VSS)-{vt})/0.03)), 2)
CREF IREF VSS 40f

* bit switches, on above about 0.7 V
BCODE CODE VSS V = 1*(0.5+0.5*tanh((V(B_0,VSS)-{vsw})/0.05))
+ + 2*(0.5+0.5*tanh((V(B_1,VSS)-{vsw})/0.05))
+ + 4*(0.5+0.5*tanh((V(B_2,VSS)-{vsw})/0.05))
+ + 8*(0.5+0.5*tanh((V(B_3,VSS)-{vsw})/0.05))
+ + 16*(0.5+0.5*tanh((V(B_4,VSS)-{vsw})/0.05))
RCODE CODE VSS 1meg

* binary sinks: LSB = ratio x IREF, compliant down to about 0.4 V
BOUT IOUT VSS I = {ratio}*{kd}*pow(0.03*ln(1+exp((V(IREF,VSS)-{vt})/0.03)), 2)
+ * V(CODE,VSS) * tanh(max(V(IOUT,VSS),0)/0.12) * (1 + 0.03*(V(IOUT,VSS)-1))
COUT IOUT VSS 15f

* gate loads
CB0 B_0 VSS 1f
CB1 B_1 VSS 1f
CB2 B_2 VSS 2f
CB3 B_3 VSS 4f
CB4 B_4 VSS 8f
.ends mt_tapdac5_beh
