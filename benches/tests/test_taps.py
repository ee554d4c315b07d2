"""The tap decks' reading of their last two windows."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parents[2])]

import taps  # noqa: E402
import spice_run  # noqa: E402

VDD = 1.8
CASES = [("up", {}, 0, 0.0), ("down", {}, 0, 0.0)]


def table(stop, up, down, delay=100e-12):
    """CKB rising at 0.5 ns + k ns and CKPB at 0.25 ns + k ns, each delay later; INTP - INTN of case 0 at up[k]
    and of case 1 at down[k] from 0.1 ns before the CKPB rise of window k."""
    time = np.arange(0, stop, 5e-12)
    ckb = np.where(((time - 0.5e-9 - delay) % 1e-9) < 0.5e-9, VDD, 0.0) * (time > 0.5e-9 + delay)
    ckpb = np.where(((time - 0.25e-9 - delay) % 1e-9) < 0.5e-9, VDD, 0.0) * (time > 0.25e-9 + delay)
    window = np.floor((time - 0.15e-9 - delay) / 1e-9).astype(int)
    found = {"time": time, "ckb0": ckb, "ckpb0": ckpb}
    for n, values in enumerate((up, down)):
        difference = np.asarray(values)[window]
        found[f"intp{n}"], found[f"intn{n}"] = 1.2 + difference / 2, 1.2 - difference / 2
    return found


def test_the_last_two_windows_are_averaged():
    up, down = np.arange(8) * 1e-3, -np.arange(8) * 2e-3
    value, common = taps.case_values(table(taps.STOP, up, down), VDD, CASES)
    assert value["up"] == pytest.approx(((up[5] + up[6]) / 2, (up[5] + up[6]) / 2))
    assert value["down"] == pytest.approx(((down[5] + down[6]) / 2, (down[5] + down[6]) / 2))
    assert common["main"] == pytest.approx(1.2)


def test_a_deck_ended_before_its_last_main_instant_fails():
    up = np.arange(8) * 1e-3
    with pytest.raises(spice_run.SimulationFailed, match="ends before its last main or early instant"):
        taps.case_values(table(6.55e-9, up, up), VDD, CASES)
