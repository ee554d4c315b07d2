* mt_srlatch behavioural view
.subckt mt_srlatch_beh S R Q QB VDD VSS
.param tau_gate=130p rout=1.2k

* input inverter gates
Cs S VSS 3.5f
Cr R VSS 3.5f

Bset set VSS V = 0.5*(1 + tanh((v(S,VSS) - 0.5*v(VDD,VSS))/0.04))
Breset reset VSS V = 0.5*(1 + tanh((v(R,VSS) - 0.5*v(VDD,VSS))/0.04))

* cross-coupled NAND pair on normalised states: Q = NAND(not S, QB), QB = NAND(not R, Q)
Cqstate qstate VSS 1f
Bqstate VSS qstate I = 1f/tau_gate*(1 - (1 - v(set,VSS))*0.5*(1 + tanh((v(qbstate,VSS) - 0.5)/0.05)) - v(qstate,VSS))
Cqbstate qbstate VSS 1f
Bqbstate VSS qbstate I = 1f/tau_gate*(1 - (1 - v(reset,VSS))*0.5*(1 + tanh((v(qstate,VSS) - 0.5)/0.05)) - v(qbstate,VSS))

Bdriveq driveq VSS V = v(VDD,VSS)*0.5*(1 + tanh((v(qstate,VSS) - 0.5)/0.05))
Bdriveqb driveqb VSS V = v(VDD,VSS)*0.5*(1 + tanh((v(qbstate,VSS) - 0.5)/0.05))
Bupq VDD Q I = max(v(driveq,VSS) - v(Q,VSS), 0)/rout
Bdnq Q VSS I = max(v(Q,VSS) - v(driveq,VSS), 0)/rout
Bupqb VDD QB I = max(v(driveqb,VSS) - v(QB,VSS), 0)/rout
Bdnqb QB VSS I = max(v(QB,VSS) - v(driveqb,VSS), 0)/rout
.ends mt_srlatch_beh
