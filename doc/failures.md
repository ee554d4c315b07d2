# Design failures

Each failure met while building the lane, with its cause and fix.

## Lane and benches

- **Lane benches on the extracted summer ran out of memory.** Three `lane` design runs started
  together through `signoff sim` (runs `build/runs/x2_lane_*`, 2026-12-22), with two summer_levels
  runs beside them, filled the machine's 24 GB, and the kernel killed ngspice decks: the ss run
  failed on its first tap deck and a summer_margin run beside it died too. Cause: ngspice keeps about
  0.8 MB for each of the kit's transistors (each instance gets its own model: 200 transistors of one
  size took 175 MB against 21 MB for one), and the extraction splits every finger into a transistor of
  its own, 283 against the schematic's 174, so a tap deck of four summers grew to 2.0 GB and
  summer_levels to 2.9 GB. Fix: the decks of the model and lane benches are counted in slots of about
  1 GB (a tap deck and the margin DAC's deck two, every other deck one), at most 7 slots together under
  the sign-off command (10 decks of any size before) and 6 of a bench's own; design runs of the lane go
  one or two at a time.
- **The clean-clone run ran out of memory in the GCA bench.** With 8 slots for the model and lane benches,
  the sign-off run of a clean clone (2026-12-22, 05:38) reached 23.7 GB at 44 minutes, and the kernel
  killed the GCA bench's deck at ss: that deck alone held 4.9 GB. Cause: ngspice keeps each analysis's
  plot, and the deck's 32 .ac runs (one a GAIN code) kept about 150 MB each. Fix: `destroy all` after each
  code's .ac line is read; the same deck at tt then peaks at 381 MB against 5.06 GB, its printed lines
  unchanged (design runs in /tmp/gcam), and the pool went from 8 to 7 slots.
- **The transistor lane crawled (0.2 ns of simulated time in 100 s).** Two causes. The board
  line's lossless sections ran with ngspice's default breakpoint control, so every slope change
  set breakpoints down the whole line; REL=10 on each section fixed that. The ESD diodes used the
  plain junction models, whose internal series resistance is about a nanohm; every pad wiggle
  then took three times the Newton iterations. The kit's ESD diode models (1.1 ohm spreading
  resistance) fixed it, with the drawn area kept. Together: 38 s to 8 s for 3 ns.
- **The behavioural lane started with the board line empty.** The operating point failed on the
  behavioural StrongARM outputs (current sources with no DC path), ngspice fell back to a
  transient start, and the 8 ns line began at 0 V. Fixed by the same REL=10 change and by
  starting the comparison well after the line has filled.
- **The calibration bench's second trim code gave no words on the behavioural lane.** Its
  operating point fails (gmin and source stepping), and the second `tran` after an `alter` began
  from the first run's end state: 94 V on the even integrator at 1 ns, WCLK stuck low. A `reset`
  before each code's `alter` gives every code a fresh start; codes 0 and 16 then read 0 and 1.
- **Every lane run crashed after its simulation** on a vector read under the wrong name (the
  reader strips `v(...)`). The analysis is now split from the simulation, so a design run can be
  analysed again from its own data.
- **The model's tap weights disagreed with the lane.** CPRE acted about twice as strongly in the
  lane (1.8 mV per LSB, fitted from its samples) as the block run said (0.9 to 1.1 mV). One set of
  clock buffers drove all twelve summers of the block run, ten times a buffer's load in the lane,
  so the window edges were slow; each pair of summers now has its own buffers (1.7 mV per LSB).
  The block run also held the taps' data static, where the lane drives CPRE and C1 with the other
  path's return-to-zero sampler outputs; it now uses real StrongARMs there, which alone moved the
  weight little.
- **Lane and model disagreed by a steady 12 to 20 mV.** The model subtracted each pulse's own
  baseline and so lost the integrator's offset. The pulse run now ends in a run of ones, and the
  midway level between the runs of zeros and of ones is the offset that the model adds.
- **The pulse run missed its pulses.** Segment A delays the pad by 7.8 ns, longer than the first
  cut's search window. The windows now start one line delay after each launch.
- **The tap block run was killed for memory.** Sixteen summers with their DACs and 64 StrongARMs in
  one deck took over 6 GB in ngspice; three corners at once ran the machine out of memory and the
  kernel killed two of them (ss and ff, run folders `build/runs/sim2_*`). The cases now run four to
  a deck, one deck after another.
- **A StrongARM block run inside the model bench never started to compute.** Under three parallel
  corner runs its ngspice process sat at no CPU time until the bench's own 20-minute wall-clock
  limit ended it (runs `build/runs/lane_tt`, `sim_ss`, `sim_ff`); run on its own, the same deck ran
  at once. The cause was not isolated. Every ngspice run now gets an empty standard input, and no
  single run has a wall-clock limit of its own: the sign-off command's time-out for the whole bench
  bounds it, since a loaded machine stretches any per-run limit.
- **Netlists lost their port lists' continuation lines.** Restoring xschem's commented `.subckt`
  line left its `*+` continuation commented, so a cell with many ports (the summer, the bias block)
  was included with half its ports. The netlist rule now restores the continuation lines too.
- **The sign-off run lost the summer's block bench and the calibration readback at ss.** A clean-clone
  run of `.ci/run` killed summer_levels at ss for memory (twelve slices in one deck, over 4 GB, beside
  nine lane transients) and timed out the calibration bench after its 20 minutes under the same load.
  The summer's bench is now two decks of six slices (summer_levels, summer_margin), and the
  calibration bench has 60 minutes.
- **The lane's sources set half its time points.** Every knot of a PWL source is a breakpoint, where
  ngspice cuts its step to a tenth of the distance to the next one. The pad noise's knots every 50 ps
  and the jittered clocks' edges gave a 40-bit tt lane deck 4096 time points and 15328 Newton
  iterations; the same waveforms as B sources (`pwl` of time), which set no breakpoints, gave 2253
  and 9514 (with trtol 14, no step rejected), and 2151 and 9146 with the transmitter's too, the
  integrator samples within 0.47 mV and every decision the same. The maximum step of 10 ps then
  bounds the time points.
- **An XSPICE file source for the same waveforms was slower.** It sets no breakpoints either, but the
  run rejected 1691 of 5600 time points and took more CPU than the PWL deck. Not used.
- **A longer maximum step, or device bypass, moved the integrator samples.** Against the PWL deck at
  10 ps: 25 ps 2.5 mV, 15 ps 1.9 mV, 12 ps 0.97 mV, bypass 3.7 mV; a tighter reltol (5e-4) at 25 ps
  kept 0.85 mV but took more iterations than it saved. The lane keeps 10 ps.
- **Looser convergence tolerances left the lane's Newton iterations where they were.** On the 40-bit tt
  lane deck (2151 time points, 9058 iterations, 4.2 a point), each option alone: abstol 1e-10 took 8984
  iterations, vntol 1e-4 8878, reltol 2e-3 8965, 1 to 2 % fewer, the samples within 6 uV of the deck;
  chgtol 1e-12 gave the same run to the last digit, since the 10 ps largest step sets every step and the
  truncation test never does. Cause: the tolerances decide at most a point's last iteration; what sets
  the rest of the count was not isolated. Not taken.
- **Gear integration took more steps.** `method=gear` on the same deck: 2199 time points, 33 rejected,
  9296 iterations, the samples 1.25 mV from the trapezoidal deck (1.11 mV from the reference deck).
  Not taken.
- **A step set by the truncation test moved the samples.** trtol 7 with a largest step of 15 or 20 ps:
  1707 or 1733 time points (171 or 377 rejected), 7579 or 7906 iterations, the samples 1.66 or 3.00 mV
  from the deck. Not taken.
- **Device bypass moved the samples until reltol was 1.5e-4.** Bypass lets a device whose terminal
  voltages moved by less than reltol x V + vntol since its last evaluation keep that evaluation. At the
  default reltol it took the transient's device load time to 28 s (50 to 57 s in four runs without bypass
  made just before it) at the same 2151 points and 9065 iterations, but moved the samples by 2.42 mV
  (40 bits). reltol 2e-4 at trtol 14 tightened the truncation test too: 2868 points, 444 rejected,
  1.11 mV. With trtol x reltol held: reltol 3e-4 (trtol 47) 0.84 mV on 40 bits; 2e-4 (trtol 70) 0.41 mV
  on 40 bits and 0.45 mV on 100 bits, but 0.64 mV on 220 bits (one sample of 209 above 0.5 mV), at 0.91
  of the CPU of the deck without bypass beside it; 1e-4 (trtol 140) 0.29 mV on 220 bits, but DOUT bit 2
  of the first word, set at 5.9 ns during the start after reset, came out the other way. Cause: the
  bypassed evaluations leave an error of a few tenths of a millivolt, spread like noise over the samples
  (rms 0.21 mV at 2e-4), that a longer run samples further out. reltol 1.5e-4 with trtol 93 on the PRBS
  decks held 0.39 mV on 40 bits and 0.49 mV on 220 bits, every decision the same, for 0.89 to 0.97 of the
  transient's CPU in pairs run side by side at tt; not taken, since it leaves 0.01 mV of the 0.5 mV that
  the lane's deck may move and was run at tt alone.
