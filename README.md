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

The lane's and the model's figures below come from the sign-off run of the clean clone of commit
46d1d88 (2026-12-21, under "Running it"), whose `lane` bench at each corner runs its own block runs,
the real logic around the model built on them, and the transistor lane at the codes that logic found,
and whose `model` bench does the same up to the model's figures. The rest come from design runs of
2026-12-21 on the circuits of this commit, each named by its run folder under `build/runs`: the
`lane` bench through `signoff sim` at each corner (`lane_tt`, `lane_ss`, `lane_ff`, which wrote the
parameter files in `tests/cases`, on the bench before its pulse run was split in two decks), the summer's block benches
(`summer_levels_*`, `summer_margin` as `margin_*`, `summer_droop_*`, `tap_weights_*`,
`path_timing_*`, `path_offset_tt`), and `make logic` on the parameter files those lane runs wrote
(`logic_final.out`). The samplers' rows are from the runs `build/runs/f/smp_*` on the same StrongARM.
Corners: tt (1.80 V, 27 C), ss (1.71 V, 105 C, slow passives), ff (1.89 V, -20 C, fast passives).
Every figure is from the schematics with estimated wire loads ("schematic") or from the model built
on those schematics' block runs ("model"); nothing is from an extracted layout. Nothing is
zero-forced. The binding rows that only the sign-off run judges (return loss, CTLE peaking, the
sampler's trimmed offset and raw sigma, `offset_beyond_trim`) are given below the table from the
sign-off run that made them.

The sign-off run of the clean clone of commit 46d1d88 judged those rows: return loss 21.5 dB at its
worst corner, ss (limit 12 dB); CTLE peaking 9.83 dB at ss (at least 6 dB); the sampler's offset
after the 5-bit trim at most 2.04 mV in 30 fixed-seed samples at tt (limit 12 mV), its raw sigma
5.20 mV (early sampler 4.84 mV); `offset_beyond_trim` 1 and the logic bench 0 failing cases (met),
each equal to the run of d057364 before it. Its lane figures equal the design runs' but for those
that take the pulse run's cursors: the model's eyes (within 0.2 mV), its clock phase (within 0.2 ps),
the agreement they give, and the CPRE-off training at ff.

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| training on the model ends in DONE | 1 | 1 | 1 | 1 | model + logic |
| words from TAPS to DONE (stretch) | 20000 | 10010 | 9290 | 10214 | model + logic |
| trained codes CTLE / GAIN / CPRE / C1 / C2 / C3 | | 4 / 12 / 11 / 0 / 2 / 2 | 4 / 11 / 8 / 0 / 4 / 0 | 4 / 11 / 13 / 2 / 1 / 4 | model + logic |
| PRBS7 bit errors, transistor lane through the channel | 0 | 0 | 0 | 0 | schematic |
| PRBS7 bits compared | at least 508 | 528 | 544 | 528 | schematic |
| early-sampler errors in the lane | 0 | 0 | 0 | 0 | schematic |
| integrator eye height (least over the compared bits) | at least 50 mV at ss, extracted summer | 115.1 mV | 115.9 mV | 108.8 mV | schematic |
| model's eye height for the same bits | | 124.1 mV | 114.6 mV | 122.7 mV | model |
| model against lane, integrator eye | at most 20 % | 7.8 % | 1.2 % | 12.7 % | both |
| model's worst-case eye, main / early | | 127.4 / 58.9 mV | 116.4 / 55.9 mV | 123.7 / 53.7 mV | model |
| integrator offset with no mismatch, lane's pulse run | | 2.1 mV | 2.5 mV | 1.3 mV | schematic |
| peak-distortion eye width, 1e-12 estimate | at least 0.3 UI | 0.82 UI | 0.81 UI | 0.82 UI | model |
| integrator eye with CPRE on over CPRE off, C1 retrained (stretch) | 1.2 | 1.03 | 1.03 | 0.93 | schematic |
| energy per bit, clock buffers and bias included | at most 30 pJ/bit at tt | 14.4 pJ/bit | 13.3 pJ/bit | 15.6 pJ/bit | schematic |
| highest integrator node below VDD, lane | | 6.2 mV | 15.6 mV | 2.5 mV | schematic |
| integrator common mode at the main instant, lane | | 1.29 V | 1.24 V | 1.35 V | schematic |
| clock phase, model against lane | at most 25 ps apart | 1.6 ps | 1.9 ps | 3.8 ps | both |
| hold flops stable before / after the deserialisers' capture | 100 ps | 274 / 166 ps | 274 / 150 ps | 274 / 178 ps | schematic |
| C3 latch's data margin in its window | at least 0 | 117 ps | 73 ps | 150 ps | schematic |
| lane CPU per bit, each lane deck's own ngspice CPU over its bits | | 1.83 s | 1.78 s | 2.46 s | schematic |
| summer: early common mode below VDD / compression at 150 mV | 150 mV / 1 dB | 249 mV / 0.67 dB | 251 mV / 0.43 dB | 239 mV / 0.92 dB | schematic |
| summer: offset with no mismatch, main instant | at most 5 mV | 0.44 mV | 0.73 mV | 0.12 mV | schematic |
| summer: highest node below VDD (block bench), data / margin slices | at least 0 | 3.4 / 6.0 mV | 8.6 / 13.1 mV | 1.5 / 2.2 mV | schematic |
| summer: common-mode droop, taps at full scale | at most 500 mV at ff | 596 mV | 603 mV | 617 mV (open) | schematic |
| summer: margin DAC's reach at code 31, whole window | at least 300 / 260 / 330 mV | 332 mV | 293 mV | 353 mV | schematic |
| summer: margin DAC at code 31, first / second half, main instant | | 175 / 163 mV | 171 / 126 mV | 184 / 183 mV | schematic |
| summer: margin DAC's weight per code at 31 against +-16, worst of both instants and halves | at most 5 % | 1.3 % | 3.4 % | 1.5 % | schematic |
| summer: margin step from 0 to +4 as a window opens, against +4 held (stretch) | | -19.8 mV | -27.0 mV | +0.7 mV | schematic |
| CPRE main over early per LSB | 0.9 to 1.1 | 0.970 | 0.970 | 0.963 | schematic |
| CPRE / C1 weight per LSB at the main instant | | 1.13 / 1.15 mV | 0.96 / 0.89 mV | 1.24 / 1.31 mV | schematic |
| whole path: setup / hold window, C3 margin (path deck) | 100 ps / 100 ps / 0 | 258.7 / 190.8 / 101.9 ps | 256.5 / 178.1 / 55.3 ps | 261.7 / 200.3 / 137.4 ps | schematic |
| StrongARM memory (hysteresis), 1.0 V to VDD - 0.1 V | at most 2 mV | 0.17 mV | 0.40 mV (0.72 mV at -20 C) | 0.25 mV | schematic |
| StrongARM resolve, 10 mV / early 5 mV | at most 200 ps | 130 / 132 ps | 158 / 168 ps | 108 / 103 ps | schematic |
| StrongARM trim span either way, least of the two samplers | | 48 mV | 41 mV (29 mV at -20 C) | 58 mV | schematic |
| whole-path offset sigma at the main / early instant, 30 samples | reported | 25.7 / 12.5 mV | 19.8 / 9.3 mV (earlier gate) | 33.3 / 16.2 mV (earlier gate) | schematic |
| logic bench: failing cases, listed misses | 0 failing | 0 failing of 35, 4 listed misses (`make logic`) | | | logic + model |

The ss integrator eye on the schematic is 115.9 mV beside the model's 114.6 mV on
the same bits, against 65.0 mV at GAIN 0 before the second-half gate was redrawn (run
`build/runs/g/lane_ss`). Each lane run carries three runs of 220 bits after a 20 ns warm-up, as the
sign-off run does; a run that short proves no low error rate. The model's figures assume 2 ps rms
random jitter and 1.5 mV rms noise at the integrator; the lane adds the same jitter to its clock
edges and pad noise sized by an .ac run to give 1.5 mV rms at the integrator. The model and the
lane agree within 1.2 % at ss and 12.7 % at ff; at tt the model's eye is 7.8 %
above the lane's (124.1 against 115.1 mV), a gap not analysed yet (0.2 % at the
codes of the earlier runs). The early decisions agree bit for bit at every corner.

