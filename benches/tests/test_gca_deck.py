"""gca.py: the swept code's bits, and the reading of the DC and AC lines."""

import math
import re
import sys
from pathlib import Path

import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parents[2])]

import gca  # noqa: E402
import spice_run  # noqa: E402


class Setting:
    vdd = 1.71
    header = netlist = channel = "none"


def bits_at(deck, code):
    """GAIN_0..4 as the deck's B sources give them with the swept source at code."""
    levels = {}
    for bit, expression in re.findall(r"(?m)^bgain(\d) gain_\d 0 V=(.*)$", deck):
        levels[int(bit)] = eval(expression.replace("v(gaincode)", repr(float(code))), {"floor": math.floor})
    return [levels[bit] for bit in range(5)]


def test_swept_code_drives_each_gain_bit():
    deck = gca.deck(Setting(), 7)
    assert bits_at(deck, 0) == [0, 0, 0, 0, 0]
    assert bits_at(deck, 5) == [1.71, 0, 1.71, 0, 0]
    assert bits_at(deck, 18) == [0, 1.71, 0, 0, 1.71]
    assert bits_at(deck, 31) == [1.71] * 5
    assert re.search(r"(?m)^dc vcode 0 31 1$", deck)


def log_lines(codes, small_signal=True, drop=None):
    lines = []
    for code in codes:
        level = 0.004 * code
        lines.append(f"op {code} plus {level} {level / 3} 1.2")
        if (code, "minus") != drop:
            lines.append(f"op {code} minus {-level} {-level / 3}")
        if small_signal:
            lines.append(f"ac {code} {1 + code / 10} {1.2 + code / 10}")
    return "\n".join(lines)


def test_read_takes_every_code_in_either_order():
    rows = gca.read(log_lines(reversed(list(gca.CODES))))
    assert rows[5] == {"level_plus": 0.02, "input_plus": 0.02 / 3, "cm": 1.2, "level_minus": -0.02,
                       "input_minus": -0.02 / 3, "gain_dc": 1.5, "gain_1g": 1.7}
    result = gca.analyse(rows)
    assert result["nearest"] == 25
    assert rows[25]["level_plus"] == pytest.approx(0.1)


def test_read_fails_when_a_code_lacks_a_line():
    with pytest.raises(spice_run.SimulationFailed):
        gca.read(log_lines(gca.CODES, drop=(7, "minus")))
    with pytest.raises(spice_run.SimulationFailed):
        gca.read(log_lines(gca.CODES, small_signal=False))
