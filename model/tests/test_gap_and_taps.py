"""The tap curves, the taps' offset, the margin DAC's reach and the split of the model's eye gap."""
import numpy as np
import pytest

from model import eye
from model import params as lane_params
from model.front_end import align
from model.lane_model import CODE_RANGES, LaneModel, gap_split
from model.tests.test_large_signal import large_signal
from model.tests.test_lane_model import PARAMS, quiet

# CPRE 0.5 mV a code up to 4, then 1.0 mV a code to 12, 1.1 to 32; offsets -0.1 mV a code at both instants
CPRE = {"codes": [4, 12, 32], "main_mv": [2.0, 10.0, 32.0], "early_mv": [1.0, 5.0, 16.0],
        "offset_main_mv": [-0.4, -1.2, -3.2], "offset_early_mv": [-0.4, -1.2, -3.2]}
# C2 1.5 mV a code at 2, then 1.25 mV a code on; no offset
C2 = {"codes": [2, 16], "main_mv": [3.0, 20.5], "early_mv": [1.5, 10.25],
      "offset_main_mv": [0.0, 0.0], "offset_early_mv": [0.0, 0.0]}


def codes(**given):
    return {**dict.fromkeys(CODE_RANGES, 0), "TME": 16, "TEE": 16, "TMO": 16, "TEO": 16} | given


def with_taps():
    return LaneModel(PARAMS, overrides=quiet(taps={"cpre": {"curve": CPRE}, "c2": {"curve": C2}}))


@pytest.mark.parametrize("code, main, early", [(2, 0.5, 0.25), (4, 0.5, 0.25), (8, 0.75, 0.375), (12, 10 / 12, 5 / 12),
                                               (22, 21 / 22, 10.5 / 22), (42, 43 / 42, 21.5 / 42)])
def test_a_tap_s_weight_is_its_curve_at_the_code_over_the_code(code, main, early):
    weights = with_taps().tap_weights(codes(PRE=code))
    assert weights["cpre"] == pytest.approx((main * 1e-3, early * 1e-3))


def test_a_tap_without_a_curve_or_at_code_0_keeps_its_one_weight():
    lane = with_taps()
    one = tuple(np.asarray(PARAMS["taps"]["c1"]["lsb_mv"]) * 1e-3)
    assert lane.tap_weights(codes(C1=20))["c1"] == pytest.approx(one)
    assert lane.tap_weights(codes(PRE=0))["cpre"] == pytest.approx(tuple(np.asarray(PARAMS["taps"]["cpre"]["lsb_mv"]) * 1e-3))
    # C2 at 2 against 16: the stronger weight of the low code, not the slope of the last one
    assert lane.tap_weights(codes(C2=2))["c2"][0] == pytest.approx(1.5e-3)
    assert lane.tap_weights(codes(C2=16))["c2"][0] == pytest.approx(20.5e-3 / 16)


def test_the_taps_offset_follows_their_codes_and_enters_the_trace():
    lane = with_taps()
    assert lane.tap_offset(codes(PRE=8, C2=5)) == pytest.approx([-0.8e-3, -0.8e-3])
    assert lane.tap_offset(codes()) == pytest.approx([0.0, 0.0])
    flat = {"cursors_mv": {"main": np.broadcast_to([0.0, 200.0, 0.0, 0.0, 0.0, 0.0], (8, 32, 10, 6)).tolist(),
                           "early": np.broadcast_to([0.0, 100.0, 0.0, 0.0, 0.0, 0.0], (8, 32, 10, 6)).tolist()}}
    plain = LaneModel(PARAMS, overrides=quiet(**flat)).replay(codes(PRE=8), np.tile([1, 0, 1, 1, 0, 0], 8))
    shifted = LaneModel(PARAMS, overrides=quiet(taps={"cpre": {"curve": CPRE}}, **flat)).replay(
        codes(PRE=8), np.tile([1, 0, 1, 1, 0, 0], 8))
    # CPRE at 8 takes 6 mV off (its curve) where its one weight took 8 x 2 mV; and it leaves -0.8 mV
    symbol_before = 2.0 * np.roll(np.tile([1, 0, 1, 1, 0, 0], 8), 1) - 1
    assert shifted["main"] - plain["main"] == pytest.approx((16e-3 - 6e-3) * symbol_before - 0.8e-3, abs=1e-9)


def test_a_curve_that_is_garbled_is_refused():
    for bad in ({**CPRE, "codes": [4, 4, 32]}, {**CPRE, "codes": [0, 12, 32]}, {**CPRE, "codes": [4, 12, 64]},
                {key: value for key, value in CPRE.items() if key != "offset_early_mv"},
                {**CPRE, "main_mv": [2.0, 10.0]}, {**CPRE, "early_mv": [1.0, float("nan"), 16.0]}):
        with pytest.raises(ValueError):
            lane_params.validate(lane_params.merge(PARAMS, {"taps": {"cpre": {"curve": bad}}}))


