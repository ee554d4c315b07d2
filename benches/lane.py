"""The model and lane benches: the corner's block runs, the model, then (lane) the whole transistor lane."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import blocks  # noqa: E402
import pulses  # noqa: E402
import fixture  # noqa: E402
import spice_run  # noqa: E402
import train as training  # noqa: E402
from blocks import JITTER_RMS, NOISE_AT_INTEGRATOR  # noqa: E402
from fixture import UI, PERIOD  # noqa: E402
from model import eye, lane_model, timing  # noqa: E402
from probes import instants, path_samples, smooth, transient  # noqa: E402
from pulses import PULSE_SPACING, TRAVEL  # noqa: E402
from setting import Setting, show  # noqa: E402

# Lane run: three runs side by side, each of its own part of the pattern, at least 508 bits compared in all
# (176 a run after the warm-up in the sign-off run); three short runs rather than two long ones keep the longest
# single ngspice run short
LANE_BITS = 220
LANE_RUNS = 3
CPRE_OFF_BITS = 200       # the warm-up, then every sequence of PRBS7 once
# The CPRE-off run is read at the integrators only, so it carries the lane without its deserialisers; it runs at
# every corner
CPRE_OFF_CORNERS = ("tt", "ss", "ff")
CAPTURE_CLOCK = "xlane.ckd"
LANE_LAUNCH = 1e-9
COMPARE_FROM = 20e-9
MIN_BITS = 508
SEEDS = {"jitter": 20261219, "noise": 7127}   # each run of the lane adds its index
# ngspice decks at once, block runs and lane runs alike, counted in slots of about 1 GB. ngspice keeps about
# 0.8 MB for each of the kit's transistors (each instance gets its own model), and the extracted summer splits
# every finger into a transistor of its own (283 against 174 in the schematic): a tap deck of four summers and
# the margin DAC's deck take 1.9 to 2.0 GB and two slots, the lane's, pulse and front-end decks 1.0 to 1.2 GB and
# one. Six model and lane benches share the sign-off run with the others, so under the sign-off command they take
# at most DECK_POOL slots together (a pool of lock files in the sign-off run's folder), about 8 GB of the 24 GB
# beside the other benches' decks (up to 2.9 GB each; 23.7 GB in all at the peak of a clean-clone run with 8
# slots and the GCA deck at 5 GB), the drawn summer's run and the tests; with ten decks of
# any size, design runs of two lane benches at once outgrew the memory and ngspice was killed. A bench alone, as a
# fault's rerun is, takes up to DECKS_AT_ONCE slots, and the lane's four runs go together.
DECKS_AT_ONCE = 6
DECK_POOL = 7
DECK_WEIGHTS = (("taps", 2), ("margin_dac_codes", 2))
# Waiting decks take free slots in this order, in the bench and in the pool. The pulse deck is the longest block
# run and the lane's runs wait for it; the lane's runs are the longest decks of all; the small decks unblock
# other block runs; the front-end deck is long at ff.
DECK_RANKS = (("front_cm", 0), ("sampler_noise", 0), ("pulses", 0), ("noise", 0), ("lane", 0),
              ("frontend", 1), ("pulse_tail", 1), ("sampler_char", 2))
# In the pool every deck of a lane bench goes before a model bench's: the lane bench's long runs wait for its
# block runs, and nothing waits for the model bench's. The shift clears the rank that Slots gives a lane bench's
# unlisted decks (one past its highest).
MODEL_RANKS = tuple((prefix, rank + max(rank for _, rank in DECK_RANKS) + 2) for prefix, rank in DECK_RANKS)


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


def lane_deck(setting, launch, codes, sigma, count, name, start=0, run=0, reference=False, integrators_only=False):
    """PRBS7 from bit start of its period, from the transmitter through the channel into the lane, clocks with
    seeded jitter, pad noise; run numbers the seeds of runs side by side. The transmitter, the clocks and the
    noise are B sources through the points of their PWL form (probes.smooth); reference writes them as PWL
    sources and runs the deck with the options it had before its cost was cut (benches/lane_cost.py).
    integrators_only carries the lane without its deserialisers, for a run read at the integrators alone."""
    bits = sent_bits(count, start)
    stop = launch + count * UI
    jitter = np.random.default_rng(SEEDS["jitter"] + run).standard_normal(int(stop / (UI / 2)) + 8) * JITTER_RMS
    sources = fixture.tx_sources(bits, launch) + fixture.clock_sources(stop, lambda n: jitter[n])
    sources += fixture.noise_sources(sigma, stop, np.random.default_rng(SEEDS["noise"] + run), NOISE_STEP)
    body = (sources if reference else smooth(sources)) + fixture.board(setting.cell("mt_term"))
    body += fixture.supplies() + fixture.code_sources(codes)
    if integrators_only:
        lane = pulses.lane_to_samplers(setting)
        body = [f'.include "{lane}"'] + body + fixture.lane_instance(cell="mt_lane_samplers")
        table, cpu = transient(setting, name, body, stop, saved=pulses.SAVED, reference=reference)
    else:
        body += fixture.lane_instance()
        table, cpu = transient(setting, name, body, stop, ["i(vdd)", "v(ibias)"], reference=reference)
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

    # the model on the very bits the lane was sent, with enough bits before them for its tail and the split
    before, after = around(offset, sent.size, 64, 2)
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

    split = {name: value for name, value in model.items() if name.startswith("split_")}
    return split | {"errors": errors, "bits": received.size, "early_errors": model["lane_early_errors"],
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
SPLIT_NOTES = {"split_gain_mv": "model's eye less the lane's: main cursor (gain and compression)",
               "split_h1_mv": "model's eye less the lane's: first post-cursor left by CPRE and C1",
               "split_h2_mv": "model's eye less the lane's: second post-cursor left by C2",
               "split_h3_mv": "model's eye less the lane's: third post-cursor left by C3",
               "split_tail_mv": "model's eye less the lane's: pre-cursor and cursors past C3",
               "split_offset_mv": "model's eye less the lane's: offset, the larger path's",
               "split_rest_mv": "model's eye less the lane's: what the parts leave of the gap"}
SPLIT = ("split_gain_mv", "split_h1_mv", "split_h2_mv", "split_h3_mv", "split_tail_mv", "split_offset_mv")


def combine(runs):
    """The figures of runs side by side as one run's: counts added, energies, phases and the parts of the
    model's eye gap averaged, every other figure the worst (least) of the runs; the agreement is taken again
    between the least eyes, and what the parts leave of their gap is the split's rest."""
    combined = {}
    for name in runs[0]:
        values = [run[name] for run in runs]
        combined[name] = (sum(values) if name in SUMMED else float(np.mean(values)) if name in AVERAGED + SPLIT
                          else min(values))
    lane_eye, model_eye = combined["int_eye_mv"], combined["model_eye_mv"]
    combined["eye_agreement_pct"] = abs(model_eye - lane_eye) / abs(lane_eye) * 100 if lane_eye != 0 else 1e3
    combined["split_rest_mv"] = model_eye - lane_eye - sum(combined[name] for name in SPLIT)
    return combined


