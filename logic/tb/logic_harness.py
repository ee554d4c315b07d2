"""The receiver logic closed around the word model: APB master, the lane loop and one training run."""
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer, ValueChange

from model.lane_model import LaneModel, load_params

ROOT = Path(__file__).resolve().parents[2]

REGISTERS = {"CONTROL": 0x00, "STATUS": 0x04, "FRONT_END": 0x08, "TAPS": 0x0C, "TRIMS": 0x10,
             "MARGIN": 0x14, "MEASURE": 0x18, "TARGETS": 0x1C, "LIMITS": 0x20,
             "TIMEOUT_OFFSET": 0x24, "TIMEOUT_CTLE_GAIN": 0x28, "TIMEOUT_OFFSET_GAIN": 0x2C,
             "TIMEOUT_TAPS": 0x30, "TIMEOUT_TRIM_CENTER": 0x34, "TIMEOUT_LOCK": 0x38,
             "ERROR_COUNT": 0x3C, "WORD_COUNT": 0x40, "TRAINING_WORDS": 0x44, "TAP_HOLD": 0x48}
TAP_FIELDS = {"PRE": (0, 6), "C1": (8, 6), "C2": (16, 5), "C3": (24, 5)}   # TAPS: shift, magnitude bits
STATES = ("IDLE", "OFFSET", "CTLE_GAIN", "OFFSET_GAIN", "TAPS", "TRIM_CENTER", "DONE", "FAIL")
CAUSES = ("NONE", "OFFSET_RANGE", "TIMEOUT", "NO_LOCK")
SAMPLERS = ("main_e", "main_o", "early_e", "early_o")   # the sequencer's sampler index

# Settings written before every run, in this order, so that runs differing in one register keep
# the same timing up to the point where it acts
SETTING_ORDER = ("MEASURE", "TARGETS", "LIMITS", "TIMEOUT_OFFSET", "TIMEOUT_CTLE_GAIN",
                 "TIMEOUT_OFFSET_GAIN", "TIMEOUT_TAPS", "TIMEOUT_TRIM_CENTER", "TIMEOUT_LOCK")
WCLK_HALF_NS = 2
CONTROL_AUTO, CONTROL_START = 0x1, 0x2


def signed(sign_magnitude, width):
    magnitude = sign_magnitude & ((1 << width) - 1)
    return -magnitude if sign_magnitude >> width & 1 else magnitude


class Apb:
    """APB3 master on clk125; every transfer is set up and ended on the clock's falling edge."""

    def __init__(self, dut):
        self.dut = dut
        self.clock = dut.clk125
        dut.PSEL.value = 0
        dut.PENABLE.value = 0
        dut.PWRITE.value = 0
        dut.PADDR.value = 0
        dut.PWDATA.value = 0

    async def write(self, name, data):
        dut = self.dut
        await FallingEdge(self.clock)
        dut.PSEL.value, dut.PWRITE.value = 1, 1
        dut.PADDR.value, dut.PWDATA.value = REGISTERS[name], int(data) & 0xFFFFFFFF
        await FallingEdge(self.clock)
        dut.PENABLE.value = 1
        await FallingEdge(self.clock)
        dut.PSEL.value, dut.PENABLE.value, dut.PWRITE.value = 0, 0, 0

    async def read(self, name):
        dut = self.dut
        await FallingEdge(self.clock)
        dut.PSEL.value, dut.PWRITE.value, dut.PADDR.value = 1, 0, REGISTERS[name]
        await FallingEdge(self.clock)
        dut.PENABLE.value = 1
        await FallingEdge(self.clock)
        value = int(dut.PRDATA.value)
        dut.PSEL.value, dut.PENABLE.value = 0, 0
        return value


