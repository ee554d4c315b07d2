"""The large-signal block runs' analysis on tables with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parents[2])]

import large_signal  # noqa: E402
import spice_run  # noqa: E402

VDD = 1.8


def clocked_table(windows, main_values, early_values):
    """CKB rising 0.55 ns and CKPB 0.3 ns into each 1 ns window; INTP - INTN of one node at main_values[k] from
    the early instant to the main one of window k, early_values[k] before it."""
    time = np.arange(0, windows * 1e-9, 5e-12)
    phase = (time % 1e-9) / 1e-9
    ckb = np.where((phase > 0.55) & (phase < 0.95), VDD, 0.0)
    ckpb = np.where((phase > 0.30) & (phase < 0.80), VDD, 0.0)
    index = np.minimum(np.floor(time / 1e-9 + 1e-9).astype(int), windows - 1)
    difference = np.where(phase < 0.42, np.asarray(early_values)[index], np.asarray(main_values)[index])
    return {"time": time, "ckb0": ckb, "ckpb0": ckpb, "intp0": 0.9 + difference / 2, "intn0": 0.9 - difference / 2}


def test_each_step_is_read_in_its_last_window():
    first = large_signal.FIRST_WINDOW
    main = np.arange(first + 6) * 10e-3
    early = -np.arange(first + 6) * 1e-3
    table = clocked_table(first + 6, main, early)
    got_main, got_early = large_signal.read_windows(table, VDD, 3, 2, [0])
    assert got_main[0] == pytest.approx(main[[first + 1, first + 3, first + 5]])
    assert got_early[0] == pytest.approx(early[[first + 1, first + 3, first + 5]])


def test_a_step_past_the_run_s_end_fails():
    first = large_signal.FIRST_WINDOW
    table = clocked_table(first + 2, np.zeros(first + 2), np.zeros(first + 2))
    with pytest.raises(spice_run.SimulationFailed, match="no single main and early instant"):
        large_signal.read_windows(table, VDD, 3, 1, [0])


def test_curves_are_odd_and_the_dac_stands_on_the_level_with_no_input():
    levels = np.array(large_signal.SUMMER_LEVELS)
    offset = np.array([4e-3, 2e-3])
    summer = {"input": levels, "main_plus": offset[0] + 4 * levels, "main_minus": offset[0] - 4 * levels,
              "early_plus": offset[1] + 2 * levels, "early_minus": offset[1] - 2 * levels}
    codes = np.array(large_signal.DAC_CODES)
    cases = [(half, sign) for half in large_signal.DAC_HALVES for sign in (1, -1)]
    # first half 3 mV a code up, 2.5 mV a code down; second half half of that at main, nothing at early
    rising = {("first_half", 1): 3e-3, ("first_half", -1): -2.5e-3, ("second_half", 1): 1.5e-3,
              ("second_half", -1): -1.25e-3}
    dac = {"cases": cases,
           "main": {n: offset[0] + rising[case] * codes for n, case in enumerate(cases)},
           "early": {n: offset[1] + (rising[case] * codes if case[0] == "first_half" else 0 * codes)
                     for n, case in enumerate(cases)}}
    curves = large_signal.analyse(summer, dac)
    assert curves["summer"]["main"] == pytest.approx(4 * levels)
    assert curves["summer"]["early"] == pytest.approx(2 * levels)
    first = curves["margin"]["first_half"]
    assert list(first["codes"]) == [-31, -16, -8, -4, -2, -1, 0, 1, 2, 4, 8, 16, 31]
    assert first["main"][-1] == pytest.approx(93e-3)
    assert first["main"][0] == pytest.approx(-77.5e-3)
    assert first["main"][6] == 0.0
    assert curves["margin"]["second_half"]["early"] == pytest.approx(np.zeros(13))
    assert curves["margin"]["second_half"]["main"][-2] == pytest.approx(24e-3)


def test_summary_finds_the_1_db_point_and_the_bench_s_reach():
    levels = np.array([0, 0.025, 0.05, 0.1, 0.15, 0.2])
    loss_db = np.array([0, 0, 0, 0.5, 1.5, 3.0])
    main = 4 * levels * 10 ** (-loss_db / 20)
    codes = np.concatenate([-np.array(large_signal.DAC_CODES[::-1]), [0], large_signal.DAC_CODES])
    ramp = codes * 3e-3
    curves = {"summer": {"input": levels, "main": main, "early": main / 2},
              "margin": {"first_half": {"codes": codes, "main": ramp + 2e-3 * (codes != 0), "early": ramp},
                         "second_half": {"codes": codes, "main": 2 * ramp, "early": 0 * ramp}},
              "front_cm": 1.2, "cpu": 10.0}
    figures = large_signal.summary(curves)
    assert figures["summer_slope"] == pytest.approx(4.0)
    assert figures["summer_1db_input_mv"] == pytest.approx(125.0)
    assert figures["summer_loss_db_top"] == pytest.approx(3.0)
    # +31 against -31 halved, halves added: the pedestal drops out
    assert figures["margin_reach_whole_mv"] == pytest.approx(3 * 93.0)
    assert figures["margin_reach_first_mv"] == pytest.approx(95.0)


def test_steps_change_in_the_reset_half_before_each_window():
    first = large_signal.FIRST_WINDOW
    times, levels = large_signal.steps([1.0, 2.0, 3.0], 2, before=5.0)
    changes = [(times[k] + times[k + 1]) / 2 for k in range(1, len(times) - 1, 2)]
    assert changes == pytest.approx([(first - 0.35) * 1e-9, (first + 2 - 0.35) * 1e-9, (first + 4 - 0.35) * 1e-9])
    assert levels[::2] == [5.0, 1.0, 2.0, 3.0]


def test_a_deck_ended_at_its_stop_reads_every_step_and_one_ended_earlier_fails():
    first = large_signal.FIRST_WINDOW
    main = np.arange(first + 3) * 10e-3
    table = clocked_table(first + 3, main, np.zeros(first + 3))
    ended = {name: column[table["time"] <= large_signal.deck_stop(3, 1)] for name, column in table.items()}
    got_main, _ = large_signal.read_windows(ended, VDD, 3, 1, [0])
    assert got_main[0] == pytest.approx(main[first:])
    early = {name: column[table["time"] <= large_signal.deck_stop(3, 1) - 0.25e-9] for name, column in table.items()}
    with pytest.raises(spice_run.SimulationFailed, match="no single main and early instant"):
        large_signal.read_windows(early, VDD, 3, 1, [0])
