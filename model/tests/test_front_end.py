import numpy as np
import pytest

from model import eye
from model.channel import Channel
from model.front_end import Reweighting, cursor_tables, ratio_at
from model.params import synthetic_ctle, synthetic_gca

GRID = np.logspace(6, np.log10(3e10), 135)


def pad_pulse():
    t, pad = Channel().pulse_response(dt=1e-12, duration=16e-9)
    keep = (t > 6e-9) & (t < 14e-9)
    return t[keep], pad[keep]


def front_end(ctle, gain, f):
    return synthetic_ctle(ctle, f) * synthetic_gca(gain, f)


def through(t, v, h_of_f):
    size = 2 * t.size
    f = np.fft.rfftfreq(size, t[1] - t[0])
    return np.fft.irfft(np.fft.rfft(v, size) * h_of_f(f), size)[:t.size]


def test_ratio_of_a_gain_and_a_delay():
    delay = 37e-12
    ratio = 2.0 * np.exp(-2j * np.pi * GRID * delay)
    f = np.array([0.0, 5e5, 3e8, 2.2e9, 2.9e10])
    expected = 2.0 * np.exp(-2j * np.pi * f * delay)
    assert ratio_at(f, GRID, ratio) == pytest.approx(expected, rel=1e-6, abs=1e-9)


@pytest.mark.parametrize("frequency, ratio", [
    (GRID[::-1], np.ones(GRID.size)), (GRID, np.ones(GRID.size - 1)), (GRID, np.zeros(GRID.size)),
    (GRID, np.full(GRID.size, np.nan))])
def test_ratio_refuses_garbled_input(frequency, ratio):
    with pytest.raises(ValueError):
        ratio_at(np.array([1e9]), frequency, ratio)


def test_gain_ratio_doubles_and_delay_ratio_shifts():
    t, pad = pad_pulse()
    weighting = Reweighting(t, pad)
    grid_t, doubled = weighting.pulse(GRID, np.full(GRID.size, 2.0))
    assert doubled == pytest.approx(2 * np.interp(grid_t, t, pad), abs=1e-4 * pad.max())
    delay = 40e-12
    _, shifted = weighting.pulse(GRID, np.exp(-2j * np.pi * GRID * delay))
    inside = (grid_t > t[0] + 2 * delay) & (grid_t < t[-1] - 0.2e-9)
    assert shifted[inside] == pytest.approx(np.interp(grid_t - delay, t, pad)[inside], abs=2e-3 * pad.max())


@pytest.mark.parametrize("reference, code", [((4, 18), (7, 3)), ((7, 3), (4, 18)), ((0, 0), (6, 31))])
def test_reweighted_pulse_matches_the_front_end_at_the_code(reference, code):
    t, pad = pad_pulse()
    at_reference = through(t, pad, lambda f: front_end(*reference, f))
    direct = through(t, pad, lambda f: front_end(*code, f))
    ratio = front_end(*code, GRID) / front_end(*reference, GRID)
    _, reweighted = Reweighting(t, at_reference).pulse(GRID, ratio)
    assert np.max(np.abs(reweighted - direct)) < 0.005 * np.max(np.abs(direct))


def test_cursor_tables_at_the_reference_code_are_the_reference_cursors():
    t, pad = pad_pulse()
    transfer = np.array([[front_end(ctle, gain, GRID) for gain in (0, 9, 18)] for ctle in (0, 4)])
    vx = through(t, pad, lambda f: front_end(4, 18, f))
    starts = np.arange(10) * 50e-12 + 7.9e-9
    main, early = cursor_tables(t, vx, 0.0, starts, 3.0, GRID, transfer, (1, 2))
    direct_main, direct_early = eye.cursor_table(t, vx, 0.0, starts, 3.0)
    assert main[1, 2] == pytest.approx(direct_main, abs=1e-4 * direct_main.max())
    assert early[1, 2] == pytest.approx(direct_early, abs=1e-4 * direct_main.max())
    # nine GAIN codes less, 4.5 dB: every cursor scales by the GCA alone, its pole being common
    assert main[1, 1] == pytest.approx(direct_main * 10 ** (-4.5 / 20), abs=1e-3 * direct_main.max())
    assert main.shape == (2, 3, 10, 6)
