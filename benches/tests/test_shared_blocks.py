"""The block runs shared between the model and lane benches at one corner under the sign-off command."""
import sys
import threading
import time
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parents[2])]

import lane  # noqa: E402


class FakeSetting:
    def __init__(self, spec, bench, netlist_text="netlist"):
        self.corner, self.vdd, self.behavioural = "tt", 1.8, []
        self.folder = spec / bench / "tt"
        self.folder.mkdir(parents=True)
        for name, text in (("header", "models"), ("cells", f"* The cells of bench {bench}\n{netlist_text}"),
                           ("path", "path"), ("lane", "lane"), ("channel", "channel")):
            (self.folder / name).write_text(text)
        self.header, self.netlist, self.channel = self.folder / "header", self.folder / "cells", self.folder / "channel"
        self.levels = {"mt_path": self.folder / "path", "mt_lane": self.folder / "lane"}


def test_one_run_serves_both_benches_and_other_inputs_run_their_own(tmp_path, monkeypatch):
    calls = []

    def measure(setting):
        calls.append(setting.folder.parent.name)
        time.sleep(0.3)
        return {"taps": {"gain": 3.3}, "bench": setting.folder.parent.name}

    monkeypatch.setenv("SIGNOFF_HEADER", "header")
    monkeypatch.setattr(lane, "measure_corner", measure)
    spec = tmp_path / "spec"
    model, lane_bench = FakeSetting(spec, "model"), FakeSetting(spec, "lane")
    out = {}
    threads = [threading.Thread(target=lambda s=s: out.__setitem__(s.folder.parent.name, lane.measure_blocks(s)))
               for s in (model, lane_bench)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert out["model"] == out["lane"]
    lane.measure_blocks(FakeSetting(spec, "other", netlist_text="another netlist"))
    assert len(calls) == 2


def test_outside_the_sign_off_command_nothing_is_shared(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert lane.shared_blocks(FakeSetting(tmp_path / "spec", "model")) is None
