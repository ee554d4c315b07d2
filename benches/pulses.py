"""The pulse run: isolated ones through the channel into the transistor lane, read at the integrators.

It gives the model's cursors at each launch phase, the integrator's offset in data mode, the front end's
common mode and the clock buffer's delay, all at the lane's own sampling instants. Its decks carry the lane's
own circuit from the pads to the integrators and samplers, clocked through mt_clkbuf, with the divider that
loads CK; the deserialisers, which no integrator sees, are left out.
"""

import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import fixture
import probes
import spice_run
from fixture import UI
from model import eye, ladder
from model.channel import Channel
from model.params import PULSE_AFTER
from probes import instants, path_samples, smooth, transient
from setting import codes_with

# Front-end codes of the transistor pulse run; the model carries its pulse to every other code
REFERENCE = {"CTLE": 7, "GAIN": 15}

# Travel time of segment A, from the same line parameters as the ladder
CHANNEL = Channel()
TRAVEL = ladder.LadderFit.of(CHANNEL.line).delay(CHANNEL.length_a)

# Pulse run: isolated ones on a run of zeros, each launched 50 ps later in the clock period than the one before,
# 7 ns apart, from 6 ns on. At 7 ns a pulse's tail is down to about 1 % of the main cursor where the next one's
# baseline is taken, but that tail still moves the next pulse's cursors by about 2 mV: each pulse keeps the one
# before it, and a deck that begins a later phase opens with the phase before it, read by no one. The
# integrators' level over the zeros also creeps for some 20 ns after the operating point (a first pulse
# arriving at 8.9 ns read 10 mV off), so no deck starts earlier than 6 ns. The ten phases run in two decks
# side by side, the second opening with that leading pulse at 6.2 ns: together they take 18 ns more than one deck,
# but the longer is two thirds as long, and the bench's other block runs and the lane's runs wait for the pulse
# run. A deck starts a whole number of clock periods from where its first phase stood in one deck, so each
# pulse keeps its place in the clock period and its path. The integrator's offset in data mode is read in a
# third deck beside them (see balanced_run).
PULSE_STARTS = (6e-9, 13.25e-9)    # each deck's first launch that is read; its pulse reaches the pads one segment A later
PULSE_SPACING = 7e-9
PHASE_STEP = 50e-12
PHASES = int(round(UI / PHASE_STEP))
PULSE_DECKS = len(PULSE_STARTS)
SETTLED_FROM = 4e-9       # zeros on the pads from here, as the offset's reading takes them
# The balanced deck: the transmitter at its midpoint, as the lane run starts, then 1100 from BALANCED_START. Its
# mean over whole periods is the offset, but the start of the 1100 pattern leaves the pads' mean a little off
# zero for a long while (0.9 mV 14 ns after the pattern reaches the pads at tt), so two windows of it give the
# level at a pad mean of zero. A stretch of zeros before the pattern, as the deck had, left a pad mean of -26 mV,
# and its extrapolation read the offset 2 mV above a PRBS7 run's.
BALANCED_START = 2e-9
BALANCED_SETTLE = 4e-9    # the pattern's settling after it reaches the pads
BALANCED_WINDOW = 4e-9    # each window: two periods of 1100
# The former tail deck (reference_run): zeros, then 1100 launched 0.35 ns into its period
TAIL_START = 6.35e-9
TAIL_SETTLE = 4e-9
TAIL_MEASURED = 4e-9
MAIN_CURSORS = 5          # h0 .. h4
PRE_CURSORS = 1
# the pulse decks are read at the integrators only: the lane without its deserialisers, which load only the hold
# flops' outputs and the divider's
UNREAD = ("xdese", "xdeso")
SAVED = [node for node in probes.SAVED if node not in ("xlane.hqe", "xlane.hqo", "xlane.ckd", "wclk")
         and not node.startswith("dout")]


