"""The pulse run: isolated ones through the channel into the whole transistor lane, read at the integrators.

It gives the model's cursors at each launch phase, the integrator's offset in data mode, the front end's
common mode and the clock buffer's delay, all at the lane's own sampling instants.
"""

import numpy as np

import fixture
import spice_run
from fixture import UI
from model import ladder
from model.channel import Channel
from probes import instants, path_samples, transient
from setting import codes_with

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


def run(setting):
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
            "time": table["time"], "vx": vx, "pad": pad, "clock_delay": buffer_delay(table, vdd)}


def buffer_delay(table, vdd):
    pins = instants(table, "clk", vdd)
    buffered = instants(table, "xlane.ck", vdd)
    delays = [buffered[buffered > t][0] - t for t in pins[pins > 3e-9] if np.any(buffered > t)]
    return float(np.median(delays))

