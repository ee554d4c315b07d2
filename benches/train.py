#!/usr/bin/env python3
"""Training of the lane by the real logic (Icarus) closed around the word model, at one parameter file.

    python benches/train.py PARAMS [--seed NAME] [--folder DIR] [--hold TAP=CODE ...] [--png OUT.png]
                            [--overrides FILE] [--dac-scale X]
"""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "logic" / "tb")]

from logic_runs import build, run_closed_loop  # noqa: E402
from model.lane_model import LaneModel, load_params  # noqa: E402

TAPS = ("PRE", "C1", "C2", "C3")
TAP_RANGES = {"PRE": (0, 63), "C1": (0, 63), "C2": (-31, 31), "C3": (-31, 31)}


def lane_codes(pins):
    """The lane's codes as the word model and the fixture take them: C2, C3 as magnitude and sign; MGE, MGO
    and MW the summers' offset codes that training left on the pins (review S2)."""
    codes = {name: pins[name] for name in ("CTLE", "GAIN", "PRE", "C1", "TME", "TEE", "TMO", "TEO",
                                           "MGE", "MGO", "MW")}
    for tap, sign in (("C2", "S2"), ("C3", "S3")):
        codes[tap], codes[sign] = abs(pins[tap]), int(pins[tap] < 0)
    codes.update({"CAL": 0, "SEL": 0})
    return codes


def train(params_path, folder, seed, hold=None, overrides=None):
    """Train at one parameter file, with overrides (model.params keys) laid over it. hold, such as {"PRE": 0},
    presets those taps (C2, C3 signed) and holds them through TAPS (the TAP_HOLD register). Returns done (bool), cause ("" or e.g. "TIMEOUT TAPS"), codes
    left on the lane's pins, training_words (8-bit words from the start of TAPS to DONE), trim_clipped (a bit
    a sampler: main E, main O, early E, early O) and trace (one entry a count window: word, state, codes,
    errors)."""
    hold = {name: int(value) for name, value in (hold or {}).items()}
    for name, value in hold.items():
        if name not in TAP_RANGES:
            raise ValueError(f"hold names no tap: {name} (taps: {', '.join(TAPS)})")
        low, high = TAP_RANGES[name]
        if not low <= value <= high:
            raise ValueError(f"held {name} = {value} is outside {low}..{high}")
    folder = Path(folder).resolve()
    build(folder, "mt_rx_logic")
    case = {"name": "train", "params": str(Path(params_path).resolve()), "seed": str(seed)}
    if hold:
        case["hold"] = hold
    if overrides:
        case["overrides"] = overrides
    finished, result = run_closed_loop(folder / "train", case)
    if not finished:
        raise RuntimeError(f"the closed loop did not finish: see {folder / 'train' / 'log.txt'}")
    training = result["trainings"][0]
    states = ("IDLE", "OFFSET", "CTLE_GAIN", "OFFSET_GAIN", "TAPS", "TRIM_CENTER")
    cause = ""
    if not training["done"]:
        detail = training["detail"]
        if training["cause"] == "TIMEOUT":
            detail = states[detail]
        elif training["cause"] == "OFFSET_RANGE":
            detail = ("main_e", "main_o", "early_e", "early_o")[detail]
        else:
            detail = ""
        cause = f"{training['cause']} {detail}".strip()
    return {"done": bool(training["done"]), "cause": cause, "codes": lane_codes(training["pins"]),
            "training_words": training["training_words"], "trim_clipped": training["trim_clipped"],
            "trace": [{"word": entry["word"], "state": entry["state"], "codes": entry["codes"],
                       "errors": entry["errors"]} for entry in result["trace"]]}


def scaled_dac(overrides, scale):
    """The overrides with the margin DAC's large-signal curve times scale."""
    curves = overrides.get("large_signal")
    if curves is None:
        raise ValueError("--dac-scale needs the large-signal curves among the overrides")
    for half in ("first_half", "second_half"):
        for instant in ("main_mv", "early_mv"):
            curves["margin_dac"][half][instant] = [scale * value for value in curves["margin_dac"][half][instant]]
    return overrides