- **The pulse run split into decks read its first pulses off.** Two causes. The integrators' level
  over the zeros creeps by some 25 mV in the first 10 ns after the operating point, so a deck whose
  first pulse arrived at 8.9 ns read it 10 mV off; no deck starts before 6 ns now, as the one-deck
  run did. And each pulse carries the tail of the one launched 7 ns before it, which moves its
  cursors by 2 to 3 mV: a second deck's first pulse, with no pulse before it, read 2.5 to 3.0 mV
  off the one-deck run whether it arrived at 16 or 29 ns. A deck that begins a later phase must
  open with the phase before it; with that leading pulse two decks take 18 ns more than one, so the
  ten phases first stayed in one deck (cursors within 0.39 mV of the one-deck run) and only the offset's
  zeros and 1100 tail ran beside it. The one deck (84.3 ns) then set the length of every bench's block
  runs, and of a fault's reruns of the model bench, so the phases now run in two decks of 49.1 and 56.3
  ns, the second opening with the leading pulse at 6.2 ns. Model benches at tt, ss and ff on the two
  decks (design runs build/p_tt, p_ss, p_ff against build/runs/model2_*) read the full-swing cursors
  within 0.62 / 0.76 / 0.55 mV over every code (main instant; early 0.36 / 0.45 / 0.32 mV), the main
  cursor at the reference codes within 0.03 mV, and trained the same codes in the same number of words,
  with the model's eye within 0.08 mV and its width within 0.0004 UI.
- **The tap decks on the lane's B-source clocks moved the model's weights.** With B-source clocks and
  trtol 14 in the four tap decks, one tt run read the integrator gain 0.9 % and the margin's weight
  over the second half 3.7 % below the design run's parameter file, and the logic trained C1 to 9
  instead of 4. The tap decks keep their PWL clocks and former options and only run side by side;
  the next run read every weight within 0.0003 mV and trained the same codes. The offset's tail deck,
  launched at 2 ns with its zeros read until 10 ns, read each path 1.3 mV off the one-deck run (the
  paths' mean the same): its zeros are now read over the pulse deck's stretch and its 1100 falls
  where the one-deck run's did, within 0.15 mV. Of the two changes it was the clocks: in one tap deck at tt,
  trtol 14 alone with the PWL clocks moved every reading by at most 0.13 uV, and B-source clocks alone
  with the default trtol moved the main readings by up to 0.36 mV and the gain by 0.9 %. The B sources
  set no breakpoints at the corners of the 50 ps clock edges (711 time points instead of 873), so the
  steps no longer land on them.
- **A coarser time step moved the sampler bench's figures.** A largest step of 10 or 20 ps in place
  of 5 ps halved the bench's CPU and moved the main sampler's raw and trimmed offsets by 0.3 mV in
  one sample (`tran 2p 6.25n 0 20p` moved the whole-path figure by 0.13 mV), beyond the bench's 0.2 mV
  resolution. The step stays; the threshold searches skip the trials that a window decides instead,
  with every figure unchanged.
- **KLU doubled the StrongARM decks' CPU.** On the sampler deck (about 130 devices) ngspice's KLU
  solver took 143 CPU s against 72 s for the default one, figures equal; on the GCA deck and
  `tap_weights` it was also slower. It is used only where a pair of runs showed it faster
  (`path_offset`, `calibration`, `path_timing`, `summer_levels`).
- **KLU moved the margin bench's ff figures.** On `summer_margin` it saved 15 % CPU at tt with the
  figures within 13 nV at tt and ss, but at ff the cases at magnitude 0 and the step moved:
  `margin_step_error_mv` 5.439 to 5.952 mV and the curve's code-4 weight 10.965 to 10.880 mV a code
  (5.672 to 5.538 mV early). Cause: the two solvers' answers differ within the simulator's default
  tolerance (reltol 1e-3, about 1 mV on the integrator at 1.2 V), and these figures read a few tenths
  of a millivolt on it. Fix: the deck keeps the default solver.
- **Nodesets made the front-end deck slower and moved its figures.** Nodesets on every node of the
  lane and board line (947), taken from a first operating point, let the direct Newton solve converge
  in 9 iterations instead of 324, but the deck took 196 CPU s at tt against 141 (matrix load 173 s):
  while nodesets hold, ngspice clears each such node's row by looking up every node of the circuit
  (over 11000) at every iteration. On the lane's own nodes (663) one operating point took 4.2 s
  against 3.7 s with gmin stepping; on the bistable nodes alone (232: samplers, SR latches, hold flops,
  divider, deserialiser) the direct solve still failed and took 20 s. The figures moved by 0.23 % of
  |H| at 2.6 GHz (code 0, GAIN 15): the CTLE's off boost switches, whose drains sit at exactly 0 V
  after the long gmin stepping, were left at -2.4e-64 V after 9 iterations, which puts these BSIM4
  devices in reverse mode; they were the only nodes to leave zero or change sign, and the CTLE's
  output moved. Fix: none used; the deck goes straight to gmin stepping on KLU instead.
- **ngspice's spice3 gmin stepping failed at ff on the front-end deck.** `gminsteps=10` took 191
  iterations against 218 at tt, but at ff it failed and fell back to source stepping (987 iterations
  against 751). The deck keeps ngspice's dynamic gmin stepping.
- **The front-end deck's samplers and latches settle by rounding** (open). With the clocks held at DC
  and no input, the odd path's samplers, the SR latches behind them and the hold flops have more than
  one operating point, and the solver's rounding decides which one each code finds. A mirror state of
  the odd path's sampler and SR latch moves H by 2 to 3e-5 of |H| at its largest, above 4 GHz; the
  default solver with noopiter found states at ss that moved H by 2.1e-4 at DC. The default solver
  itself drops them differently at GAIN 6 (CTLE 7) than at the neighbouring codes at tt, and KLU with
  gmin stepping drops them differently from it at every ss code and at eleven ff codes. The block
  run's DC gains and 1 GHz peaking move by at most 1.3e-4 dB; one printed peaking at ff (CTLE 5, GAIN
  31, 7.91502 against 7.91498 dB) rounds to 7.92 on the default solver and to 7.91 on KLU.

## Channel and model

- **A purely lumped L-C ladder missed the size target.** Dispersion over an 8 ns line needs about
  1800 elements a side for 2.5 % pulse error. Each section is now a lossless line element
  followed by lumped skin and dielectric branches: 0.9 % at 884 elements.
- **The lumped ladder's ABCD cascade overflowed to NaN in the Python check.** It was evaluated
  above the sections' cut-off; the check now stops at 12 GHz.
- **The ladder rang near 2 GHz.** Its 32 equal sections of 250 ps, each a lossless line element
  followed by lumped skin and dielectric branches, reflected together where a section is half a
  wavelength long: 14.7 dB of return loss at 2 GHz against the line's 40 dB, and 2.2 dB more loss
  there. The pulse check could not see it, because a 1-UI pulse has a null at 2 GHz. Sections of
  42 ps move that frequency to 12 GHz, and the loss branches' corners now stop at 15 GHz, which
  cuts the fit's loss error at 2 GHz from 0.35 to 0.09 dB. The ladder's S11 and S21 now lie within
  0.025 and 0.004 of the line's up to 10 GHz. The price is CPU time: 560 bits through the channel
  alone take 130 s instead of 12 s, and the transistor lane's pulse run at tt 451 s instead of
  330 s. The lane's cursors moved by at most 2.6 mV.
- **The model could not make an early error.** Its early samples carried no offset, noise or
  memory, so CPRE was always driven right and the model's eye stayed open where the lane's early
  samplers erred. Each of the four samplers now has its own threshold (offset, trim, noise and a
  memory of its own last decision), and CPRE is driven by the other path's early decision as made.
- **The model and the lane read the clock phase from two features.** The model took the pad
  pulse's peak, the lane its data crossings plus half a UI, which put them 20 to 66 ps apart. A
  lone one inside PRBS7 is no substitute for the lone pulse either: the bits before it move its
  50 % point by up to 13 ps. Both now take the 50 % point of the rising edge of the lone ones
  (0 0 1 0) of the PRBS7 that the lane is sent, the model on that PRBS7 built up from its lone
  pulse.
- **Tests that could not fail.** The loss test solved the length that it then checked, so a wrong
  line parameter passed; one test skipped when ngspice was missing. The tests now hold typed known
  answers (segment A 1.178 m, 21.9 dB at 2 GHz), compare the ladder's S-parameters with the line's
  to 10 GHz, and fail when a tool or a file is missing.
- **A linear integrator does not reproduce the transistor cursors.** Fitted to the tt pulse run
  (CTLE 7, GAIN 0) over all ten launch phases, the best window shift (30 ps early) and gain (2.32
  against the block run's 2.98) still leave 10 mV rms and 23 mV at worst on a 436 mV main
  cursor, because the summer compresses at that input. The model's tables at the reference codes
  are therefore the transistor cursors themselves; other codes add only the change that the
  front end's transfer makes to the fitted linear model.
- **The margin DAC's curve read one window a code was not monotonic at code 1.** Stepped 0, 1, 2
  and on, one window each (tt), code 1 gave 19.9 mV against code 2's 18.5 mV (first half, main
  instant). At magnitude 0 the DAC's output node floats (review T9), and the first window after
  the code leaves 0 takes that node's charge. Each DAC slice now starts away from 0 and never
  returns to it, and the curve's zero is the summer slices' level with no input and the DAC
  switched out (`MW` = 0), which is where the model's integrator offset stands.
