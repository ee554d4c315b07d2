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

The figures below come from design runs of 2026-12-21 on the circuits of this commit, each named:
the `lane` bench through `signoff sim` at each corner (run folders `build/runs/g/lane_tt`,
`lane_ss`, `lane_ff`; the bench also runs the model's block runs and the real logic around the
model), the block benches through `signoff sim` (summer: `build/runs/g/sum_*`; samplers:
`build/runs/f/smp_*`; whole-path mismatch: `build/runs/d3/poff_*`, on the summer before its reset
change, about 3 % more gain), and `make logic`. The lane runs used the sequencer of commit 362da69;
the sequencer has changed since (16-cycle count windows, tap runs at an end code, training's start
codes: reviews T1 and T3), so the trained codes, training words and lane figures below are those of
that sequencer until the lane runs again.
Corners: tt (1.80 V, 27 C), ss (1.71 V, 105 C, slow passives), ff (1.89 V, -20 C, fast passives).
Every figure is from the schematics with estimated wire loads ("schematic") or from the model built
on those schematics' block runs ("model"); nothing is from an extracted layout. The lane runs the
codes that the logic (`logic/`, SystemVerilog in Icarus) found when closed around the model at the
same corner; nothing is zero-forced. The sign-off run of CI judges the same rows again: `.ci/run` on a
clean clone of commit 8c9bb9e with an empty HOME (2026-12-21) ended in SIGNOFF OPEN with exit 0
after 76 minutes (spec 40 of 47 items in 3697 s, the seven open ones on `signoff/pending`; faults 3
of 3 caught in 783 s) and printed the lane and block figures below unchanged; its whole-path
mismatch run at tt on the present summer gave 26.3 / 12.7 mV.

