# Cost of the block benches

What each block bench costs in the sign-off run (`signoff run signoff/rx.toml`), what was cut, and
what is left. The `model` and `lane` benches (`benches/lane.py` and its block runs) are not counted
here.

## Measurement

Each bench ran alone at each corner that the sign-off run gives it, through
`signoff sim signoff/rx.toml BENCH --corner C -j 1 --out build/cost/BENCH_C` (the sampler at ss and ff
with `--samples 0`, since its sampled rows run at tt alone), timed by `/usr/bin/time` (user and system
CPU of the whole run, ngspice included). Runs after a cut went to `build/cost/new_BENCH_C`. Other
runs shared the machine at the same time (load 8 to 13 on 8 cores), which inflates CPU seconds and
makes two runs of one deck differ by up to about a fifth; each cut is therefore also given as a count
(transients or operating points a run) or as a pair of runs made one after the other.

`signoff sim --corner C` puts C in place of every row's corners, so the hysteresis bench ran twice a
corner there (the corner, and the corner at -20 C); a run below is half of that. In the sign-off run a
row with `samples` and no `corners` runs at tt alone, and a [[fault]] reruns its row at each of the
row's corners.

## Runs in the sign-off run

CPU in seconds; "spec" is the sign-off run's spec part, "faults" the reruns its faults make.

| bench | runs, spec | runs, faults | CPU a run before (tt / ss / ff) | spec before | after (tt / ss / ff) | spec after | cut |
|---|---|---|---|---|---|---|---|
| `sampler` | 30 samples and 1 plain at tt, 1 at ss and ff | | 1944 (31 runs) / 62 / 66 | 2072 | 1684 / 53 / 59 | 1796 | windowed bisection |
| `path_offset` | 30 samples at tt | | 910 (30 runs) | 910 | 812 | 812 | KLU |
| `sampler_hysteresis` | tt, ss, ss at -20 C, ff | tt, ss, ff | 386 / 396 / 459 | 1637 | 297 / 288 / 278 | 1151 | windowed bisection |
| `calibration` | ss, ff | | 684 / 809 | 1493 | 482 / 646 | 1128 | KLU |
| `gca` | tt, ss, ff | | 184 / 190 / 295 | 669 | 71 / 60 / 153 | 284 | one DC sweep a level |
| `tap_weights` | tt, ss, ff | | 303 / 290 / 339 | 932 | | 932 | kept, see below |
| `summer_levels` | tt, ss, ff | | 85 / 81 / 105 | 271 | | 271 | kept, see below |
| `summer_margin` | tt, ss, ff | ff | 91 / 96 / 101 | 288 | | 288 | kept, see below |
| `summer_droop` | ff | | 38 | 38 | | 38 | kept, see below |
| `deser_timing` | tt, ss, ff | | 87 / 70 / 73 | 231 | | 231 | |
| `path_timing` | tt, ss, ff | | 47 / 54 / 67 | 168 | 45 / 53 / 58 | 156 | KLU |
| `sampler_resolve` | tt, ss, ff | | 32 / 32 / 28 | 91 | | 91 | |
| `rl` | tt, ss, ff | | 2.0 / 1.6 / 1.7 | 5 | | 5 | |
| `ctle` | ss | | 1.8 | 1.8 | | 1.8 | |
| `clkbuf` | tt, ss, ff | | 2.3 / 2.4 / 2.5 | 7 | | 7 | |
| `logic` | one, no corners | one | not measured | | | | |
| all | | | | 8814; faults 1342 | | 7192; faults 964 | |

## The cuts