- **The first large-signal run cost 600 CPU seconds at tt.** It read all 32 codes of each half
  and sign, held each summer level for two windows and ran the GCA bench's deck at every GAIN
  code (113 s). Six codes a sign (1, 2, 4, 8, 16, 31, within 3 mV of the every-code run where
  interpolated), one window a level, a front-end `.op` for the common mode, and the GCA argued
  from a design run instead of carried per code brought it to 111 / 111 / 128 s at ss / tt / ff in
  the model bench, run beside the transistor pulse run (690 to 750 s).
- **With the margin DAC's measured curve, TAPS's main-eye margin runs into code 31.** TAPS measures
  the main eye with the margin over the second half alone (`MW` = 2), whose reach at the main
  instant is 91 / 54 / 137 mV at tt / ss / ff, below the eyes it measures (113 / 75 / 148 mV
  trained at GAIN 13 / 8 / 18). In every training on today's curves, and at tt and ss with the DAC
  doubled, the search reaches code 31, so the tap runs are bounded by the DAC's end and not by the
  eye; at ss with the DAC doubled
  and GAIN 31 the taps land mid-range (CPRE 31, C1 31, C2 and C3 at 0). The linear model, 46 %
  stronger at code 31, hid it. Open: the second half needs about the eye plus three sigma of the
  path's offset, 279 / 243 / 306 mV at GAIN 31, or TAPS's main margin the whole window.
- **At ss the model with the DAC's curve trains CTLE 2 and GAIN 8, and the lane gains nothing
  there.** The lane bench at ss gave 0 errors in 536 bits and an integrator eye of 65.0 mV, as at
  CTLE 4 and GAIN 0, while the model gives 73.6 mV on the same bits (13.3 % apart, 1.4 % at the
  earlier codes). Not analysed yet. The model's tables away from the reference codes (CTLE 7,
  GAIN 15) carry the transistor pulse through the front end's small-signal ratios, so a front end
  that differs from them in large signal at CTLE 2 would read as this gap; a pulse run at the
  trained codes would tell.

## Front end

- **GCA injection PMOS had drain and source swapped.** Found by reading the netlist.
- **GCA output common mode was 1.03 V at ss.** The 8/0.5 um injection PMOS ran out of current,
  sat in triode and cut the gain. Fixed with a 16/0.35 um injection device, a 48 um pair and
  lower-value gain segments.
- **GCA output common mode was 1.34 V at ff with a 560 ohm load.** Injection can only raise the
  common mode. Fixed with a 580 ohm load and 25-unit tails.
- **The first `rl` bench missed the 1 GHz end point.** The measure window stopped short of the
  last point; the bench now takes the minimum over a sweep that is exactly the band.
- **Pad load was 199 fF a side at ss** with 30 um2 ESD diodes. Fixed with 25.5 um2 diodes
  (189 fF).
- **GCA pinned at code 0, its range collapsed at ss** (code 0 at -4.9/-1.7/-5.7 dB, codes 0 to 31
  spanning only 3.9 dB at ss). The separate tails (2/0.5 um units) sat at 0.36 V at ss, in their
  knee, with 1.4 kohm of output resistance in parallel with up to 4 kohm of degeneration, so the
  resistor ratio set nothing. Fixed with cascoded tails biased from a 1/25 replica over a resistor,
  the CTLE's load cut from 440 to 320 ohm so the GCA's input common mode rises 0.15 V (1.32 V at
  ss), and load and degeneration from one 13.2 kohm unit: -12.7 to -3.2 dB, within 0.4 dB at
  every corner.
- **2 kohm/sq units voided runs.** The first one-unit range used res_xhigh_po; its voltage
  coefficient overflowed during an .op's Newton steps ("out of range"), which prints an error.
  The units are res_high_po (0.35/12.3 um).
- **Off degeneration rows peaked the GCA.** With 0.69 um units the rows that are off, each a
  capacitance behind its resistors, gave +4.6 dB at 1 GHz over DC at code 0. With 0.35 um units
  and 1 um switches it is +0.4/+2.3/-0.3 dB (tt/ss/ff) at the codes that place the long-run level
  at 100 mV; code 0 keeps +4 dB.
- **GCA output common mode 1.055 V at ss** against 1.14 V: with 1.25 mA tails and the 600 ohm load
  the injection needs 0.42 mA there, beyond a 16 um PMOS at the error amplifier's lowest output.
  32 um: 1.12 V.

## Summer and DACs

- **Tail steered at its source.** The pair's source node fell about 0.14 V at each window start,
  integration began about 40 ps late and the gain was 2.6. The steering moved to the pair's
  drains, so the pair never stops.
- **Window dump switch straight to VDD.** The tap node sat about 90 mV higher outside the window
  and CPRE's current took about 150 ps to ramp. The dump branch is now a replica of the window
  stack.
- **Reset PMOS charge injection.** With the CKQB device next to INT, its turn-off kicked INT up
  about 90 mV at the early instant. A half-size dummy PMOS on CKQ takes the charge back.
- **First LSB of 2.3 uA** gave only 69 to 101 mV full scale, because the integrating capacitance
  (330 to 420 fF a side with switches and wiring) is larger than planned. The DAC's reference
  diode went from 22 to 15 units (3.3 uA LSB).
- **Reset PMOS at 60/30 um** left a 4 % residual at tt; 80/40 um gives 1.75 % at tt, 4.3 % at ss.
- **The first summer rose above VDD and compressed inside its own signal (reviews L1, L3).** The
  reset PMOS's turn-off kicked the integrator above VDD, and the gain fell from 3.04 at 10 mV to
  1.93 at 160 mV. The redesign resets through one PMOS a side whose gate is CKI passed while CKQ is
  high, with a capacitor from the complementary gate taking its charge back, and uses an lvt pair
  of 4 um fingers on a 525 uA tail: compression 0.44 / 0.39 / 0.34 dB at 150 mV (tt / ss / ff),
  early common mode 393 / 384 / 403 mV below VDD (bench summer_levels, runs `build/sumC/sln_*`).
- **The integrator's common mode moved with the tap codes (review M4).** Each DAC now sinks the rest
  of its full scale on a complementary output, which the summer splits equally onto both sides over
  the same window. Main common mode 1.04 / 1.00 / 1.07 V with every code at 0 (summer_levels) and
  0.98 / 0.91 / 1.02 V with every tap at full scale (summer_droop).
- **The droop budget is missed (open; the third attempt below is in the cell).** With the complementary legs every tap's full scale and
  the margin DAC's reach the integrator at every code, so the common mode falls by 843 / 834 / 894 mV
  over a window (tt / ss / ff; plan 500 mV at ff; runs `build/sumC/dr_*`). The charge into each node
  over one window at ff, taps at full scale (`build/drp/diag`): the pair 135 fC, CPRE 17, C1 16, C2
  and C3 8 each, the complementary legs 7.6 fC a side, on about 232 fF: the pair gives about 590 mV
  of the fall, the taps about 140 mV and the reset's release and feedthrough the rest. Recorded
  attempts (benches summer_droop, tap_weights, summer_levels, summer_margin, runs `build/drp/runs`):
  (1) a PMOS source always on, about 200 uA into each side, mirrored from the tail's bias: droop
  423 mV at ff, but the gain falls (2.17 against 2.44 at ss) because the source's PMOS in triode
  near VDD leaks the differential; (2) the same with the pair at W 10: droop 425 mV, gain held in
  the tap run (2.51 at ss) but not in summer_levels (2.36 against 2.52), compression 1.13 dB at ff
  and headroom -24 to -31 mV, because a source larger than the weak side's current at +-150 mV pins
  that node at VDD, where the reset's kick lifts it above. (3) The source switched on by CKIB only
  while the integrator integrates, its units 16/0.5 (runs `build/drp3/runs`): 655 mV at ff, with
  every other summer row met (compression 0.69 / 0.40 / 0.97 dB, headroom +3.6 / +8.8 / -2.1 mV,
  gain 3.70 / 2.68 / 4.73 at tt / ss / ff). Over the variants tried (`build/drp3/q`) every 100 mV of
  droop taken off costs 3 to 4 % of the gain at ss, and a wider pair that wins it back breaks the
  compression at ff. The third is taken: it moves the main samplers' common mode from about 1.0 to
  1.19 / 1.24 / 1.29 V (ss / tt / ff, lane bench), so the sampler benches' main common mode moved
  from 1.35 to 1.25 V with it, and the lane ran at every corner with 0 errors, integrator eye
  129.3 / 64.0 / 138.2 mV (tt / ss / ff, against 101.6 / 66.3 / 92.8 before) and model agreement
  0.6 / 0.6 / 6.2 % (runs `build/runs/d3/lane_*`). Droop 655 mV at ff on the cell as taken
  (`build/runs/d3/droop_ff`). Its diff against the earlier cell stays in `doc/attempts`.
