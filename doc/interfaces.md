# Interfaces and levels

Every leaf cell keeps the ports below, in this order. Supplies are VDD and VSS on every cell; VDD
is the corner's supply (1.71, 1.80 or 1.89 V). Digital levels (codes, buffered clocks, decisions)
swing from VSS to VDD. Codes are static DC levels on their pins.

## Clocks

The bench drives four 1 GHz clocks, each as a 0-to-VDD square wave through 50 ohm with 50 ps
edges and 2 ps rms seeded jitter, into one `mt_clkbuf` each. Times below are at the buffer
outputs, modulo 1 ns (UI = 500 ps).

The clocks' phase against the data is set outside the lane, and nothing in the lane or the logic
trains it. The lane runs of the results put each CLK and CLKB rise at the pins 148.9 / 204.9 /
149.0 ps (tt / ss / ff) before the 50 % point of a lone one's rising edge at the drop-1 pad, the
best of ten phases on the model (`clock_phase_ps`, from the `model` bench's design runs
`c25_model_tt`, `c25_model_ss`, `c25_model_ff` of 2026-12-22, which run the lane bench's block runs
and wrote parameter files equal in every value to those of the results' runs `x3_lane_*`). At the
trained codes the model's main eye stays open over 0.68 / 0.67 / 0.66 UI of that phase (the
peak-distortion eye width at a 1e-12 estimate, runs `x3_lane_*`), and outside it the main eye
closes.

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
| reset (INTP, INTN pulled to VDD by one PMOS a side, its gate CKI passed while CKQ is high) | CKIB and CKQ | [750, 1000) |
| CPRE window | CKI and CKQ | [0, 250) |
| C1 window | CKI and CKQB | [250, 500) |
| C2, C3 window | CKI | [0, 500) |
| margin window, MW_0 only / MW_1 only / both | CKQ / CKQB while CKI / CKI | [0, 250) / [250, 500) / [0, 500) |

Outside its window each tap current is steered to VDD and never stopped, so the DAC's output node
keeps its running voltage. Every DAC also sinks the rest of its full scale on a complementary
output (IOUTC); the summer takes that current over the same window into a shared split, half into
each side, so the integrator's common mode does not depend on the codes (review M4).

## Bias

The bench sinks 100 uA into `mt_bias` IBIAS (a current source with 100 kohm across it). Each
`IB_*` output of `mt_bias` sources a multiple of 2.5 uA from VDD (PMOS fingers of 2/1 um): 50 uA
for the CTLE, the GCA and each summer's tail; 20 uA for each CPRE and C1 DAC (LSB 1.33 uA); 10 uA
for each C2 and C3 DAC (LSB 0.67 uA); 47.5 uA for each margin DAC (LSB 6.3 uA, two units, as its
magnitude drives bits 1 to 5). Each consumer takes its current
into a diode-connected NMOS of its own and mirrors it to what it needs.

## Signal conventions

A positive differential signal (P above N) is a 1. The summer's input pair steers more current out
of INTN when XP is above XN, so INTP - INTN rises with a 1. A tap whose data input is 1 (D high,
DB low) pulls its current out of INTP, which subtracts a previous 1. C2 and C3 reverse that when
S2 or S3 is high. The margin DAC's code is sign and magnitude (MG_0..MG_4 the magnitude, MG_5
the sign): with MG_5 low it raises INTP - INTN; the model and the logic carry it as -31..31. A
StrongARM's OUTP goes high when INP is above INN; both outputs are low while CK
is low (return to zero).

## Ports

| cell | ports | notes |
|---|---|---|
| mt_term | PADP PADN VCM VDD VSS | pad (metal estimate), kit ESD diodes, 2 x 50 ohm res_high_po to VCM, MIM from VCM to VSS; at most 200 fF a side |
| mt_ctle | INP INN OUTP OUTN CTLE_0 CTLE_1 CTLE_2 IB VDD VSS | input common mode 1.2 V (the transmitter's, DC coupled); code 7 peaks most |
| mt_gca | INP INN OUTP OUTN GAIN_0 GAIN_1 GAIN_2 GAIN_3 GAIN_4 CAL IB VDD VSS | DC gain about (12 + GAIN)/42: -12.7 dB at code 0 to -3.2 dB at code 31 at tt; outputs held at 2/3 VDD; CAL high shorts its inputs and opens them from the CTLE; drives both summers; 2 x 1.25 mA tails |
| mt_summer | XP XN INTP INTN CKI CKIB CKQ CKQB DPRE DPREB D1 D1B D2 D2B D3 D3B S2 S3 MG_0 MG_1 MG_2 MG_3 MG_4 MG_5 MW_0 MW_1 IIN IPRE IPREC IC1 IC1C IC2 IC2C IC3 IC3C IMG IMGC VDD VSS | about 270 fF a side with switches and samplers; lvt pair, tail 525 uA from IIN's 50 uA; IPRE..IMG are the DACs' outputs, IPREC..IMGC their complementary outputs; MG_* the margin DAC's sign and magnitude (the DAC itself sits outside, in `mt_path`), MW_* its window |
| mt_tapdac6 | B_0 B_1 B_2 B_3 B_4 B_5 IOUT IOUTC IREF VSS | binary-weighted NMOS sinks with a complementary leg: IOUT sinks code x IREF/15, IOUTC the rest of full scale; each complementary switch driven by its bit inverted (inverters supplied from IREF); IREF about 1.3 V (1.45 V at the margin DAC's 47.5 uA, tt) |
| mt_tapdac5 | B_0 B_1 B_2 B_3 B_4 IOUT IOUTC IREF VSS | as mt_tapdac6, five bits |
| mt_strongarm | INP INN CK OUTP OUTN T_0 T_1 T_2 T_3 T_4 VDD VSS | fires on the CK rise; input common mode 1.0 V to VDD; trim offset binary, code 16 about zero, higher code raises the ones count, LSB about 4 mV |
| mt_srlatch | S R Q QB VDD VSS | NAND latch with input inverters; S and R are a StrongARM's return-to-zero outputs |
| mt_hold | DM DE SEL CK Q QB VDD VSS | on the CK rise Q takes DE if SEL is high, else DM |
| mt_deser | D CK CK4 Q_0 Q_1 Q_2 Q_3 VDD VSS | first stage takes D on the CK rise (the lane gives it CKD); Q_0 is the oldest of the four bits; Q_* change on the CK4 rise |
| mt_clkdiv | CK RSTB CK2 CK4 WCLK CKD VDD VSS | /2 and /4 of CK, toggling on CK falls; WCLK is CK4 inverted, so words change on WCLK's fall; RSTB low holds CK2 and CK4 low; CKD is CK through four inverters (157 ps at tt), the deserialisers' capture clock |
| mt_clkbuf | IN OUT VDD VSS | non-inverting; drives one phase's whole load in the lane |
| mt_bias | IBIAS IB_CTLE IB_GCA IB_SUME IB_SUMO IB_PREE IB_PREO IB_C1E IB_C1O IB_C2E IB_C2O IB_C3E IB_C3O IB_MGE IB_MGO VDD VSS | fourteen outputs, 10 to 50 uA (see Bias) |

Two ports differ from the plan of record. The SR latch takes the StrongARM's active-high
return-to-zero outputs, so its inputs are S and R, and its input inverters sit inside it. The
deserialiser has no CK2: its four-bit shift register runs on CK and its output register on CK4.
