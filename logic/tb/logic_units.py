"""cocotb tests of the gearbox, the PRBS7 generator and checker and the register block, each on its own."""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.eye import prbs7


def stream_words(bits):
    """16-bit words from a bit sequence, bit 0 first."""
    return [sum(int(bit) << k for k, bit in enumerate(bits[i:i + 16])) for i in range(0, len(bits) - 15, 16)]


async def reset_125(dut, start_clock=True):
    dut.rst_n.value = 0
    if start_clock:
        Clock(dut.clk, 8, unit="ns").start()
    await Timer(20, unit="ns")
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)


# ---------------------------------------------------------------------------------------------
# Gearbox

@cocotb.test()
async def gearbox_pairs_words_in_order(dut):
    """Consecutive lane words pair up oldest first, clk125 is WCLK halved, and no word is lost."""
    Clock(dut.wclk, 4, unit="ns").start(start_high=False)
    dut.rst_n.value = 0
    dut.dout.value = 0
    await Timer(17, unit="ns")
    dut.rst_n.value = 1
    sent = []

    async def lane():
        count = 0
        while True:
            await FallingEdge(dut.wclk)
            word = (count * 37 + 11) & 0xFF
            dut.dout.value = word
            sent.append(word)
            count += 1

    cocotb.start_soon(lane())
    while not int(dut.rst125_n.value):
        await RisingEdge(dut.wclk)
    rises = []
    pairs = []
    for _ in range(60):
        await RisingEdge(dut.clk125)
        rises.append(cocotb.utils.get_sim_time(unit="ns"))
        pairs.append(int(dut.data.value))
    periods = {round(b - a, 3) for a, b in zip(rises, rises[1:])}
    assert periods == {8.0}, f"clk125 periods {periods}"

    pairs = [p for p in pairs if p][2:]
    low = [p & 0xFF for p in pairs]
    high = [p >> 8 for p in pairs]
    start = sent.index(low[0])
    for k, (first, second) in enumerate(zip(low, high)):
        assert first == sent[start + 2 * k], f"pair {k}: first word {first:#x}, sent {sent[start + 2 * k]:#x}"
        assert second == sent[start + 2 * k + 1], f"pair {k}: second word {second:#x}"


# ---------------------------------------------------------------------------------------------
# Generator

@cocotb.test()
async def prbs7_gen_matches_model(dut):
    """The generator's bits equal the model's PRBS7 (seed 0x7F), bit 0 first, and hold when disabled."""
    dut.enable.value = 0
    await reset_125(dut)
    dut.enable.value = 1
    words = []
    for _ in range(40):
        await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        words.append(int(dut.data.value))
    expected = stream_words(prbs7(16 * 42))
    assert words[0] in expected[:2], f"first word {words[0]:#06x} is not where x^7 + x^6 + 1 from 0x7F starts"
    first = expected.index(words[0])
    assert words == expected[first:first + 40], "generator differs from x^7 + x^6 + 1"
    dut.enable.value = 0
    held = int(dut.data.value)
    for _ in range(3):
        await RisingEdge(dut.clk)
    assert int(dut.data.value) == held


# ---------------------------------------------------------------------------------------------
# Checker

class CheckerBench:
    """Feeds one continuous word stream, one word a cycle, so that a locked checker stays aligned."""

    def __init__(self, dut, words):
        self.dut = dut
        self.words = list(words)
        self.position = 0
        dut.data.value = 0
        dut.resync.value = 0
        dut.window_clear.value = 0
        dut.window_enable.value = 0
        dut.total_clear.value = 0

    async def step(self, cycles, count=False, clear=False, change=None, resync=False, total_clear=False):
        """Feed the next words; change(k, word) may alter the k-th of them. The clears and resync go
        with the first word."""
        for k in range(cycles):
            await FallingEdge(self.dut.clk)
            word = self.words[self.position]
            self.position += 1
            if change:
                word = change(k, word)
            self.dut.data.value = word
            self.dut.window_enable.value = int(count)
            self.dut.window_clear.value = int(clear and k == 0)
            self.dut.resync.value = int(resync and k == 0)
            self.dut.total_clear.value = int(total_clear and k == 0)

    async def idle(self):
        """One more word with the counters stopped."""
        await self.step(1)

    def window(self):
        d = self.dut
        return (int(d.window_errors_even.value), int(d.window_errors_odd.value),
                int(d.window_ones_even.value), int(d.window_ones_odd.value))