GAIN now trains to 12 / 11 / 11: the margin DAC's second half, which TAPS uses to count the main
eye's edge, starts with the first half's reach at tt and ff and 0.73 of it at ss (review T2, and the
failure note on the second half's late start); the model at ss with the earlier gate trained GAIN 0.
The model's best eye over all GAIN codes inside the summer's 1 dB compression lies at GAIN 31
(190.6 / 174.8 / 195.5 mV against the trained 125.1 / 115.3 / 124.1 mV, `doc/gain_scan.png`), and
the T2 cases stay listed misses with that cause. CPRE raises the transistor eye by 2.6 % at tt and
2.9 % at ss and lowers it by 6.7 % at ff (4.1 % in the design run, whose CPRE-off training at ff
ended with C2 at 1 and C3 at 3 instead of 2 and 4), against the 20 % stretch aim: with CPRE held at 0 the logic
trains C1 up and cancels most of the same post-cursor over the second half of the window (review
T12 in the review results). The whole path's offset (3 sigma of 60 to 100 mV at the main sampler)
lies beyond the sampler trim's reach; OFFSET gives what a main trim cannot reach to its summer's
margin-and-offset DAC over the second half of the window, and the logic bench trains every
corner's model to DONE with 3 sigma of that offset on both paths, at ff with the main samplers 11
to 12 mV from the level with no data (a listed miss). The open items, each with its reason and
best figure, are in `signoff/pending`, which `make test` prints. The training trace at ss is
`doc/training_ss.png`; the channel's loss is `doc/channel_loss.png`; `doc/lane_eye_tt.png` is the
sampled eye of an earlier tt run, drawn by `benches/plot_lane.py` from that run's data, before the
summer's redesign.

## Running it

    make lane CORNER=tt     # netlists, then the whole transistor lane through the channel at one corner
    make logic              # the logic's block tests, the reset test and the sequencer around the model
    make train CORNER=ss    # the sequencer trained on one corner's model, its trace drawn to doc/training_ss.png
    make test               # netlists, the model's tests beside signoff run signoff/rx.toml, then the open items
    make cost COST=lane     # the lane's decks against their former form at tt (lane, pulses or taps)
    make layout             # the summer drawn in Magic (Tcl), extracted, and through the sign-off DRC and LVS

`make lane` builds a Python environment inside the project (`.venv`, from `requirements.txt`:
numpy, scipy, scikit-rf, matplotlib, pytest, cocotb) on first use and netlists every leaf cell with
xschem. It then runs the `lane` bench through `signoff sim`, which supplies the corner's models.

Tools: ngspice 45, xschem, Magic, Netgen, KLayout (with the klayout module of `$PYTHON_EXE`), Icarus
Verilog, Python 3.11, GNU make, patch, and the SKY130 kit under `$PDK_ROOT`. The project needs the sign-off command `signoff`, which judges every row of
`signoff/rx.toml` at the tt, ss and ff corners, and plants the project's faults in copies of it.
Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the list of open items, `signoff/pending`, which `make test` prints.

Time: `.ci/run` on a clean clone of commit 46d1d88 with `../shared` beside it and an empty HOME,
on this machine's 8 cores from 21:28 (2026-12-21), ended with exit 0 after 37.8 minutes: SIGNOFF
OPEN, spec 43 of 50 items in 1753 s, the seven failing ones (six flow rows and `summer_droop`) on
`signoff/pending`; faults 3 of 3 caught in 491 s; the model's and benches' 268 tests passed beside
the sign-off run. That is inside the 60 minutes this lane aims at before the summer's extraction and
the flow are added, and above the half hour that the specification aims at (open item `ci_time`).
The lane benches ended 20 / 26 / 28 minutes into the spec part at tt / ss / ff, the model benches
at 24, and the GCA fault's three model benches took 8 minutes. Their decks' own ngspice CPU: lane
2318 / 2201 / 2947 s (block runs 736 / 709 / 895 s), model 718 / 691 / 909 s, the fault's model
benches 802 / 830 / 818 s; the lane's CPU per bit 1.83 / 1.78 / 2.46 s.

The run of d057364 before it took 104.6 minutes (spec 4308 s, faults 1824 s). Since then the pulse
run has two decks side by side (the longer two thirds of the one deck), the front-end deck runs on KLU
straight to gmin stepping, the tap and large-signal decks end after their last reading, a bench's
decks take slots in rank order (the pulse decks and the lane's runs first, a lane bench's before a
model bench's, six a bench), and the tests run beside the sign-off run. Decks that none of this
touched also ran two to three times faster than in the run of d057364: the lane's PRBS decks at
1.83 against 3.94 CPU s a bit at tt, the sampler's 30 mismatch samples in 11.5 against 21.7
minutes, `tap_weights` in 3.6 to 4.3 against 10.7 to 13.7 minutes, and the former front-end deck
took 183 CPU s at ff in a model bench on a quiet machine against 577 s in that run. Most of the drop is therefore the
machine's state during the two runs, which they do not separate from the changes. The `model` bench
at ff alone on the quiet machine, one run of each commit (`signoff sim signoff/rx.toml model
--corner ff`, runs `build/o_ff` of 52677aa and `build/n_ff` of 46d1d88): 266 s before and 199 s after
from its first file to its last, at 757 and 918 CPU s; the same codes and figures but for the pulse
run's cursors.

Each of the `model` and `lane` benches runs its own block runs; the lane's decks were cut in cost,
and `make cost` runs a deck beside its former form at tt: on one run of 60 bits the lane deck took
0.68 of the former deck's CPU (0.60 of its Newton iterations, 0.52 of its time points), with the
same decisions and the integrator's samples within 0.49 mV; the pulse run took 0.84 of the former
CPU, its cursors within 0.39 mV. In the design runs of the table (the three corners' `lane` benches
and the three `model` benches side by side on 8 cores, with the logic bench and block benches beside
them for part of the time) the lane benches took 45, 46 and 57 minutes from 16:02 at tt, ss and ff,
the model benches 19 to 23 minutes: block runs 1539 / 1461 / 1968 CPU seconds, lane transients
2964 / 2790 / 4004 CPU seconds with the CPRE-off run, 3.46 / 3.33 / 4.68 CPU seconds a bit at tt /
ss / ff (each lane deck's own ngspice CPU over its bits).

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
| `layout/` | `mt_summer.tcl`, the summer's layout as a Magic script whose floorplan is data (device strips drawn by the kit's generators, the track of each net in each channel, the spines between channels), `plot_layout.py` (`doc/summer_layout.png`, `make layout-plot`), and `couplings.py` (each net's extracted coupling to INTP and to INTN, side by side; its tests in `layout/tests`) |
| `signoff/` | `rx.toml`, the locked `rx.limits.toml`, `summer.toml` (the drawn summer, kind analog, with the locked `summer.limits.toml`), and `pending` |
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
