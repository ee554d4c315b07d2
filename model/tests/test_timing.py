import numpy as np
import pytest

from model import eye
from model.channel import Channel
from model.timing import clock_phase, edge_crossing, fold, isolated_ones, pad_crossings, pad_phase, superpose

UI = 500e-12


def raised_cosine(t, start, width, low, high):
    phase = np.clip((t - start) / width, 0, 1)
    return low + (high - low) * (1 - np.cos(2 * np.pi * phase)) / 2


def test_crossing_of_a_raised_cosine_and_of_a_ramp():
    t = np.arange(0, 2e-9, 1e-12)
    pulse = raised_cosine(t, 0.4e-9, 0.6e-9, -0.2, 0.1)
    assert edge_crossing(t, pulse, 0.2e-9, 1.2e-9) == pytest.approx(0.4e-9 + 0.15e-9, abs=0.1e-12)
    ramp = np.interp(t, [0, 0.5e-9, 1.5e-9, 2e-9], [0.0, 0.0, 1.0, 1.0])
    assert edge_crossing(t, ramp, 0.3e-9, 1.8e-9) == pytest.approx(1.0e-9, abs=1e-15)
    assert edge_crossing(t, ramp, 0.3e-9, 1.8e-9, fraction=0.2) == pytest.approx(0.7e-9, abs=1e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_starts_from_the_valley_when_the_pad_falls_into_the_window(order):
    t = np.arange(0, 2e-9, 1e-12)
    # falling from 0.3 to -0.2 over the first 0.4 ns, then a rise to 0.1 (below the start) or to 0.5 (above it)
    high = 0.1 if order == 1 else 0.5
    v = np.interp(t, [0, 0.4e-9, 0.8e-9, 1.2e-9, 2e-9], [0.3, -0.2, -0.2, high, high])
    level = -0.2 + 0.5 * (high + 0.2)
    assert edge_crossing(t, v, 0.0, 1.5e-9) == pytest.approx(0.8e-9 + 0.4e-9 * (level + 0.2) / (high + 0.2),
                                                              abs=1e-15)


def test_crossing_refuses_a_window_with_no_rise_or_outside():
    t = np.arange(0, 2e-9, 1e-12)
    falling = np.interp(t, [0, 1e-9, 2e-9], [1.0, 0.0, 0.0])
    with pytest.raises(ValueError):
        edge_crossing(t, falling, 0.2e-9, 0.8e-9)
    with pytest.raises(ValueError):
        edge_crossing(t, falling, 1.5e-9, 2.5e-9)
    with pytest.raises(ValueError):
        edge_crossing(t, np.full(t.size, np.nan), 0.2e-9, 0.8e-9)


def test_isolated_ones():
    bits = np.array([0, 0, 1, 0, 1, 0, 0, 1, 1, 0, 0, 1, 0, 0, 1])
    assert list(isolated_ones(bits)) == [2, 11]
    # eight in each period of PRBS7
    assert list(isolated_ones(eye.prbs7(127 * 2))) == [6, 18, 30, 34, 66, 69, 99, 114, 133, 145, 157, 161, 193,
                                                       196, 226, 241]


def test_fold():
    assert fold(600e-12) == pytest.approx(100e-12)
    assert fold(-300e-12) == pytest.approx(200e-12)
    assert fold(250e-12) == pytest.approx(-250e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_clock_phase_is_the_median_in_both_orders(order):
    rises = np.array([1e-9, 2e-9, 3e-9])
    crossings = np.array([0.9e-9, 1.95e-9, 2.97e-9, 1.99e-9, 3.2e-9])[::order]
    # 100, 50, 30, 10 and -200 ps
    assert clock_phase(rises, crossings) == pytest.approx(30e-12)
    with pytest.raises(ValueError):
        clock_phase([], crossings)


def test_lone_pulse_built_up_and_prbs_give_one_phase():
    """The model's PRBS7 built from its lone pulse and the lane's PRBS7 put the clock at one phase (here the
    lane's pad is the same sum on a coarser grid); moving the pad 20 ps later moves the phase 20 ps earlier."""
    channel = Channel()
    t, pulse = channel.pulse_response(dt=1e-12, duration=80e-9)
    travel = channel.line.delay(channel.length_a)
    zeros = -channel.dc_gain() * channel.swing / 2
    bits = np.tile(eye.prbs7(127), 2)
    ones = isolated_ones(bits)
    ones = ones[(ones > 40) & (ones < bits.size - 20)]

    grid, pad = superpose(t, pulse, bits, 0.0, zeros)
    model = pad_crossings(grid, pad, ones * UI, travel)
    lane_grid, lane_pad = superpose(t, pulse, bits, 3e-9, zeros, step=2e-12)
    lane = pad_crossings(lane_grid, lane_pad, 3e-9 + ones * UI, travel)
    assert lane - 3e-9 == pytest.approx(model, abs=0.2e-12)
    # a lone one in the data is not the lone pulse: the bits before it move its edge by several ps
    alone = pad_crossings(t, pulse, [0.0], travel)[0]
    assert travel < alone < travel + UI and np.ptp(model - ones * UI) > 2e-12

    rises = 2e-9 + 130e-12 + np.arange(0, lane_grid[-1], 2 * UI)
    assert clock_phase(rises, lane) == pytest.approx(clock_phase(rises - 3e-9, model), abs=0.2e-12)
    later = clock_phase(rises, lane + 20e-12)
    assert later == pytest.approx(clock_phase(rises, lane) - 20e-12, abs=1e-15)


def test_superpose_refuses_bad_bits():
    with pytest.raises(ValueError):
        superpose([0.0, 1e-9], [0.0, 0.0], [0, 2], 0.0, 0.0)


def test_pad_phase_of_model_and_lane():
    channel = Channel()
    t, pulse = channel.pulse_response(dt=1e-12, duration=80e-9)
    travel = channel.line.delay(channel.length_a)
    zeros = -channel.dc_gain() * channel.swing / 2
    bits = np.tile(eye.prbs7(127), 3)[:300]
    launch = 1.234e-9
    rises = 2e-9 + np.arange(0, 200e-9, 2 * UI)
    grid, pad = superpose(t, pulse, bits, launch, zeros)
    model = pad_phase(grid, pad, bits, launch, travel, rises, after=20e-9)
    ones = isolated_ones(bits)
    ones = ones[launch + ones * UI >= 20e-9]
    crossings = pad_crossings(grid, pad, launch + ones * UI, travel)
    assert model == pytest.approx(clock_phase(rises, crossings))
    # a clock 7 ps later reads 7 ps more
    lane = pad_phase(grid, pad, bits, launch, travel, rises + 7e-12, after=20e-9)
    assert lane - model == pytest.approx(7e-12, abs=0.01e-12)
    with pytest.raises(ValueError):
        pad_phase(grid, pad, bits, launch, travel, rises, after=1e-6)
