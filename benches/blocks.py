"""The corner's block runs, from which the model's parameters come, and the parameter file built from them."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

import frontend
import large_signal
import pulses
import sampler_char
import taps
from model import params as lane_params
from pulses import PRE_CURSORS, REFERENCE, TRAVEL

NOISE_AT_INTEGRATOR = 1.5e-3
JITTER_RMS = 2e-12


# The corner's block runs: a name, and the call that runs it given the setting and the runs named before it
# (futures, each read with result()). All start together; a run waits only for what it reads, and ngspice runs
# at most spice_run.slots decks at once.
BLOCK_RUNS = [
    ("pulse_tail", lambda setting, runs: pulses.balanced_run(setting)),
    ("pulses", lambda setting, runs: pulses.run(setting)),
    ("transfer", lambda setting, runs: frontend.transfer(setting, (REFERENCE["CTLE"], REFERENCE["GAIN"]))),
    ("samplers", lambda setting, runs: sampler_char.characterise(setting)),
    ("large", lambda setting, runs: large_signal.measure(setting, REFERENCE)),
    ("taps", lambda setting, runs: taps.run(setting, runs["pulse_tail"].result()["front_cm"])),
]


def measure_corner(setting, block_runs=BLOCK_RUNS):
    """The block runs that the model's parameters come from: {name: result}. The pulse run's figures are its
    decks' and its balanced deck's together."""
    runs = {}
    with ThreadPoolExecutor(max_workers=len(block_runs)) as pool:
        for name, call in block_runs:
            runs[name] = pool.submit(call, setting, runs)
        done = {name: job.result() for name, job in runs.items()}
    tail = done.pop("pulse_tail")
    done["pulses"] = done["pulses"] | {name: value for name, value in tail.items() if name != "cpu"}
    return done


def sampler_inputs(characterised):
    """The StrongARM block run's figures as the model's parameters take them, in volts: the threshold at
    code 16, how far each code lowers it, the memory (positive leans towards repeating) and the noise."""
    return {instant: {"offset": figures["offset_mv"] * 1e-3,
                      "trim_shift": -np.asarray(figures["trim_shift_mv"], dtype=float) * 1e-3,
                      "hysteresis": figures["hysteresis_mv"] * 1e-3,
                      "noise": figures["noise_mv_rms"] * 1e-3}
            for instant, figures in ((name, characterised[name]) for name in ("early", "main"))}


def model_parameters(setting, runs, command):
    """The corner's parameter file, written and read back: (parameters, its path, the pulse run's figures seen
    at the launch chosen for the lane)."""
    measured = pulses.seen_at(runs["pulses"], best_launch(runs["pulses"])) | {"travel": TRAVEL}
    params = lane_params.build(setting.corner, command, measured, runs["taps"], runs["transfer"],
                               sampler_inputs(runs["samplers"]), REFERENCE, noise=NOISE_AT_INTEGRATOR,
                               jitter=JITTER_RMS, large=runs["large"])
    path = setting.folder / "lane_params.json"
    lane_params.write(path, params)
    return lane_params.read(path), path, measured


def best_launch(measured):
    """The launch phase at which the main cursor stands highest above what no tap reaches: the pre-cursor and
    the cursors past C3. The bench has no clock recovery, so it sends the lane's data at that phase."""
    scores = [main[PRE_CURSORS] - np.abs(main[:PRE_CURSORS]).sum() - np.abs(main[PRE_CURSORS + 4:]).sum()
              for main, _ in measured["cursors"]]
    return int(np.argmax(scores))