@cocotb.test()
async def checker_locks_and_counts_each_error_once(dut):
    """Lock on PRBS7 at any phase; single wrong bits count once, on their own path; ones per path."""
    bench = CheckerBench(dut, stream_words(prbs7(16 * 400 + 37)[37:]))
    await reset_125(dut)
    await bench.step(12)
    assert int(dut.locked.value), "no lock on a clean PRBS7 after 12 cycles"

    # the clear lands with the first word; the counters see each word one cycle late
    await bench.step(1, clear=True)
    await bench.step(16, count=True)
    await bench.idle()
    errors_even, errors_odd, ones_even, ones_odd = bench.window()
    counted = [bench.words[bench.position - 18 + k] for k in range(16)]
    assert (errors_even, errors_odd) == (0, 0), f"clean stream counted {errors_even}, {errors_odd} errors"
    assert ones_even == sum(bin(w & 0x5555).count("1") for w in counted), "even ones"
    assert ones_odd == sum(bin(w & 0xAAAA).count("1") for w in counted), "odd ones"

    # three wrong bits on the even path and one on the odd, far apart
    flips = {2: 1 << 4, 6: 1 << 10, 9: 1 << 0, 12: 1 << 7}
    await bench.step(1, clear=True)
    await bench.step(16, count=True, change=lambda k, word: word ^ flips.get(k, 0))
    await bench.step(1, count=True)
    await bench.idle()
    errors_even, errors_odd, _, _ = bench.window()
    assert (errors_even, errors_odd) == (3, 1), f"counted {errors_even} even, {errors_odd} odd"


@cocotb.test()
async def checker_locks_on_one_path(dut):
    """With one path's bits random (a closed eye), the checker locks on the other path and counts the
    random path's wrong bits, about half of them, and none on the clean path."""
    for noisy in (0, 1):
        generator = random.Random(11 + noisy)
        mask = 0x5555 if noisy == 0 else 0xAAAA

        def garble(k, word):
            return (word & ~mask) | (generator.getrandbits(16) & mask)

        bench = CheckerBench(dut, stream_words(prbs7(16 * 300 + 23)[23:]))
        await reset_125(dut, start_clock=noisy == 0)
        await bench.step(40, change=garble)
        assert int(dut.locked.value), f"no lock with the {'even odd'.split()[noisy]} path random"
        await bench.step(1, clear=True, change=garble)
        await bench.step(64, count=True, change=garble)
        await bench.idle()
        errors = bench.window()[:2]
        assert errors[1 - noisy] == 0, f"clean path counted {errors[1 - noisy]} errors"
        assert 200 <= errors[noisy] <= 312, f"random path counted {errors[noisy]} of 512 bits"


@cocotb.test()
async def checker_refuses_no_prbs(dut):
    """No lock on zeros, on inverted PRBS7 or on random words."""
    generator = random.Random(7)
    words = [0] * 40 + [w ^ 0xFFFF for w in stream_words(prbs7(16 * 60))]
    words += [generator.getrandbits(16) for _ in range(200)]
    bench = CheckerBench(dut, words)
    await reset_125(dut)
    await bench.step(40)
    assert not int(dut.locked.value), "locked on all zeros"
    await bench.step(60)
    assert not int(dut.locked.value), "locked on inverted PRBS7"
    await bench.step(200)
    assert not int(dut.locked.value), "locked on random words"


@cocotb.test()
async def checker_holds_lock_resyncs_and_saturates(dut):
    """Inside a closed eye the lock holds and every wrong bit counts, up to the counter's top;
    resync drops the lock; the totals run only while locked and clear."""
    bench = CheckerBench(dut, stream_words(prbs7(16 * 9000)))
    await reset_125(dut)
    await bench.step(10)
    assert int(dut.locked.value)
    await bench.step(1, clear=True)
    await bench.step(8300, count=True, change=lambda k, word: word ^ 0xFFFF)
    await bench.idle()
    assert int(dut.locked.value), "lock lost inside a closed eye"
    errors_even, errors_odd, _, _ = bench.window()
    assert (errors_even, errors_odd) == (0xFFFF, 0xFFFF), f"no saturation: {errors_even}, {errors_odd}"
    total = int(dut.total_errors.value)
    assert total >= 16 * 8000, f"total errors {total}"

    await bench.step(2, resync=True)
    assert not int(dut.locked.value), "resync kept the lock"
    await bench.step(30)
    assert int(dut.locked.value), "no lock after resync"
    await bench.step(2, total_clear=True)
    assert int(dut.total_errors.value) == 0 and int(dut.total_words.value) <= 2, "totals did not clear"
    await bench.step(20)
    assert int(dut.total_errors.value) == 0, "clean stream after resync counted errors"
    assert int(dut.total_words.value) >= 2 * 18, "words not counted while locked"