The summer's rows (those that begin with "summer:" and CPRE's main over early) come from block runs on
the cells of this commit (`build/v5/sm_*`, `sl_*`, `sd_*`, `tw_*`), after the DACs' complementary
switches were driven by their inverted bits, the margin DAC's full scale set on each corner's need and
the routes to the samplers given wire estimates in `mt_path`. The lane and model rows are from the
cells before that change and have not been run again on it. The tap DACs now keep their weight at
high codes (CPRE's LSB from codes 24 and 40 is 1.12 / 0.96 / 1.24 mV, where the review results give
0.78 / 0.52 / 1.06 mV for the earlier cells), so the trained codes will move.

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| training on the model ends in DONE | 1 | 1 | 1 | 1 | model + logic |
| words from TAPS to DONE (stretch) | 20000 | 11952 | 8112 | 12628 | model + logic |
| trained codes CTLE / GAIN / CPRE / C1 / C2 / C3 | | 4 / 13 / 16 / 4 / 1 / 3 | 4 / 0 / 6 / 3 / 4 / 1 | 4 / 17 / 22 / 6 / 2 / 3 | model + logic |
| PRBS7 bit errors, transistor lane through the channel | 0 | 0 | 0 | 0 | schematic |
| PRBS7 bits compared | at least 508 | 528 | 536 | 528 | schematic |
| early-sampler errors in the lane | 0 | 0 | 0 | 0 | schematic |
| integrator eye height (least over the compared bits) | at least 50 mV at ss, extracted summer | 128.3 mV | 65.0 mV | 138.3 mV | schematic |
| model's eye height for the same bits | | 128.1 mV | 64.1 mV | 146.9 mV | model |
| model against lane, integrator eye | at most 20 % | 0.2 % | 1.4 % | 6.2 % | both |
| model's worst-case eye, main / early | | 130.9 / 64.0 mV | 67.7 / 31.6 mV | 147.8 / 62.3 mV | model |
| integrator offset with no mismatch, lane's pulse run | | 2.0 mV | 2.4 mV | 1.3 mV | schematic |
| peak-distortion eye width, 1e-12 estimate | at least 0.3 UI | 0.84 UI | 0.76 UI | 0.82 UI | model |
| integrator eye with CPRE on over CPRE off, C1 retrained (stretch) | 1.2 | 1.01 | not run | not run | schematic |
| energy per bit, clock buffers and bias included | at most 30 pJ/bit at tt | 14.2 pJ/bit | 13.2 pJ/bit | 15.3 pJ/bit | schematic |
| highest integrator node below VDD, lane | | 5.3 mV | 15.0 mV | 1.6 mV | schematic |
| integrator common mode at the main instant, lane | | 1.28 V | 1.23 V | 1.34 V | schematic |
| clock phase, model against lane | at most 25 ps apart | 1.6 ps | 1.6 ps | 3.8 ps | both |
| hold flops stable before / after the deserialisers' capture | 100 ps | 273 / 166 ps | 273 / 150 ps | 273 / 178 ps | schematic |
| summer: early common mode below VDD / compression at 150 mV | 150 mV / 1 dB | 246 mV / 0.66 dB | 249 mV / 0.42 dB | 237 mV / 0.92 dB | schematic |
| summer: offset with no mismatch, main instant | at most 5 mV | 0.77 mV | 0.48 mV | 0.01 mV | schematic |
| summer: highest node below VDD (block bench), data / margin slices | at least 0 | 3.2 / 5.6 mV | 8.5 / 12.3 mV | 1.3 / 2.4 mV | schematic |
| summer: common-mode droop, taps at full scale | at most 500 mV at ff | 590 mV | 596 mV | 612 mV (open) | schematic |
| summer: margin DAC's reach at code 31, whole window | at least 300 / 260 / 330 mV | 336 mV | 311 mV | 354 mV | schematic |
| summer: margin DAC's weight per code at 31 against +-16, worst of both instants and halves | at most 5 % | 2.6 % | 4.4 % | 2.6 % | schematic |
| summer: margin step from 0 to +4 as a window opens, against +4 held (stretch) | | -20.9 mV | -35.8 mV | +5.4 mV | schematic |
| CPRE main over early per LSB | 0.9 to 1.1 | 0.971 | 0.970 | 0.964 | schematic |
| StrongARM memory (hysteresis), 1.0 V to VDD - 0.1 V | at most 2 mV | 0.17 mV | 0.40 mV (0.72 mV at -20 C) | 0.25 mV | schematic |
| StrongARM resolve, 10 mV / early 5 mV | at most 200 ps | 130 / 132 ps | 158 / 168 ps | 108 / 103 ps | schematic |
| StrongARM trim span either way, least of the two samplers | | 48 mV | 41 mV (29 mV at -20 C) | 58 mV | schematic |
| whole-path offset sigma at the main / early instant, 30 samples | reported | 27.3 / 14.1 mV | 20.6 / 10.7 mV | 34.6 / 18.1 mV | schematic |
| logic bench: failing cases, listed misses | 0 failing | 0 failing, no listed misses (32 cases on all corners' models; `make logic` on this commit) | | | logic + model |

Each lane run carries three runs of 220 bits, 528 bits compared after a 20 ns warm-up at each
corner, as the sign-off run does. A run that short proves no low error rate. The model's figures
assume 2 ps rms random jitter and 1.5 mV rms noise at the integrator; the lane adds the same jitter
to its clock edges and pad noise sized by an .ac run to give 1.5 mV rms at the integrator. The
eye-height agreement between model and lane is within 1.4 % at tt and ss and 6.2 % at ff (model
146.9 mV against the lane's 138.3 mV there; that gap is not analysed); the early decisions agree
bit for bit at every corner. A switched PMOS common-mode source in each summer holds the
integrator's common mode at 1.23 to 1.34 V at the main instant, so CPRE's weight no longer fades
after its window (main over early 0.96 to 0.97). CPRE still raises the eye on transistors by only
1 % at tt: with CPRE held at 0 the logic trains C1 up (14 against 4) and cancels most of the same
post-cursor in the second half of the window. The whole path's offset
(3 sigma of 64 to 105 mV at the main sampler) lies beyond the sampler trim's reach; OFFSET gives what a main trim cannot reach
to its summer's margin-and-offset DAC over the second half of the window (review S2), and the logic
bench trains every corner's model to DONE with 0 errors with 3 sigma of that offset on both paths
(`make logic`, cases `r6_path_offset_integrator_*`). That DAC's code and the main margin share its
31 codes, so a larger offset narrows the margin searches (listed in `signoff/pending`). The open
items, each with its reason and best figure, are in `signoff/pending`,
which `make test` prints. The training trace at ss is `doc/training_ss.png`; the channel's loss is
`doc/channel_loss.png`; `doc/lane_eye_tt.png` is the sampled eye of an earlier tt run, drawn by
`benches/plot_lane.py` from that run's data, before the summer's redesign.

## Running it

    make lane CORNER=tt     # netlists, then the whole transistor lane through the channel at one corner
    make logic              # the logic's block tests, the reset test and the sequencer around the model
    make train CORNER=ss    # the sequencer trained on one corner's model, its trace drawn to doc/training_ss.png
    make test               # netlists, the model's tests, signoff run signoff/rx.toml, then the open items
    make cost COST=lane     # the lane's decks against their former form at tt (lane, pulses or taps)

`make lane` builds a Python environment inside the project (`.venv`, from `requirements.txt`:
numpy, scipy, scikit-rf, matplotlib, pytest, cocotb) on first use and netlists every leaf cell with
xschem. It then runs the `lane` bench through `signoff sim`, which supplies the corner's models.

Tools: ngspice 45, xschem, Icarus Verilog, Python 3.11, GNU make, patch, and the SKY130 kit under
`$PDK_ROOT`. The project needs the sign-off command `signoff`, which judges every row of
`signoff/rx.toml` at the tt, ss and ff corners, and plants the project's faults in copies of it.
Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the list of open items, `signoff/pending`, which `make test` prints. The whole sign-off run takes
about 100 minutes on 8 cores, against the half hour aimed at: a clean-clone run of `.ci/run` with an
empty HOME on commit 3df7478 (2026-12-20) took 98 minutes, its spec part 80 minutes (each corner's
block runs shared between the model and lane benches, then nine lane transients of 6.0 to 7.3 CPU
seconds a bit beside the other benches) and the three faults 16.5 minutes; it ended SIGNOFF OPEN with
every failure on `signoff/pending` and every fault caught. (The CPU time that earlier lane runs
printed counted every other deck finished beside them; each deck's own time is measured from commit
583d053 on.) Since then each of the `model` and `lane` benches runs its own block runs, and the
lane's decks were cut in cost; `make cost` runs a deck beside its former form at tt. On one run of
60 bits the lane deck took 0.68 of the former deck's CPU (0.60 of its Newton iterations, 0.52 of its
time points), with the same decisions and the integrator's samples within 0.49 mV; the pulse run
took 0.84 of the former CPU, its cursors within 0.39 mV (compared before its offset deck grew by
4 ns and its pulse deck by 2.3 ns). The `lane` bench at tt through `signoff sim`
on a machine shared with other runs (2026-12-21, `build/lane_tt`) took 34 minutes, its block runs
1372 CPU seconds (the pulse deck 523), the three lane runs 730 to 738 CPU seconds each (3.29 CPU
seconds a bit) and the CPRE-off run, now at every corner, 559; it printed the tt figures of the
table above again, the eyes and offsets within 0.3 mV, with the same codes. The sign-off run has not been timed since.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | the thirteen leaf cells as xschem schematics, each drawn as a circuit |
| `behav/` | a behavioural view of each leaf (`<cell>_beh`), a design aid that sign-off never simulates |
| `spice/` | `mt_path` (one half-rate path) and `mt_lane` (the receiver), hand-written SPICE |
| `benches/` | ngspice decks; `lane.py` (the `model` and `lane` benches: the lane's decks, their analysis and the bench itself) with the block runs it calls, `blocks.py` (the list of a corner's block runs and the parameter file), `pulses.py`, `taps.py`, and `setting.py` and `probes.py` (the run setting, the lane's transient and its samples); `lane_cost.py` (the lane's decks against their former form); `logic.py` and `train.py` (the logic's bench and training runs); `large_signal.py` (the large-signal block runs), `plot_gain.py` (`doc/gain_scan.png`) |
| `logic/` | the synthesisable SystemVerilog of the lane's logic (gearbox, PRBS7 generator and checker, registers, sequencer, top) and its cocotb harness |
| `tests/cases/` | inputs the project writes itself: fault patches, synthetic parameter sets, the corners' model parameters |
| `model/` | the channel in scikit-rf, the SPICE ladder generator, and the DFE model |
| `signoff/` | `rx.toml`, the locked `rx.limits.toml`, and `pending` |
| `doc/` | the design review and its results, interfaces, registers, the swap table, failure notes, the block benches' cost, plots, and diffs of design attempts not taken (`doc/attempts`) |

## Architecture

The plan of record holds, with both reviews' fixes folded in (edge-triggered hold flops on the
quadrature edges, an SR latch after every StrongARM, both deserialisers capturing both hold flops
on CKD, the CLK rise delayed by about a hold flop's clock to Q) and the revised sequencer. Each
summer carries a signed 6-bit margin DAC (sign and magnitude on MGE or MGO) that MW_0 and MW_1
switch into the first half, the second half or the whole window, and every DAC's complementary
current is split onto both sides so that the integrator's common mode does not follow the codes.
The port and level contract of every leaf cell is in Interfaces and levels, and the logic's
registers in Registers (both in the doc folder). Two ports differ from the plan's table:

| cell | plan | here | why |
|---|---|---|---|
| `mt_srlatch` | SB RB Q QB | S R Q QB | it takes the StrongARM's active-high return-to-zero outputs, so the input inverters of the NAND latch sit inside it |
| `mt_deser` | D CK CK2 CK4 Q_0..3 | D CK CK4 Q_0..3 | a four-bit shift register on CK and an output register on CK4 need no CK2 |

The deserialisers' output registers load on CK4's rise, and the word clock WCLK is CK4 inverted,
so DOUT changes on WCLK's fall and is stable around its rise, where the logic's gearbox captures it.

The channel is the project's own model of a board trace: each side of the 100 ohm pair is a
50 ohm line (effective permittivity 4.2, loss tangent 0.02, skin resistance 85 ohm/m at 1 GHz).
Segment A is 1178 mm long, which gives exactly 14 dB of insertion loss at 1 GHz matched; segment
B is 60 mm. No compliance with a standard is claimed.

## How the model, the logic and the lane are run

The `model` and `lane` benches are one script (`benches/lane.py`) run two ways, and each runs its own
block runs at the corner; none is shared. The pulse run (`benches/pulses.py`) sends isolated ones
launched at ten phases across a UI through the channel into the lane's own circuit from the pads to
the integrators and samplers (the deserialisers, which no integrator sees, left out), and reads the
integrator's main and early cursors at the lane's own sampling instants, so the model and the lane
share one timing reference (the clock pins and the drop-1 pad) and one clock path through
`mt_clkbuf`. A second deck beside it, settled zeros and then 1100 repeated, gives the integrator's
offset: each level taken at a pad mean of zero, from the zeros and the tail's mean, since the
channel's slow tail still holds the pads there. The front end's
transfer at every CTLE and GAIN code comes from small-signal runs (`benches/frontend.py`); each
StrongARM's offset, trim curve, noise and memory at the lane's common modes from
`benches/sampler_char.py`; and the integrator gain, each tap's and the margin DAC's weight per LSB
at both instants from block runs of summers, DACs and samplers, four to a deck, clocked through
`mt_clkbuf` and with CPRE and C1 driven by real StrongARMs (`benches/taps.py`). The block runs are
one list in `benches/blocks.py`; they start together, each waits only for what it reads (the tap
runs for the front end's common mode from the offset deck), and a bench runs at most three ngspice
decks at a time. Two large-signal runs of the same
slices (`benches/large_signal.py`) add the summer's output against a held input from 0 to 300 mV
and the margin DAC's level at codes 1, 2, 4, 8, 16 and 31 of each sign, each half, both instants.
These make the corner's parameter file (`lane_params.json`), which the word model
(`model/lane_model.py`) reads. The model passes every integrator value through the summer's curve
(scaled so that small signals keep the linear calibration) and interpolates the DAC's curve at the
code. The GCA is not carried per code: its long-run level at XP - XN stays within 0.14 dB of its
small-signal gain at every GAIN code at tt, ss and ff (CTLE 4, levels up to 173 mV), where the
summer reaches 1 dB at 124 to 183 mV held.

The real logic, the sequencer `mt_seq` inside `mt_rx_logic`, then trains in Icarus around that
model (`benches/train.py`): the model turns the codes on the logic's pins into the deserialised
words, offsets, noise, memory and jitter included. The `model` bench prints whether training ended
in DONE, its words and the model's eyes at the trained codes; the `lane` bench goes on with those
codes on transistors, three runs of 220 bits of PRBS7 and, at tt, a CPRE-off run with C1 retrained, and
compares the deserialised words with the bits sent. The logic's own bench (`benches/logic.py`,
`make logic`) holds the block tests, a reset test that fails on any unknown output, and the
sequencer's cases on the tt, ss and ff parameter files in `tests/cases/`, which are copies of the
files the design runs named above wrote.
