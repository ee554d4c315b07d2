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

The calibration, tap and summer cuts were measured later in the same way (run folders
`build/cmp/old_BENCH_C` before the cut and `build/cmp/new_BENCH_C` after, one ngspice a run, two at a
time), under a lighter and changing load (1 to 13 on 8 cores); see "Second measurement" below.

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
| `calibration` | ss, ff | | 684 / 809 | 1493 | 195 / 198 (2) | 393 | KLU; one word a code |
| `gca` | tt, ss, ff | | 184 / 190 / 295 | 669 | 71 / 60 / 153 | 284 | one DC sweep a level |
| `tap_weights` | tt, ss, ff | | 303 / 290 / 339 | 932 | 219 / 205 / 197 (2) | 620 | 15 transients instead of 18 |
| `summer_levels` | tt, ss, ff | | 85 / 81 / 105 | 271 | 63 / 73 / 85 (2) | 222 | KLU |
| `summer_margin` | tt, ss, ff | ff | 91 / 96 / 101 | 288 | 113 / 124 / 167 (2) | 404 | kept, see below |
| `summer_droop` | ff | | 38 | 38 | | 38 | kept, see below |
| `deser_timing` | tt, ss, ff | | 87 / 70 / 73 | 231 | | 231 | |
| `path_timing` | tt, ss, ff | | 47 / 54 / 67 | 168 | 45 / 53 / 58 | 156 | KLU |
| `sampler_resolve` | tt, ss, ff | | 32 / 32 / 28 | 91 | | 91 | |
| `rl` | tt, ss, ff | | 2.0 / 1.6 / 1.7 | 5 | | 5 | |
| `ctle` | ss | | 1.8 | 1.8 | | 1.8 | |
| `clkbuf` | tt, ss, ff | | 2.3 / 2.4 / 2.5 | 7 | | 7 | |
| `logic` | one, no corners | one | not measured | | | | |
| all | | | | 8814; faults 1342 | | 6212; faults 1030 | |

(2) From the second measurement, whose load was lighter: there the same old decks took 207 / 200 / 206 s
(`tap_weights`) and 66 / 72 / 85 s (`summer_levels`), and the calibration on KLU with two words a code
405 / 465 s; compare within that measurement (below), not with the "before" column. `summer_margin` is
unchanged; its present deck (three runs of six slices) costs more than the one first measured.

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
- **KLU** (`path_offset`, `calibration`, `path_timing`, `summer_levels`): ngspice's KLU solver in place
  of its default sparse solver on decks of a few hundred devices or more. It is slower on the StrongARM
  decks (about 130 devices: twice the CPU), on the GCA deck and on `tap_weights`, which keep the
  default. On `summer_levels` the old and new tt decks run side by side took 83 and 59 CPU s; run one
  after the other in the sign-off command at a lighter load, 66 and 63 s.
- **Columns 4, 8 and 12 of `tap_weights` taken from column 0.** The four columns have one setting
  (every code 0, every data high, no input); the deck now simulates 15 of its 18 columns and copies
  column 0 into the other three. Every printed figure is the same to the last digit at tt, ss and ff.
- **One word a calibration code** (`calibration`). The bench held each trim code for two words and
  read the second. The even early decisions of one word are taken at the buffered CKPB rises 0.5 to
  3.5 ns after 4j - 0.15 ns (ss; 0.46 to 3.46 ns at ff), and the word holding them is read at the WCLK
  rise 8.12 ns after it (ss; 7.94 ns at ff). A code changed at 4j - 0.15 ns, in the integrator's reset
  half, lies 0.5 ns after the last decision of one word and 0.5 ns before the first of the next, so
  each code is now held for one word: codes from 11.85 ns every 4 ns, the word read at the WCLK rise
  6.5 to 10.5 ns after the change, the run ending with the last code's read window (146.35 ns instead
  of 268 ns). The 32 ones fractions are the same at ss and ff, 0 for codes 0 to 15 and 1 for 16 to 31;
  a read one word early or late would put the first code of ones at 17 or 15. CPU 195 s instead of
  405 at ss and 198 instead of 465 at ff (the bench's own ngspice CPU 192 and 196 s instead of 401
  and 462).