def lane_clock_phase(table, vdd, launch, count, start=0):
    """The lane's clock phase at its own pad: lone ones' rising edges against the nearest CLK rise at the pins."""
    bits = sent_bits(count, start)
    return timing.pad_phase(table["time"], table["padp"] - table["padn"], bits, launch, TRAVEL,
                            instants(table, "clk", vdd), after=COMPARE_FROM)


def show_cpu(group, decks):
    """Each deck's own CPU seconds and their sum."""
    for name, cpu in sorted(decks.items()):
        show(f"cpu_s_{name}", cpu, "ngspice CPU seconds of this deck")
    show(f"cpu_s_{group}", sum(decks.values()), f"ngspice CPU seconds of the {group.replace('_', ' ')}, all decks")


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
    pool = (spice_run.SlotPool(setting.folder.parents[1] / "deck_slots", DECK_POOL)
            if os.environ.get("SIGNOFF_HEADER") else None)
    spice_run.slots = spice_run.Slots(DECKS_AT_ONCE, pool, DECK_RANKS if args.mode == "lane" else MODEL_RANKS,
                                     DECK_WEIGHTS)
    command = f"benches/lane.py {args.mode} at corner {setting.corner}"
    try:
        runs = blocks.measure_corner(setting)
        params, params_path, pulses = blocks.model_parameters(setting, runs, command)
    except (spice_run.SimulationFailed, ValueError) as failure:
        sys.exit(f"lane.py: {failure}")
    if args.params:
        Path(args.params).write_text(params_path.read_text())

    # the real logic closed around the model at this corner; in the lane bench, beside it, the training with CPRE
    # held at 0 (C1 retrained) for the lane's eye ratio
    background = ThreadPoolExecutor(max_workers=1)
    off_training = (background.submit(training.train, params_path, setting.folder / "logic_cpre_off",
                                      seed=f"model-{setting.corner}", hold={"PRE": 0})
                    if args.mode == "lane" and setting.corner in CPRE_OFF_CORNERS else None)
    outcome = training.train(params_path, setting.folder / "logic", seed=f"model-{setting.corner}")
    codes = outcome["codes"]
    model = lane_model.LaneModel(params, seed=f"model-{setting.corner}")
    margins = model.worst_case(codes)
    width = model.eye_width(codes)
    best, taps = pulses["best"], runs["taps"]
    block_decks = dict(spice_run.spent)
    print(f"corner {setting.corner}: training "
          + ("ended in DONE" if outcome["done"] else f"ended in FAIL {outcome['cause']}"))
    print("codes " + " ".join(f"{name}={value}" for name, value in codes.items()))
    show("trained", int(outcome["done"]), "the sequencer closed around the model ended in DONE (1) or not (0)")
    show("training_words", outcome["training_words"], "8-bit words from the start of TAPS to DONE, model")
    show("integrator_gain", taps["gain"], "differential, per volt held at XP - XN over a window")
    for tap, (main_weight, early_weight) in taps["weights"].items():
        show(f"lsb_{tap}_mv", main_weight * 1e3, "at the main instant")
        show(f"lsb_{tap}_early_mv", early_weight * 1e3, "at the early instant")
    show("main_cursor_mv", pulses["cursors"][best][0][blocks.PRE_CURSORS] * 1e3, "reference codes, transistor pulse run")
    show("integrator_offset_mv", pulses["offset"][0] * 1e3, "1100 after the transmitter's midpoint, at a pad mean of zero, both paths, main instant")
    show("model_fit_rms_mv", params["fit"]["rms_error_mv"], "linear integrator against the transistor cursors")
    show("eye_height_mv", margins["main"] * 1e3, "model, peak distortion, trained codes, offsets and memory")
    show("early_eye_mv", margins["early"] * 1e3, "model, peak distortion, trained codes, offsets and memory")
    show("eye_width_ui", width / UI, "model, 1e-12 estimate, 2 ps rms jitter, 1.5 mV rms noise")
    show("margin_reach_mv", model.margin_reach() * 1e3,
         "model: margin DAC at +31 against -31, halved, both halves, main instant, as summer_margin's whole window")
    phase = model_clock_phase(pulses, best)
    show("clock_phase_ps", phase * 1e12, "model: CLK pin rise against the lone ones' rising edges at the drop-1 pad")
    show("clock_buffer_ps", pulses["clock_delay"] * 1e12, "CLK pin to buffered CK, lane load")
    show_cpu("block_runs", block_decks)
    if args.mode == "model":
        background.shutdown()
        return

    count = args.bits or LANE_BITS
    launch = lane_launch(pulses, best)
    try:
        sigma = noise_scale(setting, taps["gain"], codes)
        off = off_training.result() if off_training else None
        background.shutdown()
        if off:
            print("codes with CPRE held at 0 " + " ".join(f"{name}={value}" for name, value in off["codes"].items()))
        starts = [run * (127 // LANE_RUNS) for run in range(LANE_RUNS)]
        with ThreadPoolExecutor(max_workers=LANE_RUNS + 1) as pool:
            jobs = [pool.submit(lane_deck, setting, launch, codes, sigma, count, f"lane{run}", start, run)
                    for run, start in enumerate(starts)]
            off_job = (pool.submit(lane_deck, setting, launch, off["codes"], sigma, CPRE_OFF_BITS, "lane_cpre_off",
                                   integrators_only=True) if off else None)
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
        show(name, value, SPLIT_NOTES.get(name, ""))
    show("c1_trained", codes["C1"], "C1 as the logic trained it")
    show_cpu("lane_runs", {name: cpu for name, cpu in spice_run.spent.items() if name not in block_decks})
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
