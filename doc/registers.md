# Registers

The receiver logic (`mt_rx_logic`) is an APB3 slave on `clk125`, the word clock divided by two,
which the block drives out for the bus master. Every transfer completes without wait states
(`PREADY` high) and never signals an error (`PSLVERR` low). Addresses are byte addresses of
32-bit registers; an address not in the map reads 0 and ignores writes.

The code registers drive the lane's code pins whenever the sequencer is idle. In manual mode
(`AUTO` = 0) software writes them. In automatic mode (`AUTO` = 1) the sequencer owns them: a
write from software is ignored, and while training runs the sequencer keeps the best codes
found so far in them, with `CAL` and `SEL` at 0 and in `MARGIN` the summers' offset codes (below).
The pins show the sequencer's trial codes during training and return to the code registers on
every exit, `FAIL` included.

Each summer's margin DAC also nulls its path's offset where the main sampler's trim cannot
(review S2). When OFFSET's search leaves a main sampler's trim at code 0 or 31, the sequencer
holds that trim three codes from the end, searches the path's DAC code over the second half of
the window (`MW` = 2) on the same ones count, and searches the trim again; an end code that is
still one-sided after that is `FAIL OFFSET_RANGE`. After training `MARGIN` holds the two offset
codes with `MW` = 2, or all zero when neither path needed one. During training a margin over the
second half adds to the offset codes, and every margin search stops below 31 less the larger
offset code, so that no code plus margin leaves the DAC's range; GAIN's level over the whole
window carries half of each offset code; a margin over the first half alone (the early counts)
leaves the offset codes off, as OFFSET had them for the early samplers. Training starts from the
offset codes in `MARGIN`. Every training starts its GAIN and CTLE searches from the codes that
`FRONT_END` resets to (CTLE 3, GAIN 16), whatever `FRONT_END` holds, so that a retraining repeats
the first training's search. To train from preset taps, software writes `TAPS` in manual mode and
then sets `AUTO` and `START` in one write.

A tap whose bit is set in `TAP_HOLD` is held: training never searches it, and it keeps the value
of its code register from `START` to the end, on the pins and in `TAPS`. To train with a tap at a
chosen code (CPRE off, for instance, with C1 retrained to the first post-cursor that CPRE no
longer cancels), software writes that code into `TAPS` in manual mode, sets its bit in
`TAP_HOLD`, and then sets `AUTO` and `START`. The sequencer takes `TAP_HOLD` at `START`; a write
while training runs acts on the next training. When every tap that an instant's count trains is
held (CPRE for the early samplers, C1 to C3 for the main ones), TRIM_CENTER starts that
instant's margin search from the middle of the margin range instead of the eye that TAPS found.

| address | name | access | reset | contents |
|---|---|---|---|---|
| 0x00 | CONTROL | RW | 0x0000_0000 | mode, start, loopback, checker controls |
| 0x04 | STATUS | RO | 0x0000_0000 | sequencer state and result, checker lock |
| 0x08 | FRONT_END | RW (manual) | 0x0000_1003 | CTLE, GAIN, CAL, SEL |
| 0x0C | TAPS | RW (manual) | 0x0000_0000 | PRE, C1, C2 with S2, C3 with S3 |
| 0x10 | TRIMS | RW (manual) | 0x1010_1010 | TME, TMO, TEE, TEO |
| 0x14 | MARGIN | RW (manual) | 0x0000_0000 | MGE, MGO, MW |
| 0x18 | MEASURE | RW | 0x0000_2004 | settling and counting words |
| 0x1C | TARGETS | RW | 0x0102_0411 | level target, error threshold, margin backoff |
| 0x20 | LIMITS | RW | 0x0000_0234 | pass and round limits, one-sided count |
| 0x24 | TIMEOUT_OFFSET | RW | 4096 | OFFSET time-out, clk125 cycles |
| 0x28 | TIMEOUT_CTLE_GAIN | RW | 8192 | CTLE_GAIN time-out, clk125 cycles |
| 0x2C | TIMEOUT_OFFSET_GAIN | RW | 4096 | OFFSET_GAIN time-out, clk125 cycles |
| 0x30 | TIMEOUT_TAPS | RW | 16384 | TAPS time-out, clk125 cycles |
| 0x34 | TIMEOUT_TRIM_CENTER | RW | 16384 | TRIM_CENTER time-out, clk125 cycles |
| 0x38 | TIMEOUT_LOCK | RW | 1024 | cycles the checker has to lock in CTLE_GAIN |
| 0x3C | ERROR_COUNT | RO | 0 | wrong bits while locked, saturating |
| 0x40 | WORD_COUNT | RO | 0 | 8-bit words compared while locked, saturating |
| 0x44 | TRAINING_WORDS | RO | 0 | words from the start of TAPS to the end of the last training |
| 0x48 | TAP_HOLD | RW | 0x0000_0000 | taps held at their code registers' values through training |

## Fields

