"""Word-level model of the lane: PRBS7 from the transmitter to the deserialised words, bit by bit.

Overrides, for test cases, are laid over the parameters key by key (see model.params for the keys),
for example {"noise_mv": 0.0, "jitter_ps": 0.0, "samplers": {"early_o": {"hysteresis_mv": -3.0}}}.
"""
import bisect
import hashlib

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from model import eye, params as lane_params

CODE_RANGES = {"CTLE": (0, 7), "GAIN": (0, 31), "PRE": (0, 63), "C1": (0, 63), "C2": (0, 31), "C3": (0, 31),
               "S2": (0, 1), "S3": (0, 1), "TME": (0, 31), "TEE": (0, 31), "TMO": (0, 31), "TEO": (0, 31),
               "MGE": (-31, 31), "MGO": (-31, 31), "MW": (0, 3), "CAL": (0, 1), "SEL": (0, 1)}
DEFAULTS = {"TME": 16, "TEE": 16, "TMO": 16, "TEO": 16}
TRIMS = {"main_e": "TME", "early_e": "TEE", "main_o": "TMO", "early_o": "TEO"}
PATTERN = eye.prbs7(127)
AHEAD = 256


def load_params(path):
    return lane_params.read(path)


def seed_of(name):
    return int.from_bytes(hashlib.sha256(str(name).encode()).digest()[:8], "little")


def check_codes(codes):
    unknown = set(codes) - set(CODE_RANGES)
    if unknown:
        raise ValueError(f"unknown codes: {', '.join(sorted(unknown))}")
    full = {name: int(codes.get(name, DEFAULTS.get(name, 0))) for name in CODE_RANGES}
    for name, value in full.items():
        low, high = CODE_RANGES[name]
        if not low <= value <= high or value != codes.get(name, value):
            raise ValueError(f"code {name}={codes.get(name)} is not an integer in {low}..{high}")
    return full


class SummerResponse:
    """The summer's large-signal output as a function of the linear model's integrator value v at one instant:
        v_int = y(v / g)
    with y the output against a held input (odd, straight on past the table's last step) and g its slope at zero,
    so that the linear model's small-signal calibration holds and large values follow the block run."""

    def __init__(self, input_mv, output_mv):
        held = np.asarray(input_mv, dtype=float) * 1e-3
        output = np.asarray(output_mv, dtype=float) * 1e-3
        self.gain = output[1] / held[1]
        self.linear, self.output = (held * self.gain).tolist(), output.tolist()
        self.slope_beyond = (output[-1] - output[-2]) / (self.linear[-1] - self.linear[-2])

    def __call__(self, value):
        size = abs(value)
        if size >= self.linear[-1]:
            shaped = self.output[-1] + (size - self.linear[-1]) * self.slope_beyond
        else:
            k = bisect.bisect_right(self.linear, size) - 1
            x0, x1, y0, y1 = self.linear[k], self.linear[k + 1], self.output[k], self.output[k + 1]
            shaped = y0 + (size - x0) * (y1 - y0) / (x1 - x0)
        return shaped if value >= 0 else -shaped

    def compression_db(self, value):
        """The summer's output short of the linear value, dB."""
        return float(20 * np.log10(abs(value) / abs(self(value)))) if value else 0.0


def linear(value):
    return value


