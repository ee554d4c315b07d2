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


# the path-level sweep: one word read a code

from calibration import (CODES, SPAN, START, code_schedule, fractions_by_code, lane_lines,  # noqa: E402
                         path_ports, stop_time)


def test_code_schedule_holds_each_code_over_its_span():
    schedule = code_schedule(list(CODES), 5, VDD)
    for k, code in enumerate(CODES):
        middle = START + (k + 0.5) * SPAN
        read = sum(int(np.interp(middle, *schedule[bit]) > VDD / 2) << bit for bit in range(5))
        assert read == code


def read_table(expected, before=5, after=2):
    """WCLK rises at 2 + 4 m ns; code k changes at 11.85 + 4 k ns and its word is read at 22 + 4 k ns (m = 5 + k).
    The words around each read are its complement, so a word read one early or late gives another fraction."""
    words = [[1 - bit for bit in expected[0]]] * before
    words += [list(word) for word in expected]
    words += [[1 - bit for bit in expected[-1]]] * after
    return word_table(words, period=4e-9, first_rise=2e-9)


READ = [[0, 0, 0, 0], [0, 1, 0, 0], [1, 1, 0, 1], [1, 1, 1, 1]]


def test_fractions_by_code_reads_the_word_of_each_code():
    assert fractions_by_code(read_table(READ), VDD, [0, 5, 16, 31]) == pytest.approx([0.0, 0.25, 0.75, 1.0])


@pytest.mark.parametrize("shift", [-1, 1])
def test_fractions_by_code_misses_a_word_one_early_or_late(shift):
    # the same words a rise earlier or later are read as another code's
    table = read_table(READ, before=5 + shift, after=2 - shift)
    assert fractions_by_code(table, VDD, [0, 5, 16, 31]) != pytest.approx([0.0, 0.25, 0.75, 1.0])


def test_fractions_by_code_fails_when_a_code_has_no_word():
    # the last code's rise at 34 ns is past the table's end
    table = read_table(READ[:3], after=0)
    with pytest.raises(ValueError):
        fractions_by_code(table, VDD, [0, 5, 16, 31])


def test_fractions_by_code_fails_on_a_garbled_word():
    table = read_table(READ)
    at = (table["time"] > 29.5e-9) & (table["time"] < 30.5e-9)        # code 2's read at 30 ns
    table["dout_2"] = np.where(at, VDD / 2, table["dout_2"])
    with pytest.raises(ValueError):
        fractions_by_code(table, VDD, [0, 5, 16, 31])


def test_stop_time_covers_the_last_read_window():
    assert stop_time(list(CODES)) == pytest.approx(START + 31 * SPAN + 10.5e-9)


LANE = """* lane
.subckt mt_lane PADP PADN CLK VDD VSS
xbias IBIAS IB_CTLE VDD VSS mt_bias
xbck CLK CK VDD VSS mt_clkbuf
xbckb CLKB CKB VDD VSS mt_clkbuf
xbckp CLKPRE CKP VDD VSS mt_clkbuf
xbckpb CLKPREB CKPB VDD VSS mt_clkbuf
xpe XP XN CK CKB
+ EPO ENO VDD VSS mt_path
xdiv CK RSTB CK2 CK4 WCLK CKD VDD VSS mt_clkdiv
xdese HQE CKD CK4 DOUT_0 DOUT_2 DOUT_4 DOUT_6 VDD VSS mt_deser
.ends mt_lane
"""


def test_lane_lines_joins_continuations_and_rejects_a_missing_block():
    body, ports = lane_lines(LANE)
    assert ports == ["PADP", "PADN", "CLK", "VDD", "VSS"]
    assert body["xpe"] == ["xpe", "XP", "XN", "CK", "CKB", "EPO", "ENO", "VDD", "VSS", "mt_path"]
    with pytest.raises(ValueError):
        lane_lines(LANE.replace("xdese", "xdesx"))
    with pytest.raises(ValueError):
        lane_lines("* no lane here\n")


def test_path_ports_reads_the_subcircuit_line():
    assert path_ports(".subckt mt_path XP XN\n+ DPRE DPREB VDD VSS\n.ends\n") == ["XP", "XN", "DPRE", "DPREB", "VDD", "VSS"]
    with pytest.raises(ValueError):
        path_ports("* empty\n")