- **A node rose above VDD just before each window (mended by the fourth attempt).** 10 to 40 ps before CKI rises, while
  the reset still holds the integrator: at tt the clock buffer's 66 mV overshoot on CKIB reaches
  RST through its transmission gate and the take-back capacitors; at ff CKI's rise couples through
  the CKI-gated switches while RSTB is half up. -0.14 / +7.7 / -5.3 mV of headroom (tt / ss / ff)
  before the droop's third attempt, +3.6 / +8.8 / -2.1 mV with it (`build/runs/d3/sum_*`).
  Widening the RST gate's PMOS (100 and 160 um) and a 4 fF CKIB dummy, tried on edited netlists
  (`build/sumC/mini*`), moved it either way and are not taken. Probed at a 1 ps step at ff
  (`build/hdr/probe`), the peak is +7.6 mV in two steps while the reset PMOS is fully on: CKIB's
  overshoot lifts RST 52 mV above VDD through the RST gate's PMOS, and at CKI's rise RSTB follows
  CKI's first 0.3 V through the gate's NMOS before RST falls. Three recorded attempts on the cell
  (bench summer_levels, runs `build/hdr/runs`): (1) the RSTB gate's NMOS 6 to 3 um and a 4 um NMOS
  holding RSTB low until RST has fallen: -2.63 / -0.30 mV (ff / tt); (2) with a 30 um PMOS holding
  RST at VDD while RSTB is low: -0.94 / +2.96 mV; (3) that PMOS at 60 um: -0.35 / +5.18 / +16.8 mV
  (ff / tt / ss). The third costs 28 % more summer current at tt (1371 against 1075 uA, the holder
  fighting the RST gate at release), the early gain (1.64 against 1.95 at tt) and the reset
  residual (5.9 against 4.8 % at tt), and still misses at ff; none is taken. A 10 um holder alone,
  wider reset PMOS, an NMOS pulling RST down on CKI, RST from a local NOR and an NMOS-only RST gate
  were tried on edited netlists at ff and left the peak at 7 to 24 mV. The bench's 10 ps step
  reads the peak about 2 mV low (+5.3 against +7.6 mV at 1 ps at ff). (4) Attempt 1's change on the
  cell with the droop's common-mode source, which had already lifted the ff headroom to -2.05 mV:
  +3.4 / +8.9 / +0.6 mV, and the margin slices +6.8 / +14.7 / +2.1 mV, at no cost in current, the
  gain 3 % lower and the common mode 40 mV higher (`build/hdr4`; record and diff in
  `doc/attempts`). Taken; the lane ran on it (`build/runs/g/lane_*`).
- **CPRE's weight faded after its window (mended by the droop's third attempt).** Main over early
  was 0.84 / 0.81 / 0.80 (tt / ss / ff, bench tap_weights, runs `build/sumC/tw_*`), against 0.9 to 1.1. Cause (`build/drp/diag`, ss):
  with the common mode near 0.9 V at the main instant the complementary legs' split devices MSP and
  MSN sit at the edge of saturation (Vds 0.157 V against Vdsat 0.155 V, 166 uS) and the pair's
  cascode switches lose their output resistance, so the integrator leaks its differential between
  the early and the main instant; at ff the same shows in the tap run as C2's weight at the main
  instant below its weight at the early one. The droop attempts above, which hold the common mode
  up, give 0.935 / 0.906 / 0.946, 0.936 / 0.907 / 0.945 and 0.958 / 0.956 / 0.945 (attempts 1 to
  3), within the row; the first two miss the rows named there. The third is in the cell: 0.958 /
  0.956 / 0.945 (`build/runs/d3/sum_*`), and 0.964 at ss and -20 C, 0.961 at ff, 105 C and 1.71 V
  (`build/runs/d3/x_*`).
- **The summer's block benches ran on ideal clocks.** With ideal clock edges the integrator's common
  mode fell 200 to 250 mV lower than in the lane, and CPRE's main over early read about 0.5. The tap
  and droop benches now clock through mt_clkbuf with the lane's samplers as load and buffered data
  pulses; summer_levels gives each pair of slices its own 50 ohm clock source, as the lane has one
  buffer on each 50 ohm source (headroom at tt moved from -0.62 to -0.14 mV).
- **No systematic integrator offset is left in the summer (review L11); the lane's -24 mV was the
  pulse run's own error.** The summer alone gives 0.67 / 2.3 / 0.10 mV at the main instant with no
  mismatch (tt / ss / ff), and the whole path with CAL on under 1 mV at tt (bench path_offset,
  nominal run `build/poff/try0`); which change of the redesign removed the first summer's -12 to
  -23 mV was not isolated by a run of its own. The lane's pulse run gave -24.5 / -23.5 / -26.3 mV
  midway between its runs of zeros and of ones. Cause: the run of ones, 4 ns long, had not settled.
  The channel's slow tail (skin effect) left the pads at +191 mV against -258 mV for the zeros at
  ss, so the midway level read 13 % of the step as offset. A 1100 tail in place of the run of ones
  still left the pads' mean at -27 mV, the tail of the long stretch of zeros before it, and read
  -21 mV. Fix: the offset is now each level at a pad mean of zero, found from two settled levels
  (the zeros before the first pulse and the 1100 tail's mean over whole periods) that follow the
  pads linearly. That gives 1.5 / 1.9 / 1.4 mV at tt / ss / ff (pulse run alone on the sign-off run's
  netlists, `build/runs/agree/p_*`), close to the summer's own offset. The model had added the
  -24 mV, so the trims were trained against an offset that the lane does not have. The model's
  eye was then about 18 mV below the lane's for ones and above it for zeros at every corner.
- **The lane's first compared bits carried the start's long run.** Each lane run held the
  transmitter at its first bit's level from the start. The channel's slow tail from that long run
  still moved the integrators by 10 to 20 mV 20 ns later, when the comparison begins, and set the
  eye of the sign-off run's first run at every corner (its bit 7; ff: 70.1 mV against 89 and 95 mV
  in the other two runs). The transmitter now sits at its midpoint, the pattern's mean, until the
  first bit. With both mends the model's eye agrees with the lane's to 4.0 / 4.0 / 19.6 % (tt / ss /
  ff, lane bench, design runs `build/runs/m4_*`; 5.4 / 31.9 / 29.4 % in the sign-off run before), the
  lane's eye rising to 101.6 / 66.3 / 92.8 mV. This is the third recorded attempt on the agreement
  row (the first, with no sampler figures in the model, gave 42 % at ss; the second, with them,
  30 %). At ff what is left follows the bits two and three back and the tail beyond four: a fit of
  the sign-off run's ff data (scripts and figures in `build/runs/agree`) of
  the lane's values on the bits sent leaves -6 and -7 mV on those two and +1 to +3 mV on each later
  one, where the tap run shows C2's weight smaller at the main instant than at the early one, the
  same leak as CPRE's.
- **The margin DAC's curve bent at high codes (review T11).** Over the whole window at tt the
  summer gave 228 mV at code 31 against 351 mV from its weight per code at +-16, and 0.60 of it at
  ss. The DAC alone (mt_tapdac6 with 60 uA into IREF and IOUT held at 0.75 V, DC) delivered 92 % of
  its code's current at code 4 and 48 % at code 31 (42 % at ss). Cause: each complementary switch's
  gate sat at IREF. As the code's current grows, the output cascode MCO (4 um lvt) needs more
  gate-source voltage, the sinks' drains fall with its source, and the complementary switches of
  the bits that are on conduct again and take their current to IOUTC. A 48 um cascode alone still
  lost 9 % at ss. The tap DACs had the same fault (CPRE and C1 kept 69 % at code 63 at tt, C2 and C3
  70 % at code 31). Fix, in both DAC cells: each complementary switch is driven by its bit inverted,
  an inverter supplied from IREF (the cells have no supply pin, and the inverters draw no static
  current), so it is fully off while its bit is high; the 6-bit cell's cascode is 8 um. The DACs
  alone then keep 97.3 to 98.9 % at their full code at every corner.
- **The margin's second half lost 8 % at code 31 with 4 um window switches.** At tt its weight per
  code at 31 was 4.35 mV against 4.73 mV from +-16. While the first half runs, the DAC's 205 uA
  leaves through the VDD-side switch, a follower that holds the DAC's nodes near 0.9 V; at mid-window
  both switches' gates cross near half the supply and those nodes dip to 0.6 V, and at code 31 they
  had not recovered by the main instant. With 8 um window, dump and sign switches the second half
  is linear to 1.4 % in the same run.
- **The margin DAC's output node floated at magnitude 0 (review T9).** With both sign switches and
  every bit off, IMG leaked to 0.07 V (tt, operating point), and a step from 0 to +4 just inside a
  window put 152 mV on the integrator against 44.7 mV with +4 held. Steered to VDD through an lvt
  NMOS, as the tap DACs' data switches do, IMG sat at 1.47 V and the DAC's cascode source rose to
  1.23 V; the DAC's own current then spent the first window pulling them down, and that window gave
  the output of code 0 (-46.7 mV against +4 held), whether the step came inside the window or 500 ps
  before it. Fix: MMGZ holds IMG at SCV, the level the complementary legs already dump to, so the
  cascode's source stays near its working level. The step's first window now lies -20.9 / -35.8 /
  +5.4 mV (tt / ss / ff, bench summer_margin, `margin_step_error_mv`) from the held code, at most
  3.5 LSBs of the whole window; with 4 um margin switches it was +0.3 mV at tt, so the wider
  switches (above) cost some of it.
