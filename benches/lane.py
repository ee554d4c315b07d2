"""The model and lane benches: block runs at the corner, the model, then (lane) the whole transistor deck."""

import argparse
import fcntl
import hashlib
import os
import pickle
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import fixture  # noqa: E402
import frontend  # noqa: E402
import large_signal  # noqa: E402
import sampler_char  # noqa: E402
import spice_run  # noqa: E402
import train as training  # noqa: E402
from fixture import UI, PERIOD  # noqa: E402
from model import eye, ladder, lane_model, timing  # noqa: E402
from model import params as lane_params  # noqa: E402
from model.channel import Channel  # noqa: E402

CELLS = ("mt_term mt_ctle mt_gca mt_summer mt_tapdac6 mt_tapdac5 mt_strongarm mt_srlatch mt_hold "
         "mt_deser mt_clkdiv mt_clkbuf mt_bias").split()

# Front-end codes of the transistor pulse run; the model carries its pulse to every other code
REFERENCE = {"CTLE": 7, "GAIN": 15}

# Travel time of segment A, from the same line parameters as the ladder
CHANNEL = Channel()
TRAVEL = ladder.LadderFit.of(CHANNEL.line).delay(CHANNEL.length_a)

# Pulse run: isolated ones on a run of zeros, each launched 50 ps later in the period than the one before.
# 7 ns apart, a pulse's tail is down to about 1 % of the main cursor where the next one's baseline is taken.
# Then 1100 repeated, from which the integrator's offset in data mode is read (see analyse_pulses). (A run
# of ones 4 ns long, used before, had not settled: the channel's slow tail left it about 13 % short of the
# zeros' level, which read as a -24 mV offset.)
PULSE_START = 6e-9
PULSE_SPACING = 7e-9
PHASE_STEP = 50e-12
PHASES = int(round(UI / PHASE_STEP))
TAIL_SETTLE = 4e-9        # the 1100 tail's settling after it reaches the pads
TAIL_MEASURED = 4e-9      # two periods of 1100 measured
MAIN_CURSORS = 5          # h0 .. h4
PRE_CURSORS = 1

# Lane run: three runs side by side, each of its own part of the pattern, at least 508 bits compared in all
# (176 a run after the warm-up in the sign-off run); three short runs rather than two long ones keep the longest single
# ngspice run, which sets the sign-off run's length, near 40 CPU minutes
LANE_BITS = 220
LANE_RUNS = 3
CPRE_OFF_BITS = 200       # the warm-up, then every sequence of PRBS7 once
# The CPRE-off run costs a quarter of a corner's lane CPU; it runs at tt only, so that the sign-off run holds
# CI's time. Design runs at ss and ff gave 0.96 and 0.88 (see the review results).
CPRE_OFF_CORNERS = ("tt",)
CAPTURE_CLOCK = "xlane.ckd"
LANE_LAUNCH = 1e-9
COMPARE_FROM = 20e-9
MIN_BITS = 508
NOISE_AT_INTEGRATOR = 1.5e-3
JITTER_RMS = 2e-12
SEEDS = {"jitter": 20261219, "noise": 7127}   # each run of the lane adds its index


class Setting:
    def __init__(self, args):
        folder = os.environ.get("SIGNOFF_DIR") or getattr(args, "folder", None) or ROOT / "build" / "lane" / args.corner
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.behavioural = [name for name in (args.behavioural or "").split(",") if name]
        self.reuse = getattr(args, "reuse", False)
        if os.environ.get("SIGNOFF_HEADER"):
            if self.behavioural:
                sys.exit("lane.py: behavioural views are for design runs, never under the sign-off command")
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            self.corner, self.vdd = args.corner, 1.8
            if args.corner != "tt":
                sys.exit("lane.py: a run outside the sign-off command is at tt only; use signoff sim for other corners")
            self.header = self.folder / "header.spice"
            self.header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                                   ".temp 27\n.param vdd=1.8\n.option seed=1\n")
            self.netlist = self.folder / "cells.spice"
            parts = []
            for cell in (cell for cell in CELLS if cell not in self.behavioural):
                path = ROOT / "build" / "netlist" / f"{cell}.spice"
                if not path.exists():
                    sys.exit(f"lane.py: no netlist {path}; run make netlist")
                parts.append(path.read_text())
            parts += [(ROOT / "behav" / f"{cell}.spice").read_text() for cell in self.behavioural]
            self.netlist.write_text("\n".join(parts))
        for path in (self.header, self.netlist):
            if not path.exists():
                sys.exit(f"lane.py: missing {path}")
        self.levels = self._levels()
        self.channel = self.folder / "channel.spice"
        self.channel.write_text(ladder.library())

    def _levels(self):
        """mt_path and mt_lane, with behavioural views swapped in by name where asked."""
        text = {}
        for level in ("mt_path", "mt_lane"):
            body = (ROOT / "spice" / f"{level}.spice").read_text()
            for cell in self.behavioural:
                if cell not in CELLS:
                    sys.exit(f"lane.py: {cell} is no leaf cell")
                body = re.sub(rf"(?m)(\s){cell}\s*$", rf"\1{cell}_beh", body)
            path = self.folder / f"{level}.spice"
            path.write_text(body)
            text[level] = path
        return text

    def head(self, title):
        lines = [title, f'.include "{self.header}"', f'.include "{self.netlist}"',
                 f'.include "{self.levels["mt_path"]}"', f'.include "{self.levels["mt_lane"]}"',
                 f'.include "{self.channel}"', f".param vdd={self.vdd}"]
        if self.behavioural:
            lines[0] += " (behavioural: " + ", ".join(self.behavioural) + ")"
        return lines

    def cell(self, name):
        return f"{name}_beh" if name in self.behavioural else name


