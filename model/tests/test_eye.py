import numpy as np
import pytest

from model.eye import (eye_height, eye_width, integrator_cursors, lane_samples, peak_distortion_eye, prbs7,
                       window_average, zero_force)

UI = 500e-12
WEIGHTS = {"cpre": (1e-3, 1e-3), "c1": (1e-3, 0.0), "c2": (1e-3, 0.0), "c3": (1e-3, 0.0)}


# prbs7

def test_prbs7_first_bits_and_recurrence():
    bits = prbs7(300)
    assert list(bits[:8]) == [0, 0, 0, 0, 0, 0, 1, 0]
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_prbs7_period_and_balance():
    bits = prbs7(127 * 3)
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    assert not np.array_equal(prbs7(127, 0x7F), prbs7(127, 0x01))


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_prbs7_rejects_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed)


# window_average

def test_window_average_ramp_on_uneven_grid():
    t = np.sort(np.random.default_rng(7).uniform(0, 1e-9, 200))
    assert window_average(t, 2 * t / 1e-9, 0.2e-9, 0.3e-9) == pytest.approx(0.7, rel=1e-9)


def test_window_average_step_inside_window():
    t = np.array([0.0, 1.0, 1.0 + 1e-9, 4.0])
    v = np.array([0.0, 0.0, 3.0, 3.0])
    assert window_average(t, v, 0.5, 2.0) == pytest.approx(3.0 * 1.5 / 2.0, rel=1e-6)


@pytest.mark.parametrize("t, v, start, width", [
    ([0, 1, 2], [1, 1, 1], 1.5, 1.0),
    ([0, 1, 2], [1, 1, 1], -0.5, 1.0),
    ([0, 2, 1], [1, 1, 1], 0.0, 0.5),
    ([0, 1, 2], [1, 1], 0.0, 0.5),
    ([0, 1, 2], [1, np.nan, 1], 0.0, 0.5),
    ([0, 1, 2], [1, 1, 1], 0.0, 0.0),
])
def test_window_average_rejects_bad_input(t, v, start, width):
    with pytest.raises(ValueError):
        window_average(t, v, start, width)


# integrator_cursors

def piecewise(levels, t_pulse, delay):
    """vx holding levels[i] over [t_pulse + delay + i UI/2, + UI/2), zero elsewhere."""
    t = np.arange(-2e-9, 6e-9, 1e-12)
    v = np.zeros_like(t)
    for i, level in enumerate(levels):
        start = t_pulse + delay + i * UI / 2
        v[(t >= start - 1e-15) & (t < start + UI / 2 - 1e-15)] = level
    return t, v


def test_cursors_of_uneven_halves():
    t_pulse, delay, gain = 0.3e-9, 1.1e-9, 4.0
    t, v = piecewise([0.0, 0.0, 1.0, 0.2, 0.3, 0.3, -0.1, 0.0], t_pulse, delay - UI)
    main, early = integrator_cursors(t, v, t_pulse, delay, gain)
    assert main == pytest.approx(gain * np.array([0.0, 0.6, 0.3, -0.05, 0.0, 0.0]), abs=2e-2)
    assert early == pytest.approx(gain * np.array([0.0, 0.5, 0.15, -0.05, 0.0, 0.0]), abs=2e-2)


def test_cursors_follow_phase():
    t, v = piecewise([1.0, 1.0], 0.0, 1e-9)
    main, _ = integrator_cursors(t, v, 0.0, 1e-9 + UI / 2, 1.0, n_post=1, n_pre=0)
    assert main == pytest.approx([0.5, 0.0], abs=1e-2)


# zero_force

def test_zero_force_known_codes():
    main = np.array([0.0, 0.2, 0.1, -0.02, 0.01, 0.0])
    early = np.array([0.0, 0.08, 0.04, 0.0, 0.0, 0.0])
    weights = {"cpre": (2e-3, 1e-3), "c1": (1e-3, 0.0), "c2": (1e-3, 0.5e-3), "c3": (1e-3, 0.5e-3)}
    codes = zero_force(main, early, weights)
    assert codes == {"cpre": 20, "c1": 10, "c2": 10, "c3": 5, "s2": 1, "s3": 0}


def test_zero_force_clips_to_range():
    main = np.array([0.0, 1.0, 1.0, 0.5, 0.5, 0.0])
    early = np.array([0.0, 0.4, 0.4, 0.0, 0.0, 0.0])
    assert zero_force(main, early, WEIGHTS) == {"cpre": 63, "c1": 63, "c2": 31, "c3": 31, "s2": 0, "s3": 0}
    assert zero_force(-main, -early, WEIGHTS)["cpre"] == 0
    assert zero_force(-main, -early, WEIGHTS)["c1"] == 0


def test_zero_force_rejects_short_or_weightless():
    with pytest.raises(ValueError):
        zero_force([0, 1, 0.5], [0, 1, 0.5], WEIGHTS)
    with pytest.raises(ValueError):
        zero_force(np.ones(6), np.ones(6), {**WEIGHTS, "c2": (0.0, 0.0)})


# lane_samples

MAIN = np.array([0.0, 0.2, 0.1, 0.02, -0.01, 0.0])
EARLY = np.array([0.0, 0.06, 0.04, 0.0, 0.0, 0.0])


def test_lane_samples_zero_forced_is_clean():
    bits = prbs7(254)
    codes = zero_force(MAIN, EARLY, WEIGHTS)
    assert codes == {"cpre": 20, "c1": 30, "c2": 10, "c3": 5, "s2": 0, "s3": 1}
    main, early, decided, decided_early = lane_samples(bits, MAIN, EARLY, WEIGHTS, codes)
    assert main == pytest.approx(0.1 * (2 * bits - 1), abs=1e-12)
    assert early == pytest.approx(0.03 * (2 * bits - 1), abs=1e-12)
    assert np.array_equal(decided, bits) and np.array_equal(decided_early, bits)


