* mt_lane: the receiver lane, termination to deserialised words

.subckt mt_lane PADP PADN CLK CLKB CLKPRE CLKPREB IBIAS RSTB CAL
+ CTLE_0 CTLE_1 CTLE_2 GAIN_0 GAIN_1 GAIN_2 GAIN_3 GAIN_4
+ PRE_0 PRE_1 PRE_2 PRE_3 PRE_4 PRE_5 C1_0 C1_1 C1_2 C1_3 C1_4 C1_5
+ C2_0 C2_1 C2_2 C2_3 C2_4 C3_0 C3_1 C3_2 C3_3 C3_4 S2 S3
+ TME_0 TME_1 TME_2 TME_3 TME_4 TEE_0 TEE_1 TEE_2 TEE_3 TEE_4
+ TMO_0 TMO_1 TMO_2 TMO_3 TMO_4 TEO_0 TEO_1 TEO_2 TEO_3 TEO_4 SEL
+ MGE_0 MGE_1 MGE_2 MGE_3 MGE_4 MGE_5 MGO_0 MGO_1 MGO_2 MGO_3 MGO_4 MGO_5 MW_0 MW_1
+ DOUT_0 DOUT_1 DOUT_2 DOUT_3 DOUT_4 DOUT_5 DOUT_6 DOUT_7 WCLK VDD VSS

* front end
xterm PADP PADN VCM VDD VSS mt_term
xctle PADP PADN CTP CTN CTLE_0 CTLE_1 CTLE_2 IB_CTLE VDD VSS mt_ctle
xgca CTP CTN XP XN GAIN_0 GAIN_1 GAIN_2 GAIN_3 GAIN_4 CAL IB_GCA VDD VSS mt_gca

* bias
xbias IBIAS IB_CTLE IB_GCA IB_SUME IB_SUMO IB_PREE IB_PREO IB_C1E IB_C1O IB_C2E IB_C2O IB_C3E IB_C3O
+ IB_MGE IB_MGO VDD VSS mt_bias

* clock buffers, one a phase
xbck CLK CK VDD VSS mt_clkbuf
xbckb CLKB CKB VDD VSS mt_clkbuf
xbckp CLKPRE CKP VDD VSS mt_clkbuf
xbckpb CLKPREB CKPB VDD VSS mt_clkbuf

* even path: CPRE and C1 from the odd samplers, C3 from the odd hold flop
xpe XP XN CK CKB CKP CKPB
+ EPO ENO MPO MNO HQO HQBO
+ EPE ENE MPE MNE HQE HQBE
+ PRE_0 PRE_1 PRE_2 PRE_3 PRE_4 PRE_5 C1_0 C1_1 C1_2 C1_3 C1_4 C1_5
+ C2_0 C2_1 C2_2 C2_3 C2_4 C3_0 C3_1 C3_2 C3_3 C3_4 S2 S3
+ MGE_0 MGE_1 MGE_2 MGE_3 MGE_4 MGE_5 MW_0 MW_1
+ TME_0 TME_1 TME_2 TME_3 TME_4 TEE_0 TEE_1 TEE_2 TEE_3 TEE_4 SEL
+ IB_SUME IB_PREE IB_C1E IB_C2E IB_C3E IB_MGE INTPE INTNE VDD VSS mt_path

* odd path: the mirror image, clocks swapped
xpo XP XN CKB CK CKPB CKP
+ EPE ENE MPE MNE HQE HQBE
+ EPO ENO MPO MNO HQO HQBO
+ PRE_0 PRE_1 PRE_2 PRE_3 PRE_4 PRE_5 C1_0 C1_1 C1_2 C1_3 C1_4 C1_5
+ C2_0 C2_1 C2_2 C2_3 C2_4 C3_0 C3_1 C3_2 C3_3 C3_4 S2 S3
+ MGO_0 MGO_1 MGO_2 MGO_3 MGO_4 MGO_5 MW_0 MW_1
+ TMO_0 TMO_1 TMO_2 TMO_3 TMO_4 TEO_0 TEO_1 TEO_2 TEO_3 TEO_4 SEL
+ IB_SUMO IB_PREO IB_C1O IB_C2O IB_C3O IB_MGO INTPO INTNO VDD VSS mt_path

* word clock and deserialisers; both capture the hold flops on CKD, the CK rise delayed by about a clock to Q
xdiv CK RSTB CK2 CK4 WCLK CKD VDD VSS mt_clkdiv
xdese HQE CKD CK4 DOUT_0 DOUT_2 DOUT_4 DOUT_6 VDD VSS mt_deser
xdeso HQO CKD CK4 DOUT_1 DOUT_3 DOUT_5 DOUT_7 VDD VSS mt_deser
.ends mt_lane