- **The margin DAC's second half started about 150 ps late (repaired in part).** Bench summer_margin gave the
  second half 145 / 93 / 178 mV at code 31 at the main instant against the first half's 174 / 167 /
  184 mV (tt / ss / ff). Cause, from node voltages at ss (code 31, second half only; runs
  `build/diag/gates_ss.sp`, `nodes_ss.sp`): outside the window the DAC's output node on the active
  side sits at 0.87 V, the dump switch's gate GV less its gate-source voltage (not near VDD), with
  IMG at 0.76 V and the DAC's cascode source at 0.56 V. At mid-window CKQB rises in about 50 ps, but
  the margin's window gate GI is CKQB passed by G1's transmission gate and then by the selector's,
  and carries three 8 um switch gates and the three selector gates' diffusion: it reaches 0.85 V
  75 ps after CKQB and 1.42 V 175 ps after. The window switch takes the current only once GI is a
  threshold above the node (about 1.4 V), while GV has already fallen: for about 140 ps neither
  switch conducts and the DAC discharges its own nodes (output node to 0.54 V, IMG to 0.53 V, the
  cascode source to 0.47 V, out of saturation). The window switch then refills them from the
  integrator as a follower, slowly (the nodes' capacitance over its gm), and at the main instant
  they are still 90 to 140 mV low. The second half's output stays under 7 mV until 0.8 of the
  window. The first half ends on the same kind of edge falling, which cuts the switch as soon as
  GI drops a threshold below VDD, so the two halves' boundaries differ by the rising edge's slow
  top. C1 shares G1: its complementary node falls from 0.52 to 0.43 V at the same time, and C1's
  weight per LSB at the main instant is 0.88 of CPRE's at ss against 1.01 at tt (bench tap_weights,
  margin off). CPRE's window opens on CKQ during the reset and closes on CKQ's fall, so it has no
  dead time inside the integration. Tried on edited netlists at ss (`build/diag/A` to `G`; second
  half at the main instant read from those decks, 89 mV on the present cell): the G1 and selector
  pass gates two to four times wider, 113 to 124 mV; G1 from a static NOR of CKQ and CKIB and G1V
  from a NAND, 68 mV (the NOR's PMOS stack drives GI's whole load through the selector); GI driven
  directly by that NOR for the second half, 136 mV, with G1 itself then rising in 50 ps once GI's
  load is off it. None of those reached the 150 mV that 10 % of the first half needs.

  Fix in the cell: for the second half alone (MW_1 only) GI is driven by its own tri-state NOR of
  CKQ and CKIB (PMOS stack 48 um enable, 32 um CKIB, 32 um CKQ next to the output; 8 um pull-downs
  over a 16 um enable foot), and G1's pass gate into the selector is gone, so G1 carries C1's
  switches alone. Bench summer_margin (design runs `build/runs/margin_*`): second half at code 31, main instant, 163 / 126 / 183 mV against the first half's
  175 / 171 / 184 mV (tt / ss / ff), 0.93 / 0.73 / 1.00 of it (0.83 / 0.56 / 0.97 before); linearity
  row 1.3 / 3.4 / 1.5 %; the whole window's reach fell to 332 / 293 / 353 mV (336 / 311 / 354) as
  the gate's drains load GI, each still inside its corner's row. C1's weight per LSB at ss is 0.92
  of CPRE's (0.88 before; bench tap_weights). The droop rose by 5 to 7 mV (596 / 603 / 617 mV).
  Two more variants were run at all three corners and are not in the cell: GV for the second half
  taken as GI inverted by a tri-state inverter, so that the dump switch lets go only once the window
  switch conducts, gave 97 / 56 / 135 mV (the two switches overlap and the dump switch, a follower
  from VDD, takes the current while both conduct); GI from G1 through an inverter and a tri-state
  inverter, with the same GV, gave 61 / 19 mV at tt / ss. The ss second half stays 27 % below the
  first: the rising edge's slow top still leaves the DAC's nodes without a switch for part of the
  first 100 ps. The word model with the second half at 0.73 of the first at ss trains GAIN 6 and a
  103.5 mV eye (0 and 70.8 mV at the old curve), at 0.81 GAIN 10 and 112.9 mV (runs
  `build/exp/f073`, `f081`, `benches/train.py --overrides` on the ss model run's parameter file).

  On the extracted summer (runs `build/runs/v2_base_*`) the second half gives 156.1 / 116.8 / 177.4 mV
  against the first half's 155.6 / 151.7 / 163.8 mV (tt / ss / ff), 0.77 at ss. Waveforms at ss
  (`build/v2/base_ss_q`): GV falls as fast as GI rises through the NOR's three PMOS in series, the two
  cross at about 0.95 V 85 ps after CKQ, and GI is at 1.36 V only 130 ps after CKQ. Two recorded attempts on
  edited copies of the extracted netlist (summer_margin deck at every corner, runs `build/v2/t1_*`, `t3_*`;
  records and diffs in `doc/attempts`): (1) the NOR's enable and CKIB PMOS widened to 96 um each (CKQ's
  device kept at 32 um): 0.96 at ss, but the whole window's linearity 5.28 % at ss against 5 % and its span
  6 to 20 mV lower; (2) the same with a 2 um PMOS holding the stack's node at VDD while the whole window
  is selected: 0.96 / 1.10 / 1.13 (ss / tt / ff), whole span 278.3 / 320.5 / 345.1 mV, linearity at most
  4.96 % (ss), every summer_margin row where it was. The other summer benches and the lane did not run on
  those copies.

  Attempt 2 as drawn, in the cell and the layout: MGNPE and MGNPI at 96 um and MGNPH, a 2/0.15 um PMOS from
  VDD to the stack's node (GNP1 in the layout) with its gate on EAB. In row data_mg the NOR's PMOS is one
  strip of 28 fingers of 8 um (E1B twelve, CKIB twelve, CKQ four at its right end, next to GI's spine) with
  MGNPH in a strip of its own beside it; GNP1's and EAB's tracks in channels 5 and 6 reach it, and no other
  row, track or spine moved. The row is 9.3 um longer to the left and sets the block's left edge: the block
  is 1.55 um wider (7493.4 against 7299.5 um2). It was not folded into two strips: two strips side by side
  left of the axis are no shorter, and the row's free length, right of the axis, would take GNP1, GNP2 and
  GI across the axis and the INTP and INTN spines. `make layout`: Magic and KLayout DRC no violation, LVS
  175 devices and 39 ports match, the layout fault still caught (`signoff run signoff/summer.toml --only
  drc,lvs,faults`); `layout/couplings.py` prints every net's coupling to INTP and INTN as before, to the
  last digit.
  Benches on that extraction (`signoff sim signoff/rx.toml`, runs `build/runs/v2b_*`), before them the
  extraction without the change (runs `build/runs/v2_base_*`, `l2s3_levels_*`, `v2b_base_*`):

  | figure | tt before / after | ss before / after | ff before / after |
  |---|---|---|---|
  | summer_margin: second over first half | 1.00 / 1.10 | 0.77 / 0.96 | 1.08 / 1.13 |
  | second / first half, mV | 156.1 / 169.8, 155.6 / 154.2 | 116.8 / 144.7, 151.7 / 150.5 | 177.4 / 184.1, 163.8 / 162.9 |
  | whole span, mV (rows 300 tt, 260 ss, 330 ff) | 322.8 / 319.7 | 283.9 / 277.3 | 347.1 / 344.7 |
  | margin linearity, % (at most 5) | 1.16 / 2.67 | 2.43 / 4.94 | 1.19 / 1.68 |
  | margin deck's headroom, mV (at least 0) | 4.01 / 4.09 | 12.16 / 12.24 | -1.16 / -1.18 |
  | margin step error, mV | -33.0 / -28.5 | -32.7 / -28.5 | -13.0 / -13.0 |
  | summer_levels: offset main / early, mV (at most 5) | 0.06 / 0.06, 0.05 / 0.05 | -0.05 / -0.20, 0.15 / 0.15 | 0.62 / -0.06, -0.02 / -0.02 |
  | compression, dB (at most 1) | 0.64 / 0.65 | 0.39 / 0.40 | 0.90 / 0.90 |
  | headroom, mV (at least 0) | 0.66 / 0.75 | 6.85 / 6.92 | -1.51 / -1.44 |
  | early common mode below VDD, mV (at least 150) | 229.5 / 234.9 | 232.2 / 237.3 | 217.4 / 222.4 |
  | gain main / early | 3.33 / 3.33, 1.63 / 1.64 | 2.36 / 2.36, 1.13 / 1.15 | 4.26 / 4.27, 2.06 / 2.07 |
  | tap_weights: CPRE main over early (0.9 to 1.1); CPRE / C1 per LSB, mV | | 0.966 / 0.966; 0.923 / 0.924, 0.879 / 0.886 | |
  | summer_droop, taps at full scale, mV (at most 500) | | | 562.0 / 568.0 |

  Every row that held before holds. The linearity at ss is 4.94 % against 5 %, 0.06 % inside (4.96 % in the
  recorded attempt), the second half's weight per code at 31 being the worst case; the whole span at ss is
  6.6 mV lower, 17.3 mV above its row. The ff headroom rows (margin deck and summer_levels) and summer_droop
  were missed before the change too: the droop at ff is 6.0 mV worse (562.0 to 568.0 mV), the headroom
  0.07 mV better. The offset at ff moved from 0.62 to -0.06 mV and at ss from -0.05 to -0.20 mV, with the
  couplings unchanged; the cause was not looked into. The reference runs `build/runs/v2b_base_*` (tap_weights
  at ss, summer_droop at ff) were made from a copy of the commit before the change, drawn and netlisted
  apart. Not run on the drawn change: the lane, the model's block runs and the schematic's benches.

- **The model's margin DAC reads 6 to 9 % weaker than its bench at tt and ss (open).** Review T11
  asks for 5 %. The lane runs' large-signal curves give 311.2 / 265.4 / 341.9 mV at code 31 (halves
  added, +31 against -31 halved) against summer_margin's whole window 331.9 / 292.9 / 353.3 mV; the
  first half alone already differs (159.9 against 175.4 mV at tt). The earlier review results had
  2.9 to 4.3 % from older runs. The decks differ in input common mode, in stepping the code every
  window and in slices a run; which one moves it is not known.