def launch_times():
    """Each phase's launch in its own deck: (deck, launch), the phase n x PHASE_STEP into the clock period."""
    per_deck = -(-PHASES // PULSE_DECKS)
    return [(n // per_deck, PULSE_STARTS[n // per_deck] + (n % per_deck) * (PULSE_SPACING + PHASE_STEP))
            for n in range(PHASES)]


def run(setting):
    """Isolated ones on the transistor lane with taps off, read at the integrators: the cursors at each launch
    phase, in PULSE_DECKS decks side by side. The balanced deck (balanced_run) gives the rest of the pulse run's
    figures."""
    lane = lane_to_samplers(setting)
    launches = launch_times()
    decks = [[launch for deck, launch in launches if deck == k] for k in range(PULSE_DECKS)]
    # a later deck opens with the phase before its first, as that phase's pulse came before it in one deck
    leads = [None] + [decks[k][0] - PULSE_SPACING - PHASE_STEP for k in range(1, PULSE_DECKS)]
    with ThreadPoolExecutor(max_workers=PULSE_DECKS) as pool:
        found = list(pool.map(lambda k: pulse_deck(setting, lane, f"pulses{k}", decks[k], leads[k]), range(PULSE_DECKS)))
    merged = {"launches": [], "cursors": [], "pad_peaks": [], "window_starts": [], "waves": [], "cpu": {}}
    for k, one in enumerate(found):
        for name in ("launches", "cursors", "pad_peaks", "window_starts"):
            merged[name] += list(one[name])
        merged["waves"] += [one["wave"]] * len(one["launches"])
        merged["cpu"][f"pulses{k}"] = one["cpu"]
    merged["pad_peaks"] = np.array(merged["pad_peaks"])
    return merged


def balanced_run(setting):
    """The transmitter at its midpoint, then 1100 repeated, on the lane with taps off: the offset in data mode,
    the front end's common mode and the clock buffer's delay."""
    stop = BALANCED_START + TRAVEL + BALANCED_SETTLE + 2 * BALANCED_WINDOW + 0.5e-9
    body = pulse_body(setting, lane_to_samplers(setting), [], BALANCED_START, stop, before=0.0)
    table, cpu = transient(setting, "pulse_tail", body, stop, saved=SAVED)
    return analyse_balanced(table, setting.vdd, BALANCED_START) | {"cpu": {"pulse_tail": cpu}}


def reference_run(setting):
    """The pulse run as it was before its cost was cut, for benches/lane_cost.py: the ten phases 7 ns apart from
    6 ns on and the tail after them, all in one deck of the whole lane (deserialisers included), with PWL clocks
    and the former options."""
    launches = [6e-9 + n * (PULSE_SPACING + PHASE_STEP) for n in range(PHASES)]
    tail_start = launches[-1] + PULSE_SPACING * 0.7
    stop = tail_start + TRAVEL + TAIL_SETTLE + TAIL_MEASURED + 0.5e-9
    body = fixture.tx_pulses(launches, tail_start, stop) + fixture.board(setting.cell("mt_term"))
    body += fixture.clock_sources(stop, lambda n: 0.0) + fixture.supplies()
    body += fixture.code_sources(codes_with(REFERENCE, {})) + fixture.lane_instance()
    table, cpu = transient(setting, "pulses_reference", body, stop, reference=True)
    found = analyse_pulses(table, setting.vdd, launches)
    tail = analyse_tail(table, setting.vdd, tail_start, zeros_until=launches[0] + TRAVEL)
    return found | tail | {"waves": [found["wave"]] * len(launches), "cpu": {"pulses_reference": cpu}}


def seen_at(measured, best):
    """The pulse run's figures with the waveforms (time, XP - XN, pads) of the deck that holds launch best."""
    time, vx, pad = measured["waves"][best]
    return measured | {"best": best, "time": time, "vx": vx, "pad": pad}


def lane_to_samplers(setting):
    """mt_lane as mt_lane_samplers, without the instances that no integrator or sampler sees, in the run folder."""
    text = setting.levels["mt_lane"].read_text()
    kept = [line for line in text.splitlines() if not line.lower().startswith(UNREAD)]
    body = "\n".join(kept).replace(".subckt mt_lane ", ".subckt mt_lane_samplers ").replace(".ends mt_lane", ".ends mt_lane_samplers")
    if body.count("mt_lane_samplers") != 2 or len(text.splitlines()) - len(kept) != len(UNREAD):
        raise ValueError("spice/mt_lane.spice does not hold mt_lane with its deserialisers as expected")
    path = setting.folder / "mt_lane_samplers.spice"
    # decks side by side each write it: the same text, put in place whole
    partial = path.with_suffix(f".{threading.get_ident()}.part")
    partial.write_text(body + "\n")
    partial.replace(path)
    return path


def pulse_body(setting, lane, launches, tail_from, stop, before=-1.0):
    body = fixture.tx_pulses(launches, tail_from, stop, before=before) + fixture.board(setting.cell("mt_term"))
    body += smooth(fixture.clock_sources(stop, lambda n: 0.0))
    body += fixture.supplies() + fixture.code_sources(codes_with(REFERENCE, {}))
    return [f'.include "{lane}"'] + body + fixture.lane_instance(cell="mt_lane_samplers")


def deck_stop(launches):
    """A pulse deck's end: the last pulse's cursors read, and its waveform as far as the model takes it."""
    return launches[-1] + TRAVEL + max(PULSE_SPACING * 0.6, PULSE_AFTER) + 0.5e-9


def pulse_deck(setting, lane, name, launches, lead=None):
    """Isolated ones at the launches given, after a leading one that is not read (if lead is given)."""
    stop = deck_stop(launches)
    sent = ([lead] if lead is not None else []) + list(launches)
    table, cpu = transient(setting, name, pulse_body(setting, lane, sent, stop, stop), stop, saved=SAVED)
    return analyse_pulses(table, setting.vdd, launches) | {"cpu": cpu}


def settled_zeros(time, first_arrival):
    return (time > SETTLED_FROM) & (time < first_arrival)


def analyse_pulses(table, vdd, launches):
    """Cursors, window starts and the pads' peaks of the isolated ones launched at the times given."""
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
        if peak + MAIN_CURSORS > main.size:
            raise spice_run.SimulationFailed("the pulse run ends before a pulse's last cursor")
        span = slice(peak - PRE_CURSORS, peak + MAIN_CURSORS)
        cursors.append((main[span] - base_main[span], early[span] - base_early[span]))
        # the main cursor's window ends at its sampling instant
        window_starts.append(times[peak] - UI - launch)
    time = table["time"]
    pad = table["padp"] - table["padn"]
    quiet = settled_zeros(time, launches[0] + TRAVEL)
    if quiet.sum() < 2:
        raise spice_run.SimulationFailed("the pulse run has no settled zeros on the pads before its first pulse")
    pad_zeros = pad[quiet].mean()
    pad_peaks = []
    for launch in launches:
        inside = (time > launch + TRAVEL - UI) & (time < launch + TRAVEL + PULSE_SPACING * 0.6)
        pad_peaks.append(time[inside][np.argmax(pad[inside] - pad_zeros)])
    return {"launches": launches, "cursors": cursors, "pad_peaks": np.array(pad_peaks),
            "window_starts": window_starts, "wave": (time, table["xlane.xp"] - table["xlane.xn"], pad)}


def analyse_tail(table, vdd, tail_start, zeros_until=None):
    """The integrator's offset in data mode on each path, a long run's step at the summer's input, the front
    end's common mode and the clock buffer's delay, from settled zeros (until the tail arrives, or until
    zeros_until) and then 1100 launched at tail_start."""
    # over whole periods of the 1100 tail each path has as many ones as zeros, but the channel's slow tail
    # (skin effect) after the long stretch of zeros still holds the pads' mean below zero there. A level that
    # follows the pads linearly is offset + g x pad mean, with g the gain at low frequencies: two settled
    # levels, the zeros before the tail and the tail's mean over whole periods, give both unknowns, and the
    # offset that the decisions see is the level at a pad mean of zero.
    times, main, early, paths = path_samples(table, vdd)
    tail_from = tail_start + TRAVEL + TAIL_SETTLE
    time = table["time"]
    zeros_until = tail_start + TRAVEL if zeros_until is None else zeros_until
    quiet = settled_zeros(time, zeros_until)
    whole = (time >= tail_from) & (time < tail_from + TAIL_MEASURED)
    if quiet.sum() < 2 or np.ptp(time[whole]) < TAIL_MEASURED / 2:
        raise spice_run.SimulationFailed("the pulse run's tail deck has no settled zeros or ends before its tail is measured")
    mean_over = lambda signal: np.trapezoid(signal[whole], time[whole]) / np.ptp(time[whole])
    pad = table["padp"] - table["padn"]
    pad_zeros, pad_tail = pad[quiet].mean(), mean_over(pad)
    if not pad_tail - pad_zeros > 0.5 * abs(pad_zeros):
        raise spice_run.SimulationFailed("the pulse run's 1100 tail does not lift the pads' mean off the zeros")

    def at_zero_pad(zeros_level, tail_level):
        return (tail_level * pad_zeros - zeros_level * pad_tail) / (pad_zeros - pad_tail)

    offsets = {}
    for name, path in (("even", "e"), ("odd", "o")):
        before = np.flatnonzero(settled_zeros(times, zeros_until) & (paths == path))
        mine = np.flatnonzero((times > tail_from) & (times < tail_from + TAIL_MEASURED) & (paths == path))
        mine = mine[:mine.size - mine.size % 2]
        if before.size < 2 or mine.size < 2:
            raise spice_run.SimulationFailed("the pulse run has no settled zeros or no whole period of its tail on a path")
        offsets[name] = tuple(float(at_zero_pad(level[before].mean(), level[mine].mean())) for level in (main, early))
    offset = tuple((offsets["even"][k] + offsets["odd"][k]) / 2 for k in (0, 1))
    # a long run's half step at the summer's input: the zeros' distance from XP - XN at a pad mean of zero
    vx = table["xlane.xp"] - table["xlane.xn"]
    long_run = at_zero_pad(vx[quiet].mean(), mean_over(vx)) - vx[quiet].mean()
    front_cm = 0.5 * (table["xlane.xp"] + table["xlane.xn"])[time > SETTLED_FROM].mean()
    return {"offset": offset, "offsets": offsets, "long_run": long_run, "front_cm": front_cm,
            "clock_delay": buffer_delay(table, vdd)}


def analyse_balanced(table, vdd, start):
    """The integrator's offset in data mode on each path, the front end's common mode and the clock buffer's
    delay, from 1100 launched at start after the transmitter's midpoint. Each path's level follows the pads'
    mean linearly (offset + g x pad mean) while that mean is small, so two windows of whole periods give the
    level at a pad mean of zero."""
    times, main, early, paths = path_samples(table, vdd)
    time = table["time"]
    first = start + TRAVEL + BALANCED_SETTLE
    windows = [(first + k * BALANCED_WINDOW, first + (k + 1) * BALANCED_WINDOW) for k in range(2)]
    pad = table["padp"] - table["padn"]
    if time[-1] < windows[-1][1]:
        raise spice_run.SimulationFailed("the balanced deck ends before its second window")
    # each mean over exactly its window: a window short by half a time step moves it by some 0.3 mV
    pad_means = [eye.window_average(time, pad, low, high - low) for low, high in windows]
    if abs(pad_means[0] - pad_means[1]) < 1e-6:
        raise spice_run.SimulationFailed("the balanced deck's pads hold one mean in both windows, so the level at "
                                         "a pad mean of zero cannot be found")

    def at_zero_pad(levels):
        return (levels[1] * pad_means[0] - levels[0] * pad_means[1]) / (pad_means[0] - pad_means[1])

    offsets = {}
    for name, path in (("even", "e"), ("odd", "o")):
        levels = []
        for low, high in windows:
            mine = np.flatnonzero((times > low) & (times < high) & (paths == path))
            mine = mine[:mine.size - mine.size % 2]
            if mine.size < 2:
                raise spice_run.SimulationFailed("the balanced deck has no whole period of 1100 on a path")
            levels.append((main[mine].mean(), early[mine].mean()))
        offsets[name] = tuple(float(at_zero_pad([level[k] for level in levels])) for k in (0, 1))
    offset = tuple((offsets["even"][k] + offsets["odd"][k]) / 2 for k in (0, 1))
    front_cm = 0.5 * (table["xlane.xp"] + table["xlane.xn"])[time > SETTLED_FROM].mean()
    return {"offset": offset, "offsets": offsets, "pad_means": tuple(float(x) for x in pad_means),
            "front_cm": front_cm, "clock_delay": buffer_delay(table, vdd)}


def buffer_delay(table, vdd):
    pins = instants(table, "clk", vdd)
    buffered = instants(table, "xlane.ck", vdd)
    delays = [buffered[buffered > t][0] - t for t in pins[pins > 3e-9] if np.any(buffered > t)]
    return float(np.median(delays))