def test_lane_samples_cpre_follows_early_decisions():
    bits = prbs7(127)
    symbols = 2 * bits - 1
    codes = zero_force(MAIN, EARLY, WEIGHTS)
    main, _, decided, decided_early = lane_samples(bits, MAIN, EARLY, WEIGHTS, codes, offsets=(0.0, 1.0))
    assert not decided_early.any()
    expected = 0.1 * symbols + 0.02 * np.roll(symbols, 1) + 0.02
    assert main[1:] == pytest.approx(expected[1:], abs=1e-12)


def test_lane_samples_without_taps_and_sign_bit():
    bits = prbs7(127)
    symbols = 2 * bits - 1
    none = {"cpre": 0, "c1": 0, "c2": 0, "c3": 0, "s2": 0, "s3": 0}
    main, early, _, _ = lane_samples(bits, MAIN, EARLY, WEIGHTS, none)
    expected = 0.1 * symbols + 0.05 * np.roll(symbols, 1) + 0.01 * np.roll(symbols, 2) - 0.005 * np.roll(symbols, 3)
    assert main == pytest.approx(expected, abs=1e-12)
    reversed_c2 = {**none, "c2": 10, "s2": 1}
    main_reversed, _, _, _ = lane_samples(bits, MAIN, EARLY, WEIGHTS, reversed_c2)
    assert main_reversed - main == pytest.approx(0.01 * np.roll(symbols, 2), abs=1e-12)


def test_lane_samples_rejects_bad_bits():
    with pytest.raises(ValueError):
        lane_samples([0, 2, 1], MAIN, EARLY, WEIGHTS, zero_force(MAIN, EARLY, WEIGHTS))


# eye_height

def test_eye_height_is_the_least_signed_value():
    assert eye_height([0.1, -0.2, 0.05], [1, 0, 1]) == pytest.approx(0.05)
    assert eye_height([0.05, -0.2, 0.1], [1, 0, 1]) == pytest.approx(0.05)
    assert eye_height([-0.03, 0.2, -0.1], [0, 1, 0]) == pytest.approx(0.03)
    assert eye_height([0.1, 0.2], [1, 0]) == pytest.approx(-0.2)


@pytest.mark.parametrize("values, bits", [([0.1], [1, 0]), ([], []), ([0.1, 0.2], [1, 2]), ([np.nan], [1])])
def test_eye_height_rejects_bad_input(values, bits):
    with pytest.raises(ValueError):
        eye_height(values, bits)


# peak_distortion_eye

def test_peak_distortion_eye_residuals_in_both_orders():
    main = np.array([0.01, 0.2, 0.1, 0.02, -0.01, 0.004])
    early = np.array([0.002, 0.06, 0.04, 0.0, 0.0, 0.0])
    codes = zero_force(main, early, WEIGHTS)
    assert peak_distortion_eye(main, early, WEIGHTS, codes) == pytest.approx((0.1 - 0.005 - 0.002, 0.03 - 0.001))
    swapped = main.copy()
    swapped[0], swapped[5] = 0.004, 0.01
    assert peak_distortion_eye(swapped, early, WEIGHTS, codes)[0] == pytest.approx(0.1 - 0.005 - 0.002)


def test_peak_distortion_eye_counts_overcancellation():
    codes = {**zero_force(MAIN, EARLY, WEIGHTS), "c1": 40}
    assert peak_distortion_eye(MAIN, EARLY, WEIGHTS, codes)[0] == pytest.approx(0.1 - 0.01)
    assert peak_distortion_eye(MAIN, EARLY, WEIGHTS, {**codes, "c1": 30, "s3": 0})[0] == pytest.approx(0.1 - 0.01)


# eye_width

def triangle(center, peak, slope):
    phases = np.arange(0, 200e-12, 5e-12)
    return phases, peak - slope * np.abs(phases - center)


def test_eye_width_of_a_triangle():
    phases, heights = triangle(50e-12, 0.02, 0.4e-3 / 1e-12)
    half = (0.02 - 7.034 * 1.5e-3) / (0.4e-3 / 1e-12)
    assert eye_width(phases, heights) == pytest.approx(2 * half - 2 * 7.034 * 2e-12, rel=1e-9)


def test_eye_width_takes_the_longest_span_in_both_orders():
    phases = np.arange(0, 200e-12, 5e-12)
    narrow = 0.02 - (0.4e-3 / 1e-12) * np.abs(phases - 40e-12)
    wide = 0.02 - (0.2e-3 / 1e-12) * np.abs(phases - 150e-12)
    half = (0.02 - 7.034 * 1.5e-3) / (0.2e-3 / 1e-12)
    expected = 2 * half - 2 * 7.034 * 2e-12
    assert eye_width(phases, np.maximum(narrow, wide)) == pytest.approx(expected, rel=1e-9)
    assert eye_width(phases, np.maximum(narrow, wide)[::-1]) == pytest.approx(expected, rel=1e-9)


def test_eye_width_closed():
    phases = np.arange(0, 100e-12, 5e-12)
    assert eye_width(phases, np.full(phases.size, 5e-3)) == 0.0
    assert eye_width(phases, 0.02 - (2e-3 / 1e-12) * np.abs(phases - 50e-12)) == 0.0


def test_eye_width_rejects_bad_input():
    with pytest.raises(ValueError):
        eye_width([0.0, 2e-12, 1e-12], [0.02, 0.02, 0.02])
    with pytest.raises(ValueError):
        eye_width([0.0, 1e-12], [0.02])