- **`sampler_char`** (the model and lane benches' StrongARM block run): window-decided trials skipped, codes between 0, 16 and 31 stepped along their bisection's grid from a guess, early-only runs stopped at 1.71 ns: 320 to 171-176 transients, 217 / 197 / 285 to 100 / 97 / 114 CPU s at tt / ss / ff run side by side on a loaded machine, every figure the same.
- **The tap and large-signal block runs end after their last reading** (`taps0` to `taps3`,
  `summer_levels_held`, `margin_dac_codes`, in the model and lane benches). The tap decks read their
  last two windows, whose last main instant lies 77 to 117 ps (ff to ss) after CLKB's pin rise at
  6.5 ns; they now end at 6.75 ns instead of 7 ns. The large-signal decks read one early and one main
  instant in each step's last window, at most 0.62 ns after its CK rise; they now end 0.75 ns into
  that window instead of 1.75 ns (10.75 and 8.75 ns instead of 11.75 and 9.75 ns). A deck that ends
  before a reading fails. Time points a deck: 873 to 841 a tap deck at tt (872 to 841 at ss, 875-895 to
  844-863 at ff), 1510 to 1386 and 1249 to 1125 for the summer and margin decks (ff 1521 to 1396 and
  1250 to 1126). Newton iterations fall with them (`taps0` at tt 3318 to 3193,
  `margin_dac_codes` 4829 to 4342). The CPU did not show the cut above the shared machine's scatter:
  the six decks' ngspice CPU in the model bench, old and new run one after the other (load 2 to 7 on
  8 cores), tt 285 to 231 s, ss 185 to 161 s, ff 193 to 206 s; old and new decks run side by side at
  tt, `taps0` 37.8 and 37.2 s, `margin_dac_codes` 47.7 and 48.2 s, and again 42.1 and 46.8 s. The cut
  is about 4 % of a tap deck's time points and 10 % of the summer and margin decks'. Every value of
  the model's parameter file (31257 numbers) and every printed figure is the same to the last digit
  at tt, ss and ff, and the trained codes are the same (largest difference 0).

- **`frontend`** (the model and lane benches' front-end block run: 39 `.ac` sweeps of the whole lane,
  one for each CTLE and GAIN code of the reference row and column). Its time was in the 39 operating
  points, each solved from nothing: at tt 110 of its 141 CPU s with the sweeps cut to one frequency,
  8402 Newton iterations, of which each of 20 codes spent 100 on a direct solve that failed before
  dynamic gmin stepping, which starts again from zero; the other codes converged directly in 60 to 97.
  The old deck used gmin stepping on 20, 14 and 39 codes at tt, ss and ff. The deck now carries `.option
  klu noopiter`: every code goes straight to gmin stepping, and KLU takes about half the default
  solver's time a Newton iteration (matrix load, factor and solve: 4.5 against 2.4 ms at ff, 5.6 against
  2.9 ms at ss, in runs side by side). Runs of `benches/frontend.py --corner C --folder build/fe/old_C
  --reference 7,15` and `build/fe/new_C`, with the corner's header and start-up file as the sign-off
  command writes them and the cells' netlists, took 141 / 80 / 202 CPU s at tt / ss / ff before and 39 /
  56 / 144 after (each deck's `.cpu` file, the runs not side by side); side by side, the old and new
  decks took 59 and 34 s at tt, 54 and 48 s at ss and 171 and 124 s at ff (run folders `build/fe/old2_C`
  and `build/fe/new2_C`). The two tt runs of the old deck, half an hour apart, took 141 and 59 CPU s
  with the same output. The iterations went from 8402 / 7900 / 32518 to 8116 / 12721 / 40263: the saving
  is in the solver, and at ss the codes that used to converge directly now cost more. The figures are
  not all within 1e-6 of |H|: the largest differences are 2.0e-5 at tt (`fe_7_6`, imaginary part at 6.44
  GHz), 2.65e-5 at ss (`fe_7_29`, 11.0 GHz) and 2.53e-5 at ff (`fe_7_30`, 8.11 GHz). In each, the odd
  path's sampler and SR latch settle differently in the two decks, at ss `fe_7_29` the hold flops too
  (design failures, "The front-end deck's samplers and latches settle by rounding"); at tt the old
  deck's own `fe_7_6` has them settled unlike its codes 0 to 6 at GAIN 15 and GAIN 0 to 5 at CTLE 7, and
  the new deck's like those. Within 1e-6: at tt 38 codes (19 within 1.3e-9, and the 19 that the old deck
  solved directly within 5.7e-7 to 6.8e-7, where the hold flops and an SR latch settle differently), at
  ss none (every code 2.1e-5 to 2.65e-5), at ff 28 within 1.1e-9 and 11 at 2.3e-5 to 2.53e-5. The block
  run's printed DC gains and 1 GHz peaking moved by at most 1.3e-4 dB. Nodesets and ngspice's spice3
  gmin stepping were tried and not taken (design failures).

Tried and not taken:
- trtol 14 alone in the tap decks, with their PWL clocks (`taps0` at tt): 872 time points against
  873 and the same CPU, each reading within 0.13 uV. The 10 ps largest step and the clocks' breakpoints
  set the step there, not the truncation error.