| register | bits | field | meaning |
|---|---|---|---|
| CONTROL | 0 | AUTO | 1: automatic mode, the sequencer owns the code registers |
| | 1 | START | write 1 with AUTO = 1 to start training (ignored while busy); reads 0 |
| | 2 | LOOPBACK | the checker takes the PRBS7 generator instead of the lane |
| | 3 | RESYNC | write 1 to drop the checker's lock and acquire again; reads 0 |
| | 4 | CLEAR_COUNTS | write 1 to clear ERROR_COUNT and WORD_COUNT; reads 0 |
| STATUS | 3:0 | STATE | 0 IDLE, 1 OFFSET, 2 CTLE_GAIN, 3 OFFSET_GAIN, 4 TAPS, 5 TRIM_CENTER, 6 DONE, 7 FAIL |
| | 4 | BUSY | training runs |
| | 5 | DONE | the last training ended in DONE |
| | 6 | FAIL | the last training ended in FAIL |
| | 9:8 | CAUSE | 0 none, 1 OFFSET_RANGE, 2 TIMEOUT, 3 NO_LOCK |
| | 14:12 | DETAIL | OFFSET_RANGE: the sampler (0 main even, 1 main odd, 2 early even, 3 early odd); TIMEOUT and NO_LOCK: the state |
| | 16 | LOCKED | the checker is locked |
| | 23:20 | TRIM_CLIPPED | a bit a sampler, as DETAIL numbers them: its data-mode centre lay beyond the trim range, so OFFSET_GAIN's code stayed |
| FRONT_END | 2:0 | CTLE | |
| | 12:8 | GAIN | |
| | 16 | CAL | shorts the GCA's inputs |
| | 17 | SEL | the early samplers' decisions reach DOUT |
| TAPS | 5:0 | PRE | CPRE |
| | 13:8 | C1 | |
| | 20:16, 21 | C2, S2 | magnitude, sign |
| | 28:24, 29 | C3, S3 | magnitude, sign |
| TRIMS | 4:0, 12:8, 20:16, 28:24 | TME, TMO, TEE, TEO | offset binary, 16 about zero |
| MARGIN | 5:0 | MGE | even summer's margin DAC: bit 5 the sign (0 pushes towards one), bits 4:0 the magnitude; after training the even path's offset code |
| | 13:8 | MGO | odd summer's margin DAC, likewise |
| | 17:16 | MW | bit 16 MW_0 (first half of the window), bit 17 MW_1 (second half) |
| MEASURE | 7:0 | SETTLE_WORDS | words waited after each code change before counting, on top of the logic's own latency |
| | 15:8 | COUNT_WORDS | words in one count window, COUNT_WORDS / 2 cycles of `clk125` and 4 x COUNT_WORDS bits a path (32: 128 bits, a PRBS7 period and one bit on each path) |
| TARGETS | 4:0 | LEVEL_MARGIN | margin code, both halves, against which GAIN places the long run of ones |
| | 15:8 | LEVEL_ONES | ones in a window that show the long run reaching the level |
| | 23:16 | ERROR_THRESHOLD | errors in a window still taken as an open eye |
| | 27:24 | MARGIN_BACKOFF | margin steps below the eye at which a tap's run is found; a run that reaches one end code is searched again at the eye |
| LIMITS | 3:0 | PASS_LIMIT | most passes over the taps |
| | 7:4 | ROUND_LIMIT | most rounds of one trim's centring |
| | 15:8 | ONE_SIDED | a ones count this close to none or all, at an end of the trim range, is one-sided |
| TAP_HOLD | 0 | HOLD_PRE | 1: CPRE is not searched and keeps the value in `TAPS` |
| | 1 | HOLD_C1 | 1: C1 likewise |
| | 2 | HOLD_C2 | 1: C2 and S2 likewise |
| | 3 | HOLD_C3 | 1: C3 and S3 likewise |

`LEVEL_MARGIN` sets a level at the summer's input, because the margin DAC's step and the summer's
gain follow the same bias: GAIN rises until the peaks of the long runs of ones (taps at zero) reach
it. The reset value 17 is meant for the doubled margin DAC, where 17 whole-window steps stand at
about 82 mV at the summer's input at tt, ss and ff (the DAC's block-run curve scaled by two). The
summer then gives 0.34 to 0.61 dB less than its small-signal gain there, and it reaches 1 dB at 124
to 183 mV held (ff to ss). On the present channel GAIN then trains to 31 at every corner. With today's
DAC the same 17 steps stand near 41 mV, so GAIN trains low (8 at ss). A DAC with another step takes
`LEVEL_MARGIN` as 82 mV over its whole-window step at the summer's input.

## Example

Training with the reset settings, then a check of the trained lane:

| step | access | value |
|---|---|---|
| start | write CONTROL | 0x3 |
| wait | read STATUS until BUSY = 0 | 0x0001_0026 (DONE, checker locked) |
| codes | read FRONT_END, TAPS, TRIMS | the trained codes |
| count | write CONTROL | 0x11 (clear the counts, automatic mode kept) |
| result | read ERROR_COUNT, WORD_COUNT | errors over the words run since |

Training with CPRE off (held at 0), the other taps searched:

| step | access | value |
|---|---|---|
| manual mode | write CONTROL | 0x0 |
| preset | write TAPS | PRE = 0, the other fields as wanted (0 at reset) |
| hold | write TAP_HOLD | 0x1 |
| start | write CONTROL | 0x3 |
| wait | read STATUS until BUSY = 0 | DONE; TAPS reads PRE = 0 and the trained C1, C2, C3 |
