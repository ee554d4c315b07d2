"""The logic bench's best eye over GAIN against the summer's compression (review T2)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]

import logic  # noqa: E402
from model.lane_model import LaneModel  # noqa: E402
from model.tests.test_lane_model import PARAMS, flat_cursors, quiet  # noqa: E402


@pytest.mark.parametrize("order", [1, -1])
def test_best_inside_takes_the_largest_eye_within_the_limit_in_either_order(order):
    rows = [(0, 0.10, 0.2), (1, 0.15, 0.9), (2, 0.12, 0.95), (3, 0.30, 1.4)][::order]
    assert logic.best_inside(rows) == (1, 0.15, 0.9)
    assert logic.best_inside(rows, limit_db=2.0) == (3, 0.30, 1.4)
    assert logic.best_inside(rows, limit_db=0.1) is None


def test_end_code_is_flagged_only_while_the_eye_still_rises():
    rising = [(gain, 0.1 + 0.01 * gain, 0.1) for gain in range(32)]
    falling = [(gain, 0.1 - 0.01 * gain, 0.1) for gain in range(32)]
    assert "still rising" in logic.end_code_flag(rising, 31)
    assert logic.end_code_flag(falling, 31) == ""
    assert "rising above" in logic.end_code_flag(rising, 0)
    assert logic.end_code_flag(falling, 0) == ""
    assert logic.end_code_flag(rising, 17) == ""


def test_searched_taps_leave_no_single_tap_that_opens_the_eye_further():
    lane = LaneModel(PARAMS, overrides=quiet())
    codes = {name: 0 for name in ("PRE", "C1", "C2", "C3", "S2", "S3", "MGE", "MGO", "MW")}
    codes.update(CTLE=4, GAIN=18, TME=16, TEE=16, TMO=16, TEO=16)
    best, eye = logic.searched_taps(lane, codes)
    assert eye == pytest.approx(lane.worst_case(best)["main"])
    start = lane.worst_case({**codes, "PRE": 0, "C1": 0})["main"]
    assert eye > start + 10e-3
    for tap, values in (("PRE", range(64)), ("C1", range(64)), ("C2", range(-31, 32)), ("C3", range(-31, 32))):
        for value in values:
            assert lane.worst_case(logic.with_tap(best, tap, value))["main"] <= eye + 1e-9


def test_model_codes_split_the_signed_taps():
    pins = {"CTLE": 4, "GAIN": 9, "PRE": 20, "C1": 3, "C2": -5, "C3": 7, "TME": 16, "TEE": 15, "TMO": 17,
            "TEO": 16, "MGE": -2, "MGO": 0, "MW": 2, "CAL": 0, "SEL": 0}
    codes = logic.model_codes(pins)
    assert (codes["C2"], codes["S2"], codes["C3"], codes["S3"]) == (5, 1, 7, 0)
    assert codes["MGE"] == -2 and "CAL" not in codes


@pytest.mark.parametrize("ctle, flagged", [(0, False), (7, True)])
def test_ctle_end_code_is_flagged_only_while_the_eye_still_rises(ctle, flagged):
    """Cursors that grow with the CTLE code: the eye still rises at 7 and falls towards 0."""
    cursors = flat_cursors([2.0, 200.0, 40.0, 10.0, 5.0, 2.0], [1.0, 90.0, 30.0, 5.0, 2.0, 1.0])
    growth = (1 + 0.05 * np.arange(8))[:, None, None, None]
    cursors = {instant: (np.asarray(table) * growth).tolist() for instant, table in cursors.items()}
    lane = LaneModel(PARAMS, overrides=quiet(cursors_mv=cursors))
    codes = {name: 0 for name in ("PRE", "C1", "C2", "C3", "S2", "S3", "MGE", "MGO", "MW")}
    codes.update(CTLE=ctle, GAIN=18, TME=16, TEE=16, TMO=16, TEO=16)
    assert (logic.ctle_end_flag(lane, codes) != "") == flagged
    assert logic.ctle_end_flag(lane, {**codes, "CTLE": 4}) == ""
