"""spice_run.run: each deck's own CPU time, and a failure when ngspice cannot run."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice_run  # noqa: E402

# a transient long enough to take some tenths of a second of CPU
BUSY = "busy\nr1 a b 1k\nc1 b 0 1p\nv1 a 0 sin(0 1 1g)\n.control\ntran 1p 200n\n.endc\n.end\n"
QUICK = "quick\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"


def test_cpu_time_is_the_decks_own_when_runs_overlap(tmp_path):
    with ThreadPoolExecutor(max_workers=2) as pool:
        busy = pool.submit(spice_run.run, BUSY, tmp_path, "busy")
        quick = [pool.submit(spice_run.run, QUICK, tmp_path / str(n), "quick") for n in range(3)]
        _, busy_cpu = busy.result()
        quick_cpu = [job.result()[1] for job in quick]
    assert busy_cpu > 0
    # a quick deck that finished while the busy one ran does not carry the busy one's time, nor the reverse
    assert max(quick_cpu) < 0.5 * busy_cpu or max(quick_cpu) < 0.05
    assert (tmp_path / "busy.cpu").read_text().strip() == f"{busy_cpu:.3f}"


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(spice_run.SimulationFailed):
        spice_run.run(QUICK, tmp_path, "quick")
