* mt_summer behavioural view
.subckt mt_summer_beh XP XN INTP INTN CKI CKIB CKQ CKQB DPRE DPREB D1 D1B D2 D2B D3 D3B S2 S3
+ MG_0 MG_1 MG_2 MG_3 MG_4 MG_5 MW_0 MW_1 IIN IPRE IPREC IC1 IC1C IC2 IC2C IC3 IC3C IMG IMGC VDD VSS
+ cint=270f ntail=10.5 kd=0.41m vt=0.5 vlin=0.22 kw=6m vwin=0.9 gr=25m

* bias: IIN is a diode stack of about 1.4 V; the tail is 10.5 times its current
BIIN IIN VSS I = {kd}*pow(0.03*ln(1+exp((V(IIN,VSS)-0.7-{vt})/0.03)), 2)
CIIN IIN VSS 300f
BTAIL ITAIL VSS V = {ntail}*{kd}*pow(0.03*ln(1+exp((V(IIN,VSS)-0.7-{vt})/0.03)), 2)
RTAIL ITAIL VSS 1meg

* windows: FI integrates, FQ the first half, G1 = CKQB while CKI (C1), GI the margin's by MW
BFI FI VSS V = 0.5+0.5*tanh((V(CKI)-V(CKIB))/0.2)
BFQ FQ VSS V = 0.5+0.5*tanh((V(CKQ)-V(CKQB))/0.2)
BG1 G1 VSS V = V(FI,VSS)*(1-V(FQ,VSS))
BM0 M0 VSS V = 0.5+0.5*tanh((V(MW_0,VSS)-0.5*V(VDD,VSS))/0.1)
BM1 M1 VSS V = 0.5+0.5*tanh((V(MW_1,VSS)-0.5*V(VDD,VSS))/0.1)
BGI GI VSS V = V(M0,VSS)*(1-V(M1,VSS))*V(FQ,VSS) + (1-V(M0,VSS))*V(M1,VSS)*V(G1,VSS) + V(M0,VSS)*V(M1,VSS)*V(FI,VSS)
RFI FI VSS 1meg
RFQ FQ VSS 1meg
RG1 G1 VSS 1meg
RM0 M0 VSS 1meg
RM1 M1 VSS 1meg
RGI GI VSS 1meg

* reset: one switch a side to VDD while CKI is low and CKQ high; its gate charge taken back on the same edge
BRST RST VSS V = (1-V(FI,VSS))*V(FQ,VSS)
RRST RST VSS 1meg
BRP VDD INTP I = {gr}*V(RST,VSS)*V(VDD,INTP)
BRN VDD INTN I = {gr}*V(RST,VSS)*V(VDD,INTN)

* input pair: current steered out of INTN when XP is above XN, to VDD outside CKI
BPN INTN VSS I = V(FI,VSS)*0.5*V(ITAIL,VSS)*(1+tanh((V(XP)-V(XN))/{vlin}))*tanh(max(V(INTN,VSS)-0.5,0)/0.15)
BPP INTP VSS I = V(FI,VSS)*0.5*V(ITAIL,VSS)*(1-tanh((V(XP)-V(XN))/{vlin}))*tanh(max(V(INTP,VSS)-0.5,0)/0.15)
BPV VDD VSS I = V(ITAIL,VSS)*(1-V(FI,VSS))
CXP XP VSS 12f
CXN XN VSS 12f

* integrating nodes: MIM, wire estimate, switches, samplers
CINTP INTP VSS {cint}
CINTN INTN VSS {cint}
RLKP INTP VDD 1g
RLKN INTN VDD 1g