- **Sharing one slice between the summer's decks moved summer_levels' figures.** The first shared
  file (`benches/summer_slice.sp`) took summer_margin's slice, whose margin magnitude bits come from
  PULSE sources for its step case. In summer_levels they held the same levels as before, but their
  edges at 3.6 ns set time-step breakpoints, and at tt the offset moved from 0.444 to 0.464 mV and
  the gain from 3.5667 to 3.5675 (`signoff sim signoff/rx.toml summer_levels --corner tt
  --schematic`, runs `build/runs/before_levels_tt` and `after_levels_tt`). Fix: the shared path
  takes the magnitude bits as ports, `slice` drives them from DC sources and `stepslice` from the
  PULSE sources. Both decks then print every figure as before, to the last digit (runs
  `after2_levels_tt`, `after2_margin_tt`). The 20 uV that the time grid alone moved is worth
  keeping in mind when reading summer_offset.

## Clocks, deserialiser, bias

- **Divider CK4 too late.** CK fall to CK4 was 416 ps at tt because of a reset NOR in the slave's
  forward path and two buffer stages. Reset moved into the slave keeper and the drivers hang on
  the slave nodes: 276 ps at tt, 350 ps at ss.
- **Clock buffer too slow.** A four-stage fan-out-of-4 chain took 300 ps at ss, tapering from a
  minimum input that the 50 ohm source did not need. Two stages with a 68 fF receiver: 120 ps.
- **Clock buffer rise and fall delays differed by 7.8 ps at tt.** Receiver P/N went from 2.7 to
  3.0: at most 3.8 ps across corners.
- **Bias outputs 3 % low.** The 20/1 um PMOS left the NMOS mirror's drain 0.39 V below its diode.
  PMOS 40/1 and NMOS 8/1 bring the error to 1.7 %.
- **The setup and hold bench failed on its first cycle**, with one nominal clock-to-Q for both
  data polarities, which differ by about 10 %. It now keeps one for each.
- **The deserialisers captured HOLD O 70 ps (tt) and 14 ps (ss) after it changed.** Both hold
  flops change a clock to Q after their quarter-period edges, so the CK rise sits at the odd one's
  change. The divider now gives CKD, CK through four inverters (157/202/125 ps at tt/ss/ff, tracking
  the clock to Q), and both deserialisers capture on it: 260/258/263 ps before, 189/176/199 ps after.
- **C3's data changed inside its window at ss in the path deck.** With 10 fF of wire on each hold
  output the flop took 218 ps (tt) and 284 ps (ss) from its clock. The slave gate's NMOS now takes
  CK itself, one inverter earlier, and the master, slave and output inverters are larger: 147 ps
  at tt, 194 ps at ss, 56 ps of margin at ss.
- **QB lagged Q by 50 to 66 ps**, one inverter more, so the C3 switches' D3B changed 6 ps inside the
  window at ss. QB now has its own master inverter and slave gate; the keeper takes the slave
  inverter. Q and QB move within 7 ps of each other.
- **Hand-edited design netlists ran faster than the drawn cells.** Netlists stripped of their
  ad/as/pd/ps terms lost the junction capacitance: 25 ps of clock to Q and 23 ps of C3 margin at
  ss. Design runs take the netlists made from the schematics.
- **The path deck's measure windows missed edges** where the flop's rising and falling clock to Q
  differ by 64 ps, so the next change came more than a period after a window's start. The windows
  are 1.5 periods.
- **The path deck's hold flops stopped toggling at ss and -20 C.** Its real StrongARMs, under
  rework at the time, decided 1 for every input there, so no window saw a change. The deck now
  drives the SR latches with return-to-zero pulses through 200 ohm, so its figures rest on the
  latches, hold flops, clock buffers, divider and deserialisers alone.

## Samplers, latches, hold flops

- **Trim units written with `mult=` but no `m=`** acted as single devices (sky130 uses `mult` only
  for mismatch), a 31 mV false offset. The cells are netlisted through the kit symbols now.
- **Current-trim units** (NMOS gated by the code) added about 100 fF to the pair drains; return
  to zero ran past 500 ps at ss and the trim was not monotonic. Varactor trim replaced them.
- **A one-sided varactor trim** gave +40 mV at code 16 and a wrong-sign top bit because the
  plates bounced. Varactors now sit on both pair drains in complement, with plate drivers scaled
  to the bit weight.
- **Raw offset sigma of 8.1 to 8.7 mV** with a 6/0.18 um pair, dominated by the minimum varactors'
  threshold mismatch. An 8/0.3 um pair and lvt varactors give 6.3 mV.
- **SR latch stacks cross-wired**, so an R pulse did not flip it (QB stuck at 0.35 V). Found by
  the latch timing deck and rewired.
- **SR latch took 180 ps from S to Q** with minimum input inverters; 0.84/1.68 um inverters and a
  3 um set PMOS give 109 ps.
- **Hold flop had 218 ps clock to Q** with minimum transmission gates; 0.84 um gates and larger
  clock and output inverters give 164 ps.
- **The early samplers repeated their previous decision (review L1).** On an integrator emulator
  (200 fF MIM and 50 fF a side, high-impedance current drive) the first StrongARM kept the last
  decision against 25 to 79 mV at ss from 1.0 to 1.61 V common mode. Cause: incomplete, asymmetric
  reset. The node that fell last (la) recharged through its 1.5 um precharge device while sharing
  with dp and the tail through M3, whose gate lb was already high; it reached the next edge 60 mV
  below lb, and dp and dn stood 13 mV apart. A high common mode makes it worse, as the tail charges
  to the input less a threshold during reset. Fix at the cause: PMOS equalisers on CK between la
  and lb and between dp and dn, 3 um each. Hysteresis, the sampler's own and the kickback its reset
  leaves on the integrator together, is now at most 0.35 mV at tt, 0.74 mV at ss and 0.32 mV at ff
  over 1.0 V to VDD - 0.1 V, both instants.
- **Stronger precharge alone removed the memory but slowed the decision.** 3 and 2 um precharge
  devices gave 0.4 mV hysteresis at ss but 205 ps for 10 mV: the pair drains then start the
  evaluation at VDD rather than 1.3 V.
- **A two-finger equaliser between la and lb put several mV of offset on the latch.** With nf=2 the
  drain is the middle diffusion and both sources the outer ones, so la and lb carry unequal junction
  capacitance; 5 mV inputs were decided wrong at code 16. Every device between the two halves is
  one finger now.
- **A 1 um pair-drain equaliser left 1.9 mV of memory at ss.** A PMOS equaliser conducts only once
  dp and dn pass its threshold, late in the reset, and the drain on the side that fell last still
  reached the edge higher: the main sampler then favoured switching (1.9 mV at 1.35 V). At 3 um it
  is 0.3 mV, and the trim step at ss grows from 1.8 to 2.4 mV as the drains start higher.
- **An lvt input pair gave 8.9 mV raw sigma at the lane's common modes.** The kit's mismatch slope
  is 5.5 mV um for lvt NMOS against 3.4 mV um for the regular device, and at VDD - 0.25 V the
  integration gain is low, so the latch NMOS adds 4.9 mV. A regular-Vt 12/0.2 um pair gives 4.9 mV
  (30 samples, tt, either sampler) and resolves 10 mV 22 to 25 ps sooner at ss than the first
  8/0.3 um lvt pair; at 1.0 V and ss it still decides 10 mV, in 203 ps.
- **Code 16 sat half an LSB from zero.** With 31 varactor units a side the zero fell between codes
  15 and 16. A centring unit on dp (its driver's input held low) puts it at code 16: within 0.4 mV
  at every corner.
- **The block benches hid the memory.** Each decision started from the DC operating point with the
  inputs on DC sources through 2 kohm or 100 kohm at 1.4 V: no earlier decision, no kickback left on
  a held integrator, and a common mode the lane never presents. The sampler benches now decide after
  a decision of the other sign, on an integrator emulator, at the lane's common modes.
- **Searching both samplers' thresholds together coupled them.** Near the end of each search the
  early sampler sat within a fraction of a millivolt of its own threshold, resolved late and moved
  the integrator while the main one decided, and the second window that set the main input apart
  left a trace of its shape in the main decision: false steps of 1 to 2 mV in the main trim curve
  at ss, and a main hysteresis of 1.9 mV that was 0.5 mV. The hysteresis and characterisation
  benches search one sampler at a time on one input shape, the early trim set far from its
  threshold while the main one is searched.
- **The characterised trim curve jumped at code 16.** Each test followed a decision at near-zero
  input, which went one way below code 16 and the other way above, so the curve carried twice the
  hysteresis as a step. Every code is now read after a 1 at 150 mV.
- **The first hysteresis deck read the SR latch.** Its set-to-output delay at 1.0 V and ss (230 ps)
  ran past the read time, so the latch's old state was read as memory: 60 mV of false hysteresis.
  Decisions are read at the sampler outputs before their reset.
- **The raw-sigma row read no value from the two-sampler offset bench.** It printed offset_raw_mv for
  both samplers, and a statistic takes one value a sample. The main sampler's reading keeps the name;
  the early one's is offset_raw_early_mv.
- **The bench's integrator emulator rose 90 mV above VDD** when its reset PMOS let go (the L1
  mechanism itself). Half-size dummies on the opposite clock hold it within 25 mV.
