* mt_summer behavioural view
.subckt mt_summer_beh XP XN INTP INTN CKI CKIB CKQ CKQB DPRE DPREB D1 D1B D2 D2B D3 D3B S2 S3
+ IIN IPRE IC1 IC2 IC3 VDD VSS
+ cint=325f ntail=5 kd=0.41m vt=0.5 vlin=0.11 kw=6m vwin=0.9 gtop=20m gbot=10m cmid=65f epre=0.96

* bias diode and tail, 5 x IIN
BIIN IIN VSS I = {kd}*pow(0.03*ln(1+exp((V(IIN,VSS)-{vt})/0.03)), 2)
CIIN IIN VSS 40f
BTAIL ITAIL VSS V = {ntail}*{kd}*pow(0.03*ln(1+exp((V(IIN,VSS)-{vt})/0.03)), 2)
RTAIL ITAIL VSS 1meg

* clock steering, pair against pair
BFI FI VSS V = 0.5+0.5*tanh((V(CKI)-V(CKIB))/0.2)
BFQ FQ VSS V = 0.5+0.5*tanh((V(CKQ)-V(CKQB))/0.2)
BRSTI RSTI VSS V = 0.5-0.5*tanh((V(CKI,VSS)-0.5*V(VDD,VSS))/0.1)
BRSTQ RSTQ VSS V = 0.5-0.5*tanh((V(CKQB,VSS)-0.5*V(VDD,VSS))/0.1)
RFI FI VSS 1meg
RFQ FQ VSS 1meg
RRSTI RSTI VSS 1meg
RRSTQ RSTQ VSS 1meg

* input pair, tail to VDD outside CKI
BPN INTN VSS I = V(FI,VSS)*0.5*V(ITAIL,VSS)*(1+tanh((V(XP)-V(XN))/{vlin}))*tanh(max(V(INTN,VSS)-0.45,0)/0.15)
BPP INTP VSS I = V(FI,VSS)*0.5*V(ITAIL,VSS)*(1-tanh((V(XP)-V(XN))/{vlin}))*tanh(max(V(INTP,VSS)-0.45,0)/0.15)
BPV VDD VSS I = V(ITAIL,VSS)*(1-V(FI,VSS))
CXP XP VSS 15f
CXN XN VSS 15f

* reset, two series PMOS a side; the middle node hangs on INT while CKQB is low
BTOPP VDD RSTP I = {gtop}*V(RSTI,VSS)*V(VDD,RSTP)
BBOTP RSTP INTP I = {gbot}*V(RSTQ,VSS)*V(RSTP,INTP)
BTOPN VDD RSTN I = {gtop}*V(RSTI,VSS)*V(VDD,RSTN)
BBOTN RSTN INTN I = {gbot}*V(RSTQ,VSS)*V(RSTN,INTN)
CRSTP RSTP VSS {cmid}
CRSTN RSTN VSS {cmid}
* top device's gate charge, which lifts INT above VDD as integration starts
CKICKP CKI RSTP 30f
CKICKN CKI RSTN 30f

* integrating nodes: MIM, wire estimate, junctions
CINTP INTP VSS {cint}
CINTN INTN VSS {cint}
RLKP INTP VDD 1g
RLKN INTN VDD 1g

* tap windows
BWPRE WPRE VSS V = V(FI,VSS)*V(FQ,VSS)
BWC1 WC1 VSS V = V(FI,VSS)*(1-V(FQ,VSS))
RWPRE WPRE VSS 1meg
RWC1 WC1 VSS 1meg

* tap data steering: data, data bar and a dump to VDD while both are low
BNPRE NPRE VSS V = V(VDD,VSS)*(0.5-0.5*tanh((V(DPRE,VSS)-0.5*V(VDD,VSS))/0.1))*(0.5-0.5*tanh((V(DPREB,VSS)-0.5*V(VDD,VSS))/0.1))
BNC1 NC1 VSS V = V(VDD,VSS)*(0.5-0.5*tanh((V(D1,VSS)-0.5*V(VDD,VSS))/0.1))*(0.5-0.5*tanh((V(D1B,VSS)-0.5*V(VDD,VSS))/0.1))
RNPRE NPRE VSS 1meg
RNC1 NC1 VSS 1meg
BSP2 SP2 VSS V = 0.5+0.5*tanh((V(S2,VSS)-0.5*V(VDD,VSS))/0.1)
BSP3 SP3 VSS V = 0.5+0.5*tanh((V(S3,VSS)-0.5*V(VDD,VSS))/0.1)
RSP2 SP2 VSS 1meg
RSP3 SP3 VSS 1meg

