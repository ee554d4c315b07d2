import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parents[2])]

import lane  # noqa: E402
import spice_run  # noqa: E402
from model import eye  # noqa: E402


def test_crossings_find_each_edge_once():
    frequency, shift = 0.5e9, 0.3
    t = np.linspace(0, 4e-9, 4001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * t + shift)
    at = lambda turns: (2 * np.pi * turns - shift) / (2 * np.pi * frequency)
    assert np.allclose(spice_run.crossings(t, v, 0.9, rising=True), [at(1), at(2)], atol=1e-13)
    assert np.allclose(spice_run.crossings(t, v, 0.9, rising=False), [at(0.5), at(1.5)], atol=1e-13)


def test_align_finds_offset_and_counts_errors():
    pattern = eye.prbs7(127)
    received = np.tile(pattern, 5)[5:5 + 512].copy()
    received[[10, 200, 400]] ^= 1
    offset, errors, expected = lane.align(received, pattern)
    assert (offset, errors) == (5, 3)
    assert np.sum(expected != received) == 3


def test_align_reports_a_stream_that_matches_nothing():
    _, errors, _ = lane.align(np.zeros(512, dtype=int), eye.prbs7(127))
    assert errors > 512 // 4


@pytest.mark.parametrize("order", [1, -1])
def test_stable_margin_takes_the_least_window(order):
    transitions = np.array([0.0, 1.0, 2.0, 3.0])
    starts, ends = np.array([0.1, 2.3])[::order], np.array([0.8, 2.9])[::order]
    assert lane.stable_margin(transitions, starts, ends) == pytest.approx(0.1)


def test_stable_margin_is_negative_when_the_signal_changes_inside():
    assert lane.stable_margin(np.array([0.0, 1.5, 3.0]), [1.0], [2.0]) == pytest.approx(-0.5)


def test_fold_into_half_a_ui():
    assert lane.fold(600e-12) == pytest.approx(100e-12)
    assert lane.fold(-300e-12) == pytest.approx(200e-12)
    assert lane.fold(-200e-12) == pytest.approx(-200e-12)


def test_integrator_noise_of_a_flat_transfer():
    # flat Z0 and a step much shorter than the UI: sigma = Z0 G sqrt(step / UI), a few % less from the joins
    frequency = np.linspace(1e6, 5e11, 400001)
    value = lane.integrator_noise(frequency, np.full_like(frequency, 20.0), 2.0)
    assert value == pytest.approx(20.0 * 2.0 * np.sqrt(lane.NOISE_STEP / lane.UI), rel=0.08)
    assert lane.integrator_noise(frequency, np.full_like(frequency, 40.0), 2.0) == pytest.approx(2 * value)


def test_integrator_noise_refuses_garbled_input():
    with pytest.raises(ValueError):
        lane.integrator_noise(np.array([1e9, 1e8]), np.array([1.0, 1.0]), 1.0)
    with pytest.raises(ValueError):
        lane.integrator_noise(np.array([1e8, 1e9]), np.array([1.0, np.nan]), 1.0)


def test_read_table_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(spice_run.SimulationFailed):
        spice_run.read_table(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a) v(b)\n0 1\n1 2\n")
    with pytest.raises(spice_run.SimulationFailed):
        spice_run.read_table(garbled)


def _lane(*arguments, env=None):
    import os
    import subprocess
    return subprocess.run([sys.executable, str(Path(lane.__file__)), *arguments], capture_output=True, text=True,
                          env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")} | (env or {}))


def test_lane_refuses_an_unknown_corner(tmp_path):
    done = _lane("lane", "--corner", "zz", "--folder", str(tmp_path))
    assert done.returncode != 0 and "tt only" in done.stderr and "errors =" not in done.stdout


def test_lane_refuses_a_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    done = _lane("model", env={"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "absent.spice"),
                               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"})
    assert done.returncode != 0 and "missing" in done.stderr and "errors =" not in done.stdout


def test_lane_fails_on_an_ngspice_error(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    done = _lane("lane", env={"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"})
    assert done.returncode != 0 and "ngspice failed" in done.stderr and "errors =" not in done.stdout
