* mt_clkbuf behavioural view
.subckt mt_clkbuf_beh IN OUT VDD VSS
.param ron=44 tau=56p cpredrive=300f

* receiver gates, 68 fF on the 50 ohm source
Cin IN VSS 68f

* receiver threshold at VDD/2, then two stage delays
Bsense n0 VSS V = 0.5*(1+tanh(12*(v(IN,VSS)/max(v(VDD,VSS),0.5)-0.5)))
Rd1 n0 n1 1k
Cd1 n1 VSS {tau/1k}
Bsquare n2 VSS V = 0.5*(1+tanh(12*(v(n1,VSS)-0.5)))
Rd2 n2 n3 1k
Cd2 n3 VSS {tau/1k}
Bdrive s VSS V = 0.5*(1+tanh(12*(v(n3,VSS)-0.5)))

* driver as switched resistors, so VDD supplies the load charge
Bpullup VDD OUT I = v(s,VSS)*v(VDD,OUT)/ron
Bpulldown OUT VSS I = (1-v(s,VSS))*v(OUT,VSS)/ron
Cself OUT VSS 100f

* receiver and driver gate charge and crowbar, drawn once a cycle from VDD
Bpredrive VDD VSS I = 0.5*cpredrive*v(VDD,VSS)*abs(ddt(v(n3,VSS)))
.ends
