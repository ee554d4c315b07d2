# magpie-tap

magpie-tap is a 2 Gb/s NRZ receiver lane for SKY130 at 1.8 V. It sits at the first drop of a
stubless two-drop differential board bus and receives half-rate, with four 1 GHz quadrature
clocks supplied from outside. Its core is a current-integrating DFE whose pre-decision tap (CPRE)
cancels the first post-cursor over the first half of each UI, fed by an early StrongARM on the
opposite path that fires a quarter period before the main one; C1 takes over for the second half
once the main decision has resolved, and C2 and C3 (with sign bits) follow the drop-2 reflection.

```
 PADP/PADN -> mt_term -> mt_ctle -> mt_gca -+-> mt_summer E (CPRE C1 C2 C3) -+-> StrongARM main E  -> SR -+-> mt_hold E -> mt_deser E
   50 ohm/side, ESD     CTLE[2:0]  GAIN[4:0] |                               +-> StrongARM early E -> SR -+   (SEL)
                                  CAL        +-> mt_summer O (CPRE C1 C2 C3) -+-> StrongARM main O  -> SR -+-> mt_hold O -> mt_deser O
                                                                              +-> StrongARM early O -> SR -+
   E taps: CPRE <- early O (return to zero), C1 <- main O (return to zero), C2 <- SR main E, C3 <- hold O; O mirror-wise
   CLK CLKB CLKPRE CLKPREB -> 4 x mt_clkbuf      IBIAS -> mt_bias      CK -> mt_clkdiv -> CK4, WCLK      DOUT[7:0] at 250 MHz
```

## Results

All figures below come from `signoff run signoff/rx.toml`, run by CI's `.ci/run` on a clean clone
on 2026-12-20 (verdict SIGNOFF OPEN, 36 minutes on 8 cores), at the corners tt (1.80 V, 27 C), ss
(1.71 V, 105 C, slow passives) and ff (1.89 V, -20 C, fast passives). Every figure is from the schematics with estimated wire loads ("schematic") or from the
model built on those schematics' block runs ("model"); nothing is from an extracted layout yet.
The lane's tap codes come from zero-forcing on the tap weights measured at each corner, because
the sequencer is not built yet.

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 bit errors, transistor lane through the channel | 0 | 0 | 0 | 0 | schematic |
| PRBS7 bits compared | at least 508 | 520 | 520 | 520 | schematic |
| integrator eye height (least over the compared bits) | at least 50 mV at ss, extracted summer | 156.3 mV | 136.7 mV | 147.1 mV | schematic |
| model's eye height for the same bits | | 171.7 mV | 194.1 mV | 157.5 mV | model |
| model against lane, integrator eye | at most 20 % | 9.8 % | 42.0 % (open) | 7.1 % | both |
| peak-distortion eye width, 1e-12 estimate | at least 0.3 UI | 0.77 UI | 0.84 UI | 0.69 UI | model |
| early-sampler worst-case eye | | 78.9 mV | 83.9 mV | 58.7 mV | model |
| early-sampler errors in the lane | | 0 | 99 | 0 | schematic |
| energy per bit, clock buffers and bias included | at most 30 pJ/bit at tt | 11.4 pJ/bit | 10.4 pJ/bit | 12.5 pJ/bit | schematic |
| differential return loss at the pad, 50 MHz to 1 GHz | at least 12 dB | 31.2 dB | 21.6 dB | 21.9 dB | schematic |
| CTLE peaking at 1 GHz, code 7 | at least 6 dB at ss | | 8.5 dB | | schematic |
| sampler offset after trim, worst of 30 mismatch samples | at most 12 mV | 1.7 mV | | | schematic |
| sampler raw offset sigma, 30 samples | reported | 6.3 mV | | | schematic |
| sampler resolve, 10 mV input | plan: 200 ps | 143 ps | 163 ps | 119 ps | schematic |
| summer droop, taps at full scale | plan: 500 mV at ff | | | 310 mV | schematic |
| hold flops stable before the deserialisers' capture | plan: 100 ps | 70 ps (open) | 14 ps (open) | 113 ps | schematic |
| words stable before / after the WCLK rise | | 1938 / 2032 ps | 1912 / 2049 ps | 1950 / 2027 ps | schematic |
| early trim readback monotonic (CAL and SEL on) | 1 at ss and ff | | 1 | 1 | schematic |
| ngspice CPU per simulated bit, whole lane | | 2.1 s | 1.9 s | 3.0 s | |

