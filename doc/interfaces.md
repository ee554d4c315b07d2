# Interfaces and levels

Every leaf cell keeps the ports below, in this order. Supplies are VDD and VSS on every cell; VDD
is the corner's supply (1.71, 1.80 or 1.89 V). Digital levels (codes, buffered clocks, decisions)
swing from VSS to VDD. Codes are static DC levels on their pins.

## Clocks

The bench drives four 1 GHz clocks, each as a 0-to-VDD square wave through 50 ohm with 50 ps
edges and 2 ps rms seeded jitter, into one `mt_clkbuf` each. Times below are at the buffer
outputs, modulo 1 ns (UI = 500 ps).

| clock | high over | role |
|---|---|---|
| CLK | [0, 500) | even path integrates; odd main samplers fire on its rise |
| CLKB | [500, 1000) | odd path integrates; even main samplers fire on its rise |
| CLKPRE | [750, 1250) | leads CLK by 250 ps; odd early samplers and HOLD O fire on its rise |
| CLKPREB | [250, 750) | even early samplers and HOLD E fire on its rise |

Inside a path the summer sees CKI, CKIB, CKQ, CKQB. Even path: CKI=CLK, CKIB=CLKB, CKQ=CLKPRE,
CKQB=CLKPREB. Odd path: CKI=CLKB, CKIB=CLK, CKQ=CLKPREB, CKQB=CLKPRE.

| summer action | when | even path |
|---|---|---|
| integrate (input pair's tail steered into the pair) | CKI | [0, 500) |
| hold (every current steered to VDD) | CKIB and CKQB | [500, 750) |
| reset (INTP, INTN pulled to VDD by two series PMOS, gates CKI and CKQB) | CKIB and CKQ | [750, 1000) |
| CPRE window | CKI and CKQ | [0, 250) |
| C1 window | CKI and CKQB | [250, 500) |
| C2, C3 window | CKI | [0, 500) |

Outside its window each tap current is steered to VDD and never stopped, so the DAC's output node
keeps its running voltage.

## Bias

The bench sinks 100 uA into `mt_bias` IBIAS (a current source with 100 kohm across it). Every
`IB_*` output of `mt_bias` sources 50 uA from VDD (PMOS mirror, compliance down to 0.4 V above
VSS at least 1.0 V below VDD). Each consumer takes its 50 uA into a diode-connected NMOS of its own
and mirrors it to what it needs.

## Signal conventions

A positive differential signal (P above N) is a 1. The summer's input pair steers more current out
of INTN when XP is above XN, so INTP - INTN rises with a 1. A tap whose data input is 1 (D high,
DB low) pulls its current out of INTP, which subtracts a previous 1. C2 and C3 reverse that when
S2 or S3 is high. A StrongARM's OUTP goes high when INP is above INN; both outputs are low while CK
is low (return to zero).

## Ports

| cell | ports | notes |
|---|---|---|
| mt_term | PADP PADN VCM VDD VSS | pad (metal estimate), kit ESD diodes, 2 x 50 ohm res_high_po to VCM, MIM from VCM to VSS; at most 200 fF a side |
| mt_ctle | INP INN OUTP OUTN CTLE_0 CTLE_1 CTLE_2 IB VDD VSS | input common mode 1.2 V (the transmitter's, DC coupled); code 7 peaks most; 2.5 mA |
| mt_gca | INP INN OUTP OUTN GAIN_0 GAIN_1 GAIN_2 GAIN_3 GAIN_4 CAL IB VDD VSS | -3 to +9 dB over codes 0 to 31; CAL high shorts its inputs and opens them from the CTLE; drives both summers; 2.5 mA |
| mt_summer | XP XN INTP INTN CKI CKIB CKQ CKQB DPRE DPREB D1 D1B D2 D2B D3 D3B S2 S3 IIN IPRE IC1 IC2 IC3 VDD VSS | 2 x 200 fF cap_mim_m3_1; pair tail 250 uA from IIN; IPRE..IC3 are the DACs' outputs |
| mt_tapdac6 | B_0 B_1 B_2 B_3 B_4 B_5 IOUT IREF VSS | binary-weighted NMOS sinks; LSB about 2 uA at tt; IREF takes 50 uA |
| mt_tapdac5 | B_0 B_1 B_2 B_3 B_4 IOUT IREF VSS | as mt_tapdac6, five bits |
| mt_strongarm | INP INN CK OUTP OUTN T_0 T_1 T_2 T_3 T_4 VDD VSS | fires on the CK rise; input common mode 1.0 V to VDD; trim offset binary, code 16 about zero, higher code raises the ones count, LSB about 4 mV |
| mt_srlatch | S R Q QB VDD VSS | NAND latch with input inverters; S and R are a StrongARM's return-to-zero outputs |
| mt_hold | DM DE SEL CK Q QB VDD VSS | on the CK rise Q takes DE if SEL is high, else DM |
| mt_deser | D CK CK4 Q_0 Q_1 Q_2 Q_3 VDD VSS | first stage takes D on the CK rise; Q_0 is the oldest of the four bits; Q_* change on the CK4 rise |
| mt_clkdiv | CK RSTB CK2 CK4 WCLK VDD VSS | /2 and /4 of CK, toggling on CK falls; WCLK is CK4 inverted, so words change on WCLK's fall; RSTB low holds CK2 and CK4 low |
| mt_clkbuf | IN OUT VDD VSS | non-inverting; drives one phase's whole load in the lane |
| mt_bias | IBIAS IB_CTLE IB_GCA IB_SUME IB_SUMO IB_PREE IB_PREO IB_C1E IB_C1O IB_C2E IB_C2O IB_C3E IB_C3O VDD VSS | twelve 50 uA outputs |

Two ports differ from the plan of record. The SR latch takes the StrongARM's active-high
return-to-zero outputs, so its inputs are S and R, and its input inverters sit inside it. The
deserialiser has no CK2: its four-bit shift register runs on CK and its output register on CK4.
