"""Slow and fast variants of the synthetic lane parameters, for the logic's bench until the model bench
writes measured corner files. No circuit stands behind them: the chain's gain, the front end's speed, the
DAC and trim currents and the samplers' offsets are scaled the way a slow or a fast corner moves them."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import params as lane_params  # noqa: E402

SOURCE = "tests/cases/lane_params_synthetic.json"

# gain of the chain, post-cursors against the main cursor, DAC and trim currents, sampler offsets (mV)
CORNERS = {
    "ss": {"gain": 0.70, "post": 1.15, "current": 0.85,
           "offsets": {"main_e": 4.0, "early_e": -3.5, "main_o": -5.0, "early_o": 2.5}},
    "ff": {"gain": 1.30, "post": 0.90, "current": 1.15,
           "offsets": {"main_e": -3.0, "early_e": 2.0, "main_o": 3.5, "early_o": -1.5}},
}


def variant(base, corner):
    scale = CORNERS[corner]
    params = lane_params.merge(base, {})
    pre = int(params["pre_cursors"])
    for instant in ("main", "early"):
        cursors = np.asarray(params["cursors_mv"][instant], dtype=float) * scale["gain"]
        cursors[..., pre + 1:] *= scale["post"]
        params["cursors_mv"][instant] = cursors
    params["long_run_mv"] = np.asarray(params["long_run_mv"], dtype=float) * scale["gain"]
    params["integrator_gain"] = params["integrator_gain"] * scale["gain"]
    for tap in params["taps"].values():
        tap["lsb_mv"] = np.asarray(tap["lsb_mv"], dtype=float) * scale["current"]
        tap["pedestal_mv"] = np.asarray(tap["pedestal_mv"], dtype=float) * scale["current"]
    for half in ("first_half", "second_half"):
        params["margin_lsb_mv"][half] = np.asarray(params["margin_lsb_mv"][half], dtype=float) * scale["current"]
    for name, sampler in params["samplers"].items():
        sampler["offset_mv"] = scale["offsets"][name]
        sampler["trim_shift_mv"] = np.asarray(sampler["trim_shift_mv"], dtype=float) * scale["current"]
    params["corner"] = f"synthetic {corner}"
    params["source"] = f"{base['source']}; scaled to a {corner} corner by the logic's corner generator"
    params["generated_by"] = "python tests/cases/logic_corner_params.py"
    return params


def main():
    base = lane_params.read(ROOT / SOURCE)
    for corner in CORNERS:
        path = ROOT / "tests" / "cases" / f"logic_params_{corner}.json"
        lane_params.write(path, variant(base, corner))
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