class LaneLoop:
    """WCLK and the lane: on every WCLK fall the lane's codes are read from the pins and the word
    model gives the next DOUT word, which the logic captures on the following rise."""

    PINS = ("CTLE", "GAIN", "PRE", "C1", "C2", "C3", "S2", "S3", "TME", "TEE", "TMO", "TEO",
            "MGE", "MGO", "MW", "CAL", "SEL")

    def __init__(self, dut, lane, invert_data=False, data_offsets_mv=None):
        self.dut = dut
        self.lane = lane
        self.invert_data = invert_data
        # an offset ahead of the point that CAL shorts, so seen in data mode only: it moves the named
        # samplers' thresholds while CAL is low
        self.data_offsets = {name: 1e-3 * value for name, value in (data_offsets_mv or {}).items()}
        self.own_offsets = {name: lane.samplers[name]["offset"] for name in self.data_offsets}
        self.handles = {name: getattr(dut, name) for name in self.PINS}
        self.words = 0
        self.codes = None
        self.taps_under_cal = 0      # largest tap code seen on the pins while CAL is high

    def read_codes(self):
        raw = {name: int(handle.value) for name, handle in self.handles.items()}
        codes = dict(raw)
        codes["MGE"], codes["MGO"] = signed(raw["MGE"], 5), signed(raw["MGO"], 5)
        return codes

    def pins(self):
        codes = self.read_codes()
        codes["C2"] = -codes["C2"] if codes.pop("S2") else codes["C2"]
        codes["C3"] = -codes["C3"] if codes.pop("S3") else codes["C3"]
        return codes

    async def run(self):
        wclk, dout = self.dut.WCLK, self.dut.DOUT
        half = Timer(WCLK_HALF_NS, unit="ns")
        wclk.value = 0
        dout.value = 0
        await half
        while True:
            wclk.value = 1
            await half
            wclk.value = 0
            # codes move on clk125 rises only, that is on every other WCLK rise
            if self.words % 2 == 0 or self.codes is None:
                self.codes = self.read_codes()
                if self.codes["CAL"]:
                    self.taps_under_cal = max(self.taps_under_cal, self.codes["PRE"], self.codes["C1"],
                                              self.codes["C2"], self.codes["C3"])
            for name, extra in self.data_offsets.items():
                self.lane.samplers[name]["offset"] = self.own_offsets[name] + (0.0 if self.codes["CAL"] else extra)
            word = int(self.lane.words(self.codes, 1)[0])
            if self.invert_data and not self.codes["CAL"]:
                word ^= 0xFF
            dout.value = word
            self.words += 1
            await half


class Recorder:
    """The code registers' history (time in ns, name, value) and one trace entry a count window."""

    REGISTERS = ("ctle", "gain", "pre", "c1", "c2", "c3", "trims", "mge", "mgo", "mw")

    def __init__(self, dut, loop):
        self.dut = dut
        self.loop = loop
        self.history = []
        self.trace = []

    def now(self):
        return cocotb.utils.get_sim_time(unit="ns")

    async def watch(self, name):
        handle = getattr(self.dut.u_regs, name)
        self.history.append((self.now(), name, int(handle.value)))
        while True:
            await ValueChange(handle)
            self.history.append((self.now(), name, int(handle.value)))

    async def windows(self):
        sequencer = self.dut.u_sequencer
        while True:
            await RisingEdge(sequencer.measure_done)
            errors = int(sequencer.errors_even_a.value) + int(sequencer.errors_odd_a.value)
            ones = int(sequencer.ones_even_a.value) + int(sequencer.ones_odd_a.value)
            self.trace.append({"word": self.loop.words, "time_ns": self.now(),
                               "state": STATES[int(sequencer.phase.value)],
                               "codes": self.loop.pins(), "errors": errors, "ones": ones})

    def start(self):
        for name in self.REGISTERS:
            cocotb.start_soon(self.watch(name))
        cocotb.start_soon(self.windows())

    def registers_at(self, time_ns):
        values = {}
        for time, name, value in self.history:
            if time <= time_ns:
                values[name] = value
        return values


def register_codes(values):
    """Code registers (raw) as lane codes, signed C2, C3, MGE and MGO."""
    trims = values["trims"]
    return {"CTLE": values["ctle"], "GAIN": values["gain"], "PRE": values["pre"], "C1": values["c1"],
            "C2": signed(values["c2"], 5), "C3": signed(values["c3"], 5),
            "TME": trims & 31, "TMO": trims >> 5 & 31, "TEE": trims >> 10 & 31, "TEO": trims >> 15 & 31,
            "MGE": signed(values["mge"], 5), "MGO": signed(values["mgo"], 5), "MW": values["mw"]}


def model_codes(codes):
    """Signed C2 and C3 back to magnitude and sign for the word model; the offset codes as they stand."""
    result = {key: value for key, value in codes.items() if key in LaneLoop.PINS}
    for tap, sign in (("C2", "S2"), ("C3", "S3")):
        result[sign], result[tap] = int(codes[tap] < 0), abs(codes[tap])
    result.update({"CAL": 0, "SEL": 0})
    return result


