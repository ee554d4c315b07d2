"""The logic bench's own figures: the first post-cursor that the T3 cases lay over a model, the early sampler's
reach beyond which OFFSET must fail, and the model's best tap code that the T3 cases are judged against."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "logic" / "tb"), str(ROOT)]

import logic  # noqa: E402
from model.lane_model import LaneModel, load_params  # noqa: E402

SYNTHETIC = "tests/cases/lane_params_synthetic.json"
PINS = {"CTLE": 3, "GAIN": 16, "PRE": 0, "C1": 0, "C2": 0, "C3": 0, "TME": 16, "TMO": 16, "TEE": 16, "TEO": 16,
        "MGE": 0, "MGO": 0, "MW": 0, "CAL": 0, "SEL": 0}


def trained_at(pins):
    """A training that ended in DONE and ran clean, with these codes on the pins."""
    return {"trainings": [{"done": 1, "state": "DONE", "cause": "NONE", "detail": 0, "busy": 0,
                           "run_words": logic.RUN_WORDS, "run_errors": 0, "pins": pins, "registers_at_end": {}}]}


def test_first_post_cursor_is_set_at_one_instant_only():
    params = json.loads((ROOT / SYNTHETIC).read_text())
    override = logic._first_post_cursor(SYNTHETIC, "early", 12.5)
    table, before = np.array(override["cursors_mv"]["early"]), np.array(params["cursors_mv"]["early"])
    h1 = params["pre_cursors"] + 1
    assert set(override["cursors_mv"]) == {"early"}
    assert np.all(table[..., h1] == 12.5)
    assert np.array_equal(np.delete(table, h1, axis=-1), np.delete(before, h1, axis=-1))


def test_early_reach_is_the_trim_span_with_the_integrator_and_the_offset_code(tmp_path):
    params = json.loads((ROOT / SYNTHETIC).read_text())
    shift = [0.0] * 32
    shift[0], shift[31] = 30.0, -40.0
    params["samplers"]["early_o"]["trim_shift_mv"] = shift
    params["integrator_offset_mv"]["odd"] = [9.0, -3.0]
    params["margin_lsb_mv"]["second_half"] = [7.0, -0.1]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    assert logic._early_odd_whole_reach(path) == pytest.approx(40.0 + 3.0 + 3.1)
    with pytest.raises(FileNotFoundError):
        logic._early_odd_whole_reach(tmp_path / "none.json")


@pytest.mark.parametrize("best", [2, 9])
def test_model_eye_peaks_where_the_tap_cancels_half_the_first_post_cursor(best):
    params = load_params(ROOT / SYNTHETIC)
    weight = params["taps"]["c1"]["lsb_mv"][0]
    model = LaneModel(params, overrides=logic._first_post_cursor(SYNTHETIC, "main", 2 * best * weight))
    eyes = logic.model_eyes(model, PINS, "C1", "main")
    assert int(np.argmax(eyes)) == best
    assert eyes[best] - eyes[best + 1] == pytest.approx(weight, rel=0.01)
    assert eyes[best] - eyes[best - 1] == pytest.approx(weight, rel=0.01)


def test_tap_end_check_takes_the_end_only_where_it_is_the_best():
    params = load_params(ROOT / SYNTHETIC)
    weight = params["taps"]["c1"]["lsb_mv"][0]
    inside = logic._first_post_cursor(SYNTHETIC, "main", 2 * 3 * weight)    # best 3, 6 mV above 0 (step 7 mV)
    assert logic.check_tap_end(trained_at({**PINS, "C1": 3}), params, "C1", "main", inside, "inside")[0] == []
    assert logic.check_tap_end(trained_at({**PINS, "C1": 0}), params, "C1", "main", inside, "inside")[0]
    assert logic.check_tap_end(trained_at({**PINS, "C1": 6}), params, "C1", "main", inside, "inside")[0]
    # the same first post-cursor does not make a case whose best is 0
    assert logic.check_tap_end(trained_at({**PINS, "C1": 0}), params, "C1", "main", inside, "zero")[0]

    none = logic._first_post_cursor(SYNTHETIC, "early", 0.0)
    assert logic.check_tap_end(trained_at(dict(PINS)), params, "PRE", "early", none, "zero")[0] == []
    assert logic.check_tap_end(trained_at({**PINS, "PRE": 2}), params, "PRE", "early", none, "zero")[0]
    with pytest.raises(KeyError):
        logic.check_tap_end(trained_at({k: v for k, v in PINS.items() if k != "C1"}), params, "C1", "main",
                            inside, "inside")


def _with_margin_curve(params, second_main):
    """params with a large-signal table whose margin DAC's second half at the main instant is second_main at
    the codes -31, -16, -8, 0, 8, 16, 31 (mV), the first half and the early instant on their LSB."""
    codes = [-31, -16, -8, 0, 8, 16, 31]
    first = params["margin_lsb_mv"]["first_half"]
    second = params["margin_lsb_mv"]["second_half"]
    params = dict(params)
    params["large_signal"] = {
        "summer": {"input_mv": [0.0, 100.0, 200.0], "main_mv": [0.0, 100.0, 200.0], "early_mv": [0.0, 100.0, 200.0]},
        "margin_dac": {"codes": codes,
                       "first_half": {"main_mv": [c * first[0] for c in codes], "early_mv": [c * first[1] for c in codes]},
                       "second_half": {"main_mv": second_main, "early_mv": [c * second[1] for c in codes]}}}
    return params


def test_residual_reads_the_offset_code_on_the_dac_curve_when_the_file_has_one():
    params = load_params(ROOT / SYNTHETIC)
    pins = {**PINS, "MW": 2, "MGE": 12, "MGO": -4}
    lsb = params["margin_lsb_mv"]["second_half"][0]
    linear = logic.residual_mv(params, "main_e", 16, 0.0, pins)
    # a curve bent below its LSB at 8 and 16: code 12 reads 30 + (70 - 30) / 2 = 50 mV, not 12 LSBs
    bent = _with_margin_curve(params, [-140.0, -70.0, -30.0, 0.0, 30.0, 70.0, 140.0])
    on_curve = logic.residual_mv(bent, "main_e", 16, 0.0, pins)
    assert on_curve - linear == pytest.approx(12 * lsb - 50.0, abs=1e-6)
    # the odd path at -4 reads half of -30 mV
    odd_linear = logic.residual_mv(params, "main_o", 16, 0.0, pins)
    odd_curve = logic.residual_mv(bent, "main_o", 16, 0.0, pins)
    assert odd_curve - odd_linear == pytest.approx(-4 * lsb + 15.0, abs=1e-6)
    # without MW's second half the code adds nothing, curve or not
    first_only = {**pins, "MW": 0}
    assert logic.residual_mv(bent, "main_e", 16, 0.0, first_only) == pytest.approx(
        logic.residual_mv(params, "main_e", 16, 0.0, first_only))
