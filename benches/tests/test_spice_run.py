"""spice_run.run: each deck's own CPU time, and a failure when ngspice cannot run."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice_run  # noqa: E402

# a transient of about two seconds of CPU
BUSY = "busy\nr1 a b 1k\nc1 b 0 1p\nv1 a 0 sin(0 1 1g)\n.control\ntran 1p 400n\n.endc\n.end\n"
QUICK = "quick\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"


def test_cpu_time_is_the_decks_own_when_runs_overlap(tmp_path):
    _, alone = spice_run.run(BUSY, tmp_path / "alone", "busy")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(spice_run.run, BUSY, tmp_path / side, "busy") for side in ("a", "b")]
        cpu = [job.result()[1] for job in jobs]
    assert alone > 0 and min(cpu) > 0
    # whichever finished second ran while the other finished: counting the children of the calling process
    # would have added the other's whole time to it. Running side by side may cost each some more CPU.
    assert cpu[0] < alone + 0.8 * cpu[1] and cpu[1] < alone + 0.8 * cpu[0]
    assert (tmp_path / "a" / "busy.cpu").read_text().strip() == f"{cpu[0]:.3f}"


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(spice_run.SimulationFailed):
        spice_run.run(QUICK, tmp_path, "quick")
