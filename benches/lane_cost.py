"""The cost of the lane's decks against the reference decks (the same runs as they were before their cost was cut),
side by side at tt on the same bits, codes and seeds.

    python benches/lane_cost.py lane [--bits N]   one short lane run: CPU ratio, DOUT and early decisions, samples
    python benches/lane_cost.py pulses            the pulse run: CPU ratio, cursors, offsets, common mode
    python benches/lane_cost.py taps              the tap runs, one after another against side by side (the same
                                                  decks): CPU, gain, weights, pedestals

A design aid, run outside the sign-off command (tt only); each form's CPU is its own decks' as spice_run measures it.
"""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import lane  # noqa: E402
import pulses  # noqa: E402
import spice_run  # noqa: E402
import taps  # noqa: E402
from fixture import UI  # noqa: E402
from probes import instants, path_samples, statistics  # noqa: E402
from setting import Setting, codes_with, show  # noqa: E402

# the tt codes that the logic trained on the model of this design (see the README's results), and a launch phase
# on the open eye at those codes
CODES = codes_with({"CTLE": 4, "GAIN": 13}, {"cpre": 16, "c1": 4, "c2": 1, "c3": 3})
LAUNCH = 1.35e-9
PARAMS = ROOT / "tests" / "cases" / "lane_params_tt.json"
SETTLED = 6e-9            # samples compared from here on; the last period before the stop is left out
DECKS_AT_ONCE = 3


def cost(setting, names):
    """CPU seconds, time points and Newton iterations of the decks named."""
    totals = {"cpu_s": sum(spice_run.spent[name] for name in names)}
    for name in names:
        for key, value in statistics((setting.folder / f"{name}.log").read_text()).items():
            totals[key] = totals.get(key, 0.0) + value
    return totals


def show_costs(setting, reference, new):
    """The two forms' costs and their ratios."""
    costs = {"reference": cost(setting, reference), "new": cost(setting, new)}
    for form, figures in costs.items():
        for key, value in figures.items():
            show(f"{key}_{form}", value)
    show("cpu_ratio", costs["new"]["cpu_s"] / costs["reference"]["cpu_s"], "new over reference, whole decks")
    show("iterations_ratio", costs["new"]["iterations"] / costs["reference"]["iterations"], "new over reference")
    return costs