- **ngspice control scripts: `let a = b > c` writes a file named c.** `>` is an output redirect
  outside `if`; comparisons in `let` use `gt` and `lt`. Vectors first made after a `tran` vanish
  when the next `tran` makes a new plot, so every vector is made before the first run.
- **The one-path calibration deck held the clocks at 0 V.** Its rule that holds any lane pin nothing
  drives at 0 V did not count pins driven through a source resistor; it counts both ends now.
- **At ss and -20 C the main StrongARM leaned to the opposite of its last decision by 6.2 mV**
  (crossed corner; the limit is 2 mV). After a decision the winning latch node is at 0 V; during
  the reset its precharge also lifts that side's pair drain through M3, whose gate is still high,
  while the PMOS pair-drain equaliser and the precharge devices conduct only once the drains pass a
  PMOS threshold, late in a cold reset. The main sampler reached its next edge with the drains 18 to
  31 mV apart (node probe, `build/sampA/p0_ss_m20`). An NMOS half (2/0.15 um) now joins the
  pair-drain equaliser as a transmission gate, on a local CKB from a small inverter, and conducts
  while the drains are low: 1.52 mV at ss and -20 C, 0.29 / 0.28 / 0.25 mV at tt / ss / ff
  (runs `build/sampA/a1_h_*`). A 1 um NMOS left up to 7 mV between the drains in the probe.
- **The resolve deck gave no figure at ss and -20 C.** The main sampler returned to zero about
  320 ps after its clock fell, at the very end of the 3.3 ns window. The window is 3.5 ns, and a
  return to zero is read only when the output is back low before the sampler's next clock edge;
  otherwise both of that sampler's figures are set to 1 ns, which fails the row.
- **The 5-bit trim was nearly dead at ss and -20 C** (crossed corner, mended): the step there was
  0.5 to 1.4 mV against 2.1 to 2.7 mV at ss and 105 C, a span of 10 to 16 mV where the plan asks
  about 30 mV (runs `build/sampA/b_s_ss_m20`, `a1_s_ss_m20`). The first guess, trim varactors
  depleted when cold, was wrong: a C-V probe of one unit gives the same 0.28 fF between on and off
  above 0.9 V warm and cold, and the drains sit at 1.2 to 1.3 V when the evaluation starts. The
  cause is the precharge: the pair drains end the reset short of VDD and still rising (main 1.195 V
  at ss -20 C against 1.321 V at ss 105 C), and the side with more trim capacitance charges more
  slowly, so it starts the evaluation lower, which undoes the trim that slows its discharge. Between
  codes 0 and 31 the main drains started +-83 mV apart cold (early +-72) against +-44 mV warm. The
  precharge PMOS M9 and M10 went from 0.84 to 1.1 um: the drains reach 1.41 V cold, the span at ss
  and -20 C is 39.2 mV (early) and 33.3 mV (main), monotonic over all 32 codes. Tried and not taken:
  a wider drain equaliser (6 um, span 14.5 / 8.1 mV) and a 1.5 um precharge (54 / 49 mV, coarser
  than needed). Runs on a copy of the cell at a 1.35 V sampler main common mode (its run folders not kept; the probes in `build/trimcold/probe`); the
  sampler benches at the 1.25 V common mode ran again on the cell as taken (`build/runs/f/smp_*`).

## Logic

- **The first closed-loop run read X from STATUS.** The top level left the sequencer's done and
  fail outputs unconnected, and the register block read the top's undriven done and fail ports.
  They are now wired; the Icarus reset test fails on exactly this (every sample unknown).
- **Tap training landed C3 at 4 against the model's 12, and a later pass pulled CPRE from 29 to
  16.** Each tap's margin was raised until its count reached a target, above the eye, and the
  run was taken as every code counting at most a quarter more. Above the eye the count is flat
  on one side (patterns that fail at any code, and wrong decisions fed back through the taps), so
  the runs reached the ends of the code range and their middles moved towards the flat side.
  The margin now stops at the eye (the largest margin still counting no more than the error
  threshold) less one step, and the run is every code whose count stays at the threshold: the
  codes whose eye is within a step of the current one's, whose middle is the peak from either
  side. Trained codes now lie within one or two codes of the model's peak-distortion optimum.
- **An 80 mV data-mode offset at one main sampler ended in NO_LOCK instead of S1's flag.** The
  untrained even eye was closed, and the checker needed 64 clean bits in a row on both paths
  together. Each path's bits are a PRBS7 of their own (decimation by two keeps the sequence), so
  the checker now predicts each path from its own bits, locks on whichever path is clean, and
  loads its generator from that path's bits. The case now ends in DONE with the trim flagged and
  OFFSET_GAIN's code kept.
- **An offset beyond the trim on the all-ones side ended in DONE (review T1).** The measurement
  raised the window's clear on the first count cycle's edge, so a window counted 15 cycles, 120
  bits a path, while the one-sided test asked for at least 126 ones of 128. An early sampler's own
  -90.3 mV and -266.9 mV at a main sampler ended in DONE with cause NONE on the tt model. The clear
  now lands on the last settle cycle's edge, so every window counts its 16 cycles, 128 bits a path
  (a PRBS7 period and one bit), at no cost in words; both offsets now end in FAIL OFFSET_RANGE with
  the sampler's index, as do their mirrors.
- **Retraining moved C2 by 4 to 5 codes (case r7_retrain, then a listed miss).** The open item
  put it down to the wander of C2's run edges. Ten runs of the case at other seeds (tt model,
  16-cycle windows) showed a larger cause: the first training ended at CTLE 4, GAIN 13 and the
  retraining at CTLE 5, GAIN 12 in all ten, and the model's best C2 is 2 at the first pair and -2
  at the second; the trained C2 lay within one code of the model's best in every run (1 to 3,
  then -1 to -3). Each training started its GAIN search from the code registers, 16 after reset
  and 13 after a training, and the CTLE ranking's margin is found at the starting code: at the
  first training's margin (20) CTLE 4 to 7 count no errors and the lowest wins, at the
  retraining's (24) CTLE 4 counts 4 and CTLE 5 wins. Every training now starts its GAIN and CTLE
  searches from the reset codes (CTLE 3, GAIN 16), so a retraining repeats the first training's
  search: over eight seeds no tap moved by more than one code on retraining, and the case counts
  in the bench's failures again.
- **TAPS took the middle of a run clipped at code 0 (review T3).** At ss CPRE's least-error run one
  margin step below the eye was 0 to 15 and training took 7 (the review gives the model's main eye
  as 65.8 mV there against 74.9 mV at CPRE 0, C1 0); at tt C1's run reached 0 as well and training
  took 3 to 9 (eleven seeds), where the model's best is 0. A run that reaches one end code, with the
  eye open, is now searched again at the eye with no backoff, from a code inside it: the current
  code, or, when the tap sits at the end, the run's middle, whose eye is found first. The end is
  taken when the run at the eye still reaches it and, one margin step above the eye, the end counts
  no more errors than the middle of the run at the eye; otherwise that middle. The count above the
  eye is needed because a margin step (5.0 / 3.2 / 6.4 mV at the main instant, tt / ss / ff) is
  wider than the eye's change over the few codes in question (a first form, which took the end
  whenever the run at the eye reached it, took C1 0 at every corner). ss now trains CPRE 0 and C1 0
  (main eye 71.8 to 75.1 mV over nine seeds), tt C1 0 or 1. At ff the model's best C1 is 3 (151.6
  mV) and C1 0 gives 147.9 mV, but one step above the eye the end and the middle count alike (4 to
  14 errors at 0 against 1 to 14 at the middle, 23 comparisons over eight seeds), so training ends
  at C1 0 in 3 of 8 seeds; counting the two over windows twice as long left it so (4 of 8 at 0) and
  is not taken. The new searches made training longer (up to 18844 words from TAPS to DONE at ff
  over eight seeds); after the first pass each edge is now searched from where the last pass found
  it when the margin is the same (up to 16926 words at tt, 16462 at ss, 15746 at ff over eight seeds
  each).

- **The logic bench's offset check read the offset code on the margin DAC's LSB while the model read
  it on the DAC's curve.** Once the parameter files carried the large-signal curves, `make logic`
  failed r6_path_offset, r6_path_offset_integrator_tt and _ss (main samplers 9.9, 11.4 and 6.4 mV
  from the level with no data, limit 6 mV): the check multiplied the code by one LSB, while training
  had nulled the offset on the curve, which at small codes lies below it. Fix: the residual takes the
  code through the model's own `dac_levels`, with a test on a bent curve. Read that way the ff case
  misses (12.4 and 11.4 mV, offset codes -10 and +11) and stays a listed miss, not analysed further.

## Faults

- **The tap DAC's mirror fault moved no row of the model (review T4).** Its unit sinks at half
  width take about 44 % off the LSBs of CPRE, C1 and the margin DAC; `summer_margin_span` caught
  it, but with those LSBs at 0.56 times in each corner's parameter file the logic still trains the
  word model to DONE, with 0.77 / 0.77 / 0.80 UI at tt / ss / ff: the searches take whatever weight
  a tap or margin step has. Of the block figures tried, only an offset beyond an early sampler's
  trim fails a model row. Fix: the fault is replaced by unequal load halves in the GCA, whose
  offset of about 50 mV ends training in FAIL OFFSET_RANGE at tt, ss and ff (Faults, a circuit
  fault that a row of the model catches).

## Summer layout

