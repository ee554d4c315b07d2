"""The corner's block runs, from which the model's parameters come, and the parameter file built from them."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

import frontend
import pulses
import sampler_char
import taps
from model import params as lane_params
from pulses import PRE_CURSORS, REFERENCE, TRAVEL

NOISE_AT_INTEGRATOR = 1.5e-3
JITTER_RMS = 2e-12


def measure_corner(setting):
    """The block runs that the model's parameters come from, three at a time: the transistor pulse run, the
    front end's transfer at every code and the samplers; then the summer's gain and tap weights."""
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {"pulses": pool.submit(pulses.run, setting), "transfer": pool.submit(frontend.transfer, setting, (REFERENCE["CTLE"], REFERENCE["GAIN"])),
                "samplers": pool.submit(sampler_char.characterise, setting)}
        runs = {name: job.result() for name, job in jobs.items()}
    runs["taps"] = taps.run(setting, runs["pulses"]["front_cm"])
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
    measured = runs["pulses"] | {"travel": TRAVEL, "best": best_launch(runs["pulses"])}
    params = lane_params.build(setting.corner, command, measured, runs["taps"], runs["transfer"],
                               sampler_inputs(runs["samplers"]), REFERENCE, noise=NOISE_AT_INTEGRATOR,
                               jitter=JITTER_RMS)
    path = setting.folder / "lane_params.json"
    lane_params.write(path, params)
    return lane_params.read(path), path, measured["best"]


def best_launch(measured):
    """The launch phase at which the main cursor stands highest above what no tap reaches: the pre-cursor and
    the cursors past C3. The bench has no clock recovery, so it sends the lane's data at that phase."""
    scores = [main[PRE_CURSORS] - np.abs(main[:PRE_CURSORS]).sum() - np.abs(main[PRE_CURSORS + 4:]).sum()
              for main, _ in measured["cursors"]]
    return int(np.argmax(scores))