- B-source clocks alone in the same deck (default trtol): 711 time points against 873 (29 s against
  43 s elapsed), but the main readings moved by up to 0.36 mV and the gain by 0.9 % (see the failure
  note on the tap decks and the B-source clocks).
- The default solver in place of KLU, each pair run side by side at tt: `taps0` 60 CPU s against 43,
  `summer_levels_held` 22.8 against 16.4 s (its readings within 0.25 nV).
- KLU on `summer_margin`: side by side at tt 162 CPU s against 190, the figures the same at tt and ss
  (within 13 nV, the linearities within 0.0002 %), but at ff the magnitude-0 cases moved:
  `margin_step_error_mv` 5.439 to 5.952 mV, `margin_code4_mv` 10.965 to 10.880 mV, `margin_code4_early_mv` 5.672 to 5.538 mV,
  `main_cm_margin_on_v` 1.19618 to 1.19596 V; and the ff run took 202 CPU s against 167.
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
| `tap_weights` tt, ss, ff | all 15 printed figures | e.g. tt: CPRE pedestal 2.152026 mV, LSBs 1.123979 / 1.132094 / 1.219686 / 1.219686 mV, CPRE main over early 0.9708444, gain 3.88886 | the same to the last printed digit at each corner |
| `summer_levels` tt, ss, ff | all 12 printed figures | e.g. tt: `int_offset_mv` 0.77323, headroom 3.187 mV, gain 3.561356, compression 0.6616912 dB; ff `int_offset_mv` 0.005032547 | tt 0.773231, 3.187, 3.561356, 0.661693; ff 0.005032634; every figure within 2e-5 relative (1.9e-6 absolute) |
| `calibration` ss, ff, one word a code | 32 ones fractions, monotonic, first code of ones | 0 for codes 0 to 15, 1 for 16 to 31; 1; 16 | the same |

The hysteresis bench's fault (`strongarm_no_drain_equaliser`, its patch applied to a copy of the StrongARM's
schematic, netlisted; run folder `build/exp/fault`) still fails its row on the new deck: 3.02 mV at ss against 2 mV, in 175 transients, every
threshold inside the window.

## Left as it was

`summer_margin` keeps the default solver (KLU moved its ff figures, above) and `summer_droop` is
unchanged. `deser_timing`, `sampler_resolve`, `rl`, `ctle` and `clkbuf` are small and kept as they were. The
`logic` bench was not measured here: it runs three Icarus processes at once, more than the two cores
these measurements used.

## Second measurement

The calibration, tap and summer cuts, each bench through `signoff sim signoff/rx.toml BENCH --corner C
-j 1` before the cut and after it, timed by `/usr/bin/time` (user and system CPU). The side-by-side
pairs ran the old and new tt decks of those runs at once in plain ngspice, one beside the other, so
that both saw the same load.

| bench | before (tt / ss / ff) | after (tt / ss / ff) | side by side at tt, before / after | count |
|---|---|---|---|---|
| `calibration` | - / 405 / 465 | - / 195 / 198 | | 146.35 ns simulated instead of 268 |
| `tap_weights` | 207 / 200 / 206 | 219 / 205 / 197 | 312 / 259 | 15 transients instead of 18 |
| `summer_levels` | 66 / 72 / 85 | 63 / 73 / 85 | 83 / 59 | |
| `summer_margin`, KLU tried | 113 / 124 / 167 | 113 / 124 / 202 | 190 / 162 | not taken |

The machine was shared throughout: its load went from 1 to 13 on 8 cores while these runs went, and
the new runs met the heavier part of it. That moves a CPU figure by a third or more: the old
`tap_weights` tt deck took 207 s alone at load 3 to 4, 312 s beside its new deck, and 303 s in the
first measurement; the old two-word calibration at ss took 405 s here and 480 s in the first. Only
the counts and the side-by-side pairs compare old and new deck under one load; a single run's CPU
is good to about a third.

`signoff sim --corner ss` runs `summer_margin`'s span row, an ff row of at least 330 mV, at ss as
well, where it reads 311.09 mV; the command's exit status is then 1, before and after alike.

## Where the rest of the sign-off run's time is

The block benches above come to about 147 CPU minutes in the spec part and 22 in the
faults before the cuts, 104 and 17 after (132 in the spec part with the whole-path rows at ss and
ff, below, which the sign-off run leaves out), the last cuts taken from the second measurement. The rest of the sign-off run's 632 CPU minutes
lies in the `model` and `lane` benches (their block runs at each corner, training and the lane
transients), which this account does not measure, in the `logic` bench and in the faults' rebuilds.

## Whole-path mismatch at ss and ff

The rows `path_offset_sigma_main` and `path_offset_sigma_early` were run with their 30 samples at ss
and ff as well as tt. On the present summer, with KLU:

| corner | sigma main / early | CPU, 30 samples | run folder |
|---|---|---|---|
| tt | 26.33 / 12.71 mV | 812 s | `build/cost/new_path_offset_tt` |
| ss | 19.84 / 9.33 mV | 755 s | `build/cost/new_path_offset_ss` |
| ff | 33.33 / 16.19 mV | 915 s | `build/cost/new_path_offset_ff` |

The two corners would add about 28 CPU minutes to the spec part, close to what the cuts above took
out of it. The sign-off run keeps the rows at tt, for CI's time, and the two corners stand on the
open list with these figures.
## The clean-clone sign-off run of d057364

`.ci/run` on a clean clone of commit d057364 (2026-12-21, this machine's 8 cores, nothing else
running) took 104.6 minutes and 625 CPU minutes: spec 4308 s, faults 1824 s. The ngspice CPU that
the project's own commands record for each deck (the `.cpu` files of the run folders) and each
bench's first and last file in `build/signoff/rx/spec`:

| part | ngspice CPU (s) | wall, first to last file |
|---|---|---|
| `lane` at tt / ss / ff (each with its block runs) | 4958 / 4576 / 6662 | 17:05 to 18:17, the three corners side by side |
| `model` at tt / ss / ff | 1688 / 1502 / 2260 | 17:05 to 17:41 |
| `calibration` | 843 | 12 minutes |
| `gca` | 269 | 3 minutes |
| fault `gca_load_halves_unequal` (the model bench at three corners on the patched copy) | 5496 | 18:17 to 18:47, ff after tt and ss |

The lane and model benches and the GCA fault's model reruns come to 27142 CPU s, 452 of the 625 CPU
minutes (72 %). The plain decks that the sign-off command runs itself (`sampler` 52 minutes of
wall time with its 30 mismatch samples, `tap_weights` 18, `sampler_hysteresis` 15, `deser_timing`
9, `path_offset` 7, the StrongARM fault's reruns) record no CPU of their own here; they and the
logic bench make up the rest, about 155 CPU minutes with `calibration` and `gca` taken out. The lane benches, 60 to 67 minutes each beside
everything else, end the spec part; even packed perfectly, 625 CPU minutes need 78 minutes on 8
cores, so the 60 minutes aimed at needs about a third less CPU, most of it from the lane's
transients (3.6 to 5.3 CPU s a bit in this run) and the block runs that the model, the lane and the
GCA fault each make at every corner (the pulse deck 570 to 820 CPU s, the front-end deck 240 to 690).

## The clean-clone sign-off run of 46d1d88

`.ci/run` on a clean clone of commit 46d1d88 (2026-12-21 from 21:28, this machine's 8 cores, nothing
else of the project running) took 37.8 minutes: spec 1753 s, faults 491 s. Since d057364 the pulse
run is two decks side by side, the front-end deck runs on KLU straight to gmin stepping, the tap and
large-signal decks end after their last reading, and the model and lane benches take deck slots in
rank order: in a bench the pulse decks, the lane's runs and the small decks that others wait on come
first, every deck of a lane bench comes before a model bench's in the pool, and a bench runs up to six
decks at once, so the lane's CPRE-off run no longer waits for one of its three PRBS runs to end.

| part | ngspice CPU (s) | wall, from the run's start (minutes) |
|---|---|---|
| `lane` at tt / ss / ff | 2318 / 2201 / 2947 | ended at 19.8 / 25.5 / 27.5 |
| `model` at tt / ss / ff | 718 / 691 / 909 | ended at 24.0 to 24.2 |
| fault `gca_load_halves_unequal` at tt / ss / ff | 802 / 830 / 818 | 29.3 to 37.4, ff after tt and ss |

Decks and benches that none of these changes touched ran two to three times faster than in the run of
d057364: the lane's PRBS decks 1.83 / 1.78 / 2.46 CPU s a bit against 3.94 / 3.59 / 5.30, the sampler's
30 samples in 11.5 minutes against 21.7 (two at a time in both runs), `tap_weights` 3.6 to 4.3 minutes
a corner against 10.7 to 13.7, `sampler_hysteresis` 2.9 to 3.2 against 7.9 to 10.2, `calibration` 3.9
to 4.2 against 10.6 to 12.0. The two runs therefore do not measure the changes; the machine ran the
same decks slower during the run of d057364, for a reason these runs do not show. One pair on the quiet
machine after this run, the `model` bench at ff alone through `signoff sim` (runs `build/o_ff` of
52677aa and `build/n_ff` of 46d1d88, each run on its commit's tree): 266 s before and 199 s after from
its first file to its last, 757 and 918 CPU s, the pulse decks 240 s as one against 191 and 193 s as
two, the front-end deck 183 against 153 s; the same trained codes, the eye width 0.8213 against 0.8217
UI.