class LaneModel:
    """The lane at one corner; words() runs on from where the last call stopped."""

    def __init__(self, params, seed="lane", offsets_mv=None, overrides=None):
        merged = lane_params.merge(params, overrides or {})
        if offsets_mv:
            unknown = set(offsets_mv) - set(lane_params.SAMPLERS)
            if unknown:
                raise ValueError(f"offsets_mv names no sampler: {', '.join(sorted(unknown))}")
            merged = lane_params.merge(merged, {"samplers": {name: {"offset_mv": float(value)}
                                                             for name, value in offsets_mv.items()}})
        self.params = lane_params.validate(merged)
        p = self.params
        self.rng = np.random.default_rng(seed_of(seed))
        self.n_pre = int(p["pre_cursors"])
        self.ui = p["ui_ps"] * 1e-12
        self.starts = np.asarray(p["window_starts_ps"], dtype=float) * 1e-12
        self.phase = p["clock_phase_ps"] * 1e-12
        self.main = np.asarray(p["cursors_mv"]["main"], dtype=float) * 1e-3
        self.early = np.asarray(p["cursors_mv"]["early"], dtype=float) * 1e-3
        self.n_post = self.main.shape[3] - self.n_pre - 1
        self.weights = {tap: tuple(np.asarray(p["taps"][tap]["lsb_mv"]) * 1e-3) for tap in eye.TAPS}
        self.pedestals = {tap: tuple(np.asarray(p["taps"][tap]["pedestal_mv"]) * 1e-3) for tap in eye.TAPS}
        self.curves = {tap: {key: np.concatenate([[0.0], np.asarray(value, dtype=float) * (1 if key == "codes" else 1e-3)])
                             for key, value in p["taps"][tap]["curve"].items()}
                       for tap in eye.TAPS if "curve" in p["taps"][tap]}
        self.margin = {half: np.asarray(p["margin_lsb_mv"][half]) * 1e-3 for half in ("first_half", "second_half")}
        large = p.get("large_signal")
        if large:
            summer, dac = large["summer"], large["margin_dac"]
            self.summer = (SummerResponse(summer["input_mv"], summer["main_mv"]),
                           SummerResponse(summer["input_mv"], summer["early_mv"]))
            self.margin_codes = np.asarray(dac["codes"], dtype=float)
            self.margin_curve = {half: np.array([dac[half]["main_mv"], dac[half]["early_mv"]]) * 1e-3
                                 for half in ("first_half", "second_half")}
        else:
            self.summer, self.margin_curve = (linear, linear), None
        self.integrator_offset = np.array([p["integrator_offset_mv"]["even"], p["integrator_offset_mv"]["odd"]]) * 1e-3
        self.samplers = {name: {"offset": s["offset_mv"] * 1e-3, "hysteresis": s["hysteresis_mv"] * 1e-3,
                                "noise": s["noise_mv"] * 1e-3, "trim": np.asarray(s["trim_shift_mv"]) * 1e-3}
                         for name, s in p["samplers"].items()}
        self.noise = p["noise_mv"] * 1e-3
        self.jitter = p["jitter_ps"] * 1e-12

        # transmitter: the symbols not yet out of reach of the cursors, the last pre_cursors of them undecided
        self.position = self.n_post + self.n_pre
        self.tail = 2.0 * PATTERN[:self.position] - 1
        past = self.tail[:self.n_post]
        self.history = ((past[-1], past[-2], past[-3]),) * 2
        self.words_sent = 0
        self.ahead = None
        self.stride = 1
        self.cache = {}

    def tables(self, ctle, gain):
        """Cursor tables at one code pair, one window start beyond each end of the UI (wrapped by a cursor)."""
        if (ctle, gain) in self.cache:
            return self.cache[(ctle, gain)]

        def extend(table):
            before, after = np.zeros_like(table[:1]), np.zeros_like(table[:1])
            before[0, 1:] = table[-1, :-1]
            after[0, :-1] = table[0, 1:]
            return np.concatenate([before, table, after])
        self.cache[(ctle, gain)] = extend(self.main[ctle, gain]), extend(self.early[ctle, gain])
        return self.cache[(ctle, gain)]

    def cursors_at(self, table, phases):
        """Each bit's cursors, interpolated between the table's window starts."""
        step = self.starts[1] - self.starts[0]
        position = (phases - self.starts[0]) / step + 1
        index = np.clip(np.floor(position).astype(int), 0, table.shape[0] - 2)
        fraction = (position - index)[:, None]
        return table[index] + fraction * (table[index + 1] - table[index])

    def cursors(self, codes, phase=None):
        """Main and early cursors (V) at the codes' CTLE and GAIN, at a window start (s) or the lane's own."""
        codes = check_codes(codes)
        tables = self.tables(codes["CTLE"], codes["GAIN"])
        at = np.array([self.phase if phase is None else phase])
        return tuple(self.cursors_at(table, at)[0] for table in tables)

    def worst_case(self, codes, phase=None):
        """Peak-distortion margin of each sampler (V): the worst one and the worst zero at the integrator, each
        through the summer's large-signal response S, against the sampler's threshold, less its memory:
            margin = min(S(level + eye) - threshold, threshold - S(level - eye)) - |hysteresis|
        with level the integrator's value with no data (its offset and the margin-and-offset DAC) and eye the
        linear residual eye. Taps are taken as driven right."""
        codes = check_codes(codes)
        main, early = self.cursors(codes, phase)
        eyes = eye.peak_distortion_eye(main, early, self.tap_weights(codes), self.tap_codes(codes), n_pre=self.n_pre)
        dac = self.dac_levels(codes) + self.tap_offset(codes)
        margins = {}
        for name, sampler in self.samplers.items():
            path, instant = (0 if name.endswith("_e") else 1), (0 if name.startswith("main") else 1)
            level = self.integrator_offset[path, instant] + dac[path, instant]
            threshold = sampler["offset"] - sampler["trim"][codes[TRIMS[name]]]
            response = self.summer[instant]
            margins[name] = min(response(level + eyes[instant]) - threshold,
                                threshold - response(level - eyes[instant])) - abs(sampler["hysteresis"])
        margins["main"] = min(margins["main_e"], margins["main_o"])
        margins["early"] = min(margins["early_e"], margins["early_o"])
        return margins

    def tap_codes(self, codes):
        return {"cpre": codes["PRE"], "c1": codes["C1"], "c2": codes["C2"], "c3": codes["C3"],
                "s2": codes["S2"], "s3": codes["S3"]}

    def along(self, tap, code, key):
        """A tap's curve at a code (V): straight between the codes read and 0 at code 0, and on with the last
        step's slope past the last code read."""
        codes, values = self.curves[tap]["codes"], self.curves[tap][key]
        if code <= codes[-1]:
            return float(np.interp(code, codes, values))
        return float(values[-1] + (code - codes[-1]) * (values[-1] - values[-2]) / (codes[-1] - codes[-2]))

    def tap_weights(self, codes):
        """Each tap's weight per code at its code (V, main and early instants): its curve there over the code,
        or its one weight where it has no curve."""
        weights = {}
        for tap, code in self.tap_codes(codes).items():
            if tap not in eye.TAPS:
                continue
            if tap in self.curves and code > 0:
                weights[tap] = (self.along(tap, code, "main_mv") / code, self.along(tap, code, "early_mv") / code)
            else:
                weights[tap] = self.weights[tap]
        return weights

    def tap_offset(self, codes):
        """The offset that the taps leave at their codes whatever their data (V, main and early instants)."""
        taps = self.tap_codes(codes)
        return np.array([sum(self.along(tap, taps[tap], key) for tap in self.curves)
                         for key in ("offset_main_mv", "offset_early_mv")])

    def largest(self, codes, phase=None):
        """The largest integrator value at the main instant (V, linear, before the summer's response): the peak-
        distortion top of the residual pulse on the larger of the two paths' levels with no data."""
        codes = check_codes(codes)
        main, _ = self.cursors(codes, phase)
        top = eye.peak_distortion_top(main, self.tap_weights(codes), self.tap_codes(codes), n_pre=self.n_pre)
        level = np.abs(self.integrator_offset[:, 0] + self.dac_levels(codes)[:, 0] + self.tap_offset(codes)[0]).max()
        return top + level

    def compression_db(self, codes, phase=None):
        """The summer's compression at the largest main value, dB (0 for a linear integrator)."""
        value = self.largest(codes, phase)
        return self.summer[0].compression_db(value) if self.summer[0] is not linear else 0.0

    def dac_levels(self, codes):
        """The margin-and-offset DAC's differential at each path (rows even, odd) and instant (columns main,
        early), V, summed over the halves that MW switches in (MW_0 the first, MW_1 the second): the block run's
        curve interpolated at each signed code, or without one the code times each half's LSB."""
        halves = [half for bit, half in ((1, "first_half"), (2, "second_half")) if codes["MW"] & bit]
        signed = np.array([codes["MGE"], codes["MGO"]], dtype=float)
        levels = np.zeros((2, 2))
        for half in halves:
            if self.margin_curve is None:
                levels += np.outer(signed, self.margin[half])
            else:
                curve = self.margin_curve[half]
                levels += np.array([[np.interp(code, self.margin_codes, curve[instant]) for instant in (0, 1)]
                                    for code in signed])
        return levels

    def margin_reach(self):
        """The margin DAC's reach at code 31 over the whole window at the main instant (V): +31 against -31,
        halved, both halves switched in (MW 3), on the even path."""
        up, down = (self.dac_levels(check_codes({"MGE": code, "MW": 3}))[0, 0] for code in (31, -31))
        return float(up - down) / 2

    def eye_width(self, codes, q=7.034):
        """Peak-distortion eye width (s) at the main samplers, codes held, across the table's window starts:
        the span where the margin exceeds q times the noise (integrator and worst sampler in quadrature),
        less 2 q times the jitter; q = 7.034 is a 1e-12 estimate."""
        heights = np.array([self.worst_case(codes, start)["main"] for start in self.starts])
        noise = np.hypot(self.noise, max(self.samplers[name]["noise"] for name in ("main_e", "main_o")))
        starts = np.concatenate([self.starts - self.ui, self.starts, self.starts + self.ui])
        width = eye.eye_width(starts, np.tile(heights, 3), noise_rms=noise, jitter_rms=self.jitter, q=q)
        # open at every phase, the eye is the whole UI less the jitter
        return min(width, self.ui - 2 * q * self.jitter)

    def words(self, codes, count):
        """count words. While the codes stay, words are worked out ahead (up to AHEAD at a time) and handed out
        as asked; new codes drop what was worked out ahead and take effect at the next bit."""
        full = check_codes(codes)
        count = int(count)
        if count < 0:
            raise ValueError("count must not be negative")
        key = tuple(full.values())
        if self.ahead is None or self.ahead["key"] != key or self.ahead["served"] + count > self.ahead["words"].size:
            # the run worked out ahead doubles while the codes stay
            same = self.ahead is not None and self.ahead["key"] == key
            self.stride = min(2 * self.stride, AHEAD) if same else 1
            self.settle()
            state = (self.position, self.tail, self.history)
            trace = self.run(full, max(count, self.stride))
            self.ahead = {"key": key, "words": trace["words"], "served": 0, "start": state,
                          "main": 2.0 * trace["decided_main"] - 1, "early": 2.0 * trace["decided_early"] - 1}
            self.words_sent -= trace["words"].size
        first = self.ahead["served"]
        self.ahead["served"] += count
        self.words_sent += count
        return self.ahead["words"][first:first + count]

    def settle(self):
        """Bring the transmitter and the decisions back to the last word handed out (the noise drawn for words
        never handed out stays drawn)."""
        if self.ahead is None:
            return
        ahead, self.ahead = self.ahead, None
        bits = 8 * ahead["served"]
        position, tail, history = ahead["start"]
        self.position = (position + bits) % PATTERN.size
        self.tail = 2.0 * PATTERN[(self.position - tail.size + np.arange(tail.size)) % PATTERN.size] - 1
        if bits:
            m, e = ahead["main"], ahead["early"]
            self.history = (tuple(m[bits - k] for k in (1, 2, 3)), tuple(e[bits - k] for k in (1, 2, 3)))
        else:
            self.history = history

    def run(self, codes, count):
        """count words, with the trace behind them: the bits sent, the integrator's values at both instants
        (V) and every sampler's decision, one entry a bit in time order."""
        self.settle()
        codes = check_codes(codes)
        count = int(count)
        if count < 0:
            raise ValueError("count must not be negative")
        bits = 8 * count
        if bits == 0:
            empty = np.zeros(0, dtype=int)
            return {"words": empty, "sent": empty, "main": np.zeros(0), "early": np.zeros(0),
                    "decided_main": empty, "decided_early": empty}
        new = 2.0 * PATTERN[(self.position + np.arange(bits)) % PATTERN.size] - 1
        self.position = (self.position + bits) % PATTERN.size
        sequence = np.concatenate([self.tail, new])
        self.tail = sequence[-(self.n_post + self.n_pre):]
        trace, self.history = self.trace(codes, sequence, self.history)
        self.words_sent += count
        out = trace["decided_early"] if codes["SEL"] else trace["decided_main"]
        trace["words"] = out.reshape(count, 8) @ (1 << np.arange(8))
        return trace

    def replay(self, codes, bits, before=None, after=None, even_first=True):
        """The trace for given bits, such as those sent to the transistor lane. before and after are the bits
        around them (the decisions before the first are taken right); without them the bits repeat."""
        codes = check_codes(codes)
        bits = np.asarray(bits, dtype=int)
        if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
            raise ValueError("bits must be a non-empty 1-D array of 0 and 1")
        before = np.resize(bits[::-1], max(self.n_post, 3))[::-1] if before is None else np.asarray(before, dtype=int)
        after = np.resize(bits, self.n_pre) if after is None else np.asarray(after, dtype=int)
        if before.size < max(self.n_post, 3) or after.size < self.n_pre:
            raise ValueError(f"need {max(self.n_post, 3)} bits before and {self.n_pre} after")
        sequence = 2.0 * np.concatenate([before[before.size - self.n_post:], bits, after[:self.n_pre]]) - 1
        symbols = 2.0 * before[-3:][::-1] - 1
        history = (tuple(symbols), tuple(symbols))
        trace, _ = self.trace(codes, sequence, history, 0 if even_first else 1)
        return trace

    def trace(self, codes, sequence, history, first_parity=0):
        """The loop over every bit of sequence (symbols) that all its cursors reach: (trace, history after)."""
        bits = sequence.size - self.n_post - self.n_pre
        parity = (np.arange(bits) + first_parity) & 1
        reach = sliding_window_view(sequence, self.n_pre + self.n_post + 1)[:, ::-1]

        # ISI at each bit's own sampling phase; CAL shorts the front end's input
        jitter = self.rng.standard_normal(bits) * self.jitter
        if codes["CAL"]:
            isi_main = isi_early = np.zeros(bits)
        else:
            table_main, table_early = self.tables(codes["CTLE"], codes["GAIN"])
            phases = self.phase + jitter
            isi_main = np.sum(reach * self.cursors_at(table_main, phases), axis=1) / 2
            isi_early = np.sum(reach * self.cursors_at(table_early, phases), axis=1) / 2

        # integrator noise: the early instant has integrated the first half of the main one's
        first = self.rng.standard_normal(bits) * self.noise / np.sqrt(2)
        second = self.rng.standard_normal(bits) * self.noise / np.sqrt(2)

        # margin-and-offset DAC, signed: MW_0 the first half (both instants), MW_1 the second; the taps' offset
        dac = self.dac_levels(codes) + self.tap_offset(codes)

        open_main = isi_main + self.integrator_offset[parity, 0] + dac[parity, 0] + first + second
        open_early = isi_early + self.integrator_offset[parity, 1] + dac[parity, 1] + first

        # each sampler's threshold: offset, own noise, trim
        thresholds = {}
        for name, sampler in self.samplers.items():
            base = sampler["offset"] - sampler["trim"][codes[TRIMS[name]]]
            thresholds[name] = base + self.rng.standard_normal(bits) * sampler["noise"]
        threshold_main = np.where(parity == 0, thresholds["main_e"], thresholds["main_o"])
        threshold_early = np.where(parity == 0, thresholds["early_e"], thresholds["early_o"])

        taps = {"cpre": codes["PRE"], "c1": codes["C1"], "c2": codes["C2"], "c3": codes["C3"],
                "s2": codes["S2"], "s3": codes["S3"]}
        taps_main, taps_early = eye.tap_vectors(self.tap_weights(codes), taps, self.pedestals)
        hysteresis_main = (self.samplers["main_e"]["hysteresis"], self.samplers["main_o"]["hysteresis"])
        hysteresis_early = (self.samplers["early_e"]["hysteresis"], self.samplers["early_o"]["hysteresis"])
        if first_parity:
            hysteresis_main, hysteresis_early = hysteresis_main[::-1], hysteresis_early[::-1]
        values_main, values_early, decided_main, decided_early, history = eye.feedback(
            open_main, open_early, threshold_main, threshold_early, taps_main, taps_early,
            hysteresis_main, hysteresis_early, hold_early=bool(codes["SEL"]), history=history,
            response=self.summer)

        return {"sent": (sequence[self.n_post:self.n_post + bits] > 0).astype(int),
                "main": values_main, "early": values_early,
                "decided_main": (decided_main > 0).astype(int), "decided_early": (decided_early > 0).astype(int)}, history