def taps_word(word, codes):
    """TAPS with the named taps (signed C2, C3) replaced."""
    for name, value in codes.items():
        shift, bits = TAP_FIELDS[name]
        field = abs(value) | (1 << bits if value < 0 else 0) if bits == 5 else value
        word = word & ~(0x3F << shift) | field << shift
    return word


def settings(case):
    """Register values written before training: the reset values unless the case names others."""
    return dict(case.get("registers", {}))


async def run_case(dut, case):
    """Reset, settings, optional presets, one or more trainings; returns everything the checks need."""
    params = load_params(ROOT / case["params"])
    lane = LaneModel(params, seed=case["seed"], offsets_mv=case.get("offsets_mv"),
                     overrides=case.get("overrides"))
    loop = LaneLoop(dut, lane, invert_data=case.get("invert_data", False),
                    data_offsets_mv=case.get("data_offsets_mv"))
    dut.rst_n.value = 0
    apb = Apb(dut)
    cocotb.start_soon(loop.run())
    await Timer(10 * WCLK_HALF_NS, unit="ns")
    dut.rst_n.value = 1
    for _ in range(8):
        await RisingEdge(dut.clk125)

    recorder = Recorder(dut, loop)
    recorder.start()

    written = settings(case)
    for name in SETTING_ORDER:
        value = await apb.read(name)
        await apb.write(name, written.get(name, value))

    preset = case.get("preset")
    if preset:
        await apb.write("CONTROL", 0)
        await apb.write("FRONT_END", preset.get("FRONT_END", await apb.read("FRONT_END")))
        await apb.write("TAPS", preset["TAPS"])

    # held taps: preset in manual mode, then held through TAPS
    hold = case.get("hold")
    if hold:
        await apb.write("CONTROL", 0)
        await apb.write("TAPS", taps_word(await apb.read("TAPS"), hold))
        await apb.write("TAP_HOLD", sum(1 << list(TAP_FIELDS).index(name) for name in hold))

    result = {"name": case["name"], "params": case["params"], "seed": case["seed"], "trainings": []}
    limit_words = int(case.get("limit_words", 400000))
    for _ in range(int(case.get("trainings", 1))):
        start_words = loop.words
        await apb.write("CONTROL", CONTROL_AUTO | CONTROL_START)
        while not int(dut.busy.value):
            await RisingEdge(dut.clk125)
        start_ns = recorder.now()
        while int(dut.busy.value):
            await RisingEdge(dut.clk125)
            if loop.words - start_words > limit_words:
                raise RuntimeError(f"training ran past {limit_words} words")
        end_ns = recorder.now()
        for _ in range(4):
            await RisingEdge(dut.clk125)

        status = await apb.read("STATUS")
        training = {
            "start_ns": start_ns, "end_ns": end_ns, "words": loop.words - start_words,
            "state": STATES[status & 15], "busy": status >> 4 & 1, "done": status >> 5 & 1,
            "fail": status >> 6 & 1, "cause": CAUSES[status >> 8 & 3], "detail": status >> 12 & 7,
            "trim_clipped": status >> 20 & 15,
            "training_words": await apb.read("TRAINING_WORDS"),
            "pins": loop.pins(),
        }
        registers = {name.lower(): value for name, value in zip(
            ("front_end", "taps", "trims", "margin"),
            [await apb.read(name) for name in ("FRONT_END", "TAPS", "TRIMS", "MARGIN")])}
        training["registers"] = registers
        training["registers_at_end"] = register_codes(recorder.registers_at(end_ns))
        training["model_margins_mv"] = {name: 1e3 * value for name, value in
                                        lane.worst_case(model_codes(training["pins"])).items()}

        # the trained lane runs on with no margin, counted by the checker
        if training["done"] and case.get("run_words"):
            await apb.write("CONTROL", CONTROL_AUTO | 0x10)
            for _ in range(int(case["run_words"]) // 2):
                await RisingEdge(dut.clk125)
            training["run_errors"] = await apb.read("ERROR_COUNT")
            training["run_words"] = await apb.read("WORD_COUNT")
        result["trainings"].append(training)

    result["taps_under_cal"] = loop.taps_under_cal
    result["history"] = recorder.history
    result["trace"] = recorder.trace
    return result


def case_from_environment():
    return json.loads(Path(os.environ["MT_CASE"]).read_text())


def write_result(result):
    Path(os.environ["MT_RESULT"]).write_text(json.dumps(result))