def plot(outcome, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = outcome["trace"]
    words = [entry["word"] for entry in trace]
    figure, (codes_axis, errors_axis) = plt.subplots(2, 1, figsize=(7.0, 4.6), sharex=True,
                                                     gridspec_kw={"height_ratios": [3, 2]})
    for name in TAPS + ("GAIN",):
        codes_axis.step(words, [entry["codes"][name] for entry in trace], where="post", label=name, linewidth=1)
    codes_axis.set_ylabel("code")
    codes_axis.legend(ncol=3, fontsize=7, loc="upper left", bbox_to_anchor=(0.02, 0.88))
    # with the inputs shorted the checker compares nothing, so only data-mode windows are drawn
    data_mode = [entry for entry in trace if entry["state"] not in ("OFFSET", "OFFSET_GAIN")]
    errors_axis.plot([entry["word"] for entry in data_mode], [entry["errors"] for entry in data_mode], ".",
                     markersize=2, color="black")
    errors_axis.set_ylabel("errors a window")
    errors_axis.set_xlabel("8-bit words since reset")

    # state boundaries
    previous = None
    for entry in trace:
        if entry["state"] != previous:
            for axis in (codes_axis, errors_axis):
                axis.axvline(entry["word"], color="grey", linewidth=0.5)
            codes_axis.text(entry["word"], codes_axis.get_ylim()[1], " " + entry["state"].lower(),
                            fontsize=6, rotation=90, va="top")
            previous = entry["state"]
    codes_axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Train the lane with the logic around the word model.")
    parser.add_argument("params", help="lane parameter file (JSON)")
    parser.add_argument("--seed", default="train", help="readable seed of the model's noise and jitter")
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic" / "train"), help="run folder")
    parser.add_argument("--hold", action="append", default=[], metavar="TAP=CODE",
                        help="preset a tap (PRE, C1, C2, C3) and hold it through training; repeatable")
    parser.add_argument("--png", help="draw the training trace here")
    parser.add_argument("--overrides", help="JSON of parameter keys laid over the file, such as the large-signal curves")
    parser.add_argument("--dac-scale", type=float, help="the margin DAC's curve times this (design runs)")
    args = parser.parse_args()
    overrides = json.loads(Path(args.overrides).read_text()) if args.overrides else None
    if args.dac_scale is not None:
        overrides = scaled_dac(overrides or {}, args.dac_scale)

    hold = {}
    for item in args.hold:
        name, _, value = item.partition("=")
        if not value.lstrip("-").isdigit():
            parser.error(f"--hold takes TAP=CODE, not {item}")
        hold[name.strip().upper()] = int(value)
    outcome = train(args.params, args.folder, args.seed, hold=hold, overrides=overrides)
    print(f"parameters: {args.params}" + (f", overrides {args.overrides}" if args.overrides else "")
          + (f", margin DAC x{args.dac_scale:g}" if args.dac_scale is not None else ""))
    if hold:
        print("held: " + ", ".join(f"{name} {value}" for name, value in hold.items()))
    print(f"ended: {'DONE' if outcome['done'] else 'FAIL ' + outcome['cause']}")
    print("codes: " + ", ".join(f"{name} {value}" for name, value in outcome["codes"].items()))
    print(f"trims whose centre was refused (main E, main O, early E, early O): {outcome['trim_clipped']:04b}")
    print(f"trained = {int(outcome['done'])}")
    print(f"training_words = {outcome['training_words']}")
    model = LaneModel(load_params(args.params), seed=args.seed, overrides=overrides)
    margins = model.worst_case(outcome["codes"])
    print(f"eye_height_mv = {margins['main'] * 1e3:.1f}    (model, peak distortion, trained codes)")
    print(f"early_eye_mv = {margins['early'] * 1e3:.1f}")
    print(f"eye_width_ui = {model.eye_width(outcome['codes']) / (model.ui):.3f}    (model, 1e-12 estimate)")
    print(f"summer_compression_db = {model.compression_db(outcome['codes']):.2f}    (at the largest main value)")
    if args.png:
        name = Path(args.params).name
        held = "".join(f", {tap} held at {value}" for tap, value in hold.items())
        plot(outcome, f"Training around the word model ({name}, seed {args.seed}{held}):\n"
                      f"{'DONE' if outcome['done'] else 'FAIL'}, {outcome['training_words']} words from TAPS on",
             args.png)
        print(f"drew {args.png}")
    return 0 if outcome["done"] else 1


if __name__ == "__main__":
    sys.exit(main())