- **Bisections that skip what a window decides** (`sampler`, `sampler_hysteresis`). Each threshold
  is a bisection down to 0.2 mV from a bracket of +-160 mV (sampler) or +-200 mV (hysteresis), one
  transient a trial. The thresholds lie within a few mV of a known place: zero for the hysteresis
  bench and for the sampler's chosen code and the next, the raw offsets' spread at code 16, and about
  16 trim steps from code 16 at codes 0 and 31. A trial whose input lies outside that window is not
  run; its decision is taken as the window's side gives it. The figure reads the integrator at the
  last trial of each side, so that trial is run at the end if it was taken; should its decision
  differ, the search starts again with every trial run. The trials and readings are then the plain
  bisection's, and every printed figure is the same to the last digit. The sampler's two samplers
  are searched together as before; a trial is skipped only when both inputs lie outside their
  windows. Sampler: 54 transients a sample instead of 66 (1665 instead of 2046 at tt). Hysteresis:
  175 a run instead of 255. The CPU falls by less than the count, as the trials left are the ones
  near the threshold, where the StrongARM resolves slowly.
- **One DC sweep of the GAIN code** (`gca`). The old decks ran two `.op` a code, each from nothing
  (at ff every one needed dynamic gmin stepping). The GAIN bits now come from one swept code, and
  one DC sweep over the 32 codes at each transmitter level starts each code from the last one's
  solution: the CTLE 4 deck, operating points alone, took 15 CPU s instead of 78 at tt and 38
  instead of 122 at ff. The `.ac` runs stay one a code, each with its own operating point.
- **KLU** (`path_offset`, `calibration`, `path_timing`): ngspice's KLU solver in place of its default
  sparse solver on decks of a few hundred devices or more. It is slower on the StrongARM decks (about
  130 devices: twice the CPU), on the GCA deck and on `tap_weights`, which keep the default.

- **`sampler_char`** (the model and lane benches' StrongARM block run): window-decided trials skipped, codes between 0, 16 and 31 stepped along their bisection's grid from a guess, early-only runs stopped at 1.71 ns: 320 to 171-176 transients, 217 / 197 / 285 to 100 / 97 / 114 CPU s at tt / ss / ff run side by side on a loaded machine, every figure the same.

Tried and not taken:
- A larger largest time step on the sampler bench (`tran 5p 2n 0 10p` or `20p`) halved its CPU and
  moved the main sampler's raw offset by 0.3 mV and its trimmed offset by 0.3 mV in one sample, beyond
  the bench's 0.2 mV resolution.
- The same on the whole-path deck (`tran 2p 6.25n 0 20p`): 15 % less CPU, and its main figure moved
  by 0.13 mV in one sample.
- `.options noopiter` on the GCA decks: no clear gain, and the old decks still needed gmin stepping.

## Old and new figures, same corner

Every printed line of these benches was compared between the old and the new run folder.

| bench, corner | rows | before | after |
|---|---|---|---|
| `sampler` tt, 30 samples and the plain run | `sampler_offset`; raw sigma main / early; trim span | 2.04385 mV (sample 27); 5.198114 / 4.842369 mV; 67.0429 mV | the same; every printed line of all 31 runs the same |
| `sampler` ss, ff (plain) | `sampler_trim_span` | 50.2379 / 79.2505 mV | the same, every line |
| `sampler_hysteresis` tt, ss | `sampler_hysteresis` | 0.17315 / 0.398573 mV | the same, every line |
| `sampler_hysteresis` ss -20 C (and tt -20 C) | `sampler_hysteresis_ss_cold` | 0.716504 mV (0.115522 mV) | the same, every line |
| `sampler_hysteresis` ff | `sampler_hysteresis` | 0.250618 mV | the same, every line |
| `path_offset` tt, 30 samples | sigma main / early | 26.32828 / 12.70514 mV | 26.32819 / 12.70506 mV |
| `calibration` ss, ff | `early_trim_monotonic`; ones fraction by code | 1; 0 for codes 0 to 15, 1 for 16 to 31 | the same; the integrator nodes within 0.2 uV over the whole run at ss |
| `gca` tt, ss, ff | every row and printed figure | e.g. tt: level 98.6829 mV, linearity 0.0149723 dB, common mode 1.19699 V, 15 codes to spare | the same to the printed digits; at tt every code's level, input and gains within 1 uV (printed to six digits) |
| `path_timing` tt, ss, ff | setup, hold and C3 margins | tt 258.647 / 190.8 / 101.925 / 106.957 ps | 258.649 / 190.8 / 101.93 / 106.957 ps; ss and ff the same to the printed digits |

The hysteresis bench's fault (`strongarm_no_drain_equaliser`, its patch applied to a copy of the StrongARM's
schematic, netlisted; run folder `build/exp/fault`) still fails its row on the new deck: 3.02 mV at ss against 2 mV, in 175 transients, every
threshold inside the window.