- **Wells closer than 1.27 um over the PMOS gate contacts.** The script drew each p strip's well over
  its diffusion only; the kit's generator also draws a well around the gate contacts, and the wells of
  neighbouring strips left gaps there (nwell.2a in both decks, hvi.5 in Magic's). The script's well
  now covers the gate contacts too, and wells of two rows facing each other across a channel are
  joined.
- **Diffusion contact too close to an L = 0.3 um gate (licon.11).** Gate contacts on one side only
  need a finger pitch that clears poly contact from poly contact, and the script set the
  gate-to-contact distance from that pitch, which for L = 0.3 um came out below the generator's own
  0.145 um. That distance is now never below 0.145 um.
- **Metal3 too close to the MIM plates (capm.2b, capm.2b_a, capm.11).** The bottom plates of CKP and
  CKN stood 1.0 um apart (1.2 um needed) and the spines' and drops' metal3 in the top channel came
  within 1.34 um of the plates. The plates now stand 1.2 um apart and 1.4 um above the channel, the
  stacked via2/via3 of each top-plate drop got a metal3 pad of 0.27 um² (m3.6), and the drops stand
  1.4 um from the INTP and INTN spines (m2.2, m3.2).
- **CINTP's top-plate drop missed its plate.** Moving the integration capacitors apart left the drop
  at x = -7.9 um, off the plate's metal4: LVS found INTP without CINTP's top plate, and the drop
  stood closer than 0.4 um to the plate's wide metal4 (m4.5ab). The drop now lands inside the plate.
- **N-diffusion more than 15 um from a substrate tap (LU.2).** The 20 um tail strip had taps at its
  ends only, and the C2/C3 data strips sat among PMOS with n-taps. The tail is drawn in two strips
  (10 and 15 fingers) with a tap between them, and the C3 data strip has a tap beside it.
- **VDD and VSS shorted through a tap's riser.** The substrate tap added beside the C3 data strip
  dropped to channel 7's VSS track at the bottom and crossed the VDD risers of the row below. The
  row above now has its own VSS track at the top of that channel (VSS^), joined to the VSS spine.
- **Two vias of one net 0.38 um apart on one track.** The pair's TAIL riser and a TAIL riser of the
  tail landed side by side; their metal1 pads left a 0.115 um gap (m1.2). The tail row now sits on
  the axis with its middle tap under the pair, and the script refuses two vias on one track between
  0.26 and 0.4 um apart.
- **Opens where the generator drew part of a contact's metal1.** To cut the coupling between the long
  source and drain strips of the tail, the splits and the CM source, the strips were drawn with 30 %
  via coverage anchored at the channel's end; on the 6 um split fingers the generator put that
  metal1 part-way along the strip, and the risers missed it (LVS: INTP, IIN and SC open). Those
  strips are now drawn with no metal1 from the generator, and the script puts its own mcon and metal1
  at the channel's end (and at the gate's end where a diffusion is tied to its gates). TAIL fell from
  31.4 to 23.0 fF.
- **INTP and INTN 8.5 % apart.** The first extraction gave 61.1 and 66.7 fF: the VSS and CMG spines
  ran beside INTN's spine over the block's height and the SC spine beside INTP's. The spines now
  stand symmetrically about the axis (VDD between INTP and INTN, SC and SCV 1.7 um outside them) and
  VSS and CMG moved away: 55.1 and 54.6 fF (`make layout`, build/extracted/mt_summer.spice), with the
  integration capacitors side by side about the axis and CKP and CKN outside them.
- **Riser orders that no single track order satisfies.** Channel 7's sign-swap gates, n strips below
  and p strips above with the same nets shifted by one contact, asked D2S < D2 < D2SB < D2B < D2S.
  The n strips were moved by one contact pitch, so that each riser meets a riser of its own net.
  Other conflicts (CKI over CKIB in channel 2, EA and EN over W0B and E0B in channel 7) were caught
  by the script's own check before any DRC and resolved by reordering those channels' tracks.
- **The first layout fault was refused by the script.** CKN's bottom plate dropped onto VSS instead
  of RST makes the drop's metal3 touch a plate that the script knows as RST, so the script's own
  check stopped the build and the fault run counted no catch. The fault is now a swap of the C1 data
  pair's gates, which only LVS sees.
- **The first cut's extraction put 6.4 mV of offset into the summer (12.0 mV early).** Bench
  summer_levels on the first cut's extraction gave 6.38 / 5.14 / 7.06 mV at the main instant and
  11.96 / 10.22 / 13.20 mV early (tt / ss / ff), against the limit of 5 mV and 0.44 mV on the
  schematic. Cause: nets that switch in each window coupled to INTP and INTN unequally, printed by
  `layout/couplings.py` from the extraction: CKIB 1.27 against 0.18 fF, CKQB 0.19 against 1.13 fF, SC
  5.29 against 2.04 fF, SCV 0.42 against 2.90 fF. Fix: the strips near the axis mirrored with P and N
  exchanged (the complementary legs centred on the axis, the data switches split per side), INTP and
  INTN on one split track per channel beside mirrored neighbours, SC on one spine on the axis and
  SCV on twin spines, RST, RSTB, G1V and GV spines moved out. The same bench then gave 0.14 / 0.20 /
  0.62 mV main and 0.08 / 0.34 / 0.28 mV early; after the VDD and SCV spines moved 0.3 um further
  out and GI's channel-4 reach was dropped, 0.06 / 0.05 / 0.62 mV and 0.05 / 0.15 / 0.02 mV
  (runs `build/runs/l2s3_levels_*`). The largest difference left between the two sides is 0.12 fF
  (XDP against XDN) of 59.5 fF on each integrator node.
- **The extraction lifted the integrator above VDD at ff (summer_headroom -1.51 mV; open).** Bench
  summer_levels at ff gave +1.45 mV on the schematic and -1.51 mV on the extraction of the symmetric
  cut (runs `build/runs/h0_sch_ff`, `build/runs/h0_ext_ff`); summer_margin gave -1.16 mV at ff on that
  extraction (run `build/hdrp/m0_base`).
  The peak comes at the end of each reset, just before CKI rises, on the +-150 mV slices: the nodes
  are still settling towards VDD when CKIB's pre-shoot (+53 mV) reaches RST through its gate and
  kicks them through CKP and CKN (probe `build/hdrp/p_base`). Runs of the same deck at ff on copies
  of the extraction with couplings taken out (`build/hdrp/v_*`) put the loss on the integrator's own
  couplings to nets that move at that time, not on any one net's wire load:

  | taken out of the extraction | fF | headroom |
  |---|---|---|
  | nothing | | -1.51 mV |
  | every coupling and wire capacitance | 923 | +0.73 mV |
  | every coupling to INTP and INTN | 116 | +0.78 mV |
  | INTP and INTN to VDD and VSS | 58 | -1.58 mV |
  | INTP and INTN to every other net | 58 | +0.73 mV |
  | INTP and INTN to CMS and CMG | 14.1 | -0.68 mV |
  | INTP and INTN to SC and SCV | 11.3 | -0.62 mV |
  | INTP and INTN to RST, RSTB, CKI and CKIB | 9.6 | -1.21 mV |
  | INTP and INTN to RST | 6.5 | -1.27 mV |
  | INTP and INTN to XDP, XDN and each other | 6.4 | -1.32 mV |
  | RST's load but INTP and INTN | 31.7 | -1.58 mV |
  | RSTB's load but INTP and INTN | 19.9 | -1.59 mV |
  | CKIB to RST | 14.2 | -1.62 mV |
  | the four clocks' loads | 211 | -1.31 mV |

  The 0.7 mV between the schematic and the extraction with no coupling at all comes from the drawn
  devices themselves (their fingers and junctions). Recorded attempts (bench summer_levels, and
  summer_margin at ff):
  (1) a supply track between INTP or INTN and SC in channel 3 (VDD), CMS in channel 9 (VDD) and
  RST in channel 10 (VSS, reaching over RST's whole track), and the VDD spines beside SC's spine run
  from channel 1 to channel 7: SC 4.90 to 1.89 fF, RST 3.26 to 2.17 fF, CMS 4.89 to 4.10 fF on each
  node. Headroom -0.79 / +1.43 mV (ff / tt), margin -0.28 mV at ff, gain 4.20 / 3.29 (runs
  `build/runs/a1_*`). (2) The first with metal1 over the last 8 % of the contacts of the CM source and
  the splits instead of 30 %: CMS 3.30, CMG 1.96, SC 1.59 fF. Headroom -0.61 / +1.59 / +7.79 mV
  (ff / tt / ss), margin -0.09 mV at ff, offset 0.25 / 0.05 / 0.03 mV main and 0.28 / 0.06 /
  0.16 mV early, gain 4.23 / 3.31 / 2.35, compression 0.90 / 0.65 / 0.40 dB, early common mode
  212 / 224 / 227 mV below VDD (runs `build/runs/a2_*`). Taken. The layout cannot close the rest:
  on the first attempt's extraction, taking out every coupling of INTP and INTN but to the supplies
  gives only +0.69 mV (`build/hdrp/a1_base_int_noisy`). Cell changes tried on copies of that
  extraction at ff (`build/hdrp/a1_*`): CKP and CKN at 3.6 um square -0.41 mV (margin -0.22 mV, early
  common mode 189 mV), at 3.2 um -0.51 mV (174 mV); the RST gate's PMOS at half width -0.98 mV and at
  1.5 times -0.85 mV; the reset PMOS at 1.5 times -0.77 mV with the early common mode at 141 mV
  (limit 150 mV) and the gain 10 % lower. None is taken.