* fraction of each tap into INTP and INTN; CPRE loses part of its charge to its stack as its window opens with CKI (epre)
BGPREP GPREP VSS V = {epre}*V(WPRE,VSS)*exp(V(DPRE,VSS)/0.1)/(exp(V(DPRE,VSS)/0.1)+exp(V(DPREB,VSS)/0.1)+exp(V(NPRE,VSS)/0.1))*tanh(max(V(INTP,IPRE),0)/0.1)
BGPREN GPREN VSS V = {epre}*V(WPRE,VSS)*exp(V(DPREB,VSS)/0.1)/(exp(V(DPRE,VSS)/0.1)+exp(V(DPREB,VSS)/0.1)+exp(V(NPRE,VSS)/0.1))*tanh(max(V(INTN,IPRE),0)/0.1)
BGC1P GC1P VSS V = V(WC1,VSS)*exp(V(D1,VSS)/0.1)/(exp(V(D1,VSS)/0.1)+exp(V(D1B,VSS)/0.1)+exp(V(NC1,VSS)/0.1))*tanh(max(V(INTP,IC1),0)/0.1)
BGC1N GC1N VSS V = V(WC1,VSS)*exp(V(D1B,VSS)/0.1)/(exp(V(D1,VSS)/0.1)+exp(V(D1B,VSS)/0.1)+exp(V(NC1,VSS)/0.1))*tanh(max(V(INTN,IC1),0)/0.1)
BGC2P GC2P VSS V = V(FI,VSS)*((1-V(SP2,VSS))*(0.5+0.5*tanh((V(D2)-V(D2B))/0.1))+V(SP2,VSS)*(0.5-0.5*tanh((V(D2)-V(D2B))/0.1)))*tanh(max(V(INTP,IC2),0)/0.1)
BGC2N GC2N VSS V = V(FI,VSS)*((1-V(SP2,VSS))*(0.5-0.5*tanh((V(D2)-V(D2B))/0.1))+V(SP2,VSS)*(0.5+0.5*tanh((V(D2)-V(D2B))/0.1)))*tanh(max(V(INTN,IC2),0)/0.1)
BGC3P GC3P VSS V = V(FI,VSS)*((1-V(SP3,VSS))*(0.5+0.5*tanh((V(D3)-V(D3B))/0.1))+V(SP3,VSS)*(0.5-0.5*tanh((V(D3)-V(D3B))/0.1)))*tanh(max(V(INTP,IC3),0)/0.1)
BGC3N GC3N VSS V = V(FI,VSS)*((1-V(SP3,VSS))*(0.5-0.5*tanh((V(D3)-V(D3B))/0.1))+V(SP3,VSS)*(0.5+0.5*tanh((V(D3)-V(D3B))/0.1)))*tanh(max(V(INTN,IC3),0)/0.1)
RGPREP GPREP VSS 1meg
RGPREN GPREN VSS 1meg
RGC1P GC1P VSS 1meg
RGC1N GC1N VSS 1meg
RGC2P GC2P VSS 1meg
RGC2N GC2N VSS 1meg
RGC3P GC3P VSS 1meg
RGC3N GC3N VSS 1meg

* tap nodes: the switch stack settles each node about 1.1 V below VDD at full scale
BTPRE TPRE VSS V = {kw}*pow(0.03*ln(1+exp((V(VDD,IPRE)-{vwin})/0.03)), 2)
BTC1 TC1 VSS V = {kw}*pow(0.03*ln(1+exp((V(VDD,IC1)-{vwin})/0.03)), 2)
BTC2 TC2 VSS V = {kw}*pow(0.03*ln(1+exp((V(VDD,IC2)-{vwin})/0.03)), 2)
BTC3 TC3 VSS V = {kw}*pow(0.03*ln(1+exp((V(VDD,IC3)-{vwin})/0.03)), 2)
RTPRE TPRE VSS 1meg
RTC1 TC1 VSS 1meg
RTC2 TC2 VSS 1meg
RTC3 TC3 VSS 1meg

BPREP INTP IPRE I = V(TPRE,VSS)*V(GPREP,VSS)
BPREN INTN IPRE I = V(TPRE,VSS)*V(GPREN,VSS)
BPREV VDD IPRE I = V(TPRE,VSS)*(1-V(GPREP,VSS)-V(GPREN,VSS))
BC1P INTP IC1 I = V(TC1,VSS)*V(GC1P,VSS)
BC1N INTN IC1 I = V(TC1,VSS)*V(GC1N,VSS)
BC1V VDD IC1 I = V(TC1,VSS)*(1-V(GC1P,VSS)-V(GC1N,VSS))
BC2P INTP IC2 I = V(TC2,VSS)*V(GC2P,VSS)
BC2N INTN IC2 I = V(TC2,VSS)*V(GC2N,VSS)
BC2V VDD IC2 I = V(TC2,VSS)*(1-V(GC2P,VSS)-V(GC2N,VSS))
BC3P INTP IC3 I = V(TC3,VSS)*V(GC3P,VSS)
BC3N INTN IC3 I = V(TC3,VSS)*V(GC3N,VSS)
BC3V VDD IC3 I = V(TC3,VSS)*(1-V(GC3P,VSS)-V(GC3N,VSS))
CPRE IPRE VSS 30f
CC1 IC1 VSS 30f
CC2 IC2 VSS 20f
CC3 IC3 VSS 20f

* clock and data pin loads
CCKI CKI VSS 240f
CCKIB CKIB VSS 30f
CCKQ CKQ VSS 45f
CCKQB CKQB VSS 115f
CDPRE DPRE VSS 4f
CDPREB DPREB VSS 4f
CD1 D1 VSS 4f
CD1B D1B VSS 4f
CD2 D2 VSS 3f
CD2B D2B VSS 3f
CD3 D3 VSS 3f
CD3B D3B VSS 3f
CS2 S2 VSS 2f
CS3 S3 VSS 2f
.ends mt_summer_beh
