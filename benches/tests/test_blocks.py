"""The block runs' plumbing: the list of runs, the lane without its deserialisers, sources without breakpoints."""
import sys
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parents[2])]

import blocks  # noqa: E402
import fixture  # noqa: E402
import probes  # noqa: E402
import pulses  # noqa: E402

LANE = (Path(__file__).resolve().parents[2] / "spice" / "mt_lane.spice").read_text()


def test_block_runs_start_together_and_wait_only_for_what_they_read():
    started, order = threading.Barrier(2, timeout=5), []

    def slow(name, value):
        def call(setting, runs):
            started.wait()
            time.sleep(0.2)
            order.append(name)
            return value
        return call

    runs = [("pulse_tail", slow("pulse_tail", {"front_cm": 1.25, "offset": (1.0, 2.0), "cpu": {"pulse_tail": 3.0}})),
            ("pulses", slow("pulses", {"cursors": [], "cpu": {}})),
            ("taps", lambda setting, runs: {"front_cm": runs["pulse_tail"].result()["front_cm"]})]
    done = blocks.measure_corner(SimpleNamespace(), runs)
    assert done["taps"] == {"front_cm": 1.25}
    # the tail's figures join the pulse decks', its CPU does not overwrite theirs
    assert done["pulses"]["offset"] == (1.0, 2.0) and done["pulses"]["cpu"] == {}
    assert "pulse_tail" not in done and sorted(order) == ["pulse_tail", "pulses"]


def test_a_failed_block_run_fails_the_corner():
    def broken(setting, runs):
        raise ValueError("no such deck")
    with pytest.raises(ValueError, match="no such deck"):
        blocks.measure_corner(SimpleNamespace(), [("pulse_tail", broken), ("pulses", lambda s, r: {})])


def test_lane_to_samplers_drops_the_deserialisers_only(tmp_path):
    (tmp_path / "mt_lane.spice").write_text(LANE)
    setting = SimpleNamespace(folder=tmp_path, levels={"mt_lane": tmp_path / "mt_lane.spice"})
    text = pulses.lane_to_samplers(setting).read_text()
    assert ".subckt mt_lane_samplers " in text and ".ends mt_lane_samplers" in text
    assert "mt_deser" not in text and "xdiv " in text and "xpe " in text and "xpo " in text
    assert len(LANE.splitlines()) - len(text.splitlines()) == 2


def test_lane_to_samplers_refuses_a_lane_without_its_deserialisers(tmp_path):
    (tmp_path / "mt_lane.spice").write_text("\n".join(line for line in LANE.splitlines() if not line.startswith("xdeso")))
    setting = SimpleNamespace(folder=tmp_path, levels={"mt_lane": tmp_path / "mt_lane.spice"})
    with pytest.raises(ValueError):
        pulses.lane_to_samplers(setting)


def test_smooth_keeps_every_point_and_leaves_other_lines():
    lines = fixture.clock_sources(3e-9, lambda n: 0.0)[:2] + ["ctxp txp 0 200f",
                                                             "inoisep 0 padp PWL(0 1e-06 5e-11 -2e-06)"]
    smoothed = probes.smooth(lines)
    assert smoothed[1:3] == lines[1:3]
    assert smoothed[3] == "bs_inoisep 0 padp i=pwl(time, 0, 1e-06, 5e-11, -2e-06)"
    name, plus, minus, expression = smoothed[0].split(None, 3)
    assert (name, plus, minus) == ("bs_vclk", "clk_src", "0") and expression.startswith("v=pwl(time, ")
    knots = lines[0][lines[0].index("PWL(") + 4:-1].split()
    values = expression[len("v=pwl(time, "):-1].split(", ")
    assert values == [knot.strip("{}") for knot in knots] and "vdd" in values


def test_statistics_reads_the_transient_counts_and_refuses_a_log_without_them():
    log = ("Transient iterations = 9514\nTransient timepoints = 2253\nAccepted timepoints = 2253\n"
           "Rejected timepoints = 0\nTransient analysis time = 122.566\nTransient iterations for the last time point = 0\n")
    assert probes.statistics(log) == {"time_points": 2253, "iterations": 9514, "rejected": 0}
    with pytest.raises(probes.spice_run.SimulationFailed):
        probes.statistics(log.replace("Transient iterations = 9514", "Transient iterations = "))