SPLIT_REACH = 24     # cursors past the main one that the split fits


def agreement(params, codes, sent, lane_main, lane_early_decisions, before=None, after=None, even_first=True,
              seed="agreement"):
    """The model replayed on the bits sent to the transistor lane, against what the lane's integrators and
    early samplers did with them. Eye heights are the least, over the bits, of the value at the sampling
    instant times the sign of the bit sent; the model's carry its assumed noise and jitter. The gap between
    the two eyes is split as in gap_split."""
    sent = np.asarray(sent, dtype=int)
    lane_main = np.asarray(lane_main, dtype=float)
    lane_early_decisions = np.asarray(lane_early_decisions, dtype=int)
    if not (sent.shape == lane_main.shape == lane_early_decisions.shape):
        raise ValueError("sent bits, lane values and lane decisions must match")
    trace = LaneModel(params, seed=seed).replay(codes, sent, before, after, even_first)
    model_eye = eye.eye_height(trace["main"], sent)
    lane_eye = eye.eye_height(lane_main, sent)
    result = {"model_eye_mv": model_eye * 1e3, "lane_eye_mv": lane_eye * 1e3,
              "eye_agreement_pct": abs(model_eye - lane_eye) / abs(lane_eye) * 100 if lane_eye != 0 else 1e3,
              "model_early_eye_mv": eye.eye_height(trace["early"], sent) * 1e3,
              "model_early_errors": int(np.sum(trace["decided_early"] != sent)),
              "lane_early_errors": int(np.sum(lane_early_decisions != sent)),
              "early_decisions_differ": int(np.sum(trace["decided_early"] != lane_early_decisions)),
              "model_errors": int(np.sum(trace["decided_main"] != sent))}
    if before is None:
        before = np.resize(sent[::-1], SPLIT_REACH)[::-1]
    if after is None:
        after = np.resize(sent, 1)
    return result | gap_split(sent, lane_main, trace["main"], before, after, even_first)