def test_margin_reach_is_plus_31_against_minus_31_halved_over_both_halves():
    lane = LaneModel(PARAMS, overrides=quiet(large_signal=large_signal()))
    # first half 70 mV at +31 and -70 at -31, the second half 0.8 of it
    assert lane.margin_reach() == pytest.approx(0.126)
    # one slope a half without the curve: 7 mV a code a half on the synthetic set
    assert LaneModel(PARAMS, overrides=quiet()).margin_reach() == pytest.approx(31 * 14e-3)


# the split of the model's eye gap

REACH = 24


def fitted(bits, before, offsets, cursors):
    """Values o[path] + sum of c[j] s[n - j] for j = -1 .. len - 2 over the bits."""
    symbols = 2.0 * np.concatenate([before, bits, [1]]) - 1
    start = before.size
    values = np.array([offsets[n & 1] for n in range(bits.size)], dtype=float)
    for k, cursor in enumerate(cursors):
        lag = k - 1
        values += cursor * symbols[start - lag:start - lag + bits.size]
    return values


def test_each_part_of_the_split_is_its_cursors_difference():
    bits = np.tile(eye.prbs7(127), 2)[:240]
    before = eye.prbs7(127)[-REACH:]
    lane_cursors = [0.007, 0.140, 0.005, 0.001, 0.002, 0.003, 0.002] + [0.001] * 6
    model_cursors = [0.006, 0.142, 0.001, -0.002, 0.0005, 0.003, 0.001]
    lane = fitted(bits, before, (-0.001, -0.0015), lane_cursors)
    model = fitted(bits, before, (0.002, 0.0018), model_cursors)
    split = gap_split(bits, lane, model, before, [1])
    assert split["split_gain_mv"] == pytest.approx(2.0, abs=1e-6)
    assert split["split_h1_mv"] == pytest.approx(4.0, abs=1e-6)
    # sizes: the model's -2 mV counts as 2 mV against the lane's 1 mV
    assert split["split_h2_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert split["split_h3_mv"] == pytest.approx(1.5, abs=1e-6)
    # pre-cursor and h4 on: 7 + 3 + 2 + 6 x 1 mV in the lane against 6 + 3 + 1 mV
    assert split["split_tail_mv"] == pytest.approx(8.0, abs=1e-6)
    # the larger path's size: 1.5 mV in the lane against 2 mV in the model
    assert split["split_offset_mv"] == pytest.approx(-0.5, abs=1e-6)


@pytest.mark.parametrize("first", ["e", "o"])
def test_the_split_takes_the_larger_path_s_offset_in_both_orders(first):
    bits = np.tile(eye.prbs7(127), 2)[:240]
    before = eye.prbs7(127)[-REACH:]
    offsets = (-0.004, 0.001) if first == "e" else (0.001, -0.004)
    lane = fitted(bits, before, offsets, [0.0, 0.1])
    model = fitted(bits, before, (0.0, 0.0), [0.0, 0.1])
    assert gap_split(bits, lane, model, before, [1])["split_offset_mv"] == pytest.approx(4.0, abs=1e-6)


def test_the_split_refuses_short_or_garbled_input():
    bits = np.tile(eye.prbs7(127), 2)[:240]
    before = eye.prbs7(127)[-REACH:]
    values = fitted(bits, before, (0.0, 0.0), [0.0, 0.1])
    with pytest.raises(ValueError):
        gap_split(bits, values, values, before[:10], [1])
    with pytest.raises(ValueError):
        gap_split(bits[:50], values[:50], values[:50], before, [1])
    with pytest.raises(ValueError):
        gap_split(bits, values[:-1], values, before, [1])
    broken = values.copy()
    broken[7] = np.nan
    with pytest.raises(ValueError):
        gap_split(bits, values, broken, before, [1])


# laying the channel model's pulse on a measured one

def test_align_finds_a_known_delay_and_gain():
    t = np.arange(0, 4e-9, 1e-12)
    pulse = np.exp(-((t - 1.5e-9) / 0.2e-9) ** 2) + 0.2 * np.exp(-((t - 2.2e-9) / 0.5e-9) ** 2)
    measured_t = t[(t > 0.8e-9) & (t < 3.0e-9)]
    measured = 0.9 * np.interp(measured_t, t + 12.5e-12, pulse)
    delay, gain, rms = align(t, pulse, measured_t, measured)
    assert delay == pytest.approx(12.5e-12, abs=0.3e-12)
    assert gain == pytest.approx(0.9, rel=1e-3)
    assert rms < 1e-3
    # the other way too
    delay, _, _ = align(t, pulse, measured_t, np.interp(measured_t, t - 20e-12, pulse))
    assert delay == pytest.approx(-20e-12, abs=0.3e-12)
    with pytest.raises(ValueError):
        align(t, pulse, t, pulse)
