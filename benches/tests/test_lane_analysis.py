"""Known answers for the lane bench's analysis, on synthetic waveforms built here."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parents[2])]

import fixture  # noqa: E402
import lane  # noqa: E402
import probes  # noqa: E402
import pulses  # noqa: E402
import spice_run  # noqa: E402
from model import eye, lane_model  # noqa: E402

VDD = 1.8
UI = lane.UI
STEP = 5e-12
BUFFER = 150e-12
CAPTURE = 120e-12
EDGE = 50e-12
SYNTHETIC = Path(__file__).resolve().parents[2] / "tests" / "cases" / "lane_params_synthetic.json"


def square(time, rises, width=UI):
    """0..VDD, high from each rise for width, linear edges of EDGE centred on the nominal times."""
    knots, values = [time[0]], [0.0]
    for rise in rises:
        knots += [rise - EDGE / 2, rise + EDGE / 2, rise + width - EDGE / 2, rise + width + EDGE / 2]
        values += [0.0, VDD, VDD, 0.0]
    knots.append(time[-1])
    values.append(0.0)
    return np.interp(time, knots, values)


def clocks(time):
    """The pins' CLK and the four buffered phases, BUFFER behind the pins."""
    period = 2 * UI
    pins = fixture.FIRST_CLOCK + period * np.arange(int(time[-1] / period) + 1)
    table = {"clk": square(time, pins)}
    for name, offset in (("xlane.ck", 0.0), ("xlane.ckb", UI), ("xlane.ckp", -UI / 2), ("xlane.ckpb", UI / 2),
                         ("xlane.ckd", CAPTURE)):
        table[name] = square(time, pins + BUFFER + offset)
    return table, pins + BUFFER


def integrators(time, main_instants, main, early, common=1.4):
    """Both paths' integrator nodes: even bits (index 0, 2, ...) on the even path, sampled at main_instants
    (main values) and half a UI before (early values)."""
    table = {}
    for path, first in (("e", 0), ("o", 1)):
        knots, values = [time[0]], [0.0]
        for k in range(first, main_instants.size, 2):
            knots += [main_instants[k] - UI / 2, main_instants[k]]
            values += [early[k], main[k]]
        knots.append(time[-1])
        values.append(values[-1])
        difference = np.interp(time, knots, values)
        table[f"xlane.intp{path}"] = common + difference / 2
        table[f"xlane.intn{path}"] = common - difference / 2
    return table


# path_samples

@pytest.mark.parametrize("order", [1, -1])
def test_path_samples_pairs_each_main_instant_with_its_early_one(order):
    time = np.arange(0, 12e-9, STEP)
    table, ck = clocks(time)
    instants = np.concatenate([ck + UI, ck + 2 * UI])
    instants = np.sort(instants[(instants > 2.5e-9) & (instants < 11e-9)])
    count = instants.size
    main = (0.1 + 0.01 * np.arange(count)) * (-1) ** np.arange(count) * order
    early = main / 3 + 0.002
    # the first instant is a CKB rise, so bit 0 is the even path's
    table |= integrators(time, instants, main, early)
    table["time"] = time
    times, values, early_values, paths = probes.path_samples(table, VDD)
    inside = (times >= instants[0] - 1e-12) & (times <= instants[-1] + 1e-12)
    assert times[inside] == pytest.approx(instants, abs=0.1e-12)
    assert values[inside] == pytest.approx(main, abs=1e-9)
    assert early_values[inside] == pytest.approx(early, abs=1e-9)
    assert "".join(paths[inside][:4]) == "eoeo"


# analyse_pulses

# every level follows the pads' mean linearly, offset + G x pad mean, with unequal paths; the channel's slow
# tail holds the pads' mean at PAD_TAIL in the 1100 tail, against PAD_ZEROS before the first pulse
OFFSET = {"e": (-0.005, -0.002), "o": (-0.008, -0.003)}
G = (0.5, 0.2)
PAD_ZEROS, PAD_TAIL = -0.2, -0.02
ZEROS = {p: tuple(OFFSET[p][k] + G[k] * PAD_ZEROS for k in (0, 1)) for p in "eo"}
TAIL_MEAN = {p: tuple(OFFSET[p][k] + G[k] * PAD_TAIL for k in (0, 1)) for p in "eo"}
TAIL_SWING = (0.15, 0.06)
PULSE_MAIN = (0.2, 0.08, -0.01)
PULSE_EARLY = (0.1, 0.05, 0.0)