The lane carries 520 bits after a 20 ns warm-up at each corner; a run that short proves no low
error rate. The model's figures are estimates that assume 2 ps rms random jitter and 1.5 mV rms
noise at the integrator; the lane adds the same jitter to its clock edges (seed `jitter`) and
pad noise sized by an .ac run to give 1.5 mV rms at the integrator (seed `noise`). The sampled eye of
the tt run, drawn by `benches/plot_lane.py` from that run's data, is `doc/lane_eye_tt.png`; the
channel's loss is `doc/channel_loss.png`. The open items, with their reasons, are in
`signoff/pending`, which `make test` prints. A table of the lane as each
leaf cell was swapped from its behavioural view to transistors is in Behavioural-to-transistor
swaps (doc folder).

## Running it

    make lane CORNER=tt     # netlists, then the whole transistor lane through the channel at one corner
    make test               # netlists, the model's tests, signoff run signoff/rx.toml, then the open items

`make lane` builds a Python environment inside the project (`.venv`, from `requirements.txt`:
numpy, scipy, scikit-rf, matplotlib, pytest) on first use and netlists every leaf cell with
xschem. It then runs the `lane` bench through `signoff sim`, which supplies the corner's models.

Tools: ngspice 45, xschem, Python 3.11, GNU make, and the SKY130 kit under `$PDK_ROOT`. The
sign-off command is `signoff`, which judges every row of `signoff/rx.toml` at the tt, ss and ff
corners. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the list of open items, `signoff/pending`, which `make test` prints.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | the thirteen leaf cells as xschem schematics |
| `behav/` | a behavioural view of each leaf (`<cell>_beh`), a design aid that sign-off never simulates |
| `spice/` | `mt_path` (one half-rate path) and `mt_lane` (the receiver), hand-written SPICE |
| `benches/` | ngspice decks, and `lane.py`, the script behind the `model` and `lane` benches |
| `model/` | the channel in scikit-rf, the SPICE ladder generator, and the DFE model |
| `signoff/` | `rx.toml`, the locked `rx.limits.toml`, and `pending` |
| `doc/` | the design review and its results, interfaces, the swap table, failure notes and plots |

## Architecture

The plan of record holds, with the review's fixes folded in (edge-triggered hold flops on the
quadrature edges, an SR latch after every StrongARM, both deserialisers capturing both hold flops
on the CLK rise). The port and level contract of every leaf cell is in Interfaces and levels (in
the doc folder). Two ports differ from the plan's table:

| cell | plan | here | why |
|---|---|---|---|
| `mt_srlatch` | SB RB Q QB | S R Q QB | it takes the StrongARM's active-high return-to-zero outputs, so the input inverters of the NAND latch sit inside it |
| `mt_deser` | D CK CK2 CK4 Q_0..3 | D CK CK4 Q_0..3 | a four-bit shift register on CK and an output register on CK4 need no CK2 |

The deserialisers' output registers load on CK4's rise, and the word clock WCLK is CK4 inverted,
so DOUT changes on WCLK's fall and is stable around its rise, where the logic will capture it.

The channel is the project's own model of a board trace: each side of the 100 ohm pair is a
50 ohm line (effective permittivity 4.2, loss tangent 0.02, skin resistance 85 ohm/m at 1 GHz).
Segment A is 1178 mm long, which gives exactly 14 dB of insertion loss at 1 GHz matched; segment
B is 60 mm. No compliance with a standard is claimed.

## How the model and the lane are run

The `model` and `lane` benches are one script (`benches/lane.py`) run two ways. At the corner it
runs the whole transistor lane on isolated ones launched at ten phases across a UI, and reads the
integrator's main and early cursors at the lane's own sampling instants, so the model and the lane
share one timing reference (the clock pins and the drop-1 pad) and one clock path through
`mt_clkbuf`. A run of ones after the pulses gives the integrator's offset. A block run of summers,
DACs and samplers, clocked through `mt_clkbuf` and with CPRE and C1 driven by real StrongARMs,
gives the integrator gain and each tap's weight per LSB at both instants. The model then picks the
phase and the tap codes by zero-forcing and prints the eye; `lane` goes on to send 560 bits of
PRBS7 and compares the deserialised words with the bits sent. Until the sequencer exists, the
front-end codes are fixed (CTLE 7, GAIN 0), because the summer's linear range is about 70 mV and
the long-run level at GAIN 0 is already about 110 mV.
