* mt_path: one half-rate path (summer, tap and margin DACs, main and early samplers, their latches, hold flop)

.subckt mt_path XP XN CKI CKIB CKQ CKQB
+ DPRE DPREB D1 D1B D3 D3B
+ EP EN MP MN HQ HQB
+ PRE_0 PRE_1 PRE_2 PRE_3 PRE_4 PRE_5 C1_0 C1_1 C1_2 C1_3 C1_4 C1_5
+ C2_0 C2_1 C2_2 C2_3 C2_4 C3_0 C3_1 C3_2 C3_3 C3_4 S2 S3
+ MG_0 MG_1 MG_2 MG_3 MG_4 MG_5 MW_0 MW_1
+ TM_0 TM_1 TM_2 TM_3 TM_4 TE_0 TE_1 TE_2 TE_3 TE_4 SEL
+ IIN IRPRE IRC1 IRC2 IRC3 IRMG INTP INTN VDD VSS

* integrating summer
xsum XP XN INTP INTN CKI CKIB CKQ CKQB DPRE DPREB D1 D1B D2 D2B D3 D3B S2 S3
+ MG_0 MG_1 MG_2 MG_3 MG_4 MG_5 MW_0 MW_1
+ IIN IPRE IPREC IC1 IC1C IC2 IC2C IC3 IC3C IMG IMGC VDD VSS mt_summer

* tap DACs: each sinks its code on IOUT and the rest of full scale on IOUTC
xdpre PRE_0 PRE_1 PRE_2 PRE_3 PRE_4 PRE_5 IPRE IPREC IRPRE VSS mt_tapdac6
xdc1 C1_0 C1_1 C1_2 C1_3 C1_4 C1_5 IC1 IC1C IRC1 VSS mt_tapdac6
xdc2 C2_0 C2_1 C2_2 C2_3 C2_4 IC2 IC2C IRC2 VSS mt_tapdac5
xdc3 C3_0 C3_1 C3_2 C3_3 C3_4 IC3 IC3C IRC3 VSS mt_tapdac5

* margin DAC: the magnitude on bits 1 to 5, so one LSB is two units; bit 0 held low sends one unit
* to the complementary side for good
xdmg VSS MG_0 MG_1 MG_2 MG_3 MG_4 IMG IMGC IRMG VSS mt_tapdac6

* wire estimates of the routes outside the summer, kept when it is drawn (its own 50 fF a side goes then).
* Floorplan: the two paths side by side and mirrored, each path's samplers at the inner edge of its summer.
* Per length, from the kit's extraction rules (to substrate, area and fringe, plus one neighbour at minimum
* spacing): met2 at 0.14 um about 0.13 fF/um, met3 at 0.3 um about 0.15 fF/um.
* INTP, INTN to this path's two StrongARMs: 40 um of met2 a side
cwintp INTP VSS 5f
cwintn INTN VSS 5f
* the other path's early and main samplers' outputs to this summer's CPRE and C1 switches: 100 um of met3
* a side, across the lane's centre line
cwdpre DPRE VSS 15f
cwdpreb DPREB VSS 15f
cwd1 D1 VSS 15f
cwd1b D1B VSS 15f

* main sampler fires at the end of integration, early one half way
xsam INTP INTN CKIB MP MN TM_0 TM_1 TM_2 TM_3 TM_4 VDD VSS mt_strongarm
xsae INTP INTN CKQB EP EN TE_0 TE_1 TE_2 TE_3 TE_4 VDD VSS mt_strongarm

* latches: main feeds C2 of this path; early feeds only the select
xsrm MP MN D2 D2B VDD VSS mt_srlatch
xsre EP EN QE QEB VDD VSS mt_srlatch

* hold flop on the quadrature edge after the next integration starts
xhold D2 QE SEL CKQB HQ HQB VDD VSS mt_hold
.ends mt_path
