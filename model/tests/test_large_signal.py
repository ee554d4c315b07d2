import copy

import numpy as np
import pytest

from model import params as lane_params
from model.lane_model import LaneModel, SummerResponse
from model.tests.test_lane_model import PARAMS, quiet

CODES = [-31, -16, -8, -1, 0, 1, 8, 16, 31]


def large_signal(main_mv=(0, 200, 380, 600)):
    """A summer of gain 4 that gives 490 mV for 150 mV held and a margin DAC of 3 mV a code up to 8, 2 mV a code
    beyond it, the second half at 0.8 of the first."""
    first = np.array([-70, -40, -24, -3, 0, 3, 24, 40, 70], dtype=float)
    return {"summer": {"input_mv": [0, 50, 100, 200], "main_mv": list(main_mv), "early_mv": [0, 100, 190, 300]},
            "margin_dac": {"codes": list(CODES),
                           "first_half": {"main_mv": first.tolist(), "early_mv": first.tolist()},
                           "second_half": {"main_mv": (0.8 * first).tolist(),
                                           "early_mv": [0.1, -0.2, 0.1, 0.0, 0.0, 0.2, -0.1, 0.0, 0.3]}}}


def with_curves(**changes):
    return LaneModel(PARAMS, overrides=quiet(large_signal=large_signal(), **changes))


# the summer's response

def test_summer_response_is_the_held_input_curve_at_the_linear_value():
    response = SummerResponse([0, 50, 100, 200], [0, 200, 380, 600])
    assert response.gain == pytest.approx(4.0)
    assert response(0.1) == pytest.approx(0.1)
    assert response(0.6) == pytest.approx(0.49)
    assert response(-0.6) == pytest.approx(-0.49)
    # straight on past the last step: 0.55 of the linear value's rise
    assert response(1.0) == pytest.approx(0.71)
    assert response.compression_db(0.6) == pytest.approx(20 * np.log10(0.6 / 0.49))


def test_linear_file_keeps_a_linear_integrator():
    lane = LaneModel(PARAMS, overrides=quiet())
    assert lane.summer[0](0.6) == 0.6
    assert lane.compression_db({"CTLE": 4, "GAIN": 31}) == 0.0


def test_trace_puts_every_value_through_the_response():
    codes = {"CTLE": 4, "GAIN": 31, "PRE": 10, "C1": 5, "C2": 3, "C3": 2}
    linear = LaneModel(PARAMS, seed="same", overrides=quiet()).run(codes, 32)
    shaped = with_curves().run(codes, 32)
    assert np.array_equal(linear["decided_main"], shaped["decided_main"])
    response = SummerResponse([0, 50, 100, 200], [0, 200, 380, 600])
    assert shaped["main"] == pytest.approx([response(value) for value in linear["main"]], abs=1e-12)
    early = SummerResponse([0, 50, 100, 200], [0, 100, 190, 300])
    assert shaped["early"] == pytest.approx([early(value) for value in linear["early"]], abs=1e-12)
    assert np.max(np.abs(linear["main"])) > 0.2


@pytest.mark.parametrize("offset", [60.0, -60.0])
def test_worst_case_compresses_the_side_away_from_the_threshold(offset):
    """A sampler threshold offset either way: the margin is taken on the side of the threshold nearer the
    level, each through the response."""
    codes = {"CTLE": 4, "GAIN": 31, "PRE": 10, "C1": 5, "C2": 3, "C3": 2}
    linear = LaneModel(PARAMS, offsets_mv={"main_e": offset}, overrides=quiet())
    # compressed from 20 mV at the integrator on
    shaped = LaneModel(PARAMS, offsets_mv={"main_e": offset},
                       overrides=quiet(large_signal=large_signal(main_mv=(0, 20, 30, 40))))
    eye = LaneModel(PARAMS, overrides=quiet()).worst_case(codes)["main_e"]
    response = shaped.summer[0]
    threshold = offset * 1e-3
    expected = min(response(eye) - threshold, threshold - response(-eye))
    assert shaped.worst_case(codes)["main_e"] == pytest.approx(expected)
    assert linear.worst_case(codes)["main_e"] == pytest.approx(eye - 60e-3)
    assert shaped.worst_case(codes)["main_e"] != pytest.approx(linear.worst_case(codes)["main_e"], abs=1e-4)


def test_compression_at_the_largest_value():
    lane = with_curves()
    codes = {"CTLE": 4, "GAIN": 31}
    value = lane.largest(codes)
    main, _ = lane.cursors(codes)
    assert value == pytest.approx(np.sum(np.abs(main)) / 2)
    assert lane.compression_db(codes) == pytest.approx(lane.summer[0].compression_db(value))


# the margin DAC's curve

def test_dac_levels_interpolate_the_curve_and_add_the_halves():
    lane = with_curves()
    first = lane.dac_levels({**dict.fromkeys(lane_params_codes(), 0), "MGE": 12, "MGO": -4, "MW": 1})
    assert first[0] == pytest.approx([32e-3, 32e-3])
    assert first[1] == pytest.approx([-12e-3, -12e-3])
    whole = lane.dac_levels({**dict.fromkeys(lane_params_codes(), 0), "MGE": 31, "MGO": 0, "MW": 3})
    assert whole[0] == pytest.approx([70e-3 * 1.8, 70e-3 + 0.3e-3])
    assert whole[1] == pytest.approx([0.0, 0.0])