def codes_with(front_end, taps, trims=16, **pins):
    """Pin codes from the front-end codes and the model's tap codes (cpre c1 c2 c3 s2 s3)."""
    codes = dict(front_end)
    codes.update({"PRE": taps.get("cpre", 0), "C1": taps.get("c1", 0), "C2": taps.get("c2", 0),
                  "C3": taps.get("c3", 0), "S2": taps.get("s2", 0), "S3": taps.get("s3", 0)})
    for name in ("TME", "TEE", "TMO", "TEO"):
        codes[name] = trims
    codes.update(pins)
    return codes


SAVED = ["padp", "padn", "clk", "xlane.ck", "xlane.ckb", "xlane.ckp", "xlane.ckpb", "xlane.xp", "xlane.xn",
         "xlane.intpe", "xlane.intne", "xlane.intpo", "xlane.intno", "xlane.xpe.qe", "xlane.xpo.qe",
         "xlane.hqe", "xlane.hqo", "xlane.ckd", "wclk"] + [f"dout_{n}" for n in range(8)]


def transient(setting, name, body, stop, extra_saves=()):
    saves = [f"v({node})" for node in SAVED] + list(extra_saves)
    # KLU solves the lane's matrix about a fifth faster than the default, to within 10 uV on the integrators
    lines = setting.head(f"magpie-tap {name}") + body + [
        ".option klu", f".tran 2p {stop:.4e} 0 10p",
        ".save " + " ".join(saves),
        ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.dat " + " ".join(saves), ".endc", ".end"]
    log, cpu = spice_run.run("\n".join(lines), setting.folder, name, reuse=setting.reuse)
    return spice_run.read_table(setting.folder / f"{name}.dat", bare=True), cpu


def instants(table, clock, vdd):
    return spice_run.crossings(table["time"], table[clock], vdd / 2, rising=True)


def sample(table, node_p, node_n, times):
    return np.interp(times, table["time"], table[node_p] - table[node_n])


def path_samples(table, vdd):
    """Integrator samples of both paths in time order: (times, main values, early values)."""
    rows = []
    for path, main_clock, early_clock in (("e", "xlane.ckb", "xlane.ckpb"), ("o", "xlane.ck", "xlane.ckp")):
        main_times = instants(table, main_clock, vdd)
        early_times = instants(table, early_clock, vdd)
        # each main instant pairs with the early one a quarter period before it
        early_for_main = np.array([early_times[early_times < t][-1] if np.any(early_times < t) else np.nan for t in main_times])
        main = sample(table, f"xlane.intp{path}", f"xlane.intn{path}", main_times)
        early = sample(table, f"xlane.intp{path}", f"xlane.intn{path}", early_for_main)
        rows += [(t, m, e, path) for t, m, e in zip(main_times, main, early)]
    rows.sort()
    return (np.array([r[0] for r in rows]), np.array([r[1] for r in rows]), np.array([r[2] for r in rows]),
            np.array([r[3] for r in rows]))


def pulse_run(setting):
    """Isolated ones on the transistor lane with taps off: the integrator's cursors at each launch phase."""
    launches = [PULSE_START + n * (PULSE_SPACING + PHASE_STEP) for n in range(PHASES)]
    stop = tail_start(launches) + TRAVEL + TAIL_SETTLE + TAIL_MEASURED + 0.5e-9
    body = fixture.tx_pulses(launches, tail_start(launches), stop) + fixture.board(setting.cell('mt_term')) + fixture.clock_sources(stop, lambda n: 0.0)
    body += fixture.supplies() + fixture.code_sources(codes_with(REFERENCE, {})) + fixture.lane_instance()
    table, cpu = transient(setting, "pulses", body, stop)
    return analyse_pulses(table, setting.vdd, launches) | {"cpu": cpu}


def tail_start(launches):
    return launches[-1] + PULSE_SPACING * 0.7


def analyse_pulses(table, vdd, launches):
    times, main, early, paths = path_samples(table, vdd)
    cursors, window_starts = [], []
    for launch in launches:
        # each path's own level just before this pulse arrives, when the last one has died away
        before = (times > launch + TRAVEL - 3e-9) & (times < launch + TRAVEL - UI)
        base_main, base_early = np.zeros_like(main), np.zeros_like(early)
        for path in "eo":
            mine = before & (paths == path)
            if mine.sum() < 2:
                raise spice_run.SimulationFailed("the pulse run has no settled integrator samples before a pulse")
            base_main[paths == path], base_early[paths == path] = main[mine].mean(), early[mine].mean()
        inside = np.nonzero((times > launch + TRAVEL - UI) & (times < launch + TRAVEL + PULSE_SPACING * 0.6))[0]
        peak = inside[np.argmax(main[inside] - base_main[inside])]
        span = slice(peak - PRE_CURSORS, peak + MAIN_CURSORS)
        cursors.append((main[span] - base_main[span], early[span] - base_early[span]))
        # the main cursor's window ends at its sampling instant
        window_starts.append(times[peak] - UI - launch)
    # over whole periods of the 1100 tail each path has as many ones as zeros, but the channel's slow tail
    # (skin effect) after the long stretch of zeros still holds the pads' mean below zero there. A level that
    # follows the pads linearly is offset + g x pad mean, with g the gain at low frequencies: two settled
    # levels, the zeros before the first pulse and the tail's mean over whole periods, give both unknowns,
    # and the offset that the decisions see is the level at a pad mean of zero.
    tail_from = tail_start(launches) + TRAVEL + TAIL_SETTLE
    time = table["time"]
    settled_zeros = lambda t: (t > 4e-9) & (t < PULSE_START + TRAVEL)
    quiet = settled_zeros(time)
    whole = (time >= tail_from) & (time < tail_from + TAIL_MEASURED)
    mean_over = lambda signal: np.trapezoid(signal[whole], time[whole]) / np.ptp(time[whole])
    pad = table["padp"] - table["padn"]
    pad_zeros, pad_tail = pad[quiet].mean(), mean_over(pad)
    if not pad_tail - pad_zeros > 0.5 * abs(pad_zeros):
        raise spice_run.SimulationFailed("the pulse run's 1100 tail does not lift the pads' mean off the zeros")

    def at_zero_pad(zeros_level, tail_level):
        return (tail_level * pad_zeros - zeros_level * pad_tail) / (pad_zeros - pad_tail)

    offsets = {}
    for name, path in (("even", "e"), ("odd", "o")):
        before = np.flatnonzero(settled_zeros(times) & (paths == path))
        mine = np.flatnonzero((times > tail_from) & (times < tail_from + TAIL_MEASURED) & (paths == path))
        mine = mine[:mine.size - mine.size % 2]
        if before.size < 2 or mine.size < 2:
            raise spice_run.SimulationFailed("the pulse run has no settled zeros or no whole period of its tail on a path")
        offsets[name] = tuple(float(at_zero_pad(level[before].mean(), level[mine].mean())) for level in (main, early))
    offset = tuple((offsets["even"][k] + offsets["odd"][k]) / 2 for k in (0, 1))
    # a long run's half step at the summer's input: the zeros' distance from XP - XN at a pad mean of zero
    vx = table["xlane.xp"] - table["xlane.xn"]
    long_run = at_zero_pad(vx[quiet].mean(), mean_over(vx)) - vx[quiet].mean()
    pad_peaks = []
    for launch in launches:
        inside = (table["time"] > launch + TRAVEL - UI) & (table["time"] < launch + TRAVEL + PULSE_SPACING * 0.6)
        pad_peaks.append(table["time"][inside][np.argmax(pad[inside] - pad_zeros)])
    front_cm = 0.5 * (table["xlane.xp"] + table["xlane.xn"])[table["time"] > 4e-9].mean()
    return {"launches": launches, "cursors": cursors, "pad_peaks": np.array(pad_peaks), "front_cm": front_cm,
            "offset": offset, "offsets": offsets, "window_starts": window_starts, "long_run": long_run,
            "time": table["time"], "vx": vx, "pad": pad, "clock_delay": _buffer_delay(table, vdd)}


def _buffer_delay(table, vdd):
    pins = instants(table, "clk", vdd)
    buffered = instants(table, "xlane.ck", vdd)
    delays = [buffered[buffered > t][0] - t for t in pins[pins > 3e-9] if np.any(buffered > t)]
    return float(np.median(delays))


TAP_CODES = {"cpre": 32, "c1": 32, "c2": 16, "c3": 16}
TAP_BITS = {"cpre": ("mt_tapdac6", 6), "c1": ("mt_tapdac6", 6), "c2": ("mt_tapdac5", 5), "c3": ("mt_tapdac5", 5)}
MARGIN_CODE = 16
MARGIN_HALVES = {"margin_first": 1, "margin_second": 2}     # MW: bit 0 the first half, bit 1 the second
GAIN_STEP = 20e-3
DRIVE_CM = 1.6


# (name, tap codes with the margin code and MW, data level of every tap, XP - XN held)
TAP_CASES = [("base", {}, 0, 0.0), ("pedestal", {}, 1, 0.0), ("gain_up", {}, 0, GAIN_STEP / 2),
             ("gain_down", {}, 0, -GAIN_STEP / 2)]
TAP_CASES += [(f"{tap}_{data}", {tap: code}, level, 0.0) for tap, code in TAP_CODES.items()
              for data, level in (("one", 1), ("zero", 0))]
TAP_CASES += [(f"{half}_{sign}", {"mg": MARGIN_CODE * (1 if sign == "up" else -1), "mw": mw}, 0, 0.0)
              for half, mw in MARGIN_HALVES.items() for sign in ("up", "down")]


# cases a deck: all sixteen in one deck took over 6 GB of memory in ngspice, so four run at a time
TAP_GROUP = 4


def tap_deck(setting, front_cm, cases, stop):
    """One deck of tap cases (an even number, paired on clock buffers and bias blocks); returns lines and saves."""
    body = fixture.clock_sources(stop, lambda n: 0.0) + ["vdd vdd 0 {vdd}", "vone one 0 {vdd}"]
    # one set of clock buffers and one bias block for each pair of summers, about the load each carries in the lane
    for pair in range(0, len(cases), 2):
        for phase, node in (("CLK", "ck"), ("CLKB", "ckb"), ("CLKPRE", "ckp"), ("CLKPREB", "ckpb")):
            body.append(f"xb{node}{pair} {phase} {node}{pair} vdd 0 {setting.cell('mt_clkbuf')}")
        body += [f"ibias{pair} vdd ibias{pair} 100u", f"rbias{pair} vdd ibias{pair} 100k",
                 f"xbias{pair} ibias{pair} ibc{pair} ibg{pair} "
                 + " ".join(f"ir{name}{pair + side}" for name in ("sum", "pre", "c1", "c2", "c3", "mg") for side in (0, 1))
                 + f" vdd 0 {setting.cell('mt_bias')}",
                 f"rbc{pair} ibc{pair} 0 10k", f"rbg{pair} ibg{pair} 0 10k"]
    # the drivers of CPRE and C1 see their inputs held 50 mV apart
    body += [f"vhigh high 0 {DRIVE_CM + 0.025:.4f}", f"vlow low 0 {DRIVE_CM - 0.025:.4f}"]
    for n, (name, codes, data, differential) in enumerate(cases):
        one, zero = ("one", "0") if data else ("0", "one")
        plus, minus = ("high", "low") if data else ("low", "high")
        strongarm = setting.cell("mt_strongarm")
        ck, ckb, ckp, ckpb = (f"{node}{n - n % 2}" for node in ("ck", "ckb", "ckp", "ckpb"))
        margin = fixture.bus_word("MGE", codes.get("mg", 0))
        mg = " ".join("one" if margin >> bit & 1 else "0" for bit in range(6))
        mw = " ".join("one" if codes.get("mw", 0) >> bit & 1 else "0" for bit in range(2))
        body += [f"vxp{n} xp{n} 0 {front_cm + differential / 2:.6f}", f"vxn{n} xn{n} 0 {front_cm - differential / 2:.6f}",
                 f"xsoe{n} {plus} {minus} {ckp} dpre{n} dpreb{n} 0 0 0 0 one vdd 0 {strongarm}",
                 f"xsom{n} {plus} {minus} {ck} d1{n} d1b{n} 0 0 0 0 one vdd 0 {strongarm}",
                 f"xsum{n} xp{n} xn{n} intp{n} intn{n} {ck} {ckb} {ckp} {ckpb} dpre{n} dpreb{n} d1{n} d1b{n}"
                 f" {one} {zero} {one} {zero} 0 0 {mg} {mw} irsum{n} ipre{n} iprec{n} ic1{n} ic1c{n} ic2{n} ic2c{n}"
                 f" ic3{n} ic3c{n} img{n} imgc{n} vdd 0 {setting.cell('mt_summer')}",
                 f"xsam{n} intp{n} intn{n} {ckb} mp{n} mn{n} 0 0 0 0 one vdd 0 {strongarm}",
                 f"xsae{n} intp{n} intn{n} {ckpb} ep{n} en{n} 0 0 0 0 one vdd 0 {strongarm}"]
        for tap, (cell, width) in TAP_BITS.items():
            code = codes.get(tap, 0)
            bits = " ".join("one" if code >> bit & 1 else "0" for bit in range(width))
            node = {"cpre": "pre"}.get(tap, tap)
            body.append(f"xd{node}{n} {bits} i{node}{n} i{node}c{n} ir{node}{n} 0 {setting.cell(cell)}")
        # the margin's magnitude on bits 1 to 5, as in mt_path
        body.append(f"xdmg{n} 0 {' '.join(mg.split()[:5])} img{n} imgc{n} irmg{n} 0 {setting.cell('mt_tapdac6')}")
    saves = ["v(ckb0)", "v(ckpb0)"] + [f"v(intp{n})" for n in range(len(cases))] + [f"v(intn{n})" for n in range(len(cases))]
    return body, saves


def tap_run(setting, front_cm):
    """Summer, DACs and both samplers a block, clocks through mt_clkbuf: gain, tap and margin weights, pedestals,
    common modes. The other path's samplers drive CPRE and C1 with return-to-zero data, as in the lane. The cases
    run TAP_GROUP to a deck, one deck after another."""
    stop = 7e-9
    values, common = {}, None
    for group in range(0, len(TAP_CASES), TAP_GROUP):
        cases = TAP_CASES[group:group + TAP_GROUP]
        name = f"taps{group // TAP_GROUP}"
        body, saves = tap_deck(setting, front_cm, cases, stop)
        lines = setting.head("magpie-tap tap weights, " + ", ".join(case[0] for case in cases)) + body + [
            ".option klu", f".tran 2p {stop:.4e} 0 10p", ".save " + " ".join(saves),
            ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.dat " + " ".join(saves), ".endc", ".end"]
        spice_run.run("\n".join(lines), setting.folder, name, reuse=setting.reuse)
        table = spice_run.read_table(setting.folder / f"{name}.dat", bare=True)
        found, levels = case_values(table, setting.vdd, cases)
        values.update(found)
        if common is None:
            common = levels
    return analyse_taps(values, common)


def case_values(table, vdd, cases):
    """INTP - INTN of each case at the main and the early instant, averaged over the last two windows, and the
    common mode of the deck's first case at both instants."""
    main_times = instants(table, "ckb0", vdd)[-2:]
    early_times = instants(table, "ckpb0", vdd)[-2:]
    value = {}
    for n, (name, *_rest) in enumerate(cases):
        value[name] = (sample(table, f"intp{n}", f"intn{n}", main_times).mean(),
                       sample(table, f"intp{n}", f"intn{n}", early_times).mean())
    common = {label: np.interp(times, table["time"], 0.5 * (table["intp0"] + table["intn0"])).mean()
              for label, times in (("main", main_times), ("early", early_times))}
    return value, common


def analyse_taps(value, common):
    """Per-LSB weights (V at the main and the early instant), the integrator gain, pedestals and common modes,
    from each case's INTP - INTN (value) and the base case's common modes."""
    missing = [case[0] for case in TAP_CASES if case[0] not in value]
    if missing:
        raise ValueError(f"the tap run lacks the cases {', '.join(missing)}")
    weights = {tap: tuple((value[f"{tap}_zero"][k] - value[f"{tap}_one"][k]) / (2 * code) for k in (0, 1))
               for tap, code in TAP_CODES.items()}
    # C1's window opens at the early instant, so what it shows there is coupling of a few tenths of a mV, either sign
    weights["c1"] = (weights["c1"][0], max(weights["c1"][1], 0.0))
    # the margin: a positive code raises INTP - INTN
    for half in MARGIN_HALVES:
        weights[half] = tuple((value[f"{half}_up"][k] - value[f"{half}_down"][k]) / (2 * MARGIN_CODE) for k in (0, 1))
    return {"gain": (value["gain_up"][0] - value["gain_down"][0]) / GAIN_STEP,
            "weights": weights,
            "margin": {"first_half": weights["margin_first"], "second_half": weights["margin_second"]},
            "pedestal": tuple(value["pedestal"][k] - value["base"][k] for k in (0, 1)),
            "common_mode": common["main"], "common_mode_early": common["early"]}


NOISE_STEP = 50e-12


def noise_scale(setting, gain, codes):
    """Pad current noise, Gaussian samples every NOISE_STEP joined linearly, that gives NOISE_AT_INTEGRATOR rms.

    From an .ac run of the lane: Z(f) from a differential current at the pads to XP - XN; the integrator
    averages over a UI with gain G, so its output noise is
        sigma_int^2 = integral of 2 sigma^2 dt sinc^4(f dt) |Z(f)|^2 G^2 sinc^2(f UI) df
    (one-sided mean spectrum of independent samples of step dt joined by straight lines,
    sinc(x) = sin(pi x) / (pi x)).
    """
    body = ["xlap txp padp mt_line_a", "xlan txn padn mt_line_a", "rtxp txp txcm 50", "rtxn txn txcm 50",
            f"vtxcm txcm 0 {fixture.TX_CM}", "ctxp txp 0 200f", "ctxn txn 0 200f",
            "xlbp padp drop2p mt_line_b", "xlbn padn drop2n mt_line_b",
            f"xdrop2 drop2p drop2n vcm2 vdd 0 {setting.cell('mt_term')}",
            "inoisep 0 padp dc 0 ac 1", "inoisen 0 padn dc 0 ac 1 180"]
    body += fixture.clock_sources(3e-9, lambda n: 0.0) + fixture.supplies() + fixture.code_sources(codes)
    body += fixture.lane_instance()
    # behavioural sampler outputs have no DC path, so their operating point needs a shunt
    shunt = [".option rshunt=1e12"] if setting.behavioural else []
    lines = setting.head("magpie-tap noise transfer") + body + shunt + [
        ".ac dec 40 1e6 3e10", ".control", "set num_threads=1", "run", "let z = mag(v(xlane.xp) - v(xlane.xn))",
        "set wr_singlescale", "set wr_vecnames", "wrdata noise.dat z", ".endc", ".end"]
    spice_run.run("\n".join(lines), setting.folder, "noise", reuse=setting.reuse)
    table = spice_run.read_table(setting.folder / "noise.dat")
    unit = integrator_noise(table["frequency"], table["z"], gain)
    if not unit > 0:
        raise spice_run.SimulationFailed("the noise transfer to the integrator came out as zero")
    return NOISE_AT_INTEGRATOR / unit


def integrator_noise(frequency, impedance, gain, step=NOISE_STEP):
    """Integrator output rms for unit-rms current samples of the given step, joined linearly, at the pads."""
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(impedance)):
        raise ValueError("the noise transfer needs rising frequencies and finite values")
    density = 2 * step * np.sinc(frequency * step) ** 4 * impedance ** 2 * gain ** 2 * np.sinc(frequency * UI) ** 2
    return float(np.sqrt(np.trapezoid(density, frequency)))


def best_launch(pulses):
    """The launch phase at which the main cursor stands highest above what no tap reaches: the pre-cursor and
    the cursors past C3. The bench has no clock recovery, so it sends the lane's data at that phase."""
    scores = [main[PRE_CURSORS] - np.abs(main[:PRE_CURSORS]).sum() - np.abs(main[PRE_CURSORS + 4:]).sum()
              for main, _ in pulses["cursors"]]
    return int(np.argmax(scores))


def lane_launch(pulses, best):
    """The chosen launch phase, moved by whole periods to the lane run's start."""
    launch = pulses["launches"][best]
    return launch - PERIOD * np.floor((launch - LANE_LAUNCH) / PERIOD)


def pin_rises(stop):
    """CLK's rises at the lane's pins, as the clock sources place them with no jitter."""
    return fixture.FIRST_CLOCK + PERIOD * np.arange(int(stop / PERIOD) + 1)


def model_clock_phase(pulses, best, count=LANE_BITS):
    """The clock phase at the pad that the model sees: the lane's PRBS7 built from its lone pulse, and the
    50 % point of each lone one's rising edge against the nearest CLK rise at the pins."""
    time, pad = pulses["time"], pulses["pad"]
    launch = pulses["launches"][best]
    arrival = launch + TRAVEL
    zeros = pad[(time > arrival - 3e-9) & (time < arrival - UI)].mean()
    window = (time > launch) & (time < launch + TRAVEL + PULSE_SPACING * 0.6)
    lone = pad[window] - zeros
    bits = np.tile(eye.prbs7(127), count // 127 + 1)[:count]
    start = lane_launch(pulses, best)
    grid, built = timing.superpose(time[window] - launch, lone, bits, start, zeros)
    return timing.pad_phase(grid, built, bits, start, TRAVEL, pin_rises(grid[-1]), after=COMPARE_FROM)


def fold(delta):
    return (delta + UI / 2) % UI - UI / 2


def align(decisions, pattern):
    """The offset into the repeating pattern with fewest errors: (offset, errors)."""
    period = len(pattern)
    tiled = np.tile(pattern, len(decisions) // period + 3)
    errors = [int(np.sum(decisions != tiled[offset:offset + len(decisions)])) for offset in range(period)]
    offset = int(np.argmin(errors))
    return offset, errors[offset], tiled[offset:offset + len(decisions)]


def stable_margin(transitions, starts, ends):
    """Least distance from each window to the nearest change of a signal; negative where it changes inside."""
    margins = []
    for start, end in zip(starts, ends):
        before = transitions[transitions < end]
        after = transitions[transitions > start]
        margins.append(min(start - before[-1] if before.size else np.inf, after[0] - end if after.size else np.inf))
    return float(np.min(margins))


def gaps(transitions, instants):
    """Least time from the last transition to each instant, and from each instant to the next transition."""
    before = min(t - transitions[transitions < t][-1] for t in instants if np.any(transitions < t))
    after = min(transitions[transitions > t][0] - t for t in instants if np.any(transitions > t))
    return before, after


def edges(table, node, vdd):
    return np.sort(np.concatenate([spice_run.crossings(table["time"], table[node], vdd / 2, rising)
                                   for rising in (True, False)]))


def sent_bits(count, start=0):
    """count bits of the repeating PRBS7 from bit start of its period."""
    pattern = eye.prbs7(127)
    return pattern[(start + np.arange(count)) % len(pattern)]


def lane_deck(setting, launch, codes, sigma, count, name, start=0, run=0):
    """PRBS7 from bit start of its period, from the transmitter through the channel into the lane, clocks with
    seeded jitter, pad noise; run numbers the seeds of runs side by side."""
    bits = sent_bits(count, start)
    stop = launch + count * UI
    jitter = np.random.default_rng(SEEDS["jitter"] + run).standard_normal(int(stop / (UI / 2)) + 8) * JITTER_RMS
    body = fixture.tx_sources(bits, launch) + fixture.board(setting.cell("mt_term"))
    body += fixture.clock_sources(stop, lambda n: jitter[n])
    body += fixture.noise_sources(sigma, stop, np.random.default_rng(SEEDS["noise"] + run), NOISE_STEP)
    body += fixture.supplies() + fixture.code_sources(codes) + fixture.lane_instance()
    table, cpu = transient(setting, name, body, stop, ["i(vdd)", "v(ibias)"])
    return table, stop, cpu


def integrator_eye(table, vdd, stop):
    """The integrators' samples at the main instants after the warm-up, in time order, aligned with PRBS7:
    (times, values, paths, sent bits, alignment offset, errors of the integrators' signs, eye height)."""
    pattern = eye.prbs7(127)
    times, main, _, paths = path_samples(table, vdd)
    keep = (times > COMPARE_FROM) & (times < stop)
    times, main, paths = times[keep], main[keep], paths[keep]
    if main.size < 2 * len(pattern) // 2:
        raise spice_run.SimulationFailed(f"only {main.size} integrator samples after {COMPARE_FROM * 1e9:g} ns")
    offset, errors, sent = align((main > 0).astype(int), pattern)
    return times, main, paths, sent, offset, errors, eye.eye_height(main, sent)


def around(offset, count, n_before, n_after, pattern=None):
    """The bits of the repeating pattern just before and just after count bits taken from offset on."""
    pattern = eye.prbs7(127) if pattern is None else pattern
    before = pattern[(offset - n_before + np.arange(n_before)) % len(pattern)]
    after = pattern[(offset + count + np.arange(n_after)) % len(pattern)]
    return before, after


def analyse_lane(table, vdd, stop, params, codes, least=MIN_BITS):
    """Words against the PRBS7 sent, the integrator's eye, the model replayed on the same bits, energy and the
    review's timing figures."""
    pattern, time = eye.prbs7(127), table["time"]

    # words at the word clock's rise; DOUT changed on its fall
    word_times = instants(table, "wclk", vdd)
    word_times = word_times[(word_times > COMPARE_FROM) & (word_times < stop)]
    received = np.array([[np.interp(t, time, table[f"dout_{n}"]) > vdd / 2 for n in range(8)] for t in word_times]).astype(int).ravel()
    if received.size < least:
        raise spice_run.SimulationFailed(f"only {received.size} bits came out of the deserialisers after {COMPARE_FROM * 1e9:g} ns")
    _, errors, _ = align(received, pattern)
    if errors > received.size // 4:
        raise spice_run.SimulationFailed(f"no alignment with the sent PRBS7: at best {errors} of {received.size} bits differ")

    # integrator and early decisions at each main instant
    times, main, paths, sent, offset, int_errors, int_eye = integrator_eye(table, vdd, stop)
    # the early latch settles about a quarter period after its sampler fires, so read it half a UI after the main instant
    early_decisions = np.array([np.interp(t + UI / 2, time, table["xlane.xpe.qe" if p == "e" else "xlane.xpo.qe"]) > vdd / 2
                                for t, p in zip(times, paths)]).astype(int)
    common = {path: np.interp(times[paths == path[0]], time,
                              0.5 * (table[f"xlane.intp{path[0]}"] + table[f"xlane.intn{path[0]}"])) for path in ("even", "odd")}
    highest = max(table[node][(time > COMPARE_FROM) & (time < stop)].max()
                  for node in ("xlane.intpe", "xlane.intne", "xlane.intpo", "xlane.intno"))

    # the model on the very bits the lane was sent
    before, after = around(offset, sent.size, 8, 2)
    model = lane_model.agreement(params, codes, sent, main, early_decisions, before, after,
                                 even_first=paths[0] == "e", seed="agreement")

    span = (time > COMPARE_FROM) & (time < stop)
    supply = -np.trapezoid(table["i(vdd)"][span], time[span]) / (time[span][-1] - time[span][0]) * vdd
    bias = vdd * (100e-6 + np.mean(vdd - table["ibias"][span]) / 100e3)
    energy = (supply + bias) * UI

    # review figures: C3's data against its windows (R1), the deserialisers' capture against both hold flops (R3),
    # and the words' valid window around the word clock's rise at the lane's pins
    ck_rise, ck_fall = instants(table, "xlane.ck", vdd), spice_run.crossings(time, table["xlane.ck"], vdd / 2, False)
    ckb_rise, ckb_fall = instants(table, "xlane.ckb", vdd), spice_run.crossings(time, table["xlane.ckb"], vdd / 2, False)
    capture = instants(table, CAPTURE_CLOCK, vdd)
    late = lambda x: x[(x > COMPARE_FROM) & (x < stop - PERIOD)]
    ck_rise, ckb_rise, capture = late(ck_rise), late(ckb_rise), late(capture)
    d3_margin = min(stable_margin(edges(table, "xlane.hqo", vdd), ck_rise, [ck_fall[ck_fall > t][0] for t in ck_rise]),
                    stable_margin(edges(table, "xlane.hqe", vdd), ckb_rise, [ckb_fall[ckb_fall > t][0] for t in ckb_rise]))
    holds = np.sort(np.concatenate([edges(table, "xlane.hqe", vdd), edges(table, "xlane.hqo", vdd)]))
    setup, hold = gaps(holds, capture)
    douts = np.sort(np.concatenate([edges(table, f"dout_{n}", vdd) for n in range(8)]))
    word_setup, word_hold = gaps(douts, word_times)

    return {"errors": errors, "bits": received.size, "early_errors": model["lane_early_errors"],
            "model_early_errors": model["model_early_errors"], "early_decisions_differ": model["early_decisions_differ"],
            "int_errors": int_errors, "int_eye_mv": int_eye * 1e3, "model_eye_mv": model["model_eye_mv"],
            "eye_agreement_pct": model["eye_agreement_pct"], "model_early_eye_mv": model["model_early_eye_mv"],
            "energy_pj_per_bit": energy * 1e12, "supply_mw": supply * 1e3,
            "int_cm_min_v": float(min(level.min() for level in common.values())),
            "int_headroom_mv": (vdd - highest) * 1e3,
            "d3_margin_ps": d3_margin * 1e12,
            "des_setup_margin_ps": setup * 1e12, "des_hold_margin_ps": hold * 1e12,
            "dout_valid_before_wclk_ps": word_setup * 1e12, "dout_valid_after_wclk_ps": word_hold * 1e12}


SUMMED = ("errors", "bits", "early_errors", "model_early_errors", "early_decisions_differ", "int_errors")
AVERAGED = ("energy_pj_per_bit", "supply_mw", "lane_clock_phase_ps", "cpu_s_per_bit")


def combine(runs):
    """The figures of runs side by side as one run's: counts added, energies and phases averaged, every other
    figure the worst (least) of the runs; the agreement is taken again between the least eyes."""
    combined = {}
    for name in runs[0]:
        values = [run[name] for run in runs]
        combined[name] = sum(values) if name in SUMMED else float(np.mean(values)) if name in AVERAGED else min(values)
    lane_eye, model_eye = combined["int_eye_mv"], combined["model_eye_mv"]
    combined["eye_agreement_pct"] = abs(model_eye - lane_eye) / abs(lane_eye) * 100 if lane_eye != 0 else 1e3
    return combined


def lane_clock_phase(table, vdd, launch, count, start=0):
    """The lane's clock phase at its own pad: lone ones' rising edges against the nearest CLK rise at the pins."""
    bits = sent_bits(count, start)
    return timing.pad_phase(table["time"], table["padp"] - table["padn"], bits, launch, TRAVEL,
                            instants(table, "clk", vdd), after=COMPARE_FROM)


def show(name, value, note=""):
    print(f"{name} = {value:.6g}" + (f"    ({note})" if note else ""))


def measure_blocks(setting):
    """The block runs of measure_corner, shared under the sign-off command between the model and lane benches
    at one corner: the first to take the corner's lock runs them and leaves them in the run's shared folder,
    the other waits for the lock and reads them. The key is the content of every input (models, netlists,
    channel, supply) and of the scripts, so a bench whose inputs differ in anything runs its own."""
    store = shared_blocks(setting)
    if store is None:
        return measure_corner(setting)
    store.parent.mkdir(parents=True, exist_ok=True)
    with open(store.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if store.exists():
            print(f"block runs taken from {store.parent.name}/{store.name}, made by the other bench at this corner")
            return pickle.loads(store.read_bytes())
        runs = measure_corner(setting)
        try:
            text = pickle.dumps(runs)
        except (pickle.PicklingError, TypeError, AttributeError) as problem:
            print(f"block runs not shared: {problem}")
            return runs
        partial = store.with_suffix(".part")
        partial.write_bytes(text)
        partial.replace(store)
        return runs


def shared_blocks(setting):
    """Where the corner's block runs are shared under the sign-off command (spec/shared_blocks/KEY.pickle next
    to the benches' own folders), or None outside it."""
    if not os.environ.get("SIGNOFF_HEADER"):
        return None
    digest = hashlib.sha256(f"{setting.corner} {setting.vdd!r} {setting.behavioural}".encode())
    for path in (setting.header, setting.netlist, setting.levels["mt_path"], setting.levels["mt_lane"], setting.channel):
        # comment lines left out: the sign-off command names the bench in the netlist's first line
        lines = [line for line in Path(path).read_text().splitlines() if not line.lstrip().startswith("*")]
        digest.update("\n".join(lines).encode())
    for source in sorted((ROOT / "benches").glob("*.py")) + sorted((ROOT / "model").glob("*.py")):
        digest.update(source.read_bytes())
    return setting.folder.parents[1] / "shared_blocks" / f"{digest.hexdigest()[:24]}.pickle"


def measure_corner(setting):
    """The block runs that the model's parameters come from, three at a time: the transistor pulse run, the
    front end's transfer at every code and the samplers; then the summer's gain and tap weights."""
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {"pulses": pool.submit(pulse_run, setting), "transfer": pool.submit(frontend.transfer, setting, (REFERENCE["CTLE"], REFERENCE["GAIN"])),
                "samplers": pool.submit(sampler_char.characterise, setting),
                "large": pool.submit(large_signal.measure, setting, REFERENCE)}
        runs = {name: job.result() for name, job in jobs.items()}
    runs["taps"] = tap_run(setting, runs["pulses"]["front_cm"])
    return runs


def sampler_inputs(characterised):
    """The StrongARM block run's figures as the model's parameters take them, in volts: the threshold at
    code 16, how far each code lowers it, the memory (positive leans towards repeating) and the noise."""
    return {instant: {"offset": figures["offset_mv"] * 1e-3,
                      "trim_shift": -np.asarray(figures["trim_shift_mv"], dtype=float) * 1e-3,
                      "hysteresis": figures["hysteresis_mv"] * 1e-3,
                      "noise": figures["noise_mv_rms"] * 1e-3}
            for instant, figures in ((name, characterised[name]) for name in ("early", "main"))}


def model_parameters(setting, runs, command):
    pulses = runs["pulses"] | {"travel": TRAVEL, "best": best_launch(runs["pulses"])}
    params = lane_params.build(setting.corner, command, pulses, runs["taps"], runs["transfer"],
                               sampler_inputs(runs["samplers"]), REFERENCE, noise=NOISE_AT_INTEGRATOR,
                               jitter=JITTER_RMS, large=runs["large"])
    path = setting.folder / "lane_params.json"
    lane_params.write(path, params)
    return lane_params.read(path), path, pulses["best"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("model", "lane"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--behavioural", help="comma-separated leaf cells to run as behavioural views (design runs only)")
    parser.add_argument("--folder", help="run folder outside the sign-off command (default build/lane/CORNER)")
    parser.add_argument("--bits", type=int, help="a shorter PRBS7 run, for design runs outside the sign-off command only")
    parser.add_argument("--reuse", action="store_true", help="take runs of identical decks from the folder (design runs only)")
    parser.add_argument("--params", help="also copy the parameter file here (design runs only)")
    args = parser.parse_args()
    if (args.bits or args.reuse or args.params) and os.environ.get("SIGNOFF_HEADER"):
        sys.exit("lane.py: --bits, --reuse and --params are for design runs, never under the sign-off command")
    setting = Setting(args)
    command = f"benches/lane.py {args.mode} at corner {setting.corner}"
    try:
        runs = measure_blocks(setting)
        params, params_path, best = model_parameters(setting, runs, command)
    except (spice_run.SimulationFailed, ValueError) as failure:
        sys.exit(f"lane.py: {failure}")
    if args.params:
        Path(args.params).write_text(params_path.read_text())

    # the real logic closed around the model at this corner
    outcome = training.train(params_path, setting.folder / "logic", seed=f"model-{setting.corner}")
    codes = outcome["codes"]
    model = lane_model.LaneModel(params, seed=f"model-{setting.corner}")
    margins = model.worst_case(codes)
    width = model.eye_width(codes)
    pulses, taps = runs["pulses"], runs["taps"]
    print(f"corner {setting.corner}: training "
          + ("ended in DONE" if outcome["done"] else f"ended in FAIL {outcome['cause']}"))
    print("codes " + " ".join(f"{name}={value}" for name, value in codes.items()))
    show("trained", int(outcome["done"]), "the sequencer closed around the model ended in DONE (1) or not (0)")
    show("training_words", outcome["training_words"], "8-bit words from the start of TAPS to DONE, model")
    show("integrator_gain", taps["gain"], "differential, per volt held at XP - XN over a window")
    for tap, (main_weight, early_weight) in taps["weights"].items():
        show(f"lsb_{tap}_mv", main_weight * 1e3, "at the main instant")
        show(f"lsb_{tap}_early_mv", early_weight * 1e3, "at the early instant")
    show("main_cursor_mv", pulses["cursors"][best][0][PRE_CURSORS] * 1e3, "reference codes, transistor pulse run")
    show("integrator_offset_mv", pulses["offset"][0] * 1e3, "at a pad mean of zero, from the zeros and the 1100 tail, both paths, main instant")
    show("model_fit_rms_mv", params["fit"]["rms_error_mv"], "linear integrator against the transistor cursors")
    show("eye_height_mv", margins["main"] * 1e3, "model, peak distortion, trained codes, offsets and memory")
    show("early_eye_mv", margins["early"] * 1e3, "model, peak distortion, trained codes, offsets and memory")
    show("eye_width_ui", width / UI, "model, 1e-12 estimate, 2 ps rms jitter, 1.5 mV rms noise")
    phase = model_clock_phase(pulses, best)
    show("clock_phase_ps", phase * 1e12, "model: CLK pin rise against the lone ones' rising edges at the drop-1 pad")
    show("clock_buffer_ps", pulses["clock_delay"] * 1e12, "CLK pin to buffered CK, lane load")
    if args.mode == "model":
        return

    count = args.bits or LANE_BITS
    launch = lane_launch(pulses, best)
    try:
        sigma = noise_scale(setting, taps["gain"], codes)
        # CPRE off, C1 retrained, for the lane's eye ratio
        off = None
        if setting.corner in CPRE_OFF_CORNERS:
            off = training.train(params_path, setting.folder / "logic_cpre_off", seed=f"model-{setting.corner}",
                                 hold={"PRE": 0})
            print("codes with CPRE held at 0 " + " ".join(f"{name}={value}" for name, value in off["codes"].items()))
        starts = [run * (127 // LANE_RUNS) for run in range(LANE_RUNS)]
        with ThreadPoolExecutor(max_workers=LANE_RUNS + 1) as pool:
            jobs = [pool.submit(lane_deck, setting, launch, codes, sigma, count, f"lane{run}", start, run)
                    for run, start in enumerate(starts)]
            off_job = (pool.submit(lane_deck, setting, launch, off["codes"], sigma, CPRE_OFF_BITS, "lane_cpre_off")
                       if off else None)
            runs = [job.result() for job in jobs]
            off_table, off_stop, _ = off_job.result() if off_job else (None, None, None)
        figures = []
        for (table, stop, cpu), start in zip(runs, starts):
            one = analyse_lane(table, setting.vdd, stop, params, codes, least=MIN_BITS // (2 * LANE_RUNS))
            one["lane_clock_phase_ps"] = lane_clock_phase(table, setting.vdd, launch, count, start) * 1e12
            one["cpu_s_per_bit"] = cpu / (stop / UI)
            figures.append(one)
        figures = combine(figures)
        off_eye = integrator_eye(off_table, setting.vdd, off_stop)[-1] if off else None
    except spice_run.SimulationFailed as failure:
        sys.exit(f"lane.py: {failure}")
    if not args.bits and figures["bits"] < MIN_BITS:
        sys.exit(f"lane.py: only {figures['bits']} bits were compared, fewer than {MIN_BITS}")
    figures["noise_pad_ua"] = sigma * 1e6
    figures["clock_phase_gap_ps"] = abs(figures["lane_clock_phase_ps"] - phase * 1e12)
    for name, value in figures.items():
        show(name, value)
    show("c1_trained", codes["C1"], "C1 as the logic trained it")
    if off is None:
        print(f"no CPRE-off run at {setting.corner}: it runs at {', '.join(CPRE_OFF_CORNERS)} only, so cpre_eye_ratio "
              "is not measured here")
        return
    show("cpre_off_c1", off["codes"]["C1"], "C1 retrained with CPRE held at 0")
    show("cpre_off_eye_mv", off_eye * 1e3, "integrator eye, CPRE off, one PRBS7 period")
    if off_eye > 0:
        show("cpre_eye_ratio", figures["int_eye_mv"] / (off_eye * 1e3), "integrator eye with CPRE on over CPRE off")
    else:
        print("the integrator eye with CPRE off is closed, so cpre_eye_ratio has no finite value")


if __name__ == "__main__":
    main()