FIRST_LAUNCH = 6e-9


def tail_start(launches):
    return launches[-1] + pulses.PULSE_SPACING * 0.7 if launches else pulses.TAIL_START


def pulse_table(count=pulses.PHASES):
    """Ones at count phases from FIRST_LAUNCH on, then the 1100 tail (with count 0: settled zeros, then the tail)."""
    launches = [FIRST_LAUNCH + n * (pulses.PULSE_SPACING + pulses.PHASE_STEP) for n in range(count)]
    tail_from = tail_start(launches) + pulses.TRAVEL
    stop = tail_from + pulses.TAIL_SETTLE + pulses.TAIL_MEASURED + 0.5e-9
    time = np.arange(0, stop, STEP)
    table, ck = clocks(time)
    instants = np.sort(np.concatenate([ck + UI, ck + 2 * UI]))
    instants = instants[instants < time[-1]]
    paths = np.where(np.isin(instants, ck + UI), "e", "o")
    main = np.array([ZEROS[p][0] for p in paths])
    early = np.array([ZEROS[p][1] for p in paths])
    for path in "eo":
        mine = np.flatnonzero((instants > tail_from + 1e-9) & (paths == path))
        sign = np.where(np.arange(mine.size) % 2 == 0, 1.0, -1.0)
        main[mine] = TAIL_MEAN[path][0] + sign * TAIL_SWING[0]
        early[mine] = TAIL_MEAN[path][1] + sign * TAIL_SWING[1]
    arrivals = []
    for launch in launches:
        first = np.flatnonzero(instants > launch + pulses.TRAVEL + 100e-12)[0]
        arrivals.append(first)
        main[first:first + 3] += PULSE_MAIN
        early[first:first + 3] += PULSE_EARLY
    table |= integrators(time, instants, main, early)
    pad_peaks = np.array([launch + pulses.TRAVEL + 300e-12 for launch in launches])
    bumps = np.zeros(time.size)
    for peak in pad_peaks:
        bumps += np.interp(time, [peak - 200e-12, peak, peak + 200e-12], [0.0, 0.3, 0.0])
    # the pads: -200 mV over the zeros, 1100 at +-100 mV about PAD_TAIL in the tail; XP - XN a fifth of them
    ui_index = np.floor((time - tail_from) / UI).astype(int)
    tail = PAD_TAIL + np.where(ui_index % 4 < 2, 0.1, -0.1)
    pad = np.where(time > tail_from, tail, PAD_ZEROS + bumps)
    vx = 0.2 * np.where(time > tail_from, tail, PAD_ZEROS)
    table |= {"time": time, "padp": 1.2 + pad / 2, "padn": 1.2 - pad / 2,
              "xlane.xp": 1.2 + vx / 2, "xlane.xn": 1.2 - vx / 2}
    return table, launches, pad_peaks, paths[arrivals], instants[arrivals]


def test_analyse_pulses_cursors_offset_and_pad():
    table, launches, pad_peaks, arrival_paths, arrivals = pulse_table()
    assert set(arrival_paths) == {"e", "o"}
    result = pulses.analyse_pulses(table, VDD, launches)
    for main, early in result["cursors"]:
        assert main == pytest.approx([0.0, *PULSE_MAIN, 0.0, 0.0], abs=1e-9)
        assert early == pytest.approx([0.0, *PULSE_EARLY, 0.0, 0.0], abs=1e-9)
    # each main cursor's window starts a UI before its instant
    assert result["window_starts"] == pytest.approx(arrivals - UI - np.array(launches), abs=0.1e-12)
    assert result["pad_peaks"] == pytest.approx(pad_peaks, abs=STEP)
    # the tail after the pulses, its zeros taken before the first pulse
    result = pulses.analyse_tail(table, VDD, tail_start(launches), zeros_until=launches[0] + pulses.TRAVEL)
    check_tail(result)


def test_analyse_tail_on_its_own_deck():
    table, *_ = pulse_table(0)
    check_tail(pulses.analyse_tail(table, VDD, pulses.TAIL_START))