## Left as it was

The summer and tap benches (`summer_levels`, `summer_margin`, `summer_droop`, `tap_weights`) belong to
the circuit's owner and were measured, not changed. Two cuts keep their figures, measured on copies
of their tt decks (run folders `build/exp/klu/*_tt` and `build/exp/tap`):
- KLU on `summer_levels` and `summer_margin`: 85 to 51 s and 91 to 62 s at tt, every printed figure
  the same to six digits (`int_offset_mv` 0.8660928 against 0.8660938 mV). Not on `tap_weights`
  (330 s against 303 s).
- `tap_weights` simulates columns 0, 4, 8 and 12 of its tables with one setting (every code 0, every
  data high, no input). Columns 4, 8 and 12 taken from column 0 gave every figure the same in 15
  transients instead of 18 (252 s against 303 s at tt).

`deser_timing`, `sampler_resolve`, `rl`, `ctle` and `clkbuf` are small and kept as they were. The
`logic` bench was not measured here: it runs three Icarus processes at once, more than the two cores
these measurements used.

## Proposed, not made: one word a calibration code

The calibration bench holds each trim code for two words and reads the second. In its ss and ff runs
the word read at the WCLK rise at 4j + 7.97 ns (ss; 4j + 7.80 ns at ff) holds the even early
decisions taken at the buffered CKPB rises 4j + 0.35 to 4j + 3.35 ns (ss; 0.32 at ff). A code changed
at 4j - 0.15 ns, in the integrator's reset half, lies 0.5 ns after the last decision of one word and
0.5 ns before the first of the next, so one word a code suffices: codes from 11.85 ns every 4 ns, the
word read at the WCLK rise 6.5 to 10.5 ns after the change, the run ending 5 ns after the last code
(145 ns instead of 268 ns). On the ss run's netlists this gave the same 32 ones fractions in 278 CPU
seconds instead of 480 (with KLU; run folder `build/exp/cal/ss`), and at ff in 258 instead of 646
(`build/exp/cal/ff`). It is not made here: the model's tests of the calibration reading place the
words read at 18 + 8k ns, the two-word schedule, and must follow it.

## Where the rest of the sign-off run's time is

The block benches above come to about 147 CPU minutes in the spec part and 22 in the
faults before the cuts, 120 and 16 after (148 in the spec part with the whole-path rows at ss and
ff, below). The rest of the sign-off run's 632 CPU minutes
lies in the `model` and `lane` benches (their block runs at each corner, training and the lane
transients), which this account does not measure, in the `logic` bench and in the faults' rebuilds.

## Whole-path mismatch at ss and ff

The rows `path_offset_sigma_main` and `path_offset_sigma_early` now run their 30 samples at ss and
ff as well as tt. On the present summer, with KLU:

| corner | sigma main / early | CPU, 30 samples | run folder |
|---|---|---|---|
| tt | 26.33 / 12.71 mV | 812 s | `build/cost/new_path_offset_tt` |
| ss | 19.84 / 9.33 mV | 755 s | `build/cost/new_path_offset_ss` |
| ff | 33.33 / 16.19 mV | 915 s | `build/cost/new_path_offset_ff` |

The two corners add about 28 CPU minutes to the spec part, close to what the cuts above took out of
it. Their samples are independent runs of about 30 s, so on 8 cores they add about 3.5 minutes of
wall time and lengthen no single run.