def both(first, second):
    """Two calls side by side: their results."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(first), pool.submit(second)]
        return [job.result() for job in jobs]


def matched(reference, new, vdd, stop):
    """Integrator samples at the main and early instants of both runs, paired by instant."""
    t_ref, main_ref, early_ref, _ = path_samples(reference, vdd)
    t_new, main_new, early_new, _ = path_samples(new, vdd)
    keep = (t_ref > SETTLED) & (t_ref < stop - 2 * UI)
    index = np.array([np.argmin(np.abs(t_new - t)) for t in t_ref[keep]])
    if index.size == 0:
        raise spice_run.SimulationFailed("no integrator samples to compare")
    return {"instant_ps": np.abs(t_new[index] - t_ref[keep]) * 1e12,
            "main_mv": (main_new[index] - main_ref[keep]) * 1e3, "early_mv": (early_new[index] - early_ref[keep]) * 1e3,
            "main_ref": main_ref[keep], "main_new": main_new[index]}


def words(table, vdd, stop):
    rises = instants(table, "wclk", vdd)
    rises = rises[(rises > SETTLED) & (rises < stop - UI)]
    return np.array([[np.interp(t, table["time"], table[f"dout_{n}"]) > vdd / 2 for n in range(8)] for t in rises]).astype(int)


def compare_lane(setting, bits):
    gain = json.loads(PARAMS.read_text())["integrator_gain"]
    sigma = lane.noise_scale(setting, gain, CODES)
    (ref, stop, cpu_ref), (new, _, cpu_new) = both(
        lambda: lane.lane_deck(setting, LAUNCH, CODES, sigma, bits, "cost_reference", reference=True),
        lambda: lane.lane_deck(setting, LAUNCH, CODES, sigma, bits, "cost_new"))
    pairs = matched(ref, new, setting.vdd, stop)
    dout_ref, dout_new = words(ref, setting.vdd, stop), words(new, setting.vdd, stop)
    if dout_ref.shape != dout_new.shape or dout_ref.size == 0:
        raise spice_run.SimulationFailed("the two runs gave different numbers of words")
    early = {}
    for name, table in (("reference", ref), ("new", new)):
        t, _, _, paths = path_samples(table, setting.vdd)
        t, paths = t[(t > SETTLED) & (t < stop - 2 * UI)], paths[(t > SETTLED) & (t < stop - 2 * UI)]
        early[name] = np.array([np.interp(x + UI / 2, table["time"], table[f"xlane.xp{p}.qe"]) > setting.vdd / 2
                                for x, p in zip(t, paths)])
    print(f"lane, {bits} bits of PRBS7 at tt, launch {LAUNCH * 1e9:g} ns, {stop * 1e9:.2f} ns a run")
    show_costs(setting, ["cost_reference"], ["cost_new"])
    show("cpu_s_per_bit_reference", cpu_ref / (stop / UI))
    show("cpu_s_per_bit_new", cpu_new / (stop / UI))
    show("words_compared", dout_ref.shape[0], f"8-bit words at WCLK after {SETTLED * 1e9:g} ns")
    show("dout_bits_differ", int(np.sum(dout_ref != dout_new)))
    show("early_decisions_differ", int(np.sum(early["reference"] != early["new"])), f"of {early['new'].size}")
    report_samples(pairs)


def report_samples(pairs):
    show("samples_compared", pairs["main_mv"].size, "main instants of both paths")
    show("instant_shift_max_ps", pairs["instant_ps"].max())
    show("main_diff_max_mv", np.abs(pairs["main_mv"]).max(), "integrator at the main instant, new less reference")
    show("main_diff_rms_mv", np.sqrt(np.mean(pairs["main_mv"] ** 2)))
    show("early_diff_max_mv", np.nanmax(np.abs(pairs["early_mv"])), "integrator at the early instant")
    show("main_signs_differ", int(np.sum(np.sign(pairs["main_ref"]) != np.sign(pairs["main_new"]))))


def compare_pulses(setting):
    def new():
        tail = pulses.balanced_run(setting)
        return pulses.run(setting) | {name: value for name, value in tail.items() if name != "cpu"} | {"cpu": tail["cpu"]}

    before = dict(spice_run.spent)
    ref, found = both(lambda: pulses.reference_run(setting), new)
    spent = {name: cpu for name, cpu in spice_run.spent.items() if name not in before}
    new_decks = [name for name in spent if name != "pulses_reference"]
    print("pulse run at tt, reference codes, ten phases: reference one deck, new "
          + ", ".join(f"{name} {spent[name]:.0f} s" for name in new_decks))
    show_costs(setting, ["pulses_reference"], new_decks)
    show("cpu_s_longest_new", max(spent[name] for name in new_decks))
    cursors = np.array([[np.subtract(b, a) for a, b in zip(one, two)] for one, two in zip(ref["cursors"], found["cursors"])])
    show("cursor_diff_max_mv", np.abs(cursors).max() * 1e3, "every launch, main and early, h-1 .. h4")
    show("main_cursor_diff_max_mv", np.abs(cursors[:, 0]).max() * 1e3)
    show("window_start_diff_max_ps", np.abs(np.subtract(ref["window_starts"], found["window_starts"])).max() * 1e12)
    for k, label in ((0, "main"), (1, "early")):
        show(f"offset_{label}_reference_mv", ref["offset"][k] * 1e3)
        show(f"offset_{label}_new_mv", found["offset"][k] * 1e3)
    show("front_cm_diff_mv", (found["front_cm"] - ref["front_cm"]) * 1e3)
    show("clock_delay_diff_ps", (found["clock_delay"] - ref["clock_delay"]) * 1e12)


def compare_taps(setting):
    front_cm = 1.2
    before = dict(spice_run.spent)
    ref, found = both(lambda: taps.run(setting, front_cm, reference=True), lambda: taps.run(setting, front_cm))
    spent = {name: cpu for name, cpu in spice_run.spent.items() if name not in before}
    print(f"tap runs at tt, inputs at {front_cm} V: the same decks, reference one after another, new side by side")
    show_costs(setting, [name for name in spent if "reference" in name], [name for name in spent if "reference" not in name])
    show("gain_diff_pct", (found["gain"] / ref["gain"] - 1) * 100)
    worst = max(abs(b - a) / abs(a) for tap in ref["weights"] for a, b in zip(ref["weights"][tap], found["weights"][tap])
                if abs(a) > 1e-4)
    show("weight_diff_max_pct", worst * 100, "every tap and the margin, both instants, weights above 0.1 mV")
    show("pedestal_diff_max_mv", np.abs(np.subtract(found["pedestal"], ref["pedestal"])).max() * 1e3)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("what", choices=("lane", "pulses", "taps"))
    parser.add_argument("--bits", type=int, default=60)
    parser.add_argument("--folder", default=str(ROOT / "build" / "lane_cost"))
    args = parser.parse_args()
    args.corner, args.behavioural = "tt", None
    setting = Setting(args)
    spice_run.slots = spice_run.Slots(DECKS_AT_ONCE)
    try:
        {"lane": lambda: compare_lane(setting, args.bits), "pulses": lambda: compare_pulses(setting),
         "taps": lambda: compare_taps(setting)}[args.what]()
    except (spice_run.SimulationFailed, ValueError, KeyError) as failure:
        sys.exit(f"lane_cost.py: {failure}")


if __name__ == "__main__":
    main()