def check_tail(result):
    # each path's level at a pad mean of zero, unequal paths, and their mean
    assert result["offsets"]["even"] == pytest.approx(OFFSET["e"], abs=1e-6)
    assert result["offsets"]["odd"] == pytest.approx(OFFSET["o"], abs=1e-6)
    assert result["offset"] == pytest.approx((-0.0065, -0.0025), abs=1e-6)
    # half a long run's step at XP - XN: the zeros' distance from XP - XN at a pad mean of zero
    assert result["long_run"] == pytest.approx(0.04, abs=1e-4)
    assert result["front_cm"] == pytest.approx(1.2)
    assert result["clock_delay"] == pytest.approx(BUFFER, abs=0.1e-12)


# analyse_lane

CODES = {"CTLE": 4, "GAIN": 18}


def ideal_params(offset=0.0):
    """The synthetic set made an ideal lane: a lone cursor of 200 mV main and 100 mV early at every code and
    phase, so each bit sits at +-100 mV; no noise, jitter, memory or sampler offset; an integrator offset."""
    params = lane_model.load_params(SYNTHETIC)
    main = np.zeros(np.shape(params["cursors_mv"]["main"]))
    main[..., 1] = 200.0
    early = main / 2
    quiet = {name: {"offset_mv": 0.0, "hysteresis_mv": 0.0, "noise_mv": 0.0} for name in params["samplers"]}
    no_pedestal = {tap: {"pedestal_mv": [0.0, 0.0]} for tap in params["taps"]}
    return lane_model.lane_params.merge(params, {
        "cursors_mv": {"main": main.tolist(), "early": early.tolist()}, "noise_mv": 0.0, "jitter_ps": 0.0,
        "samplers": quiet, "taps": no_pedestal,
        "integrator_offset_mv": {"even": [offset * 1e3, 0.0], "odd": [offset * 1e3, 0.0]}})


