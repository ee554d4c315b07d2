* mt_strongarm behavioural view
.subckt mt_strongarm_beh INP INN CK OUTP OUTN T_0 T_1 T_2 T_3 T_4 VDD VSS
.param tau_regen=14p tau_integrate=80p tau_return=420p trim_lsb=3.6m rout=1.5k

* input pair gates; part of it couples the tail swing back as common-mode kickback
Cinp INP VSS 2f
Cinn INN VSS 2f
Ckickp INP tailswing 17f
Ckickn INN tailswing 17f
* tail and precharge gates
Cck CK VSS 25f

* clock and trim code, logic thresholds at mid supply
Bclock clock VSS V = 0.5*(1 + tanh((v(CK,VSS) - 0.5*v(VDD,VSS))/0.04))
Rintegrate clock fire {tau_integrate/1f}
Cintegrate fire VSS 1f
Btail tailswing VSS V = 0.55*v(VDD,VSS)*(1 - v(fire,VSS))
Bcode code VSS V = u(v(T_0,VSS) - 0.5*v(VDD,VSS)) + 2*u(v(T_1,VSS) - 0.5*v(VDD,VSS))
+ + 4*u(v(T_2,VSS) - 0.5*v(VDD,VSS)) + 8*u(v(T_3,VSS) - 0.5*v(VDD,VSS)) + 16*u(v(T_4,VSS) - 0.5*v(VDD,VSS))

* The precharge pulls the latch back slowly: resetting rises over tau_return after CK falls and drops at once on the CK rise.
Cresetting resetting VSS 1f
Bresetting VSS resetting I = 1f*((1 - v(clock,VSS))*(1 - v(resetting,VSS))/tau_return - v(clock,VSS)*v(resetting,VSS)/5p)
Bcleared cleared VSS V = 0.5*(1 + tanh((v(resetting,VSS) - 0.5)/0.03))

* regeneration: dx/dt = (x (1 - x^2/1.44) + vin + trim) / tau once fired, x cleared to 0 by the precharge
* trim is offset binary with zero at code 16, as in the cell
Cregen x VSS 1f
Bregen VSS x I = 1f/tau_regen*v(fire,VSS)*(v(x,VSS)*(1 - v(x,VSS)*v(x,VSS)/1.44)
+ + v(INP,INN) + trim_lsb*(v(code,VSS) - 16)) - 1f/5p*v(cleared,VSS)*v(x,VSS)

* output inverters, low once the latch is precharged
Bdrivep drivep VSS V = v(VDD,VSS)*0.5*(1 + tanh((v(x,VSS) - 0.6)/0.05))
Bdriven driven VSS V = v(VDD,VSS)*0.5*(1 + tanh((-v(x,VSS) - 0.6)/0.05))
Bupp VDD OUTP I = max(v(drivep,VSS) - v(OUTP,VSS), 0)/rout
Bdnp OUTP VSS I = max(v(OUTP,VSS) - v(drivep,VSS), 0)/rout
Bupn VDD OUTN I = max(v(driven,VSS) - v(OUTN,VSS), 0)/rout
Bdnn OUTN VSS I = max(v(OUTN,VSS) - v(driven,VSS), 0)/rout

* supply charge of the precharged internal nodes, switched once a cycle
Cinternal internal VSS 90f
Bprecharge VDD internal I = (1 - v(clock,VSS))*max(v(VDD,VSS) - v(internal,VSS), 0)/1k
Bdischarge internal VSS I = v(clock,VSS)*max(v(internal,VSS), 0)/1k
.ends mt_strongarm_beh
