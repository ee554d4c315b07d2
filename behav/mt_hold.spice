* mt_hold behavioural view
.subckt mt_hold_beh DM DE SEL CK Q QB VDD VSS
.param tau_clock=30p tau_data=70p tau_master=20p tau_slave=20p tau_output=140p rout=1k

* mux gates, select inverter and the first clock inverter
Cdm DM VSS 1.5f
Cde DE VSS 1.5f
Csel SEL VSS 4f
Cck CK VSS 6f

* the gates switch one inverter after the CK edge; the mux and input gates delay the data
Bclock clock VSS V = 0.5*(1 + tanh((v(CK,VSS) - 0.5*v(VDD,VSS))/0.04))
Rclock clock clocklag {tau_clock/1f}
Cclock clocklag VSS 1f
Bgate gate VSS V = 0.5*(1 + tanh((v(clocklag,VSS) - 0.5)/0.05))
Bselect select VSS V = 0.5*(1 + tanh((v(SEL,VSS) - 0.5*v(VDD,VSS))/0.04))
Bdata data VSS V = 0.5*(1 + tanh(((v(select,VSS)*v(DE,VSS) + (1 - v(select,VSS))*v(DM,VSS))
+ - 0.5*v(VDD,VSS))/0.04))
Rdata data datalag {tau_data/1f}
Cdata datalag VSS 1f

* master transparent while the gate is low, slave while it is high
Cmaster master VSS 1f
Bmaster VSS master I = 1f/tau_master*(1 - v(gate,VSS))*(v(datalag,VSS) - v(master,VSS))
Cslave slave VSS 1f
Bslave VSS slave I = 1f/tau_slave*v(gate,VSS)*(v(master,VSS) - v(slave,VSS))
Bstored stored VSS V = 0.5*(1 + tanh((v(slave,VSS) - 0.5)/0.05))
Routput stored outputlag {tau_output/1f}
Coutput outputlag VSS 1f

Bdriveq driveq VSS V = v(VDD,VSS)*0.5*(1 + tanh((v(outputlag,VSS) - 0.5)/0.05))
Bdriveqb driveqb VSS V = v(VDD,VSS) - v(driveq,VSS)
Bupq VDD Q I = max(v(driveq,VSS) - v(Q,VSS), 0)/rout
Bdnq Q VSS I = max(v(Q,VSS) - v(driveq,VSS), 0)/rout
Bupqb VDD QB I = max(v(driveqb,VSS) - v(QB,VSS), 0)/rout
Bdnqb QB VSS I = max(v(QB,VSS) - v(driveqb,VSS), 0)/rout
.ends mt_hold_beh
