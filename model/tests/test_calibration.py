import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from calibration import EVEN_OUTPUTS, monotonic, ones_fraction, word_levels  # noqa: E402

VDD = 1.8


def word_table(words, period=4e-9, first_rise=2e-9):
    """WCLK rises at first_rise + k period; each even DOUT holds word k's bit from the fall before."""
    time = np.arange(0.0, first_rise + len(words) * period, 5e-12)
    phase = (time - first_rise) % period
    table = {"time": time, "wclk": np.where(phase < period / 2, VDD, 0.0)}
    index = np.clip(np.floor((time - first_rise + period / 2) / period).astype(int), 0, len(words) - 1)
    for column, name in enumerate(EVEN_OUTPUTS):
        table[name] = np.array([VDD * words[k][column] for k in index])
    return table


# counting

def test_word_levels_and_fraction_known_answer():
    words = [[1, 1, 1, 1], [0, 1, 0, 0], [1, 0, 0, 1], [0, 0, 0, 1]]
    levels = word_levels(word_table(words), VDD, after=3e-9)
    assert levels.shape == (3, 4)
    assert np.array_equal(levels > VDD / 2, np.array(words[1:], dtype=bool))
    assert ones_fraction(levels, VDD) == pytest.approx(4 / 12)


def test_fraction_all_zeros_and_all_ones():
    assert ones_fraction(np.zeros((3, 4)), VDD) == 0.0
    assert ones_fraction(np.full((3, 4), VDD), VDD) == 1.0


@pytest.mark.parametrize("levels", [np.array([[0.0, 0.9, 1.8, 0.0]]), np.array([[0.0, np.nan, 1.8, 0.0]]),
                                    np.zeros((0, 4))])
def test_fraction_rejects_garbled_levels(levels):
    with pytest.raises(ValueError):
        ones_fraction(levels, VDD)


def test_word_levels_rejects_missing_output():
    table = word_table([[0, 0, 0, 0]])
    del table["dout_4"]
    with pytest.raises(ValueError):
        word_levels(table, VDD, after=0.0)


# monotonic check

def test_monotonic_known_answer():
    assert monotonic([0, 4, 8, 12, 16, 20, 24, 28, 31], [0, 0, 0, 0.25, 0.75, 1, 1, 1, 1]) == 1


def test_monotonic_falling_step_gives_zero():
    assert monotonic([0, 4, 8, 12, 16], [0, 0.5, 1, 0.75, 1]) == 0


def test_monotonic_not_spanning_half_gives_zero():
    assert monotonic([0, 16, 31], [1, 1, 1]) == 0
    assert monotonic([0, 16, 31], [0, 0.25, 0.5]) == 0


@pytest.mark.parametrize("codes, fractions", [([0, 16, 31], [0, 1]), ([0, 16, 16], [0, 0.5, 1]),
                                               ([0, 31, 16], [0, 0.5, 1]), ([0, 16, 31], [0, np.nan, 1]),
                                               ([0, 16, 31], [0, 1.5, 1]), ([0], [0])])
def test_monotonic_rejects_garbled_input(codes, fractions):
    with pytest.raises(ValueError):
        monotonic(codes, fractions)