* data selects: the data devices, the sign swaps of C2 and C3, the margin's sign (neither at magnitude 0)
BDPP DPP VSS V = (0.5+0.5*tanh((V(DPRE,VSS)-0.5*V(VDD,VSS))/0.1))
BDPN DPN VSS V = (0.5+0.5*tanh((V(DPREB,VSS)-0.5*V(VDD,VSS))/0.1))
BD1P D1P VSS V = (0.5+0.5*tanh((V(D1,VSS)-0.5*V(VDD,VSS))/0.1))
BD1N D1N VSS V = (0.5+0.5*tanh((V(D1B,VSS)-0.5*V(VDD,VSS))/0.1))
BSG2 SG2 VSS V = 0.5+0.5*tanh((V(S2,VSS)-0.5*V(VDD,VSS))/0.1)
BSG3 SG3 VSS V = 0.5+0.5*tanh((V(S3,VSS)-0.5*V(VDD,VSS))/0.1)
BD2P D2P VSS V = (1-V(SG2,VSS))*(0.5+0.5*tanh((V(D2)-V(D2B))/0.1)) + V(SG2,VSS)*(0.5-0.5*tanh((V(D2)-V(D2B))/0.1))
BD3P D3P VSS V = (1-V(SG3,VSS))*(0.5+0.5*tanh((V(D3)-V(D3B))/0.1)) + V(SG3,VSS)*(0.5-0.5*tanh((V(D3)-V(D3B))/0.1))
BNZ NZ VSS V = 0.5+0.5*tanh((max(max(max(V(MG_0,VSS),V(MG_1,VSS)),max(V(MG_2,VSS),V(MG_3,VSS))),V(MG_4,VSS))-0.5*V(VDD,VSS))/0.1)
BMS MS VSS V = 0.5+0.5*tanh((V(MG_5,VSS)-0.5*V(VDD,VSS))/0.1)
RDPP DPP VSS 1meg
RDPN DPN VSS 1meg
RD1P D1P VSS 1meg
RD1N D1N VSS 1meg
RSG2 SG2 VSS 1meg
RSG3 SG3 VSS 1meg
RD2P D2P VSS 1meg
RD3P D3P VSS 1meg
RNZ NZ VSS 1meg
RMS MS VSS 1meg

* each DAC output node: the steering stack above it settles it about 0.9 V below VDD (true legs) or at the
* split's source (complementary legs), and passes what the DAC sinks
BTPRE TPRE VSS V = {kw}*pow(0.03*ln(1+exp((V(VDD,IPRE)-{vwin})/0.03)), 2)
BTC1 TC1 VSS V = {kw}*pow(0.03*ln(1+exp((V(VDD,IC1)-{vwin})/0.03)), 2)
BTC2 TC2 VSS V = {kw}*pow(0.03*ln(1+exp((V(VDD,IC2)-{vwin})/0.03)), 2)
BTC3 TC3 VSS V = {kw}*pow(0.03*ln(1+exp((V(VDD,IC3)-{vwin})/0.03)), 2)
BTMG TMG VSS V = {kw}*pow(0.03*ln(1+exp((V(VDD,IMG)-{vwin})/0.03)), 2)
BTPREC TPREC VSS V = {kw}*pow(0.03*ln(1+exp((V(VDD,IPREC)-1.1)/0.03)), 2)
BTC1C TC1C VSS V = {kw}*pow(0.03*ln(1+exp((V(VDD,IC1C)-1.1)/0.03)), 2)
BTC2C TC2C VSS V = {kw}*pow(0.03*ln(1+exp((V(VDD,IC2C)-1.1)/0.03)), 2)
BTC3C TC3C VSS V = {kw}*pow(0.03*ln(1+exp((V(VDD,IC3C)-1.1)/0.03)), 2)
BTMGC TMGC VSS V = {kw}*pow(0.03*ln(1+exp((V(VDD,IMGC)-1.1)/0.03)), 2)
RTPRE TPRE VSS 1meg
RTC1 TC1 VSS 1meg
RTC2 TC2 VSS 1meg
RTC3 TC3 VSS 1meg
RTMG TMG VSS 1meg
RTPREC TPREC VSS 1meg
RTC1C TC1C VSS 1meg
RTC2C TC2C VSS 1meg
RTC3C TC3C VSS 1meg
RTMGC TMGC VSS 1meg