def lane_table(weak=None, flipped=(), early_wrong=(), bits_count=560):
    """A lane run: bit n sampled at the n-th main instant with +-0.1 V, early +-0.05 V; weak = (index, value)
    replaces one main value; flipped words' bits and wrong early decisions are listed by bit index."""
    time = np.arange(0, 1e-9 + bits_count * UI + 4e-9, STEP)
    table, ck = clocks(time)
    instants = np.sort(np.concatenate([ck + UI, ck + 2 * UI]))
    instants = instants[(instants > 2e-9) & (instants < time[-1] - UI)]
    bits = np.tile(eye.prbs7(127), instants.size // 127 + 1)[:instants.size]
    symbols = 2 * bits - 1
    main, early = 0.1 * symbols, 0.05 * symbols
    if weak is not None:
        main[weak[0]] = weak[1] * symbols[weak[0]]
    table |= integrators(time, instants, main, early)

    # early latches: the early decision of each bit held over the UI after its main instant
    decided_early = bits.copy()
    decided_early[list(early_wrong)] ^= 1
    for path, first in (("e", 0), ("o", 1)):
        knots, values = [time[0]], [0.0]
        for k in range(first, instants.size, 2):
            level = VDD * decided_early[k]
            knots += [instants[k] + 10e-12, instants[k] + UI - 10e-12]
            values += [level, level]
        table[f"xlane.xp{path}.qe"] = np.interp(time, knots + [time[-1]], values + [0.0])

    # hold flops follow their path's decision a quarter period later; words on the word clock
    for path, first in (("e", 0), ("o", 1)):
        knots, values = [time[0]], [0.0]
        for k in range(first, instants.size, 2):
            knots += [instants[k] + UI / 2 - 10e-12, instants[k] + UI / 2 + 10e-12]
            values += [values[-1], VDD * bits[k]]
        table[f"xlane.hq{path}"] = np.interp(time, knots + [time[-1]], values + [values[-1]])
    word_rises = instants[0] + 6e-9 + 4e-9 * np.arange(int((instants[-1] - instants[0] - 8e-9) / 4e-9))
    table["wclk"] = square(time, word_rises, 2e-9)
    received = bits.copy()
    received[list(flipped)] ^= 1
    for n in range(8):
        knots, values = [time[0]], [0.0]
        for m, rise in enumerate(word_rises):
            level = VDD * received[8 * m + n]
            knots += [rise - 2e-9 + 20e-12, rise + 2e-9 - 20e-12]
            values += [level, level]
        table[f"dout_{n}"] = np.interp(time, knots + [time[-1]], values + [0.0])

    pad_bits = np.interp(time, instants - UI / 2 - 1.2e-9, symbols)
    table |= {"time": time, "padp": 1.2 + 0.1 * pad_bits, "padn": 1.2 - 0.1 * pad_bits,
              "i(vdd)": np.full(time.size, -20e-3), "ibias": np.full(time.size, VDD - 0.5)}
    return table, instants[-1] - UI / 2, bits


def analyse(table, stop, offset=0.0):
    return lane.analyse_lane(table, VDD, stop, ideal_params(offset), CODES, least=400)


def test_analyse_lane_counts_bits_and_errors():
    table, stop, _ = lane_table()
    clean = analyse(table, stop)
    assert clean["errors"] == 0 and clean["early_errors"] == 0 and clean["bits"] >= 400
    flipped_table, _, _ = lane_table(flipped=(200, 333, 334))
    assert analyse(flipped_table, stop)["errors"] == 3
    wrong_table, _, _ = lane_table(early_wrong=(150, 151, 400))
    assert analyse(wrong_table, stop)["early_errors"] == 3


@pytest.mark.parametrize("index", [120, 121, 250])
def test_eye_height_is_the_weakest_bit_on_either_path(index):
    table, stop, bits = lane_table(weak=(index, 0.063))
    figures = analyse(table, stop)
    assert figures["int_eye_mv"] == pytest.approx(63.0, abs=1e-6)
    assert figures["int_errors"] == 0


@pytest.mark.parametrize("weak, offset, expected", [
    (0.080, 0.0, abs(100 - 80) / 80 * 100),     # the model's eye above the lane's
    (0.080, -0.03, abs(70 - 80) / 80 * 100),    # an offset takes the model below it
    (0.125, 0.0, 0.0)])                          # a strong bit changes no eye
def test_agreement_in_both_orders(weak, offset, expected):
    table, stop, _ = lane_table(weak=(300, weak))
    figures = analyse(table, stop, offset)
    assert figures["model_eye_mv"] == pytest.approx(100 - abs(offset) * 1e3, abs=1e-6)
    assert figures["eye_agreement_pct"] == pytest.approx(expected, abs=1e-6)


def test_analyse_lane_refuses_a_short_or_unaligned_run():
    table, stop, _ = lane_table()
    with pytest.raises(lane.spice_run.SimulationFailed):
        lane.analyse_lane(table, VDD, stop, ideal_params(), CODES, least=10 ** 4)
    for n in range(8):
        table[f"dout_{n}"] = np.where(np.arange(table["time"].size) % 7 < 3, VDD, 0.0)
    with pytest.raises(lane.spice_run.SimulationFailed):
        analyse(table, stop)


# align, gaps, stable_margin: unequal values in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_align_takes_the_offset_with_fewer_errors(order):
    pattern = eye.prbs7(127)
    tiled = np.tile(pattern, 6)
    first, second = tiled[9:9 + 300], tiled[40:40 + 220]
    received = np.concatenate([first, second] if order == 1 else [second, first])
    offset, errors, _ = lane.align(received, pattern)
    # the longer run matches: at the stream's start, or 220 bits into it
    expected = 9 if order == 1 else (9 - 220) % 127
    assert offset == expected
    assert errors == int(np.sum(received != np.tile(pattern, 8)[expected:expected + received.size]))


@pytest.mark.parametrize("order", [1, -1])
def test_gaps_take_the_least_on_each_side(order):
    transitions = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    instants = np.array([0.3, 1.8, 2.5])[::order]
    # before: 0.3, 0.8, 0.5; after: 0.7, 0.2, 0.5
    assert lane.gaps(transitions, instants) == pytest.approx((0.3, 0.2))


@pytest.mark.parametrize("order", [1, -1])
def test_stable_margin_with_unequal_sides(order):
    transitions = np.array([0.0, 1.0, 2.0, 3.0])
    starts, ends = np.array([0.25, 2.1])[::order], np.array([0.6, 2.75])[::order]
    # margins: min(0.25, 0.4) and min(0.1, 0.25)
    assert lane.stable_margin(transitions, starts, ends) == pytest.approx(0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_combine_adds_counts_and_keeps_the_worst(order):
    first = {"errors": 1, "bits": 264, "int_eye_mv": 80.0, "model_eye_mv": 90.0, "eye_agreement_pct": 12.5,
             "energy_pj_per_bit": 10.0, "des_setup_margin_ps": 250.0}
    second = {"errors": 0, "bits": 256, "int_eye_mv": 100.0, "model_eye_mv": 70.0, "eye_agreement_pct": 30.0,
              "energy_pj_per_bit": 12.0, "des_setup_margin_ps": 240.0}
    first |= {name: 1.0 * k for k, name in enumerate(lane.SPLIT)}
    second |= {name: 3.0 * k for k, name in enumerate(lane.SPLIT)}
    combined = lane.combine([first, second][::order])
    # the split's parts averaged (2, 4, 6, ... mV), and its rest what they leave of the least eyes' gap
    assert [combined[name] for name in lane.SPLIT] == pytest.approx([2.0 * k for k in range(len(lane.SPLIT))])
    assert combined["split_rest_mv"] == pytest.approx(70.0 - 80.0 - 2.0 * sum(range(len(lane.SPLIT))))
    assert combined["errors"] == 1 and combined["bits"] == 520
    assert combined["int_eye_mv"] == 80.0 and combined["model_eye_mv"] == 70.0
    # taken again between the least eyes, not the worse of the two runs' own
    assert combined["eye_agreement_pct"] == pytest.approx(12.5)
    assert combined["energy_pj_per_bit"] == pytest.approx(11.0)
    assert combined["des_setup_margin_ps"] == 240.0


def test_analyse_tail_fails_when_the_tail_leaves_the_pads_on_the_zeros():
    table, *_ = pulse_table(0)
    quiet = table["time"] > pulses.TAIL_START + pulses.TRAVEL
    table["padp"], table["padn"] = table["padp"].copy(), table["padn"].copy()
    table["padp"][quiet], table["padn"][quiet] = 1.2 + PAD_ZEROS / 2, 1.2 - PAD_ZEROS / 2
    with pytest.raises(spice_run.SimulationFailed, match="does not lift"):
        pulses.analyse_tail(table, VDD, pulses.TAIL_START)


def test_analyse_tail_fails_on_a_deck_that_ends_before_its_tail_is_measured():
    table, *_ = pulse_table(0)
    short = table["time"] < pulses.TAIL_START + pulses.TRAVEL + pulses.TAIL_SETTLE + 1e-9
    table = {name: values[short] for name, values in table.items()}
    with pytest.raises(spice_run.SimulationFailed):
        pulses.analyse_tail(table, VDD, pulses.TAIL_START)


def test_analyse_pulses_fails_on_a_deck_that_ends_before_the_last_cursor():
    table, launches, *_ = pulse_table(2)
    short = table["time"] < launches[-1] + pulses.TRAVEL + 1.5e-9
    table = {name: values[short] for name, values in table.items()}
    with pytest.raises(spice_run.SimulationFailed, match="last cursor"):
        pulses.analyse_pulses(table, VDD, launches)


def test_launch_times_cover_each_phase_once_in_their_decks():
    launches = pulses.launch_times()
    assert len(launches) == pulses.PHASES == 10
    steps = round(fixture.PERIOD / pulses.PHASE_STEP)
    phases = sorted(round(launch / pulses.PHASE_STEP) % steps for _, launch in launches)
    assert phases == list(range(10))
    for deck in range(pulses.PULSE_DECKS):
        times = [launch for k, launch in launches if k == deck]
        assert times[0] == pulses.PULSE_STARTS[deck]
        assert np.diff(times) == pytest.approx(pulses.PULSE_SPACING + pulses.PHASE_STEP)


def test_a_pulse_deck_covers_each_pulse_as_far_as_the_model_takes_it():
    from model import params
    launches = [launch for _, launch in pulses.launch_times()]
    stop = pulses.deck_stop(launches)
    assert stop >= launches[-1] + pulses.TRAVEL + params.PULSE_AFTER
    assert stop >= launches[-1] + pulses.TRAVEL + 0.6 * pulses.PULSE_SPACING
