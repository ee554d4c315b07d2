#!/usr/bin/env python3
"""The model's worst-case main eye and the summer's compression against GAIN at each corner, taps searched.

    python benches/plot_gain.py OUT.png [--ctle CODE]
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import logic  # noqa: E402
from model.lane_model import LaneModel, load_params  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("png")
    parser.add_argument("--ctle", type=int, default=4)
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (eyes, compression) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                               gridspec_kw={"height_ratios": [3, 2]})
    codes = dict.fromkeys(("PRE", "C1", "C2", "C3", "S2", "S3", "MGE", "MGO", "MW"), 0)
    codes.update(CTLE=args.ctle, TME=16, TEE=16, TMO=16, TEO=16)
    for corner, path in logic.CORNER_PARAMS.items():
        lane = LaneModel(load_params(ROOT / path))
        rows = logic.gain_scan(lane, codes)
        gains = [row[0] for row in rows]
        line, = eyes.plot(gains, [row[1] * 1e3 for row in rows], label=corner)
        best = logic.best_inside(rows)
        eyes.axhline(logic.EYE_SHARE * best[1] * 1e3, color=line.get_color(), linewidth=0.6, linestyle=":")
        compression.plot(gains, [row[2] for row in rows], color=line.get_color())
        print(f"{corner}: eye {rows[0][1] * 1e3:.1f} mV at GAIN 0, {rows[-1][1] * 1e3:.1f} mV at 31; "
              f"compression at the largest value {rows[-1][2]:.2f} dB at 31")
    eyes.set_ylabel("worst-case main eye (mV)")
    eyes.legend(fontsize=8, loc="upper left")
    eyes.set_title(f"Word model with the summer's large-signal curve, CTLE {args.ctle}, taps searched at each GAIN\n"
                   f"dotted: {logic.EYE_SHARE:.0%} of each corner's best; below: at the largest main value", fontsize=8)
    compression.axhline(logic.COMPRESSION_LIMIT_DB, color="grey", linewidth=0.6)
    compression.set_ylabel("summer compression (dB)")
    compression.set_xlabel("GAIN code")
    compression.set_ylim(0, 1.2)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"drew {args.png}")


if __name__ == "__main__":
    main()
