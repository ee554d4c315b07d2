"""Draws the integrator's samples of a lane run against the bits sent (the sampled eye), as a PNG.

Usage: python benches/plot_lane.py RUN_FOLDER OUT.png "caption naming the run"
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parent.parent)]

import lane  # noqa: E402
import probes  # noqa: E402
import spice_run  # noqa: E402
from model import eye  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    folder, out, caption = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    table = spice_run.read_table(folder / "lane.dat", bare=True)
    vdd = float(np.max(table["xlane.ck"]))
    times, main_values, _, _ = probes.path_samples(table, vdd)
    keep = times > lane.COMPARE_FROM
    times, main_values = times[keep], main_values[keep]
    _, errors, sent = lane.align((main_values > 0).astype(int), eye.prbs7(127))
    height = eye.eye_height(main_values, sent)

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for bit, colour in ((1, "tab:blue"), (0, "tab:orange")):
        mine = sent == bit
        axes.plot(times[mine] * 1e9, main_values[mine] * 1e3, ".", color=colour, markersize=3, label=f"bit sent {bit}")
    for level in (height, -height):
        axes.axhline(level * 1e3, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("INTP - INTN at the sampling instant (mV)")
    axes.set_title(f"Integrator samples, eye height {height * 1e3:.1f} mV, {errors} decision errors", fontsize=10)
    axes.legend(loc="center right", fontsize=8)
    figure.text(0.01, 0.01, caption, fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out, dpi=100)


if __name__ == "__main__":
    main()