# ---------------------------------------------------------------------------------------------
# Register block

ADDRESSES = {"CONTROL": 0x00, "STATUS": 0x04, "FRONT_END": 0x08, "TAPS": 0x0C, "TRIMS": 0x10,
             "MARGIN": 0x14, "MEASURE": 0x18, "TARGETS": 0x1C, "LIMITS": 0x20, "TIMEOUT_OFFSET": 0x24,
             "TIMEOUT_CTLE_GAIN": 0x28, "TIMEOUT_OFFSET_GAIN": 0x2C, "TIMEOUT_TAPS": 0x30,
             "TIMEOUT_TRIM_CENTER": 0x34, "TIMEOUT_LOCK": 0x38, "ERROR_COUNT": 0x3C, "WORD_COUNT": 0x40,
             "TRAINING_WORDS": 0x44, "TAP_HOLD": 0x48}
RESET_VALUES = {"CONTROL": 0, "FRONT_END": 0x1003, "TAPS": 0, "TRIMS": 0x10101010, "MARGIN": 0,
                "MEASURE": 0x2004, "TARGETS": 0x01020411, "LIMITS": 0x0234, "TIMEOUT_OFFSET": 4096,
                "TIMEOUT_CTLE_GAIN": 8192, "TIMEOUT_OFFSET_GAIN": 4096, "TIMEOUT_TAPS": 16384,
                "TIMEOUT_TRIM_CENTER": 16384, "TIMEOUT_LOCK": 1024, "TAP_HOLD": 0}


class RegisterBench:
    def __init__(self, dut):
        self.dut = dut
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "best_write", "best_ctle", "best_gain",
                     "best_pre", "best_c1", "best_c2", "best_c3", "best_trims", "state", "busy", "done",
                     "fail", "cause", "detail", "trim_clipped", "training_words", "locked", "total_errors",
                     "total_words"):
            getattr(dut, name).value = 0

    async def write(self, name, value):
        d = self.dut
        await FallingEdge(d.clk)
        d.psel.value, d.pwrite.value, d.paddr.value, d.pwdata.value = 1, 1, ADDRESSES[name], value
        await FallingEdge(d.clk)
        d.penable.value = 1
        await FallingEdge(d.clk)
        d.psel.value, d.penable.value, d.pwrite.value = 0, 0, 0

    async def read(self, name):
        d = self.dut
        await FallingEdge(d.clk)
        d.psel.value, d.pwrite.value, d.paddr.value = 1, 0, ADDRESSES[name]
        await FallingEdge(d.clk)
        d.penable.value = 1
        await FallingEdge(d.clk)
        value = int(d.prdata.value)
        d.psel.value, d.penable.value = 0, 0
        return value


@cocotb.test()
async def regs_reset_values_and_readback(dut):
    """Every register reads its reset value; settings read back what was written."""
    bench = RegisterBench(dut)
    await reset_125(dut)
    for name, value in RESET_VALUES.items():
        got = await bench.read(name)
        assert got == value, f"{name} resets to {got:#x}, expected {value:#x}"
    writes = {"MEASURE": 0x1006, "TARGETS": 0x03050312, "LIMITS": 0x0923, "TIMEOUT_OFFSET": 123,
              "TIMEOUT_CTLE_GAIN": 456, "TIMEOUT_OFFSET_GAIN": 789, "TIMEOUT_TAPS": 0x12345,
              "TIMEOUT_TRIM_CENTER": 0x23456, "TIMEOUT_LOCK": 77, "TAP_HOLD": 0xA}
    for name, value in writes.items():
        await bench.write(name, value)
    for name, value in writes.items():
        got = await bench.read(name)
        assert got == value, f"{name} reads {got:#x} after writing {value:#x}"
    assert int(dut.settle_words.value) == 6 and int(dut.count_words.value) == 0x10
    assert int(dut.margin_backoff.value) == 3 and int(dut.round_limit.value) == 2
    assert int(dut.tap_hold.value) == 0xA
    await bench.write("TAP_HOLD", 0xFFFFFFF5)
    assert await bench.read("TAP_HOLD") == 0x5, "TAP_HOLD keeps bits above its four"