def gap_split(sent, lane_main, model_main, before, after, even_first=True, reach=SPLIT_REACH):
    """The model's eye less the lane's, split by a least-squares fit of each one's values on the symbols sent
    (one level a path, the pre-cursor, the main cursor and reach cursors after it):
        v[n] = o[path of n] + sum over j of c[j] s[n - j]
    Each part is what the model's fit adds to a worst-case eye (main cursor less every other cursor's size and
    the larger path level's size) over the lane's, in mV: gain (the main cursor: front end, summer gain and
    compression), h1 (the first post-cursor, where CPRE and C1 act), h2 (C2), h3 (C3), tail (the pre-cursor and
    the cursors past C3) and offset. Noise, jitter, the summer's curve and the worst bits' own patterns are
    left to the rest, which the caller takes as the eyes' gap less these parts."""
    sent = np.asarray(sent, dtype=int)
    before, after = np.asarray(before, dtype=int), np.asarray(after, dtype=int)
    if before.size < reach or after.size < 1:
        raise ValueError(f"the split needs {reach} bits before the first and one after the last")
    if sent.size < 4 * (reach + 4):
        raise ValueError(f"the split needs at least {4 * (reach + 4)} bits")
    symbols = 2.0 * np.concatenate([before[before.size - reach:], sent, after[:1]]) - 1
    lags = np.arange(-1, reach + 1)
    columns = [symbols[reach - lag:reach - lag + sent.size] for lag in lags]
    parity = (np.arange(sent.size) + (0 if even_first else 1)) & 1
    design = np.column_stack([parity == 0, parity == 1] + columns).astype(float)
    fits = {}
    for name, values in (("lane", lane_main), ("model", model_main)):
        values = np.asarray(values, dtype=float)
        if values.shape != sent.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"the {name} values must be finite, one a bit")
        fits[name] = np.linalg.lstsq(design, values, rcond=None)[0]
    lane, model = fits["lane"], fits["model"]
    cursor = lambda fit, lag: fit[2 + int(np.flatnonzero(lags == lag)[0])]
    size = lambda fit, chosen: sum(abs(cursor(fit, lag)) for lag in chosen)
    tail = [lag for lag in lags if lag < 0 or lag > 3]
    return {"split_gain_mv": (cursor(model, 0) - cursor(lane, 0)) * 1e3,
            "split_h1_mv": (size(lane, [1]) - size(model, [1])) * 1e3,
            "split_h2_mv": (size(lane, [2]) - size(model, [2])) * 1e3,
            "split_h3_mv": (size(lane, [3]) - size(model, [3])) * 1e3,
            "split_tail_mv": (size(lane, tail) - size(model, tail)) * 1e3,
            "split_offset_mv": (np.abs(lane[:2]).max() - np.abs(model[:2]).max()) * 1e3}