def test_margin_reach_at_31_is_the_curve_s_not_the_slope():
    lane = with_curves()
    codes = {**dict.fromkeys(lane_params_codes(), 0), "MGE": 31, "MW": 3}
    slope = LaneModel(PARAMS, overrides=quiet()).dac_levels(codes)[0, 0]
    assert lane.dac_levels(codes)[0, 0] == pytest.approx(0.126)
    assert slope == pytest.approx(31 * 14.0e-3)


def lane_params_codes():
    from model.lane_model import CODE_RANGES
    return CODE_RANGES


# the schema

def test_curves_pass_and_merge_onto_a_file_without_them():
    merged = lane_params.merge(PARAMS, {"large_signal": large_signal()})
    assert lane_params.validate(merged)["large_signal"]["summer"]["main_mv"][2] == 380
    with pytest.raises(ValueError, match="no key"):
        lane_params.merge(PARAMS, {"small_signal": {}})


@pytest.mark.parametrize("path", [("summer",), ("summer", "early_mv"), ("margin_dac",), ("margin_dac", "codes"),
                                  ("margin_dac", "second_half"), ("margin_dac", "first_half", "early_mv")])
def test_a_missing_table_is_refused(path):
    curves = large_signal()
    place = curves
    for key in path[:-1]:
        place = place[key]
    del place[path[-1]]
    with pytest.raises(ValueError, match="lacks"):
        lane_params.validate(lane_params.merge(PARAMS, {"large_signal": curves}))


@pytest.mark.parametrize("path, index", [(("summer", "main_mv"), 2), (("summer", "input_mv"), 3),
                                         (("margin_dac", "first_half", "early_mv"), 6),
                                         (("margin_dac", "second_half", "main_mv"), 1)])
def test_a_table_that_does_not_rise_is_refused(path, index):
    curves = large_signal()
    place = curves
    for key in path[:-1]:
        place = place[key]
    place[path[-1]][index] = place[path[-1]][index - 1] - 10
    with pytest.raises(ValueError, match="rise"):
        lane_params.validate(lane_params.merge(PARAMS, {"large_signal": curves}))


def test_the_dac_may_fall_back_by_less_than_its_cells_pedestals():
    curves = large_signal()
    # 140 mV end to end: 5.6 mV back is allowed, 5.7 mV is not
    curves["margin_dac"]["first_half"]["main_mv"][3] = -29.5
    assert lane_params.validate(lane_params.merge(PARAMS, {"large_signal": curves}))
    curves["margin_dac"]["first_half"]["main_mv"][3] = -29.7
    with pytest.raises(ValueError, match="fall back by less than 4% of its whole rise"):
        lane_params.validate(lane_params.merge(PARAMS, {"large_signal": curves}))
    curves = large_signal()
    curves["summer"]["main_mv"][2] = 199.0
    with pytest.raises(ValueError, match="rise at every step"):
        lane_params.validate(lane_params.merge(PARAMS, {"large_signal": curves}))


def test_codes_must_span_the_dac_and_levels_start_at_zero():
    short = large_signal()
    short["margin_dac"]["codes"][-1] = 30
    with pytest.raises(ValueError, match="from -31 to 31"):
        lane_params.validate(lane_params.merge(PARAMS, {"large_signal": short}))
    lifted = large_signal()
    lifted["summer"]["main_mv"][0] = 1.0
    with pytest.raises(ValueError, match="0 at its zero"):
        lane_params.validate(lane_params.merge(PARAMS, {"large_signal": lifted}))
    garbled = large_signal()
    garbled["summer"]["main_mv"] = [0, 200, "x", 600]
    with pytest.raises(ValueError):
        lane_params.validate(lane_params.merge(PARAMS, {"large_signal": garbled}))


def test_build_carries_the_block_runs_in_mv():
    curves = large_signal()
    runs = {"summer": {key.replace("_mv", ""): np.asarray(value) * 1e-3 for key, value in curves["summer"].items()},
            "margin": {half: {"codes": CODES, "main": np.asarray(curves["margin_dac"][half]["main_mv"]) * 1e-3,
                              "early": np.asarray(curves["margin_dac"][half]["early_mv"]) * 1e-3}
                       for half in ("first_half", "second_half")}}
    runs["summer"]["input"] = runs["summer"].pop("input")
    table = lane_params.large_signal_table(runs)
    assert table["summer"]["main_mv"] == pytest.approx([0, 200, 380, 600])
    assert table["margin_dac"]["first_half"]["main_mv"][-1] == pytest.approx(70.0)
    mixed = copy.deepcopy(runs)
    mixed["margin"]["second_half"]["codes"] = CODES[::-1]
    with pytest.raises(ValueError, match="different codes"):
        lane_params.large_signal_table(mixed)