@cocotb.test()
async def regs_code_ownership(dut):
    """Manual mode: software's codes reach the outputs. Automatic mode: software's writes are ignored,
    the sequencer's best codes load with the inputs open, the main samplers selected and the summers'
    offset codes in MARGIN; start pulses once, only in automatic mode and only while the sequencer is idle."""
    bench = RegisterBench(dut)
    await reset_125(dut)
    await bench.write("FRONT_END", (1 << 17) | (1 << 16) | (9 << 8) | 6)
    await bench.write("TAPS", (0x25 << 24) | (0x3 << 16) | (40 << 8) | 33)
    await bench.write("TRIMS", (31 << 24) | (2 << 16) | (17 << 8) | 5)
    await bench.write("MARGIN", (3 << 16) | (0x21 << 8) | 0x05)
    d = dut
    assert (int(d.ctle.value), int(d.gain.value), int(d.cal.value), int(d.sel.value)) == (6, 9, 1, 1)
    assert (int(d.pre.value), int(d.c1.value), int(d.c2.value), int(d.c3.value)) == (33, 40, 3, 0x25)
    assert int(d.trims.value) == 5 | 17 << 5 | 2 << 10 | 31 << 15
    assert (int(d.mge.value), int(d.mgo.value), int(d.mw.value)) == (5, 0x21, 3)

    starts = []

    async def watch():
        while True:
            await RisingEdge(d.start)
            starts.append(cocotb.utils.get_sim_time(unit="ns"))

    cocotb.start_soon(watch())
    await bench.write("CONTROL", 0x2)
    assert not starts, "start in manual mode"
    await bench.write("CONTROL", 0x3)
    await RisingEdge(d.clk)
    assert len(starts) == 1 and int(d.automatic_mode.value) == 1
    await bench.write("TAPS", 0)
    assert int(d.pre.value) == 33, "a software write reached a code in automatic mode"

    d.busy.value = 1
    await bench.write("CONTROL", 0x3)
    assert len(starts) == 1, "start taken while busy"
    d.best_ctle.value, d.best_gain.value, d.best_pre.value, d.best_c1.value = 2, 20, 11, 12
    d.best_c2.value, d.best_c3.value, d.best_trims.value = 0x21, 4, 0xABCDE
    d.best_mge.value, d.best_mgo.value, d.best_mw.value = 0x27, 9, 2
    d.best_write.value = 1
    await RisingEdge(d.clk)
    await FallingEdge(d.clk)
    d.best_write.value = 0
    assert (int(d.ctle.value), int(d.gain.value), int(d.pre.value), int(d.c1.value)) == (2, 20, 11, 12)
    assert (int(d.c2.value), int(d.c3.value), int(d.trims.value)) == (0x21, 4, 0xABCDE)
    assert (int(d.cal.value), int(d.sel.value)) == (0, 0)
    assert (int(d.mge.value), int(d.mgo.value), int(d.mw.value)) == (0x27, 9, 2)
    await bench.write("MARGIN", 0)
    assert int(d.mge.value) == 0x27, "a software write reached an offset code in automatic mode"


@cocotb.test()
async def regs_status_fields(dut):
    """STATUS carries state, busy, done, fail, cause, detail, lock and the clipped-trim flags where the
    register map puts them; the counters read through."""
    bench = RegisterBench(dut)
    await reset_125(dut)
    d = dut
    d.state.value, d.busy.value, d.done.value, d.fail.value = 7, 0, 0, 1
    d.cause.value, d.detail.value, d.locked.value, d.trim_clipped.value = 2, 5, 1, 0b1010
    d.total_errors.value, d.total_words.value, d.training_words.value = 1234, 56789, 4321
    status = await bench.read("STATUS")
    assert status == 7 | 1 << 6 | 2 << 8 | 5 << 12 | 1 << 16 | 0b1010 << 20, f"STATUS {status:#x}"
    d.state.value, d.busy.value, d.done.value, d.fail.value, d.cause.value = 6, 0, 1, 0, 0
    d.detail.value, d.locked.value, d.trim_clipped.value = 0, 0, 0
    assert await bench.read("STATUS") == 6 | 1 << 5
    d.busy.value, d.done.value, d.state.value = 1, 0, 4
    assert await bench.read("STATUS") == 4 | 1 << 4
    assert await bench.read("ERROR_COUNT") == 1234
    assert await bench.read("WORD_COUNT") == 56789
    assert await bench.read("TRAINING_WORDS") == 4321