* true legs: to the side the data selects inside the window, else to VDD
BPREP INTP IPRE I = V(TPRE,VSS)*V(FQ,VSS)*V(DPP,VSS)
BPREN INTN IPRE I = V(TPRE,VSS)*V(FQ,VSS)*V(DPN,VSS)
BPREV VDD IPRE I = V(TPRE,VSS)*(1-V(FQ,VSS)*(V(DPP,VSS)+V(DPN,VSS)))
BC1P INTP IC1 I = V(TC1,VSS)*V(G1,VSS)*V(D1P,VSS)
BC1N INTN IC1 I = V(TC1,VSS)*V(G1,VSS)*V(D1N,VSS)
BC1V VDD IC1 I = V(TC1,VSS)*(1-V(G1,VSS)*(V(D1P,VSS)+V(D1N,VSS)))
BC2P INTP IC2 I = V(TC2,VSS)*V(FI,VSS)*V(D2P,VSS)
BC2N INTN IC2 I = V(TC2,VSS)*V(FI,VSS)*(1-V(D2P,VSS))
BC2V VDD IC2 I = V(TC2,VSS)*(1-V(FI,VSS))
BC3P INTP IC3 I = V(TC3,VSS)*V(FI,VSS)*V(D3P,VSS)
BC3N INTN IC3 I = V(TC3,VSS)*V(FI,VSS)*(1-V(D3P,VSS))
BC3V VDD IC3 I = V(TC3,VSS)*(1-V(FI,VSS))
BMGP INTP IMG I = V(TMG,VSS)*V(GI,VSS)*V(NZ,VSS)*V(MS,VSS)
BMGN INTN IMG I = V(TMG,VSS)*V(GI,VSS)*V(NZ,VSS)*(1-V(MS,VSS))
BMGV VDD IMG I = V(TMG,VSS)*(1-V(GI,VSS)*V(NZ,VSS))

* complementary legs: half a side over the same window, else to VDD
BPRECP INTP IPREC I = 0.5*V(TPREC,VSS)*V(FQ,VSS)
BPRECN INTN IPREC I = 0.5*V(TPREC,VSS)*V(FQ,VSS)
BPRECV VDD IPREC I = V(TPREC,VSS)*(1-V(FQ,VSS))
BC1CP INTP IC1C I = 0.5*V(TC1C,VSS)*V(G1,VSS)
BC1CN INTN IC1C I = 0.5*V(TC1C,VSS)*V(G1,VSS)
BC1CV VDD IC1C I = V(TC1C,VSS)*(1-V(G1,VSS))
BC2CP INTP IC2C I = 0.5*V(TC2C,VSS)*V(FI,VSS)
BC2CN INTN IC2C I = 0.5*V(TC2C,VSS)*V(FI,VSS)
BC2CV VDD IC2C I = V(TC2C,VSS)*(1-V(FI,VSS))
BC3CP INTP IC3C I = 0.5*V(TC3C,VSS)*V(FI,VSS)
BC3CN INTN IC3C I = 0.5*V(TC3C,VSS)*V(FI,VSS)
BC3CV VDD IC3C I = V(TC3C,VSS)*(1-V(FI,VSS))
BMGCP INTP IMGC I = 0.5*V(TMGC,VSS)*V(GI,VSS)
BMGCN INTN IMGC I = 0.5*V(TMGC,VSS)*V(GI,VSS)
BMGCV VDD IMGC I = V(TMGC,VSS)*(1-V(GI,VSS))
CPRE IPRE VSS 10f
CC1 IC1 VSS 10f
CC2 IC2 VSS 8f
CC3 IC3 VSS 8f
CMG IMG VSS 12f
CPREC IPREC VSS 30f
CC1C IC1C VSS 30f
CC2C IC2C VSS 15f
CC3C IC3C VSS 15f
CMGC IMGC VSS 30f

* clock, data and code pin loads
CCKI CKI VSS 200f
CCKIB CKIB VSS 200f
CCKQ CKQ VSS 80f
CCKQB CKQB VSS 80f
CDPRE DPRE VSS 4f
CDPREB DPREB VSS 4f
CD1 D1 VSS 4f
CD1B D1B VSS 4f
CD2 D2 VSS 6f
CD2B D2B VSS 6f
CD3 D3 VSS 6f
CD3B D3B VSS 6f
CS2 S2 VSS 6f
CS3 S3 VSS 6f
CMW0 MW_0 VSS 6f
CMW1 MW_1 VSS 6f
CMG5 MG_5 VSS 6f
.ends mt_summer_beh
